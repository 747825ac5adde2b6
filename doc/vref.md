<!-- ===========================================================================
     vref.md: nanowatt MOS-only voltage reference, design
     =========================================================================== -->

# vref: nanowatt MOS-only voltage reference

## 1 Design

`vref` is a nanowatt voltage reference for IHP SG13G2 built from MOS devices alone. It ports the
looped-current-mirror reference of Pal and Nagaria ("A Low-Power Low-Supply MOS-Only
Subthreshold Voltage Reference for Wide Temperature Range", Sections 3.1 to 3.3). A current
generator sets a bias current I8 that does not depend on VDD, and an active load turns I8 into
VREF, the difference of the gate-source voltages of two NMOS devices of unequal threshold.

The block is the `vref` cell of `crates/blocks`, whose one description `refcells build`
writes as SPICE, CDL, GDS and LEF views under `build/`. Its sizes come from the
characterisation of SG13G2's devices and are described in `doc/sizing.md`. The layout holds
five group cells and three start-up rows as instances, each in its own guard ring, joined in
Metal3 and Metal4 (Section 9), and every row of the specification is judged on its extracted
netlist (Section 7).

## 2 Ports

The cell has the ports below, drawn on Metal5 for a top level that places the block as a
macro. VDD and VSS are horizontal straps across the whole width of the block, so that a
TopMetal1 stripe of each net crosses its strap wherever the block is placed, since the block
is 175.29 um wide and the kit's platform lays stripes of one net 75.6 um apart. VREF is a pin
at the left edge. The LEF view (`views/vref.lef`) has one obstruction over the whole block on
each layer from Metal1 to Metal5, cut back 0.3 um around the pins, so that no signal of the
top level is routed over the nanowatt block.

| Port | LEF use and direction | Metal5 shape, um              | Function                    |
|------|-----------------------|-------------------------------|-----------------------------|
| VDD  | POWER, INOUT          | 0 to 175.29 by 30.16 to 31.06 | 0.9 V to 1.2 V              |
| VSS  | GROUND, INOUT         | 0 to 175.29 by 28.96 to 29.86 | Ground                      |
| VREF | ANALOG, OUTPUT        | 0 to 0.90 by 31.36 to 32.26   | Reference voltage, unloaded |

## 3 Circuit

Four current mirrors (M6-M5, M2-M1, M3-M4, M7-M8) close a loop. The gate-source difference of
M7 and M8, both in weak inversion, appears across M9, a deep-triode MOS resistor with its gate
at the gate of M2. M10 and M11 copy I8 into the active load, where VREF = V_GS13 - V_GS12, and
the devices are grouped in the table below.

| Devices                 | Kind       | Role                                           |
|-------------------------|------------|------------------------------------------------|
| M1, M2                  | thin NMOS  | Loop mirror, M2 diode-connected                |
| M7, M8                  | thick NMOS | Loop mirror, M7 diode-connected                |
| M9                      | thin NMOS  | Deep-triode resistor from node VO to VSS       |
| M3 to M6, M10, M11, M15 | PMOS       | Supply-side mirrors, M3 and M6 diode-connected |
| MC1, MC8, MB            | thin NMOS  | Cascodes on M1 and M8, MB sets their gate (VC) |
| M12, M14                | thin NMOS  | Diodes, M14 sets the body bias of M13          |
| M13                     | thick NMOS | Output device, body in an isolated p-well      |
| MS1 to MS5              | mixed      | Start-up (Section 4)                           |

The nets of the netlist are given below with the devices on them. A series stack is
netlisted as unit devices from its drain end (`XM1_1` to `XM1_11`), joined by the nets
`M1_N1` to `M1_N10`, and parallel units as repeated instances.

| Net | Devices                                                        |
|-----|----------------------------------------------------------------|
| G2  | Gates of M1, M2 and M9; drains of M2 and M5                    |
| G3  | Gates of M3, M4 and MS4; drains of M3 and MC1                  |
| G6  | Gates of M5, M6, M10, M11 and M15; drains of M6, MC8 and MS3   |
| G7  | Gates of M7 and M8; drains of M4 and M7                        |
| VO  | Sources of M8; drain of M9                                     |
| D1  | Drain of M1, source of MC1                                     |
| D8  | Drain of M8, source of MC8                                     |
| VC  | Gates of MC1, MC8 and MB; drains of MB and M15                 |
| D   | Gates of M12 and M13; drains of M10 and M12                    |
| VB  | Body of M13; gate and drain of M14; drain of M11               |
| GS1 | Gates of MS1 and MS5; drains of MS4 and MS5                    |
| GS3 | Gates of MS2 and MS3; drain of MS1                             |

The port differs from the paper in five points. M13 is a thick-oxide `sg13_hv_nmos` in its
own p-well over nBuLay, because the kit has one thin-oxide threshold. M7 and M8 are
thick-oxide too, so that they stay in weak inversion while M7's V_GS stays above 3 V_T at ff,
125 C (`doc/sizing.md`, Section 2). M1 and M2 share the
grounded substrate and always sit in one region, so the loop ratio is
I7/I8 = (K1 K4 K5)/(K2 K3 K6) and the sizing solves the full loop. MC1 and MC8 hold the drains
of M1 and M8 still, because a thin NMOS moves its V_GS by about 16 mV per volt of drain voltage
even at L = 10 um. MB is 64 times weaker than the cascodes, which keeps VC - V_GS,MC at 0.21 V at ss, -40 C
and 0.9 V. The start-up kicks M6 rather than M3 (Section 4).

## 4 Start-up

MS2 is a MOS capacitor that lifts the gate of MS3 while VDD rises. MS3 then pulls the gate of
M6 low, which drives M5, M10, M11 and M15 together and raises the gate of M2, so every branch
of the loop is kicked. I1 flows once the kick has passed through M5, M2 and M1. MS4 (gate at
the gate of M3) and MS5 copy it into MS1, which discharges the gate of MS3, so MS3 is released
only after the loop has closed. Once running, MS3 must carry at most 1 % of the current of the
node it loads at ff, 125 C, 1.2 V, so it is one thick-oxide unit of 1/4 um. MS2 is four
PMOS units of 2/10 um in parallel, with its gate on GS3 and its other terminals on VDD. The
zero-current state is also a DC solution, so the DC, AC and noise benches start from a
`.nodeset` of the working state (Section 6).

## 5 Start-up on a slow supply

The reference must start however slowly VDD rises. On a ramp from 0 V to 1.2 V in 100 ms, MS2
(taken as 1 pF) passes 1 pF x 12 V/s = 12 pA into the gate of MS3. At tt, a thin NMOS of
W/L = 0.5/1 um held off at 1.2 V leaks 131 pA at 27 C and 6.3 nA at 125 C, more than that
kick, and 2.4 pA at -40 C (`make review`, `benches/review/startup_leak.sp`, run on
2026-12-25). A slow supply can therefore leave the gate of MS3 near 0 V, so that M6 is never
kicked. The specification's start-up rows ramp VDD in 1 us and do not see this, so the
project adds the rows below. Each starts with every node at 0 V and runs at every corner, at
VDD of 0.9 V and 1.2 V and at -40, 27 and 125 C, unless the table says otherwise.

| Row                 | Source        | Bench              | VDD                                                             | Settling counted from   | Limit  |
|---------------------|---------------|--------------------|-----------------------------------------------------------------|-------------------------|--------|
| `startup`           | specification | `startup`          | 0 V to VDD in 1 us                                              | the start of the ramp   | 100 us |
| `startup_slow_ramp` | project       | `startup_slow`     | 0 V to VDD in 100 ms                                            | the end of the ramp     | 100 us |
| `startup_slow_mc`   | project       | `startup_slow`     | as `startup_slow_ramp`, 40 mismatch samples at tt, -40 C, 0.9 V | the end of the ramp     | 100 us |
| `startup_brownout`  | project       | `startup_brownout` | 1 us ramp, 400 us, down to 0 V in 1 us, 50 us, back in 1 us     | the start of the return | 100 us |

Settling ends when VREF stays within 1 % of its value in the working state. A slow-ramp run
reads 0 when VREF is already in that band at the end of the ramp. The brown-out bench prints
400 unless VREF lies within 1 % of the working state and the supply current is at least
20 nA, both averaged over the 10 us before the drop, because a restart from a reference that
never started would read as a fast one. At tt, 27 C and 1.2 V it read 144.72 nA and
342.29 mV there, against 144.72 nA and 342.29 mV from the `dc` bench.

Every row holds on the schematic, so no pull-up is added and the netlist has none. The worst
figures are given below, from `signoff run signoff/vref.toml` in `.ci/run` on a clean clone
of commit b6ff474.

| Row                 | Worst   | Where                  | Runs                        |
|---------------------|---------|------------------------|-----------------------------|
| `startup_slow_ramp` | 0 us    | every corner           | 30, all 0                   |
| `startup_slow_mc`   | 0 us    | every sample           | 40, all 0                   |
| `startup_brownout`  | 68.1 us | ss, -40 C, 1.2 V       | 30, from 54.2 us to 68.1 us |

On the 100 ms ramp VREF enters its band while VDD is still rising, at 0.58 V (ff, 125 C,
0.9 V) to 0.81 V (fs, -40 C, 1.2 V), and at 0.67 V to 0.78 V in the Monte Carlo, so the
figure is 0 at every point. `signoff sim signoff/vref.toml startup_slow --schematic
--samples 0 --at temp=-20,0` on the files of that commit gave 0 at every corner at -20 C and
0 C too. The restart after a brown-out takes about as long as a cold start (68.1 us against
68.7 us at ss, -40 C, 1.2 V).

Two mechanisms start the reference on a slow supply. `benches/review/startup_slow_kick.sp`
ramps VDD to 1.2 V in 100 ms at tt and prints the peak of MS3's gate and the supply voltage
at which the supply current first reaches 20 nA. `make review` gave the figures below on the
netlist of commit b6ff474.

| Temperature | Peak of GS3 | VDD at 20 nA |
|-------------|-------------|--------------|
| -40 C       | 443.8 mV    | 0.717 V      |
| 27 C        | 15.4 mV     | 0.456 V      |
| 125 C       | 15.7 mV     | 0.325 V      |

At -40 C, where MS1 leaks least, the kick fires. At 27 C and 125 C it does not, and the
supply current still reaches 20 nA early in the ramp, so the loop grows out of its own
leakage. The start at those temperatures rests on leakage, which the layout's junctions
change, so these rows are run again on the extracted block, where they hold as well
(Section 7).

### 5.1 Time step

The slow-ramp bench takes a 20 us maximum step, with the end of the ramp as a breakpoint of
the source. The brown-out bench takes 0.5 us, as `startup` does. `make step-check` runs each
bench at the point below once as committed and once in a copy with the maximum step halved,
and a move of more than 2 us would mean that the step is too coarse. The brown-out rows
below come from the files of commit b6ff474, and the slow-ramp rows from the files of the
commit that took the step from 10 us to 20 us, where the 10 us step of commit b6ff474 had
also read 0 against 5 us with VREF in band from 79.249 ms.

| Bench              | Point            | Maximum step | `settle_us` | VREF in band from |
|--------------------|------------------|--------------|-------------|-------------------|
| `startup_slow`     | ss, -40 C, 0.9 V | 20 us        | 0           | 79.249 ms         |
| `startup_slow`     | ss, -40 C, 0.9 V | 10 us        | 0           | 79.249 ms         |
| `startup_brownout` | ss, -40 C, 1.2 V | 0.5 us       | 68.055      | 520.06 us         |
| `startup_brownout` | ss, -40 C, 1.2 V | 0.25 us      | 68.087      | 520.09 us         |

The 20 us step was taken because the slow-ramp runs are the largest share of CI's time. On
the extracted block at ss, -40 C, 0.9 V, `signoff sim signoff/vref.toml startup_slow
--corner ss --samples 0 --at vdd=0.9 --at temp=-40` took 29.7 s with 20 us and 51.6 s with
10 us, extraction included, and VREF entered its band at 79.248 ms in both. A settling time
after the end of the ramp is read to within one step, which the stand-in tests of
`crates/refcells/tests/netlist.rs` hold, and every point of both rows reads 0 with VREF in
its band more than 20 ms before the ramp ends. A 40 us step was tried as well, and it stopped
ngspice on a too small time step at ss, -40 C, 1.2 V, 51.9 ms into the ramp, on the extracted
block.

The `startup` bench ends at 250 us instead of 400 us, for the same reason. Its slowest run
after extraction settles in 90.8 us (Monte Carlo sample 13) and the slowest of the 300-sample
draw of Section 5.2.1 in 95.5 us, so the shorter run changes no figure, and a deck of the
extracted block at ss, -40 C, 0.9 V read 73.0185 us both ways in 5.4 s against 6.5 s. Runs of
the other event and brown-out benches were timed as well, and kept. `startup_events` spends
2195 of its 3250 time points on the 10 ms return at its 5 us step, yet took 164 s of CPU time
at 10 us against 174 s at 5 us for the five corners at -40 C, 0.9 V, extraction included, and
the 10 us step leaves too few points in the 10 us before each event for the working-state
check, which then found nothing at four of the five corners. `.ci/run` held to two cores
(`taskset -c 0,1`) on clean clones took 3022 s at commit 060bc66, with the 20 us step, and
2855 s at commit dbdfc03, which ends `startup` at 250 us, with every figure of
`spec/values.csv` unchanged between the two.

A faster ramp is harder for ngspice. In a scratch copy with the ramp shortened to 10 ms (and
the run to 10.4 ms), 9 of the 10 runs at -40 C stopped on "Timestep too small" at D1 with a
10 us step, and 8 of the 10 with first-order Gear (`maxord=1`). At tt, -40 C, 1.2 V the stop
comes where the kick turns M1 on and D1 falls from 83 mV to 20 mV within about 25 us. There a
5 us step also stopped, and 2 us ran through to 0 us. Tighter `reltol`, `trtol`, `abstol`,
`vntol` and `chgtol`, a larger `gmin` and `rshunt`, each tried at that point alone, did not
help. None of the 70 runs on 100 ms ramps stopped, and neither did the step check. signoff
counts a run that stops as an error, which fails its row.

### 5.2 Supply events and the Monte Carlo tail

An always-on reference must also come back from a drop of its supply, and the start-up row
of the specification must hold with margin. The project therefore adds the rows below, each
judged on the extracted block.

| Row                 | Bench            | Points                                                | Limit  |
|---------------------|------------------|-------------------------------------------------------|--------|
| `startup_events`    | `startup_events` | every corner, -40 C and 27 C, 0.9 V and 1.2 V         | 100 us |
| `startup_events_mc` | `startup_events` | 40 mismatch samples at tt, -40 C, 0.9 V               | 100 us |
| `startup_mc_3sigma` | `startup`        | the 40 samples of `startup_mc`, mean plus three sigma | 80 us  |

The bench `startup_events` starts the reference cold with a 1 us ramp and then applies three
events, each after 400 us in the working state. A 10 us dip to 0.3 V starts at 400 us, a 1 ms
dip to 0.3 V at 812 us, and 50 us at 0 V followed by a return over 10 ms at 2214 us. The
dips have 1 us edges. Each recovery is counted from the end of its event against the working
state's VREF, in the 1 % band of `startup`. It reads 400 when VREF ends its 400 us window
outside the band, or when VREF and the supply current over the 10 us before the event were
not those of the working state (within 1 % and at least 20 nA). `settle_us` is the slowest of
the three. A measure that fails leaves no figure, so the row fails instead of passing.
ngspice's `when` measure misses a crossing in the last step before the end of its range, so
the entry into the band is searched up to one step past the window and taken no later than
its end. The stand-in tests in `crates/refcells/tests/netlist.rs` hold each recovery to a
hand calculation of a first-order lag within one step, and cover the window's edge, an entry
in its last step, the slowest event first and last, and both conditions of the working state
on either side of their limits.

The bench takes a 5 us maximum step, because the 10 ms return dominates its run time. On the
extracted block at tt, -40 C, 0.9 V one run took 18 s with 5 us and 102 s with 0.5 us, and the
three recoveries moved by at most 1.5 us (73.4, 355.3 and 154.8 us against 73.2, 355.7 and
153.4 us, scratch runs of the deck that `signoff sim` wrote, not kept). `make step-check`
runs it on the schematic at tt, -40 C, 0.9 V, where every event recovers, against 2.5 us.
On the bench and netlist of commit ec5464f it printed 70.16, 133.39 and 0 us with 5 us and
70.07, 133.19 and 0 us with 2.5 us.

#### 5.2.1 Figures

The reference misses both event rows and the three-sigma row. The table below gives the
recoveries at 0.9 V on the extracted block, from `signoff sim signoff/vref.toml
startup_events --samples 0 --at temp=-40,27,125 --at vdd=0.9,1.2` on the files of commit
197e4ad. A return that follows a 1 ms dip which never recovered reads 400, since it does not
start from the working state.

| Corner | -40 C: 10 us, 1 ms, return | 27 C: 10 us, 1 ms, return | 125 C: 10 us, 1 ms, return |
|--------|----------------------------|---------------------------|----------------------------|
| tt     | 73.4, 355.3, 154.8         | 45.7, 6.4, 0              | 31.0, 47.2, 0              |
| ff     | 55.4, 30.2, 0              | 1.3, 49.0, 0              | 46.1, 50.5, 0              |
| ss     | 92.0, 400, 400             | 70.5, 172.3, 19.5         | 4.2, 35.4, 0               |
| fs     | 63.6, 269.4, 0             | 29.6, 9.1, 0              | 37.0, 48.9, 0              |
| sf     | 90.8, 400, 400             | 63.5, 38.7, 0             | 23.7, 46.6, 0              |

At 1.2 V every event recovered within 69.6 us (sf, -40 C, the 1 ms dip), and at 125 C within
60.6 us. A Monte Carlo of `startup` over 300 mismatch samples at tt, -40 C, 0.9 V with a seed
that CI does not use (`signoff sim signoff/vref.toml startup --corner tt --samples 300
--seed 2027 --at vdd=0.9 --at temp=-40` on the files of commit c02c9ae) gave a mean of
71.0 us, a sigma of 8.0 us and a worst sample of 95.5 us (sample 20270238), so mean plus
three sigma is 95.1 us.
No sample of that draw passed 100 us. In `signoff run` in `.ci/run` on a clean clone of
commit 197e4ad, `startup_events` read 29.6 to 400 us over its 20 points, with the five points
at 0.9 V from the table above outside its limit, `startup_events_mc` read 269.6 to 400 us in
all 40 samples, and `startup_mc_3sigma` read 94.8 us. On a clean clone of commit 20e5ed7,
sample 23 of `startup_events_mc` entered the band in the last step of the 1 ms dip's window
and gave no figure, which the search past the window now reads.

#### 5.2.2 Where the time goes

The slowest of the 40 samples of `startup_mc` after extraction (sample 13, 90.8 us) was run
again with every loop net written out, in a scratch copy of its deck that is not kept. The
kick pulls G6 to 0.32 V within 5 us, and the loop is then far above its working point. The
supply current is 1097 nA at 5 us, 323 nA at 20 us, 157 nA at 40 us and 95 nA at 80 us
against 69 nA in the working state, and VREF comes down from 403 mV. MS1 has discharged GS3
to 0.5 mV by 10 us, so MS3 is off long before VREF settles, and the tail is the loop's own
return from the overdriven state. The table below gives the time after which each net stays
within 1 % of its end value, and VREF's row is the row's figure.

| Net  | us    | Net | us    | Net | us    |
|------|-------|-----|-------|-----|-------|
| VREF | 90.5  | D   | 122.5 | VO  | 187.0 |
| G7   | 110.5 | VB  | 156.0 | VC  | 189.0 |
| G6   | 115.5 | GS1 | 162.5 | D1  | 209.5 |
| G3   | 121.0 | G2  | 187.0 | D8  | 213.0 |

VREF's error falls with a time constant of 24 us between 20 and 40 us, 34 us between 40 and
60 us and 41 us between 60 and 80 us. An AC analysis of the schematic at tt, -40 C, 0.9 V
from the working state, with a current injected at G6, puts the loop's slowest pole at
4.59 kHz (35 us). With 0.5 pF added on one net at a time the pole moved to 3.00 kHz on G2,
3.84 kHz on G6, 4.14 kHz on G3, 4.24 kHz on G7 and 4.49 kHz on VC, and by less than 0.05 kHz
on VB, D, VREF and GS1 (scratch runs, not kept). The tail is therefore set by the loop's gate
nets, G2 first, and not by the load or by VC, although VC and the cascoded drains settle
last. Its length is the number of these time constants that the overshoot of the kick needs
to decay into the band.

After a dip the loop is left partly charged. At ss, -40 C, 0.9 V on the schematic, 6 us
after the end of the 1 ms dip the supply current was 1.3 nA, with G7 at 0.32 V and G2 at
0.22 V, and it grew from there to 38 nA over the next 380 us. MS2 lifted GS3 to 0.57 V on the
1 us return, no more than the 0.6 V step of the supply allows, and MS3 is a thick-oxide
device. At ss, -40 C thick devices of 1/4, 2/0.45 and 5/0.45 um together (W/L of 15.6) carry
0.88 nA at 0.5 V and 11 nA at 0.57 V (scratch runs, not kept), so MS3 alone, at a W/L of
0.25, passes well under 1 nA and the kick does nothing. A run of the bench's deck on the
extracted block at ss, -40 C, 0.9 V shows the slow edge through its 10 ms return. GS3 followed
VDD about 0.25 V below it (0.486 V at VDD 0.737 V) while the supply current stayed between
0.02 and 0.6 nA, until VDD had reached 0.79 V.

MS2 also leaks. At 125 C and 1.2 V its gate oxide passes 21.9 nA at ff, 8.4 nA at tt and
2.9 nA at ss into GS3, which MS1 sinks, so GS3 rests at 51 mV at ff and that current counts in
the supply current (158 nA at ff, 125 C, 1.2 V).

#### 5.2.3 What a start-up would need

An ideal current source in a scratch netlist (not a design) shows what lands the loop fast.
It pulls a fixed current from G6 while I1, the current of MC1, is below a threshold, with no
kick from MS2. The table below gives the slowest `startup` over every corner, -40 C and
27 C, 0.9 V and 1.2 V on the schematic.

| Injected current | 3 nA     | 5 nA    | 7 nA    | 9 nA    | 11 nA   | 13 nA   |
|------------------|----------|---------|---------|---------|---------|---------|
| 100 nA           | 54.5 us  | 48.6 us | 42.9 us | 31.8 us | 40.9 us | 43.8 us |
| 30 nA            | 116.6 us | 97.6 us | 71.1 us | 47.3 us | 29.4 us | 30.2 us |

An injection of about 100 nA that stops at an I1 of a few nanoamperes would meet both rows.
That threshold must lie between about 3 nA and 13 nA at every corner, temperature and
supply, since I1 is about 20 nA in the working state, and it must exist while the loop is in
its zero-current state.

#### 5.2.4 Attempts

The circuits below were tried on the schematic of commit c02c9ae, in netlists written by a
scratch script outside the project, and none was taken. Each figure is the slowest over
every corner, -40 C and 27 C, 0.9 V and 1.2 V.

| Attempt         | Change                                                                                                                               | `startup`                         | 10 us dip       | 1 ms dip          | Return        | Why not taken                                                                                                                                                                                                                                |
|-----------------|--------------------------------------------------------------------------------------------------------------------------------------|-----------------------------------|-----------------|-------------------|---------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| Present circuit | none                                                                                                                                 | 68.7 us                           | 87.1 us         | 400               | 400           |                                                                                                                                                                                                                                              |
| 1               | A PMOS stack (40 units of 0.15/10 um, gates at VSS) pulls GS3 up, MS1 releases it, MS3 0.15/10 um thick, MS2 removed                 | 77.2 us                           | 89.6 us         | 71.2 us           | 0             | Four units of the same stack carried 40 to 212 nA over supply, corner and temperature, 5.3 times, GS3 reached 0.54 V only 10 us after the ramp, the stack added 9.7 nA at tt, 27 C, 1.2 V, and 5 of 40 runs stopped on a too small time step |
| 1b              | As 1 with MS2 and MS3 kept                                                                                                           | 74.5 us                           | 85.6 us         | 78.5 us           | 0             | 6 of 40 runs stopped, all at -40 C                                                                                                                                                                                                           |
| 2               | A half-size replica of M8 and M9 on G7 and G2, released through an inverter when MS4's copy of I1 outweighs it, MS3 0.15/10 um thick | 72.0 us, 14.2 to 40.0 us at 0.9 V | 108.7 us        | 400               | 400           | After a dip G2 stays low, the replica's M9 is off and it reads no growth                                                                                                                                                                     |
| 3               | MS3 as 16 thin units of 0.15/10 um in series, MS2 and MS1 kept                                                                       | 72.0 us                           | 61.6 us         | 73.8 us           | 0             | At ff, 125 C, 1.2 V MS3 passes about 0.5 nA from G6 with GS3 at 47 mV, 2 % of I8 against the 1 % budget, and moves VREF by 1.65 mV and the supply current by 15.5 nA                                                                         |
| 3b              | As 3 with 12 to 32 units, MS1 of 2 or 4 units, or MS2 of 2 units                                                                     | 67.3 to 400 us                    | 72.9 to 400 us  | 107.9 to 312.5 us | 0 to 374.2 us | Slower than 3, and with 16 to 20 units VREF still moved by 0.7 to 0.9 mV at ff, 125 C                                                                                                                                                        |
| 4               | MS3 as 2, 4 or 8 thick units of 1/4 um in series                                                                                     | 67.5 to 137.9 us                  | 88.4 to 89.2 us | 299.4 to 400      | 44.6 to 400   | 10 to 12 of 40 runs stopped                                                                                                                                                                                                                  |
| 5               | A PMOS pull-up on GS3, or PMOS injectors into G2 and VC, enabled by a node that a copy of I1 charges                                 | 69.2 to 400 us                    | 89.8 to 400 us  | 66.3 to 400       | 400           | Any current charges that node, so on the 10 ms return it follows VDD and the kick never fires                                                                                                                                                |

The events need a kick device that conducts at 0.5 V at ss, -40 C, which a thin device does,
while it carries at most 1 % of I8 at ff, 125 C, which the thick MS3 does. The Monte Carlo
margin needs an injection that stops at an absolute current. Both need a bias that exists in
the zero-current state and does not change much with the supply, and the always-on currents
tried here change by 4.7 to 13.6 times over supply, corner and temperature. The three rows stay
open in `signoff/pending` with the figures above. A start-up with a bias of its own needs a
change of the plan, which goes to a reviewer before it is built.

## 6 Benches

The benches of `benches/vref/` are plain ngspice decks that signoff runs on the netlist, with
the kit's models, at every corner and at each row's supply and temperature. The Monte Carlo
rows run at tt over fixed-seed mismatch samples, drawn from the kit's mismatch models with no
process parameter drawn. Each prints its figures as `name = number`, and the table below
lists them.

| Bench              | Figures                                                                     | Analysis                                                                                            |
|--------------------|-----------------------------------------------------------------------------|-----------------------------------------------------------------------------------------------------|
| `dc`               | `idd_na`, `vref_mv`                                                         | Temperature sweep from 26 C to the row's, last point                                                |
| `line`             | `lr_mv_per_v`, `idd_min_na`                                                 | VDD from 0.89 V to 1.2 V in 10 mV steps, from 0.9 V on                                              |
| `tc`               | `tc_ppm_per_c`, `idd_min_na`                                                | -45 C to 125 C in 5 C steps, box method from -40 C on                                               |
| `psrr`             | `psrr_100hz_db`                                                             | AC, 1 V on VDD, 20 log10 of v(VREF) at 100 Hz                                                       |
| `startup`          | `settle_us`, `vref_end_mv`                                                  | VDD ramped from 0 V in 1 us with every node at 0 V, 250 us                                          |
| `startup_slow`     | `settle_us`, `vref_end_mv`                                                  | As `startup`, VDD ramped in 100 ms, 400 us after the ramp                                           |
| `startup_brownout` | `settle_us`, `idd_before_na`, `vref_before_mv`, `vref_end_mv`               | Cold start, VDD at 0 V for 50 us after 400 us, 400 us after the return                              |
| `startup_events`   | `settle_us`, and for each event `settle_`, `vref_before_` and `idd_before_` | Cold start, a 10 us and a 1 ms dip to 0.3 V and 50 us at 0 V with a 10 ms return, 400 us after each |
| `noise`            | `vn_10hz_uv`                                                                | Output noise density at 10 Hz                                                                       |
| `vmin`             | `vdd_min_v`                                                                 | VDD from 1.21 V down to 0.3 V, lowest VDD within 1 % of 1.2 V                                       |

Every deck carries a `.nodeset` on G7, G2, VO, D, VREF and VB at the sizing's prediction for
tt, 27 C (`make sizes`, `build/sizing/vref.report.md`), and a test holds them within 10 mV of
it. From that nodeset Newton fails at -40 C for some corners, and ngspice then falls back on
a transient operating point. Its node voltages come within about 0.05 mV of the working
state, but its supply current can be 8 % off, and once, at sf, -40 C, 0.9 V, it ended in the
zero-current state. The benches therefore read no figure from a first operating point. Each
DC sweep starts one step outside the row's range and drops that point, so every figure comes
from Newton continued from a neighbouring point. `dc` and the reference value of `startup`
are carried from 26 C, where Newton holds at every corner, to the row's temperature. `psrr`
solves its operating point directly and prints 0 dB when VREF there is below 0.1 V, so a
zero-current state cannot pass. The sign-off configuration sets `reltol = 1e-4`, Gear
integration and a 1 ms transient operating point (`optran 1 1 1 1u 1m 0`). With ngspice's
default 10 us one, VREF ended 23 mV high at ss, -40 C, and with the trapezoidal rule the
start-up ramp at ss, -40 C, 1.2 V stopped on a too small time step at D1.

With `uic`, ngspice starts a transient from the nodeset's voltages on the nets that it
names. `startup` therefore holds those six nets at 0 V with `.ic`, so that every node starts
at 0 V. Each bench is tested on a stand-in of known figures (`tests/cases/bench_standin.sp`),
and that test found the start from the nodeset.

The project's rows `bias_alive`, `bias_alive_line` and `bias_alive_tc` require 20 nA or more
on `dc.idd_na`, `line.idd_min_na` and `tc.idd_min_na`, with Monte Carlo copies over the
mismatch samples. With the gate of M9 tied to VSS the supply current falls to 1.6 to 14.7 nA
while VREF stays between 314 and 340 mV, which passes `supply_current` and fails
`bias_alive` at every corner (Design review, row R3).

## 7 Figures on the schematic and after extraction

The table below gives each row of the specification and each project row at its worst
corner, first on the schematic and then on the extracted layout. The schematic column comes
from `signoff run signoff/vref.toml` in `.ci/run` on a clean clone of commit 64035d6, and for
the three rows of Section 5 of commit b6ff474, which changed nothing else. The extracted
column comes from `signoff run signoff/vref.toml` in `.ci/run` on a clean clone of commit
886e040, where signoff extracts `vref` with Magic (`parasitics = "rc"`) and runs every bench
on that netlist. Every row holds on both.

| Row                    | Limit             | Schematic, 64035d6 | Where                         | Extracted, 886e040 | Where                         |
|------------------------|-------------------|--------------------|-------------------------------|--------------------|-------------------------------|
| `supply_current`       | at most 500 nA    | 151.2 nA           | ff, 27 C, 1.2 V               | 151.3 nA           | ff, 27 C, 1.2 V               |
| `line_regulation`      | at most 2 mV/V    | 1.89 mV/V          | ff, 125 C                     | 1.83 mV/V          | ff, 125 C                     |
| `tc_box`               | at most 400 ppm/C | 46.6 ppm/C         | fs, 0.9 V                     | 46.4 ppm/C         | fs, 0.9 V                     |
| `psrr_100hz`           | at most -40 dB    | -51.5 dB           | ss, -40 C, 0.9 V              | -51.5 dB           | ss, -40 C, 0.9 V              |
| `startup`              | at most 100 us    | 68.7 us            | ss, -40 C, 1.2 V              | 73.3 us            | ss, -40 C, 1.2 V              |
| `vref_spread`          | at most 3 %       | 1.21 %             | 40 mismatch samples, tt, 27 C | 0.93 %             | 40 mismatch samples, tt, 27 C |
| `supply_current_mc`    | at most 500 nA    | 204.6 nA           | sample 10                     | 208.5 nA           | sample 11                     |
| `line_regulation_mc`   | at most 2 mV/V    | 1.40 mV/V          | sample 10                     | 1.44 mV/V          | sample 11                     |
| `tc_box_mc`            | at most 400 ppm/C | 138.6 ppm/C        | sample 38                     | 108.4 ppm/C        | sample 13                     |
| `psrr_100hz_mc`        | at most -40 dB    | -53.8 dB           | sample 10, 0.9 V              | -53.6 dB           | sample 11, 0.9 V              |
| `startup_mc`           | at most 100 us    | 90.4 us            | sample 38, -40 C, 0.9 V       | 90.8 us            | sample 13, -40 C, 0.9 V       |
| `startup_slow_ramp`    | at most 100 us    | 0 us               | every corner                  | 0 us               | every corner                  |
| `startup_slow_mc`      | at most 100 us    | 0 us               | every sample                  | 0 us               | every sample                  |
| `startup_brownout`     | at most 100 us    | 68.1 us            | ss, -40 C, 1.2 V              | 72.5 us            | ss, -40 C, 1.2 V              |
| `bias_alive`           | at least 20 nA    | 138.7 nA           | ss, 27 C, 1.2 V               | 138.7 nA           | ss, 27 C, 1.2 V               |
| `bias_alive_line`      | at least 20 nA    | 114.2 nA           | ss, -40 C                     | 114.5 nA           | ss, -40 C                     |
| `bias_alive_tc`        | at least 20 nA    | 114.5 nA           | ss, 0.9 V                     | 114.5 nA           | ss, 0.9 V                     |
| `bias_alive_mc`        | at least 20 nA    | 88.8 nA            | sample 38                     | 99.2 nA            | sample 13                     |
| `bias_alive_line_mc`   | at least 20 nA    | 83.5 nA            | sample 38                     | 93.7 nA            | sample 13                     |
| `bias_alive_tc_mc`     | at least 20 nA    | 61.9 nA            | sample 38                     | 73.6 nA            | sample 13                     |
| `tc_box_tt` (stretch)  | at most 100 ppm/C | 40.5 ppm/C         | tt, 1.2 V                     | 40.5 ppm/C         | tt, 1.2 V                     |
| `min_supply` (stretch) | at most 0.7 V     | 0.70 V             | ss, 27 C                      | 0.70 V             | ss, 27 C                      |
| `noise_10hz` (stretch) | none              | 4.72 uV/rtHz       | the greatest of five          | 4.72 uV/rtHz       | the greatest of five          |
| `area` (stretch)       | at most 5000 um2  |                    |                               | 9114.2 um2         | bounding box of `vref`        |

The three rows of Section 5.2 came with commit 197e4ad and are open, and their figures are
given there.

The supply current and the bias rows moved by at most 0.3 % between the two netlists, and
`tc_box` by 0.2 ppm/C. Line regulation, the row with the least margin on the schematic,
fell from 1.89 to 1.83 mV/V at ff, 125 C. The extracted devices carry their drawn drain and
source areas (0.68 pm2 on each side of a 2 um PMOS unit), where the schematic takes the kit's
defaults, and Section 8 traces what is left of the line regulation at ff, 125 C to the
leakage of those PMOS drains. The shift was not traced further. The start-up rows grew by 4.6 us (`startup`) and
4.4 us (`startup_brownout`) at ss, -40 C, 1.2 V. That shift is the wiring's capacitance: the
extracted deck of that point at commit b5e2e9c, which settled in 73.3 us, settles in 68.3 us
with its 1064 wiring capacitors taken out (a scratch run, not kept). Signoff gives `vref` 686.2 fF of
wiring. Of the signal nets G6 carries the most, 145 fF, then G3 (104 fF) and VC (102 fF),
each a gate net that runs from the PMOS array to the cascodes or the start-up rows. PSRR at
its worst point is unchanged to 0.1 dB.

The Monte Carlo mismatch samples are not the same draws on both netlists. Sample 10 gives
204.6 nA on the schematic and 158.9 nA on the extracted netlist, which lists the devices in
another order. The Monte Carlo rows are therefore compared by their worst values, not sample
by sample, and `vref_spread` is a 40-sample estimate on each.

Two settings of `[spice]` in `signoff/vref.toml` come from the extracted block. Sparse 1.3,
ngspice's default solver, let single points of one line sweep jump by 3.5 mV (Monte Carlo
sample 27, 24.3 mV/V), while every point on either side lay on a smooth curve. A pivot ratio
of 0.1 (`pivrel=0.1`) gives 1.14 mV/V for that sample. KLU gave the same 1.14 mV/V, but
stopped a start-up run on a too small time step and does not run a noise analysis. Then one
start-up run of the Monte Carlo at -40 C, 0.9 V (sample 15) stopped on a too small time step
as MS3 pulled G6 down, at a node of G6's wiring beside MS3's drain. With the truncation error
taken at its estimate (`trtol=1` for the default 7) it settles in 75.1 us. In scratch runs of
all 70 start-up decks and 30 brown-out decks of that netlist, not kept, the other figures
moved by at most 0.08 us and 0.77 us, and each transient took 15 to 20 % longer.

