v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vref_tb.sch: netlist testbench of the vref symbol
* ============================================================================
* Written in a text editor, not saved from xschem. VDD is driven at 1.2 V,
* VSS is grounded and VREF carries a 1 pF load.
}
G {}
K {}
V {}
S {}
E {}
N -160 -30 -160 -100 {lab=VDD}
N -160 -100 0 -100 {lab=VDD}
N 0 -100 0 -60 {lab=VDD}
N -160 30 -160 100 {lab=GND}
N 0 60 0 100 {lab=GND}
N 90 0 160 0 {lab=VREF}
N 160 0 160 10 {lab=VREF}
N 160 70 160 100 {lab=GND}
C {vref.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -160 0 0 0 {name=Vdd value=1.2 savecurrent=false}
C {capa.sym} 160 40 0 0 {name=Cload m=1 value=1p}
C {gnd.sym} -160 100 0 0 {name=l1 lab=GND}
C {gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {gnd.sym} 160 100 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 0 -100 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 0 0 1 {name=p2 sig_type=std_logic lab=VREF}
