* vref slow-ramp start-up testbench
* ============================================================================
* startup_slow.sp: settling of VREF after a 100 ms ramp of VDD from 0 V
* ============================================================================
* On a ramp this slow MS2 passes picoamperes into the gate of MS3, so the kick
* may never fire. Settling is counted from the end of the ramp against the
* working state's VREF, 0 when VREF is already in its 1 % band there, and 400
* when it ends outside the band. Every node starts at 0 V.

vdd vdd 0 dc {vdd} pwl(0 0 100m {vdd})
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

* The end of the ramp is a breakpoint of the source.
tran 20u 100.4m 0 20u uic
let error = abs(v(vref) - $target) - 0.01 * $target
let final = length(error) - 1
if error[final] > 0
  let settle = 400
else
  meas tran crossing when error=0 cross=last
  let settle = (crossing - 100m) * 1e6
  if settle < 0
    let settle = 0
  end
end
let vend = v(vref)[final] * 1e3
echo "settle_us = $&settle"
echo "vref_end_mv = $&vend"
.endc
.end
