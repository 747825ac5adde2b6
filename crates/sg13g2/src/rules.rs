// ============================================================================
// rules.rs: SG13G2 layout rule values used in drawing
// ============================================================================

//! Values in nanometres from the kit's layout rules, named by rule. Where a
//! drawn value is wider than the rule, the margin is chosen here, once.

use refcells_units::Nm;

// Activ
pub const ACTIV_SPACE:         Nm = Nm(210);   // Act.b

// GatPoly
pub const GATE_ENDCAP:         Nm = Nm(180);   // Gat.c
pub const GATE_TO_ACTIV:       Nm = Nm(70);    // Gat.d
pub const GATE_SPACE:          Nm = Nm(220);   // Gat.b is 0.18

// Cont
pub const CONT_SIZE:           Nm = Nm(160);   // Cnt.a
pub const CONT_PITCH:          Nm = Nm(360);   // Cnt.b1 space of 0.20 in every array
pub const CONT_IN_ACTIV:       Nm = Nm(70);    // Cnt.c
pub const CONT_IN_POLY:        Nm = Nm(70);    // Cnt.d
pub const POLY_CONT_TO_ACTIV:  Nm = Nm(140);   // Cnt.e
pub const ACTIV_CONT_TO_GATE:  Nm = Nm(110);   // Cnt.f

// Metal1 and Via1
pub const M1_SPACE:            Nm = Nm(220);   // M1.b is 0.18; 0.22 clears M1.e too
pub const M1_ENDCAP:           Nm = Nm(50);    // M1.c1
pub const VIA1_SIZE:           Nm = Nm(190);   // V1.a
pub const V1_ENDCAP:           Nm = Nm(50);    // V1.c1
pub const M2_ENDCAP:           Nm = Nm(50);    // M2.c1
pub const M2_WIDTH:            Nm = Nm(300);   // M2.a is 0.20
pub const M2_SPACE:            Nm = Nm(220);   // M2.b is 0.21
pub const VIA1_SPACE:          Nm = Nm(220);   // V1.b

// Metal3, Metal4, Via2 and Via3 of the routing between cells
pub const VIA_SIZE:            Nm = Nm(190);   // V2.a, V3.a
pub const VIA_ENCLOSURE:       Nm = Nm(50);    // V1.c1, V2.c1, V3.c1 at the ends
pub const VIA_SIDE_ENCLOSURE:  Nm = Nm(10);    // V1.c; V2.c and V3.c are 0.005
pub const ROUTE_WIDTH:         Nm = Nm(300);   // M3.a, M4.a are 0.20
pub const ROUTE_SPACE:         Nm = Nm(300);   // M3.b, M4.b are 0.21
pub const ROUTE_PAD:           Nm = Nm(400);   // M2.d, M3.d are 0.144 um2

// Metal5 ports of a block
pub const PORT_WIDTH:          Nm = Nm(900);   // TopVia1 with its Metal5 enclosure fits
pub const PORT_SPACE:          Nm = Nm(300);   // M5.b is 0.21, 0.24 beside a wide line
pub const PIN_CLEARANCE:       Nm = Nm(300);   // cut of a LEF obstruction around a pin

// Implants and wells
pub const PSD_AROUND_PACTIV:   Nm = Nm(180);   // pSD.c
pub const PSD_AROUND_PGATE:    Nm = Nm(300);   // pSD.i
pub const PSD_AROUND_TIE:      Nm = Nm(50);    // pSD.c1 is 0.03; Cnt.g2 needs 0.09 over Cont
pub const PSD_TO_NGATE_THICK:  Nm = Nm(400);   // pSD.j1, also over pSD.j
pub const NWELL_AROUND_PACTIV: Nm = Nm(310);   // NW.c
pub const NWELL_AROUND_NTIE:   Nm = Nm(240);   // NW.e
pub const TGO_AROUND_ACTIV:    Nm = Nm(270);   // TGO.a
pub const TGO_AROUND_GATE:     Nm = Nm(340);   // TGO.c
pub const TGO_TO_ACTIV:        Nm = Nm(270);   // TGO.b
pub const NWELL_TO_NACTIV:     Nm = Nm(310);   // NW.d
pub const NWELL_TO_HV_NACTIV:  Nm = Nm(620);   // NW.d1
pub const NWELL_TO_PTIE:       Nm = Nm(240);   // NW.f

// Isolated well
pub const NBULAY_AROUND_ISO:   Nm = Nm(1240);  // nmosi.b
pub const NWELL_TO_ISO_ACTIV:  Nm = Nm(390);   // nmosi.c
pub const NWELL_NBULAY_WIDTH:  Nm = Nm(620);   // nmosi.d
pub const NBULAY_WIDTH:        Nm = Nm(1000);  // NBL.a
pub const NBULAY_TO_NACTIV:    Nm = Nm(1000);  // NBL.e
pub const NBULAY_TO_PACTIV:    Nm = Nm(500);   // NBL.f
pub const LATCHUP_TIE_REACH:   Nm = Nm(20_000); // LU.b

// Magic's pwell, grown from diffusion outside NWell and closed over gaps
pub const PWELL_GROWTH:        Nm = Nm(130);
pub const PWELL_CLOSED_GAP:    Nm = Nm(840);

// Drawn dimensions of the primitives
pub const SD_STRAP_WIDTH:      Nm = Nm(260);
pub const STRAP_INSET:         Nm = Nm(20);
pub const GATE_BAR_GAP:        Nm = Nm(200);
pub const GATE_BAR_HEIGHT:     Nm = Nm(300);
pub const TIE_WIDTH:           Nm = Nm(300);
pub const RAIL_WIDTH:          Nm = Nm(300);
pub const DEVICE_GAP:          Nm = Nm(600);
pub const DIFFUSION_BREAK:     Nm = Nm(300);   // Act.b is 0.21

pub const PAD_WIDTH:           Nm = Nm(300);   // Cont with Cnt.c on both sides
pub const STRAP_MIN_HEIGHT:    Nm = Nm(360);   // 0.26 um wide, so over M1.d of 0.09 um2
pub const FOLD_LENGTH:         Nm = Nm(110_000);
pub const NWELL_RING_WIDTH:    Nm = Nm(1000);  // over PWELL_CLOSED_GAP and the 0.85 of nmosi.b
