// ============================================================================
// array.rs: common-centroid device array with dummies
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use refcells_cell::{Cell, Device, Point, PortUse, Rect};
use refcells_units::{Multiplier, Nm, GRID};

use crate::layers::*;
use crate::mos::{column, link_on_metal2, merge_implants, via_at, PlacedStrip};
use crate::pair::Offset;
use crate::ring::{GuardRing, PlacedRing};
use crate::row::RowDevice;
use crate::rules::*;
use crate::{fail, label_ports, Result, Slot};

/// Devices of one unit size, their units placed one by one on a grid of
/// `rows` rows. Every unit in the lower half has its partner, a unit of the
/// same device, at the point reflection through the array's centre, so a
/// device with an even unit count has its centroid there. A device with an
/// odd count shares one such pair with another and keeps a residual offset.
///
/// Rows pair up with their gate strips facing across a channel, where the
/// strips of one gate net form a Metal1 rail. Each row has a dummy at both
/// ends, and a row of dummies lies outside the first and the last row. A
/// row's straps reach Metal1 tracks on its outer side through Metal2 stubs,
/// and nets that span several rows or channels are joined by Metal2 trunks
/// that run across the array over the middle of a gate.
#[derive(Debug, Clone, PartialEq)]
pub struct CentroidArray {
    pub devices: Vec<RowDevice>,
    pub rows: usize,
    pub ring: GuardRing,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PlacedArray {
    pub ring: PlacedRing,
    pub offsets: Vec<Offset>,
}

/// A vertical Metal2 link over the middle of a gate in column `column`,
/// landing on the net's track in each of `regions` and on its rail in each
/// of `channels`.
struct Trunk {
    net: String,
    column: usize,
    x: Nm,
    regions: Vec<usize>,
    channels: Vec<usize>,
}

/// Geometry of one unit strip drawn at the origin, gate strip up.
struct UnitShape {
    shapes: Vec<refcells_cell::Shape>,
    strip: PlacedStrip,
    /// The channel under the gate.
    gate: Rect,
    low: Nm,
    high: Nm,
}

impl UnitShape {
    fn height(&self) -> Nm {
        self.high - self.low
    }

    /// The map from the unit's own frame into a row whose band starts at
    /// `band`, turned over for a row whose gate strips face down.
    fn place(&self, x: Nm, band: Nm, down: bool) -> impl Fn(Rect) -> Rect + '_ {
        move |rect: Rect| {
            if down {
                Rect::new(rect.x0 + x, band + self.high - rect.y1, rect.x1 + x, band + self.high - rect.y0)
            } else {
                Rect::new(rect.x0 + x, band - self.low + rect.y0, rect.x1 + x, band - self.low + rect.y1)
            }
        }
    }
}

