// ============================================================================
// sizes.rs: committed device sizes of a block
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use refcells_sg13g2::{DeviceKind, Mos};
use refcells_units::{Fingers, Length, Multiplier, Width};

use crate::{fail, Error, Result};

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceSize {
    /// Kit model name, for example sg13_lv_nmos.
    pub kind: String,
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
    /// Unit devices in parallel.
    pub units: u32,
    /// Unit devices in a series stack.
    pub series: u32,
}

/// Sizes by schematic device name.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    source: String,
    devices: BTreeMap<String, DeviceSize>,
}

impl Sizes {
    pub fn parse(text: &str, source: &str) -> Result<Sizes> {
        let devices = toml::from_str(text).map_err(|error| Error(format!("{source}: {error}")))?;
        Ok(Sizes { source: source.to_string(), devices })
    }

    pub fn read(path: &Path) -> Result<Sizes> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| Error(format!("{source}: {error}")))?;
        Sizes::parse(&text, &source)
    }

    fn size(&self, name: &str, kind: DeviceKind) -> Result<&DeviceSize> {
        let Some(size) = self.devices.get(name) else {
            return fail(format!("{}: no sizes for {name}", self.source));
        };
        if size.kind != kind.model() {
            return fail(format!("{}: {name} is {}, the cell draws {}", self.source, size.kind, kind.model()));
        }
        Ok(size)
    }

    fn build(&self, name: &str, kind: DeviceKind, size: &DeviceSize, units: u32) -> Result<Mos> {
        let context = |error: &dyn std::fmt::Display| Error(format!("{}: {name}: {error}", self.source));
        let oxide = kind.oxide();
        Mos::new(
            name,
            kind,
            Width::from_um(size.width_um, oxide).map_err(|e| context(&e))?,
            Length::from_um(size.length_um, oxide).map_err(|e| context(&e))?,
            Fingers::new(size.fingers).map_err(|e| context(&e))?,
            Multiplier::new(units).map_err(|e| context(&e))?,
        )
        .map_err(|e| context(&e))
    }

    /// The device `name` of kind `kind`, checked against the kind's minima.
    /// A series stack is refused, because the rows do not draw stacks yet.
    pub fn mos(&self, name: &str, kind: DeviceKind) -> Result<Mos> {
        let size = self.size(name, kind)?;
        if size.series != 1 {
            return fail(format!("{}: {name} is a stack of {} in series, which is not drawn yet", self.source, size.series));
        }
        self.build(name, kind, size, size.units)
    }

    /// One unit device of `name`, whatever its stack and count.
    pub fn unit(&self, name: &str, kind: DeviceKind) -> Result<Mos> {
        let size = self.size(name, kind)?;
        if size.series == 0 || size.units == 0 {
            return fail(format!("{}: {name} has no unit devices", self.source));
        }
        self.build(name, kind, size, 1)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const ONE: &str =
        "[M7]\nkind = \"sg13_lv_nmos\"\nwidth_um = 1.0\nlength_um = 10.0\nfingers = 1\nunits = 1\nseries = 1\n";

    #[test]
    fn reads_a_device() {
        let sizes = Sizes::parse(ONE, "test").unwrap();
        let mos = sizes.mos("M7", DeviceKind::LvNmos).unwrap();
        assert_eq!(mos.width.nm().0, 1000);
        assert_eq!(mos.length.nm().0, 10_000);
    }

    #[test]
    fn missing_device_names_the_file() {
        let error = Sizes::parse(ONE, "sizes.toml").unwrap().mos("M8", DeviceKind::LvNmos).unwrap_err();
        assert_eq!(error.to_string(), "sizes.toml: no sizes for M8");
    }

    #[test]
    fn garbled_or_unknown_keys_fail() {
        assert!(Sizes::parse("[M7]\nwidth_um = \"wide\"\n", "t").is_err());
        assert!(Sizes::parse("[M7\n", "t").is_err());
        let extra = format!("{ONE}colour = 1\n");
        assert!(Sizes::parse(&extra, "t").is_err());
    }

    #[test]
    fn stacks_and_wrong_kinds_are_refused() {
        let stack = ONE.replace("series = 1", "series = 3");
        let sizes = Sizes::parse(&stack, "t").unwrap();
        let error = sizes.mos("M7", DeviceKind::LvNmos).unwrap_err();
        assert!(error.to_string().contains("stack of 3 in series"), "{error}");
        assert_eq!(sizes.unit("M7", DeviceKind::LvNmos).unwrap().multiplier.get(), 1);
        let error = Sizes::parse(ONE, "t").unwrap().mos("M7", DeviceKind::HvNmos).unwrap_err();
        assert!(error.to_string().contains("the cell draws sg13_hv_nmos"), "{error}");
        let missing = ONE.replace("series = 1\n", "");
        assert!(Sizes::parse(&missing, "t").is_err());
    }

    #[test]
    fn off_grid_and_zero_units_fail() {
        let off = ONE.replace("1.0\n", "1.002\n");
        let error = Sizes::parse(&off, "t").unwrap().mos("M7", DeviceKind::LvNmos).unwrap_err();
        assert!(error.to_string().contains("off the 5 nm grid"), "{error}");
        let zero = ONE.replace("units = 1", "units = 0");
        assert!(Sizes::parse(&zero, "t").unwrap().mos("M7", DeviceKind::LvNmos).is_err());
        let short = ONE.replace("10.0", "0.3").replace("sg13_lv_nmos", "sg13_hv_nmos");
        let error = Sizes::parse(&short, "t").unwrap().mos("M7", DeviceKind::HvNmos).unwrap_err();
        assert!(error.to_string().contains("M7"), "{error}");
    }
}