## 8 Changes found on the netlist

The first netlist had the sizing's single PMOS units, cascodes of four parallel units and an
MB of 16 units. Its line regulation was 2.0 to 3.3 mV/V, worst at ss, -40 C. Probing the
branch currents from 0.9 V to 1.2 V at tt, 27 C showed three mirror ratios of the loop moving,
M4/M3 by 0.42 %, M5/M6 by 0.37 % and M1/M2 by 0.32 %, and the loop turned their 1.1 % into
3.3 % on I8. M10/M6 moved by another 0.51 % on the way to the load. The PMOS shifts come from
the drain-induced barrier lowering of one 10 um unit whose drain follows VDD. M1 sits below
its saturation voltage, with its drain at 0.22 V against 0.45 V on M2, so it follows that
drain, which MC1 moved by 5.5 mV over the sweep. VREF moves by about 17 mV per e-fold of
current, in the sizing as on the netlist, because M13 is in moderate inversion.

The changes below were tried on the netlist at nine corner and temperature points, in scratch
runs that are not kept. The last one was taken, and the sizing's fixed choices now hold it.

| Attempt | Change                                              | Line regulation, worst of the nine points |
|---------|-----------------------------------------------------|-------------------------------------------|
| 1       | Every PMOS as two units in series                   | 2.13 mV/V at ff, 125 C                    |
| 2       | As 1, with M8 of 16 units and the loop sized again  | no figure at tt and ss, -40 C             |
| 3       | As 1, cascodes of 4 x 2 units                       | 2.15 mV/V at ff, 125 C                    |
| 4       | As 3, MB of 32 units                                | 1.89 mV/V at ff, 125 C                    |

