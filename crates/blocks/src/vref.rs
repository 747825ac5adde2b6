// ============================================================================
// vref.rs: drawn cells and netlist of the voltage reference
// ============================================================================

use refcells_cell::{Cell, Point, PortUse};
use refcells_sg13g2::{DeviceKind, GuardRing, Mos, Row, RowDevice, Terminals, Tie};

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
/// Each device is two units in series in the netlist, and one unit here.
pub fn pmirror(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::LvPmos as P;
    let row = Row {
        devices: vec![
            placed(sizes.unit("M3", P)?, ["G3", "G3", "VDD", "VDD"]),
            placed(sizes.unit("M4", P)?, ["G7", "G3", "VDD", "VDD"]),
            placed(sizes.unit("MS4", P)?, ["GS1", "G3", "VDD", "VDD"]),
            placed(sizes.unit("M6", P)?, ["G6", "G6", "VDD", "VDD"]),
            placed(sizes.unit("M5", P)?, ["G2", "G6", "VDD", "VDD"]),
            placed(sizes.unit("M10", P)?, ["D", "G6", "VDD", "VDD"]),
            placed(sizes.unit("M11", P)?, ["VB", "G6", "VDD", "VDD"]),
            placed(sizes.unit("M15", P)?, ["VC", "G6", "VDD", "VDD"]),
        ],
        ring: GuardRing::new(Tie::Well, "VDD"),
    };
    let mut cell = Cell::new("vref_pmirror");
    let signal = PortUse::Signal;
    row.draw(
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
    Ok(finish(cell))
}

/// M7 diode and M8 with its sources on VO, thick-oxide units.
pub fn nmirror(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::HvNmos as N;
    let row = Row {
        devices: vec![
            placed(sizes.mos("M7", N)?, ["G7", "G7", "VSS", "VSS"]),
            placed(sizes.mos("M8", N)?, ["D8", "G7", "VO", "VSS"]),
        ],
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_nmirror");
    let signal = PortUse::Signal;
    row.draw(&mut cell, &[("G7", signal), ("D8", signal), ("VO", signal), ("VSS", PortUse::Ground)])?;
    Ok(finish(cell))
}

/// One unit device of M13's stack in a substrate ring.
pub fn hvunit(sizes: &Sizes) -> Result<Cell> {
    let row = Row {
        devices: vec![placed(sizes.unit("M13", DeviceKind::HvNmos)?, ["D", "G", "S", "VSS"])],
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_hvunit");
    let signal = PortUse::Signal;
    row.draw(&mut cell, &[("D", signal), ("G", signal), ("S", signal), ("VSS", PortUse::Ground)])?;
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
