* vref start-up kick on a 100 ms supply ramp
* ============================================================================
* startup_slow_kick.sp: gate of MS3 and turn-on supply at tt, 1.2 V
* ============================================================================
* Reads the netlist of make views, with the options of the sign-off
* configuration. Prints, after each temperature, the peak of MS3's gate
* (GS3) and the supply voltage at which the supply current first reaches
* 20 nA, the bias rows' limit.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../spice/vref.spice
.option reltol=1e-4 method=gear

vdd vdd 0 dc 1.2 pwl(0 0 100m 1.2)
xdut vdd 0 vref vref

* every node from 0 V
.ic v(xdut.g7)=0 v(xdut.g2)=0 v(xdut.vo)=0
.ic v(xdut.d)=0 v(vref)=0 v(xdut.vb)=0

.control
set num_threads=1
optran 1 1 1 1u 1m 0
foreach celsius -40 27 125
  option temp=$celsius
  tran 10u 100.4m 0 10u uic
  let peak = vecmax(v(xdut.gs3)) * 1e3
  meas tran on when i(vdd)=-20n fall=1
  let vdd_on = on / 100m * 1.2
  echo "celsius = $celsius"
  echo "gs3_peak_mv = $&peak"
  echo "vdd_on_v = $&vdd_on"
end
.endc

.end
