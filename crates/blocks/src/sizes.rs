// ============================================================================
// sizes.rs: committed device sizes of a block
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use refcells_cell::Device;
use refcells_sg13g2::{DeviceKind, Mos, Terminals};
use refcells_units::{Fingers, Length, Multiplier, Series, Width};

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

    /// The device `name` of kind `kind`, with its stack and parallel units,
    /// checked against the kind's minima.
    pub fn mos(&self, name: &str, kind: DeviceKind) -> Result<Mos> {
        let size = self.size(name, kind)?;
        let context = |error: &dyn std::fmt::Display| Error(format!("{}: {name}: {error}", self.source));
        let oxide = kind.oxide();
        if size.series == 0 || size.units == 0 {
            return fail(format!("{}: {name} has no unit devices", self.source));
        }
        let mos = Mos::new(
            name,
            kind,
            Width::from_um(size.width_um, oxide).map_err(|e| context(&e))?,
            Length::from_um(size.length_um, oxide).map_err(|e| context(&e))?,
            Fingers::new(size.fingers).map_err(|e| context(&e))?,
            Multiplier::new(size.units).map_err(|e| context(&e))?,
        )
        .map_err(|e| context(&e))?;
        mos.stacked(Series::new(size.series).map_err(|e| context(&e))?).map_err(|e| context(&e))
    }

    /// The schematic devices of `name` between `drain` and `source`. A stack
    /// is netlisted as unit devices from the drain end, `M1_1` to `M1_11` on
    /// the nets `M1_N1` to `M1_N10`, with its parallel units on each step.
    pub fn schematic(&self, name: &str, kind: DeviceKind, [drain, gate, source, bulk]: [&str; 4]) -> Result<Vec<Device>> {
        let terminals = Terminals {
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            bulk: bulk.to_string(),
        };
        Ok(self.mos(name, kind)?.devices(&terminals))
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
    fn stacks_are_read_and_wrong_kinds_refused() {
        let stack = ONE.replace("series = 1", "series = 3");
        let sizes = Sizes::parse(&stack, "t").unwrap();
        assert_eq!(sizes.mos("M7", DeviceKind::LvNmos).unwrap().series.get(), 3);
        let fingered = stack.replace("fingers = 1", "fingers = 2");
        let error = Sizes::parse(&fingered, "t").unwrap().mos("M7", DeviceKind::LvNmos).unwrap_err();
        assert!(error.to_string().contains("a stack's units have one finger"), "{error}");
        let error = Sizes::parse(ONE, "t").unwrap().mos("M7", DeviceKind::HvNmos).unwrap_err();
        assert!(error.to_string().contains("the cell draws sg13_hv_nmos"), "{error}");
        let missing = ONE.replace("series = 1\n", "");
        assert!(Sizes::parse(&missing, "t").is_err());
    }

    #[test]
    fn stack_is_chained_from_the_drain() {
        let stack = ONE.replace("series = 1", "series = 3").replace("units = 1", "units = 2");
        let sizes = Sizes::parse(&stack, "t").unwrap();
        let devices = sizes.schematic("M7", DeviceKind::LvNmos, ["D", "G", "S", "B"]).unwrap();
        let chain: Vec<(&str, [&str; 4])> =
            devices.iter().map(|d| (d.name.as_str(), d.terminals.each_ref().map(String::as_str))).collect();
        assert_eq!(
            chain,
            [
                ("M7_1", ["D", "G", "M7_N1", "B"]),
                ("M7_2", ["M7_N1", "G", "M7_N2", "B"]),
                ("M7_3", ["M7_N2", "G", "S", "B"]),
            ]
        );
        assert!(devices.iter().all(|d| d.multiplier.get() == 2));

        let single = Sizes::parse(ONE, "t").unwrap().schematic("M7", DeviceKind::LvNmos, ["D", "G", "S", "B"]).unwrap();
        assert_eq!(single.len(), 1);
        assert_eq!(single[0].name, "M7");
        assert_eq!(single[0].terminals, ["D", "G", "S", "B"].map(String::from));
    }

    #[test]
    fn schematic_takes_narrow_units_and_refuses_bad_ones() {
        let narrow = ONE.replace("width_um = 1.0", "width_um = 0.15");
        let devices = Sizes::parse(&narrow, "t").unwrap().schematic("M7", DeviceKind::LvNmos, ["D", "G", "S", "B"]).unwrap();
        assert_eq!(devices[0].finger_width.nm().0, 150);
        let thin = ONE.replace("width_um = 1.0", "width_um = 0.145");
        assert!(Sizes::parse(&thin, "t").unwrap().schematic("M7", DeviceKind::LvNmos, ["D", "G", "S", "B"]).is_err());
        let none = ONE.replace("series = 1", "series = 0");
        let error = Sizes::parse(&none, "t").unwrap().schematic("M7", DeviceKind::LvNmos, ["D", "G", "S", "B"]).unwrap_err();
        assert!(error.to_string().contains("no unit devices"), "{error}");
        assert!(Sizes::parse(ONE, "t").unwrap().schematic("M7", DeviceKind::HvNmos, ["D", "G", "S", "B"]).is_err());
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
