// ============================================================================
// vref.rs: drawn cells and netlist of the voltage reference
// ============================================================================

use refcells_cell::{Cell, Direction, Instance, Point, PortUse, Rect};
use refcells_sg13g2::layers::{METAL1, METAL2, METAL3, METAL5, VIA1};
use refcells_sg13g2::mos::{join_diode, snap_down, via_at};
use refcells_sg13g2::rules::*;
use refcells_sg13g2::{
    CentroidArray, DeviceKind, GuardRing, IsoWell, Mark, Mirror, Mos, Offset, Pair, Pattern, PlacedStrip, Router,
    Row, RowDevice, Terminals, Tie,
};
use refcells_units::{Nm, Ratio, GRID};

use crate::sizes::Sizes;
use crate::{fail, Result};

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
// Active load
// ----------------------------------------------------------------------------

/// Metal2 through `points` in turn, with a Via1 at both ends.
fn metal2_path(cell: &mut Cell, points: &[Point]) -> Vec<Rect> {
    let half = M2_WIDTH.half();
    let mut pieces = Vec::new();
    for pair in points.windows(2) {
        let (from, to) = (pair[0], pair[1]);
        let piece = Rect::new(from.x, from.y, to.x, to.y).grown(half);
        cell.rect(METAL2.drawing, piece);
        pieces.push(piece);
    }
    for end in [points[0], points[points.len() - 1]] {
        cell.rect(VIA1, via_at(end.x, end.y));
    }
    pieces
}

/// Draws a strip of `gates` gates whose diffusion starts at `x` and ends
/// at `top`.
fn strip_under(cell: &mut Cell, mos: &Mos, gates: u32, x: Nm, top: Nm) -> PlacedStrip {
    let mut scratch = Cell::new("strip");
    let strip = mos.draw_strip(&mut scratch, Point::default(), gates);
    let by = Point::new(x, top - strip.activ.y1);
    for shape in scratch.shapes {
        cell.rect(shape.layer, shape.rect.translated(by));
    }
    strip.translated(by)
}

/// Centre of the gates of a strip, in nanometres.
fn gate_centroid(strip: &PlacedStrip) -> (f64, f64) {
    let straps = &strip.straps;
    let gates = (straps.len() - 1) as f64;
    let x = straps.windows(2).map(|pair| (pair[0].center().x.0 + pair[1].center().x.0) as f64 / 2.0).sum::<f64>();
    (x / gates, (strip.activ.y0.0 + strip.activ.y1.0) as f64 / 2.0)
}

