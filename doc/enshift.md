<!-- ===========================================================================
     enshift.md: enable level shifter, 0.6 V to 1.2 V, design
     =========================================================================== -->

# enshift: enable level shifter, 0.6 V to 1.2 V

## 1 Design

`enshift` carries a power-down control from the 0.6 V always-on domain (VDDL) to 1.2 V logic
(VDDH) in IHP SG13G2. The core is a current-limited cross-coupled level shifter. A 0.6 V gate
drive on a thin NMOS at ss and -40 C is close to threshold, and limiting the current of the
PMOS loads lets it overpower them. The output stage of the core is a clocked inverter, and a
keeper on the real rails holds OUT in standby.

The core runs between a virtual supply VDDV and a virtual ground VSSV. Each is switched by a
self-controllable voltage level (SVL) circuit after Srivastava et al. ("Analysis of Leakage
Power Suppression Technique for CMOS VCO in 45nm Technology", Section II (i) and (ii)). The
upper SVL is a PMOS switch between VDDH and VDDV in parallel with two series NMOS. The lower
SVL is an NMOS switch between VSSV and VSS in parallel with two series PMOS.

The block is not built yet. No netlist, layout or bench of it exists.

## 2 Ports

The ports are listed in the table below.

| Port | Domain      | Function                                     |
|------|-------------|----------------------------------------------|
| IN   | VDDL, 0.6 V | Power-down control from the always-on domain |
| STBY | VDDH, 1.2 V | High puts the shifter into standby           |
| OUT  | VDDH, 1.2 V | IN translated, drives 1.2 V logic            |
| VDDL |             | 0.6 V always-on supply                       |
| VDDH |             | 1.2 V supply                                 |
| VSS  |             | Ground                                       |

## 3 Operating modes

The two modes are set by STBY, as the table below gives.

| Mode    | STBY | SVL switches | Virtual rails                         | OUT driven by               |
|---------|------|--------------|---------------------------------------|-----------------------------|
| Active  | low  | on           | at VDDH and VSS                       | clocked inverter and keeper |
| Standby | high | off          | at least 0.15 V from their real rails | keeper alone                |

In active mode the switches connect the core to VDDH and VSS, and OUT follows IN. In standby
the core is supplied only through the series devices, and the 0.15 V must hold for either
state of IN. The clocked inverter is turned off in standby because an output stage left
connected would tie OUT, at VDDH or at VSS, to one virtual rail through its conducting device
and bypass that SVL. The keeper sits on the real rails, so the 1.2 V logic sees a full level.

## 4 Power-up in standby

OUT must have a defined level after power-up in standby. IN comes from the always-on domain
and is valid before VDDH rises, while STBY belongs to the VDDH domain and, when high, rises
with VDDH. The clocked inverter is then off for the whole ramp and the bistable keeper alone
sits on OUT, so mismatch and coupling would choose its state. With IN low, OUT could settle
high and stay there for the whole standby, which gives the 1.2 V logic the wrong control level.
The specification's rows do not cover this, because `translate` keeps STBY low and
`standby_hold` starts with VDDH already up.

The level after power-up is either the translated level of IN or a stated fixed level, chosen
once the circuit is drawn. A power-up reset device that forces the keeper to that level is
part of the design.

The project adds its own binding row for this case, set out in the table below.

| Stimulus                        | IN           | Statistics       |
|---------------------------------|--------------|------------------|
| VDDH ramped from 0 V, STBY high | low and high | with Monte Carlo |

The row is named `powerup_standby`, and its limit is set when the level shifter's benches are
written. It has not been run, and it stands open on the pending list as
`enshift:spec:powerup_standby`, under the row `enshift:*` of the unbuilt block.
