* sg13_lv_nmos unit device characterisation
* ============================================================================
* lv_nmos.sp: thin NMOS unit, transfer, diode and body sweeps
* ============================================================================
* The run folder holds corner.inc (the process corner's .lib lines) and the
* kit's .spiceinit. Currents are written as positive magnitudes.

.include corner.inc

* fixed drain and body
vg g 0 0
vd d 0 0.6
vb b 0 0
xfixed d g 0 b sg13_lv_nmos w=0.4u l=10u ng=1

* diode-connected
vdio gd 0 0
xdiode gd gd 0 0 sg13_lv_nmos w=0.4u l=10u ng=1

.control
set num_threads=1
set appendwrite
echo "# unit sg13_lv_nmos w_um=0.4 l_um=10" > table.txt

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

  * body voltage
  foreach vbs -0.3 -0.2 -0.1 0.1 0.2 0.3
    alter vb dc = $vbs
    dc vg -0.3 1.2 0.005
    let id = -i(vd)
    echo "# sweep=fixed temp=$celsius vds=0.6 vbs=$vbs" >> table.txt
    wrdata table.txt id
    destroy all
  end
  alter vb dc = 0
end
.endc
.end
