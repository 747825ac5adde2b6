// ============================================================================
// fit.rs: subthreshold and saturation fits of one unit device
// ============================================================================

use crate::ekv::{interpolation, Ekv};
use crate::table::{Bias, Sweep, Table};
use crate::{fail, thermal_voltage, Result};

/// Window of unit-device current over which eta and V_TH are fitted, in A.
pub const FIT_LOW: f64 = 3e-9;
pub const FIT_HIGH: f64 = 30e-9;

/// Unit-device current at which DIBL and body effect are read, in A.
pub const REFERENCE_CURRENT: f64 = 10e-9;

/// Saturation window for mu C_ox: this far above V_GS at the reference current, in V.
const SQUARE_LAW_FROM: f64 = 0.2;
const SQUARE_LAW_TO: f64 = 0.4;

/// Drain voltages of the transfer sweeps, in V.
pub const VDS_MAIN: f64 = 0.6;
pub const VDS_LOW: f64 = 0.3;
pub const VDS_HIGH: f64 = 1.2;

const FORWARD_BODY: [f64; 4] = [0.0, 0.1, 0.2, 0.3];
const REVERSE_BODY: [f64; 4] = [-0.3, -0.2, -0.1, 0.0];

/// Least-squares slope and intercept of y against x.
fn line(points: &[(f64, f64)]) -> (f64, f64) {
    let count = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / count;
    let sxy: f64 = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let slope = sxy / sxx;
    (slope, mean_y - slope * mean_x)
}

/// Subthreshold line and square law of one sweep, per Eqs. (1), (2) and (5).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fit {
    pub eta: f64,
    /// V_GS at which the subthreshold line carries I_o W/L, in V.
    pub vth: f64,
    pub mu_cox: f64,
    /// I_o = mu C_ox (eta - 1) U_T^2, in A.
    pub io: f64,
    pub ut: f64,
}

impl Fit {
    /// Fits `sweep`; mu C_ox comes from `saturation`, of a unit of W/L `aspect`.
    pub fn of(sweep: &Sweep, saturation: &Sweep, aspect: f64) -> Result<Fit> {
        let ut = thermal_voltage(sweep.celsius as f64);
        let at = format!("sweep at {} C", sweep.celsius);

        // subthreshold slope
        let points: Vec<(f64, f64)> = sweep
            .vgs
            .iter()
            .zip(&sweep.current)
            .filter(|(_, &current)| (FIT_LOW..=FIT_HIGH).contains(&current))
            .map(|(&vgs, &current)| (vgs, current.ln()))
            .collect();
        if points.len() < 3 {
            return fail(format!("{at}: {} points between 3 and 30 nA, 3 needed", points.len()));
        }
        let (slope, intercept) = line(&points);
        let eta = 1.0 / (slope * ut);
        if !(1.0..3.0).contains(&eta) {
            return fail(format!("{at}: subthreshold slope gives eta = {eta:.3}, outside 1 to 3"));
        }

        // square law, Eq. (5) with lambda = 0
        let start = saturation.vgs_at(REFERENCE_CURRENT)?;
        let window = (start + SQUARE_LAW_FROM)..=(start + SQUARE_LAW_TO);
        let points: Vec<(f64, f64)> = saturation
            .vgs
            .iter()
            .zip(&saturation.current)
            .filter(|(vgs, _)| window.contains(vgs))
            .map(|(&vgs, &current)| (vgs, current.sqrt()))
            .collect();
        if points.len() < 3 {
            return fail(format!("{at}: {} points in the saturation window, 3 needed", points.len()));
        }
        let (root_slope, _) = line(&points);
        let mu_cox = 2.0 * root_slope * root_slope / aspect;

        let io = mu_cox * (eta - 1.0) * ut * ut;
        let vth = ((io * aspect).ln() - intercept) / slope;
        Ok(Fit { eta, vth, mu_cox, io, ut })
    }

    /// V_GS of a device of W/L `aspect` at `current` on the subthreshold line.
    pub fn vgs(&self, current: f64, aspect: f64) -> f64 {
        self.vth + self.eta * self.ut * (current / (self.io * aspect)).ln()
    }


}


/// Derivative of ln F(v) with respect to v.
fn log_slope(v: f64) -> f64 {
    let half = v / 2.0;
    let logistic = 1.0 / (1.0 + (-half).exp());
    let root = if half > 30.0 { half } else { half.exp().ln_1p() };
    logistic / root
}

