// ============================================================================
// pair.rs: matched pair primitive, interdigitated or cross-coupled
// ============================================================================

use std::collections::BTreeMap;

use refcells_cell::{Cell, Device, Point, PortUse, Rect};
use refcells_units::{Multiplier, Nm};

use crate::layers::*;
use crate::mos::{column, link_on_metal2, merge_implants, metal2_line, snap_down, via_at, PlacedStack, PlacedStrip};
use crate::ring::{GuardRing, PlacedRing};
use crate::row::RowDevice;
use crate::rules::*;
use crate::{fail, label_ports, Result, Slot};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pattern {
    /// One row of A B B A repeated.
    Interdigitated,
    /// A B B A over B A A B, the second row mirrored.
    CrossCoupled,
}

/// Two devices of one size on one gate net, placed unit by unit in
/// `pattern` with a dummy at each end of every row. A stack's units follow
/// the pattern one at a time, or a whole copy at a time where the device has
/// parallel copies, and every inner node is contacted and strapped.
///
/// Nets of two or more straps are joined on Metal2 tracks outside the rows,
/// and a net in both rows by a Metal2 jog left of them. An optional stack on
/// the same gate is folded to the pair's height on its right.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub a: RowDevice,
    pub b: RowDevice,
    pub pattern: Pattern,
    pub beside: Option<RowDevice>,
    pub ring: GuardRing,
}

/// A device's centroid less the centre of both devices' units, in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Offset {
    pub device: String,
    pub x: f64,
    pub y: f64,
}

