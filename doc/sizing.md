<!-- ===========================================================================
     sizing.md: sizes of the voltage reference from SG13G2 devices
     =========================================================================== -->

# vref sizing

## 1 Method

The sizes of `vref` come from SG13G2's own devices. Every device is built from the unit device
of its kind, in parallel copies or in a series stack, so that the characterised unit is exactly
the device that is drawn. The decks of `benches/char/` measure the four units below at every
process corner of `cornerMOSlv` and `cornerMOShv` and from -40 C to 125 C in 5 C steps, plus
27 C. Each kind and corner runs in its own folder with one thread.

| Kind             | Model          | Unit W/L (um) | Used for                                  |
|------------------|----------------|---------------|-------------------------------------------|
| `lv_nmos`        | sg13_lv_nmos   | 0.4/10        | M12, M14, the cascodes, MB, MS1, MS5      |
| `lv_nmos_narrow` | sg13_lv_nmos   | 0.15/10       | The stacks M1, M2 and M9                  |
| `lv_pmos`        | sg13_lv_pmos   | 2/10          | Every PMOS                                |
| `hv_nmos`        | sg13_hv_nmos   | 1/4           | M7, M8, M13 and MS3                       |

Each deck writes I_D against V_GS at V_DS of 0.3, 0.6 and 1.2 V, diode-connected, and at 0.6 V
with the body from -0.3 V to +0.3 V. The narrow unit is also swept at V_DS from 20 mV to
0.15 V, the triode region of M9. `crates/sizing` fits, for each kind, corner and temperature,
eta from the slope between 3 and 30 nA, V_TH at I_o W/L on that line, mu C_ox from the square
law, the body coefficients at 10 nA over 0.3 V of forward and of reverse bias, DIBL at 10 nA
between 0.3 V and 1.2 V, and an EKV interpolation from 0.1 nA to 3 uA (Pal and Nagaria,
Section 3.1, Eqs. (1), (2), (5) and (6)).

The current generator is solved on the measured sweeps. M7 and M8 give V_O for each I8, with
M8's source and body voltage at -V_O. M2 and M9 give the current that V_O drives through M9, a
stack scaled from the triode sweeps of its unit. The operating point is the first I8 at which
the loop gain falls to one, so the full ratio I7/I8 = (K1 K4 K5)/(K2 K3 K6) holds. An operating
point below 1 nA counts as none. The same loop with M2 and M9 as EKV devices is printed beside
it.

VREF is solved as V_GS13 - V_GS12 on the measured sweeps, the corrected form of Eq. (17)
(Section 3.2). M12 and M14 read the diode sweep, M12 moves by the thin body shift at its source
voltage VREF, and M13 reads the thick sweeps at its forward body bias V_GS14, with DIBL from
0.6 V to VREF and the drain factor of Eq. (1). The slopes of M12 and M13 are therefore their
own. dVREF/dT = 0 is solved as the least box TC at tt over -40 C to 125 C, first over
continuous K12 and K14 and then over whole units of M12, M13 and M14, keeping only the choices
that meet the diode, VREF and forward-bias budgets of Section 8.

`make sizes` runs the decks and `refcells size`, which writes `build/sizing/vref.sizes.toml`
and `build/sizing/vref.report.md`. The committed `design/vref/sizes.toml` is an exact copy of
the first, and signoff's `rebuilt` check holds the two equal. After a change to a deck, the
fits or the kit, the new file is copied over the committed one.

Every figure below comes from the run `make sizes` of commit e48f53b (ngspice 45, kit
ihp-sg13g2 0.3.0), read from its `build/sizing/vref.report.md`, unless the table names another.
The tables of Sections 5 and 6 come from the run of commit 5e502e4, where the PMOS mirrors,
the cascodes and MB changed (Section 2). Every other table of the report is the same in both
runs.

## 2 Changes from the plan

The sizing changed four points of the reference's plan, each found by the runs named here.

