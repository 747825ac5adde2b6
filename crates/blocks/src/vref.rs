// ============================================================================
// vref.rs: drawn cells and netlist of the voltage reference
// ============================================================================

use refcells_cell::{Cell, Point, PortUse};
use refcells_sg13g2::{
    CentroidArray, DeviceKind, GuardRing, Mirror, Mos, Offset, Pair, Pattern, Row, RowDevice, Terminals, Tie,
};
use refcells_units::Ratio;

use crate::sizes::Sizes;
use crate::Result;

fn placed(mos: Mos, nets: [&str; 4]) -> RowDevice {
    let [drain, gate, source, bulk] = nets.map(String::from);
    RowDevice { mos, terminals: Terminals { drain, gate, source, bulk } }
}

fn finish(mut cell: Cell) -> Cell {
    let bbox = refcells_cell::bounding_box(cell.shapes.iter().map(|s| &s.rect)).expect("drawn cell");
    cell.translate(Point::new(-bbox.x0, -bbox.y0));
    cell
}

/// PMOS mirror bank: M3, M4 and MS4 on G3; M6, M5, M10, M11 and M15 on G6.
/// Each device is its stack of two units, placed unit by unit in a common
/// centroid over four rows, so that every device is centred.
pub fn pmirror(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::LvPmos as P;
    let array = CentroidArray {
        devices: vec![
            placed(sizes.mos("M3", P)?, ["G3", "G3", "VDD", "VDD"]),
            placed(sizes.mos("M4", P)?, ["G7", "G3", "VDD", "VDD"]),
            placed(sizes.mos("MS4", P)?, ["GS1", "G3", "VDD", "VDD"]),
            placed(sizes.mos("M6", P)?, ["G6", "G6", "VDD", "VDD"]),
            placed(sizes.mos("M5", P)?, ["G2", "G6", "VDD", "VDD"]),
            placed(sizes.mos("M10", P)?, ["D", "G6", "VDD", "VDD"]),
            placed(sizes.mos("M11", P)?, ["VB", "G6", "VDD", "VDD"]),
            placed(sizes.mos("M15", P)?, ["VC", "G6", "VDD", "VDD"]),
        ],
        rows: 4,
        ring: GuardRing::new(Tie::Well, "VDD"),
    };
    let mut cell = Cell::new("vref_pmirror");
    let signal = PortUse::Signal;
    let placed = array.draw(
        &mut cell,
        &[
            ("VDD", PortUse::Power),
            ("G3", signal),
            ("G6", signal),
            ("G7", signal),
            ("G2", signal),
            ("D", signal),
            ("VB", signal),
            ("VC", signal),
            ("GS1", signal),
        ],
    )?;
    note_offsets(&mut cell, &placed.offsets, "array");
    Ok(finish(cell))
}