Choosing the load for the least current sensitivity of VREF was also tried in the sizing.
Among the loads with a worst-corner box TC below 150 ppm/C, the least sensitivity was
13.6 mV per e-fold, against 18.0 mV for the chosen load, at 66 ppm/C instead of 42 ppm/C at
tt, so the load was kept.

At ff, 125 C the remaining shift comes from the reverse leakage of the PMOS drains. The drain
of M4 feeds M7 with 129 pA more at 0.9 V and 194 pA more at 1.2 V than M4's channel carries,
0.45 % of I7. These junctions take their size from the kit's pre-layout defaults on the
schematic and from the drawn diffusion on the extracted block, where the row reads
1.83 mV/V (Section 7).

## 9 Drawn cells

The layout is drawn as group cells, each in its own guard ring, from the primitives of
`crates/sg13g2`, and the `vref` cell places them as instances and routes between them. Each
cell's SPICE, CDL, GDS and LEF views come from one description, and each passes signoff's
`drc`, `lvs`, `pex` and `lef`, the kit's KLayout LVS deck (`make lvs-klayout`) and the
project's ring, latch-up and wide-metal checks (Section 9.10). The table
below lists the cells with signoff's `area_um2` from `signoff run` in `.ci/run` on a clean
clone of commit 886e040, which gave the group cells the same areas as commit 54748a8.