M7 and M8 are thick-oxide devices. A thin M7 that keeps V_GS above 3 V_T at ff and 125 C
sits in moderate inversion at the lower corners, where V_O grows with I8 and the loop current
is poorly defined. Scratch ngspice runs of the core with ideal mirrors and thin M7 and M8, not
kept, gave I8 of 24 nA with M2 of 21 units and M9 of 6, and 39 nA with 18 and 5, a change that
the EKV loop of that time put at 6 %. The thick device stays in weak inversion with V_G7 of
356 mV at ff and 125 C, so V_O is set by the density ratio alone.

M1, M2 and M9 are stacks of a 0.15/10 um unit, so that they need 11 and 3 units rather than
about 2.7 times as many of the 0.4 um unit. The kit's models are valid up to L = 10 um, so no longer
unit is used.

M13 is a stack of nine thick units of 1/4 um, in moderate inversion. Its V_GS then falls more
slowly with temperature, and the least box TC lies there.

The zero-TC VREF is 344 mV at tt and 27 C, above the plan's estimate of 0.17 to 0.29 V. It is
the value that dVREF/dT = 0 gives, so it is kept.

The netlist changed three fixed choices, which the sizing does not solve. Every PMOS mirror is
two units in series, the cascodes MC1 and MC8 are four parallel pairs of units in series, and
MB is a stack of 32 units. Together they brought the line regulation on the schematic from
3.3 mV/V to 1.89 mV/V at the worst corner (reference description, Section 8). The mirror
ratios, and so the loop and the load, are unchanged.

## 3 Fitted parameters

The table below gives the fits at tt and 27 C for each unit. The report holds every corner.

| Kind             | eta   | V_TH (mV) | mu C_ox (uA/V2) | DIBL (mV/V) | Body, forward | Body, reverse | EKV n | Leakage at 125 C (pA) |
|------------------|-------|-----------|-----------------|-------------|---------------|---------------|-------|-----------------------|
| `lv_nmos`        | 1.534 | 150.8     | 317.6           | 10.1        | 0.156         | 0.129         | 1.115 | 1513                  |
| `lv_nmos_narrow` | 1.939 | 145.1     | 313.5           | 5.4         | 0.149         | 0.126         | 1.066 | 899                   |
| `lv_pmos`        | 1.462 | 290.6     | 78.5            | 0.4         |               |               | 1.096 | 298                   |
| `hv_nmos`        | 1.572 | 512.5     | 72.7            | 1.7         | 0.368         | 0.306         | 1.262 | 3.6                   |

The thick device's forward body coefficient is 0.37, not eta - 1 = 0.57, and eta differs
between the thin and thick kinds, as the design review's finding R6 says. The EKV n lies well
below eta, because one n cannot follow these devices from weak into strong inversion.

## 4 Published and corrected forms

The table below sets Eqs. (11), (14) and (17), evaluated as published with the chosen sizes
and the tt fits, beside the corrected forms at tt and 27 C.

| Quantity             | Published | EKV loop | Measured devices | Published against measured |
|----------------------|-----------|----------|------------------|----------------------------|
| V_O, Eq. (11) (mV)   | 35.9      | 38.8     | 39.6             | -9 %                       |
| I8, Eq. (14) (nA)    | 14.97     | 14.94    | 20.17            | -26 %                      |
| VREF, Eq. (17) (mV)  | 255.7     |          | 343.8            | -26 %                      |
| Box TC (ppm/C)       | 909       |          | 42               |                            |

Solving the published Eq. (17) for its least box TC gives K12/K13 = 0.243, and the corrected
form gives 1135 ppm/C at that ratio.

## 5 dVREF/dT = 0

The table below gives the two solutions at tt, with M13 and M11 as chosen. The continuous one
ignores the budgets.

| Solution     | K12/K13 | K11/K14 | Box TC (ppm/C) |
|--------------|---------|---------|----------------|
| Continuous   | 0.723   | 1.05    | 34.1           |
| Whole units  | 1.440   | 5.00    | 42.0           |

## 6 Chosen sizes

The devices below are written to `design/vref/sizes.toml`. W/L is that of the whole device.

