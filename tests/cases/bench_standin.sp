* stand-in for the reference in the benches' own tests
* ============================================================================
* bench_standin.sp: VREF and supply current of known, set shape
* ============================================================================
* VREF = base (1 + alpha (T - 27)) + slope (VDD - 1.2) - droop max(0, knee - VDD)
* from VDD = 0.5 V up, scaled by VDD / 0.5 V below, and reached through a time
* constant lag. In a transient VREF is low by the fraction offset from the
* time sleep to the time wake, as a reference that starts late or never, or
* falls out of its working state for a while. The supply current is VDD / rload.
* Every net that the benches' nodesets name exists, so the decks run as they
* do on the reference.

.param base=0.34 alpha=0 slope=0 knee=0 droop=0 lag=1n rload=10meg offset=0 sleep=0 wake=0

.subckt vref VDD VSS VREF
btarget TARGET VSS v = min(1, v(VDD) / 0.5) * ({base} * (1 + {alpha} * (temper - 27))
+ + {slope} * (v(VDD) - 1.2) - {droop} * max(0, {knee} - v(VDD)))
+ * (1 - {offset} * (time > {sleep}) * (time < {wake}))
rlag TARGET VREF {lag / 1p}
clag VREF VSS 1p
rsupply VDD VSS {rload}
rg7 G7 VSS 1meg
rg2 G2 VSS 1meg
rvo VO VSS 1meg
rd D VSS 1meg
rvb VB VSS 1meg
.ends vref