fn solve3(matrix: [[f64; 3]; 3], right: [f64; 3]) -> Option<[f64; 3]> {
    let determinant = |m: [[f64; 3]; 3]| {
        m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])
    };
    let whole = determinant(matrix);
    if whole.abs() < 1e-300 {
        return None;
    }
    let mut solution = [0.0; 3];
    for (column, value) in solution.iter_mut().enumerate() {
        let mut replaced = matrix;
        for row in 0..3 {
            replaced[row][column] = right[row];
        }
        *value = determinant(replaced) / whole;
    }
    Some(solution)
}

/// EKV parameters fitted to the log of a saturated sweep from weak to strong inversion.
///
/// Levenberg-Marquardt on ln I = ln(I_S W/L) + ln F((V_GS - V_T0)/(n U_T)), started
/// from the subthreshold line.
pub fn fit_ekv(sweep: &Sweep, aspect: f64, start: &Fit, window: (f64, f64)) -> Result<Ekv> {
    let ut = thermal_voltage(sweep.celsius as f64);
    let points: Vec<(f64, f64)> = sweep
        .vgs
        .iter()
        .zip(&sweep.current)
        .filter(|(_, &current)| (window.0..=window.1).contains(&current))
        .map(|(&vgs, &current)| (vgs, current.ln()))
        .collect();
    if points.len() < 5 {
        return fail(format!("sweep at {} C: {} points in the EKV window, 5 needed", sweep.celsius, points.len()));
    }

    // parameters: ln(I_S W/L), V_T0, n
    let cost = |p: [f64; 3]| -> f64 {
        points.iter().map(|&(v, i)| (i - p[0] - interpolation((v - p[1]) / (p[2] * ut)).ln()).powi(2)).sum()
    };
    let n = start.eta;
    let vt0 = start.vth + n * ut * (2.0 * n * n / (n - 1.0)).ln();
    let mut p = [(2.0 * n * n * start.mu_cox * ut * ut * aspect).ln(), vt0, n];
    let mut damping = 1e-3;
    let mut current = cost(p);
    for _ in 0..200 {
        let mut normal = [[0.0; 3]; 3];
        let mut gradient = [0.0; 3];
        for &(v, i) in &points {
            let x = (v - p[1]) / (p[2] * ut);
            let residual = i - p[0] - interpolation(x).ln();
            let slope = log_slope(x);
            let jacobian = [1.0, -slope / (p[2] * ut), -slope * x / p[2]];
            for row in 0..3 {
                gradient[row] += jacobian[row] * residual;
                for column in 0..3 {
                    normal[row][column] += jacobian[row] * jacobian[column];
                }
            }
        }
        for (row, line) in normal.iter_mut().enumerate() {
            line[row] *= 1.0 + damping;
        }
        let Some(step) = solve3(normal, gradient) else { break };
        let trial = [p[0] + step[0], p[1] + step[1], (p[2] + step[2]).max(1.0)];
        let trial_cost = cost(trial);
        if trial_cost < current {
            let change = (current - trial_cost) / current.max(1e-300);
            p = trial;
            current = trial_cost;
            damping = (damping / 10.0).max(1e-12);
            if change < 1e-12 {
                break;
            }
        } else {
            damping *= 10.0;
            if damping > 1e12 {
                break;
            }
        }
    }
    if !p.iter().all(|value| value.is_finite()) {
        return fail(format!("sweep at {} C: EKV fit did not converge", sweep.celsius));
    }
    Ok(Ekv { n: p[2], vt0: p[1], specific: p[0].exp() / aspect, ut })
}

/// Every fit of one device kind at one corner and temperature, with the
/// measured sweeps that the load of the reference is solved on.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceFit {
    pub celsius: i32,
    pub ut: f64,
    pub aspect: f64,
    /// At V_DS = 0.6 V.
    pub fixed: Fit,
    /// Drain at the gate.
    pub diode: Fit,
    /// EKV interpolation of the V_DS = 0.6 V sweep.
    pub ekv: Ekv,
    /// -dV_GS/dV_DS at the reference current, from 0.3 V to 1.2 V.
    pub dibl: f64,
    /// -dV_GS/dV_BS at the reference current over 0 to 0.3 V forward bias.
    pub body_forward: Option<f64>,
    /// dV_GS/dV_SB at the reference current over 0 to 0.3 V reverse bias.
    pub body_reverse: Option<f64>,
    /// Unit-device current at V_GS = 0 and V_DS = 1.2 V, in A.
    pub leakage: f64,
    /// Sweeps at V_DS = 0.6 V by body voltage, rising.
    pub body_sweeps: Vec<Sweep>,
    /// Sweeps at zero body voltage and V_DS up to 0.3 V, by rising V_DS.
    pub triode_sweeps: Vec<Sweep>,
    pub diode_sweep: Sweep,
}

