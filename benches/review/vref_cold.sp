* vref operating point at ss, -40 C, 0.9 V
* ============================================================================
* vref_cold.sp: headroom of the PMOS mirrors and the cascoded drains
* ============================================================================
* Reads the netlist of make views. The working state is reached by a sweep
* from 26 C, as in the specification benches.

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.include ../../spice/vref.spice

vdd vdd 0 0.9
xdut vdd 0 vref vref

.nodeset v(xdut.g7)=0.527 v(xdut.g2)=0.478 v(xdut.vo)=0.040
.nodeset v(xdut.d)=0.603 v(vref)=0.344 v(xdut.vb)=0.250

.control
set num_threads=1
option reltol=1e-4
dc temp 26 -40 -1
let last = length(v(vref)) - 1

* source-drain voltage of each PMOS stack, in mV
let m4 = (0.9 - v(xdut.g7)[last]) * 1e3
let m5 = (0.9 - v(xdut.g2)[last]) * 1e3
let m10 = (0.9 - v(xdut.d)[last]) * 1e3
let m11 = (0.9 - v(xdut.vb)[last]) * 1e3
let m15 = (0.9 - v(xdut.vc)[last]) * 1e3
let ms4 = (0.9 - v(xdut.gs1)[last]) * 1e3
let m3 = (0.9 - v(xdut.g3)[last]) * 1e3
echo "m3_vsd_mv = $&m3"
echo "m4_vsd_mv = $&m4"
echo "m5_vsd_mv = $&m5"
echo "m10_vsd_mv = $&m10"
echo "m11_vsd_mv = $&m11"
echo "m15_vsd_mv = $&m15"
echo "ms4_vsd_mv = $&ms4"

* cascoded drains and the cascodes' own drain-source voltage, in mV
let d1 = v(xdut.d1)[last] * 1e3
let d8 = v(xdut.d8)[last] * 1e3
let mc1 = (v(xdut.g3)[last] - v(xdut.d1)[last]) * 1e3
let mc8 = (v(xdut.g6)[last] - v(xdut.d8)[last]) * 1e3
echo "d1_mv = $&d1"
echo "d8_mv = $&d8"
echo "mc1_vds_mv = $&mc1"
echo "mc8_vds_mv = $&mc8"
let vref = v(vref)[last] * 1e3
echo "vref_mv = $&vref"
.endc
.end
