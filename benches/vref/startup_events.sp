* vref supply event testbench
* ============================================================================
* startup_events.sp: recovery of VREF after dips and a slow return of VDD
* ============================================================================
* A cold start with a 1 us ramp runs 400 us. Three events follow, each
* after 400 us in the working state: a 10 us dip to 0.3 V, a 1 ms dip to
* 0.3 V, and 50 us at 0 V with a return over 10 ms. Edges of the dips take
* 1 us. Recovery is counted from the end of each event against the working
* state's VREF and is 400 when VREF ends its 400 us window outside the 1 %
* band, or when VREF and the supply current over the 10 us before the event
* are not those of the working state. settle_us is the slowest of the three.

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd}
+ 400u {vdd} 401u 0.3 411u 0.3 412u {vdd}
+ 812u {vdd} 813u 0.3 1813u 0.3 1814u {vdd}
+ 2214u {vdd} 2215u 0 2265u 0 12265u {vdd})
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

* A 5 us maximum step keeps the 10 ms return affordable; make step-check
* runs it against 2.5 us. The run ends one step after the last window.
tran 0.1u 12670u 0 5u uic
let band = 0.01 * $target
let error = abs(v(vref) - $target) - band

* A measure that fails leaves its event at -1, which is not printed, and
* then no slowest figure is printed either.
let settles = vector(3) * 0 - 1

* event start, event end, label
compose starts values 400u 812u 2214u
compose ends values 412u 1814u 12265u
let index = 0
foreach name dip10u dip1m return
  let settle = -1
  unlet vbefore ibefore worst last crossing
  let start = starts[index]
  let before = start - 10u
  let finish = ends[index]
  let window = finish + 400u
  meas tran vbefore avg v(vref) from=$&before to=$&start
  meas tran ibefore avg i(vdd) from=$&before to=$&start
  let working = abs(vbefore - $target) <= band & -ibefore * 1e9 >= 20
  meas tran worst max error from=$&finish to=$&window
  meas tran last find error at=$&window
  if working = 0 | last > 0
    let settle = 400
  else
    if worst <= 0
      let settle = 0
    else
      * A when measure misses a crossing in the last step before its end,
      * so the entry into the band is searched up to one step later. An
      * entry is a fall of the error, and a later one means the window's end.
      let beyond = window + 5u
      meas tran crossing when error=0 fall=last from=$&finish to=$&beyond
      if crossing > window
        let crossing = window
      end
      let settle = (crossing - finish) * 1e6
    end
  end
  let vref_before = vbefore * 1e3
  let idd_before = -ibefore * 1e9
  if settle >= 0
    echo "settle_{$name}_us = $&settle"
  end
  echo "vref_before_{$name}_mv = $&vref_before"
  echo "idd_before_{$name}_na = $&idd_before"
  let settles[index] = settle
  let index = index + 1
end
if vecmin(settles) >= 0
  let slowest = vecmax(settles)
  echo "settle_us = $&slowest"
end
.endc
.end
