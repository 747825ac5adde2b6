// ============================================================================
// mirror.rs: ratioed current mirror primitive
// ============================================================================

use std::collections::BTreeMap;

use refcells_cell::{Cell, Device, Point, PortUse, Rect};
use refcells_units::{Nm, Ratio};

use crate::layers::*;
use crate::mos::{merge_implants, metal2_line, PlacedStrip};
use crate::ring::{GuardRing, PlacedRing};
use crate::row::RowDevice;
use crate::rules::*;
use crate::{fail, label_ports, Result, Slot};

/// A diode-connected reference device and its outputs, each output's
/// current in `ratio` to the reference's (M7:M8 = 1:4), every unit a
/// single finger. Units are interleaved symmetrically about the centre,
/// with one dummy at each end, under one gate rail. Each source net off the
/// ring gets a Metal2 rail below the row, and each output drain net a
/// Metal2 track over the diffusion. Units of one device share diffusion,
/// and the diffusion is broken wherever two regions of different nets meet.
#[derive(Debug, Clone, PartialEq)]
pub struct Mirror {
    pub reference: RowDevice,
    pub outputs: Vec<(RowDevice, Ratio)>,
    pub ring: GuardRing,
}

impl Mirror {
    fn devices(&self) -> Vec<&RowDevice> {
        std::iter::once(&self.reference).chain(self.outputs.iter().map(|(device, _)| device)).collect()
    }

    fn check(&self) -> Result<()> {
        let reference = &self.reference;
        let terminals = &reference.terminals;
        if terminals.drain != terminals.gate {
            return fail(format!("{}: the reference of a mirror is a diode", reference.mos.name));
        }
        if self.outputs.is_empty() {
            return fail(format!("{}: a mirror needs at least one output", reference.mos.name));
        }
        for device in self.devices() {
            let mos = &device.mos;
            if mos.fingers.get() != 1 || mos.series.get() != 1 {
                return fail(format!("{}: a mirror's units have one finger and no stack", mos.name));
            }
            let first = &reference.mos;
            if (mos.kind, mos.width, mos.length) != (first.kind, first.width, first.length) {
                return fail(format!("{}: a mirror's units have the kind and size of the reference", mos.name));
            }
            if device.terminals.gate != terminals.gate {
                return fail(format!("{}: gate {} is not the reference's {}", mos.name, device.terminals.gate, terminals.gate));
            }
            if device.terminals.bulk != self.ring.net {
                return fail(format!("{}: bulk {} is not the ring's net {}", mos.name, device.terminals.bulk, self.ring.net));
            }
        }
        let units = reference.mos.multiplier.get();
        for (output, ratio) in &self.outputs {
            let count = output.mos.multiplier.get();
            if units * ratio.denominator() != count * ratio.numerator() {
                return fail(format!(
                    "{}: {count} units against the reference's {units} are not {ratio}",
                    output.mos.name
                ));
            }
        }
        Ok(())
    }

    /// Device of each unit from left to right, symmetric about the centre
    /// where at most one device has an odd count.
    fn pattern(&self) -> Vec<usize> {
        let counts: Vec<u32> = self.devices().iter().map(|device| device.mos.multiplier.get()).collect();
        let halves: Vec<u32> = counts.iter().map(|count| count / 2).collect();
        let slots: u32 = halves.iter().sum();

        // spread each device's half evenly, the one furthest behind first
        let mut placed = vec![0u32; counts.len()];
        let mut left = Vec::new();
        for slot in 0..slots {
            let behind = |device: usize| (slot + 1) as f64 * halves[device] as f64 / slots as f64 - placed[device] as f64;
            let device = (0..counts.len())
                .filter(|&device| placed[device] < halves[device])
                .max_by(|&a, &b| behind(a).total_cmp(&behind(b)).then(a.cmp(&b)))
                .expect("a device with units left");
            placed[device] += 1;
            left.push(device);
        }

        let middle = (0..counts.len()).filter(|&device| counts[device] % 2 == 1);
        let right = left.iter().rev().copied().collect::<Vec<_>>();
        left.into_iter().chain(middle).chain(right).collect()
    }