impl Offset {
    /// Each device's mean point less the mean of every point, from points in
    /// nanometres, one list for each name.
    pub(crate) fn from_points<'a>(names: impl IntoIterator<Item = &'a str>, points: &[Vec<(f64, f64)>]) -> Vec<Offset> {
        let mean = |points: &[(f64, f64)]| {
            let count = points.len() as f64;
            (points.iter().map(|p| p.0).sum::<f64>() / count, points.iter().map(|p| p.1).sum::<f64>() / count)
        };
        let all: Vec<(f64, f64)> = points.iter().flatten().copied().collect();
        let centre = mean(&all);
        names
            .into_iter()
            .zip(points)
            .map(|(name, points)| {
                let (x, y) = mean(points);
                Offset { device: name.to_string(), x: (x - centre.0) / 1000.0, y: (y - centre.1) / 1000.0 }
            })
            .collect()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct PlacedPair {
    pub ring: PlacedRing,
    pub offsets: Vec<Offset>,
}

/// One drawn strip: its row, its shapes, the net of each region and the
/// device of each gate. A dummy has no devices.
struct Drawn {
    row: usize,
    strip: PlacedStrip,
    nets: Vec<String>,
    devices: Vec<usize>,
}

impl Drawn {
    fn dummy(&self) -> bool {
        self.devices.is_empty()
    }
}

impl Pair {
    fn devices(&self) -> [&RowDevice; 2] {
        [&self.a, &self.b]
    }

    fn check(&self) -> Result<()> {
        let (a, b) = (&self.a.mos, &self.b.mos);
        let size = |m: &crate::Mos| (m.kind, m.width, m.length, m.fingers, m.series, m.multiplier);
        if size(a) != size(b) {
            return fail(format!("{} and {}: the devices of a pair have one kind, size and unit count", a.name, b.name));
        }
        if a.name == b.name {
            return fail(format!("{}: the two devices of a pair need their own names", a.name));
        }
        if a.fingers.get() != 1 {
            return fail(format!("{}: a pair's units have one finger", a.name));
        }
        let gate = &self.a.terminals.gate;
        for device in self.devices().into_iter().chain(self.beside.as_ref()) {
            let name = &device.mos.name;
            if device.terminals.gate != *gate {
                return fail(format!(
                    "{name}: gate {} is not {gate}; a pair's devices and the stack beside them share one gate",
                    device.terminals.gate
                ));
            }
            if device.terminals.bulk != self.ring.net {
                return fail(format!("{name}: bulk {} is not the ring's net {}", device.terminals.bulk, self.ring.net));
            }
        }
        if let Some(beside) = &self.beside {
            let mos = &beside.mos;
            if mos.kind != a.kind || mos.multiplier.get() != 1 {
                return fail(format!("{}: the stack beside a pair is one copy of the pair's kind", mos.name));
            }
            let used = self.devices().map(|d| [d.terminals.drain.clone(), d.terminals.source.clone()]);
            for net in [&beside.terminals.drain, &beside.terminals.source] {
                if *net != *gate && *net != self.ring.net && used.iter().flatten().any(|n| n == net) {
                    return fail(format!("{}: net {net} is also the pair's and is not joined to it", mos.name));
                }
            }
        }
        Ok(())
    }

    /// Units in each letter of the pattern: a whole copy of the stack where
    /// the device has parallel copies, one unit otherwise.
    fn letter_size(&self) -> usize {
        let mos = &self.a.mos;
        if mos.multiplier.get() > 1 {
            mos.series.get() as usize
        } else {
            1
        }
    }

    /// Device of each letter in each row.
    fn letters(&self) -> Vec<Vec<usize>> {
        let mos = &self.a.mos;
        let count = (mos.series.get() * mos.multiplier.get()) as usize / self.letter_size();
        let abba = |index: usize| usize::from(index % 4 == 1 || index % 4 == 2);
        match self.pattern {
            Pattern::Interdigitated => vec![(0..count * 2).map(abba).collect()],
            Pattern::CrossCoupled => {
                vec![(0..count).map(abba).collect(), (0..count).map(|index| 1 - abba(index)).collect()]
            }
        }
    }

    /// Every unit with its nets. Each device's chain runs from its drain
    /// through the first row right to left and the second left to right, so
    /// that a chain crossing between the rows does so on the left.
    fn slots(&self) -> Vec<Vec<Slot>> {
        let size = self.letter_size();
        let letters = self.letters();
        let mut rows: Vec<Vec<Option<Slot>>> = letters.iter().map(|row| vec![None; row.len() * size]).collect();
        for (device, placed) in self.devices().into_iter().enumerate() {
            let nodes = placed.mos.nodes(&placed.terminals.drain, &placed.terminals.source);
            let series = placed.mos.series.get() as usize;
            let mut order = Vec::new();
            for (row, pattern) in letters.iter().enumerate() {
                let slots = 0..pattern.len() * size;
                let mut here: Vec<usize> = slots.filter(|slot| pattern[slot / size] == device).collect();
                if row == 0 {
                    here.reverse();
                }
                order.extend(here.into_iter().map(|slot| (row, slot)));
            }
            for (index, (row, slot)) in order.into_iter().enumerate() {
                let step = index % series + 1;
                let (drain, source) = (nodes[step - 1].clone(), nodes[step].clone());
                let (left, right) = if row == 0 { (source, drain) } else { (drain, source) };
                rows[row][slot] = Some(Slot { device, left, right });
            }
        }
        rows.into_iter().map(|row| row.into_iter().map(|slot| slot.expect("every slot is filled")).collect()).collect()
    }

    /// Units drawn on one diffusion: a whole copy of a stack, or neighbours
    /// of one chain. Both rows come out with the same run lengths.
    fn runs(&self, row: &[Slot]) -> Vec<Vec<Slot>> {
        let size = self.letter_size();
        let mut runs: Vec<Vec<Slot>> = Vec::new();
        for (index, slot) in row.iter().enumerate() {
            let joined = match runs.last().and_then(|run| run.last()) {
                Some(_) if size > 1 => index % size != 0,
                Some(last) => last.device == slot.device && last.right == slot.left,
                None => false,
            };
            match runs.last_mut() {
                Some(run) if joined => run.push(slot.clone()),
                _ => runs.push(vec![slot.clone()]),
            }
        }
        runs
    }

    /// Draws the pair, the stack beside it and the ring into `cell`, adds
    /// the devices and the dummies, and labels each of `ports` on a piece of
    /// its net.
    pub fn draw(&self, cell: &mut Cell, ports: &[(&str, PortUse)]) -> Result<PlacedPair> {
        self.check()?;
        let first_shape = cell.shapes.len();
        let unit = &self.a.mos;
        let gate = &self.a.terminals.gate;
        let ring_net = &self.ring.net;
        for device in self.devices().into_iter().chain(self.beside.as_ref()) {
            for netlisted in device.mos.devices(&device.terminals) {
                cell.device(netlisted);
            }
        }

        // rows, the second mirrored so that the gate strips face each other
        let (low, high) = unit.strip_height();
        let axis = high + M1_SPACE.half();
        let mut drawn: Vec<Drawn> = Vec::new();
        for (row, slots) in self.slots().iter().enumerate() {
            let mut scratch = Cell::new("row");
            let mut x = Nm::ZERO;
            let mut place = |scratch: &mut Cell, gates: u32| {
                let strip = unit.draw_strip(scratch, Point::new(x, Nm::ZERO), gates);
                x = x + unit.strip_length(gates) + DIFFUSION_BREAK;
                strip
            };
            let dummy = |strip| Drawn { row, strip, nets: vec![ring_net.clone(); 2], devices: Vec::new() };
            let mut strips = vec![dummy(place(&mut scratch, 1))];
            for run in self.runs(slots) {
                let strip = place(&mut scratch, run.len() as u32);
                let mut nets = vec![run[0].left.clone()];
                nets.extend(run.iter().map(|slot| slot.right.clone()));
                strips.push(Drawn { row, strip, nets, devices: run.iter().map(|slot| slot.device).collect() });
            }
            strips.push(dummy(place(&mut scratch, 1)));

            let flip = |rect: Rect| match row {
                0 => rect,
                _ => Rect::new(rect.x0, axis * 2 - rect.y1, rect.x1, axis * 2 - rect.y0),
            };
            for shape in scratch.shapes {
                cell.rect(shape.layer, flip(shape.rect));
            }
            for placed in &mut strips {
                placed.strip = placed.strip.mapped(flip);
            }
            drawn.extend(strips);
        }

        // one gate rail over both rows, diodes joined into it
        let devices: Vec<&Drawn> = drawn.iter().filter(|d| !d.dummy()).collect();
        let mut rail = devices.iter().map(|d| d.strip.gate_strip).reduce(|a, b| a.union(&b)).expect("a strip");
        let mut diodes = Vec::new();
        for placed in &devices {
            for (strap, net) in placed.strip.straps.iter().zip(&placed.nets) {
                if net == gate {
                    rail = rail.union(&Rect::new(strap.x0, rail.y0, strap.x1, rail.y1));
                    diodes.push(*strap);
                }
            }
        }
        cell.rect(METAL1.drawing, rail);
        for strap in diodes {
            cell.rect(METAL1.drawing, column(&strap, &rail));
        }

        // dummies: both straps up into the gate strip, all on the ring's net
        let mut outward: Vec<(usize, Rect)> = Vec::new();
        let mut straps_of: BTreeMap<&String, Vec<(usize, Rect)>> = BTreeMap::new();
        for placed in &drawn {
            let straps = &placed.strip.straps;
            if placed.dummy() {
                let bar = placed.strip.gate_strip;
                cell.rect(METAL1.drawing, Rect::new(straps[0].x0, bar.y0, straps[1].x1, bar.y1));
                for strap in straps {
                    cell.rect(METAL1.drawing, column(strap, &bar));
                    outward.push((placed.row, *strap));
                }
                continue;
            }
            for (strap, net) in straps.iter().zip(&placed.nets) {
                if net == ring_net {
                    outward.push((placed.row, *strap));
                } else if net != gate {
                    straps_of.entry(net).or_default().push((placed.row, *strap));
                }
            }
        }
        let taken = cell.devices.iter().filter(|d| d.name.starts_with('D')).count();
        let dummy_count = drawn.iter().filter(|d| d.dummy()).count();
        for index in 0..dummy_count {
            cell.device(Device {
                name: format!("D{}", taken + index + 1),
                terminals: [ring_net.clone(), ring_net.clone(), ring_net.clone(), ring_net.clone()],
                multiplier: Multiplier::ONE,
                ..unit.devices(&self.a.terminals).remove(0)
            });
        }

        // Metal2 tracks: a row's own nets packed nearest to it, then every
        // net of both rows on a level of its own, the innermost jog first
        let pitch = M2_WIDTH + M2_SPACE;
        let first_y = low - V1_ENDCAP - VIA1_SIZE.half();
        let track_y = |row: usize, level: usize| {
            let y = first_y - pitch * level as i64;
            if row == 0 {
                y
            } else {
                axis * 2 - y
            }
        };
        let reach = VIA1_SIZE.half() + M2_ENDCAP;
        let mut levels: [Vec<Nm>; 2] = [Vec::new(), Vec::new()];
        let mut local: Vec<(Nm, &String, usize)> = Vec::new();
        let mut cross: Vec<&String> = Vec::new();
        for (net, straps) in &straps_of {
            if straps.len() < 2 {
                continue;
            }
            let rows: Vec<usize> = straps.iter().map(|(row, _)| *row).collect();
            if rows.iter().all(|row| *row == rows[0]) {
                let start = straps.iter().map(|(_, s)| s.center().x).min().expect("strap") - reach;
                local.push((start, net, rows[0]));
            } else {
                cross.push(net);
            }
        }
        local.sort();
        let mut level_of: BTreeMap<&String, usize> = BTreeMap::new();
        for (start, net, row) in local {
            let end = straps_of[net].iter().map(|(_, s)| s.center().x).max().expect("strap") + reach;
            let free = levels[row].iter().position(|last| *last + M2_SPACE <= start);
            let level = free.unwrap_or(levels[row].len());
            if level == levels[row].len() {
                levels[row].push(end);
            } else {
                levels[row][level] = end;
            }
            level_of.insert(net, level);
        }
        let base = levels[0].len().max(levels[1].len());
        let left = drawn.iter().map(|d| d.strip.activ.x0).min().expect("a strip");

        let mut tracks: BTreeMap<String, Rect> = BTreeMap::new();
        let mut draw_track = |cell: &mut Cell, net: &String, row: usize, level: usize, jog: Option<Nm>| {
            let y = track_y(row, level);
            let straps: Vec<Rect> =
                straps_of[net].iter().filter(|(r, _)| *r == row).map(|(_, strap)| *strap).collect();
            for strap in &straps {
                let via = via_at(strap.center().x, y);
                cell.rect(METAL1.drawing, column(strap, &via.grown(V1_ENDCAP)));
            }
            let (vias, mut line) = metal2_line(&straps, y);
            for via in vias {
                cell.rect(VIA1, via);
            }
            if let Some(x) = jog {
                line = line.union(&Rect::new(x - M2_WIDTH.half(), line.y0, x, line.y1));
            }
            cell.rect(METAL2.drawing, line);
            tracks.entry(net.clone()).or_insert(line);
        };
        for (net, level) in &level_of {
            let row = straps_of[*net][0].0;
            draw_track(cell, net, row, *level, None);
        }
        for (index, net) in cross.iter().enumerate() {
            let level = base + index;
            let x = left - M2_SPACE - M2_WIDTH.half() - pitch * index as i64;
            for row in 0..2 {
                draw_track(cell, net, row, level, Some(x));
            }
            let (bottom, top) = (track_y(0, level), track_y(1, level));
            let half = M2_WIDTH.half();
            let jog = Rect::new(x - half, bottom - half, x + half, top + half);
            cell.rect(METAL2.drawing, jog);
        }

        // the stack beside, folded to the pair's height, its gate on a Metal2 jumper
        let mut beside_drain = None;
        let mut beside_source = None;
        if let Some(beside) = &self.beside {
            let drawn_box = refcells_cell::bounding_box(
                cell.shapes[first_shape..]
                    .iter()
                    .filter(|s| [ACTIV, GATPOLY, METAL1.drawing, METAL2.drawing].contains(&s.layer))
                    .map(|s| &s.rect),
            )
            .expect("the pair is drawn");
            let mos = &beside.mos;
            let (bottom, top) = mos.strip_height();
            let row_pitch = top - bottom + M1_SPACE;
            let rows = ((drawn_box.height() + M1_SPACE).0 / row_pitch.0).max(1) as u32;
            let limit = mos.strip_length(mos.series.get().div_ceil(rows)).min(FOLD_LENGTH);
            let mut scratch = Cell::new("beside");
            let stack = mos.draw_stack(&mut scratch, Point::default(), limit);
            let y = snap_down(rail.center().y);
            let left = drawn_box.x1 + DEVICE_GAP + M1_SPACE + RAIL_WIDTH;
            let at = Point::new(left, y - snap_down(stack.gate.center().y));
            for shape in scratch.shapes {
                cell.rect(shape.layer, shape.rect.translated(at));
            }
            let stack: PlacedStack = stack.translated(at);

            link_on_metal2(cell, Point::new(rail.x1 - reach, y), Point::new(stack.gate.x0 + reach, y));

            if beside.terminals.drain == *gate {
                let bar = stack.rows[0].gate_strip;
                let strap = stack.drain;
                cell.rect(METAL1.drawing, Rect::new(strap.x0, strap.y1, strap.x1, bar.y0));
                cell.rect(METAL1.drawing, bar.union(&Rect::new(strap.x0, bar.y0, strap.x1, bar.y1)));
            } else {
                beside_drain = Some((&beside.terminals.drain, stack.drain));
            }
            beside_source = Some((&beside.terminals.source, stack.source));
        }
        merge_implants(cell, first_shape);

        // the ring, with every ring-net strap dropped to its near side
        let ring = self.ring.draw(cell, self.ring.hole(&cell.shapes[first_shape..]));
        for (row, strap) in outward {
            let side = if row == 0 { ring.bottom } else { ring.top };
            cell.rect(METAL1.drawing, column(&strap, &side));
        }
        let mut source_strap = None;
        if let Some((net, strap)) = beside_source {
            if net == ring_net {
                let top = Point::new(strap.center().x, ring.top.center().y);
                link_on_metal2(cell, strap.center(), top);
            } else {
                source_strap = Some((net, strap));
            }
        }

        // ports
        let beside = [beside_drain, source_strap];
        label_ports(cell, ports, "pair", |net| {
            let net = net.to_string();
            let single = straps_of.get(&net).filter(|straps| straps.len() == 1).map(|straps| straps[0].1);
            let beside = beside.iter().flatten().find(|(name, _)| **name == net).map(|(_, strap)| *strap);
            if net == *ring_net {
                Some((METAL1, ring.bottom))
            } else if net == *gate {
                Some((METAL1, rail))
            } else if let Some(track) = tracks.get(&net) {
                Some((METAL2, *track))
            } else {
                single.or(beside).map(|strap| (METAL1, strap))
            }
        })?;

        Ok(PlacedPair { ring, offsets: self.offsets(&drawn) })
    }

    /// Each device's centroid of gate centres less that of both devices.
    fn offsets(&self, drawn: &[Drawn]) -> Vec<Offset> {
        let mut points: [Vec<(f64, f64)>; 2] = [Vec::new(), Vec::new()];
        for placed in drawn {
            let straps = &placed.strip.straps;
            let activ = placed.strip.activ;
            let y = (activ.y0.0 + activ.y1.0) as f64 / 2.0;
            for (index, device) in placed.devices.iter().enumerate() {
                let x = (straps[index].center().x.0 + straps[index + 1].center().x.0) as f64 / 2.0;
                points[*device].push((x, y));
            }
        }
        Offset::from_points(self.devices().map(|device| device.mos.name.as_str()), &points)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mos::{DeviceKind, Mos, Terminals};
    use crate::ring::Tie;
    use refcells_units::{Fingers, Length, Oxide, Series, Width};

    fn device(name: &str, width: f64, series: u32, copies: u32, d: &str, s: &str) -> RowDevice {
        let mos = Mos::new(
            name,
            DeviceKind::LvNmos,
            Width::from_um(width, Oxide::Thin).unwrap(),
            Length::from_um(10.0, Oxide::Thin).unwrap(),
            Fingers::new(1).unwrap(),
            Multiplier::new(copies).unwrap(),
        )
        .unwrap()
        .stacked(Series::new(series).unwrap())
        .unwrap();
        let terminals = Terminals { drain: d.into(), gate: "G".into(), source: s.into(), bulk: "VSS".into() };
        RowDevice { mos, terminals }
    }

    /// M1 and M2 of the loop: 11 units of 0.15/10 each.
    fn odd(pattern: Pattern) -> Pair {
        Pair {
            a: device("MA", 0.15, 11, 1, "DA", "VSS"),
            b: device("MB", 0.15, 11, 1, "G", "VSS"),
            pattern,
            beside: None,
            ring: GuardRing::new(Tie::Substrate, "VSS"),
        }
    }

    /// The cascodes: four copies of two units of 0.4/10 each.
    fn copies(pattern: Pattern) -> Pair {
        Pair {
            a: device("MA", 0.4, 2, 4, "DA", "SA"),
            b: device("MB", 0.4, 2, 4, "DB", "SB"),
            pattern,
            beside: None,
            ring: GuardRing::new(Tie::Substrate, "VSS"),
        }
    }

    const PORTS: [(&str, PortUse); 3] = [("DA", PortUse::Signal), ("G", PortUse::Signal), ("VSS", PortUse::Ground)];

    fn draw(pair: &Pair, ports: &[(&str, PortUse)]) -> (Cell, PlacedPair) {
        let mut cell = Cell::new("pair");
        let placed = pair.draw(&mut cell, ports).unwrap();
        (cell, placed)
    }

    #[test]
    fn letters_follow_abba() {
        assert_eq!(odd(Pattern::Interdigitated).letters()[0][..8], [0, 1, 1, 0, 0, 1, 1, 0]);
        let rows = odd(Pattern::CrossCoupled).letters();
        assert_eq!(rows[0], [0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1]);
        assert_eq!(rows[1], [1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0]);
        assert_eq!(copies(Pattern::CrossCoupled).letters(), [[0, 1, 1, 0], [1, 0, 0, 1]]);
    }

    #[test]
    fn each_chain_runs_from_drain_to_source_through_both_rows() {
        let pair = odd(Pattern::CrossCoupled);
        let slots = pair.slots();
        for (device, drain) in [(0, "DA"), (1, "G")] {
            // every unit's pair of nets is one step of the chain, each step once
            let mut steps: Vec<(String, String)> = Vec::new();
            for (row, units) in slots.iter().enumerate() {
                for slot in units.iter().filter(|slot| slot.device == device) {
                    let (left, right) = (slot.left.clone(), slot.right.clone());
                    steps.push(if row == 0 { (right, left) } else { (left, right) });
                }
            }
            let name = ["MA", "MB"][device];
            let nodes = pair.devices()[device].mos.nodes(drain, "VSS");
            assert_eq!(nodes[1], format!("{name}_N1"));
            for step in 1..nodes.len() {
                let expected = (nodes[step - 1].clone(), nodes[step].clone());
                assert_eq!(steps.iter().filter(|s| **s == expected).count(), 1, "{name} step {step}");
            }
            assert_eq!(steps.len(), 11);
        }

        // both rows have the same runs, so both devices share one x centroid
        let lengths: Vec<Vec<usize>> = slots.iter().map(|row| pair.runs(row).iter().map(Vec::len).collect()).collect();
        assert_eq!(lengths[0], [1, 2, 2, 2, 2, 2]);
        assert_eq!(lengths[0], lengths[1]);
    }

    #[test]
    fn copies_of_a_stack_stay_whole() {
        let pair = copies(Pattern::CrossCoupled);
        for row in pair.slots() {
            let runs = pair.runs(&row);
            assert_eq!(runs.len(), 4);
            for run in runs {
                assert_eq!(run.len(), 2);
                assert_eq!(run[0].right, run[1].left);
                assert!(run[0].right.ends_with("_N1"), "{run:?}");
            }
        }
    }

    #[test]
    fn even_pairs_are_centred() {
        for pair in [copies(Pattern::CrossCoupled), copies(Pattern::Interdigitated)] {
            let (_, placed) = draw(&pair, &[("DA", PortUse::Signal)]);
            for offset in placed.offsets {
                assert!(offset.x.abs() < 1e-9 && offset.y.abs() < 1e-9, "{offset:?}");
            }
        }
        let mut two = odd(Pattern::Interdigitated);
        for device in [&mut two.a, &mut two.b] {
            device.mos.series = Series::new(2).unwrap();
        }
        let (_, placed) = draw(&two, &PORTS);
        assert!(placed.offsets.iter().all(|offset| offset.x.abs() < 1e-9), "{:?}", placed.offsets);
    }

    #[test]
    fn odd_pair_in_one_row_is_off_by_one_22nd_of_a_break_pitch() {
        // Gates alternate one pitch apart inside a run and one break pitch
        // apart across a break. With A at 0, 3, 4, ..., 19, 20 of 22 gates,
        // A's mean less the middle is -s/22 and B's is +s/22.
        let pair = odd(Pattern::Interdigitated);
        let unit = &pair.a.mos;
        let across = unit.strip_length(1) + DIFFUSION_BREAK;
        let hand = across.0 as f64 / 22.0 / 1000.0;
        let (_, placed) = draw(&pair, &PORTS);
        assert_eq!(placed.offsets[0].device, "MA");
        assert!((placed.offsets[0].x + hand).abs() < 1e-6, "{:?} against {hand}", placed.offsets);
        assert!((placed.offsets[1].x - hand).abs() < 1e-6, "{:?} against {hand}", placed.offsets);
        assert!(placed.offsets.iter().all(|offset| offset.y.abs() < 1e-9));
    }

    #[test]
    fn odd_pair_in_two_rows_is_off_by_one_22nd_of_the_row_pitch() {
        // A has 5 units in the lower row and 6 in the upper, so its mean
        // sits 6/11 - 1/2 = 1/22 of the row pitch above the middle. The rows
        // mirror about a line 0.11 um over the gate strip.
        let pair = odd(Pattern::CrossCoupled);
        let unit = &pair.a.mos;
        let axis = unit.strip_height().1 + M1_SPACE.half();
        let centre = unit.width.nm().half();
        let hand = ((axis - centre) * 2).0 as f64 / 22.0 / 1000.0;
        let (_, placed) = draw(&pair, &PORTS);
        assert!((placed.offsets[0].y - hand).abs() < 1e-6, "{:?} against {hand}", placed.offsets);
        assert!((placed.offsets[1].y + hand).abs() < 1e-6, "{:?} against {hand}", placed.offsets);
        assert!(placed.offsets.iter().all(|offset| offset.x.abs() < 1e-9));
    }

    #[test]
    fn every_row_ends_in_dummies_on_the_ring() {
        let (cell, _) = draw(&odd(Pattern::CrossCoupled), &PORTS);
        let dummies: Vec<&Device> = cell.devices.iter().filter(|d| d.name.starts_with('D')).collect();
        assert_eq!(dummies.iter().map(|d| d.name.as_str()).collect::<Vec<_>>(), ["D1", "D2", "D3", "D4"]);
        assert!(dummies.iter().all(|d| d.terminals.iter().all(|net| net == "VSS")));
        let (cell, _) = draw(&copies(Pattern::Interdigitated), &[("DA", PortUse::Signal)]);
        assert_eq!(cell.devices.iter().filter(|d| d.name.starts_with('D')).count(), 2);
        assert_eq!(cell.devices.len(), 2 + 2 + 2);
    }

    #[test]
    fn beside_stack_is_folded_to_the_pair_height() {
        let mut pair = copies(Pattern::CrossCoupled);
        pair.beside = Some(device("MX", 0.4, 32, 1, "G", "VSS"));
        let (cell, _) = draw(&pair, &[("G", PortUse::Signal), ("VSS", PortUse::Ground)]);
        let gates = cell.shapes.iter().filter(|s| s.layer == GATPOLY && s.rect.height() > Nm(500)).count();
        assert_eq!(gates, 16 + 4 + 32);
        assert_eq!(cell.devices.iter().filter(|d| d.name.starts_with("MX_")).count(), 32);

        // six rows of 1.3 um fit beside the pair, so 6, 6, 5, 5, 5 and 5 units
        let activ: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
        let unit = &pair.a.mos;
        let rows: Vec<&Rect> =
            activ.iter().filter(|a| [unit.strip_length(5), unit.strip_length(6)].contains(&a.width())).collect();
        assert_eq!(rows.len(), 6);
        let metal2 = cell.shapes.iter().filter(|s| s.layer == METAL2.drawing).map(|s| &s.rect);
        let tracks = refcells_cell::bounding_box(metal2);
        let (tracks, stack) = (tracks.unwrap(), refcells_cell::bounding_box(rows.iter().copied()).unwrap());
        assert!(stack.y0 >= tracks.y0 && stack.y1 <= tracks.y1, "{stack:?} {tracks:?}");
    }

    #[test]
    fn mismatched_or_foreign_devices_are_refused() {
        let error = |pair: Pair| pair.draw(&mut Cell::new("bad"), &PORTS).unwrap_err().to_string();

        // one grid step wider
        let mut wide = odd(Pattern::Interdigitated);
        wide.b.mos.width = Width::from_um(0.155, Oxide::Thin).unwrap();
        assert!(error(wide).contains("one kind, size and unit count"));
        let mut longer = odd(Pattern::Interdigitated);
        longer.a.mos.series = Series::new(12).unwrap();
        assert!(error(longer).contains("one kind, size and unit count"));

        let mut gates = odd(Pattern::CrossCoupled);
        gates.b.terminals.gate = "G2".into();
        assert!(error(gates).contains("share one gate"));
        let mut fingers = odd(Pattern::CrossCoupled);
        for device in [&mut fingers.a, &mut fingers.b] {
            device.mos.fingers = Fingers::new(2).unwrap();
        }
        assert!(error(fingers).contains("one finger"));
        let mut beside = odd(Pattern::CrossCoupled);
        beside.beside = Some(device("MX", 0.15, 3, 1, "DA", "VSS"));
        assert!(error(beside).contains("net DA is also the pair's"));
        let mut bulk = odd(Pattern::CrossCoupled);
        bulk.a.terminals.bulk = "VB".into();
        assert!(error(bulk).contains("bulk VB"));

        let nowhere = odd(Pattern::CrossCoupled).draw(&mut Cell::new("bad"), &[("NOPE", PortUse::Signal)]);
        assert!(nowhere.unwrap_err().to_string().contains("port NOPE"));
    }
}
