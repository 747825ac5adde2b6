* vref operating point at ff, 125 C, 1.2 V
* ============================================================================
* vref_hot.sp: held-off current of MS3, diode V_GS and I8 against VDD
* ============================================================================
* Reads the netlist of make views. The working state is reached by a sweep
* from 26 C, as in the specification benches.

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.include ../../spice/vref.spice

vdd vdd 0 1.2
xdut vdd 0 vref vref

.nodeset v(xdut.g7)=0.527 v(xdut.g2)=0.478 v(xdut.vo)=0.040
.nodeset v(xdut.d)=0.603 v(vref)=0.344 v(xdut.vb)=0.250

.control
set num_threads=1
option reltol=1e-4
save all @n.xdut.xms3.nsg13_hv_nmos[ids] @n.xdut.xm6_1.nsg13_lv_pmos[ids]
dc temp 26 125 1
let last = length(v(vref)) - 1
let ut = 1.380649e-23 * (125 + 273.15) / 1.602177e-19

* held-off device against the current of the node it loads
let ms3 = @n.xdut.xms3.nsg13_hv_nmos[ids][last] * 1e12
let i8 = @n.xdut.xm6_1.nsg13_lv_pmos[ids][last] * 1e9
let share = ms3 / (i8 * 1e3)
echo "ms3_drain_pa = $&ms3"
echo "i8_na = $&i8"
echo "ms3_share = $&share"
let gs3 = v(xdut.gs3)[last] * 1e3
echo "gs3_mv = $&gs3"

* diode-connected devices, in thermal voltages
let m7 = v(xdut.g7)[last] / ut
let m2 = v(xdut.g2)[last] / ut
let m12 = (v(xdut.d)[last] - v(vref)[last]) / ut
let m14 = v(xdut.vb)[last] / ut
let mb = v(xdut.vc)[last] / ut
let ms5 = v(xdut.gs1)[last] / ut
let m3 = (1.2 - v(xdut.g3)[last]) / ut
let m6 = (1.2 - v(xdut.g6)[last]) / ut
echo "m7_ut = $&m7"
echo "m2_ut = $&m2"
echo "m12_ut = $&m12"
echo "m14_ut = $&m14"
echo "mb_ut = $&mb"
echo "ms5_ut = $&ms5"
echo "m3_ut = $&m3"
echo "m6_ut = $&m6"
let vref = v(vref)[last] * 1e3
echo "vref_mv = $&vref"

* change of I8 from 0.9 V to 1.2 V, first point dropped
option temp=125
dc vdd 1.21 0.9 -0.01
let last = length(v(vref)) - 1
let change = (@n.xdut.xm6_1.nsg13_lv_pmos[ids][1] / @n.xdut.xm6_1.nsg13_lv_pmos[ids][last] - 1) * 100
echo "i8_change_pct = $&change"
.endc
.end
