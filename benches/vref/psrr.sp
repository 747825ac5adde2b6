* vref supply rejection testbench
* ============================================================================
* psrr.sp: VREF over a 1 V AC source on VDD at 100 Hz
* ============================================================================

vdd vdd 0 dc {vdd} ac 1
xdut vdd 0 vref vref

* Working state
* ----------------------------------------------------------------------------
* The reference has a second DC solution with no current. The nodeset holds
* the loop's gate nets at the sizing's prediction for tt and 27 C (make sizes,
* vref.report.md). At -40 C Newton often fails from it, and ngspice's transient
* operating point then lands within about 0.05 mV of the working state, which
* is close enough for a small-signal ratio.

.nodeset v(xdut.g7)=0.527 v(xdut.g2)=0.478 v(xdut.vo)=0.040
.nodeset v(xdut.d)=0.603 v(vref)=0.344 v(xdut.vb)=0.250

.control
set num_threads=1
* The AC analysis solves this same operating point again. A zero-current
* state there would pass with a very low ratio, so it prints 0 dB instead.
op
let alive = v(vref)
set alive = "$&alive"
ac dec 10 10 1k
meas ac psrr find vdb(vref) at=100
if $alive < 0.1
  let psrr = 0
end
echo "psrr_100hz_db = $&psrr"

* Curve for the datasheet, swept wider than the figure needs
ac dec 10 1 1meg
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdb(vref)
.endc
.end
