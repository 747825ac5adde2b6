# PIN B that is never closed
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO probe_cell
    CLASS BLOCK  ;
    FOREIGN probe_cell 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4 BY 2 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.5 1 1.5 1.3 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2 1 3.5 1.3 ;
        END
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.05 0.05 3.95 0.35 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.05 1.65 3.95 1.95 ;
            RECT 2.5 0.5 2.76 0.76 ;
    END
END probe_cell
END LIBRARY
