// ============================================================================
// ring.rs: contacted guard ring of substrate or well tie
// ============================================================================

use refcells_cell::{Cell, Layer, Rect, Shape};
use refcells_units::Nm;

use crate::layers::*;
use crate::mos::Mos;
use crate::rules::*;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tie {
    /// pSD Activ in the substrate.
    Substrate,
    /// Activ without pSD, inside an NWell that the ring draws.
    Well,
    /// Activ without pSD in an NWell ring of its own, whose hole is left
    /// p-type for an isolated well.
    WellRing,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GuardRing {
    pub tie: Tie,
    pub net: String,
}

/// The drawn ring: its four sides in Metal1 and its outer edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedRing {
    pub bottom: Rect,
    pub top: Rect,
    pub left: Rect,
    pub right: Rect,
    pub outer: Rect,
}

// Space from each layer of the devices to the ring's diffusion. The 0.45 um
// from Activ holds the ring's pSD 0.40 um from a thick-oxide gate (pSD.j1).
fn ring_clearance(layer: Layer) -> Option<Nm> {
    match layer {
        l if l == ACTIV => Some(PSD_AROUND_TIE + PSD_TO_NGATE_THICK),
        l if l == GATPOLY => Some(M1_SPACE),
        l if l == METAL1.drawing => Some(M1_SPACE),
        l if l == METAL2.drawing => Some(M1_SPACE),
        l if l == PSD => Some(Nm(100)),
        l if l == THICKGATEOX => Some(TGO_TO_ACTIV),
        _ => None,
    }
}

// A substrate tie also keeps its space from an NWell (NW.f) and from nBuLay
// (NBL.f) in its hole. A well tie shares the NWell of the devices.
fn substrate_clearance(layer: Layer) -> Option<Nm> {
    match layer {
        l if l == NWELL => Some(NWELL_TO_PTIE),
        l if l == NBULAY => Some(NBULAY_TO_PACTIV),
        l => ring_clearance(l),
    }
}

fn hole_around(shapes: &[Shape], clearance: impl Fn(Layer) -> Option<Nm>) -> Rect {
    let grown = shapes.iter().filter_map(|shape| clearance(shape.layer).map(|by| shape.rect.grown(by)));
    grown.reduce(|hole, rect| hole.union(&rect)).expect("shapes inside a ring")
}

/// The hole of a ring that keeps its clearance from every device layer of
/// the shapes given. Wells in the hole are left to `GuardRing::hole`.
pub fn ring_hole(shapes: &[Shape]) -> Rect {
    hole_around(shapes, ring_clearance)
}

impl GuardRing {
    pub fn new(tie: Tie, net: &str) -> GuardRing {
        GuardRing { tie, net: net.to_string() }
    }

    /// The hole of this ring around `shapes`. A substrate ring also clears
    /// any NWell and nBuLay among them.
    pub fn hole(&self, shapes: &[Shape]) -> Rect {
        match self.tie {
            Tie::Substrate => hole_around(shapes, substrate_clearance),
            Tie::Well | Tie::WellRing => ring_hole(shapes),
        }
    }

    /// Draws a closed ring whose hole is exactly `hole`.
    pub fn draw(&self, cell: &mut Cell, hole: Rect) -> PlacedRing {
        let outer = hole.grown(TIE_WIDTH);
        let bottom = Rect::new(outer.x0, outer.y0, outer.x1, hole.y0);
        let top = Rect::new(outer.x0, hole.y1, outer.x1, outer.y1);
        let left = Rect::new(outer.x0, hole.y0, hole.x0, hole.y1);
        let right = Rect::new(hole.x1, hole.y0, outer.x1, hole.y1);

        for side in [bottom, top, left, right] {
            cell.rect(ACTIV, side);
            cell.rect(METAL1.drawing, side);
        }

        // contact rows along the long sides, columns between them
        let inset = (TIE_WIDTH - CONT_SIZE).half();
        let span = outer.width() - inset * 2;
        for x in Mos::contact_starts(outer.x0 + inset, span) {
            for y in [outer.y0 + inset, hole.y1 + inset] {
                cell.rect(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
            }
        }
        let clear = inset + CONT_SIZE + (CONT_PITCH - CONT_SIZE);
        let first = outer.y0 + clear;
        let last = outer.y1 - clear;
        if last > first {
            for y in Mos::contact_starts(first, last - first) {
                for x in [outer.x0 + inset, hole.x1 + inset] {
                    cell.rect(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
                }
            }
        }

        match self.tie {
            Tie::Substrate => frame(cell, PSD, outer.grown(PSD_AROUND_TIE), hole.grown(-PSD_AROUND_TIE)),
            Tie::Well => cell.rect(NWELL, outer.grown(NWELL_AROUND_NTIE)),
            Tie::WellRing => {
                let margin = (NWELL_RING_WIDTH - TIE_WIDTH).half();
                frame(cell, NWELL, outer.grown(margin), hole.grown(-margin));
            }
        }

        PlacedRing { bottom, top, left, right, outer }
    }
}

/// Four rectangles of `layer` between `outer` and `inner`.
fn frame(cell: &mut Cell, layer: Layer, outer: Rect, inner: Rect) {
    cell.rect(layer, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0));
    cell.rect(layer, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1));
    cell.rect(layer, Rect::new(outer.x0, inner.y0, inner.x0, inner.y1));
    cell.rect(layer, Rect::new(inner.x1, inner.y0, outer.x1, inner.y1));
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn hole() -> Rect {
        Rect::new(Nm(0), Nm(0), Nm(10_000), Nm(4_000))
    }

    fn contacts(cell: &Cell) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == CONT).map(|s| s.rect).collect()
    }

    #[test]
    fn ring_is_closed_and_contacted() {
        let mut cell = Cell::new("ring");
        let ring = GuardRing::new(Tie::Substrate, "VSS").draw(&mut cell, hole());
        assert_eq!(ring.outer, hole().grown(TIE_WIDTH));
        let activ: Vec<&Shape> = cell.shapes.iter().filter(|s| s.layer == ACTIV).collect();
        assert_eq!(activ.len(), 4);

        // every corner of the hole is met by two sides
        for side in [ring.left, ring.right] {
            assert_eq!(side.y0, ring.bottom.y1);
            assert_eq!(side.y1, ring.top.y0);
        }

        // contacts inside the tie, at least the contact space apart, none in the hole
        let cuts = contacts(&cell);
        assert!(cuts.len() > 40);
        for (index, a) in cuts.iter().enumerate() {
            assert!(ring.outer.contains(a));
            assert!(!hole().grown(Nm(-1)).contains(a));
            for b in &cuts[index + 1..] {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(dx.max(dy) >= Nm(200), "{a:?} {b:?}");
            }
        }
    }

    #[test]
    fn substrate_tie_gets_psd_and_well_tie_gets_nwell() {
        let mut substrate = Cell::new("sub");
        GuardRing::new(Tie::Substrate, "VSS").draw(&mut substrate, hole());
        assert_eq!(substrate.shapes.iter().filter(|s| s.layer == PSD).count(), 4);
        assert!(!substrate.shapes.iter().any(|s| s.layer == NWELL));

        let mut well = Cell::new("well");
        let ring = GuardRing::new(Tie::Well, "VDD").draw(&mut well, hole());
        let nwell = well.shapes.iter().find(|s| s.layer == NWELL).unwrap().rect;
        assert_eq!(nwell, ring.outer.grown(NWELL_AROUND_NTIE));
        assert!(!well.shapes.iter().any(|s| s.layer == PSD));
    }
}
