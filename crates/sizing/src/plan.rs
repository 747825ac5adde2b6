// ============================================================================
// plan.rs: unit devices and fixed choices of the reference
// ============================================================================

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    LvNmos,
    /// The thin NMOS at its narrowest width, for the long stacks of the loop.
    LvNmosNarrow,
    LvPmos,
    HvNmos,
}

impl Kind {
    pub const ALL: [Kind; 4] = [Kind::LvNmos, Kind::LvNmosNarrow, Kind::LvPmos, Kind::HvNmos];

    pub fn model(self) -> &'static str {
        match self {
            Kind::LvNmos | Kind::LvNmosNarrow => "sg13_lv_nmos",
            Kind::LvPmos => "sg13_lv_pmos",
            Kind::HvNmos => "sg13_hv_nmos",
        }
    }

    /// Name of the characterisation deck and of its run folders.
    pub fn bench(self) -> &'static str {
        match self {
            Kind::LvNmos => "lv_nmos",
            Kind::LvNmosNarrow => "lv_nmos_narrow",
            Kind::LvPmos => "lv_pmos",
            Kind::HvNmos => "hv_nmos",
        }
    }

    /// Unit device (W, L) in um; every device of the kind is built from it.
    pub fn unit(self) -> (f64, f64) {
        match self {
            Kind::LvNmos => (0.4, 10.0),
            Kind::LvNmosNarrow => (0.15, 10.0),
            Kind::LvPmos => (2.0, 10.0),
            Kind::HvNmos => (1.0, 4.0),
        }
    }

    pub fn unit_aspect(self) -> f64 {
        let (width, length) = self.unit();
        width / length
    }

    /// Unit-device currents over which the EKV interpolation is fitted, in A, from
    /// weak inversion to past the currents of the loop's stacks.
    pub fn ekv_window(self) -> (f64, f64) {
        (0.1e-9, 3e-6)
    }

    /// Per-device threshold mismatch of the kit (delvto_mm), in V um.
    pub fn mismatch(self) -> f64 {
        match self {
            Kind::LvNmos | Kind::LvNmosNarrow => 3.9e-3,
            Kind::LvPmos => 2.2e-3,
            Kind::HvNmos => 7.0e-3,
        }
    }
}

pub const CORNERS: [&str; 5] = ["tt", "ff", "ss", "fs", "sf"];

/// Temperatures of the box method, -40 C to 125 C in 5 C steps.
pub fn tc_temperatures() -> Vec<i32> {
    (-40..=125).step_by(5).collect()
}

/// Every temperature that the tables must hold.
pub fn temperatures() -> Vec<i32> {
    let mut list = tc_temperatures();
    list.push(27);
    list.sort_unstable();
    list
}

/// Whole unit devices, all in parallel or all in series.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Units {
    pub parallel: u32,
    pub series: u32,
}

impl Units {
    pub const fn parallel(count: u32) -> Units {
        Units { parallel: count, series: 1 }
    }

    pub const fn series(count: u32) -> Units {
        Units { parallel: 1, series: count }
    }

    /// W/L of the whole device.
    pub fn aspect(self, kind: Kind) -> f64 {
        kind.unit_aspect() * self.parallel as f64 / self.series as f64
    }

    pub fn area_um2(self, kind: Kind) -> f64 {
        let (width, length) = kind.unit();
        width * length * (self.parallel * self.series) as f64
    }

    /// Options for a solved device: series stacks from `longest` down, then parallel units.
    pub fn ladder(longest: u32, widest: u32) -> Vec<Units> {
        let stacks = (2..=longest).rev().map(Units::series);
        stacks.chain((1..=widest).map(Units::parallel)).collect()
    }
}

