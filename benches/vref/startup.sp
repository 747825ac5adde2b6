* vref start-up testbench
* ============================================================================
* startup.sp: settling of VREF after a 1 us ramp of VDD from 0 V
* ============================================================================
* The working state's VREF is solved first, because a stuck reference can sit
* near the right VREF and drift too slowly for a band at the end of the run
* to notice. Settling is the last time VREF leaves 1 % of that value, or 400
* when the run ends outside the band. The run ends at 250 us, more than twice
* the slowest start-up seen after extraction. Every node starts at 0 V.

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 vref vref

* Working state
* ----------------------------------------------------------------------------
* The reference has a second DC solution with no current. The nodeset holds
* the loop's gate nets at the sizing's prediction for tt and 27 C (make sizes,
* vref.report.md). At -40 C Newton often fails from it and ngspice falls back
* to a transient operating point, whose node voltages are close but whose
* supply current is not, so every figure is read from a DC sweep with its
* first point dropped: each later point is Newton from the one before.

.nodeset v(xdut.g7)=0.527 v(xdut.g2)=0.478 v(xdut.vo)=0.040
.nodeset v(xdut.d)=0.603 v(vref)=0.344 v(xdut.vb)=0.250

* With uic, ngspice starts the transient from the nodeset, so the same nets
* are held at 0 V for it here.
.ic v(xdut.g7)=0 v(xdut.g2)=0 v(xdut.vo)=0
.ic v(xdut.d)=0 v(vref)=0 v(xdut.vb)=0

.control
set num_threads=1
* from 26 C, where Newton holds at every corner, to the row's temperature
set celsius = $temp
set step = 1
if $celsius < 26
  set step = -1
end
dc temp 26 $celsius $step
let last = length(v(vref)) - 1
let target = v(vref)[last]
set target = "$&target"

tran 0.1u 250u 0 0.5u uic
let error = abs(v(vref) - $target) - 0.01 * $target
let final = length(error) - 1
if error[final] > 0
  let settle = 400
else
  meas tran crossing when error=0 cross=last
  let settle = crossing * 1e6
end
let vend = v(vref)[final] * 1e3
echo "settle_us = $&settle"
echo "vref_end_mv = $&vend"

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref) v(vdd)
.endc
.end
