* vref operating point testbench
* ============================================================================
* dc.sp: supply current and VREF in the working state
* ============================================================================

vdd vdd 0 {vdd}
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
let idd = -i(vdd)[last] * 1e9
let vref = v(vref)[last] * 1e3
echo "idd_na = $&idd"
echo "vref_mv = $&vref"
.endc
.end