fn body_slope(table: &Table, celsius: i32, voltages: &[f64]) -> Result<Option<f64>> {
    let body_sweeps = table.sweeps.iter().any(|s| s.celsius == celsius && s.vbs != 0.0);
    if !body_sweeps {
        return Ok(None);
    }
    let mut points = Vec::new();
    for &vbs in voltages {
        let sweep = table.sweep(Bias::Fixed, celsius, Some(VDS_MAIN), vbs)?;
        points.push((vbs, sweep.vgs_at(REFERENCE_CURRENT)?));
    }
    Ok(Some(-line(&points).0))
}

impl DeviceFit {
    /// Fits one temperature of `table`; the EKV interpolation over the unit-device
    /// currents of `window`, in A.
    pub fn of(table: &Table, celsius: i32, window: (f64, f64)) -> Result<DeviceFit> {
        let context = |error: crate::Error| crate::Error(format!("{}: {}", table.source, error.0));
        let aspect = table.unit.aspect();
        let main = table.sweep(Bias::Fixed, celsius, Some(VDS_MAIN), 0.0)?;
        let low = table.sweep(Bias::Fixed, celsius, Some(VDS_LOW), 0.0)?;
        let high = table.sweep(Bias::Fixed, celsius, Some(VDS_HIGH), 0.0)?;
        let diode = table.sweep(Bias::Diode, celsius, None, 0.0)?;

        let fixed = Fit::of(main, high, aspect).map_err(context)?;
        let diode = Fit::of(diode, diode, aspect).map_err(context)?;
        let ekv = fit_ekv(main, aspect, &fixed, window).map_err(context)?;
        let dibl = (low.vgs_at(REFERENCE_CURRENT).map_err(context)? - high.vgs_at(REFERENCE_CURRENT).map_err(context)?)
            / (VDS_HIGH - VDS_LOW);
        Ok(DeviceFit {
            celsius,
            ut: thermal_voltage(celsius as f64),
            aspect,
            fixed,
            diode,
            ekv,
            dibl,
            body_forward: body_slope(table, celsius, &FORWARD_BODY).map_err(context)?,
            body_reverse: body_slope(table, celsius, &REVERSE_BODY).map_err(context)?,
            leakage: high.current_at(0.0).map_err(context)?,
            body_sweeps: body_sweeps(table, celsius),
            triode_sweeps: triode_sweeps(table, celsius),
            diode_sweep: table.sweep(Bias::Diode, celsius, None, 0.0)?.clone(),
        })
    }

    /// Measured V_GS of a device of W/L `aspect` at `current`, V_DS = 0.6 V and body
    /// at `vbs`, interpolated between the body sweeps.
    pub fn vgs_at_body(&self, current: f64, aspect: f64, vbs: f64) -> Result<f64> {
        let unit = current * self.aspect / aspect;
        let sweeps = &self.body_sweeps;
        if sweeps.len() == 1 {
            if vbs.abs() > 1e-12 {
                return fail(format!("no body sweeps at {} C", self.celsius));
            }
            return sweeps[0].vgs_at(unit);
        }
        let (first, last) = (sweeps[0].vbs, sweeps[sweeps.len() - 1].vbs);
        if vbs < first - 0.1 || vbs > last + 0.1 {
            return fail(format!("body voltage {vbs:.3} V lies beyond the sweeps at {} C", self.celsius));
        }
        let index = sweeps.iter().position(|s| s.vbs >= vbs).unwrap_or(sweeps.len() - 1).clamp(1, sweeps.len() - 1);
        let (low, high) = (&sweeps[index - 1], &sweeps[index]);
        let share = (vbs - low.vbs) / (high.vbs - low.vbs);
        let (a, b) = (low.vgs_at(unit)?, high.vgs_at(unit)?);
        Ok(a + share * (b - a))
    }

