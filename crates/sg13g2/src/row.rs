// ============================================================================
// row.rs: one row of devices in a guard ring, placed and wired
// ============================================================================

use std::collections::BTreeMap;

use refcells_cell::{Cell, Point, PortUse, Rect};
use refcells_units::Nm;

use crate::layers::*;
use crate::mos::{join_diode, merge_implants, metal2_line, Mos, PlacedUnit, Terminals};
use crate::ring::{GuardRing, PlacedRing};
use crate::rules::*;
use crate::{fail, label_ports, Result};

/// A device of the row with the nets on its terminals.
#[derive(Debug, Clone, PartialEq)]
pub struct RowDevice {
    pub mos: Mos,
    pub terminals: Terminals,
}

/// Devices of one kind and finger width, left to right, in one ring whose
/// net is every device's bulk. A stack is drawn whole on one diffusion.
///
/// Gates are joined in Metal1 between neighbours on the same net, a device
/// whose drain is its gate is joined to its gate strip, drains of one net are
/// linked in Metal2, and sources go down to the ring or to a Metal1 rail of
/// their net below the row.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub devices: Vec<RowDevice>,
    pub ring: GuardRing,
}

struct Unit<'a> {
    device: &'a RowDevice,
    placed: PlacedUnit,
}

fn span(rects: &[Rect]) -> Rect {
    refcells_cell::bounding_box(rects).expect("at least one rectangle")
}

fn overlaps_x(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1
}

impl Row {
    fn check(&self) -> Result<()> {
        let Some(first) = self.devices.first() else {
            return fail("a row needs at least one device");
        };
        for device in &self.devices {
            let name = &device.mos.name;
            if device.mos.kind != first.mos.kind || device.mos.width != first.mos.width {
                return fail(format!("{name}: every device of a row has the kind and finger width of the first"));
            }
            if device.mos.series.get() > 1 && device.mos.multiplier.get() > 1 {
                return fail(format!("{name}: parallel copies of a stack are not placed in a row"));
            }
            if device.mos.activ_length() > FOLD_LENGTH {
                return fail(format!(
                    "{name}: a stack of {} units is {} um long, over one row of {} um, and a row does not fold it",
                    device.mos.series.get(),
                    device.mos.activ_length().um(),
                    FOLD_LENGTH.um()
                ));
            }
            if device.terminals.bulk != self.ring.net {
                return fail(format!("{name}: bulk {} is not the ring's net {}", device.terminals.bulk, self.ring.net));
            }
        }

        // a net plays one role in a row, apart from diodes and the ring
        let gates: Vec<&String> = self.devices.iter().map(|d| &d.terminals.gate).collect();
        for device in &self.devices {
            let terminals = &device.terminals;
            let diode = terminals.drain == terminals.gate;
            if !diode && gates.contains(&&terminals.drain) {
                return fail(format!("{}: drain net {} is a gate net of the row", device.mos.name, terminals.drain));
            }
            if terminals.source != self.ring.net && gates.contains(&&terminals.source) {
                return fail(format!("{}: source net {} is a gate net of the row", device.mos.name, terminals.source));
            }
            let capacitor = terminals.drain == self.ring.net && terminals.source == self.ring.net;
            if !capacitor && self.devices.iter().any(|other| other.terminals.drain == terminals.source) {
                return fail(format!("{}: source net {} is a drain net of the row", device.mos.name, terminals.source));
            }
        }
        Ok(())
    }