| Cell            | Devices                                                                           | Primitive        | Ring                 | area_um2 |
|-----------------|-----------------------------------------------------------------------------------|------------------|----------------------|----------|
| `vref_pmirror`  | M3, M4, MS4, M6, M5, M10, M11, M15, two 2/10 um units each, D1 to D20             | `CentroidArray`  | well tie, VDD        | 1693.05  |
| `vref_nmirror`  | M7 (2 units) and M8 (8 units) of 1/4 um, 1:4, D1 and D2                           | `Mirror`         | substrate, VSS       | 184.33   |
| `vref_loop`     | M1 and M2, eleven 0.15/10 um units each, D1 to D4, and M9's three units           | `Pair`           | substrate, VSS       | 1078.34  |
| `vref_cascode`  | MC1 and MC8, four copies of two 0.4/10 um units each, D1 to D4, and MB's 32 units | `Pair`           | substrate, VSS       | 1657.37  |
| `vref_load`     | M13, nine 1/4 um thick-oxide units, M12 (0.4/10 um) and M14 (two 0.4/10 um units) | `IsoWell`, `Mos` | substrate, VSS       | 400.19   |
| `vref_start_p`  | MS2, four 2/10 um units as a MOS capacitor                                        | `Row`            | well tie, VDD        |          |
| `vref_start_n`  | MS1 (0.4/10 um) and MS5 (two 0.4/10 um units)                                     | `Row`            | substrate, VSS       |          |
| `vref_start_hv` | MS3 (1/4 um, thick oxide)                                                         | `Row`            | substrate, VSS       |          |
| `vref`          | the cells above as instances, routed in Metal3 and Metal4                         | `Router`         | each instance's own  | 9114.20  |