    /// Measured current of a device of W/L `aspect` at `vgs` and a small `vds`,
    /// linear in V_DS between the triode sweeps and from zero below the first.
    pub fn triode_current(&self, vgs: f64, vds: f64, aspect: f64) -> Result<f64> {
        let mut low = (0.0, 0.0);
        for sweep in &self.triode_sweeps {
            let drain = sweep.vds.unwrap_or(0.0);
            let current = sweep.current_at(vgs)?;
            if vds <= drain {
                let share = (vds - low.0) / (drain - low.0);
                return Ok((low.1 + share * (current - low.1)) * aspect / self.aspect);
            }
            low = (drain, current);
        }
        fail(format!("V_DS {vds:.3} V lies beyond the triode sweeps at {} C", self.celsius))
    }

    /// Measured V_GS of a diode-connected device of W/L `aspect` at `current`.
    pub fn diode_vgs(&self, current: f64, aspect: f64) -> Result<f64> {
        self.diode_sweep.vgs_at(current * self.aspect / aspect)
    }
}

/// The fixed sweeps at `celsius` that `keep` takes, ordered by `order`.
fn fixed_sweeps(table: &Table, celsius: i32, keep: impl Fn(&Sweep) -> bool, order: impl Fn(&Sweep) -> f64) -> Vec<Sweep> {
    let mut list: Vec<Sweep> =
        table.sweeps.iter().filter(|s| s.bias == Bias::Fixed && s.celsius == celsius && keep(s)).cloned().collect();
    list.sort_by(|a, b| order(a).total_cmp(&order(b)));
    list
}

fn triode_sweeps(table: &Table, celsius: i32) -> Vec<Sweep> {
    let low = |s: &Sweep| s.vbs == 0.0 && s.vds.is_some_and(|v| v <= VDS_LOW + 1e-9);
    fixed_sweeps(table, celsius, low, |s| s.vds.unwrap_or(0.0))
}