    /// Draws the row and its ring into `cell`, adds the devices, and labels
    /// each of `ports` on a piece of its net.
    pub fn draw(&self, cell: &mut Cell, ports: &[(&str, PortUse)]) -> Result<PlacedRing> {
        self.check()?;
        let first_shape = cell.shapes.len();

        // placement
        let mut units = Vec::new();
        let mut x = Nm::ZERO;
        for device in &self.devices {
            for netlisted in device.mos.devices(&device.terminals) {
                cell.device(netlisted);
            }
            for _ in 0..device.mos.multiplier.get() {
                let placed = device.mos.draw_unit(cell, Point::new(x, Nm::ZERO));
                x = x + device.mos.activ_length() + DEVICE_GAP;
                units.push(Unit { device, placed });
            }
        }

        merge_implants(cell, first_shape);

        // gates of neighbours on one net
        for pair in units.windows(2) {
            let (left, right) = (&pair[0], &pair[1]);
            if left.device.terminals.gate == right.device.terminals.gate {
                let (a, b) = (left.placed.gate_strip, right.placed.gate_strip);
                cell.rect(METAL1.drawing, Rect::new(a.x1, a.y0, b.x0, b.y1));
            }
        }

        // diodes: drain straps up into the gate strip
        for unit in &units {
            let terminals = &unit.device.terminals;
            if terminals.drain != terminals.gate {
                continue;
            }
            for strap in &unit.placed.drain_straps {
                join_diode(cell, unit.placed.gate_strip, *strap);
            }
        }

        // drains of one net linked in Metal2, those on the ring's net go down to it
        let mut drains: BTreeMap<&String, Vec<Rect>> = BTreeMap::new();
        for unit in &units {
            let terminals = &unit.device.terminals;
            if terminals.drain != terminals.gate && terminals.drain != self.ring.net {
                drains.entry(&terminals.drain).or_default().extend(unit.placed.drain_straps.iter().copied());
            }
        }
        let mut links: Vec<(&String, Rect)> = Vec::new();
        for (net, straps) in &drains {
            if straps.len() < 2 {
                continue;
            }
            let (vias, link) = metal2_line(straps, straps[0].center().y);
            if let Some((other, _)) = links.iter().find(|(_, placed)| overlaps_x(placed, &link)) {
                return fail(format!("drain links of {net} and {other} would cross in Metal2"));
            }
            for via in vias {
                cell.rect(VIA1, via);
            }
            cell.rect(METAL2.drawing, link);
            links.push((net, link));
        }

        // sources off the ring's net on Metal1 rails below the row
        let rail_top = -(GATE_ENDCAP + M1_SPACE);
        let mut sources: BTreeMap<&String, Vec<Rect>> = BTreeMap::new();
        for unit in &units {
            sources.entry(&unit.device.terminals.source).or_default().extend(unit.placed.source_straps.iter().copied());
        }
        let mut rails: BTreeMap<&String, Rect> = BTreeMap::new();
        for (net, straps) in &sources {
            if **net == self.ring.net {
                continue;
            }
            let reach = span(straps);
            let rail = Rect::new(reach.x0, rail_top - RAIL_WIDTH, reach.x1, rail_top);
            if let Some((other, _)) = rails.iter().find(|(_, placed)| overlaps_x(placed, &rail)) {
                return fail(format!("source rails of {net} and {other} would overlap"));
            }
            for strap in straps {
                cell.rect(METAL1.drawing, Rect::new(strap.x0, rail_top, strap.x1, strap.y0));
            }
            cell.rect(METAL1.drawing, rail);
            rails.insert(net, rail);
        }

        let ring = self.ring.draw(cell, self.ring.hole(&cell.shapes[first_shape..]));

        // sources and drains on the ring's net go straight down to it
        let mut to_ring = sources.get(&self.ring.net).cloned().unwrap_or_default();
        for unit in units.iter().filter(|u| u.device.terminals.drain == self.ring.net) {
            to_ring.extend(unit.placed.drain_straps.iter().copied());
        }
        for strap in &to_ring {
            if let Some((net, _)) = rails.iter().find(|(_, rail)| overlaps_x(rail, strap)) {
                return fail(format!("a strap of {} would cross the rail of {net}", self.ring.net));
            }
            cell.rect(METAL1.drawing, Rect::new(strap.x0, ring.bottom.y1, strap.x1, strap.y0));
        }

        // ports
        label_ports(cell, ports, "row", |net| {
            if net == self.ring.net {
                Some((METAL1, ring.bottom))
            } else if let Some(rail) = rails.get(&net.to_string()) {
                Some((METAL1, *rail))
            } else if let Some(unit) = units.iter().find(|u| u.device.terminals.gate == net) {
                Some((METAL1, unit.placed.gate_strip))
            } else {
                units.iter().find(|u| u.device.terminals.drain == net).map(|u| (METAL1, u.placed.drain_straps[0]))
            }
        })?;
        Ok(ring)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mos::DeviceKind;
    use crate::ring::Tie;
    use refcells_units::{Fingers, Length, Multiplier, Oxide, Width};

    fn device(name: &str, units: u32, d: &str, g: &str, s: &str) -> RowDevice {
        RowDevice {
            mos: Mos::new(
                name,
                DeviceKind::LvNmos,
                Width::from_um(1.0, Oxide::Thin).unwrap(),
                Length::from_um(2.0, Oxide::Thin).unwrap(),
                Fingers::new(1).unwrap(),
                Multiplier::new(units).unwrap(),
            )
            .unwrap(),
            terminals: Terminals { drain: d.into(), gate: g.into(), source: s.into(), bulk: "VSS".into() },
        }
    }

    fn pair() -> Row {
        Row {
            devices: vec![device("M7", 1, "G", "G", "VSS"), device("M8", 4, "D", "G", "VO")],
            ring: GuardRing::new(Tie::Substrate, "VSS"),
        }
    }

    const PORTS: [(&str, PortUse); 4] =
        [("G", PortUse::Signal), ("D", PortUse::Signal), ("VO", PortUse::Signal), ("VSS", PortUse::Ground)];

    #[test]
    fn pair_is_placed_wired_and_labelled() {
        let mut cell = Cell::new("pair");
        let ring = pair().draw(&mut cell, &PORTS).unwrap();
        assert_eq!(cell.devices.len(), 2);
        assert_eq!(cell.labels.len(), 4);
        let activ = cell.shapes.iter().filter(|s| s.layer == ACTIV).count();
        assert_eq!(activ, 5 + 4);
        assert_eq!(cell.shapes.iter().filter(|s| s.layer == VIA1).count(), 4);
        let hole = Rect::new(ring.left.x1, ring.bottom.y1, ring.right.x0, ring.top.y0);
        for shape in cell.shapes.iter().filter(|s| s.layer == ACTIV) {
            assert!(hole.contains(&shape.rect) || ring.outer.contains(&shape.rect));
        }
    }

    #[test]
    fn thick_row_has_one_oxide_over_every_unit() {
        let mut row = pair();
        for device in &mut row.devices {
            let mos = &device.mos;
            device.mos = Mos::new(
                &mos.name,
                DeviceKind::HvNmos,
                Width::from_um(1.0, Oxide::Thick).unwrap(),
                Length::from_um(4.0, Oxide::Thick).unwrap(),
                mos.fingers,
                mos.multiplier,
            )
            .unwrap();
        }
        let mut cell = Cell::new("thick");
        row.draw(&mut cell, &PORTS).unwrap();
        let oxide: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == THICKGATEOX).map(|s| s.rect).collect();
        let whole = span(&oxide);
        assert!(oxide.contains(&whole), "no ThickGateOx spans the five units");
        assert_eq!(oxide.len(), 5 + 1);
    }