The start-up rows are built only as instances of `vref` and are signed off as part of it.
The five group cells take 5013.28 um2 together, and the whole block 9114.20 um2 (175.29 by
52.00 um), against the 5000 um2 of the `area` stretch row (review row L6, Section 9.8).

### 9.1 Mirror

`vref_nmirror` places the units as `B B A B B B B A B B`, where A is a unit of M7 and B a unit
of M8, with a dummy at each end. Both devices' centroids lie at the centre of the row. Units
of M8 side by side share their diffusion, a source of one with the next, or a drain, and the
diffusion is broken wherever a unit of M7 meets one of M8, because their sources (VSS and
VO) and drains (G7 and D8) differ. One Metal1 gate rail runs over every unit, and M7's drains
rise into it. D8 runs on a Metal2 track over the diffusion. M8's sources drop in Metal1 to a
Metal2 rail on VO below the row, while M7's sources and every terminal of the dummies drop
in Metal1 to the ring, under that rail. The dummies D1 and D2 are devices of the SPICE and CDL
views with all four terminals on VSS. The unit test `nmirror_keeps_vo_apart_from_vss` in
`crates/blocks` holds VO, VSS, D8 and G7 on separate metal and VO and VSS on separate
diffusion, and fails on a copy with one Metal1 or diffusion bridge from VO to the ring.

### 9.2 Matched pairs

`Pair` places two devices of one size on one gate net unit by unit in the order A B B A. In one
row (interdigitated) the order repeats along the row. In two rows (cross-coupled) the upper
row holds the complement, B A A B, and is mirrored so that the gate strips of both rows face
each other under one Metal1 rail. A single stack (M1, M2) is placed one unit at a time, and a
device of parallel copies (MC1, MC8) one whole copy at a time. Each device's chain runs from its
drain through the lower row right to left and through the upper row left to right.
Neighbouring units of one chain share their inner node on one diffusion, and the diffusion is
broken everywhere else. Each row ends in a dummy at both ends, with all four terminals on VSS,
so each cell has the dummies D1 to D4.

Every net of two or more straps, apart from the gate and the ring's net, runs on a Metal2 track
outside its row, below the lower row or above the upper, and each strap reaches its track
through a Metal1 column. A net with straps in both rows is joined by a Metal2 jog left of the
rows. VSS straps drop in Metal1 to the near side of the ring, and a drain on the gate net
rises into the rail. The netlist gives each device of parallel copies one inner node
(`XMC1_1_1` to `XMC1_1_4` all end on MC1_N1), so those nodes are joined on tracks as well. The
stack beside the pair is folded to the pair's height on its right, with its gate joined to
the rail by a Metal2 jumper over the right-hand dummies and its source taken up to the ring
in Metal2. In `vref_cascode` the six nets G3, D1, MC1_N1, G6, D8 and MC8_N1 lie in both rows,
so their twelve track levels take 6.24 um of the cell's 9.46 um height.

`refcells build` prints each device's centroid offset from the centre of both devices' units,
taken over the gate centres. The table below gives the offsets printed in `.ci/run` on a clean
clone of commit f15add3.

| Cell           | Device | Units         | x offset (um) | y offset (um) |
|----------------|--------|---------------|---------------|---------------|
| `vref_loop`    | M1     | 11 in series  | 0.000         | 0.074         |
| `vref_loop`    | M2     | 11 in series  | 0.000         | -0.074        |
| `vref_cascode` | MC1    | 4 copies of 2 | 0.000         | 0.000         |
| `vref_cascode` | MC8    | 4 copies of 2 | 0.000         | 0.000         |

Both rows of a cross-coupled pair have the same run lengths, so both devices share one x
centroid for any count. An odd count still leaves a residual in y. M1 has five units in the
lower row and six in the upper, so its centroid lies 6/11 - 1/2 = 1/22 of the row pitch of
1.62 um above the centre, and M2's as far below. The sizing's count of 11 is kept, and the
offset is printed. In one row the same devices would sit 1/22 of the 11.04 um gate pitch
across a break apart from the centre, 0.502 um each way. The unit tests of `crates/sg13g2`
hold both residuals against these hand calculations and hold even pairs at zero in both
patterns.

### 9.3 Common-centroid array

`vref_pmirror` is a `CentroidArray` of the eight PMOS stacks, placed unit by unit on four rows
of four. Each unit in the lower two rows has its partner, the other unit of the same stack,
at the point reflection through the array's centre, so every device's gate centroid lies at
the centre. The lower rows hold each stack's drain unit and the upper rows its source unit,
whose source is on VDD. The lower half is filled in a snake, the devices of G3 first, so that
each gate net's units stay together. The table below gives the placement, row 0 at the
bottom and column 0 at the left.

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|-----|----------|----------|----------|----------|
| 3   | M6       | MS4      | M4       | M3       |
| 2   | M5       | M10      | M11      | M15      |
| 1   | M15      | M11      | M10      | M5       |
| 0   | M3       | M4       | MS4      | M6       |

