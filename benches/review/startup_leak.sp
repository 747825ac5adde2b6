* vref start-up kick against the leakage of MS1
* ============================================================================
* startup_leak.sp: off-state drain current of a thin NMOS, W/L = 0.5
* ============================================================================

.lib cornerMOSlv.lib mos_tt

* MS1 held off: gate and source at VSS, drain at the full supply
vd   d 0 1.2
vg   g 0 0
xms1 d g 0 0 sg13_lv_nmos w=0.5u l=1u ng=1

.control
set num_threads=1

* MS2 of 1 pF on a ramp of 1.2 V in 100 ms
let kick_pa = 1e-12 * 1.2 / 0.1 * 1e12
echo "kick_pa = $&kick_pa"

option temp=-40
op
let leak_pa = -i(vd) * 1e12
echo "leak_m40c_pa = $&leak_pa"

option temp=27
op
let leak_pa = -i(vd) * 1e12
echo "leak_27c_pa = $&leak_pa"

option temp=125
op
let leak_pa = -i(vd) * 1e12
echo "leak_125c_pa = $&leak_pa"
.endc

.end
