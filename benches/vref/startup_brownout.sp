* vref brown-out testbench
* ============================================================================
* startup_brownout.sp: restart of VREF after VDD drops to 0 V for 50 us
* ============================================================================
* A cold start with a 1 us ramp runs 400 us, VDD then falls to 0 V in 1 us,
* stays there 50 us and returns in 1 us. Settling is counted from the start
* of the return against the working state's VREF, and is 400 when VREF ends
* outside its 1 % band. A restart from a reference that never started means
* nothing, so 400 is also printed unless VREF is within 1 % and the supply
* current at least 20 nA just before the dip. Every node starts at 0 V.

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 401u {vdd} 402u 0 452u 0 453u {vdd})
xdut vdd 0 vref vref

* Working state
* ----------------------------------------------------------------------------
* The reference has a second DC solution with no current. The nodeset holds
* the loop's gate nets at the sizing's prediction for tt and 27 C (make sizes,
* vref.report.md), and the reference value is carried by a DC sweep from
* 26 C, where Newton holds at every corner, to the row's temperature.

.nodeset v(xdut.g7)=0.527 v(xdut.g2)=0.478 v(xdut.vo)=0.040
.nodeset v(xdut.d)=0.603 v(vref)=0.344 v(xdut.vb)=0.250

* With uic, ngspice starts the transient from the nodeset, so the same nets
* are held at 0 V for it here.
.ic v(xdut.g7)=0 v(xdut.g2)=0 v(xdut.vo)=0
.ic v(xdut.d)=0 v(vref)=0 v(xdut.vb)=0

.control
set num_threads=1
set celsius = $temp
set step = 1
if $celsius < 26
  set step = -1
end
dc temp 26 $celsius $step
let last = length(v(vref)) - 1
let target = v(vref)[last]
set target = "$&target"

tran 0.1u 852u 0 0.5u uic

* State before the dip, averaged over its last 10 us
meas tran vbefore avg v(vref) from=390u to=400u
meas tran ibefore avg i(vdd) from=390u to=400u
let vref_before = vbefore * 1e3
let idd_before = -ibefore * 1e9
let working = abs(vbefore - $target) <= 0.01 * $target & idd_before >= 20

let error = abs(v(vref) - $target) - 0.01 * $target
let final = length(error) - 1
if working = 0 | error[final] > 0
  let settle = 400
else
  meas tran crossing when error=0 cross=last
  let settle = (crossing - 452u) * 1e6
  if settle < 0
    let settle = 0
  end
end
let vend = v(vref)[final] * 1e3
echo "settle_us = $&settle"
echo "idd_before_na = $&idd_before"
echo "vref_before_mv = $&vref_before"
echo "vref_end_mv = $&vend"
.endc
.end
