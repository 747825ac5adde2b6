// ============================================================================
// mos.rs: MOS device of the three kit kinds
// ============================================================================

use std::fmt;
use std::str::FromStr;

use refcells_cell::{Cell, Device, Point, Rect};
use refcells_units::{Fingers, Length, Multiplier, Nm, Oxide, Width};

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

/// One device: fingers side by side with shared diffusion, drawn `multiplier`
/// times as separate units.
#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: DeviceKind,
    pub width: Width,
    pub length: Length,
    pub fingers: Fingers,
    pub multiplier: Multiplier,
}

/// Drain, gate, source and bulk nets.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminals {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

/// Where one drawn unit's terminals lie, in the parent cell.
#[derive(Debug, Clone, PartialEq)]
pub struct PlacedUnit {
    pub activ: Rect,
    pub gate_strip: Rect,
    pub source_straps: Vec<Rect>,
    pub drain_straps: Vec<Rect>,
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
        if width.nm() < MIN_CONTACTED_FINGER {
            return fail(format!(
                "{name}: fingers narrower than {} um are not drawn yet (asked {} um)",
                MIN_CONTACTED_FINGER.um(),
                width.nm().um()
            ));
        }
        Ok(Mos { name: name.to_string(), kind, width, length, fingers, multiplier })
    }

    pub fn device(&self, terminals: &Terminals) -> Device {
        Device {
            name: self.name.clone(),
            model: self.kind.model().to_string(),
            terminals: [
                terminals.drain.clone(),
                terminals.gate.clone(),
                terminals.source.clone(),
                terminals.bulk.clone(),
            ],
            finger_width: self.width,
            length: self.length,
            fingers: self.fingers,
            multiplier: self.multiplier,
        }
    }

    fn end_region(&self) -> Nm {
        CONT_IN_ACTIV + CONT_SIZE + ACTIV_CONT_TO_GATE
    }

    fn inner_region(&self) -> Nm {
        ACTIV_CONT_TO_GATE * 2 + CONT_SIZE
    }

    /// Length of the diffusion along the channel direction.
    pub fn activ_length(&self) -> Nm {
        let fingers = self.fingers.get() as i64;
        self.end_region() * 2 + self.length.nm() * fingers + self.inner_region() * (fingers - 1)
    }

    fn gate_x(&self, finger: i64) -> Nm {
        self.end_region() + (self.length.nm() + self.inner_region()) * finger
    }

    /// Centre of the contact column of diffusion region `region` (0 ..= fingers).
    fn contact_x(&self, region: i64) -> Nm {
        if region == 0 {
            CONT_IN_ACTIV + CONT_SIZE.half()
        } else {
            self.gate_x(region - 1) + self.length.nm() + ACTIV_CONT_TO_GATE + CONT_SIZE.half()
        }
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

    /// Draws one unit with the lower-left corner of its diffusion at `origin`.
    pub fn draw_unit(&self, cell: &mut Cell, origin: Point) -> PlacedUnit {
        let at = |x0: Nm, y0: Nm, x1: Nm, y1: Nm| Rect::new(x0, y0, x1, y1).translated(origin);
        let width = self.width.nm();
        let length = self.length.nm();
        let fingers = self.fingers.get() as i64;

        // diffusion
        let activ = at(Nm::ZERO, Nm::ZERO, self.activ_length(), width);
        cell.rect(ACTIV, activ);

        // gate fingers and the contacted bar above the diffusion
        let bar_y0 = width + GATE_BAR_GAP;
        let bar_y1 = bar_y0 + GATE_BAR_HEIGHT;
        for finger in 0..fingers {
            let x = self.gate_x(finger);
            cell.rect(GATPOLY, at(x, -GATE_ENDCAP, x + length, bar_y0));
        }
        let bar = at(self.gate_x(0), bar_y0, self.gate_x(fingers - 1) + length, bar_y1);
        cell.rect(GATPOLY, bar);
        debug_assert!(GATE_BAR_GAP + CONT_IN_POLY >= POLY_CONT_TO_ACTIV);
        for x in Mos::contact_starts(bar.x0 + CONT_IN_POLY, bar.width() - CONT_IN_POLY * 2) {
            let y = bar.y0 + CONT_IN_POLY;
            cell.rect(CONT, Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
        }
        let gate_strip = bar;
        cell.rect(METAL1.drawing, gate_strip);

        // source and drain columns, each under its own strap
        let mut source_straps = Vec::new();
        let mut drain_straps = Vec::new();
        for region in 0..=fingers {
            let centre = self.contact_x(region);
            for y in Mos::contact_starts(CONT_IN_ACTIV, width - CONT_IN_ACTIV * 2) {
                let x = centre - CONT_SIZE.half();
                cell.rect(CONT, at(x, y, x + CONT_SIZE, y + CONT_SIZE));
            }
            let half = SD_STRAP_WIDTH.half();
            let strap = at(centre - half, STRAP_INSET, centre + half, width - STRAP_INSET);
            cell.rect(METAL1.drawing, strap);
            if region % 2 == 0 {
                source_straps.push(strap);
            } else {
                drain_straps.push(strap);
            }
        }

        // implants and wells
        let gates = at(self.gate_x(0), Nm::ZERO, self.gate_x(fingers - 1) + length, width);
        match self.kind {
            DeviceKind::LvPmos => {
                let psd = activ.grown(PSD_AROUND_PACTIV).union(&gates.grown(PSD_AROUND_PGATE));
                cell.rect(PSD, psd.union(&bar.grown(M1_ENDCAP)));
                cell.rect(NWELL, activ.grown(NWELL_AROUND_PACTIV).union(&psd));
            }
            DeviceKind::HvNmos => {
                let oxide = activ.grown(TGO_AROUND_ACTIV).union(&gates.grown(TGO_AROUND_GATE));
                cell.rect(THICKGATEOX, oxide.union(&bar));
            }
            DeviceKind::LvNmos => {}
        }

        PlacedUnit { activ, gate_strip, source_straps, drain_straps }
    }
}

fn snap_down(value: Nm) -> Nm {
    Nm(value.0 - value.0.rem_euclid(refcells_units::GRID.0))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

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

    #[test]
    fn narrow_finger_is_refused_plainly() {
        let error = mos(DeviceKind::LvNmos, 0.35, 1.0, 1).unwrap_err().to_string();
        assert!(error.contains("not drawn yet"), "{error}");
        assert!(mos(DeviceKind::LvNmos, 0.4, 1.0, 1).is_ok());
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