Units of the lower rows have their drain on the left and those of the upper rows on the
right, so each pair is turned by half a turn, as the placement is. Rows 0 and 1, and rows 2
and 3, face each other with their gate strips, and the strips of one gate net along a row
form a Metal1 rail. G6's rails are bridged across the channel where both rows carry it
(column 3 between rows 0 and 1, column 0 between rows 2 and 3). G3 and G6 are each joined
between the two channels by one Metal2 trunk that runs over the middle of a gate, G3 over
column 1 and G6 over column 0. A row of six dummies lies below row 0 and above row 3, with its
diffusion facing the core row, and each core row has a dummy at both ends, so the cell has
the dummies D1 to D20 with every terminal on VDD.

Each strap of a core row reaches a Metal1 track on the row's outer side through a Metal2
stub, crossing the dummy row where there is one. A net in more than one track region, such
as a stack's inner node, is joined by a Metal2 trunk over a gate, in the column where its
tracks come out shortest and the fewest trunks run. The drains of M3 and M6 rise into their
rails, the sources of row 3 drop in Metal1 into the dummy row, and those of row 2 reach a VDD
track that runs out to the ring's sides. The drains of M4, MS4, M5, M10, M11 and M15 are the
cell's ports, each on a short track. The inner node's wiring is longest for the stacks at the
corners and shortest for those near the centre, because it joins two units on opposite sides
of the centre. The cell is 67.56 by 25.06 um, of which the dummy frame takes two rows and
two columns and the track regions about 7 um of the height.

### 9.4 Isolated well and load

`vref_load` holds M13 in an `IsoWell` whose body is VB, with M12 and M14 beside it in the
substrate-tie ring on VSS. The well is drawn from the inside out as follows. M13's nine units
lie in one row 39.72 um long. A pSD tie ring on VB surrounds them, 0.27 um outside the
ThickGateOx (TGO.b). An NWell ring 1.0 um wide carries an N+ tie on VDD and keeps 0.39 um from
the body ring's Activ (nmosi.c). nBuLay reaches 1.24 um beyond the body ring's Activ
(nmosi.b) and ends 0.15 um inside the NWell's outer edge, so the NWell and nBuLay overlap by
0.85 um around the well (nmosi.d asks for 0.62 um). Both junctions are reverse biased, since
the NWell ring and nBuLay are on VDD. The kit's KLayout deck takes the NWell's hole over nBuLay
as `iso_pwell`. Magic grows its pwell 0.13 um from each diffusion and closes gaps up to
0.84 um, and the NWell ring is wider than that, so it extracts the inner p-well as a node of
its own. Signoff's `lvs` finds M13's bulk on VB and the bulks of M12 and M14 on VSS.

M12 sits centred below M13, outside the well, and M14's two units sit on either side of M12,
with M14's inner node joined under M12 in Metal1. M12's and M14's Activ lie 1.00 um from
nBuLay (NBL.e) and the outer ring 0.50 um (NBL.f). D runs in Metal2 from M13's gate strip
straight down to M12's gate, VREF in Metal2 from M13's drain along the row and down to M12's
source, M14's gates rise in Metal2 to the body ring, and M13's source reaches the outer ring
in Metal2. The cell is 45.58 by 8.78 um.

M12 and M13 set VREF between them and cannot share a well, so M12's gate centre lies as close
to M13's as the wells allow, straight below it. The table below gives the distance from M13's
gate centre down to M12's, step by step, which `refcells build` prints as 3.850 um.

| Step                                          | um   |
|-----------------------------------------------|------|
| Half of M13's 1 um width                      | 0.50 |
| ThickGateOx past the channel (TGO.c)          | 0.34 |
| ThickGateOx to the body ring (TGO.b)          | 0.27 |
| Body ring                                     | 0.30 |
| nBuLay past the body ring (nmosi.b)           | 1.24 |
| M12's Activ below nBuLay (NBL.e)              | 1.00 |
| Half of M12's 0.4 um width                    | 0.20 |
| Total                                         | 3.85 |

### 9.5 Centroid check

`checks/centroid.py` judges the matched groups from the built GDS. It extracts every unit
device with KLayout, groups the units of a stack or of a set of copies through their
unlabelled inner nets, leaves out the dummies, and names each group from the cell's SPICE
view by its gate and end nets. Each device's gate centroid, weighted by gate area, is taken
less the centre of all the units of its group. A device more than 0.1 um off fails, unless
`design/vref/centroid.toml` gives it a residual of its own. No cell needs one, since M1 and
M2 lie inside 0.1 um. The same file holds the M12 to M13 distance of `vref_load` under 4.0 um,
which keeps M12 below M13's well. `make check-centroid` runs the check on every cell that
the file names. The table below gives what it printed in `.ci/run` on a clean clone of
commit 54748a8.

| Cell           | Devices                                 | x (um)   | y (um)   | Limit (um) |
|----------------|-----------------------------------------|----------|----------|------------|
| `vref_pmirror` | M3, M4, M5, M6, M10, M11, M15, MS4 each | 0.0000   | 0.0000   | 0.1        |
| `vref_nmirror` | M7, M8 each                             | 0.0000   | 0.0000   | 0.1        |
| `vref_loop`    | M1                                      | 0.0000   | +0.0736  | 0.1        |
| `vref_loop`    | M2                                      | 0.0000   | -0.0736  | 0.1        |
| `vref_cascode` | MC1, MC8 each                           | 0.0000   | 0.0000   | 0.1        |
| `vref_load`    | M13 from M12                            | 0.0000   | +3.8500  | 4.0        |

The GDS gives M1's offset as 1/22 of the 1.62 um row pitch (0.0736 um, Section 9.2) and the
M12 to M13 distance as the 3.85 um of Section 9.4, both as the description prints them. The
check's tests in `tests/klayout/test_centroid.py` build their own layouts. A device 0.105 um
off fails and one 0.095 um off passes, a residual of 0.2 um passes 0.195 um and fails
0.205 um, and the worst of two unequal offsets is reported in both orders. A two-device
layout 10 um apart by hand reads 10.0000 um, and `vref_loop`'s M1 from the built GDS is held
to 1.62 um / 22. A missing or garbled GDS, SPICE view or configuration, a cell missing from the
GDS, a cell without gates and a configured device that is absent or found twice each stop the
check with exit status 2.

### 9.6 Stacks and narrow fingers

A stack is drawn on one diffusion from its drain to its source, and each inner node between
two units is contacted and strapped in Metal1. Below 0.30 um a finger cannot hold a contact
with 0.07 um of Activ on both sides, so each contact sits on a widening of 0.30 by 0.30 um,
0.07 um from the gate, and its strap is 0.26 by 0.36 um to meet the Metal1 area rule. A stack
longer than 110 um is folded into rows that run in turn to the right and to the left, the
end of each row joined to the start of the next in Metal2, and the rows' gate strips joined
by a Metal1 spine on the left. Beside a pair, a stack is folded into as many rows as the
pair's height holds. MB's 32 units of 0.4/10 um fold into seven rows of five and four units
in `vref_cascode`, and M9's three units into three rows of one in `vref_loop`.

### 9.7 KLayout LVS

The CDL view is the SPICE view with each kit device on an `M` line (`MM8_1`, `MD1`), because
the kit's reader builds a MOS device only from an `M` line. `make lvs-klayout` runs the kit's
`run_lvs.py` with `--run_mode=deep` on every drawn cell in its own folder under
`build/lvs-klayout/`. In `.ci/run` on a clean clone of commit 54748a8 every cell matched, in
3.2 to 3.8 s each. In `.ci/run` on a clean clone of commit 886e040 `vref` matched too, with
30 devices whose terminals are all on one net compared on neither side. The deck purges every device whose terminals are all on one net from the
layout netlist and not from the schematic, so the check comments the dummies' lines out of
the CDL that it hands the deck. Neither this deck nor signoff's `lvs` compares the dummies,
which is a `tool:` row of `signoff/pending`. In `vref_load` no device sits on VDD, whose only
shape is the NWell ring with its tie, so the deck drops that net and compares four ports. VDD
is compared there by signoff's `lvs` alone, which matched 12 devices and 5 ports. The check's tests give the deck a CDL with one
device 10 % wider and one with a device's gate and drain swapped, and both fail to match. A
missing CDL or GDS, a deck that exits with an error, and a log without the deck's verdict
fail the check.

### 9.8 The reference

`vref` places the group cells and the start-up rows as instances, each keeping its own ring,
and joins them in Metal3 and Metal4, which no group cell uses. The PMOS array sits at the
lower left. Beside it lie the three start-up rows along the bottom, the load above them and
the NMOS mirror at the top, under the right end of `vref_loop`, where M9 sits, so that VO is
19.3 um of wiring. The loop pair and the cascodes lie above, each over a routing channel.
The table below gives the placement from the built GDS, in um from the cell's lower left
corner.

