// ============================================================================
// iso.rs: isolated p-well on nBuLay with its tie rings
// ============================================================================

use refcells_cell::{Cell, Rect};

use crate::layers::*;
use crate::mos::DeviceKind;
use crate::ring::{ring_hole, GuardRing, PlacedRing, Tie};
use crate::rules::*;
use crate::{fail, Result};

/// The shapes and devices of a cell up to a point, so that a primitive can
/// take in everything drawn after it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mark {
    pub shapes: usize,
    pub devices: usize,
}

impl Mark {
    pub fn at(cell: &Cell) -> Mark {
        Mark { shapes: cell.shapes.len(), devices: cell.devices.len() }
    }
}

/// An NMOS well of its own: an inner ring of p-well tie on the `body` net,
/// an NWell ring with its N+ tie on the `well` net, and nBuLay under both
/// and the hole. The NWell's hole is left open, so the p-well inside sits
/// on nBuLay apart from the substrate.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct IsoWell {
    pub body: String,
    pub well: String,
}

/// The drawn well: the body ring, the NWell ring's tie, and the outer
/// edges of the NWell and the nBuLay.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedIsoWell {
    pub body: PlacedRing,
    pub well: PlacedRing,
    pub nwell: Rect,
    pub nbulay: Rect,
}

impl IsoWell {
    pub fn new(body: &str, well: &str) -> IsoWell {
        IsoWell { body: body.to_string(), well: well.to_string() }
    }

    fn check(&self, cell: &Cell, since: Mark) -> Result<()> {
        if self.body == self.well {
            return fail(format!("the isolated well's body and NWell are both on {}", self.body));
        }
        let shapes = &cell.shapes[since.shapes..];
        if shapes.is_empty() {
            return fail("an isolated well needs devices inside it");
        }
        if let Some(shape) = shapes.iter().find(|s| [NWELL, NBULAY, PSD].contains(&s.layer)) {
            return fail(format!("{} is drawn inside the isolated well, which holds NMOS alone", shape.layer.name));
        }
        for device in &cell.devices[since.devices..] {
            let [.., bulk] = &device.terminals;
            if device.model == DeviceKind::LvPmos.model() {
                return fail(format!("{}: a PMOS cannot sit in the isolated p-well", device.name));
            }
            if *bulk != self.body {
                return fail(format!("{}: bulk {bulk} is not the isolated well's body {}", device.name, self.body));
            }
        }
        Ok(())
    }

    /// Draws the rings and the nBuLay around every shape drawn since
    /// `since`. Every device added since then must have the body as bulk.
    pub fn draw(&self, cell: &mut Cell, since: Mark) -> Result<PlacedIsoWell> {
        self.check(cell, since)?;
        let hole = ring_hole(&cell.shapes[since.shapes..]);

        // LU.b: the middle of the hole lies furthest from the tie
        let reach = hole.width().min(hole.height()).half();
        if reach > LATCHUP_TIE_REACH {
            return fail(format!("the isolated well's hole leaves diffusion {} um from its tie", reach.um()));
        }

        let body = GuardRing::new(Tie::Substrate, &self.body).draw(cell, hole);
        let devices = cell.shapes[since.shapes..].iter().filter(|s| s.layer == ACTIV).map(|s| s.rect);
        if let Some(floating) = off_the_pwell(&body, devices.collect()) {
            let centre = floating.center();
            return fail(format!(
                "Activ at ({}, {}) um is too far from the body ring for Magic's pwell to join it",
                centre.x.um(),
                centre.y.um()
            ));
        }

        // NWell ring with its tie in the middle, nBuLay out to nmosi.b
        let margin = (NWELL_RING_WIDTH - TIE_WIDTH).half();
        let tie_hole = body.outer.grown(NWELL_TO_ISO_ACTIV + margin);
        let well = GuardRing::new(Tie::WellRing, &self.well).draw(cell, tie_hole);
        let nwell = well.outer.grown(margin);
        let nbulay = body.outer.grown(NBULAY_AROUND_ISO);
        debug_assert!(nwell.contains(&nbulay));
        cell.rect(NBULAY, nbulay);

        Ok(PlacedIsoWell { body, well, nwell, nbulay })
    }
}

