// ============================================================================
// mos.rs: MOS device of the three kit kinds
// ============================================================================

use std::fmt;
use std::str::FromStr;

use refcells_cell::{Cell, Device, Point, Rect};
use refcells_units::{Fingers, Length, Multiplier, Nm, Oxide, Series, Width};

use crate::layers::*;
use crate::rules::*;
use crate::{fail, Result};

// ----------------------------------------------------------------------------
// Device kinds
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    LvNmos,
    LvPmos,
    HvNmos,
}

impl DeviceKind {
    pub const ALL: [DeviceKind; 3] = [DeviceKind::LvNmos, DeviceKind::LvPmos, DeviceKind::HvNmos];

    pub fn model(self) -> &'static str {
        match self {
            DeviceKind::LvNmos => "sg13_lv_nmos",
            DeviceKind::LvPmos => "sg13_lv_pmos",
            DeviceKind::HvNmos => "sg13_hv_nmos",
        }
    }

    pub fn oxide(self) -> Oxide {
        match self {
            DeviceKind::HvNmos => Oxide::Thick,
            _ => Oxide::Thin,
        }
    }
}

impl fmt::Display for DeviceKind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.model())
    }
}

impl FromStr for DeviceKind {
    type Err = crate::Error;

    fn from_str(name: &str) -> Result<DeviceKind> {
        DeviceKind::ALL.into_iter().find(|kind| kind.model() == name).ok_or_else(|| {
            let known: Vec<&str> = DeviceKind::ALL.iter().map(|kind| kind.model()).collect();
            crate::Error(format!("unknown device kind '{name}'; SG13G2 devices are {}", known.join(", ")))
        })
    }
}

// ----------------------------------------------------------------------------
// Device
// ----------------------------------------------------------------------------

/// One device: `series` unit devices in a stack, each of `fingers` fingers
/// with shared diffusion, drawn `multiplier` times as separate units.
#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: DeviceKind,
    pub width: Width,
    pub length: Length,
    pub fingers: Fingers,
    pub multiplier: Multiplier,
    pub series: Series,
}

/// Drain, gate, source and bulk nets.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminals {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

/// Where one drawn strip of gates lies in the parent cell: its diffusion
/// with any widened contact regions, its gate strip, and one Metal1 strap
/// for each diffusion region from left to right.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedStrip {
    pub activ: Rect,
    pub gate_strip: Rect,
    pub straps: Vec<Rect>,
}

/// Where one drawn unit's terminals lie, in the parent cell. A stack's
/// inner nodes are the straps between its drain and its source.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedUnit {
    pub activ: Rect,
    pub gate_strip: Rect,
    pub source_straps: Vec<Rect>,
    pub drain_straps: Vec<Rect>,
    pub inner_straps: Vec<Rect>,
}

/// A stack folded into rows, the first row at the bottom.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedStack {
    pub rows: Vec<PlacedStrip>,
    pub drain: Rect,
    pub source: Rect,
    /// Metal1 joining the gate strips of every row, on their left.
    pub gate: Rect,
    /// Metal2 joining the end of each row to the start of the next.
    pub links: Vec<Rect>,
}

impl PlacedStrip {
    /// The same strip with `move_rect` applied to each of its rectangles.
    pub fn mapped(&self, move_rect: impl Fn(Rect) -> Rect) -> PlacedStrip {
        PlacedStrip {
            activ: move_rect(self.activ),
            gate_strip: move_rect(self.gate_strip),
            straps: self.straps.iter().map(|strap| move_rect(*strap)).collect(),
        }
    }

    pub fn translated(&self, by: Point) -> PlacedStrip {
        self.mapped(|rect| rect.translated(by))
    }
}

impl PlacedStack {
    pub fn translated(&self, by: Point) -> PlacedStack {
        PlacedStack {
            rows: self.rows.iter().map(|row| row.translated(by)).collect(),
            drain: self.drain.translated(by),
            source: self.source.translated(by),
            gate: self.gate.translated(by),
            links: self.links.iter().map(|link| link.translated(by)).collect(),
        }
    }
}

