// ============================================================================
// table.rs: characterisation tables written by benches/char
// ============================================================================

use std::path::Path;

use crate::{fail, Error, Result};

/// Fewest points that a sweep may hold.
const MIN_POINTS: usize = 20;

/// A current below this magnitude is taken as zero, not as a wrong sign.
const NOISE_FLOOR: f64 = 1e-15;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Bias {
    /// Drain held at `vds`.
    Fixed,
    /// Drain tied to the gate.
    Diode,
}

impl Bias {
    pub fn name(self) -> &'static str {
        match self {
            Bias::Fixed => "fixed",
            Bias::Diode => "diode",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
}

impl Unit {
    pub fn aspect(&self) -> f64 {
        self.width_um / self.length_um
    }

    pub fn area_um2(&self) -> f64 {
        self.width_um * self.length_um
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub bias: Bias,
    pub celsius: i32,
    /// Drain voltage of a fixed sweep; a diode sweep has none.
    pub vds: Option<f64>,
    pub vbs: f64,
    pub vgs: Vec<f64>,
    pub current: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub source: String,
    pub unit: Unit,
    pub sweeps: Vec<Sweep>,
}

fn number(text: &str, what: &str, at: &str) -> Result<f64> {
    let value: f64 = text.parse().map_err(|_| Error(format!("{at}: {what} '{text}' is not a number")))?;
    if !value.is_finite() {
        return fail(format!("{at}: {what} '{text}' is not finite"));
    }
    Ok(value)
}

fn fields<'a>(words: &[&'a str], at: &str) -> Result<Vec<(&'a str, &'a str)>> {
    words
        .iter()
        .map(|word| word.split_once('=').ok_or_else(|| Error(format!("{at}: '{word}' is not key=value"))))
        .collect()
}

fn unit_line(words: &[&str], at: &str) -> Result<Unit> {
    let Some((model, rest)) = words.split_first() else {
        return fail(format!("{at}: unit line names no device"));
    };
    let (mut width, mut length) = (None, None);
    for (key, value) in fields(rest, at)? {
        match key {
            "w_um" => width = Some(number(value, "w_um", at)?),
            "l_um" => length = Some(number(value, "l_um", at)?),
            _ => return fail(format!("{at}: unknown key '{key}' on the unit line")),
        }
    }
    match (width, length) {
        (Some(width_um), Some(length_um)) if width_um > 0.0 && length_um > 0.0 => {
            Ok(Unit { model: model.to_string(), width_um, length_um })
        }
        _ => fail(format!("{at}: unit line needs positive w_um and l_um")),
    }
}

fn sweep_line(words: &[&str], at: &str) -> Result<Sweep> {
    let (mut bias, mut celsius, mut vds, mut vbs) = (None, None, None, None);
    for (key, value) in fields(words, at)? {
        match key {
            "sweep" => {
                bias = Some(match value {
                    "fixed" => Bias::Fixed,
                    "diode" => Bias::Diode,
                    _ => return fail(format!("{at}: unknown sweep '{value}'")),
                })
            }
            "temp" => {
                let parsed: i32 = value.parse().map_err(|_| Error(format!("{at}: temp '{value}' is not whole degrees")))?;
                celsius = Some(parsed);
            }
            "vds" => vds = Some(if value == "vgs" { None } else { Some(number(value, "vds", at)?) }),
            "vbs" => vbs = Some(number(value, "vbs", at)?),
            _ => return fail(format!("{at}: unknown key '{key}' on a sweep line")),
        }
    }
    let (Some(bias), Some(celsius), Some(vds), Some(vbs)) = (bias, celsius, vds, vbs) else {
        return fail(format!("{at}: a sweep line needs sweep, temp, vds and vbs"));
    };
    if (bias == Bias::Diode) != vds.is_none() {
        return fail(format!("{at}: a diode sweep has vds=vgs and a fixed sweep a drain voltage"));
    }
    Ok(Sweep { bias, celsius, vds, vbs, vgs: Vec::new(), current: Vec::new() })
}

fn close(sweep: &Sweep, source: &str) -> Result<()> {
    let at = format!("{source}: sweep at {} C", sweep.celsius);
    if sweep.vgs.len() < MIN_POINTS {
        return fail(format!("{at} has {} points, fewer than {MIN_POINTS}", sweep.vgs.len()));
    }
    if sweep.vgs.windows(2).any(|pair| pair[1] <= pair[0]) {
        return fail(format!("{at}: V_GS does not rise from point to point"));
    }
    Ok(())
}