    #[test]
    fn ring_source_crossing_a_rail_is_refused() {
        let row = Row {
            devices: vec![device("M8", 2, "D", "G", "VO"), device("M7", 1, "G", "G", "VSS"), device("M9", 1, "E", "G", "VO")],
            ring: GuardRing::new(Tie::Substrate, "VSS"),
        };
        let error = row.draw(&mut Cell::new("bad"), &PORTS).unwrap_err().to_string();
        assert!(error.contains("would cross the rail of VO"), "{error}");
    }

    #[test]
    fn capacitor_has_drain_and_source_on_the_ring() {
        let row = Row {
            devices: vec![device("MS2", 2, "VSS", "G", "VSS")],
            ring: GuardRing::new(Tie::Substrate, "VSS"),
        };
        let mut cell = Cell::new("capacitor");
        let ring = row.draw(&mut cell, &[("G", PortUse::Signal), ("VSS", PortUse::Ground)]).unwrap();
        assert_eq!(cell.shapes.iter().filter(|s| s.layer == VIA1).count(), 0);

        // every strap of both units reaches the ring's bottom side in Metal1
        let strap_tops: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == METAL1.drawing && s.rect.y0 == ring.bottom.y1)
            .map(|s| s.rect)
            .filter(|rect| rect.x0 > ring.left.x1 && rect.x1 < ring.right.x0)
            .collect();
        assert_eq!(strap_tops.len(), 4, "{strap_tops:?}");
    }

    #[test]
    fn bulk_off_the_ring_is_refused() {
        let mut row = pair();
        row.devices[1].terminals.bulk = "VO".into();
        assert!(row.draw(&mut Cell::new("bad"), &PORTS).is_err());
    }

    #[test]
    fn port_on_no_net_is_refused() {
        let error = pair().draw(&mut Cell::new("bad"), &[("NOPE", PortUse::Signal)]).unwrap_err().to_string();
        assert!(error.contains("port NOPE"), "{error}");
    }
}
