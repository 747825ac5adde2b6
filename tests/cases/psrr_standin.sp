* stand-in for the reference in the psrr bench's zero-state test
* ============================================================================
* psrr_standin.sp: a divider whose VREF is set by the parameter share
* ============================================================================
* Every net that the bench's nodeset names exists, so the deck runs as it
* does on the reference.

.subckt vref VDD VSS VREF
rtop VDD VREF {1meg * (1 - share)}
rbottom VREF VSS {1meg * share}
rg7 G7 VSS 1meg
rg2 G2 VSS 1meg
rvo VO VSS 1meg
rd D VSS 1meg
rvb VB VSS 1meg
.ends vref