impl Table {
    pub fn parse(text: &str, source: &str) -> Result<Table> {
        let mut unit = None;
        let mut sweeps: Vec<Sweep> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let at = format!("{source}:{}", index + 1);
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                [] => continue,
                ["#", "unit", rest @ ..] => {
                    if unit.is_some() || !sweeps.is_empty() {
                        return fail(format!("{at}: the unit line must come first, once"));
                    }
                    unit = Some(unit_line(rest, &at)?);
                }
                ["#", rest @ ..] => {
                    if unit.is_none() {
                        return fail(format!("{at}: sweep before the unit line"));
                    }
                    if let Some(last) = sweeps.last() {
                        close(last, source)?;
                    }
                    sweeps.push(sweep_line(rest, &at)?);
                }
                [vgs, current] => {
                    let Some(sweep) = sweeps.last_mut() else {
                        return fail(format!("{at}: data before any sweep line"));
                    };
                    let vgs = number(vgs, "V_GS", &at)?;
                    let mut current = number(current, "I_D", &at)?;
                    if current < 0.0 {
                        if current < -NOISE_FLOOR {
                            return fail(format!("{at}: negative drain current {current:e}"));
                        }
                        current = 0.0;
                    }
                    sweep.vgs.push(vgs);
                    sweep.current.push(current);
                }
                _ => return fail(format!("{at}: expected two numbers, found '{line}'")),
            }
        }
        let Some(unit) = unit else {
            return fail(format!("{source}: no unit line; the table is empty or not a characterisation table"));
        };
        let Some(last) = sweeps.last() else {
            return fail(format!("{source}: no sweeps"));
        };
        close(last, source)?;
        Ok(Table { source: source.to_string(), unit, sweeps })
    }

    pub fn read(path: &Path) -> Result<Table> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| Error(format!("{source}: {error}")))?;
        Table::parse(&text, &source)
    }

    pub fn temperatures(&self) -> Vec<i32> {
        let mut list: Vec<i32> = self.sweeps.iter().map(|sweep| sweep.celsius).collect();
        list.sort_unstable();
        list.dedup();
        list
    }

    /// The sweep at one bias point; a missing one is an error that names it.
    pub fn sweep(&self, bias: Bias, celsius: i32, vds: Option<f64>, vbs: f64) -> Result<&Sweep> {
        let same = |a: Option<f64>, b: Option<f64>| match (a, b) {
            (Some(a), Some(b)) => (a - b).abs() < 1e-9,
            (None, None) => true,
            _ => false,
        };
        self.sweeps
            .iter()
            .find(|s| s.bias == bias && s.celsius == celsius && same(s.vds, vds) && (s.vbs - vbs).abs() < 1e-9)
            .ok_or_else(|| {
                let drain = vds.map_or("V_DS = V_GS".to_string(), |v| format!("V_DS = {v} V"));
                Error(format!("{}: no {} sweep at {celsius} C, {drain}, V_BS = {vbs} V", self.source, bias.name()))
            })
    }
}

impl Sweep {
    /// V_GS at `current`, interpolated linearly in log current.
    pub fn vgs_at(&self, current: f64) -> Result<f64> {
        if current.is_nan() || current <= 0.0 {
            return fail(format!("no V_GS for a current of {current:e} A"));
        }
        let target = current.ln();
        for index in 1..self.vgs.len() {
            let (low, high) = (self.current[index - 1], self.current[index]);
            if low > 0.0 && low <= current && current <= high {
                let (a, b) = (low.ln(), high.ln());
                let share = if b > a { (target - a) / (b - a) } else { 0.0 };
                return Ok(self.vgs[index - 1] + share * (self.vgs[index] - self.vgs[index - 1]));
            }
        }
        fail(format!(
            "{:e} A lies outside the sweep at {} C ({:e} to {:e} A)",
            current,
            self.celsius,
            self.current[0],
            self.current[self.current.len() - 1]
        ))
    }

