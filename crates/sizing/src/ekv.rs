// ============================================================================
// ekv.rs: EKV interpolation and the current generator loop
// ============================================================================

use crate::{fail, Result};

/// F(v) = ln^2(1 + e^(v/2)): e^v in weak inversion, v^2/4 in strong.
pub fn interpolation(v: f64) -> f64 {
    let half = v / 2.0;
    let root = if half > 30.0 { half + (-half).exp().ln_1p() } else { half.exp().ln_1p() };
    root * root
}

/// One device kind at one corner and temperature, voltages referred to the bulk.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ekv {
    pub n: f64,
    pub vt0: f64,
    /// Specific current of a device with W/L = 1, in A.
    pub specific: f64,
    pub ut: f64,
}

impl Ekv {
    pub fn current(&self, aspect: f64, vg: f64, vs: f64, vd: f64) -> f64 {
        let pinch = (vg - self.vt0) / self.n;
        self.specific * aspect * (interpolation((pinch - vs) / self.ut) - interpolation((pinch - vd) / self.ut))
    }
}

// ----------------------------------------------------------------------------
// Current generator loop
// ----------------------------------------------------------------------------

/// Aspect ratios W/L of the loop's devices; only ratios of M3 to M6 count.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoopSizes {
    pub k1: f64,
    pub k2: f64,
    pub k3: f64,
    pub k4: f64,
    pub k5: f64,
    pub k6: f64,
    pub k7: f64,
    pub k8: f64,
    pub k9: f64,
}

impl LoopSizes {
    /// Loop factor a = (K6 K2)/(K5 K9).
    pub fn factor(&self) -> f64 {
        self.k6 * self.k2 / (self.k5 * self.k9)
    }

    /// I7/I8 = (K1 K4 K5)/(K2 K3 K6), because M1 and M2 share gate, source and body.
    pub fn mirror_ratio(&self) -> f64 {
        self.k1 * self.k4 * self.k5 / (self.k2 * self.k3 * self.k6)
    }

    /// Current density ratio of M7 to M8, e^(V_O/U_T) in weak inversion.
    pub fn density_ratio(&self) -> f64 {
        self.mirror_ratio() * self.k8 / self.k7
    }