/// Union-find root with path halving.
fn root(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

impl CentroidArray {
    fn gate(&self, slot: &Slot) -> &String {
        &self.devices[slot.device].terminals.gate
    }

    fn units(&self) -> usize {
        self.devices.iter().map(|d| (d.mos.series.get() * d.mos.multiplier.get()) as usize).sum()
    }

    fn check(&self) -> Result<()> {
        let Some(first) = self.devices.first() else {
            return fail("an array needs at least one device");
        };
        let size = |m: &crate::Mos| (m.kind, m.width, m.length);
        let mut names = BTreeSet::new();
        for device in &self.devices {
            let mos = &device.mos;
            if size(mos) != size(&first.mos) {
                return fail(format!("{}: every device of an array has the kind and unit size of {}", mos.name, first.mos.name));
            }
            if mos.fingers.get() != 1 {
                return fail(format!("{}: an array's units have one finger", mos.name));
            }
            if mos.series.get() > 1 && mos.multiplier.get() > 1 {
                return fail(format!("{}: parallel copies of a stack are not placed in an array", mos.name));
            }
            if device.terminals.bulk != self.ring.net {
                return fail(format!("{}: bulk {} is not the ring's net {}", mos.name, device.terminals.bulk, self.ring.net));
            }
            if !names.insert(&mos.name) {
                return fail(format!("{}: two devices of an array have one name", mos.name));
            }
        }
        if self.rows < 2 || !self.rows.is_multiple_of(2) {
            return fail(format!("an array has an even number of rows, not {}", self.rows));
        }
        if !self.units().is_multiple_of(self.rows) {
            return fail(format!("{} units do not fill {} rows", self.units(), self.rows));
        }
        Ok(())
    }

    /// Drain and source of every unit of each device, from the drain end.
    fn chains(&self) -> Vec<Vec<(String, String)>> {
        self.devices
            .iter()
            .map(|device| {
                let nodes = device.mos.nodes(&device.terminals.drain, &device.terminals.source);
                let series = device.mos.series.get() as usize;
                (0..device.mos.multiplier.get())
                    .flat_map(|_| (1..=series).map(|step| (nodes[step - 1].clone(), nodes[step].clone())))
                    .collect()
            })
            .collect()
    }

    /// Devices by gate net, each gate in the order in which it first appears.
    fn order(&self) -> Vec<usize> {
        let mut gates: Vec<&String> = Vec::new();
        for device in &self.devices {
            if !gates.contains(&&device.terminals.gate) {
                gates.push(&device.terminals.gate);
            }
        }
        gates.iter().flat_map(|gate| (0..self.devices.len()).filter(move |&d| self.devices[d].terminals.gate == **gate)).collect()
    }

    /// The units on the grid, rows from the bottom. Pairs of units fill the
    /// lower half in a snake, so that a gate net's units stay contiguous
    /// there, and each pair's second unit goes to the point reflection.
    /// Units of the lower half have their drain on the left and those of the
    /// upper half on the right, so that each pair is turned by half a turn.
    fn grid(&self) -> Vec<Vec<Slot>> {
        let rows = self.rows;
        let columns = self.units() / rows;
        let chains = self.chains();

        let mut pairs: Vec<[(usize, (String, String)); 2]> = Vec::new();
        let mut singles = Vec::new();
        for device in self.order() {
            for two in chains[device].chunks(2) {
                match two {
                    [first, second] => pairs.push([(device, first.clone()), (device, second.clone())]),
                    [single] => singles.push((device, single.clone())),
                    _ => unreachable!(),
                }
            }
        }
        for two in singles.chunks(2) {
            pairs.push([two[0].clone(), two[1].clone()]);
        }

        let snake = (0..rows / 2).flat_map(|row| {
            let order: Vec<usize> = if row % 2 == 0 { (0..columns).collect() } else { (0..columns).rev().collect() };
            order.into_iter().map(move |column| (row, column))
        });
        let mut grid: Vec<Vec<Option<Slot>>> = vec![vec![None; columns]; rows];
        for ((row, col), [(low, (drain, source)), (high, (far_drain, far_source))]) in snake.zip(pairs) {
            grid[row][col] = Some(Slot { device: low, left: drain, right: source });
            grid[rows - 1 - row][columns - 1 - col] = Some(Slot { device: high, left: far_source, right: far_drain });
        }
        grid.into_iter().map(|row| row.into_iter().map(|slot| slot.expect("every slot is filled")).collect()).collect()
    }

    /// Gate net of each column of each channel's two rows, checked to be one
    /// piece per net through the rails and the bridges between the rows.
    fn channels(&self, grid: &[Vec<Slot>]) -> Result<Vec<BTreeMap<String, BTreeSet<usize>>>> {
        let columns = grid[0].len();
        let mut channels = Vec::new();
        for pair in grid.chunks(2) {
            let gates: Vec<Vec<&String>> = pair.iter().map(|row| row.iter().map(|slot| self.gate(slot)).collect()).collect();
            let node = |row: usize, col: usize| row * columns + col;
            let mut parent: Vec<usize> = (0..2 * columns).collect();
            let mut links = Vec::new();
            for (row, nets) in gates.iter().enumerate() {
                for (col, two) in nets.windows(2).enumerate() {
                    if two[0] == two[1] {
                        links.push((node(row, col), node(row, col + 1)));
                    }
                }
            }
            for (col, (below, above)) in gates[0].iter().zip(&gates[1]).enumerate() {
                if below == above {
                    links.push((node(0, col), node(1, col)));
                }
            }
            for (a, b) in links {
                let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                parent[ra] = rb;
            }
            let mut pieces: BTreeMap<&String, BTreeSet<usize>> = BTreeMap::new();
            let mut used: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
            for (row, nets) in gates.iter().enumerate() {
                for (col, gate) in nets.iter().enumerate() {
                    pieces.entry(*gate).or_default().insert(root(&mut parent, node(row, col)));
                    used.entry((*gate).clone()).or_default().insert(col);
                }
            }
            if let Some((gate, _)) = pieces.iter().find(|(_, roots)| roots.len() > 1) {
                return fail(format!("gate net {gate} lies in two pieces between one pair of rows"));
            }
            channels.push(used);
        }
        Ok(channels)
    }

    /// Draws the array and its ring into `cell`, adds the devices and the
    /// dummies, and labels each of `ports` on a piece of its net.
    pub fn draw(&self, cell: &mut Cell, ports: &[(&str, PortUse)]) -> Result<PlacedArray> {
        self.check()?;
        let grid = self.grid();
        let channels = self.channels(&grid)?;
        let rows = grid.len();
        let columns = grid[0].len();
        let unit = &self.devices[0].mos;
        let ring_net = &self.ring.net;
        let first_shape = cell.shapes.len();
        for device in &self.devices {
            for netlisted in device.mos.devices(&device.terminals) {
                cell.device(netlisted);
            }
        }

        // the unit strip, drawn once
        let mut scratch = Cell::new("unit");
        let strip = unit.draw_strip(&mut scratch, Point::default(), 1);
        let (low, high) = unit.strip_height();
        let gate = Rect::new(strip.gate_strip.x0, Nm::ZERO, strip.gate_strip.x1, unit.width.nm());
        let shape = UnitShape { shapes: scratch.shapes, strip, gate, low, high };
        let pitch = unit.strip_length(1) + DIFFUSION_BREAK;
        let column_x = |col: i64| pitch * (col + 1);
        let slot_x = [shape.strip.straps[0].center().x, shape.strip.straps[1].center().x];
        let strap = shape.strip.straps[0];
        let track_pitch = RAIL_WIDTH + M1_SPACE;
        let lane_pitch = M2_WIDTH + M2_SPACE;
        let lanes = ((slot_x[1] - slot_x[0]).0 / lane_pitch.0 - 1).max(0) as usize;

        // Pins: where a strap's Metal2 stub lands in its row's track region.
        // Diodes rise into their rail, and ring-net straps of the outer rows
        // join the dummy row beside them in Metal1.
        let outer = |row: usize| row == 0 || row == rows - 1;
        let mut pins: Vec<BTreeMap<String, Vec<Nm>>> = vec![BTreeMap::new(); rows];
        for (row, slots) in grid.iter().enumerate() {
            for (col, slot) in slots.iter().enumerate() {
                for (side, net) in [&slot.left, &slot.right].into_iter().enumerate() {
                    if net == self.gate(slot) || (net == ring_net && outer(row)) {
                        continue;
                    }
                    pins[row].entry(net.clone()).or_default().push(column_x(col as i64) + slot_x[side]);
                }
            }
        }

        // trunks, each over the middle of a gate where it can land on every
        // channel's rail of its net
        let mut nets: BTreeSet<String> = pins.iter().flat_map(|region| region.keys().cloned()).collect();
        nets.extend(channels.iter().flat_map(|channel| channel.keys().cloned()));
        nets.remove(ring_net);
        let mut used_lanes = vec![0usize; columns];
        let mut trunks: Vec<Trunk> = Vec::new();
        for net in &nets {
            let regions: Vec<usize> = (0..rows).filter(|row| pins[*row].contains_key(net)).collect();
            let rails: Vec<usize> = (0..channels.len()).filter(|ch| channels[*ch].contains_key(net)).collect();
            if regions.len() + rails.len() < 2 {
                continue;
            }
            let fits = |col: &usize| rails.iter().all(|ch| channels[*ch][net].contains(col));
            let cost = |col: usize| {
                let x = column_x(col as i64) + (slot_x[0] + slot_x[1]).half();
                let reach: Vec<Nm> = regions
                    .iter()
                    .map(|row| {
                        let xs = &pins[*row][net];
                        let (lo, hi) = (*xs.iter().min().expect("pin"), *xs.iter().max().expect("pin"));
                        (x - hi).max(Nm::ZERO) + (lo - x).max(Nm::ZERO)
                    })
                    .collect();
                (reach.iter().fold(Nm::ZERO, |a, b| a + *b), used_lanes[col], col)
            };
            let Some(col) = (0..columns).filter(fits).min_by_key(|col| cost(*col)) else {
                return fail(format!("gate net {net} has no column with a gate strip in every pair of rows"));
            };
            if used_lanes[col] >= lanes {
                return fail(format!("no room for another trunk over the gates of column {col}"));
            }
            let x = column_x(col as i64) + slot_x[0] + lane_pitch * (used_lanes[col] as i64 + 1);
            used_lanes[col] += 1;
            for row in &regions {
                pins[*row].get_mut(net).expect("pin").push(x);
            }
            trunks.push(Trunk { net: net.clone(), column: col, x, regions, channels: rails });
        }

        // track levels in each region, the ring net across the whole array
        let reach = VIA1_SIZE.half() + V1_ENDCAP;
        let left = column_x(-1);
        let right = column_x(columns as i64 + 1) - DIFFUSION_BREAK;
        let mut spans: Vec<Vec<(String, Nm, Nm, usize)>> = Vec::new();
        for region in &pins {
            let mut wanted: Vec<(Nm, Nm, String)> = region
                .iter()
                .map(|(net, xs)| {
                    if net == ring_net {
                        return (left, right, net.clone());
                    }
                    let (lo, hi) = (*xs.iter().min().expect("pin") - reach, *xs.iter().max().expect("pin") + reach);
                    let short = (STRAP_MIN_HEIGHT - (hi - lo)).max(Nm::ZERO);
                    let widen = Nm((short.0 + 2 * GRID.0 - 1) / (2 * GRID.0) * GRID.0);
                    (lo - widen, hi + widen, net.clone())
                })
                .collect();
            wanted.sort();
            let mut ends: Vec<Nm> = Vec::new();
            let mut placed = Vec::new();
            for (x0, x1, net) in wanted {
                let level = ends.iter().position(|end| *end + M1_SPACE <= x0).unwrap_or(ends.len());
                if level == ends.len() {
                    ends.push(x1);
                } else {
                    ends[level] = x1;
                }
                placed.push((net, x0, x1, level));
            }
            spans.push(placed);
        }
        let levels: Vec<i64> = spans.iter().map(|s| s.iter().map(|t| t.3 as i64 + 1).max().unwrap_or(0)).collect();

        // Row bands from the bottom. The rows of a pair sit a Metal1 space
        // apart, and the gap between two pairs holds both rows' tracks and is
        // made the same as its mirror image, so that the units stay
        // point-symmetric about the centre.
        let height = shape.height();
        let inset = strap.y0;
        let dummy_band = Nm::ZERO;
        let mut bands = vec![Nm::ZERO; rows];
        bands[0] = dummy_band + height + GATE_SPACE;
        let mut gaps = Vec::new();
        for pair in 0..rows / 2 - 1 {
            let (upper, lower) = (2 * pair + 1, 2 * pair + 2);
            let tracks = track_pitch * (levels[upper] + levels[lower]) + M1_SPACE;
            gaps.push(GATE_SPACE.max(tracks + (low - inset) * 2));
        }
        for index in 0..gaps.len() {
            gaps[index] = gaps[index].max(gaps[gaps.len() - 1 - index]);
        }
        for row in 1..rows {
            let gap = if row % 2 == 1 { M1_SPACE } else { gaps[row / 2 - 1] };
            bands[row] = bands[row - 1] + height + gap;
        }
        let top_dummy = bands[rows - 1] + height + GATE_SPACE;
        let down = |row: usize| row % 2 == 1;

        // track centre of level `level` on the outer side of row `row`
        let track_y = |row: usize, level: usize| -> Nm {
            let step = track_pitch * level as i64 + M1_SPACE + RAIL_WIDTH.half();
            match (row, down(row)) {
                (0, _) => dummy_band - step,
                (r, _) if r == rows - 1 => top_dummy + height + step,
                (r, true) => bands[r] + high - inset + step,
                (r, false) => bands[r] - low + inset - step,
            }
        };

        // strips: the lower dummy row, every core row with its end dummies,
        // the upper dummy row
        let mut gates: Vec<Vec<Rect>> = vec![Vec::new(); rows];
        let place = |cell: &mut Cell, col: i64, band: Nm, down: bool| -> (PlacedStrip, Rect) {
            let map = shape.place(column_x(col), band, down);
            for piece in &shape.shapes {
                cell.rect(piece.layer, map(piece.rect));
            }
            (shape.strip.mapped(&map), map(shape.gate))
        };
        let mut dummies: Vec<PlacedStrip> = Vec::new();
        let mut lower_dummies = Vec::new();
        for col in -1..=columns as i64 {
            lower_dummies.push(place(cell, col, dummy_band, true).0);
        }
        let mut core: Vec<Vec<PlacedStrip>> = Vec::new();
        for row in 0..rows {
            let mut strips = Vec::new();
            dummies.push(place(cell, -1, bands[row], down(row)).0);
            for col in 0..columns {
                let (strip, gate) = place(cell, col as i64, bands[row], down(row));
                strips.push(strip);
                gates[row].push(gate);
            }
            dummies.push(place(cell, columns as i64, bands[row], down(row)).0);
            core.push(strips);
        }
        let mut upper_dummies = Vec::new();
        for col in -1..=columns as i64 {
            upper_dummies.push(place(cell, col, top_dummy, false).0);
        }
        merge_implants(cell, first_shape);

        let taken = cell.devices.iter().filter(|d| d.name.starts_with('D')).count();
        let count = lower_dummies.len() + dummies.len() + upper_dummies.len();
        let template = unit.devices(&self.devices[0].terminals).remove(0);
        for index in 0..count {
            cell.device(Device {
                name: format!("D{}", taken + index + 1),
                terminals: [ring_net.clone(), ring_net.clone(), ring_net.clone(), ring_net.clone()],
                multiplier: Multiplier::ONE,
                ..template.clone()
            });
        }

        // rails: each run of one gate net along a row, widened over the diode
        // straps that rise into it, and bridged across the channel wherever
        // both rows carry the same net
        let mut rails: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        let mut bar_of: Vec<Vec<Rect>> = Vec::new();
        for (row, slots) in grid.iter().enumerate() {
            let mut bars = Vec::new();
            let mut run: Option<(String, Rect)> = None;
            for (col, slot) in slots.iter().enumerate() {
                let placed = &core[row][col];
                let gate = self.gate(slot);
                let mut bar = placed.gate_strip;
                bars.push(bar);
                for (strap, net) in placed.straps.iter().zip([&slot.left, &slot.right]) {
                    if net == gate {
                        bar = bar.union(&Rect::new(strap.x0, bar.y0, strap.x1, bar.y1));
                        cell.rect(METAL1.drawing, column(strap, &bar));
                    }
                }
                run = match run {
                    Some((net, rail)) if net == *gate => Some((net, rail.union(&bar))),
                    Some((net, rail)) => {
                        rails.entry(net).or_default().push(rail);
                        Some((gate.clone(), bar))
                    }
                    None => Some((gate.clone(), bar)),
                };
            }
            if let Some((net, rail)) = run {
                rails.entry(net).or_default().push(rail);
            }
            bar_of.push(bars);
        }
        for rail in rails.values().flatten() {
            cell.rect(METAL1.drawing, *rail);
        }
        for pair in 0..rows / 2 {
            for col in 0..columns {
                let (a, b) = (&grid[2 * pair][col], &grid[2 * pair + 1][col]);
                if self.gate(a) == self.gate(b) {
                    let (low_bar, high_bar) = (bar_of[2 * pair][col], bar_of[2 * pair + 1][col]);
                    cell.rect(METAL1.drawing, Rect::new(low_bar.x0, low_bar.y1, low_bar.x1, high_bar.y0));
                }
            }
        }

        // dummies: every strap up into the gate strip
        let mut dummy_rails = Vec::new();
        for row in [&lower_dummies, &upper_dummies] {
            let mut rail = row[0].gate_strip;
            for placed in row.iter() {
                for strap in &placed.straps {
                    rail = rail.union(&Rect::new(strap.x0, rail.y0, strap.x1, rail.y1));
                    cell.rect(METAL1.drawing, column(strap, &placed.gate_strip));
                }
            }
            cell.rect(METAL1.drawing, rail);
            dummy_rails.push(rail);
        }
        for placed in &dummies {
            let bar = placed.gate_strip;
            let straps = &placed.straps;
            cell.rect(METAL1.drawing, Rect::new(straps[0].x0, bar.y0, straps[1].x1, bar.y1));
            for strap in straps {
                cell.rect(METAL1.drawing, column(strap, &bar));
            }
        }

        // ring-net straps of the outer rows straight into the dummy row
        for (row, dummy_row) in [(0, &lower_dummies), (rows - 1, &upper_dummies)] {
            for (col, slot) in grid[row].iter().enumerate() {
                for (side, net) in [&slot.left, &slot.right].into_iter().enumerate() {
                    if net == ring_net && net != self.gate(slot) {
                        let own = core[row][col].straps[side];
                        let facing = dummy_row[col + 1].straps[side];
                        cell.rect(METAL1.drawing, column(&own, &facing));
                    }
                }
            }
        }

        // stubs from each strap to its track
        let level_of = |row: usize, net: &String| spans[row].iter().find(|t| t.0 == *net).map(|t| t.3).expect("track");
        for (row, slots) in grid.iter().enumerate() {
            for (col, slot) in slots.iter().enumerate() {
                for (side, net) in [&slot.left, &slot.right].into_iter().enumerate() {
                    if net == self.gate(slot) || (net == ring_net && outer(row)) {
                        continue;
                    }
                    let own = core[row][col].straps[side];
                    let x = own.center().x;
                    let from = if down(row) {
                        own.y1 - V1_ENDCAP - VIA1_SIZE.half()
                    } else {
                        own.y0 + V1_ENDCAP + VIA1_SIZE.half()
                    };
                    link_on_metal2(cell, Point::new(x, from), Point::new(x, track_y(row, level_of(row, net))));
                }
            }
        }

        // tracks
        let mut tracks: BTreeMap<String, Rect> = BTreeMap::new();
        let mut ring_tracks = Vec::new();
        for (row, placed) in spans.iter().enumerate() {
            for (net, x0, x1, level) in placed {
                let y = track_y(row, *level);
                let track = Rect::new(*x0, y - RAIL_WIDTH.half(), *x1, y + RAIL_WIDTH.half());
                cell.rect(METAL1.drawing, track);
                tracks.entry(net.clone()).or_insert(track);
                if net == ring_net {
                    ring_tracks.push(track);
                }
            }
        }

        // trunks, landing on each region's track and each channel's rail
        let bar_y = |row: usize| bar_of[row][0].center().y;
        for trunk in &trunks {
            let mut stops: Vec<Nm> = trunk.regions.iter().map(|row| track_y(*row, level_of(*row, &trunk.net))).collect();
            for pair in &trunk.channels {
                let low_row = 2 * pair;
                let row = if *self.gate(&grid[low_row][trunk.column]) == trunk.net { low_row } else { low_row + 1 };
                stops.push(bar_y(row));
            }
            let vias: Vec<Rect> = stops.iter().map(|y| via_at(trunk.x, *y)).collect();
            for via in &vias {
                cell.rect(VIA1, *via);
            }
            let line = vias.iter().skip(1).fold(vias[0], |a, b| a.union(b));
            cell.rect(METAL2.drawing, line.grown(M2_ENDCAP));
        }

        // the ring, with the dummies and the ring-net tracks run out to its sides
        let ring = self.ring.draw(cell, self.ring.hole(&cell.shapes[first_shape..]));
        let to_sides = |cell: &mut Cell, piece: Rect| {
            cell.rect(METAL1.drawing, Rect::new(ring.left.x1, piece.y0, piece.x0, piece.y1));
            cell.rect(METAL1.drawing, Rect::new(piece.x1, piece.y0, ring.right.x0, piece.y1));
        };
        for piece in dummy_rails.iter().chain(&ring_tracks) {
            to_sides(cell, *piece);
        }
        for placed in &dummies {
            let (first, last) = (placed.straps[0], placed.straps[1]);
            if first.x0 < column_x(0) {
                cell.rect(METAL1.drawing, Rect::new(ring.left.x1, first.y0, first.x0, first.y1));
            } else {
                cell.rect(METAL1.drawing, Rect::new(last.x1, last.y0, ring.right.x0, last.y1));
            }
        }

        // ports
        label_ports(cell, ports, "array", |net| {
            if net == *ring_net {
                Some((METAL1, ring.bottom))
            } else if let Some(rail) = rails.get(net) {
                Some((METAL1, rail[0]))
            } else {
                tracks.get(net).map(|track| (METAL1, *track))
            }
        })?;

        Ok(PlacedArray { ring, offsets: self.offsets(&grid, &gates) })
    }

    /// Each device's centroid of gate centres less that of every core unit.
    fn offsets(&self, grid: &[Vec<Slot>], gates: &[Vec<Rect>]) -> Vec<Offset> {
        let mut points: Vec<Vec<(f64, f64)>> = vec![Vec::new(); self.devices.len()];
        for (slots, row) in grid.iter().zip(gates) {
            for (slot, gate) in slots.iter().zip(row) {
                let centre = |a: Nm, b: Nm| (a.0 + b.0) as f64 / 2.0;
                points[slot.device].push((centre(gate.x0, gate.x1), centre(gate.y0, gate.y1)));
            }
        }
        Offset::from_points(self.devices.iter().map(|device| device.mos.name.as_str()), &points)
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

    fn device(name: &str, series: u32, drain: &str, gate: &str) -> RowDevice {
        let mos = Mos::new(
            name,
            DeviceKind::LvPmos,
            Width::from_um(2.0, Oxide::Thin).unwrap(),
            Length::from_um(10.0, Oxide::Thin).unwrap(),
            Fingers::new(1).unwrap(),
            Multiplier::ONE,
        )
        .unwrap()
        .stacked(Series::new(series).unwrap())
        .unwrap();
        let terminals = Terminals { drain: drain.into(), gate: gate.into(), source: "VDD".into(), bulk: "VDD".into() };
        RowDevice { mos, terminals }
    }

    /// The PMOS bank of the reference: three devices on GA, five on GB,
    /// each a stack of two.
    fn bank() -> CentroidArray {
        let devices = [("MA", "GA", "GA"), ("MB", "DB", "GA"), ("MC", "DC", "GA"), ("MD", "GB", "GB")]
            .into_iter()
            .chain([("ME", "DE", "GB"), ("MF", "DF", "GB"), ("MG", "DG", "GB"), ("MH", "DH", "GB")])
            .map(|(name, drain, gate)| device(name, 2, drain, gate))
            .collect();
        CentroidArray { devices, rows: 4, ring: GuardRing::new(Tie::Well, "VDD") }
    }

    const PORTS: [(&str, PortUse); 3] = [("VDD", PortUse::Power), ("GA", PortUse::Signal), ("DB", PortUse::Signal)];

    fn draw(array: &CentroidArray) -> (Cell, PlacedArray) {
        let mut cell = Cell::new("array");
        let placed = array.draw(&mut cell, &PORTS).unwrap();
        (cell, placed)
    }

    #[test]
    fn every_unit_has_its_partner_through_the_centre() {
        let array = bank();
        let grid = array.grid();
        assert_eq!((grid.len(), grid[0].len()), (4, 4));
        for (row, slots) in grid.iter().enumerate() {
            for (col, slot) in slots.iter().enumerate() {
                let twin = &grid[3 - row][3 - col];
                assert_eq!(slot.device, twin.device, "({row}, {col})");
                // the pair is turned by half a turn: drain left below, right above
                let name = &array.devices[slot.device].mos.name;
                let inner = format!("{name}_N1");
                if row < 2 {
                    assert_eq!(slot.right, inner);
                    assert_eq!(twin.left, "VDD");
                    assert_eq!(twin.right, inner);
                }
            }
        }
        let names: Vec<&str> = grid[0].iter().map(|slot| array.devices[slot.device].mos.name.as_str()).collect();
        assert_eq!(names, ["MA", "MB", "MC", "MD"]);
        let snake: Vec<&str> = grid[1].iter().map(|slot| array.devices[slot.device].mos.name.as_str()).collect();
        assert_eq!(snake, ["MH", "MG", "MF", "ME"]);
    }

    #[test]
    fn every_device_of_the_bank_is_centred() {
        let (_, placed) = draw(&bank());
        assert_eq!(placed.offsets.len(), 8);
        for offset in placed.offsets {
            assert!(offset.x.abs() < 1e-9 && offset.y.abs() < 1e-9, "{offset:?}");
        }
    }

    #[test]
    fn odd_devices_share_a_pair_and_keep_a_residual() {
        // Three units each on two rows of three columns: A's first two units
        // sit at (0, 0) and (1, 2), B's at (0, 1) and (1, 1), and the last
        // units share the pair (0, 2) with (1, 0). A's centroid lies a third
        // of a column pitch right of the centre and a sixth of the row pitch
        // below it, and B's as far the other way.
        let array = CentroidArray {
            devices: vec![device("MA", 3, "DA", "G"), device("MB", 3, "DB", "G")],
            rows: 2,
            ring: GuardRing::new(Tie::Well, "VDD"),
        };
        let unit = &array.devices[0].mos;
        let column = (unit.strip_length(1) + DIFFUSION_BREAK).um();
        let row = (unit.strip_height().1 * 2 + M1_SPACE - unit.width.nm()).um();
        let mut cell = Cell::new("odd");
        let placed = array.draw(&mut cell, &[("DA", PortUse::Signal)]).unwrap();
        let (a, b) = (&placed.offsets[0], &placed.offsets[1]);
        assert!((a.x - column / 3.0).abs() < 1e-6, "{a:?} against {column} / 3");
        assert!((a.y + row / 6.0).abs() < 1e-6, "{a:?} against {row} / 6");
        assert!((b.x + column / 3.0).abs() < 1e-6 && (b.y - row / 6.0).abs() < 1e-6, "{b:?}");
    }

    #[test]
    fn dummies_frame_the_array() {
        let (cell, _) = draw(&bank());
        let dummies: Vec<&Device> = cell.devices.iter().filter(|d| d.name.starts_with('D')).collect();
        // a row of six above and below, one at each end of four rows
        assert_eq!(dummies.len(), 2 * 6 + 2 * 4);
        assert_eq!(dummies.last().unwrap().name, "D20");
        assert!(dummies.iter().all(|d| d.terminals.iter().all(|net| net == "VDD")));
        assert_eq!(cell.devices.len() - dummies.len(), 16);
        let gates = cell.shapes.iter().filter(|s| s.layer == GATPOLY && s.rect.height() > Nm(2000)).count();
        assert_eq!(gates, 36);
    }

    #[test]
    fn ports_are_labelled_on_their_nets() {
        let (cell, placed) = draw(&bank());
        let label = |net: &str| cell.labels.iter().find(|l| l.net == net).unwrap().rect;
        assert_eq!(label("VDD"), placed.ring.bottom);
        assert_eq!(label("GA").height(), RAIL_WIDTH);
        assert!(cell.shapes.iter().any(|s| s.layer == METAL1.drawing && s.rect == label("DB")));
    }

    #[test]
    fn bad_arrays_are_refused() {
        let error = |array: CentroidArray| array.draw(&mut Cell::new("bad"), &PORTS).unwrap_err().to_string();

        let mut odd_rows = bank();
        odd_rows.rows = 3;
        assert!(error(odd_rows).contains("even number of rows, not 3"));
        let mut ragged = bank();
        ragged.rows = 6;
        assert!(error(ragged).contains("16 units do not fill 6 rows"));
        let mut wider = bank();
        wider.devices[2].mos.width = Width::from_um(2.005, Oxide::Thin).unwrap();
        assert!(error(wider).contains("MC: every device of an array has the kind and unit size of MA"));
        let mut bulk = bank();
        bulk.devices[1].terminals.bulk = "VB".into();
        assert!(error(bulk).contains("bulk VB"));
        let mut fingers = bank();
        fingers.devices[0].mos.fingers = Fingers::new(2).unwrap();
        assert!(error(fingers).contains("one finger"));

        // in one pair of rows, X sits at the left below and at the right above
        let split = CentroidArray {
            devices: vec![device("MX", 2, "DX", "GX"), device("MY", 2, "DY", "GY")],
            rows: 2,
            ring: GuardRing::new(Tie::Well, "VDD"),
        };
        assert!(error(split).contains("gate net GX lies in two pieces"));

        let nowhere = bank().draw(&mut Cell::new("bad"), &[("NOPE", PortUse::Signal)]);
        assert!(nowhere.unwrap_err().to_string().contains("port NOPE"));
    }
}