    /// Drain current at `vgs`, interpolated linearly in log current.
    pub fn current_at(&self, vgs: f64) -> Result<f64> {
        let last = self.vgs.len() - 1;
        if vgs < self.vgs[0] || vgs > self.vgs[last] {
            return fail(format!("V_GS {vgs} V lies outside the sweep at {} C", self.celsius));
        }
        let index = self.vgs.iter().position(|&v| v >= vgs).unwrap_or(last).max(1);
        let (v0, v1) = (self.vgs[index - 1], self.vgs[index]);
        let (i0, i1) = (self.current[index - 1], self.current[index]);
        let share = (vgs - v0) / (v1 - v0);
        if i0 > 0.0 && i1 > 0.0 {
            Ok((i0.ln() + share * (i1.ln() - i0.ln())).exp())
        } else {
            Ok(i0 + share * (i1 - i0))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep_text(header: &str, points: usize) -> String {
        let mut text = format!("{header}\n");
        for index in 0..points {
            let vgs = index as f64 * 0.01;
            text += &format!(" {vgs:.8e}  {:.8e}\n", 1e-12 * (vgs / 0.04).exp());
        }
        text
    }

    fn table(points: usize) -> String {
        let mut text = "# unit sg13_lv_nmos w_um=0.4 l_um=10\n".to_string();
        text += &sweep_text("# sweep=fixed temp=27 vds=0.6 vbs=0", points);
        text += &sweep_text("# sweep=diode temp=27 vds=vgs vbs=0", points);
        text
    }

    #[test]
    fn reads_unit_and_sweeps() {
        let parsed = Table::parse(&table(40), "t").unwrap();
        assert_eq!(parsed.unit.model, "sg13_lv_nmos");
        assert!((parsed.unit.aspect() - 0.04).abs() < 1e-12);
        assert_eq!(parsed.temperatures(), vec![27]);
        let diode = parsed.sweep(Bias::Diode, 27, None, 0.0).unwrap();
        assert_eq!(diode.vgs.len(), 40);
        let fixed = parsed.sweep(Bias::Fixed, 27, Some(0.6), 0.0).unwrap();
        let vgs = fixed.vgs_at(1e-12 * (0.155f64 / 0.04).exp()).unwrap();
        assert!((vgs - 0.155).abs() < 1e-9, "{vgs}");
        let current = fixed.current_at(0.155).unwrap();
        assert!((current.ln() - (1e-12f64.ln() + 0.155 / 0.04)).abs() < 1e-9);
    }

    #[test]
    fn missing_sweep_is_named() {
        let parsed = Table::parse(&table(40), "t").unwrap();
        let error = parsed.sweep(Bias::Fixed, -40, Some(0.6), 0.0).unwrap_err();
        assert!(error.0.contains("no fixed sweep at -40 C"), "{error}");
    }

    #[test]
    fn empty_or_headless_tables_fail() {
        assert!(Table::parse("", "t").unwrap_err().0.contains("no unit line"));
        assert!(Table::parse("# unit sg13_lv_nmos w_um=0.4 l_um=10\n", "t").unwrap_err().0.contains("no sweeps"));
        let headless = sweep_text("# sweep=fixed temp=27 vds=0.6 vbs=0", 30);
        assert!(Table::parse(&headless, "t").unwrap_err().0.contains("before the unit line"));
    }

    #[test]
    fn garbled_cells_fail() {
        let text = table(40).replacen(" 1.00000000e-2", " 1.0O000000e-2", 1);
        let error = Table::parse(&text, "t").unwrap_err();
        assert!(error.0.contains("is not a number"), "{error}");
        let three = table(40).replacen(" 1.00000000e-2 ", " 1.00000000e-2 7 ", 1);
        assert!(Table::parse(&three, "t").unwrap_err().0.contains("expected two numbers"));
        let nan = table(40).replacen(" 1.00000000e-2 ", " NaN ", 1);
        assert!(Table::parse(&nan, "t").is_err());
    }

    #[test]
    fn short_sweep_and_wrong_sign_fail() {
        assert!(Table::parse(&table(10), "t").unwrap_err().0.contains("fewer than"));
        let text = table(40).replacen("  1.00000000e-12", "  -1.00000000e-12", 1);
        assert!(Table::parse(&text, "t").unwrap_err().0.contains("negative drain current"));
    }

    #[test]
    fn malformed_headers_fail() {
        for (from, to) in [
            ("temp=27 vds=0.6", "temp=27.5 vds=0.6"),
            ("sweep=fixed", "sweep=loose"),
            ("vbs=0\n", "vbs=0 colour=red\n"),
            ("w_um=0.4", "w_um=-0.4"),
            ("temp=27 vds=0.6", "temp=27 vds=vgs"),
        ] {
            let text = table(40).replacen(from, to, 1);
            assert!(Table::parse(&text, "t").is_err(), "{to}");
        }
    }

    #[test]
    fn out_of_range_current_fails() {
        let parsed = Table::parse(&table(40), "t").unwrap();
        let fixed = parsed.sweep(Bias::Fixed, 27, Some(0.6), 0.0).unwrap();
        assert!(fixed.vgs_at(1.0).is_err());
        assert!(fixed.vgs_at(0.0).is_err());
        assert!(fixed.current_at(2.0).is_err());
    }
}