impl Mos {
    pub fn new(
        name: &str,
        kind: DeviceKind,
        width: Width,
        length: Length,
        fingers: Fingers,
        multiplier: Multiplier,
    ) -> Result<Mos> {
        let oxide = kind.oxide();
        if width.nm() < oxide.min_width() || length.nm() < oxide.min_length() {
            return fail(format!(
                "{name}: {} um / {} um is below the minimum of {kind}",
                width.nm().um(),
                length.nm().um()
            ));
        }
        Ok(Mos { name: name.to_string(), kind, width, length, fingers, multiplier, series: Series::ONE })
    }

    /// The same unit as a stack of `series` in series. A stack's units have
    /// one finger each, so that every unit has its own contacted node.
    pub fn stacked(self, series: Series) -> Result<Mos> {
        if series.get() > 1 && self.fingers.get() > 1 {
            return fail(format!(
                "{}: a stack of units with {} fingers is not drawn; a stack's units have one finger",
                self.name,
                self.fingers.get()
            ));
        }
        Ok(Mos { series, ..self })
    }

    /// Nets of the stack's nodes from drain to source, `M1_N1` and on
    /// between them.
    pub fn nodes(&self, drain: &str, source: &str) -> Vec<String> {
        let series = self.series.get();
        (0..=series)
            .map(|step| match step {
                0 => drain.to_string(),
                step if step == series => source.to_string(),
                step => format!("{}_N{step}", self.name),
            })
            .collect()
    }

    /// The netlist devices: one for each unit of the stack from the drain
    /// end, `M1_1` to `M1_11`, each with the device's multiplier.
    pub fn devices(&self, terminals: &Terminals) -> Vec<Device> {
        let nodes = self.nodes(&terminals.drain, &terminals.source);
        let series = self.series.get();
        (1..=series as usize)
            .map(|step| Device {
                name: if series == 1 { self.name.clone() } else { format!("{}_{step}", self.name) },
                model: self.kind.model().to_string(),
                terminals: [
                    nodes[step - 1].clone(),
                    terminals.gate.clone(),
                    nodes[step].clone(),
                    terminals.bulk.clone(),
                ],
                finger_width: self.width,
                length: self.length,
                fingers: self.fingers,
                multiplier: self.multiplier,
            })
            .collect()
    }

    // ------------------------------------------------------------------------
    // Strip geometry
    // ------------------------------------------------------------------------

    /// A finger too narrow to hold a contact gets its contacts on widened
    /// diffusion beside the gate.
    pub fn widened(&self) -> bool {
        self.width.nm() < PAD_WIDTH
    }

    /// Gate edge to contact: Cnt.f, or on widened diffusion Gat.d from the
    /// gate to the widening and Cnt.c inside it.
    fn contact_gap(&self) -> Nm {
        if self.widened() {
            GATE_TO_ACTIV + CONT_IN_ACTIV
        } else {
            ACTIV_CONT_TO_GATE
        }
    }

    fn end_region(&self) -> Nm {
        CONT_IN_ACTIV + CONT_SIZE + self.contact_gap()
    }

    fn inner_region(&self) -> Nm {
        self.contact_gap() * 2 + CONT_SIZE
    }

    /// Gate to gate in one strip.
    pub fn gate_pitch(&self) -> Nm {
        self.length.nm() + self.inner_region()
    }

    /// Length along the channel of a strip of `gates` gates.
    pub fn strip_length(&self, gates: u32) -> Nm {
        self.end_region() * 2 + self.length.nm() * gates as i64 + self.inner_region() * (gates as i64 - 1)
    }

    /// Gates in one drawn unit: the fingers, or the stack's units.
    fn unit_gates(&self) -> u32 {
        self.fingers.get() * self.series.get()
    }