/// M13's stack in an isolated well with its body on VB, M12 centred below
/// it and M14's two units on both sides of M12, in a substrate ring.
pub fn load(sizes: &Sizes) -> Result<Cell> {
    use DeviceKind::{HvNmos as H, LvNmos as N};
    let m13 = placed(sizes.mos("M13", H)?, ["VREF", "D", "VSS", "VB"]);
    let m12 = placed(sizes.mos("M12", N)?, ["D", "D", "VREF", "VSS"]);
    let m14 = placed(sizes.mos("M14", N)?, ["VB", "VB", "VSS", "VSS"]);
    let units = |mos: &Mos| (mos.fingers.get(), mos.multiplier.get(), mos.series.get());
    let (fingers, copies, _) = units(&m13.mos);
    if fingers != 1 || copies != 1 || m13.mos.activ_length() > FOLD_LENGTH {
        return fail("vref_load draws M13 as one stack of single-finger units in one row");
    }
    if units(&m12.mos) != (1, 1, 1) || units(&m14.mos) != (1, 1, 2) {
        return fail("vref_load draws M12 as one unit and M14 as two units in series");
    }

    let mut cell = Cell::new("vref_load");
    let mark = Mark::at(&cell);
    let add = |cell: &mut Cell, device: &RowDevice| {
        for netlisted in device.mos.devices(&device.terminals) {
            cell.device(netlisted);
        }
    };

    // M13 in its own well
    add(&mut cell, &m13);
    let m13_strip = m13.mos.draw_strip(&mut cell, Point::default(), m13.mos.series.get());
    let iso = IsoWell::new("VB", "VDD").draw(&mut cell, mark)?;
    add(&mut cell, &m12);
    add(&mut cell, &m14);

    // M12 centred under M13, a unit of M14 on each side
    let top = (iso.nbulay.y0 - NBULAY_TO_NACTIV).min(iso.nwell.y0 - NWELL_TO_NACTIV);
    let centre = Nm(gate_centroid(&m13_strip).0.round() as i64);
    let (m12_length, m14_length) = (m12.mos.strip_length(1), m14.mos.strip_length(1));
    let m12_x = snap_down(centre - m12_length.half());
    let m12_strip = strip_under(&mut cell, &m12.mos, 1, m12_x, top);
    let left = strip_under(&mut cell, &m14.mos, 1, m12_x - DEVICE_GAP - m14_length, top);
    let right = strip_under(&mut cell, &m14.mos, 1, m12_x + m12_length + DEVICE_GAP, top);

    // diodes and M14's inner node
    join_diode(&mut cell, m12_strip.gate_strip, m12_strip.straps[1]);
    join_diode(&mut cell, left.gate_strip, left.straps[0]);
    let (from, to) = (left.straps[1], right.straps[0]);
    let track_top = from.y0 - M1_SPACE;
    let track = Rect::new(from.x0, track_top - RAIL_WIDTH, to.x1, track_top);
    cell.rect(METAL1.drawing, track);
    for strap in [from, to] {
        cell.rect(METAL1.drawing, Rect::new(strap.x0, track.y0, strap.x1, strap.y0));
    }

    // Metal2 over the rings
    let m13_gate = m13_strip.gate_strip.center();
    let m12_gate = Point::new(m13_gate.x, m12_strip.gate_strip.center().y);
    metal2_path(&mut cell, &[m13_gate, m12_gate]);
    let drain = m13_strip.straps[0].center();
    let source = m12_strip.straps[0].center();
    let vref = metal2_path(&mut cell, &[drain, Point::new(source.x, drain.y), source]);
    for unit in [&left, &right] {
        let gate = unit.gate_strip.center();
        let body = Point::new(gate.x, iso.body.bottom.center().y);
        metal2_path(&mut cell, &[gate, body]);
    }

    // substrate ring and VSS
    let ring = GuardRing::new(Tie::Substrate, "VSS");
    let hole = ring.hole(&cell.shapes[mark.shapes..]);
    let ring = ring.draw(&mut cell, hole);
    let source = m13_strip.straps.last().expect("a strap").center();
    metal2_path(&mut cell, &[source, Point::new(ring.right.center().x, source.y)]);
    let strap = right.straps[1];
    cell.rect(METAL1.drawing, Rect::new(strap.x0, ring.bottom.y1, strap.x1, strap.y0));

    // ports
    let ports = [
        ("D", PortUse::Signal, METAL1, m13_strip.gate_strip),
        ("VREF", PortUse::Signal, METAL2, vref[0]),
        ("VB", PortUse::Signal, METAL1, iso.body.top),
        ("VSS", PortUse::Ground, METAL1, ring.bottom),
        ("VDD", PortUse::Power, METAL1, iso.well.top),
    ];
    for (name, usage, metal, rect) in ports {
        cell.port(name, usage);
        cell.label(name, metal, rect);
    }

    // M12 to M13 gate centroids
    let (x13, y13) = gate_centroid(&m13_strip);
    let (x12, y12) = gate_centroid(&m12_strip);
    let (dx, dy) = ((x12 - x13) / 1000.0, (y12 - y13) / 1000.0);
    cell.notes.push(format!(
        "vref_load: M12 gate centroid from M13's x {dx:.3} um, y {dy:.3} um, distance {:.3} um",
        dx.hypot(dy)
    ));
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

/// The device `name` of `NETLIST` with its nets and sizes.
fn netlisted(sizes: &Sizes, name: &str) -> Result<RowDevice> {
    let Some((_, kind, nets)) = NETLIST.iter().find(|(known, _, _)| *known == name) else {
        return fail(format!("{name} is not a device of the reference"));
    };
    Ok(placed(sizes.mos(name, *kind)?, *nets))
}

/// Start-up devices in a row of their own ring, with a port on each net
/// that they reach.
fn start_row(sizes: &Sizes, name: &str, devices: &[&str], tie: Tie, ring: &str) -> Result<Cell> {
    let devices = devices.iter().map(|device| netlisted(sizes, device)).collect::<Result<Vec<_>>>()?;
    let mut nets: Vec<String> = Vec::new();
    for device in &devices {
        let terminals = &device.terminals;
        for net in [&terminals.drain, &terminals.gate, &terminals.source] {
            if !nets.contains(net) && net != ring {
                nets.push(net.clone());
            }
        }
    }
    nets.push(ring.to_string());
    let usage = |net: &str| match net {
        "VDD" => PortUse::Power,
        "VSS" => PortUse::Ground,
        _ => PortUse::Signal,
    };
    let ports: Vec<(&str, PortUse)> = nets.iter().map(|net| (net.as_str(), usage(net))).collect();
    let row = Row { devices, ring: GuardRing::new(tie, ring) };
    let mut cell = Cell::new(name);
    row.draw(&mut cell, &ports)?;
    Ok(finish(cell))
}

/// A placed group cell: where it lies in the reference.
struct Placed {
    cell: Cell,
    origin: Point,
    size: Point,
}

impl Placed {
    fn new(cell: Cell) -> Placed {
        let bbox = refcells_cell::bounding_box(cell.shapes.iter().map(|s| &s.rect)).expect("drawn cell");
        Placed { cell, origin: Point::default(), size: Point::new(bbox.x1, bbox.y1) }
    }

    fn at(mut self, x: Nm, y: Nm) -> Placed {
        self.origin = Point::new(x, y);
        self
    }

    fn right(&self) -> Nm {
        self.origin.x + self.size.x
    }

    fn top(&self) -> Nm {
        self.origin.y + self.size.y
    }

    /// The centre of the port `net`'s label, in the reference.
    fn port(&self, net: &str) -> Result<Point> {
        let Some(label) = self.cell.labels.iter().find(|l| l.net == net) else {
            return fail(format!("{} has no port {net}", self.cell.name));
        };
        let at = label.rect.center();
        Ok(Point::new(self.origin.x + at.x, self.origin.y + at.y))
    }
}

// Space between neighbouring rings, and the channels between the rows,
// from the tracks that the routing takes.
const CELL_GAP: Nm = Nm(1000);
const BOTTOM_CHANNEL: Nm = Nm(2400);
const LOWER_CHANNEL: Nm = Nm(5400);
const UPPER_CHANNEL: Nm = Nm(3000);

// Via stacks from a supply trunk up to its strap
const STRAP_VIA_PITCH: Nm = Nm(20_000);

// Routing order: first the nets whose pins in the PMOS array are short
// tracks, each with one column to leave by, then the rest.
const ROUTE_ORDER: [&str; 15] =
    ["D", "VB", "G2", "VC", "G7", "GS1", "G3", "G6", "VSS", "VDD", "VREF", "D1", "D8", "VO", "GS3"];

/// Nets of the reference that the benches' nodesets and probes reach.
const NAMED_NETS: [&str; 5] = ["G7", "G2", "VO", "D", "VB"];

/// The reference: the five group cells and the start-up rows placed as
/// instances and joined in Metal3 and Metal4. The PMOS array sits at the
/// lower left with the load, the start-up rows and the NMOS mirror beside
/// it, over a channel for the nets that leave the array downwards; the loop
/// pair and the cascodes lie above, each over a channel. The
/// NMOS mirror sits under the right end of the loop pair, where M9 is, to
/// keep VO short.
pub fn reference(sizes: &Sizes) -> Result<Vec<Cell>> {
    use Tie::{Substrate, Well};
    let start_p = start_row(sizes, "vref_start_p", &["MS2"], Well, "VDD")?;
    let start_n = start_row(sizes, "vref_start_n", &["MS1", "MS5"], Substrate, "VSS")?;
    let start_hv = start_row(sizes, "vref_start_hv", &["MS3"], Substrate, "VSS")?;

    // lower row
    let base = BOTTOM_CHANNEL;
    let bank = Placed::new(pmirror(sizes)?).at(Nm::ZERO, base);
    let start_p = Placed::new(start_p).at(bank.right() + CELL_GAP, base);
    let start_n = Placed::new(start_n).at(start_p.right() + CELL_GAP, base);
    let start_hv = Placed::new(start_hv).at(start_n.right() + CELL_GAP, base);
    let starts = start_p.top().max(start_n.top()).max(start_hv.top());
    let load = Placed::new(load(sizes)?).at(bank.right() + CELL_GAP, starts + CELL_GAP);

    // loop pair over the lower channel, the NMOS mirror under its right end
    let looped = Placed::new(loop_pair(sizes)?);
    let mirror = Placed::new(nmirror(sizes)?);
    let lower = bank.top().max(load.top() + CELL_GAP + mirror.size.y);
    let looped = looped.at(Nm::ZERO, lower + LOWER_CHANNEL);
    let (x, y) = (looped.right() - mirror.size.x, lower - mirror.size.y);
    let mirror = mirror.at(x, y);
    let vo = looped.port("VO")?;
    let reach = mirror.cell.labels.iter().find(|l| l.net == "VO").map(|l| l.rect.translated(mirror.origin));
    if !reach.is_some_and(|rect| rect.x0 <= vo.x && vo.x <= rect.x1) {
        return fail("the NMOS mirror's VO line does not reach under M9's drain");
    }

    // cascodes over the upper channel
    let cascodes = Placed::new(cascode(sizes)?).at(Nm::ZERO, looped.top() + UPPER_CHANNEL);

    let channels = [(Nm::ZERO, base), (lower, looped.origin.y), (looped.top(), cascodes.origin.y)];
    let groups = [bank, start_p, start_n, start_hv, load, mirror, looped, cascodes];
    let mut router = Router::new(&channels, Nm::ZERO);
    let mut cell = Cell::new("vref");
    for group in &groups {
        let name = format!("X{}", group.cell.name.trim_start_matches("vref_").to_uppercase());
        let nets: Vec<String> = group.cell.ports.iter().map(|p| p.name.clone()).collect();
        router.add_instance(&name, &group.cell, group.origin, &nets)?;
        cell.instance(Instance {
            name,
            cell: group.cell.name.clone(),
            connections: nets,
            multiplier: refcells_units::Multiplier::ONE,
            origin: group.origin,
            pitch: Point::default(),
        });
    }

    // wiring, ports lifted to Metal5 and the named nets on their trunks
    cell.port("VDD", PortUse::Power);
    cell.port("VSS", PortUse::Ground);
    cell.directed_port("VREF", PortUse::Analog, Direction::Output);
    let nets = router.nets();
    if let Some(net) = nets.keys().find(|net| nets[*net] > 1 && !ROUTE_ORDER.contains(&net.as_str())) {
        return fail(format!("net {net} joins cells but has no place in the routing order"));
    }
    let mut routed = Vec::new();
    for net in ROUTE_ORDER {
        let port = cell.ports.iter().any(|p| p.name == net);
        if let Some(wiring) = router.route(net, port)? {
            routed.push(wiring);
        }
    }

    // supply straps across the whole width over their trunks, VREF's pin at the edge
    let outlines: Vec<Rect> = groups.iter().map(|g| Rect::new(g.origin.x, g.origin.y, g.right(), g.top())).collect();
    let outline = refcells_cell::bounding_box(&outlines).expect("placed cells");
    let mut tracks = Vec::new();
    for port in &cell.ports {
        let Some(wiring) = routed.iter().find(|w| w.net == port.name) else {
            return fail(format!("port {} was not routed", port.name));
        };
        tracks.push((wiring.trunk.center().y, wiring));
    }
    tracks.sort_by_key(|(y, _)| *y);
    if let Some(pair) = tracks.windows(2).find(|pair| pair[1].0 - pair[0].0 < PORT_WIDTH + PORT_SPACE) {
        return fail(format!("the trunks of {} and {} lie too close for their Metal5 ports", pair[0].1.net, pair[1].1.net));
    }
    let half = PORT_WIDTH.half();
    for &(y, wiring) in &tracks {
        let Some(at) = wiring.port else {
            return fail(format!("port {} has no via stack at the edge", wiring.net));
        };
        if wiring.net == "VREF" {
            cell.label(&wiring.net, METAL5, Rect::new(at.x - half, y - half, at.x + half, y + half));
            continue;
        }
        cell.label(&wiring.net, METAL5, Rect::new(outline.x0, y - half, outline.x1, y + half));
        let mut x = at.x + STRAP_VIA_PITCH;
        while x < wiring.trunk.x1 {
            let found = (0..STRAP_VIA_PITCH.0 / GRID.0).map(|k| x + GRID * k).find(|&x| router.lift(wiring, x));
            x = found.unwrap_or(x) + STRAP_VIA_PITCH;
        }
    }
    router.draw(&mut cell);
    for wiring in &routed {
        if NAMED_NETS.contains(&wiring.net.as_str()) {
            cell.name_net(&wiring.net, METAL3, wiring.trunk);
        }
        cell.notes.push(format!("vref: {} wired over {:.1} um in Metal3 and Metal4", wiring.net, wiring.length.um()));
    }
    for net in NAMED_NETS {
        if !routed.iter().any(|wiring| wiring.net == net) {
            return fail(format!("net {net} is to be named in the reference but joins no cells"));
        }
    }

    // lower left corner at the origin
    let bbox = refcells_cell::bounding_box(outlines.iter().chain(cell.shapes.iter().map(|s| &s.rect)));
    let bbox = bbox.expect("placed cells");
    cell.translate(Point::new(-bbox.x0, -bbox.y0));

    let mut cells: Vec<Cell> = groups.into_iter().map(|group| group.cell).collect();
    cells.push(cell);
    Ok(cells)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use refcells_cell::Layer;
    use refcells_sg13g2::layers::{ACTIV, CONT, GATPOLY, METAL1, METAL2, NBULAY, NWELL, THICKGATEOX, VIA1};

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
        let load = load(&sizes).unwrap();
        let m13: Vec<&str> = load.devices.iter().map(|d| d.name.as_str()).filter(|n| n.starts_with("M13")).collect();
        assert_eq!(m13, (1..=9).map(|k| format!("M13_{k}")).collect::<Vec<_>>());
        let oxide: Vec<Rect> = load.shapes.iter().filter(|s| s.layer == THICKGATEOX).map(|s| s.rect).collect();
        let thick = |gate: &Rect| oxide.iter().any(|o| o.contains(gate));
        let fingers = load.shapes.iter().filter(|s| s.layer == GATPOLY && s.rect.height().0 > 1000 && thick(&s.rect));
        assert_eq!(fingers.count(), 9);
        let m13_activ = load.shapes.iter().filter(|s| s.layer == ACTIV && thick(&s.rect)).count();
        assert_eq!(m13_activ, 1);
        let looped = loop_pair(&sizes).unwrap();
        let m9: Vec<&str> = looped.devices.iter().map(|d| d.name.as_str()).filter(|n| n.starts_with("M9")).collect();
        assert_eq!(m9, ["M9_1", "M9_2", "M9_3"]);
        let bank = pmirror(&sizes).unwrap();
        let dummies = bank.devices.iter().filter(|d| d.name.starts_with('D')).count();
        assert_eq!((bank.devices.len() - dummies, dummies), (16, 20));
    }

    #[test]
    fn load_keeps_its_ports_apart() {
        let cell = load(&sizes()).unwrap();
        let names: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["D", "VREF", "VB", "VSS", "VDD"]);
        for (index, a) in names.iter().enumerate() {
            for b in &names[index + 1..] {
                assert!(apart(&cell, a, b, false), "{a} and {b} are joined");
            }
        }
        for (a, b) in [("VB", "VSS"), ("VB", "VDD"), ("VSS", "VDD"), ("D", "VB")] {
            assert!(apart(&cell, a, b, true), "{a} and {b} share diffusion");
        }

        // a Metal2 bridge from the VB riser of M14 to the VREF line must be seen
        let (pieces, _) = metal_nets(&cell);
        let vref = cell.labels.iter().find(|l| l.net == "VREF").unwrap().rect;
        let riser = pieces
            .iter()
            .filter(|(layer, rect)| *layer == METAL2.drawing && rect.height() > rect.width() && rect.x1 < vref.x1)
            .map(|(_, rect)| *rect)
            .min_by_key(|rect| rect.x0)
            .unwrap();
        let mut shorted = cell.clone();
        shorted.rect(METAL2.drawing, Rect::new(riser.x0, riser.y1 - refcells_units::Nm(10), riser.x1, vref.y1));
        assert!(!apart(&shorted, "VB", "VREF", false));
    }

    #[test]
    fn load_holds_m13_alone_in_its_well() {
        let cell = load(&sizes()).unwrap();
        let nbulay: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == NBULAY).map(|s| s.rect).collect();
        assert_eq!(nbulay.len(), 1);
        let nwell = cell.shapes.iter().filter(|s| s.layer == NWELL).map(|s| &s.rect);
        let nwell = refcells_cell::bounding_box(nwell).unwrap();
        let poly: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == GATPOLY).map(|s| s.rect).collect();
        let hole = nwell.grown(-NWELL_RING_WIDTH);
        let gap = |a: &Rect, b: &Rect| (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
        for activ in cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect) {
            let gated = poly.iter().any(|p| gap(p, &activ) < refcells_units::Nm::ZERO);
            if hole.contains(&activ) {
                assert!(nbulay[0].grown(-NBULAY_AROUND_ISO).contains(&activ), "{activ:?}");
            } else if !nwell.contains(&activ) {
                // NBL.e from M12 and M14, NBL.f from the substrate ring
                let space = if gated { NBULAY_TO_NACTIV } else { NBULAY_TO_PACTIV };
                assert!(gap(&nbulay[0], &activ) >= space, "{activ:?}");
            }
        }
        let m12 = cell.devices.iter().find(|d| d.name == "M12").unwrap();
        assert_eq!(m12.terminals, ["D", "D", "VREF", "VSS"].map(String::from));
        assert!(cell.devices.iter().filter(|d| d.name.starts_with("M13")).all(|d| d.terminals[3] == "VB"));
    }

    #[test]
    fn load_prints_the_m12_m13_distance() {
        // M13 is 1 um wide, so its gates' centre is 0.5 um over its Activ's
        // lower edge. Down from there: ThickGateOx 0.34 past the channel
        // (TGO.c) and 0.27 to the body ring (TGO.b), the ring's 0.30, nBuLay
        // 1.24 past it (nmosi.b), M12's Activ 1.00 below that (NBL.e), and
        // half of M12's 0.4 um. M12 is centred, so x is 0.
        // 0.5 + 0.34 + 0.27 + 0.30 + 1.24 + 1.00 + 0.20 = 3.85 um
        let cell = load(&sizes()).unwrap();
        assert_eq!(cell.notes, ["vref_load: M12 gate centroid from M13's x 0.000 um, y -3.850 um, distance 3.850 um"]);
    }

    /// Every device below `name`, with its nets as the level above names
    /// them, leaving out dummies, whose terminals are all on one net.
    fn flat_devices(cells: &[Cell], name: &str, nets: &dyn Fn(&str) -> String, out: &mut Vec<(String, String, Vec<String>, Nm, Nm)>) {
        let cell = cells.iter().find(|c| c.name == name).expect("cell");
        for device in &cell.devices {
            let terminals: Vec<String> = device.terminals.iter().map(|net| nets(net)).collect();
            if terminals.iter().all(|net| *net == terminals[0]) {
                continue;
            }
            out.push((device.name.clone(), device.model.clone(), terminals, device.total_width(), device.length.nm()));
        }
        for instance in &cell.instances {
            let sub = cells.iter().find(|c| c.name == instance.cell).expect("subcell");
            let map = |net: &str| match sub.ports.iter().position(|p| p.name == net) {
                Some(index) => nets(&instance.connections[index]),
                None => net.to_string(),
            };
            flat_devices(cells, &instance.cell, &map, out);
        }
    }

    #[test]
    fn reference_holds_every_device_of_the_netlist() {
        let sizes = sizes();
        let cells = reference(&sizes).unwrap();
        assert_eq!(cells.last().unwrap().name, "vref");
        let mut drawn = Vec::new();
        flat_devices(&cells, "vref", &|net: &str| net.to_string(), &mut drawn);
        let mut netlisted = Vec::new();
        for (name, kind, nets) in NETLIST {
            for device in sizes.schematic(name, kind, nets).unwrap() {
                let terminals = device.terminals.to_vec();
                netlisted.push((device.name.clone(), device.model.clone(), terminals, device.total_width(), device.length.nm()));
            }
        }
        drawn.sort();
        netlisted.sort();
        assert_eq!(drawn.len(), netlisted.len());
        for (drawn, netlisted) in drawn.iter().zip(&netlisted) {
            assert_eq!(drawn, netlisted);
        }
    }

    #[test]
    fn reference_draws_its_ports_on_metal5_and_names_the_nodeset_nets() {
        let cells = reference(&sizes()).unwrap();
        let top = cells.last().unwrap();
        let ports: Vec<&str> = top.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["VDD", "VSS", "VREF"]);
        let width = refcells_cell::bounding_box(top.shapes.iter().map(|s| &s.rect)).unwrap().width();
        for label in &top.labels {
            assert_eq!((label.metal, label.rect.x0, label.rect.height()), (METAL5, Nm::ZERO, PORT_WIDTH), "{}", label.net);
            let expected = if label.net == "VREF" { PORT_WIDTH } else { width };
            assert_eq!(label.rect.width(), expected, "{}", label.net);
        }
        let vref = top.ports.iter().find(|p| p.name == "VREF").unwrap();
        assert_eq!((vref.usage, vref.direction), (PortUse::Analog, Direction::Output));
        let mut named: Vec<&str> = top.names.iter().map(|n| n.net.as_str()).collect();
        named.sort();
        assert_eq!(named, ["D", "G2", "G7", "VB", "VO"]);
        assert!(top.names.iter().all(|name| name.metal == METAL3));
    }

    #[test]
    fn mirror_sits_under_m9_to_keep_vo_short() {
        let cells = reference(&sizes()).unwrap();
        let note = cells.last().unwrap().notes.iter().find(|n| n.starts_with("vref: VO wired over")).expect("a VO note");
        let length: f64 = note.split_whitespace().nth(4).unwrap().parse().unwrap();
        assert!(length < 25.0, "{note}");
    }

    #[test]
    fn load_refuses_sizes_it_cannot_draw() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(crate::VREF_SIZES);
        let text = std::fs::read_to_string(path).unwrap();
        let start = text.find("[M12]").unwrap();
        let split = text[..start].to_string() + &text[start..].replacen("units     = 1", "units     = 2", 1);
        let error = load(&Sizes::parse(&split, "t").unwrap()).unwrap_err().to_string();
        assert!(error.contains("M12 as one unit"), "{error}");
    }
}