    /// Largest loop factor with a non-zero operating point.
    pub fn existence_limit(&self) -> f64 {
        1.0 - 1.0 / self.density_ratio()
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoopPoint {
    pub i1: f64,
    pub i2: f64,
    pub i7: f64,
    pub i8: f64,
    pub vo: f64,
    pub vg7: f64,
    pub vg2: f64,
}

/// Gate of M2 and M9, normalised, for which M9 passes (1 - a) of its forward current.
fn triode_gate(vo: f64, a: f64) -> Option<f64> {
    let ratio = |vp: f64| interpolation(vp - vo) / interpolation(vp);
    let (mut low, mut high) = (-100.0, 400.0);
    if !(ratio(low) < 1.0 - a && 1.0 - a < ratio(high)) {
        return None;
    }
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if ratio(middle) < 1.0 - a {
            low = middle;
        } else {
            high = middle;
        }
    }
    Some(0.5 * (low + high))
}

/// M7 and M8 at a given I8 and offset of M8's threshold: V_O and M7's gate, in V.
pub type Pair<'a> = dyn Fn(f64, f64) -> Option<(f64, f64)> + 'a;

/// M2 and M9 at a given I8 and V_O: the current that M9 passes, in A, and the
/// gate of M2 and M9, in V.
pub type Stack<'a> = dyn Fn(f64, f64) -> Option<(f64, f64)> + 'a;

/// M2 and M9 as EKV devices of one kind: for a given V_O the loop settles where
/// M9 passes (1 - a) of its forward current.
pub fn ekv_stack(device: Ekv, sizes: LoopSizes) -> impl Fn(f64, f64) -> Option<(f64, f64)> {
    move |_, vo| {
        let Some(vp) = triode_gate(vo / device.ut, sizes.factor()) else {
            return Some((0.0, f64::NAN));
        };
        let settled = sizes.k6 / sizes.k5 * device.specific * sizes.k2 * interpolation(vp);
        Some((settled, device.vt0 + device.n * device.ut * vp))
    }
}

/// Smallest and largest I8 that the solver looks at, in A. Below 10 pA the
/// devices sit at their leakage floor, where the tables give no usable V_O.
const I8_LOW: f64 = 1e-11;
const I8_HIGH: f64 = 1e-5;

/// An operating point below 1 nA, a twentieth of the design current, counts as none.
pub const I8_FLOOR: f64 = 1e-9;

/// The non-zero operating point of the loop with M8's threshold `offset` volts
/// above M7's.
///
/// M7 and M8 give V_O for each I8 through `pair`, and M2 and M9 give the current
/// that V_O drives through M9 through `stack`. At small I8 the loop gain is
/// above one; the first current at which it falls to one is the operating point.
pub fn solve(stack: &Stack, sizes: &LoopSizes, pair: &Pair, offset: f64) -> Result<LoopPoint> {
    let a = sizes.factor();
    if !(a > 0.0 && a < 1.0) {
        return fail(format!("loop factor a = {a:.3} lies outside 0 to 1"));
    }

    // log of the loop gain at I8, with V_O, M7's gate and M2's gate
    let gain = |i8: f64| -> Option<(f64, f64, f64, f64)> {
        let (vo, vg7) = pair(i8, offset)?;
        let (driven, vg2) = stack(i8, vo)?;
        Some(((driven / i8).ln(), vo, vg7, vg2))
    };

    let past_limit = || {
        fail(format!(
            "no operating point: a = {a:.3} with M8's offset {:.1} mV lies past the existence limit (a < {:.3} in weak inversion)",
            offset * 1e3,
            sizes.existence_limit()
        ))
    };
    let step = 0.05;
    let steps = ((I8_HIGH / I8_LOW).ln() / step) as usize;
    let logs = (0..=steps).map(|index| I8_LOW.ln() + step * index as f64);

    // from the first current that the pair covers, up to the first loop gain of one
    let mut previous: Option<f64> = None;
    let mut found = None;
    for log in logs {
        match (gain(log.exp()), previous) {
            (None, None) => continue,
            (None, Some(_)) => break,
            (Some((g, ..)), None) if g <= 0.0 => return past_limit(),
            (Some((g, ..)), Some(last)) if g <= 0.0 => {
                found = Some((last, log));
                break;
            }
            (Some(_), _) => previous = Some(log),
        }
    }
    if previous.is_none() {
        return past_limit();
    }
    let Some((mut low, mut high)) = found else {
        return fail(format!("no operating point: the loop gain of a = {a:.3} stays above one up to {I8_HIGH:e} A"));
    };
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        match gain(middle.exp()) {
            Some((g, ..)) if g > 0.0 => low = middle,
            _ => high = middle,
        }
    }
    let i8 = (0.5 * (low + high)).exp();
    if i8 < I8_FLOOR {
        return fail(format!("no operating point: a = {a:.3} with M8's offset {:.1} mV settles at {i8:.2e} A, below 1 nA", offset * 1e3));
    }
    let Some((_, vo, vg7, vg2)) = gain(i8) else { return past_limit() };
    let i2 = sizes.k5 / sizes.k6 * i8;
    Ok(LoopPoint { i1: sizes.k1 / sizes.k2 * i2, i2, i7: sizes.mirror_ratio() * i8, i8, vo, vg7, vg2 })
}