| Instance    | Cell            | x      | y      | Width  | Height |
|-------------|-----------------|--------|--------|--------|--------|
| `XPMIRROR`  | `vref_pmirror`  | 0.00   | 2.10   | 67.56  | 25.06  |
| `XSTART_P`  | `vref_start_p`  | 68.56  | 2.10   | 46.50  | 4.25   |
| `XSTART_N`  | `vref_start_n`  | 116.06 | 2.10   | 33.94  | 2.27   |
| `XSTART_HV` | `vref_start_hv` | 151.00 | 2.10   | 6.46   | 3.08   |
| `XLOAD`     | `vref_load`     | 68.56  | 7.35   | 45.58  | 8.78   |
| `XNMIRROR`  | `vref_nmirror`  | 96.25  | 24.00  | 58.24  | 3.17   |
| `XLOOP`     | `vref_loop`     | 0.00   | 32.56  | 154.49 | 6.98   |
| `XCASCODE`  | `vref_cascode`  | 0.00   | 42.54  | 175.29 | 9.46   |

Each net that joins two cells has one Metal3 trunk on a track of a channel, on a 0.6 um
pitch, and one Metal4 drop from the trunk to each of its pins. At a pin a via stack lands on
the port's Metal2, or on its Metal1 through a Metal2 pad that keeps 0.22 um from every
Metal2 of the cell. The channels are 2.1 um below the lower row, 5.4 um above it and 3.0 um
above the loop pair, and hold 3, 8 and 4 tracks. The drains of M10, M11, M5 and M15 leave
the PMOS array on short tracks in one column each, and the drains of M4 and MS4 lie in the
same columns lower down, so those nets are routed first and take the bottom channel for G7
and GS1. VDD, VSS and VREF are the cell's ports. Each trunk runs to the left edge and is
lifted to Metal5 there by a via stack (Via3, a Metal4 pad and Via4). VREF's Metal5 pin sits
on that stack, and the straps of VDD and VSS lie over their trunks, 0.9 um wide and 0.3 um
apart, with a further stack every 20 um along each trunk where its Metal4 pad keeps 0.3 um
from the drops of other nets. The straps lie over the channel between the lower row and the
loop pair and cover no group cell. G7, G2, VO, D and VB are named on their trunks in the top cell,
where the benches' `.nodeset` and `.ic` reach them on the extracted netlist (`v(xdut.g7)`),
and VREF is named by its port. The table below gives each net's wiring in Metal3 and Metal4
as `refcells build` prints it.

| Net  | um    | Net  | um    | Net | um    |
|------|-------|------|-------|-----|-------|
| VSS  | 238.8 | GS1  | 89.3  | D8  | 53.6  |
| G6   | 159.6 | D    | 66.6  | GS3 | 48.8  |
| VDD  | 118.5 | VC   | 57.4  | D1  | 45.7  |
| G7   | 107.6 | VB   | 77.5  | G2  | 36.5  |
| VREF | 98.7  | G3   | 27.1  | VO  | 19.3  |

The picture below shows the layout, with the Metal3 trunks in cyan, the Metal4 drops in
purple and the Metal5 straps of VDD and VSS hatched in orange. `doc/render_layout.py` makes it from the built GDS and writes that into the PNG:
`klayout -zz -r doc/render_layout.py -rd gds=build/gds/vref.gds -rd png=doc/vref_layout.png
-rd width=1400 -rd height=420`.

![Layout of vref](vref_layout.png)

The Metal5 straps add 40.5 fF to the block's wiring, 726.7 fF against 686.2 fF before, in
`signoff run` in `.ci/run` on clean clones of commits f44f776 and ed179b1. Of it, 36.5 fF lies
between the two straps, which decouples the supply, and no signal net gained more than
0.9 fF (G2 0.86 fF, VREF 0.74 fF, of which 0.61 fF to VDD), read from the two extracted
netlists. Between the two runs the supply current moved by 0.001 nA, line regulation by at
most 0.0024 mV/V, `tc_box` by 0.02 ppm/C, PSRR by 0.015 dB and `startup`, `startup_brownout`
and `startup_mc` by at most 0.08 us. `startup_events` moved by 0.32 us, and one sample of
`startup_events_mc` by 11.0 us, where the recovery from the 1 ms dip lies between 270 and
400 us in a row that stays open.

The block is 175.29 by 52.00 um, 9114.20 um2, and misses the 5000 um2 of the `area` stretch
row (review row L6). The width is that of `vref_cascode`, and the height is the PMOS array's
25.06 um, the loop pair's 6.98 um and the cascodes' 9.46 um with 10.5 um of channels. The
group cells alone take 5013.28 um2, so no placement of these cells reaches the stretch row.
The right part of the lower row is less than half filled, because nothing of the upper rows
fits there.

### 9.9 Faults

The faults below are `[[fault]]` entries of `signoff/vref.toml`, each a patch of
`tests/faults/` that signoff applies to a copy of the project. The three layout faults patch
the Rust description, so their build is `make fault-views`, which compiles the copy's
`refcells` in `target/fault`, seeded from the checkout's compiled crates, and builds every
view with it. Signoff's checks do not look for guard rings, so the command of
`guard_ring_deleted` runs the project's ring check (Section 9.10) on the patched
views, and the fault is caught when that check fails with its own line. The table below
gives what each fault does and what caught it in `signoff run` in `.ci/run` on a clean clone
of commit 886e040, and for `guard_ring_deleted` of commit 640ba0b.

| Fault                | Patch                                                                                                 | Caught by                                                                                    |
|----------------------|-------------------------------------------------------------------------------------------------------|----------------------------------------------------------------------------------------------|
| `triode_w_doubled`   | W9 doubled in `design/vref/sizes.toml`                                                                | `spec:supply_current`, 1087.55 nA at sf, every corner over 500 nA                            |
| `startup_opened`     | MS3's drain moved onto a net of its own, so no wire joins it to G6 and both views lose the connection | `spec:startup`, every one of the 30 points from 206.96 to 400 us                             |
| `metal_space_cut`    | a Metal1 tab of VSS on `vref_load`'s substrate ring 0.16 um from its VDD well ring                    | `drc`, M1.b in `vref_load` and in `vref`                                                     |
| `guard_ring_deleted` | `vref_nmirror`'s substrate ring drawn into a cell that is thrown away                                 | `make check-rings`, no closed substrate ring in `vref_nmirror` and in its instance in `vref` |

The primitives draw Metal1 0.22 um apart, so the tab is drawn 0.16 um from the other net,
20 nm under M1.b, and not moved 20 nm closer than drawn, which would still pass (review row
L3). With `startup_opened` LVS still matches, since the schematic loses the wire with the
layout, and the reference starts from leakage alone, 207 us after the ramp at best.

The patched `Mirror` still takes the ring's outline from the ring it draws into the
thrown-away cell, so the straps that run down to the ring are drawn as before. The VSS port
is labelled on the rectangle of the ring's bottom side, and the label draws that rectangle
in Metal1 where no shape lies under it. The copy therefore builds with every port labelled,
and the cell holds no tie diffusion, contact or pSD of the ring (review row F1).

### 9.10 Ring, latch-up and wide-metal checks

Three checks in `checks/` read the built GDS with KLayout, flatten each file's top cell with
everything under it, and print one line for each cell with its figure. Each exits 1 when a
cell fails its rule and 2 when it cannot run (a missing or unreadable GDS or configuration,
a file without exactly one top cell, a group cell that no file holds). `make check-rings`,
`make check-latchup` and `make check-wide-metal` run them on every file of `build/gds`,
each in a run folder of its own under `build/checks`, and `make test` runs all three.

The ring check takes from `design/vref/rings.toml` each group cell and the ring that must
hold its gates, and judges the cell wherever it is placed, in its own file and as an
instance of `vref`, from that placement's own shapes alone. A tie is pSD Activ in the
substrate, Activ without pSD inside NWell, or pSD Activ over nBuLay (the isolated well's
body ring). A ring counts only when its tie is one rectangular loop with a hole, with no
stretch longer than 1.0 um between the hole's corners left without a contact on any side
and Metal1 over every side's whole length. Every gate (GatPoly over Activ) of the group,
or of its thick-oxide set where the entry says so, must lie in the innermost such hole, and
that hole must hold no gate of another group or of the group outside that set. The check
prints the ring's tie, the number of gates inside and the least distance from a gate to
the hole's edge.

The latch-up check measures LU.b, which holds every point of N+ Activ outside NWell within
20 um of a substrate tie (contacted pSD Activ outside NWell). N+ Activ over nBuLay, in an
isolated p-well, is held to the ties over nBuLay, and the rest to the ties outside it,
because a body tie holds only its own well. It finds the greatest distance
from any point of that N+ Activ to the nearest tie, not only from the nearest edge of each
N+ shape. The ties are grown by a radius and the N+ Activ left outside them is tested for
emptiness, with the radius bisected to 0.1 nm. Each corner of the grown ties is a polygon
inscribed in the circle, so the grown ties are never larger than the true ones, and a cell
passes only when it is shown to be within 20 um.

The wide-metal check takes the part of each layer wider than a rule's width (the metal
opened by half of it) that is longer than its run, and measures the space from its edges to
every other edge of the layer, its own notches included, where the two face each other over
a parallel run longer than the rule's. The rules are given in the table below.

| Rule       | Layers                  | Width above (um) | Run above (um) | Space at least (um) |
|------------|-------------------------|------------------|----------------|---------------------|
| M1.e       | Metal1                  | 0.30             | 1.0            | 0.22                |
| Mn.e       | Metal2 to Metal5        | 0.39             | 1.0            | 0.24                |
| M1.f, Mn.f | Metal1 to Metal5        | 10.0             | 10.0           | 0.60                |
| TM2.bR     | TopMetal2 (outside IND) | 5.0              | 50.0           | 5.0                 |

TopMetal1 has no such rule and is not judged. A cell without any wide line says so, which
is its result.