fn body_sweeps(table: &Table, celsius: i32) -> Vec<Sweep> {
    let main = |s: &Sweep| s.vds.is_some_and(|v| (v - VDS_MAIN).abs() < 1e-9);
    fixed_sweeps(table, celsius, main, |s| s.vbs)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    const ETA: f64 = 1.35;
    const VTH: f64 = 0.32;
    const MU_COX: f64 = 3.0e-4;
    const ASPECT: f64 = 0.04;
    pub(crate) const WINDOW: (f64, f64) = (1e-9, 1e-6);

    /// Subthreshold line of Eq. (2) up to 0.45 V, joined to the square law of Eq. (5).
    pub(crate) fn synthetic(celsius: i32, vds: f64, vbs: f64) -> String {
        let ut = thermal_voltage(celsius as f64);
        let io = MU_COX * (ETA - 1.0) * ut * ut;
        let shift = -0.4 * vbs - 0.02 * (vds - 0.6);
        let exponential = |vgs: f64| io * ASPECT * ((vgs - VTH - shift) / (ETA * ut)).exp();
        let joint = 0.45 + shift;
        let onset = joint - (2.0 * exponential(joint) / (MU_COX * ASPECT)).sqrt();
        let mut text = format!("# sweep=fixed temp={celsius} vds={vds} vbs={vbs}\n");
        for index in 0..=240 {
            let vgs = index as f64 * 0.005;
            let current =
                if vgs <= joint { exponential(vgs) } else { 0.5 * MU_COX * ASPECT * (vgs - onset).powi(2) };
            text += &format!(" {vgs:.8e}  {current:.8e}\n");
        }
        text
    }

    pub(crate) fn table(temperatures: &[i32]) -> Table {
        let mut text = "# unit sg13_lv_nmos w_um=0.4 l_um=10\n".to_string();
        for &celsius in temperatures {
            for vds in [0.3, 0.6, 1.2] {
                text += &synthetic(celsius, vds, 0.0);
            }
            text += &synthetic(celsius, 0.6, 0.0).replace("sweep=fixed", "sweep=diode").replace("vds=0.6", "vds=vgs");
            for vbs in [-0.3, -0.2, -0.1, 0.1, 0.2, 0.3] {
                text += &synthetic(celsius, 0.6, vbs);
            }
        }
        Table::parse(&text, "synthetic").unwrap()
    }

    #[test]
    fn recovers_eta_and_vth_within_one_percent() {
        let fit = DeviceFit::of(&table(&[27]), 27, WINDOW).unwrap();
        assert!((fit.fixed.eta / ETA - 1.0).abs() < 0.01, "{}", fit.fixed.eta);
        assert!((fit.fixed.mu_cox / MU_COX - 1.0).abs() < 0.01, "{}", fit.fixed.mu_cox);
        assert!((fit.fixed.vth / VTH - 1.0).abs() < 0.01, "{}", fit.fixed.vth);
        assert!((fit.dibl - 0.02).abs() < 1e-3, "{}", fit.dibl);
        assert!((fit.body_forward.unwrap() - 0.4).abs() < 1e-3);
        assert!((fit.body_reverse.unwrap() - 0.4).abs() < 1e-3);
    }

    #[test]
    fn ekv_fit_recovers_its_parameters() {
        let ut = thermal_voltage(27.0);
        let device = Ekv { n: 1.28, vt0: 0.35, specific: 7e-7, ut };
        let mut text = "# unit sg13_lv_nmos w_um=0.4 l_um=10\n# sweep=fixed temp=27 vds=0.6 vbs=0\n".to_string();
        for index in 0..=240 {
            let vgs = index as f64 * 0.005;
            text += &format!(" {vgs:.8e}  {:.8e}\n", device.current(ASPECT, vgs, 0.0, 0.6));
        }
        let table = Table::parse(&text, "synthetic").unwrap();
        let start = Fit { eta: 1.4, vth: 0.3, mu_cox: 3e-4, io: 3e-4 * 0.4 * ut * ut, ut };
        let fitted = fit_ekv(&table.sweeps[0], ASPECT, &start, (1e-9, 1e-6)).unwrap();
        assert!((fitted.n / device.n - 1.0).abs() < 0.01, "{fitted:?}");
        assert!((fitted.vt0 - device.vt0).abs() < 2e-3, "{fitted:?}");
        assert!((fitted.specific / device.specific - 1.0).abs() < 0.02, "{fitted:?}");
    }

    #[test]
    fn measured_gate_voltage_follows_the_body() {
        let fit = DeviceFit::of(&table(&[27]), 27, WINDOW).unwrap();
        let zero = fit.vgs_at_body(REFERENCE_CURRENT, ASPECT, 0.0).unwrap();
        assert!((zero - fit.fixed.vgs(REFERENCE_CURRENT, ASPECT)).abs() < 1e-4);
        let forward = fit.vgs_at_body(REFERENCE_CURRENT, ASPECT, 0.15).unwrap();
        assert!((zero - forward - 0.4 * 0.15).abs() < 1e-4, "{zero} {forward}");
        // twice the width carries twice the current at the same V_GS
        let wide = fit.vgs_at_body(2.0 * REFERENCE_CURRENT, 2.0 * ASPECT, 0.0).unwrap();
        assert!((wide - zero).abs() < 1e-9);
        assert!(fit.vgs_at_body(REFERENCE_CURRENT, ASPECT, 0.5).is_err());
        let diode = fit.diode_vgs(REFERENCE_CURRENT, ASPECT).unwrap();
        assert!((diode - zero).abs() < 1e-4);

        // the synthetic device has no triode region: halfway to the 0.3 V sweep
        // it carries half that sweep's current
        let vgs = 0.3;
        let full = fit.triode_current(vgs, 0.3, ASPECT).unwrap();
        let half = fit.triode_current(vgs, 0.15, ASPECT).unwrap();
        assert!((half / full - 0.5).abs() < 1e-9);
        assert!(fit.triode_current(vgs, 0.5, ASPECT).is_err());
    }

    #[test]
    fn missing_temperature_fails() {
        let error = DeviceFit::of(&table(&[-40, 125]), 27, WINDOW).unwrap_err();
        assert!(error.0.contains("no fixed sweep at 27 C"), "{error}");
    }

    #[test]
    fn flat_sweep_fails() {
        let mut flat = table(&[27]);
        for sweep in &mut flat.sweeps {
            sweep.current.iter_mut().for_each(|current| *current = 1e-12);
        }
        assert!(DeviceFit::of(&flat, 27, WINDOW).is_err());
    }
}
