// ============================================================================
// budget.rs: design budgets and their worst case
// ============================================================================

use crate::{fail, Result};

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    AtMost(f64),
    AtLeast(f64),
    Within(f64, f64),
}

impl Bound {
    /// How far `value` lies past the bound; zero or less is inside.
    pub fn excess(self, value: f64) -> f64 {
        match self {
            Bound::AtMost(limit) => value - limit,
            Bound::AtLeast(limit) => limit - value,
            Bound::Within(low, high) => (low - value).max(value - high),
        }
    }
}

/// One budget of the plan, in the unit it is printed in.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rule {
    pub quantity: &'static str,
    pub bound: Bound,
    pub unit: &'static str,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub rule: Rule,
    /// Where the worst value was found.
    pub at: String,
    pub worst: f64,
    pub met: bool,
}

/// The value of `values` that lies furthest past the rule's bound, or nearest to it.
pub fn judge(rule: Rule, values: &[(String, f64)]) -> Result<Verdict> {
    if values.is_empty() {
        return fail(format!("{}: no values to judge", rule.quantity));
    }
    if let Some((at, value)) = values.iter().find(|(_, value)| !value.is_finite()) {
        return fail(format!("{}: value at {at} is {value}", rule.quantity));
    }
    let (at, worst) = values
        .iter()
        .fold(&values[0], |worst, next| if rule.bound.excess(next.1) > rule.bound.excess(worst.1) { next } else { worst });
    Ok(Verdict { rule, at: at.clone(), worst: *worst, met: rule.bound.excess(*worst) <= 0.0 })
}

// ----------------------------------------------------------------------------
// Budgets of the reference
// ----------------------------------------------------------------------------

pub const TOTAL_TT: Rule = Rule {
    quantity: "Total supply current at tt, 27 C",
    bound: Bound::Within(130.0, 200.0),
    unit: "nA",
};
pub const TOTAL_FF: Rule =
    Rule { quantity: "Total supply current at ff, 27 C", bound: Bound::AtMost(420.0), unit: "nA" };
pub const I8: Rule = Rule { quantity: "I8 at tt, 27 C", bound: Bound::Within(15.0, 30.0), unit: "nA" };
pub const LOOP_FACTOR: Rule = Rule { quantity: "Loop factor a", bound: Bound::AtMost(0.3), unit: "" };
pub const EXISTENCE: Rule = Rule {
    quantity: "Existence margin over 3 sigma M7-M8 offset, -40 C",
    bound: Bound::AtLeast(1.0),
    unit: "x",
};
pub const VREF_TT: Rule =
    Rule { quantity: "Zero-TC VREF at tt, 27 C (estimate)", bound: Bound::Within(170.0, 290.0), unit: "mV" };
pub const VREF_HOT: Rule = Rule { quantity: "VREF at ff, 125 C", bound: Bound::AtLeast(150.0), unit: "mV" };
pub const DIODE: Rule =
    Rule { quantity: "Diode-connected NMOS V_GS at ff, 125 C", bound: Bound::AtLeast(3.0), unit: "V_T" };
pub const HELD_OFF: Rule = Rule {
    quantity: "Held-off device current over its node current at ff, 125 C",
    bound: Bound::AtMost(0.01),
    unit: "",
};
pub const FORWARD_BIAS: Rule =
    Rule { quantity: "Forward body bias of M13 at 125 C", bound: Bound::AtMost(300.0), unit: "mV" };

pub const RULES: [Rule; 10] =
    [TOTAL_TT, TOTAL_FF, I8, LOOP_FACTOR, EXISTENCE, VREF_TT, VREF_HOT, DIODE, HELD_OFF, FORWARD_BIAS];

#[cfg(test)]
mod tests {
    use super::*;

    fn one(value: f64) -> Vec<(String, f64)> {
        vec![("here".to_string(), value)]
    }

    /// Values just inside and just past every limit of every rule.
    #[test]
    fn every_rule_just_inside_and_just_past() {
        for rule in RULES {
            let limits = match rule.bound {
                Bound::AtMost(limit) => vec![(limit, 1.0)],
                Bound::AtLeast(limit) => vec![(limit, -1.0)],
                Bound::Within(low, high) => vec![(low, -1.0), (high, 1.0)],
            };
            for (limit, outward) in limits {
                let step = 1e-3 * limit.abs().max(1e-3);
                let inside = judge(rule, &one(limit - outward * step)).unwrap();
                let past = judge(rule, &one(limit + outward * step)).unwrap();
                assert!(inside.met, "{} just inside {limit}", rule.quantity);
                assert!(!past.met, "{} just past {limit}", rule.quantity);
            }
        }
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let pairs = [
            (FORWARD_BIAS, 120.0, 310.0),
            (DIODE, 3.4, 2.9),
            (TOTAL_TT, 150.0, 205.0),
            (TOTAL_TT, 150.0, 120.0),
            (EXISTENCE, 2.0, 1.5),
        ];
        for (rule, good, bad) in pairs {
            let forward = vec![("a".to_string(), good), ("b".to_string(), bad)];
            let backward = vec![("b".to_string(), bad), ("a".to_string(), good)];
            for values in [forward, backward] {
                let verdict = judge(rule, &values).unwrap();
                assert_eq!((verdict.at.as_str(), verdict.worst), ("b", bad), "{}", rule.quantity);
            }
        }
    }

    #[test]
    fn inside_values_report_the_nearest_to_a_limit() {
        let values = vec![("low".to_string(), 135.0), ("middle".to_string(), 165.0)];
        let verdict = judge(TOTAL_TT, &values).unwrap();
        assert!(verdict.met);
        assert_eq!(verdict.at, "low");
    }

    #[test]
    fn empty_or_not_a_number_fails() {
        assert!(judge(I8, &[]).is_err());
        assert!(judge(I8, &one(f64::NAN)).is_err());
        assert!(judge(I8, &[("a".to_string(), 20.0), ("b".to_string(), f64::INFINITY)]).is_err());
    }
}