The table below gives what the three checks printed in `.ci/run` on a clean clone of commit
640ba0b. The start-up rows are judged only inside `vref`, and every instance of `vref` gave
the same ring figures as its own cell. `vref_pmirror` has no N+ Activ outside its NWell, and
`vref_load` has no wide line. No layer of any cell has a line past the 10 um width.

| Cell            | Ring, gates inside     | Least gate to ring (um) | LU.b worst (um) | Wide Metal1 lines | Least space beside one (um) |
|-----------------|------------------------|-------------------------|-----------------|-------------------|-----------------------------|
| `vref_pmirror`  | well tie, 36           | 0.790                   | none            | 10                | 2.400                       |
| `vref_nmirror`  | substrate, 12          | 0.695                   | 1.232           | 2                 | 1.895                       |
| `vref_loop`     | substrate, 29          | 0.820                   | 2.740           | 1                 | 2.730                       |
| `vref_cascode`  | substrate, 52          | 0.450                   | 4.377           | 1                 | 3.895                       |
| `vref_load`     | substrate, 12          | 0.720                   | 1.190           | 0                 |                             |
| `vref_load`     | well tie, 9 thick      | 1.650                   |                 |                   |                             |
| `vref_load`     | isolated body, 9 thick | 0.610                   |                 |                   |                             |
| `vref_start_p`  | well tie, 4            | 0.450                   |                 |                   |                             |
| `vref_start_n`  | substrate, 3           | 0.450                   |                 |                   |                             |
| `vref_start_hv` | substrate, 1           | 0.610                   |                 |                   |                             |
| `vref`          | each instance's own    | 0.450                   | 4.377           | 14                | 1.290                       |

The worst LU.b distance of `vref` lies in `vref_cascode`, at (164.110, 47.268) um, halfway
between the long sides of its ring and 4.377 um from each. The least space beside a wide
line in `vref` is 1.290 um, between Metal1 pieces at the right side of `vref_pmirror` and
the ring of `vref_load`, across the 1 um gap between the two cells.

Each check is compared with a hand calculation on `vref_nmirror`. Its ring has its outer
edge at y = 0.05 um and a 0.30 um tie, so the hole runs from 0.35 um, which is 0.22 um under
the VO rail's Metal2 at 0.57 um, to 2.815 um, and in x from 0.35 to 57.89 um. The twelve
gates lie between y = 1.045 and 2.045 um and between x = 1.23 and 57.01 um, so the least
distance from a gate to the ring is 1.045 - 0.35 = 0.695 um at the bottom, against 0.770 um
at the top and 0.880 um at the sides. The device Activ spans y = 1.045 to 2.045 um across the
hole's mid-height (0.35 + 2.815) / 2 = 1.5825 um, so the N+ Activ farthest from the ring lies
on that line, (2.815 - 0.35) / 2 = 1.2325 um from both long sides. The dummies' gate straps
are joined to the ring's upper side in Metal1 over x = 1.23 to 5.23 um and 53.01 to 57.01 um,
which makes two pieces 3.115 - 2.245 = 0.870 um wide and 4 um long, and under each the
nearest Metal1 over its whole run is the ring's lower side, so the least space is
2.245 - 0.35 = 1.895 um. The checks print 0.695, 1.232 (at y = 1.583 um) and 1.895 um, and
the tests hold each within 0.005 um of its hand figure.

The tests in `tests/klayout/` draw their own layouts. For the ring check a closed,
contacted ring passes, and it fails with a gap of one contact pitch in its tie, with a pSD
ring asked for as a well tie, with no implant at all, without contacts on one side, with a
stretch of 1.005 um between contacts (1.000 um passes), with 0.34 um of one side's Metal1
missing, with a gate of its own group outside the hole or of another group, or of no group,
inside it, and as an L-shaped loop. The least of two unequal distances is reported in both
orders, a rotated instance is judged where it is placed, and a group absent from every file,
a missing, garbled or truncated GDS and a garbled, empty or unknown configuration stop the
check. For LU.b, N+ Activ 19.9 um from a tie passes and 20.1 um fails between two ties and
inside a ring, as do 19.995 against 20.005 um on a straight line and 19.975 against
20.025 um on a diagonal. A long N+ strip
whose near end reaches the tie and whose far end does not fails, the farther of two N+ areas
is reported in both orders, and N+ inside NWell, a tie inside NWell, a tie without a
contact and an isolated well's body tie beside substrate N+ are not taken. For the wide-metal check each rule fails a space 5 nm under its limit
and passes one 5 nm over, a line exactly at or 5 nm under the width or run is held to the
plain space, and the smaller of two spaces is reported in both orders. For every check a
missing and a garbled GDS fail with status 2.

## 10 Handover views

A chip team picks the block up through the views in the table below. Each is written from the
same description as the SPICE view, or generated from the sign-off run.

| View          | File                    | Made by                                 | Held by                                                 |
|---------------|-------------------------|-----------------------------------------|---------------------------------------------------------|
| xschem symbol | `views/vref.sym`        | `refcells build` (`build/sym/vref.sym`) | signoff's `rebuilt`, `make check-symbol`                |
| LEF           | `views/vref.lef`        | `refcells build` (`build/lef/vref.lef`) | signoff's `rebuilt` and `lef`, `make check-integration` |
| Datasheet     | `doc/vref_datasheet.md` | `make datasheet` (`tools/datasheet.py`) | `make datasheet-test`                                   |

### 10.1 Symbol

The symbol has VDD at the top, VSS at the bottom and VREF on the right, with the cell name
inside, and netlists an `x` instance with its pins in the order of `.subckt vref VDD VSS
VREF`. It carries `spice_primitive=true`, because without it xschem writes an empty
`.subckt vref` for the schematic that the symbol does not have, and that definition would
replace the SPICE view in a simulation. `tests/cases/vref_tb.sch` places it with a 1.2 V
source and 1 pF on VREF, and `make check-symbol` netlists that testbench with xschem in batch
mode through `tests/xschem/xschemrc`, which puts `views/` on the symbol path. The instance's
nets, read back through the symbol's pins, must follow the `.subckt` line, and the netlist
run in ngspice with the built SPICE view at tt, 27 C, 1.2 V, with the `dc` bench's options
and nodesets, must give the `dc` bench's VREF within 0.1 mV. In `.ci/run` on a clean clone of
commit f44f776 it gave 342.292 mV against 342.29 mV. Copies of the symbol with the pin
records of VDD and VREF exchanged, with their names or places exchanged, missing, cut short,
with a coordinate lost or not a symbol at all each fail the test, as do a difference of
0.11 mV and a missing xschem, ngspice or signoff.

### 10.2 LEF and integration

`make check-integration` uses the LEF as an integrator would. It reads the tech and cell LEF
of the kit's OpenROAD platform and `build/lef/vref.lef`, places the block as a macro with
four of the kit's buffers in a small floorplan, at eight offsets 9.45 um apart across one
75.6 um stripe pitch, cuts the rows under it with a 4 um halo, and builds the platform's PDN
with a macro grid that joins TopMetal1 to the block's Metal5. At each offset OpenROAD's
`check_power_grid` must pass on VDD and VSS, a TopVia1 must land on each strap, and after
global and detailed routing of VREF to a top-level pin and of three nets whose shortest path
crosses the block, every pin must be joined, no shape of another net may lie over the block
and the detailed router must report no violation. In `.ci/run` on a clean clone of commit
f44f776 every offset passed with two or three TopVia1 on each strap, and OpenROAD printed
"All shapes on net VDD are connected", the same for VSS, and "Number of violations = 0"
eight times.

The test also fails a copy of the LEF without its power pins, a copy whose Metal5
obstruction is removed, a copy cut back 0.35 um around the pins, a copy whose straps are cut
to 55 um (which loses its grid at 4 of the 8 offsets) and a garbled copy, which OpenROAD
refuses (ODB-0292). With Metal5 left open OpenROAD's global router still kept off the block,
so that copy is caught by the test's own reading of the abstract: every layer from Metal1 to
Metal5 must be covered except within 0.3 um of a pin. The whole test took 24 s on one core.

### 10.3 Datasheet

`tools/datasheet.py` writes `doc/vref_datasheet.md` and its plots in `doc/vref_datasheet/`
from one `signoff run signoff/vref.toml`. The committed copy was written from the run of
`.ci/run` on a clean clone of commit 6b26335, by the generator of the commit that holds it,
and its first line names that run. It reads the run's `report.json`, `spec/values.csv`, the
curves that the benches `tc`, `line`, `startup`, `psrr` and `noise` write into their run
folders, and `signoff/pending`. The schematic figure beside each row comes from `signoff sim
--schematic` runs at tt, and the slow start-up benches run there only at their rows' worst
point at tt, which took 61 s of CPU time in all in `.ci/run` on a clean clone of commit
f44f776. The generator stops when the run's layout, netlist or benches differ from the files
that it reads. `make test` writes a datasheet into `build/` after `signoff run`, and
`tests/views/test_datasheet.py` reads `report.json` again and holds every figure of that
datasheet to the report at its printed precision. A report with one figure one unit off in
its last printed digit, in either direction, a report without its spec section, a garbled
report, a missing run folder, a missing curve and a missing schematic folder each fail it.
The test also holds the rows that the datasheet's opening names as missed to the run's
report, and the limits and the point in the words of the datasheet's Section 3.2 to the rows
of the specification. A figure of the prose one unit past a limit, a limit one unit off or
another temperature in those words, and a configuration without the spread or the start-up
Monte Carlo row each fail.