/// Whether Magic's pwell around two pieces of diffusion is one piece. It is
/// grown from each and closed over a gap only where the two face each other.
fn pwell_joins(a: &Rect, b: &Rect) -> bool {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    let reach = PWELL_GROWTH * 2 + PWELL_CLOSED_GAP;
    let facing = PWELL_GROWTH * 2;
    (dx <= reach && dy < facing) || (dy <= reach && dx < facing)
}

/// The first piece of `activ` whose pwell Magic would leave apart from the
/// body ring's. Its device's bulk would float in the extracted netlist.
fn off_the_pwell(body: &PlacedRing, mut activ: Vec<Rect>) -> Option<Rect> {
    let mut joined = vec![body.bottom, body.top, body.left, body.right];
    while let Some(index) = activ.iter().position(|a| joined.iter().any(|j| pwell_joins(a, j))) {
        joined.push(activ.swap_remove(index));
    }
    activ.first().copied()
}

impl PlacedIsoWell {
    /// The hole of the NWell ring.
    pub fn nwell_hole(&self) -> Rect {
        self.well.outer.grown(-(NWELL_RING_WIDTH - TIE_WIDTH).half() - TIE_WIDTH)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mos::{Mos, Terminals};
    use refcells_cell::{Layer, Point, Shape};
    use refcells_units::{Fingers, Length, Multiplier, Nm, Series, Width};

    fn stack(kind: DeviceKind, bulk: &str) -> (Cell, Mark) {
        let oxide = kind.oxide();
        let mos = Mos::new(
            "M13",
            kind,
            Width::from_um(1.0, oxide).unwrap(),
            Length::from_um(4.0, oxide).unwrap(),
            Fingers::new(1).unwrap(),
            Multiplier::ONE,
        )
        .unwrap()
        .stacked(Series::new(3).unwrap())
        .unwrap();
        let terminals = Terminals { drain: "VREF".into(), gate: "D".into(), source: "VSS".into(), bulk: bulk.into() };
        let mut cell = Cell::new("iso");
        let mark = Mark::at(&cell);
        for device in mos.devices(&terminals) {
            cell.device(device);
        }
        mos.draw_unit(&mut cell, Point::default());
        (cell, mark)
    }

    fn drawn() -> (Cell, PlacedIsoWell) {
        let (mut cell, mark) = stack(DeviceKind::HvNmos, "VB");
        let placed = IsoWell::new("VB", "VDD").draw(&mut cell, mark).unwrap();
        (cell, placed)
    }

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn gap(a: &Rect, b: &Rect) -> Nm {
        (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
    }

    fn sides(ring: &PlacedRing) -> [Rect; 4] {
        [ring.bottom, ring.top, ring.left, ring.right]
    }

    fn hole_of(ring: &PlacedRing) -> Rect {
        Rect::new(ring.left.x1, ring.bottom.y1, ring.right.x0, ring.top.y0)
    }

    #[test]
    fn both_rings_are_closed_and_contacted() {
        let (cell, placed) = drawn();
        let activ = shapes(&cell, ACTIV);
        let metal = shapes(&cell, METAL1.drawing);
        let contacts = shapes(&cell, CONT);
        for ring in [&placed.body, &placed.well] {
            for side in [ring.left, ring.right] {
                assert_eq!(side.y0, ring.bottom.y1);
                assert_eq!(side.y1, ring.top.y0);
            }
            for side in sides(ring) {
                assert!(activ.contains(&side) && metal.contains(&side), "{side:?}");
                assert!(contacts.iter().filter(|c| side.contains(c)).count() >= 2, "{side:?}");
            }
        }
    }

    #[test]
    fn body_ring_is_p_tie_and_well_ring_is_n_tie() {
        let (cell, placed) = drawn();
        let psd = shapes(&cell, PSD);
        let nwell = shapes(&cell, NWELL);
        assert_eq!(refcells_cell::bounding_box(&psd), Some(placed.body.outer.grown(PSD_AROUND_TIE)));
        let inside = hole_of(&placed.body).grown(-PSD_AROUND_TIE);
        assert!(psd.iter().all(|p| gap(p, &inside) >= Nm::ZERO));
        for side in sides(&placed.body) {
            assert!(nwell.iter().all(|n| gap(n, &side) >= NWELL_TO_ISO_ACTIV));
        }
        // the NWell frame covers its bounding box less its hole
        for side in sides(&placed.well) {
            let enclosed = side.grown(NWELL_AROUND_NTIE);
            assert!(placed.nwell.contains(&enclosed) && gap(&enclosed, &placed.nwell_hole()) >= Nm::ZERO, "{side:?}");
            assert!(psd.iter().all(|p| gap(p, &side) > Nm::ZERO));
        }
    }

    #[test]
    fn nwell_is_a_ring_with_an_open_hole() {
        let (cell, placed) = drawn();
        let nwell = shapes(&cell, NWELL);
        assert_eq!(nwell.len(), 4);
        let hole = placed.nwell_hole();
        assert_eq!(refcells_cell::bounding_box(&nwell), Some(placed.nwell));
        assert!(nwell.iter().all(|n| gap(n, &hole) >= Nm::ZERO), "NWell in the hole");
        assert_eq!(hole.grown(NWELL_RING_WIDTH), placed.nwell);

        // every device and the body ring lie in the hole, NW.d1 from the thick N+ Activ
        assert!(hole.contains(&placed.body.outer.grown(NWELL_TO_ISO_ACTIV)));
        let thick = shapes(&cell, THICKGATEOX);
        for activ in shapes(&cell, ACTIV).iter().filter(|a| thick.iter().any(|t| t.contains(a))) {
            assert!(hole.grown(-NWELL_TO_HV_NACTIV).contains(activ), "{activ:?}");
        }
    }

    #[test]
    fn nbulay_keeps_its_rules() {
        let (cell, placed) = drawn();
        let nbulay = shapes(&cell, NBULAY);
        assert_eq!(nbulay, [placed.nbulay]);
        let nbulay = placed.nbulay;
        assert!(nbulay.width().min(nbulay.height()) >= NBULAY_WIDTH);

        // nmosi.b over every Activ in the hole, the body ring's included
        let hole = placed.nwell_hole();
        for activ in shapes(&cell, ACTIV).iter().filter(|a| hole.contains(a)) {
            assert!(nbulay.grown(-NBULAY_AROUND_ISO).contains(activ), "{activ:?}");
        }

        // nmosi.d: NWell AND nBuLay at least 0.62 wide on every side
        let nwell = placed.nwell;
        assert!(nwell.contains(&nbulay));
        let inner = placed.nwell_hole();
        for width in [inner.x0 - nbulay.x0, nbulay.x1 - inner.x1, inner.y0 - nbulay.y0, nbulay.y1 - inner.y1] {
            assert!(width >= NWELL_NBULAY_WIDTH, "{width:?}");
        }
    }

    #[test]
    fn devices_sit_close_enough_for_one_magic_pwell() {
        let (cell, placed) = drawn();
        let hole = hole_of(&placed.body);
        let devices: Vec<Rect> = shapes(&cell, ACTIV).into_iter().filter(|a| hole.contains(a)).collect();
        let reach = refcells_cell::bounding_box(&devices).unwrap();
        for gap in [reach.x0 - hole.x0, hole.x1 - reach.x1, reach.y0 - hole.y0, hole.y1 - reach.y1] {
            assert!(gap <= PWELL_GROWTH * 2 + PWELL_CLOSED_GAP, "{gap:?}");
        }
        assert!(cell.devices.iter().all(|d| d.terminals[3] == "VB"));
        let tie_hole = placed.body.outer.grown(NWELL_TO_ISO_ACTIV + (NWELL_RING_WIDTH - TIE_WIDTH).half());
        assert_eq!(hole_of(&placed.well), tie_hole);
    }

    #[test]
    fn substrate_ring_around_the_well_clears_nwell_and_nbulay() {
        let (cell, placed) = drawn();
        let ring = GuardRing::new(Tie::Substrate, "VSS");
        let hole = ring.hole(&cell.shapes);
        assert_eq!(hole, placed.nbulay.grown(NBULAY_TO_PACTIV).union(&placed.nwell.grown(NWELL_TO_PTIE)));
        assert!(!ring_hole(&cell.shapes).contains(&hole));
    }

    #[test]
    fn foreign_devices_are_refused() {
        let (mut cell, mark) = stack(DeviceKind::HvNmos, "VSS");
        let error = IsoWell::new("VB", "VDD").draw(&mut cell, mark).unwrap_err().to_string();
        assert!(error.contains("M13_1: bulk VSS is not the isolated well's body VB"), "{error}");

        let (mut cell, mark) = stack(DeviceKind::LvPmos, "VB");
        let error = IsoWell::new("VB", "VDD").draw(&mut cell, mark).unwrap_err().to_string();
        assert!(error.contains("inside the isolated well"), "{error}");

        let (mut cell, mark) = stack(DeviceKind::HvNmos, "VB");
        cell.shapes.retain(|s| s.layer != PSD && s.layer != NWELL);
        cell.devices[0].model = DeviceKind::LvPmos.model().into();
        let error = IsoWell::new("VB", "VDD").draw(&mut cell, mark).unwrap_err().to_string();
        assert!(error.contains("M13_1: a PMOS cannot sit"), "{error}");

        let (mut cell, mark) = stack(DeviceKind::HvNmos, "VB");
        assert!(IsoWell::new("VB", "VB").draw(&mut cell, mark).is_err());
        let mut empty = Cell::new("empty");
        let mark = Mark::at(&empty);
        assert!(IsoWell::new("VB", "VDD").draw(&mut empty, mark).is_err());
    }

    #[test]
    fn device_off_the_magic_pwell_is_refused() {
        // two wide strips set the hole, and a small one between them lies
        // 2 um from each, over the 1.10 um that Magic's pwell bridges
        let mut cell = Cell::new("apart");
        let mark = Mark::at(&cell);
        for (x0, y0, x1, y1) in [(0, 0, 20_000, 1000), (0, 6000, 20_000, 7000), (9000, 3000, 11_000, 4000)] {
            cell.shapes.push(Shape { layer: ACTIV, rect: Rect::new(Nm(x0), Nm(y0), Nm(x1), Nm(y1)) });
        }
        let error = IsoWell::new("VB", "VDD").draw(&mut cell.clone(), mark).unwrap_err().to_string();
        assert!(error.contains("Activ at (10, 3.5) um is too far"), "{error}");

        // 1.10 um from the lower strip it is joined
        cell.shapes[2].rect = Rect::new(Nm(9000), Nm(2100), Nm(11_000), Nm(3100));
        assert!(IsoWell::new("VB", "VDD").draw(&mut cell.clone(), mark).is_ok());
        cell.shapes[2].rect = Rect::new(Nm(9000), Nm(2105), Nm(11_000), Nm(3105));
        assert!(IsoWell::new("VB", "VDD").draw(&mut cell, mark).is_err());
    }

    #[test]
    fn hole_too_wide_for_latch_up_is_refused() {
        let mut cell = Cell::new("wide");
        let mark = Mark::at(&cell);
        let side = Nm(41_000);
        cell.shapes.push(Shape { layer: ACTIV, rect: Rect::new(Nm::ZERO, Nm::ZERO, side, side) });
        let error = IsoWell::new("VB", "VDD").draw(&mut cell, mark).unwrap_err().to_string();
        assert!(error.contains("from its tie"), "{error}");
    }
}
