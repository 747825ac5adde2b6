* vref minimum supply testbench
* ============================================================================
* vmin.sp: lowest VDD with VREF within 1 % of its value at 1.2 V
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
dc vdd 1.21 0.3 -0.01
let supply = v(vdd)
let error = abs(v(vref) - v(vref)[1]) / v(vref)[1]

* walk down from 1.2 V to the first point outside the band
let k = 1
let lowest = supply[1]
let count = length(supply)
while k < count
  if error[k] > 0.01
    break
  end
  let lowest = supply[k]
  let k = k + 1
end
echo "vdd_min_v = $&lowest"
.endc
.end