/// Largest offset of M8 against M7, up to 100 mV, for which the loop still has
/// an operating point.
pub fn existence_margin(stack: &Stack, sizes: &LoopSizes, pair: &Pair) -> Result<f64> {
    solve(stack, sizes, pair, 0.0)?;
    let (mut low, mut high) = (0.0, 0.1);
    if solve(stack, sizes, pair, high).is_ok() {
        return Ok(high);
    }
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if solve(stack, sizes, pair, middle).is_ok() {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(low)
}

/// The operating point, refused when its existence margin is below `required` volts.
pub fn solve_with_margin(stack: &Stack, sizes: &LoopSizes, pair: &Pair, required: f64) -> Result<(LoopPoint, f64)> {
    let point = solve(stack, sizes, pair, 0.0)?;
    let margin = existence_margin(stack, sizes, pair)?;
    if margin < required {
        return fail(format!(
            "loop refused: a = {:.3} leaves {:.2} mV of existence margin against M7-M8 offset, {:.2} mV needed",
            sizes.factor(),
            margin * 1e3,
            required * 1e3
        ));
    }
    Ok((point, margin))
}

#[cfg(test)]
mod tests {
    use super::*;

    const THIN: Ekv = Ekv { n: 1.3, vt0: 0.3, specific: 5e-7, ut: 0.025_85 };

    /// Loop of unit devices with M8 `rho` times M7 and a set by M9. Near the
    /// existence limit M2 is made wider, so that I8 stays above 1 nA.
    fn sizes(rho: f64, a: f64) -> LoopSizes {
        let k2 = if a < 0.5 { 0.04 } else { 1.0 };
        LoopSizes { k1: k2, k2, k3: 1.0, k4: 1.0, k5: 1.0, k6: 1.0, k7: 0.04, k8: 0.04 * rho, k9: k2 / a }
    }

    /// M7 and M8 in weak inversion: V_O = U_T ln(rho), less the offset over n.
    fn weak(sizes: LoopSizes) -> impl Fn(f64, f64) -> Option<(f64, f64)> {
        move |_, offset| Some((THIN.ut * sizes.density_ratio().ln() - offset / THIN.n, 0.2))
    }

    #[test]
    fn interpolation_limits() {
        assert!((interpolation(-20.0) / (-20.0f64).exp() - 1.0).abs() < 1e-4);
        assert!((interpolation(200.0) / (200.0 * 200.0 / 4.0) - 1.0).abs() < 0.01);
    }

    #[test]
    fn loop_at_a_of_0_3_has_a_solution() {
        let loop_sizes = sizes(4.0, 0.3);
        let (point, margin) = solve_with_margin(&ekv_stack(THIN, loop_sizes), &loop_sizes, &weak(loop_sizes), 0.010).unwrap();
        assert!(point.i8 > 1e-9 && point.i8 < 1e-5, "{point:?}");
        assert!((point.vo - THIN.ut * 4f64.ln()).abs() < 1e-9);

        // M9 carries I8 at V_DS = V_O, and M2 carries I2 as a diode
        let m9 = THIN.current(loop_sizes.k9, point.vg2, 0.0, point.vo);
        assert!((m9 / point.i8 - 1.0).abs() < 1e-6, "{m9:e} {:e}", point.i8);
        let m2 = THIN.current(loop_sizes.k2, point.vg2, 0.0, point.vg2);
        assert!((m2 / point.i2 - 1.0).abs() < 1e-3);

        // weak inversion: the margin is n U_T ln(rho (1 - a)), less what keeps I8 above 1 nA
        let limit = THIN.n * THIN.ut * (4.0f64 * 0.7).ln();
        assert!(margin < limit && margin > limit - 0.003, "{margin} against {limit}");
    }

    #[test]
    fn loop_near_the_existence_limit_is_refused() {
        // limit 1 - 1/2.6 = 0.615; a = 0.6 leaves about 1.3 mV of margin
        let near = sizes(2.6, 0.6);
        assert!(solve(&ekv_stack(THIN, near), &near, &weak(near), 0.0).is_ok());
        let error = solve_with_margin(&ekv_stack(THIN, near), &near, &weak(near), 0.005).unwrap_err();
        assert!(error.0.contains("loop refused"), "{error}");
    }

    #[test]
    fn ratio_past_the_existence_limit_is_refused() {
        let limit = sizes(2.6, 0.6).existence_limit();
        let past = sizes(2.6, limit + 0.005);
        let error = solve(&ekv_stack(THIN, past), &past, &weak(past), 0.0).unwrap_err();
        assert!(error.0.contains("existence limit"), "{error}");
        let inside = sizes(2.6, limit - 0.05);
        assert!(solve(&ekv_stack(THIN, inside), &inside, &weak(inside), 0.0).is_ok());
    }

    #[test]
    fn factor_and_ratio_follow_the_sizes() {
        let loop_sizes = LoopSizes { k1: 1.0, k2: 2.0, k3: 1.0, k4: 3.0, k5: 2.0, k6: 1.0, k7: 1.0, k8: 4.0, k9: 10.0 };
        assert!((loop_sizes.factor() - 0.1).abs() < 1e-12);
        assert!((loop_sizes.mirror_ratio() - 3.0).abs() < 1e-12);
        assert!((loop_sizes.density_ratio() - 12.0).abs() < 1e-12);
        let swapped = LoopSizes { k5: 1.0, k6: 2.0, ..loop_sizes };
        assert!((swapped.factor() - 0.4).abs() < 1e-12);
    }
}