| Device     | Kind         | Unit W/L (um) | Units           | W/L     |
|------------|--------------|---------------|-----------------|---------|
| M1, M2     | sg13_lv_nmos | 0.15/10       | 11 in series    | 0.00136 |
| M3 to M6   | sg13_lv_pmos | 2/10          | 2 in series     | 0.1     |
| M7         | sg13_hv_nmos | 1/4           | 2 in parallel   | 0.5     |
| M8         | sg13_hv_nmos | 1/4           | 8 in parallel   | 2.0     |
| M9         | sg13_lv_nmos | 0.15/10       | 3 in series     | 0.005   |
| M10, M11   | sg13_lv_pmos | 2/10          | 2 in series     | 0.1     |
| M12        | sg13_lv_nmos | 0.4/10        | 1 unit          | 0.04    |
| M13        | sg13_hv_nmos | 1/4           | 9 in series     | 0.0278  |
| M14        | sg13_lv_nmos | 0.4/10        | 2 in series     | 0.02    |
| M15        | sg13_lv_pmos | 2/10          | 2 in series     | 0.1     |
| MC1, MC8   | sg13_lv_nmos | 0.4/10        | 4 x 2           | 0.08    |
| MB         | sg13_lv_nmos | 0.4/10        | 32 in series    | 0.00125 |
| MS1        | sg13_lv_nmos | 0.4/10        | 1 unit          | 0.04    |
| MS2        | sg13_lv_pmos | 2/10          | 4 in parallel   | 0.8     |
| MS3        | sg13_hv_nmos | 1/4           | 1 unit          | 0.25    |
| MS4        | sg13_lv_pmos | 2/10          | 2 in series     | 0.1     |
| MS5        | sg13_lv_nmos | 0.4/10        | 2 in series     | 0.02    |

The loop factor is a = 0.273 and its weak-inversion existence limit 0.750. The PMOS mirrors
copy I8 one to one, so the supply current is eight times I8. The cascodes, MB and the
start-up devices are fixed choices, made on the netlist or taken from the plan, and not
solved. The static pull-up of the slow-ramp case is not sized yet. K11 in Section 5 is the
W/L of M11's whole stack.

## 7 Operating points

The table below gives the predicted operating points at tt and at ff, 125 C.

| Corner | T (C) | I8 (nA) | Total (nA) | V_O (mV) | V_G7 (mV) | V_G2 (mV) | V_GS14 (mV) | VREF (mV) |
|--------|-------|---------|------------|----------|-----------|-----------|-------------|-----------|
| tt     | -40   | 17.59   | 140.8      | 31.3     | 594.4     | 462.0     | 281.6       | 341.4     |
| tt     | 27    | 20.17   | 161.3      | 39.6     | 526.8     | 477.7     | 249.7       | 343.8     |
| tt     | 125   | 20.04   | 160.3      | 51.5     | 398.7     | 480.7     | 186.0       | 341.9     |
| ff     | 125   | 21.12   | 169.0      | 51.6     | 356.0     | 415.6     | 145.0       | 353.5     |

The box TC that the corrected form predicts over -40 C to 125 C is given below for each corner.

| Corner | tt | ff | ss | fs | sf |
|--------|----|----|----|----|----|
| Box TC (ppm/C) | 42 | 86 | 52 | 52 | 36 |

## 8 Budgets

The table below holds each budget of the plan (Section 6.2) against the chosen sizes.

| Quantity                                                   | Target         | Worst    | Where         | Status |
|------------------------------------------------------------|----------------|----------|---------------|--------|
| Total supply current at tt, 27 C                           | 130 to 200 nA  | 161.3    | tt, 27 C      | met    |
| Total supply current at ff, 27 C                           | at most 420 nA | 171.5    | ff, 27 C      | met    |
| I8 at tt, 27 C                                             | 15 to 30 nA    | 20.17    | tt, 27 C      | met    |
| Loop factor a                                              | at most 0.3    | 0.273    |               | met    |
| Existence margin over a 3 sigma M7-M8 offset (8.3 mV), -40 C | at least 1 x | 2.48     | ss, -40 C     | met    |
| Zero-TC VREF at tt, 27 C, against the plan's estimate       | 170 to 290 mV  | 343.8    | tt, 27 C      | missed |
| VREF at ff, 125 C                                          | at least 150 mV | 353.5   | ff, 125 C     | met    |
| Diode-connected NMOS V_GS at ff, 125 C                     | at least 3 V_T | 4.23 V_T | M14           | met    |
| Held-off device current over its node current, ff, 125 C   | at most 0.01   | 4.0e-4   | MS3, M6's gate | met   |
| Forward body bias of M13 at 125 C                          | at most 300 mV | 228.9    | ss, 125 C     | met    |

