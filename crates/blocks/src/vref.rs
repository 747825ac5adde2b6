// ============================================================================
// vref.rs: first cells of the voltage reference
// ============================================================================

use refcells_cell::{Cell, Point, PortUse};
use refcells_sg13g2::{DeviceKind, GuardRing, Row, RowDevice, Terminals, Tie};

use crate::sizes::Sizes;
use crate::Result;

fn device(sizes: &Sizes, name: &str, kind: DeviceKind, nets: [&str; 4]) -> Result<RowDevice> {
    let [drain, gate, source, bulk] = nets.map(String::from);
    Ok(RowDevice { mos: sizes.mos(name, kind)?, terminals: Terminals { drain, gate, source, bulk } })
}

fn finish(mut cell: Cell) -> Cell {
    let bbox = refcells_cell::bounding_box(cell.shapes.iter().map(|s| &s.rect)).expect("drawn cell");
    cell.translate(Point::new(-bbox.x0, -bbox.y0));
    cell
}

/// PMOS mirror bank: M3, M4 and MS4 on G3; M6, M5, M10, M11 and M15 on G6.
pub fn pmirror(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::LvPmos as P;
    let row = Row {
        devices: vec![
            device(sizes, "M3", P, ["G3", "G3", "VDD", "VDD"])?,
            device(sizes, "M4", P, ["G7", "G3", "VDD", "VDD"])?,
            device(sizes, "MS4", P, ["GS1", "G3", "VDD", "VDD"])?,
            device(sizes, "M6", P, ["G6", "G6", "VDD", "VDD"])?,
            device(sizes, "M5", P, ["G2", "G6", "VDD", "VDD"])?,
            device(sizes, "M10", P, ["D", "G6", "VDD", "VDD"])?,
            device(sizes, "M11", P, ["VB", "G6", "VDD", "VDD"])?,
            device(sizes, "M15", P, ["VC", "G6", "VDD", "VDD"])?,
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
            device(sizes, "M7", N, ["G7", "G7", "VSS", "VSS"])?,
            device(sizes, "M8", N, ["D8", "G7", "VO", "VSS"])?,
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
    let terminals = Terminals { drain: "D".into(), gate: "G".into(), source: "S".into(), bulk: "VSS".into() };
    let row = Row {
        devices: vec![RowDevice { mos: sizes.unit("M13", DeviceKind::HvNmos)?, terminals }],
        ring: GuardRing::new(Tie::Substrate, "VSS"),
    };
    let mut cell = Cell::new("vref_hvunit");
    let signal = PortUse::Signal;
    row.draw(&mut cell, &[("D", signal), ("G", signal), ("S", signal), ("VSS", PortUse::Ground)])?;
    Ok(finish(cell))
}
