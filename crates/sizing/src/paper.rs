// ============================================================================
// paper.rs: Eqs. (11), (14) and (17) of Pal and Nagaria as published
// ============================================================================
// Pal and Nagaria, "A Low-Power Low-Supply MOS-Only Subthreshold Voltage
// Reference for Wide Temperature Range", Section 3. K is W/L of each device.

/// Eq. (11): V_O = V_T ln(K5 K8 / (K6 K7)).
pub fn vo(ut: f64, k5: f64, k6: f64, k7: f64, k8: f64) -> f64 {
    ut * (k5 * k8 / (k6 * k7)).ln()
}

/// Eq. (14): I8 = 2 mu_n C_ox V_T^2 (K5 K9^2)/(K6 K2) [ln(K5 K8 / (K6 K7))]^2.
#[allow(clippy::too_many_arguments)]
pub fn i8(mu_cox: f64, ut: f64, k2: f64, k5: f64, k6: f64, k7: f64, k8: f64, k9: f64) -> f64 {
    let log = (k5 * k8 / (k6 * k7)).ln();
    2.0 * mu_cox * ut * ut * k5 * k9 * k9 / (k6 * k2) * log * log
}

/// Inputs of Eq. (17): one eta and I_o for every subthreshold device.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Eq17 {
    pub eta: f64,
    pub ut: f64,
    pub io: f64,
    /// Zero-bias threshold of the thin devices, V_TH0.
    pub vth0: f64,
    /// Zero-bias threshold of M13, V_TH013.
    pub vth013: f64,
}

impl Eq17 {
    /// VREF = eta V_T ln(K12/K13) - eta V_TH0 + V_TH013 - eta (eta - 1) V_T ln(K11 I8 / (K6 K14 I_o)).
    pub fn vref(&self, i8: f64, k6: f64, k11: f64, k12: f64, k13: f64, k14: f64) -> f64 {
        let Eq17 { eta, ut, io, vth0, vth013 } = *self;
        eta * ut * (k12 / k13).ln() - eta * vth0 + vth013 - eta * (eta - 1.0) * ut * (k11 * i8 / (k6 * k14 * io)).ln()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn eq14_by_hand() {
        // mu C_ox = 300 uA/V^2, V_T = 25.85 mV, K2 = 0.004, K5 = K6 = 1, K7 = 0.04,
        // K8 = 0.16, K9 = 0.0133:
        // ln 4 = 1.386294, squared 1.921812
        // 2 x 3e-4 x 6.682225e-4 = 4.009335e-7
        // K9^2 / K2 = 1.7689e-4 / 0.004 = 0.0442225
        // 4.009335e-7 x 0.0442225 x 1.921812 = 3.40745e-8 A
        let value = i8(3e-4, 0.025_85, 0.004, 1.0, 1.0, 0.04, 0.16, 0.0133);
        assert!((value / 3.40745e-8 - 1.0).abs() < 0.01, "{value:e}");
    }

    #[test]
    fn eq14_grows_with_k9_squared() {
        let once = i8(3e-4, 0.025_85, 0.004, 1.0, 1.0, 0.04, 0.16, 0.0133);
        let doubled = i8(3e-4, 0.025_85, 0.004, 1.0, 1.0, 0.04, 0.16, 0.0266);
        assert!((doubled / once - 4.0).abs() < 1e-9);
    }

    #[test]
    fn eq11_and_eq17_by_hand() {
        // 25.85 mV x ln 4 = 35.836 mV
        assert!((vo(0.025_85, 1.0, 1.0, 0.04, 0.16) - 0.035_836).abs() < 1e-5);
        // eta = 1.3, K12/K13 = e, K11 I8 / (K6 K14 I_o) = e:
        // 1.3 x 0.02585 - 1.3 x 0.3 + 0.6 - 1.3 x 0.3 x 0.02585 = 0.033605 - 0.39 + 0.6 - 0.0100815
        let eq17 = Eq17 { eta: 1.3, ut: 0.025_85, io: 1e-9, vth0: 0.3, vth013: 0.6 };
        let e = std::f64::consts::E;
        let value = eq17.vref(e * 1e-9, 1.0, 1.0, e, 1.0, 1.0);
        assert!((value - 0.233_523_5).abs() < 1e-6, "{value}");
    }
}
