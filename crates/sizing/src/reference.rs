// ============================================================================
// reference.rs: active load and VREF in the corrected form of Eq. (17)
// ============================================================================

use crate::fit::{DeviceFit, VDS_MAIN};
use crate::{fail, Result};

/// The active load: current ratios from M6 and the aspect ratios of M12 to M14.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Load {
    /// I10/I8 = K10/K6.
    pub m10_ratio: f64,
    /// I11/I8 = K11/K6.
    pub m11_ratio: f64,
    pub k12: f64,
    pub k13: f64,
    pub k14: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoadPoint {
    pub vref: f64,
    pub vgs12: f64,
    pub vgs13: f64,
    /// V_GS of M14, the forward body bias of M13.
    pub vgs14: f64,
}

/// Solves VREF = V_GS13 - V_GS12 on the measured sweeps: the thin kind for M12
/// and M14, the thick kind for M13.
///
/// M12 and M14 are diode-connected and read the diode sweep. M12's source sits at
/// VREF, so its V_GS rises by the body shift that the thin sweeps show at V_BS =
/// -VREF. M13's body sits at V_GS14 and its drain at VREF, so it reads the thick
/// sweeps at V_BS = V_GS14, moved by DIBL from 0.6 V to VREF and by the drain
/// factor of Eq. (1).
pub fn solve(thin: &DeviceFit, thick: &DeviceFit, i8: f64, load: &Load) -> Result<LoadPoint> {
    let ut = thick.ut;
    let i10 = load.m10_ratio * i8;
    let i11 = load.m11_ratio * i8;
    let vgs14 = thin.diode_vgs(i11, load.k14)?;
    let base13 = thick.vgs_at_body(i10, load.k13, vgs14)? + thick.dibl * VDS_MAIN;
    let base12 = thin.diode_vgs(i10, load.k12)?;
    let eta13 = thick.fixed.eta;

    // M12's body shift at the four reverse-bias sweeps, then linear between them
    let reverse: Vec<(f64, f64)> = {
        let zero = thin.vgs_at_body(i10, load.k12, 0.0)?;
        let mut list = Vec::new();
        for vbs in [0.0, -0.1, -0.2, -0.3] {
            list.push((-vbs, thin.vgs_at_body(i10, load.k12, vbs)? - zero));
        }
        list
    };
    let shift12 = |vref: f64| {
        let index = reverse.iter().position(|&(v, _)| v >= vref).unwrap_or(reverse.len() - 1).clamp(1, reverse.len() - 1);
        let ((v0, s0), (v1, s1)) = (reverse[index - 1], reverse[index]);
        s0 + (vref - v0) / (v1 - v0) * (s1 - s0)
    };

    let vgs13 = |vref: f64| base13 - thick.dibl * vref - eta13 * ut * (-(-vref / ut).exp()).ln_1p();
    let vgs12 = |vref: f64| base12 + shift12(vref);
    let balance = |vref: f64| vref - vgs13(vref) + vgs12(vref);

    let (mut low, mut high) = (1e-3, 0.4);
    if !(balance(low) < 0.0 && balance(high) > 0.0) {
        return fail(format!("no VREF between 1 mV and 0.4 V at {} C", thin.celsius));
    }
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if balance(middle) < 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let vref = 0.5 * (low + high);
    Ok(LoadPoint { vref, vgs12: vgs12(vref), vgs13: vgs13(vref), vgs14 })
}

/// Box method over the whole range: (largest - smallest) / (mean x span) x 1e6, in ppm/C.
pub fn box_tc(values: &[f64], span: f64) -> Result<f64> {
    if values.len() < 2 || values.iter().any(|value| !value.is_finite()) {
        return fail("box method needs two or more finite values");
    }
    let largest = values.iter().cloned().fold(f64::MIN, f64::max);
    let smallest = values.iter().cloned().fold(f64::MAX, f64::min);
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    Ok((largest - smallest) / (mean * span) * 1e6)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::tests::{table, WINDOW};

    fn fits() -> (DeviceFit, DeviceFit) {
        let thin = DeviceFit::of(&table(&[27]), 27, WINDOW).unwrap();
        // the same synthetic device, 0.3 V higher, stands in for the thick kind
        let mut thick = thin.clone();
        for sweep in thick.body_sweeps.iter_mut() {
            sweep.vgs.iter_mut().for_each(|v| *v += 0.3);
        }
        (thin, thick)
    }

    #[test]
    fn vref_by_hand_from_the_synthetic_device() {
        let (thin, thick) = fits();
        let load = Load { m10_ratio: 1.0, m11_ratio: 1.0, k12: 0.08, k13: 0.04, k14: 0.04 };
        let point = solve(&thin, &thick, 10e-9, &load).unwrap();
        assert!((point.vref - (point.vgs13 - point.vgs12)).abs() < 1e-9);

        // synthetic device: body coefficient 0.4, DIBL 20 mV/V, eta 1.35. By hand,
        // with the drain factor left out:
        // VREF = 0.3 + V0 - 0.4 V_GS14 + 0.02 (0.6 - VREF) - (V0 - eta U_T ln 2 + 0.4 VREF)
        let v0 = thin.fixed.vgs(10e-9, 0.04);
        let vgs14 = thin.diode_vgs(10e-9, 0.04).unwrap();
        let ln2 = 1.35 * thin.ut * 2f64.ln();
        let hand = (0.3 - 0.4 * vgs14 + 0.012 + ln2) / 1.42;
        assert!((v0 - vgs14).abs() < 1e-3);
        assert!((point.vref - hand).abs() < 1e-3, "{} against {hand}", point.vref);
    }

    #[test]
    fn more_forward_bias_lowers_vref() {
        let (thin, thick) = fits();
        let weak = Load { m10_ratio: 1.0, m11_ratio: 1.0, k12: 0.08, k13: 0.04, k14: 0.16 };
        let strong = Load { k14: 0.02, ..weak };
        let weak = solve(&thin, &thick, 10e-9, &weak).unwrap();
        let strong = solve(&thin, &thick, 10e-9, &strong).unwrap();
        assert!(strong.vgs14 > weak.vgs14);
        assert!(strong.vref < weak.vref);
    }

    #[test]
    fn missing_body_sweeps_fail() {
        let (thin, mut thick) = fits();
        thick.body_sweeps.retain(|sweep| sweep.vbs == 0.0);
        let load = Load { m10_ratio: 1.0, m11_ratio: 1.0, k12: 0.08, k13: 0.04, k14: 0.04 };
        assert!(solve(&thin, &thick, 10e-9, &load).is_err());
    }

    #[test]
    fn box_method_by_hand() {
        // (0.202 - 0.198) / (0.2 x 165) x 1e6 = 121.2 ppm/C
        let tc = box_tc(&[0.198, 0.2, 0.202], 165.0).unwrap();
        assert!((tc - 121.212).abs() < 0.01, "{tc}");
        assert!(box_tc(&[0.2], 165.0).is_err());
        assert!(box_tc(&[0.2, f64::NAN], 165.0).is_err());
    }
}
