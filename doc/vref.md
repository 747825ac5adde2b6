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

The block is not built yet. Its sizes come from the characterisation of SG13G2's devices and
are described in `doc/sizing.md`. The PMOS mirror bank (`vref_pmirror`), the M7-M8 pair
(`vref_nmirror`) and one unit of M13 (`vref_hvunit`) are drawn with those sizes. The netlist
and the benches do not exist yet.

## 2 Ports

The cell has the ports below, labelled on Metal2 at the cell edge.

| Port | Direction | Function                    |
|------|-----------|-----------------------------|
| VDD  | supply    | 0.9 V to 1.2 V              |
| VSS  | supply    | Ground                      |
| VREF | output    | Reference voltage, unloaded |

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

The port differs from the paper in five points. M13 is a thick-oxide `sg13_hv_nmos` in its
own p-well over nBuLay, because the kit has one thin-oxide threshold. M7 and M8 are
thick-oxide too, so that they stay in weak inversion while M7's V_GS stays above 3 V_T at ff,
125 C (`doc/sizing.md`, Section 2). M1 and M2 share the
grounded substrate and always sit in one region, so the loop ratio is
I7/I8 = (K1 K4 K5)/(K2 K3 K6) and the sizing solves the full loop. MC1 and MC8 hold the drains
of M1 and M8 still, because a thin NMOS moves its V_GS by about 16 mV per volt of drain voltage
even at L = 10 um. MB is about 50 times weaker than the cascodes, to keep VC - V_GS,MC above
0.1 V at every corner and temperature. The start-up kicks M6 rather than M3 (Section 4).

## 4 Start-up

MS2 is a MOS capacitor that lifts the gate of MS3 while VDD rises. MS3 then pulls the gate of
M6 low, which drives M5, M10, M11 and M15 together and raises the gate of M2, so every branch
of the loop is kicked. I1 flows once the kick has passed through M5, M2 and M1. MS4 (gate at
the gate of M3) and MS5 copy it into MS1, which discharges the gate of MS3, so MS3 is released
only after the loop has closed. Once running, MS3 must carry at most 1 % of the current of the
node it loads at ff, 125 C, 1.2 V, which makes it a series stack of W/L about 1/150 or a
thick-oxide device. The zero-current state is also a DC solution, so the DC, AC and noise
benches start from a `.nodeset` of the working state.

## 5 Start-up on a slow supply

The reference must start however slowly VDD rises. On a ramp from 0 V to 1.2 V in 100 ms, MS2
(taken as 1 pF) passes 1 pF x 12 V/s = 12 pA into the gate of MS3. At tt, a thin NMOS of
W/L = 0.5/1 um held off at 1.2 V leaks 131 pA at 27 C and 6.3 nA at 125 C, more than that
kick, and 2.4 pA at -40 C (`make review`, `benches/review/startup_leak.sp`, run on
2026-12-25). With MS1 of that size the gate of MS3 stays near 0 V, M6 is never kicked, and the
reference can remain in its zero-current state. The specification's start-up rows ramp VDD in
1 us and do not see this.

The start-up circuit therefore contains a weak static pull-up from VDD to the gate of MS3,
which MS1 overrides once I1 flows. It must be weak enough for MS3 to meet the 1 % rule of
Section 4, and its current counts in the supply current. The exact circuit is chosen when the
netlist is built. The project adds its own binding row, compared below with the specification's.
Both run at every corner, at VDD of 0.9 V and 1.2 V and at -40, 27 and 125 C, and start with
every node at 0 V.

| Row                 | Source        | VDD ramp             | Settling measured from   | Limit  |
|---------------------|---------------|----------------------|--------------------------|--------|
| `startup`           | specification | 0 V to VDD in 1 us   | the start of the ramp    | 100 us |
| `startup_slow_ramp` | project       | 0 V to VDD in 100 ms | the end of the ramp      | 100 us |

Settling ends when VREF stays within 1 % of its value in the working state. The row has not
been run, because its bench (`startup_slow`) is not written, and it stands open on the
pending list as `vref:spec:startup_slow_ramp`.