    /// Orients each unit so that neighbours of one device share a region,
    /// a new run starting from its source, and the right half mirrors the left.
    fn slots(&self, pattern: &[usize]) -> Vec<Slot> {
        let devices = self.devices();
        let mut slots: Vec<Slot> = Vec::new();
        let half = pattern.len() / 2;
        for (position, &device) in pattern.iter().enumerate() {
            let terminals = &devices[device].terminals;
            let (source, drain) = (terminals.source.clone(), terminals.drain.clone());
            if position >= pattern.len() - half {
                let twin = &slots[pattern.len() - 1 - position];
                let slot = Slot { device, left: twin.right.clone(), right: twin.left.clone() };
                slots.push(slot);
                continue;
            }
            let shared = slots.last().filter(|last| last.device == device).map(|last| last.right.clone());
            let left = shared.unwrap_or(source.clone());
            let right = if left == source { drain } else { source };
            slots.push(Slot { device, left, right });
        }
        slots
    }

    /// Draws the mirror and its ring into `cell`, adds the devices and the
    /// dummies, and labels each of `ports` on a piece of its net.
    pub fn draw(&self, cell: &mut Cell, ports: &[(&str, PortUse)]) -> Result<PlacedRing> {
        self.check()?;
        let first_shape = cell.shapes.len();
        let devices = self.devices();
        let unit = &self.reference.mos;
        let ring_net = &self.ring.net;

        for device in &devices {
            for netlisted in device.mos.devices(&device.terminals) {
                cell.device(netlisted);
            }
        }

        // strips: runs of slots whose facing regions carry one net
        let slots = self.slots(&self.pattern());
        let mut runs: Vec<Vec<&Slot>> = Vec::new();
        for slot in &slots {
            match runs.last_mut() {
                Some(run) if run.last().expect("slot").right == slot.left => run.push(slot),
                _ => runs.push(vec![slot]),
            }
        }

        // placement, a dummy at each end
        let mut dummies = Vec::new();
        let mut strips: Vec<(PlacedStrip, Vec<String>)> = Vec::new();
        let mut x = Nm::ZERO;
        let mut place = |cell: &mut Cell, gates: u32| {
            let strip = unit.draw_strip(cell, Point::new(x, Nm::ZERO), gates);
            x = x + unit.strip_length(gates) + DIFFUSION_BREAK;
            strip
        };
        dummies.push(place(cell, 1));
        for run in &runs {
            let mut nets = vec![run[0].left.clone()];
            nets.extend(run.iter().map(|slot| slot.right.clone()));
            strips.push((place(cell, run.len() as u32), nets));
        }
        dummies.push(place(cell, 1));
        let taken = cell.devices.iter().filter(|d| d.name.starts_with('D')).count();
        for index in 0..dummies.len() {
            cell.device(Device {
                name: format!("D{}", taken + index + 1),
                terminals: [ring_net.clone(), ring_net.clone(), ring_net.clone(), ring_net.clone()],
                multiplier: refcells_units::Multiplier::ONE,
                ..unit.devices(&self.reference.terminals).remove(0)
            });
        }

        // one gate rail over every unit, diodes joined up into it
        let gate = &self.reference.terminals.gate;
        let mut rail = strips.iter().map(|(strip, _)| strip.gate_strip).reduce(|a, b| a.union(&b)).expect("a strip");
        let mut diodes = Vec::new();
        for (strip, nets) in &strips {
            for (strap, net) in strip.straps.iter().zip(nets) {
                if net == gate {
                    diodes.push(Rect::new(strap.x0, strap.y1, strap.x1, rail.y0));
                    rail = rail.union(&Rect::new(strap.x0, rail.y0, strap.x1, rail.y1));
                }
            }
        }
        cell.rect(METAL1.drawing, rail);
        for diode in diodes {
            cell.rect(METAL1.drawing, diode);
        }

        // output drains on Metal2 tracks over the diffusion
        let mut drains: BTreeMap<&String, Vec<Rect>> = BTreeMap::new();
        let mut sources: BTreeMap<&String, Vec<Rect>> = BTreeMap::new();
        let output_drains: Vec<&String> = self.outputs.iter().map(|(device, _)| &device.terminals.drain).collect();
        let source_nets: Vec<&String> = devices.iter().map(|device| &device.terminals.source).collect();
        for (strip, nets) in &strips {
            for (strap, net) in strip.straps.iter().zip(nets) {
                if output_drains.contains(&net) {
                    drains.entry(net).or_default().push(*strap);
                } else if source_nets.contains(&net) {
                    sources.entry(net).or_default().push(*strap);
                }
            }
        }
        let strap = strips[0].0.straps[0];
        let track_pitch = M2_WIDTH + M2_SPACE;
        let room = strap.height() - (VIA1_SIZE + V1_ENDCAP * 2);
        if track_pitch * (drains.len() as i64 - 1) > room {
            return fail(format!("{}: no room on the straps for {} drain tracks", unit.name, drains.len()));
        }
        let first_track = strap.center().y - (track_pitch * (drains.len() as i64 - 1)).half();
        let mut tracks: BTreeMap<&String, Rect> = BTreeMap::new();
        for (index, (net, straps)) in drains.iter().enumerate() {
            let y = first_track + track_pitch * index as i64;
            tracks.insert(net, join_on_metal2(cell, straps, y));
        }

        // sources off the ring on Metal2 rails below the row
        let mut rails: BTreeMap<&String, Rect> = BTreeMap::new();
        let below = strips.iter().flat_map(|(strip, _)| strip.straps.iter()).map(|s| s.y0).min().expect("strap");
        let mut y = (-GATE_ENDCAP).min(below) - V1_ENDCAP - VIA1_SIZE.half();
        for (net, straps) in &sources {
            if *net == ring_net {
                continue;
            }
            for strap in straps.iter() {
                cell.rect(METAL1.drawing, Rect::new(strap.x0, y - VIA1_SIZE.half() - V1_ENDCAP, strap.x1, strap.y0));
            }
            rails.insert(net, join_on_metal2(cell, straps, y));
            y = y - track_pitch;
        }
        merge_implants(cell, first_shape);

        // the ring, with the ring's sources and every dummy terminal on it
        let ring = self.ring.draw(cell, self.ring.hole(&cell.shapes[first_shape..]));
        let ring_straps = sources.get(ring_net).into_iter().flatten();
        for strap in ring_straps.chain(dummies.iter().flat_map(|dummy| dummy.straps.iter())) {
            cell.rect(METAL1.drawing, Rect::new(strap.x0, ring.bottom.y1, strap.x1, strap.y0));
        }
        for dummy in &dummies {
            let bar = dummy.gate_strip;
            cell.rect(METAL1.drawing, Rect::new(bar.x0, bar.y1, bar.x1, ring.top.y0));
        }

        // ports
        label_ports(cell, ports, "mirror", |net| {
            let net = net.to_string();
            if net == *ring_net {
                Some((METAL1, ring.bottom))
            } else if net == *gate {
                Some((METAL1, rail))
            } else if let Some(track) = tracks.get(&net) {
                Some((METAL2, *track))
            } else {
                rails.get(&net).map(|rail| (METAL2, *rail))
            }
        })?;
        Ok(ring)
    }
}