The zero-TC VREF row is missed only against the plan's estimate, as Section 2 explains. The
3 sigma offset uses the kit's per-device mismatch coefficient of the thick NMOS, 7 mV um
(`sg13g2_hv_nmos_delvto_mm`). Three budgets need the netlist or the layout and are not
computed by the sizing: the change of I8 from 0.9 V to 1.2 V at 125 C, the headroom at 0.9 V,
ss, -40 C, and the layout area. The first two are measured on the netlist in review runs R4
and R5 of the design review, and the area waits for the layout.

## 9 Checks against ngspice

The tests of `crates/sizing/tests/ngspice.rs` compare the sizing with fresh ngspice runs. The
figures below are those of `cargo test -p refcells-sizing --test ngspice -- --nocapture` on
the commit that added this document, whose sizes are those of commit e48f53b.

| Figure                                              | Sizing    | ngspice   | Limit of the test |
|-----------------------------------------------------|-----------|-----------|-------------------|
| V_GS at 10 nA, `lv_nmos`                            | 182.10 mV | 180.62 mV | 5 mV              |
| V_GS at 10 nA, `lv_nmos_narrow`                     | 206.28 mV | 203.31 mV | 5 mV              |
| V_GS at 10 nA, `lv_pmos`                            | 317.96 mV | 316.80 mV | 5 mV              |
| V_GS at 10 nA, `hv_nmos`                            | 527.31 mV | 526.27 mV | 5 mV              |
| Forward body coefficient, `hv_nmos`, 0 to 0.3 V     | 0.3685    | 0.3687    | 10 %              |
| Reverse body coefficient, `lv_nmos`, 0 to 0.3 V     | 0.1289    | 0.1289    | 10 %              |
| Leakage of the unit at ff, 125 C, `hv_nmos`         | 8.457 pA  | 8.495 pA  | 10 %              |
| Leakage of the unit at ff, 125 C, `lv_nmos`         | 4.198 nA  | 4.198 nA  | 10 %              |
| VREF of the core with ideal mirrors, -40 C          | 341.41 mV | 342.78 mV | 2 mV              |
| VREF of the core with ideal mirrors, 27 C           | 343.76 mV | 343.96 mV | 2 mV              |
| VREF of the core with ideal mirrors, 125 C          | 341.88 mV | 341.70 mV | 2 mV              |
| I8 of the core with ideal mirrors, 27 C             | 20.17 nA  | 19.34 nA  | 30 %              |
| V_O of the core with ideal mirrors, 27 C            | 39.61 mV  | 39.52 mV  | 10 %              |
| V_GS14 of the core with ideal mirrors, -40 C        | 281.57 mV | 283.36 mV | 2 mV              |
| V_GS14 of the core with ideal mirrors, 27 C         | 249.73 mV | 248.27 mV | 2 mV              |
| V_GS14 of the core with ideal mirrors, 125 C        | 185.97 mV | 180.57 mV | 2 mV, missed      |

The core is the loop and the load with every PMOS mirror replaced by a current-controlled
current source of its ratio, and without the cascodes and the start-up. The comparison with the
whole netlist comes with the reference's netlist.

V_GS14 at 125 C misses its 2 mV limit by 3.4 mV, because the sizing's I8 there is 8 % above
ngspice's and M14 carries a copy of I8. The case stays in and is listed in `signoff/pending`
as `misses:sizing/core_vgs14_125c`, and the test fails if the miss goes unlisted or the row
stays once the case holds. VREF at 125 C is within 0.2 mV, because M12 and M13 carry the same
copy.