    /// Length of one unit's diffusion along the channel, the whole stack unfolded.
    pub fn activ_length(&self) -> Nm {
        self.strip_length(self.unit_gates())
    }

    fn gate_x(&self, finger: i64) -> Nm {
        self.end_region() + self.gate_pitch() * finger
    }

    /// Centre of the contact column of diffusion region `region`.
    fn contact_x(&self, region: i64) -> Nm {
        if region == 0 {
            CONT_IN_ACTIV + CONT_SIZE.half()
        } else {
            self.gate_x(region - 1) + self.length.nm() + self.contact_gap() + CONT_SIZE.half()
        }
    }

    /// Height of the diffusion regions' straps, over M1.d where the finger is short.
    fn strap_span(&self) -> (Nm, Nm) {
        let width = self.width.nm();
        if width - STRAP_INSET * 2 >= STRAP_MIN_HEIGHT {
            (STRAP_INSET, width - STRAP_INSET)
        } else {
            let y0 = snap_down((width - STRAP_MIN_HEIGHT).half());
            (y0, y0 + STRAP_MIN_HEIGHT)
        }
    }

    /// Bottom of a widened contact region.
    fn pad_y0(&self) -> Nm {
        snap_down((self.width.nm() - PAD_WIDTH).half())
    }

    /// Bottom and top of the gate strip above the diffusion.
    fn bar_span(&self) -> (Nm, Nm) {
        let mut top = self.width.nm();
        if self.widened() {
            top = top.max(self.pad_y0() + PAD_WIDTH);
        }
        let y0 = (top + GATE_BAR_GAP).max(self.strap_span().1 + M1_SPACE);
        (y0, y0 + GATE_BAR_HEIGHT)
    }

    /// Lowest and highest y of a strip's shapes apart from its implants.
    pub fn strip_height(&self) -> (Nm, Nm) {
        let bottom = (-GATE_ENDCAP).min(self.strap_span().0).min(self.pad_y0());
        (bottom, self.bar_span().1)
    }

    /// Contact starts along a span, centred, at the contact pitch.
    pub(crate) fn contact_starts(start: Nm, span: Nm) -> Vec<Nm> {
        if span < CONT_SIZE {
            return Vec::new();
        }
        let count = (span - CONT_SIZE).0 / CONT_PITCH.0 + 1;
        let used = CONT_PITCH * (count - 1) + CONT_SIZE;
        let first = start + snap_down((span - used).half());
        (0..count).map(|k| first + CONT_PITCH * k).collect()
    }

    // ------------------------------------------------------------------------
    // Drawing
    // ------------------------------------------------------------------------

