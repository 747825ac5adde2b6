* sg13_lv_pmos unit device characterisation
* ============================================================================
* lv_pmos.sp: thin PMOS unit, transfer and diode sweeps
* ============================================================================
* The run folder holds corner.inc (the process corner's .lib lines) and the
* kit's .spiceinit. Source and body sit at 0 V and the sources below set the
* gate and drain negative, so the swept value is V_SG and currents are written
* as positive magnitudes.

.include corner.inc

* fixed drain
vg 0 g 0
vd 0 d 0.6
xfixed d g 0 0 sg13_lv_pmos w=2u l=10u ng=1

* diode-connected
vdio 0 gd 0
xdiode gd gd 0 0 sg13_lv_pmos w=2u l=10u ng=1

.control
set num_threads=1
set appendwrite
echo "# unit sg13_lv_pmos w_um=2 l_um=10" > table.txt

foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius

  * transfer at three drain voltages
  foreach vds 0.3 0.6 1.2
    alter vd dc = $vds
    dc vg -0.3 1.2 0.005
    let id = -i(vd)
    echo "# sweep=fixed temp=$celsius vds=$vds vbs=0" >> table.txt
    wrdata table.txt id
    destroy all
  end
  alter vd dc = 0.6

  * diode, drain at the gate
  dc vdio 0 1.2 0.005
  let id = -i(vdio)
  echo "# sweep=diode temp=$celsius vds=vgs vbs=0" >> table.txt
  wrdata table.txt id
  destroy all
end
.endc
.end