fn join_on_metal2(cell: &mut Cell, straps: &[Rect], y: Nm) -> Rect {
    let (vias, line) = metal2_line(straps, y);
    for via in vias {
        cell.rect(VIA1, via);
    }
    cell.rect(METAL2.drawing, line);
    line
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mos::{DeviceKind, Mos, Terminals};
    use crate::ring::Tie;
    use refcells_units::{Fingers, Length, Multiplier, Oxide, Width};

    fn device(name: &str, units: u32, d: &str, s: &str) -> RowDevice {
        RowDevice {
            mos: Mos::new(
                name,
                DeviceKind::HvNmos,
                Width::from_um(1.0, Oxide::Thick).unwrap(),
                Length::from_um(4.0, Oxide::Thick).unwrap(),
                Fingers::new(1).unwrap(),
                Multiplier::new(units).unwrap(),
            )
            .unwrap(),
            terminals: Terminals { drain: d.into(), gate: "G7".into(), source: s.into(), bulk: "VSS".into() },
        }
    }

    fn mirror(reference: u32, output: u32, ratio: (u32, u32)) -> Mirror {
        Mirror {
            reference: device("M7", reference, "G7", "VSS"),
            outputs: vec![(device("M8", output, "D8", "VO"), Ratio::new(ratio.0, ratio.1).unwrap())],
            ring: GuardRing::new(Tie::Substrate, "VSS"),
        }
    }

    const PORTS: [(&str, PortUse); 4] =
        [("G7", PortUse::Signal), ("D8", PortUse::Signal), ("VO", PortUse::Signal), ("VSS", PortUse::Ground)];

    #[test]
    fn units_interleave_about_the_centre() {
        assert_eq!(mirror(2, 8, (1, 4)).pattern(), [1, 1, 0, 1, 1, 1, 1, 0, 1, 1]);
        assert_eq!(mirror(1, 4, (1, 4)).pattern(), [1, 1, 0, 1, 1]);
        assert_eq!(mirror(2, 2, (1, 1)).pattern(), [1, 0, 0, 1]);
    }

    #[test]
    fn neighbours_share_only_a_region_of_one_net() {
        let mirror = mirror(2, 8, (1, 4));
        let slots = mirror.slots(&mirror.pattern());
        let sides: Vec<(&str, &str)> = slots.iter().map(|s| (s.left.as_str(), s.right.as_str())).collect();
        assert_eq!(&sides[..3], [("VO", "D8"), ("D8", "VO"), ("VSS", "G7")]);
        for (left, right) in sides.iter().zip(sides.iter().rev()) {
            assert_eq!((left.0, left.1), (right.1, right.0));
        }
    }

    #[test]
    fn mirror_is_drawn_with_dummies_and_breaks() {
        let mut cell = Cell::new("mirror");
        mirror(2, 8, (1, 4)).draw(&mut cell, &PORTS).unwrap();
        let names: Vec<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["M7", "M8", "D1", "D2"]);
        assert!(cell.devices[2].terminals.iter().all(|net| net == "VSS"));

        // two dummies, two M7 units alone, M8 in runs of 2, 4 and 2, the ring
        let activ: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
        assert_eq!(activ.len(), 2 + 2 + 3 + 4);
        let gates = cell.shapes.iter().filter(|s| s.layer == GATPOLY && s.rect.height() > Nm(1000)).count();
        assert_eq!(gates, 12);
        assert_eq!(cell.labels.len(), 4);
    }

    #[test]
    fn wrong_ratio_and_bad_reference_are_refused() {
        let error = mirror(2, 6, (1, 4)).draw(&mut Cell::new("bad"), &PORTS).unwrap_err().to_string();
        assert!(error.contains("6 units against the reference's 2 are not 1:4"), "{error}");
        let mut open = mirror(2, 8, (1, 4));
        open.reference.terminals.drain = "X".into();
        assert!(open.draw(&mut Cell::new("bad"), &PORTS).is_err());
        let mut other = mirror(2, 8, (1, 4));
        other.outputs[0].0.terminals.gate = "G8".into();
        assert!(other.draw(&mut Cell::new("bad"), &PORTS).is_err());
    }
}
