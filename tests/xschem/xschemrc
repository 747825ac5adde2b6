# ============================================================================
# xschemrc: symbol path of the xschem tests
# ============================================================================

# The views folder is found from this file, so that a checkout works from
# any path. Nothing of the kit is on the path.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file normalize [file join [file dirname [info script]] .. .. views]]
append XSCHEM_LIBRARY_PATH :[file join $XSCHEM_SHAREDIR xschem_library devices]
