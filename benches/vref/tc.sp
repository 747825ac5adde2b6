* vref temperature coefficient testbench
* ============================================================================
* tc.sp: box TC of VREF from -40 C to 125 C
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
dc temp -45 125 5
let last = length(v(vref)) - 1
let swept = v(vref)[1,last]
let tc = (vecmax(swept) - vecmin(swept)) / (mean(swept) * 165) * 1e6
let idd = vecmin(-i(vdd)[1,last]) * 1e9
echo "tc_ppm_per_c = $&tc"
echo "idd_min_na = $&idd"

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata vref_temp.dat v(vref)
.endc
.end