    /// Draws `gates` gates on one diffusion with the lower-left corner of the
    /// finger's diffusion at `origin`, every region contacted and strapped.
    pub fn draw_strip(&self, cell: &mut Cell, origin: Point, gates: u32) -> PlacedStrip {
        let at = |x0: Nm, y0: Nm, x1: Nm, y1: Nm| Rect::new(x0, y0, x1, y1).translated(origin);
        let width = self.width.nm();
        let length = self.length.nm();
        let gates = gates as i64;

        // diffusion, widened at each contact where the finger is narrow
        let body = at(Nm::ZERO, Nm::ZERO, self.strip_length(gates as u32), width);
        cell.rect(ACTIV, body);
        let mut activ = body;
        if self.widened() {
            let y0 = self.pad_y0();
            for region in 0..=gates {
                let centre = self.contact_x(region);
                let half = CONT_SIZE.half() + CONT_IN_ACTIV;
                let pad = at(centre - half, y0, centre + half, y0 + PAD_WIDTH);
                cell.rect(ACTIV, pad);
                activ = activ.union(&pad);
            }
        }

        // gate fingers and the contacted bar above the diffusion
        let (bar_y0, bar_y1) = self.bar_span();
        for finger in 0..gates {
            let x = self.gate_x(finger);
            cell.rect(GATPOLY, at(x, -GATE_ENDCAP, x + length, bar_y0));
        }
        let bar = at(self.gate_x(0), bar_y0, self.gate_x(gates - 1) + length, bar_y1);
        cell.rect(GATPOLY, bar);
        debug_assert!(GATE_BAR_GAP + CONT_IN_POLY >= POLY_CONT_TO_ACTIV);
        for x in Mos::contact_starts(bar.x0 + CONT_IN_POLY, bar.width() - CONT_IN_POLY * 2) {
            let y = bar.y0 + CONT_IN_POLY;
            cell.rect(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
        }
        cell.rect(METAL1.drawing, bar);

        // one contacted and strapped column for each region
        let rows = if self.widened() {
            vec![self.pad_y0() + CONT_IN_ACTIV]
        } else {
            Mos::contact_starts(CONT_IN_ACTIV, width - CONT_IN_ACTIV * 2)
        };
        let (strap_y0, strap_y1) = self.strap_span();
        let mut straps = Vec::new();
        for region in 0..=gates {
            let centre = self.contact_x(region);
            let x = centre - CONT_SIZE.half();
            for &y in &rows {
                cell.rect(CONT, at(x, y, x + CONT_SIZE, y + CONT_SIZE));
            }
            let half = SD_STRAP_WIDTH.half();
            let strap = at(centre - half, strap_y0, centre + half, strap_y1);
            cell.rect(METAL1.drawing, strap);
            straps.push(strap);
        }

        // implants and wells
        let channel = at(self.gate_x(0), Nm::ZERO, self.gate_x(gates - 1) + length, width);
        match self.kind {
            DeviceKind::LvPmos => {
                let psd = activ.grown(PSD_AROUND_PACTIV).union(&channel.grown(PSD_AROUND_PGATE));
                cell.rect(PSD, psd.union(&bar.grown(M1_ENDCAP)));
                cell.rect(NWELL, activ.grown(NWELL_AROUND_PACTIV).union(&psd));
            }
            DeviceKind::HvNmos => {
                let oxide = activ.grown(TGO_AROUND_ACTIV).union(&channel.grown(TGO_AROUND_GATE));
                cell.rect(THICKGATEOX, oxide.union(&bar));
            }
            DeviceKind::LvNmos => {}
        }

        PlacedStrip { activ, gate_strip: bar, straps }
    }

    /// Draws one unit: its fingers with sources on the even regions, or its
    /// whole stack unfolded from the drain on the left.
    pub fn draw_unit(&self, cell: &mut Cell, origin: Point) -> PlacedUnit {
        let strip = self.draw_strip(cell, origin, self.unit_gates());
        let PlacedStrip { activ, gate_strip, mut straps } = strip;
        if self.series.get() > 1 {
            let source = straps.pop().expect("a stack has a source");
            let drain = straps.remove(0);
            return PlacedUnit {
                activ,
                gate_strip,
                source_straps: vec![source],
                drain_straps: vec![drain],
                inner_straps: straps,
            };
        }
        let (mut source_straps, mut drain_straps) = (Vec::new(), Vec::new());
        for (region, strap) in straps.into_iter().enumerate() {
            if region % 2 == 0 {
                source_straps.push(strap);
            } else {
                drain_straps.push(strap);
            }
        }
        PlacedUnit { activ, gate_strip, source_straps, drain_straps, inner_straps: Vec::new() }
    }

    /// Units of the stack in each row, so that no row is longer than
    /// `limit`, as even as the count allows and the longer rows first.
    pub fn fold(&self, limit: Nm) -> Vec<u32> {
        let series = self.series.get();
        let fits = (1..=series).take_while(|&count| self.strip_length(count) <= limit).last().unwrap_or(1);
        let rows = series.div_ceil(fits);
        (0..rows).map(|row| series / rows + u32::from(row < series % rows)).collect()
    }

    /// Draws the stack folded into rows no longer than `limit`, each row
    /// above the last and running the other way, with the end of each row
    /// joined to the start of the next in Metal2.
    pub fn draw_stack(&self, cell: &mut Cell, origin: Point, limit: Nm) -> PlacedStack {
        let first_shape = cell.shapes.len();
        let (bottom, top) = self.strip_height();
        let pitch = top - bottom + M1_SPACE;

        let mut rows = Vec::new();
        let mut ends = Vec::new();
        for (index, count) in self.fold(limit).into_iter().enumerate() {
            let at = Point::new(origin.x, origin.y + pitch * index as i64);
            let strip = self.draw_strip(cell, at, count);
            let (first, last) = (strip.straps[0], *strip.straps.last().expect("strap"));
            ends.push(if index % 2 == 0 { (first, last) } else { (last, first) });
            rows.push(strip);
        }

        let mut links = Vec::new();
        for pair in ends.windows(2) {
            let (from, to) = (pair[0].1.center(), pair[1].0.center());
            let mut vias = Vec::new();
            for centre in [from, to] {
                let via = Rect::new(Nm::ZERO, Nm::ZERO, VIA1_SIZE, VIA1_SIZE)
                    .translated(Point::new(centre.x - VIA1_SIZE.half(), centre.y - VIA1_SIZE.half()));
                cell.rect(VIA1, via);
                vias.push(via);
            }
            let reach = M2_WIDTH.half();
            let rise = Rect::new(from.x - reach, vias[0].y0 - M2_ENDCAP, from.x + reach, to.y + reach);
            let run = Rect::new(from.x.min(to.x) - reach, to.y - reach, from.x.max(to.x) + reach, to.y + reach);
            for piece in [rise, run.union(&vias[1].grown(M2_ENDCAP))] {
                cell.rect(METAL2.drawing, piece);
                links.push(piece);
            }
        }

        // gate strips joined by a spine left of the rows
        let strips: Vec<Rect> = rows.iter().map(|row| row.gate_strip).collect();
        let mut gate = strips[0];
        if strips.len() > 1 {
            let left = origin.x - M1_SPACE;
            let top = strips.last().expect("a row");
            gate = Rect::new(left - RAIL_WIDTH, strips[0].y0, left, top.y1);
            cell.rect(METAL1.drawing, gate);
            for strip in &strips {
                cell.rect(METAL1.drawing, Rect::new(gate.x1, strip.y0, strip.x0, strip.y1));
            }
        }
        merge_implants(cell, first_shape);

        let drain = ends[0].0;
        let source = ends.last().expect("a row").1;
        PlacedStack { rows, drain, source, gate, links }
    }
}

/// Via1 on each strap at height `y`, and the Metal2 line through them.
pub fn metal2_line(straps: &[Rect], y: Nm) -> (Vec<Rect>, Rect) {
    let half = VIA1_SIZE.half();
    let vias: Vec<Rect> = straps
        .iter()
        .map(|strap| strap.center().x)
        .map(|x| Rect::new(x - half, y - half, x + half, y + half))
        .collect();
    let reach = refcells_cell::bounding_box(&vias).expect("at least one strap");
    let line = Rect::new(reach.x0 - M2_ENDCAP, y - M2_WIDTH.half(), reach.x1 + M2_ENDCAP, y + M2_WIDTH.half());
    (vias, line)
}

/// The strap's column stretched over the height of `other`.
pub(crate) fn column(strap: &Rect, other: &Rect) -> Rect {
    Rect::new(strap.x0, strap.y0.min(other.y0), strap.x1, strap.y1.max(other.y1))
}

/// A Via1 centred on (`x`, `y`).
pub fn via_at(x: Nm, y: Nm) -> Rect {
    let half = VIA1_SIZE.half();
    Rect::new(x - half, y - half, x + half, y + half)
}

/// A straight Metal2 link with a Via1 at each end.
pub(crate) fn link_on_metal2(cell: &mut Cell, from: Point, to: Point) {
    let vias = [via_at(from.x, from.y), via_at(to.x, to.y)];
    for via in vias {
        cell.rect(VIA1, via);
    }
    cell.rect(METAL2.drawing, vias[0].union(&vias[1]).grown(M2_ENDCAP));
}

/// A diode's drain strap joined into its gate strip in Metal1.
pub fn join_diode(cell: &mut Cell, gate_strip: Rect, drain: Rect) {
    cell.rect(METAL1.drawing, Rect::new(drain.x0, drain.y1, drain.x1, gate_strip.y0));
    cell.rect(METAL1.drawing, gate_strip.union(&Rect::new(drain.x0, gate_strip.y0, drain.x1, gate_strip.y1)));
}

/// One pSD, ThickGateOx and NWell over every shape drawn since
/// `first_shape`, so that no gap between units falls under a space rule.
pub fn merge_implants(cell: &mut Cell, first_shape: usize) {
    for layer in [PSD, THICKGATEOX, NWELL] {
        let pieces: Vec<Rect> =
            cell.shapes[first_shape..].iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
        if let Some(whole) = refcells_cell::bounding_box(&pieces) {
            cell.rect(layer, whole);
        }
    }
}

/// `value` rounded down to the grid.
pub fn snap_down(value: Nm) -> Nm {
    Nm(value.0 - value.0.rem_euclid(refcells_units::GRID.0))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use refcells_cell::Layer;

    fn mos(kind: DeviceKind, width: f64, length: f64, fingers: u32) -> Result<Mos> {
        let oxide = kind.oxide();
        Mos::new(
            "M1",
            kind,
            Width::from_um(width, oxide).unwrap(),
            Length::from_um(length, oxide).unwrap(),
            Fingers::new(fingers).unwrap(),
            Multiplier::ONE,
        )
    }

    #[test]
    fn kinds_by_model_name() {
        assert_eq!("sg13_hv_nmos".parse::<DeviceKind>().unwrap(), DeviceKind::HvNmos);
        let error = "nokit".parse::<DeviceKind>().unwrap_err().to_string();
        assert!(error.contains("unknown device kind 'nokit'"), "{error}");
        assert!(error.contains("sg13_lv_pmos"), "{error}");
    }

    #[test]
    fn thin_length_on_thick_device_is_refused() {
        let thin = Length::from_um(0.13, Oxide::Thin).unwrap();
        let width = Width::from_um(1.0, Oxide::Thick).unwrap();
        let one = Fingers::new(1).unwrap();
        assert!(Mos::new("M13", DeviceKind::HvNmos, width, thin, one, Multiplier::ONE).is_err());
    }

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn gap(a: &Rect, b: &Rect) -> Nm {
        (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
    }

    #[test]
    fn finger_under_the_minimum_is_refused() {
        assert!(Width::from_um(0.145, Oxide::Thin).is_err());
        assert!(Width::new(Nm(145), Oxide::Thin).is_err());
        assert!(mos(DeviceKind::LvNmos, 0.15, 10.0, 1).is_ok());
    }

    #[test]
    fn narrow_finger_gets_contacts_on_widened_diffusion() {
        let device = mos(DeviceKind::LvNmos, 0.15, 10.0, 2).unwrap();
        assert!(device.widened());
        assert!(!mos(DeviceKind::LvNmos, 0.3, 10.0, 1).unwrap().widened());
        let mut cell = Cell::new("narrow");
        let unit = device.draw_unit(&mut cell, Point::default());
        let activ = shapes(&cell, ACTIV);
        let fingers: Vec<Rect> = shapes(&cell, GATPOLY).into_iter().filter(|g| g.y0 < Nm::ZERO).collect();
        let contacts: Vec<Rect> = shapes(&cell, CONT).into_iter().filter(|c| c.y1 < unit.gate_strip.y0).collect();
        assert_eq!(fingers.len(), 2);
        assert_eq!(contacts.len(), 3);
        assert_eq!(activ[0].height(), Nm(150));

        for contact in &contacts {
            // Cnt.c inside one widening, Cnt.f and Gat.d from the gates
            let pad = activ[1..].iter().find(|pad| pad.contains(contact)).expect("a widening holds the contact");
            assert!(pad.grown(-CONT_IN_ACTIV).contains(contact), "{pad:?} {contact:?}");
            assert!(pad.width() >= PAD_WIDTH && pad.height() >= PAD_WIDTH);
            for finger in &fingers {
                assert!(gap(contact, finger) >= ACTIV_CONT_TO_GATE);
                assert!(gap(pad, finger) >= GATE_TO_ACTIV, "{pad:?} {finger:?}");
            }

            // a strap over it, at least the M1.d area of 0.09 um2
            let strap = unit.source_straps.iter().chain(&unit.drain_straps).find(|s| s.contains(contact)).unwrap();
            assert!(strap.width().0 * strap.height().0 >= 90_000);
            assert!(strap.y1 - contact.y1 >= M1_ENDCAP && contact.y0 - strap.y0 >= M1_ENDCAP);
            assert!(unit.gate_strip.y0 - strap.y1 >= M1_SPACE);
        }
    }

    #[test]
    fn stack_has_a_contacted_node_between_every_two_units() {
        let device = mos(DeviceKind::LvNmos, 0.15, 10.0, 1).unwrap().stacked(Series::new(3).unwrap()).unwrap();
        let mut cell = Cell::new("stack");
        let unit = device.draw_unit(&mut cell, Point::default());
        assert_eq!(unit.inner_straps.len(), 2);
        let fingers: Vec<Rect> = shapes(&cell, GATPOLY).into_iter().filter(|g| g.y0 < Nm::ZERO).collect();
        for pair in fingers.windows(2) {
            let between = Rect::new(pair[0].x1, Nm::ZERO, pair[1].x0, device.width.nm());
            let strap = unit.inner_straps.iter().find(|s| s.x0 > between.x0 && s.x1 < between.x1).expect("inner strap");
            let contacts = shapes(&cell, CONT).into_iter().filter(|c| strap.contains(c)).count();
            assert_eq!(contacts, 1);
        }

        let terminals = Terminals { drain: "VO".into(), gate: "G2".into(), source: "VSS".into(), bulk: "VSS".into() };
        let chain: Vec<[String; 4]> = device.devices(&terminals).into_iter().map(|d| d.terminals).collect();
        assert_eq!(chain[0], ["VO", "G2", "M1_N1", "VSS"].map(String::from));
        assert_eq!(chain[2], ["M1_N2", "G2", "VSS", "VSS"].map(String::from));
        let error = mos(DeviceKind::LvNmos, 1.0, 1.0, 2).unwrap().stacked(Series::new(2).unwrap()).unwrap_err();
        assert!(error.to_string().contains("one finger"), "{error}");
    }

    #[test]
    fn long_stack_folds_into_rows_joined_end_to_start() {
        let device = mos(DeviceKind::LvNmos, 0.4, 10.0, 1).unwrap().stacked(Series::new(32).unwrap()).unwrap();
        assert_eq!(device.fold(FOLD_LENGTH), [8, 8, 8, 8]);
        let nine = device.clone().stacked(Series::new(9).unwrap()).unwrap();
        assert_eq!(nine.fold(Nm(50_000)), [3, 3, 3]);
        assert_eq!(nine.fold(Nm(60_000)), [5, 4]);
        assert_eq!(nine.fold(FOLD_LENGTH), [9]);

        let mut cell = Cell::new("folded");
        let stack = device.draw_stack(&mut cell, Point::default(), FOLD_LENGTH);
        assert_eq!(stack.rows.len(), 4);
        for row in &stack.rows {
            assert!(row.activ.width() <= FOLD_LENGTH);
        }
        for pair in stack.rows.windows(2) {
            assert!(pair[1].activ.y0 - pair[0].gate_strip.y1 >= M1_SPACE);
        }

        // the drain at the first row's left, the source at the last row's
        // left, and one via pair between each row end and the next start
        assert_eq!(stack.drain, stack.rows[0].straps[0]);
        assert_eq!(stack.source, stack.rows[3].straps[0]);
        let vias = shapes(&cell, VIA1);
        assert_eq!(vias.len(), 6);
        let ends = [(0, 8), (1, 8), (1, 0), (2, 0), (2, 8), (3, 8)];
        for (via, (row, region)) in vias.iter().zip(ends) {
            assert!(stack.rows[row].straps[region].contains(via), "{via:?} row {row} region {region}");
        }
        for link in &stack.links {
            assert!(stack.links.iter().any(|other| other != link && gap(link, other) <= Nm::ZERO));
        }

        // one gate: every row's strip reaches the spine
        let metal: Vec<Rect> = shapes(&cell, METAL1.drawing);
        for row in &stack.rows {
            let joint = Rect::new(stack.gate.x1, row.gate_strip.y0, row.gate_strip.x0, row.gate_strip.y1);
            assert!(metal.contains(&joint), "{joint:?}");
        }
        assert!(stack.gate.x1 <= stack.rows[0].straps[0].x0 - M1_SPACE);
    }

    #[test]
    fn fingers_share_diffusion() {
        let device = mos(DeviceKind::LvNmos, 1.0, 1.0, 4).unwrap();
        // 0.34 at each end, four 1 um gates, three 0.38 um inner regions
        assert_eq!(device.activ_length(), Nm(340 * 2 + 4000 + 380 * 3));
        let mut cell = Cell::new("four");
        let unit = device.draw_unit(&mut cell, Point::default());
        assert_eq!(unit.source_straps.len(), 3);
        assert_eq!(unit.drain_straps.len(), 2);
        let gates = cell.shapes.iter().filter(|s| s.layer == GATPOLY).count();
        assert_eq!(gates, 5);
    }

    #[test]
    fn contacts_keep_their_rules() {
        let device = mos(DeviceKind::LvPmos, 2.0, 10.0, 1).unwrap();
        let mut cell = Cell::new("p");
        let unit = device.draw_unit(&mut cell, Point::default());
        let activ = unit.activ;
        for shape in cell.shapes.iter().filter(|s| s.layer == CONT) {
            let rect = shape.rect;
            assert_eq!(rect.width(), CONT_SIZE);
            if rect.y1 <= activ.y1 {
                assert!(activ.grown(-CONT_IN_ACTIV).contains(&rect), "{rect:?}");
            } else {
                assert!(rect.y0 - activ.y1 >= POLY_CONT_TO_ACTIV);
                assert!(unit.gate_strip.grown(-CONT_IN_POLY).contains(&rect));
            }
        }
        let psd = cell.shapes.iter().find(|s| s.layer == PSD).unwrap().rect;
        assert!(psd.y0 <= activ.y0 - PSD_AROUND_PGATE);
        assert!(cell.shapes.iter().any(|s| s.layer == NWELL));
        assert!(!cell.shapes.iter().any(|s| s.layer == THICKGATEOX));
    }

    #[test]
    fn thick_device_gets_its_oxide() {
        let device = mos(DeviceKind::HvNmos, 2.0, 2.0, 1).unwrap();
        let mut cell = Cell::new("hv");
        let unit = device.draw_unit(&mut cell, Point::default());
        let oxide = cell.shapes.iter().find(|s| s.layer == THICKGATEOX).unwrap().rect;
        assert!(oxide.contains(&unit.activ.grown(TGO_AROUND_ACTIV)));
        assert!(!cell.shapes.iter().any(|s| s.layer == PSD || s.layer == NWELL));
    }
}