impl std::fmt::Display for Units {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match (self.parallel, self.series) {
            (1, 1) => write!(f, "1 unit"),
            (parallel, 1) => write!(f, "{parallel} in parallel"),
            (1, series) => write!(f, "{series} in series"),
            (parallel, series) => write!(f, "{parallel} x {series}"),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Device {
    pub name: &'static str,
    pub kind: Kind,
    pub units: Units,
}

const fn device(name: &'static str, kind: Kind, units: Units) -> Device {
    Device { name, kind, units }
}

// ----------------------------------------------------------------------------
// Fixed choices
// ----------------------------------------------------------------------------
// The PMOS mirrors copy I8 one to one. Each is two units in series, because
// the drains of M4, M5, M10 and M11 follow VDD, and one 10 um unit moved its
// current by 0.4 to 0.8 % from 0.9 V to 1.2 V on the netlist. M7 and M8 are
// thick-oxide devices, so that they stay in weak inversion with V_GS above
// 3 V_T at ff and 125 C. M8 is four times M7, so M7 runs at four times M8's
// current density. M1 sits below its saturation voltage, so the cascodes are
// two units deep to hold its drain still, and MB is long enough to lift that
// drain from 0.17 V to 0.21 V at ss and -40 C.

pub const FIXED: [Device; 17] = [
    device("M3", Kind::LvPmos, Units::series(2)),
    device("M4", Kind::LvPmos, Units::series(2)),
    device("M5", Kind::LvPmos, Units::series(2)),
    device("M6", Kind::LvPmos, Units::series(2)),
    device("M10", Kind::LvPmos, Units::series(2)),
    device("M11", Kind::LvPmos, Units::series(2)),
    device("M15", Kind::LvPmos, Units::series(2)),
    device("M7", Kind::HvNmos, Units::parallel(2)),
    device("M8", Kind::HvNmos, Units::parallel(8)),
    device("MC1", Kind::LvNmos, Units { parallel: 4, series: 2 }),
    device("MC8", Kind::LvNmos, Units { parallel: 4, series: 2 }),
    device("MB", Kind::LvNmos, Units::series(32)),
    device("MS1", Kind::LvNmos, Units::parallel(1)),
    device("MS2", Kind::LvPmos, Units::parallel(4)),
    device("MS3", Kind::HvNmos, Units::parallel(1)),
    device("MS4", Kind::LvPmos, Units::series(2)),
    device("MS5", Kind::LvNmos, Units::series(2)),
];

pub fn fixed(name: &str) -> Device {
    *FIXED.iter().find(|device| device.name == name).expect("device of the plan")
}

/// Target of the total supply current at tt and 27 C, the middle of its budget, in A.
pub const TOTAL_TARGET: f64 = 165e-9;

/// Largest loop factor that the sizing may choose.
pub const LOOP_FACTOR_MAX: f64 = 0.3;

/// Longest series stack of M2, M1 and M9.
pub const LOOP_STACK_MAX: u32 = 40;

/// Options of M12 and M14, and the unit counts of M13 that the solver tries.
pub fn load_options() -> Vec<Units> {
    Units::ladder(8, 24)
}

pub fn m13_options() -> Vec<Units> {
    Units::ladder(16, 4)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units_scale_the_aspect_ratio() {
        assert!((Units::series(10).aspect(Kind::LvNmos) - 0.004).abs() < 1e-12);
        assert!((Units::parallel(3).aspect(Kind::HvNmos) - 0.75).abs() < 1e-12);
        assert!((Units::series(2).area_um2(Kind::LvNmos) - 8.0).abs() < 1e-12);
        let ladder = Units::ladder(3, 2);
        assert_eq!(ladder, vec![Units::series(3), Units::series(2), Units::parallel(1), Units::parallel(2)]);
    }

    #[test]
    fn temperatures_hold_27_and_the_box_grid() {
        let list = temperatures();
        assert_eq!(list.len(), 35);
        assert!(list.contains(&27) && list.contains(&-40) && list.contains(&125));
        assert!(!tc_temperatures().contains(&27));
    }
}