/// M7 diode and M8 with its sources on VO, thick-oxide units mirrored 1:4.
pub fn nmirror(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::HvNmos as N;
    let mirror = Mirror {
        reference: placed(sizes.mos("M7", N)?, ["G7", "G7", "VSS", "VSS"]),
        outputs: vec![(placed(sizes.mos("M8", N)?, ["D8", "G7", "VO", "VSS"]), Ratio::new(1, 4)?)],
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_nmirror");
    let signal = PortUse::Signal;
    mirror.draw(&mut cell, &[("G7", signal), ("D8", signal), ("VO", signal), ("VSS", PortUse::Ground)])?;
    Ok(finish(cell))
}

/// M13's whole stack of thick-oxide units in a substrate ring.
pub fn hvunit(sizes: &Sizes) -> Result<Cell> {
    let row = Row {
        devices: vec![placed(sizes.mos("M13", DeviceKind::HvNmos)?, ["D", "G", "S", "VSS"])],
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_hvunit");
    let signal = PortUse::Signal;
    row.draw(&mut cell, &[("D", signal), ("G", signal), ("S", signal), ("VSS", PortUse::Ground)])?;
    Ok(finish(cell))
}

/// Centroid offsets as lines for the build to print.
fn note_offsets(cell: &mut Cell, offsets: &[Offset], group: &str) {
    for offset in offsets {
        cell.notes.push(format!(
            "{}: {} centroid offset from the {group}'s centre x {:.3} um, y {:.3} um",
            cell.name, offset.device, offset.x, offset.y
        ));
    }
}

/// M1 and M2 cross-coupled unit by unit, M9's stack on the right, where
/// `vref_nmirror` and VO are placed.
pub fn loop_pair(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::LvNmos as N;
    let pair = Pair {
        a: placed(sizes.mos("M1", N)?, ["D1", "G2", "VSS", "VSS"]),
        b: placed(sizes.mos("M2", N)?, ["G2", "G2", "VSS", "VSS"]),
        pattern: Pattern::CrossCoupled,
        beside: Some(placed(sizes.mos("M9", N)?, ["VO", "G2", "VSS", "VSS"])),
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_loop");
    let signal = PortUse::Signal;
    let placed = pair.draw(&mut cell, &[("D1", signal), ("G2", signal), ("VO", signal), ("VSS", PortUse::Ground)])?;
    note_offsets(&mut cell, &placed.offsets, "pair");
    Ok(finish(cell))
}

/// The cascodes MC1 and MC8 cross-coupled copy by copy, with MB's stack
/// folded on their right.
pub fn cascode(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::LvNmos as N;
    let pair = Pair {
        a: placed(sizes.mos("MC1", N)?, ["G3", "VC", "D1", "VSS"]),
        b: placed(sizes.mos("MC8", N)?, ["G6", "VC", "D8", "VSS"]),
        pattern: Pattern::CrossCoupled,
        beside: Some(placed(sizes.mos("MB", N)?, ["VC", "VC", "VSS", "VSS"])),
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_cascode");
    let signal = PortUse::Signal;
    let ports = [
        ("G3", signal),
        ("D1", signal),
        ("G6", signal),
        ("D8", signal),
        ("VC", signal),
        ("VSS", PortUse::Ground),
    ];
    let placed = pair.draw(&mut cell, &ports)?;
    note_offsets(&mut cell, &placed.offsets, "pair");
    Ok(finish(cell))
}

// ----------------------------------------------------------------------------
// The whole reference
// ----------------------------------------------------------------------------

/// Every device of the reference with its drain, gate, source and bulk nets.
/// M13's bulk is VB, the isolated well that M14 biases.
pub const NETLIST: [(&str, DeviceKind, [&str; 4]); 23] = {
    use DeviceKind::{HvNmos as H, LvNmos as N, LvPmos as P};
    [
        // loop
        ("M1", N, ["D1", "G2", "VSS", "VSS"]),
        ("M2", N, ["G2", "G2", "VSS", "VSS"]),
        ("M3", P, ["G3", "G3", "VDD", "VDD"]),
        ("M4", P, ["G7", "G3", "VDD", "VDD"]),
        ("M5", P, ["G2", "G6", "VDD", "VDD"]),
        ("M6", P, ["G6", "G6", "VDD", "VDD"]),
        ("M7", H, ["G7", "G7", "VSS", "VSS"]),
        ("M8", H, ["D8", "G7", "VO", "VSS"]),
        ("M9", N, ["VO", "G2", "VSS", "VSS"]),
        // cascodes and their bias
        ("MC1", N, ["G3", "VC", "D1", "VSS"]),
        ("MC8", N, ["G6", "VC", "D8", "VSS"]),
        ("M15", P, ["VC", "G6", "VDD", "VDD"]),
        ("MB", N, ["VC", "VC", "VSS", "VSS"]),
        // active load
        ("M10", P, ["D", "G6", "VDD", "VDD"]),
        ("M11", P, ["VB", "G6", "VDD", "VDD"]),
        ("M12", N, ["D", "D", "VREF", "VSS"]),
        ("M13", H, ["VREF", "D", "VSS", "VB"]),
        ("M14", N, ["VB", "VB", "VSS", "VSS"]),
        // start-up
        ("MS2", P, ["VDD", "GS3", "VDD", "VDD"]),
        ("MS3", H, ["G6", "GS3", "VSS", "VSS"]),
        ("MS4", P, ["GS1", "G3", "VDD", "VDD"]),
        ("MS5", N, ["GS1", "GS1", "VSS", "VSS"]),
        ("MS1", N, ["GS3", "GS1", "VSS", "VSS"]),
    ]
};

/// The reference as a schematic: every device of `NETLIST`, ports VDD, VSS
/// and VREF. Its layout is not drawn yet.
pub fn reference(sizes: &Sizes) -> Result<Cell> {
    let mut cell = Cell::new("vref");
    cell.port("VDD", PortUse::Power);
    cell.port("VSS", PortUse::Ground);
    cell.port("VREF", PortUse::Signal);
    for (name, kind, nets) in NETLIST {
        for device in sizes.schematic(name, kind, nets)? {
            cell.device(device);
        }
    }
    Ok(cell)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use refcells_cell::{Layer, Rect};
    use refcells_sg13g2::layers::{ACTIV, CONT, GATPOLY, METAL1, METAL2, VIA1};

    fn sizes() -> Sizes {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(crate::VREF_SIZES);
        Sizes::read(&path).unwrap()
    }

    fn touches(a: &Rect, b: &Rect) -> bool {
        a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
    }

    fn root(parent: &mut [usize], mut node: usize) -> usize {
        while parent[node] != node {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        node
    }

    /// Pieces of Metal1, Via1 and Metal2 joined where they touch, each with
    /// the piece it belongs to.
    fn metal_nets(cell: &Cell) -> (Vec<(Layer, Rect)>, Vec<usize>) {
        let pieces: Vec<(Layer, Rect)> = cell
            .shapes
            .iter()
            .filter(|s| [METAL1.drawing, VIA1, METAL2.drawing].contains(&s.layer))
            .map(|s| (s.layer, s.rect))
            .collect();
        let mut parent: Vec<usize> = (0..pieces.len()).collect();
        for a in 0..pieces.len() {
            for b in a + 1..pieces.len() {
                let (la, lb) = (pieces[a].0, pieces[b].0);
                let joined = la == lb || la == VIA1 || lb == VIA1;
                if joined && touches(&pieces[a].1, &pieces[b].1) {
                    let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                    parent[ra] = rb;
                }
            }
        }
        let nets = (0..pieces.len()).map(|k| root(&mut parent, k)).collect();
        (pieces, nets)
    }

    /// The metal net of each port, and the ports met in each diffusion island.
    fn port_nets(cell: &Cell) -> (Vec<(String, usize)>, Vec<Vec<String>>) {
        let (pieces, nets) = metal_nets(cell);
        let ports: Vec<(String, usize)> = cell
            .labels
            .iter()
            .map(|label| {
                let piece = pieces.iter().position(|(layer, rect)| *layer == label.metal.drawing && rect.contains(&label.rect));
                (label.net.clone(), nets[piece.expect("labelled metal")])
            })
            .collect();

        let activ: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
        let mut parent: Vec<usize> = (0..activ.len()).collect();
        for a in 0..activ.len() {
            for b in a + 1..activ.len() {
                if touches(&activ[a], &activ[b]) {
                    let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                    parent[ra] = rb;
                }
            }
        }
        let poly: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == GATPOLY).map(|s| s.rect).collect();
        let mut islands: Vec<Vec<String>> = vec![Vec::new(); activ.len()];
        for contact in cell.shapes.iter().filter(|s| s.layer == CONT).map(|s| s.rect) {
            let Some(island) = activ.iter().position(|a| a.contains(&contact)) else { continue };
            if poly.iter().any(|p| p.contains(&contact)) {
                continue;
            }
            let metal = pieces.iter().position(|(layer, rect)| *layer == METAL1.drawing && rect.contains(&contact));
            let net = nets[metal.expect("strapped contact")];
            for (name, port) in &ports {
                let island = root(&mut parent, island);
                if *port == net && !islands[island].contains(name) {
                    islands[island].push(name.clone());
                }
            }
        }
        (ports, islands)
    }

    /// Whether two ports are on different metal and never on one diffusion.
    fn apart(cell: &Cell, a: &str, b: &str, diffusion: bool) -> bool {
        let (ports, islands) = port_nets(cell);
        let net = |name: &str| ports.iter().find(|(port, _)| port == name).expect("port").1;
        let shared = islands.iter().any(|island| island.iter().any(|n| n == a) && island.iter().any(|n| n == b));
        net(a) != net(b) && !(diffusion && shared)
    }

    #[test]
    fn nmirror_keeps_vo_apart_from_vss() {
        let cell = nmirror(&sizes()).unwrap();
        assert!(apart(&cell, "VO", "VSS", true), "VO and VSS are joined");
        for (a, b) in [("VO", "D8"), ("G7", "VSS"), ("D8", "G7"), ("VO", "G7"), ("D8", "VSS")] {
            assert!(apart(&cell, a, b, false), "{a} and {b} are joined");
        }

        // a Metal1 bridge from an M8 source strap down to the ring must be seen
        let (pieces, _) = metal_nets(&cell);
        let vo = cell.labels.iter().find(|l| l.net == "VO").unwrap().rect;
        let vss = cell.labels.iter().find(|l| l.net == "VSS").unwrap().rect;
        let via = pieces.iter().find(|(layer, rect)| *layer == VIA1 && touches(rect, &vo)).unwrap().1;
        let mut shorted = cell.clone();
        shorted.rect(METAL1.drawing, Rect::new(via.x0, vss.y1 - refcells_units::Nm(10), via.x1, via.y1));
        assert!(!apart(&shorted, "VO", "VSS", true));

        // and so must diffusion run from that strap into the ring
        let mut merged = cell.clone();
        let strip = cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).find(|a| a.x0 <= via.x0 && a.x1 >= via.x1 && a.y0 > vss.y1).unwrap();
        merged.rect(ACTIV, Rect::new(via.x0, vss.y0, via.x1, strip.y1));
        assert!(apart(&merged, "VO", "VSS", false));
        assert!(!apart(&merged, "VO", "VSS", true));
    }

    #[test]
    fn matched_cells_keep_their_ports_apart() {
        // every port on its own metal, and no diffusion shared between devices
        let sizes = sizes();
        let cells = [
            (pmirror(&sizes).unwrap(), vec![("G3", "G6"), ("G7", "GS1"), ("G2", "D"), ("VB", "VC"), ("G7", "VDD")]),
            (loop_pair(&sizes).unwrap(), vec![("D1", "G2"), ("D1", "VO"), ("G2", "VO")]),
            (cascode(&sizes).unwrap(), vec![("G3", "G6"), ("G3", "D8"), ("D1", "G6"), ("D1", "D8")]),
        ];
        for (cell, others) in cells {
            let names: Vec<String> = cell.ports.iter().map(|p| p.name.clone()).collect();
            for (index, a) in names.iter().enumerate() {
                for b in &names[index + 1..] {
                    assert!(apart(&cell, a, b, false), "{}: {a} and {b} are joined", cell.name);
                }
            }
            for (a, b) in others {
                assert!(apart(&cell, a, b, true), "{}: {a} and {b} share diffusion", cell.name);
            }
        }
    }

    #[test]
    fn matched_cells_print_their_offsets() {
        let sizes = sizes();
        let looped = loop_pair(&sizes).unwrap();
        assert_eq!(looped.notes.len(), 2);
        let notes = &looped.notes;
        assert!(notes[0].contains("M1 centroid offset from the pair's centre x 0.000 um, y 0.074 um"), "{notes:?}");
        assert!(notes[1].contains("M2 centroid offset from the pair's centre x 0.000 um, y -0.074 um"), "{notes:?}");
        let cascode = cascode(&sizes).unwrap();
        assert!(cascode.notes.iter().all(|note| note.ends_with("x 0.000 um, y 0.000 um")), "{:?}", cascode.notes);
        let bank = pmirror(&sizes).unwrap();
        assert_eq!(bank.notes.len(), 8);
        assert!(bank.notes.iter().all(|note| note.ends_with("from the array's centre x 0.000 um, y 0.000 um")), "{:?}", bank.notes);
    }

    #[test]
    fn stacks_are_drawn_whole() {
        let sizes = sizes();
        let m13 = hvunit(&sizes).unwrap();
        assert_eq!(m13.devices.len(), 9);
        assert_eq!(m13.shapes.iter().filter(|s| s.layer == GATPOLY && s.rect.height().0 > 1000).count(), 9);
        let looped = loop_pair(&sizes).unwrap();
        let m9: Vec<&str> = looped.devices.iter().map(|d| d.name.as_str()).filter(|n| n.starts_with("M9")).collect();
        assert_eq!(m9, ["M9_1", "M9_2", "M9_3"]);
        let bank = pmirror(&sizes).unwrap();
        let dummies = bank.devices.iter().filter(|d| d.name.starts_with('D')).count();
        assert_eq!((bank.devices.len() - dummies, dummies), (16, 20));
    }
}
