* vref line regulation testbench
* ============================================================================
* line.sp: VREF against VDD from 0.9 V to 1.2 V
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
dc vdd 0.89 1.2 0.01
let last = length(v(vref)) - 1
let swept = v(vref)[1,last]
let lr = (vecmax(swept) - vecmin(swept)) / 0.3 * 1e3
let idd = vecmin(-i(vdd)[1,last]) * 1e9
echo "lr_mv_per_v = $&lr"
echo "idd_min_na = $&idd"

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata vref_vdd.dat v(vref)
.endc
.end
