// ============================================================================
// vref.rs: sizes of the reference from the characterisation
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::budget::{self, judge, Verdict};
use crate::ekv::{self, LoopPoint, LoopSizes};
use crate::fit::DeviceFit;
use crate::paper::{self, Eq17};
use crate::plan::{self, Device, Kind, Units, CORNERS};
use crate::reference::{self, box_tc, Load, LoadPoint};
use crate::table::Table;
use crate::{fail, Error, Result};

/// Span of the box method, in C.
const TC_SPAN: f64 = 165.0;

// ----------------------------------------------------------------------------
// Characterisation
// ----------------------------------------------------------------------------

/// Fits of every kind, corner and temperature.
#[derive(Debug, Clone)]
pub struct Characterisation {
    fits: BTreeMap<(Kind, String, i32), DeviceFit>,
}

impl Characterisation {
    /// Fits the tables of every kind and corner, which must hold every temperature of the plan.
    pub fn from_tables(tables: &[(Kind, &str, Table)]) -> Result<Characterisation> {
        let mut fits = BTreeMap::new();
        for kind in Kind::ALL {
            for corner in CORNERS {
                let Some((_, _, table)) = tables.iter().find(|(k, c, _)| *k == kind && *c == corner) else {
                    return fail(format!("no characterisation table for {} at {corner}", kind.bench()));
                };
                let (width, length) = kind.unit();
                let unit = &table.unit;
                if unit.model != kind.model() || unit.width_um != width || unit.length_um != length {
                    return fail(format!(
                        "{}: unit {} {}/{} um, the plan's is {} {width}/{length} um",
                        table.source,
                        unit.model,
                        unit.width_um,
                        unit.length_um,
                        kind.model()
                    ));
                }
                let present = table.temperatures();
                for celsius in plan::temperatures() {
                    if !present.contains(&celsius) {
                        return fail(format!("{}: missing temperature {celsius} C", table.source));
                    }
                    fits.insert((kind, corner.to_string(), celsius), DeviceFit::of(table, celsius, kind.ekv_window())?);
                }
            }
        }
        Ok(Characterisation { fits })
    }

    /// Reads FOLDER/KIND-CORNER/table.txt for every kind and corner.
    pub fn load(folder: &Path) -> Result<Characterisation> {
        let mut tables = Vec::new();
        for kind in Kind::ALL {
            for corner in CORNERS {
                let path = folder.join(format!("{}-{corner}", kind.bench())).join("table.txt");
                tables.push((kind, corner, Table::read(&path)?));
            }
        }
        Characterisation::from_tables(&tables)
    }

    pub fn fit(&self, kind: Kind, corner: &str, celsius: i32) -> &DeviceFit {
        &self.fits[&(kind, corner.to_string(), celsius)]
    }

    /// Fits of the kind of the stacks M1, M2 and M9.
    pub fn stack(&self, corner: &str, celsius: i32) -> &DeviceFit {
        self.fit(Kind::LvNmosNarrow, corner, celsius)
    }

    /// Fits of the kind of M7 and M8.
    pub fn pair(&self, corner: &str, celsius: i32) -> &DeviceFit {
        self.fit(plan::fixed("M7").kind, corner, celsius)
    }
}

/// M9's current and M2's gate from the measured sweeps of the stack kind: M2 is
/// a diode at I2, and M9 shares its gate with V_O across it.
pub fn stack<'a>(fit: &'a DeviceFit, sizes: &LoopSizes) -> impl Fn(f64, f64) -> Option<(f64, f64)> + 'a {
    let sizes = *sizes;
    move |i8, vo| {
        let vg2 = fit.diode_vgs(sizes.k5 / sizes.k6 * i8, sizes.k2).ok()?;
        Some((fit.triode_current(vg2, vo, sizes.k9).ok()?, vg2))
    }
}

/// V_O and M7's gate from the measured sweeps of M7 and M8: M7 is a diode at I7,
/// and M8 carries I8 with its source and body voltage at -V_O.
pub fn pair<'a>(fit: &'a DeviceFit, sizes: &LoopSizes) -> impl Fn(f64, f64) -> Option<(f64, f64)> + 'a {
    let (k7, k8, ratio) = (sizes.k7, sizes.k8, sizes.mirror_ratio());
    move |i8, offset| {
        let vg7 = fit.diode_vgs(ratio * i8, k7).ok()?;
        let balance = |vo: f64| fit.vgs_at_body(i8, k8, -vo).ok().map(|vgs8| vg7 - vo - vgs8 - offset);
        let (mut low, mut high) = (0.0, 0.35);
        if balance(low)? <= 0.0 {
            return Some((0.0, vg7));
        }
        if balance(high)? > 0.0 {
            return None;
        }
        for _ in 0..40 {
            let middle = 0.5 * (low + high);
            if balance(middle)? > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        Some((0.5 * (low + high), vg7))
    }
}

// ----------------------------------------------------------------------------
// Sizes
// ----------------------------------------------------------------------------

/// The devices that the solver chooses.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    /// Series units of M2 and of M1.
    pub m2: u32,
    /// Series units of M9.
    pub m9: u32,
    pub m12: Units,
    pub m13: Units,
    pub m14: Units,
}

impl Choice {
    pub fn loop_sizes(&self) -> LoopSizes {
        loop_sizes(self.m2, self.m9)
    }

    pub fn load(&self) -> Load {
        load_of(self.m12, self.m13, self.m14)
    }

    pub fn devices(&self) -> Vec<Device> {
        let mut list: Vec<Device> = plan::FIXED.to_vec();
        let narrow = Kind::LvNmosNarrow;
        list.push(Device { name: "M1", kind: narrow, units: Units::series(self.m2) });
        list.push(Device { name: "M2", kind: narrow, units: Units::series(self.m2) });
        list.push(Device { name: "M9", kind: narrow, units: Units::series(self.m9) });
        list.push(Device { name: "M12", kind: Kind::LvNmos, units: self.m12 });
        list.push(Device { name: "M13", kind: Kind::HvNmos, units: self.m13 });
        list.push(Device { name: "M14", kind: Kind::LvNmos, units: self.m14 });
        list
    }
}

fn aspect(name: &str) -> f64 {
    let device = plan::fixed(name);
    device.units.aspect(device.kind)
}

pub fn loop_sizes(m2: u32, m9: u32) -> LoopSizes {
    let thin = Kind::LvNmosNarrow;
    LoopSizes {
        k1: Units::series(m2).aspect(thin),
        k2: Units::series(m2).aspect(thin),
        k3: aspect("M3"),
        k4: aspect("M4"),
        k5: aspect("M5"),
        k6: aspect("M6"),
        k7: aspect("M7"),
        k8: aspect("M8"),
        k9: Units::series(m9).aspect(thin),
    }
}

fn load_of(m12: Units, m13: Units, m14: Units) -> Load {
    Load {
        m10_ratio: aspect("M10") / aspect("M6"),
        m11_ratio: aspect("M11") / aspect("M6"),
        k12: m12.aspect(Kind::LvNmos),
        k13: m13.aspect(Kind::HvNmos),
        k14: m14.aspect(Kind::LvNmos),
    }
}

/// Supply current: the loop, the load, the cascode bias and the start-up copy of I1.
pub fn total_current(point: &LoopPoint) -> f64 {
    let from_m6 = (aspect("M10") + aspect("M11") + aspect("M15")) / aspect("M6");
    point.i1 + point.i2 + point.i7 + point.i8 + from_m6 * point.i8 + aspect("MS4") / aspect("M3") * point.i1
}

/// Three sigma of the threshold offset between M7 and M8, in V.
pub fn offset_3sigma() -> f64 {
    let (m7, m8) = (plan::fixed("M7"), plan::fixed("M8"));
    let kind = m7.kind;
    3.0 * kind.mismatch() * (1.0 / m7.units.area_um2(kind) + 1.0 / m8.units.area_um2(kind)).sqrt()
}

/// One corner and temperature of the chosen sizes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub corner: &'static str,
    pub celsius: i32,
    pub current: LoopPoint,
    pub load: LoadPoint,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Published {
    pub vo: f64,
    pub i8: f64,
    pub vref: f64,
    /// Box TC of the published form with the chosen sizes, in ppm/C.
    pub tc: f64,
    /// K12 that puts the published form at its least box TC.
    pub k12: f64,
    /// Box TC of the corrected form with that K12, in ppm/C.
    pub corrected_tc: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Continuous {
    pub k12: f64,
    pub k14: f64,
    pub tc: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub choice: Choice,
    pub margins: Vec<(&'static str, f64)>,
    pub offset: f64,
    /// Every temperature at tt.
    pub tt: Vec<Point>,
    /// -40, 27 and 125 C at every corner.
    pub corners: Vec<Point>,
    pub tc: Vec<(&'static str, f64)>,
    pub continuous: Continuous,
    pub published: Published,
    /// The loop at tt and 27 C with M2 and M9 as EKV devices, if it has an operating point.
    pub ekv_loop: Option<LoopPoint>,
    pub budgets: Vec<Verdict>,
}

struct Solver<'a> {
    characterisation: &'a Characterisation,
    loops: BTreeMap<(&'static str, i32), LoopPoint>,
}

impl<'a> Solver<'a> {
    fn thin(&self, corner: &str, celsius: i32) -> &'a DeviceFit {
        self.characterisation.fit(Kind::LvNmos, corner, celsius)
    }

    fn thick(&self, corner: &str, celsius: i32) -> &'a DeviceFit {
        self.characterisation.fit(Kind::HvNmos, corner, celsius)
    }

    fn point(&self, corner: &'static str, celsius: i32, load: &Load) -> Result<Point> {
        let current = self.loops[&(corner, celsius)];
        let load = reference::solve(self.thin(corner, celsius), self.thick(corner, celsius), current.i8, load)?;
        Ok(Point { corner, celsius, current, load })
    }

    fn tc(&self, corner: &'static str, load: &Load) -> Result<f64> {
        let mut values = Vec::new();
        for celsius in plan::tc_temperatures() {
            values.push(self.point(corner, celsius, load)?.load.vref);
        }
        box_tc(&values, TC_SPAN)
    }

    /// Diode and forward-bias rules of the load, checked at 125 C; a load
    /// without a VREF at some corner is not allowed.
    fn load_allowed(&self, load: &Load) -> bool {
        let Ok(hot) = self.point("ff", 125, load) else { return false };
        let three = 3.0 * self.thin("ff", 125).ut;
        if hot.load.vgs12 < three || hot.load.vgs14 < three || hot.load.vref < 0.15 {
            return false;
        }
        CORNERS.iter().all(|corner| self.point(corner, 125, load).is_ok_and(|point| point.load.vgs14 <= 0.3))
    }
}

/// The shortest loop stacks with a at most 0.3 whose supply current at tt lies
/// within a tenth of the target, nearest the target among equals.
fn choose_loop(characterisation: &Characterisation) -> Result<(u32, u32)> {
    let required = offset_3sigma();
    let mut best: Option<(u32, f64, u32, u32)> = None;
    for m9 in 1..=plan::LOOP_STACK_MAX {
        for m2 in m9..=plan::LOOP_STACK_MAX {
            let sizes = loop_sizes(m2, m9);
            if sizes.factor() > plan::LOOP_FACTOR_MAX + 1e-12 {
                continue;
            }
            let length = 2 * m2 + m9;
            if best.is_some_and(|(shortest, ..)| length > shortest) {
                continue;
            }
            let room = pair(characterisation.pair("tt", 27), &sizes);
            let room_stack = stack(characterisation.stack("tt", 27), &sizes);
            let Ok(point) = ekv::solve(&room_stack, &sizes, &room, 0.0) else { continue };
            let distance = (total_current(&point) / plan::TOTAL_TARGET).ln().abs();
            if distance > (1.1f64).ln() {
                continue;
            }
            let better = match best {
                None => true,
                Some((shortest, nearest, ..)) => length < shortest || distance < nearest - 1e-9,
            };
            let cold = pair(characterisation.pair("tt", -40), &sizes);
            let cold_stack = stack(characterisation.stack("tt", -40), &sizes);
            if better && ekv::solve_with_margin(&cold_stack, &sizes, &cold, required).is_ok() {
                best = Some((length, distance, m2, m9));
            }
        }
    }
    best.map(|(.., m2, m9)| (m2, m9))
        .ok_or_else(|| Error("no loop stack meets a <= 0.3 and the current target with its existence margin".into()))
}

pub fn size(characterisation: &Characterisation) -> Result<Sizing> {
    let (m2, m9) = choose_loop(characterisation)?;
    let sizes = loop_sizes(m2, m9);

    // loop at every corner and temperature
    let mut loops = BTreeMap::new();
    for corner in CORNERS {
        for celsius in plan::temperatures() {
            let curve = pair(characterisation.pair(corner, celsius), &sizes);
            let stacks = stack(characterisation.stack(corner, celsius), &sizes);
            let point = ekv::solve(&stacks, &sizes, &curve, 0.0)
                .map_err(|e| Error(format!("{corner}, {celsius} C: {e}")))?;
            loops.insert((corner, celsius), point);
        }
    }
    let solver = Solver { characterisation, loops };

    // load: least box TC at tt among the allowed whole-unit choices
    let options = plan::load_options();
    let mut best: Option<(f64, Units, Units, Units)> = None;
    let mut fallback: Option<(f64, Units, Units, Units)> = None;
    for m13 in plan::m13_options() {
        for &m12 in &options {
            for &m14 in &options {
                let load = load_of(m12, m13, m14);
                let Ok(tc) = solver.tc("tt", &load) else { continue };
                if fallback.is_none_or(|(t, ..)| tc < t) {
                    fallback = Some((tc, m12, m13, m14));
                }
                if best.is_none_or(|(t, ..)| tc < t) && solver.load_allowed(&load) {
                    best = Some((tc, m12, m13, m14));
                }
            }
        }
    }
    let Some((_, m12, m13, m14)) = best.or(fallback) else {
        return fail("no load choice gives a VREF at every temperature");
    };
    let choice = Choice { m2, m9, m12, m13, m14 };
    let load = choice.load();

    let continuous = continuous(&solver, &load)?;
    let ekv_loop = {
        let room = pair(characterisation.pair("tt", 27), &sizes);
        let stacks = ekv::ekv_stack(characterisation.stack("tt", 27).ekv, sizes);
        ekv::solve(&stacks, &sizes, &room, 0.0).ok()
    };
    let published = published(&solver, &sizes, &load)?;

    // operating points
    let mut tt = Vec::new();
    for celsius in plan::temperatures() {
        tt.push(solver.point("tt", celsius, &load)?);
    }
    let mut corners = Vec::new();
    let mut tc = Vec::new();
    for corner in CORNERS {
        for celsius in [-40, 27, 125] {
            corners.push(solver.point(corner, celsius, &load)?);
        }
        tc.push((corner, solver.tc(corner, &load)?));
    }
    let mut margins = Vec::new();
    for corner in CORNERS {
        let curve = pair(characterisation.pair(corner, -40), &sizes);
        let stacks = stack(characterisation.stack(corner, -40), &sizes);
        margins.push((corner, ekv::existence_margin(&stacks, &sizes, &curve)?));
    }

    let mut sizing = Sizing {
        choice,
        margins,
        offset: offset_3sigma(),
        tt,
        corners,
        tc,
        continuous,
        published,
        ekv_loop,
        budgets: Vec::new(),
    };
    sizing.budgets = budgets(&sizing, &solver)?;
    Ok(sizing)
}

/// Least box TC at tt over continuous K12 and K14, M13 and M11 as chosen.
fn continuous(solver: &Solver, chosen: &Load) -> Result<Continuous> {
    let unit = Kind::LvNmos.unit_aspect();
    let mut best = (f64::MAX, chosen.k12, chosen.k14);
    let mut centre = ((unit * 0.7).ln(), (unit * 0.7).ln());
    let mut half = 3.5;

    // grid in log K, narrowed around the best point
    for _ in 0..4 {
        let steps = 40;
        for i in 0..=steps {
            for j in 0..=steps {
                let k12 = (centre.0 - half + 2.0 * half * i as f64 / steps as f64).exp();
                let k14 = (centre.1 - half + 2.0 * half * j as f64 / steps as f64).exp();
                let load = Load { k12, k14, ..*chosen };
                if let Ok(tc) = solver.tc("tt", &load) {
                    if tc < best.0 {
                        best = (tc, k12, k14);
                    }
                }
            }
        }
        centre = (best.1.ln(), best.2.ln());
        half /= 5.0;
    }
    if best.0 == f64::MAX {
        return fail("no continuous load gives a VREF at every temperature");
    }
    Ok(Continuous { tc: best.0, k12: best.1, k14: best.2 })
}

/// Eqs. (11), (14) and (17) as published, beside the corrected forms.
fn published(solver: &Solver, sizes: &LoopSizes, load: &Load) -> Result<Published> {
    let eq17 = |celsius: i32| {
        let thin = solver.thin("tt", celsius).fixed;
        let thick = solver.thick("tt", celsius).fixed;
        (Eq17 { eta: thin.eta, ut: thin.ut, io: thin.io, vth0: thin.vth, vth013: thick.vth }, thin)
    };
    let i8 = |celsius: i32| {
        let (_, thin) = eq17(celsius);
        paper::i8(thin.mu_cox, thin.ut, sizes.k2, sizes.k5, sizes.k6, sizes.k7, sizes.k8, sizes.k9)
    };
    let vref = |celsius: i32, k12: f64| {
        let (form, _) = eq17(celsius);
        form.vref(i8(celsius), sizes.k6, load.m11_ratio * sizes.k6, k12, load.k13, load.k14)
    };
    let tc = |k12: f64| {
        let values: Vec<f64> = plan::tc_temperatures().iter().map(|&c| vref(c, k12)).collect();
        box_tc(&values, TC_SPAN)
    };

    // least published TC over K12
    let mut best = (f64::MAX, load.k12);
    let unit = Kind::LvNmos.unit_aspect();
    for step in 0..=4000 {
        let k12 = (unit / 1000.0) * (1e6f64).powf(step as f64 / 4000.0);
        if let Ok(value) = tc(k12) {
            if value > 0.0 && value < best.0 {
                best = (value, k12);
            }
        }
    }
    let corrected_tc = solver.tc("tt", &Load { k12: best.1, ..*load }).unwrap_or(f64::NAN);
    let room = solver.thin("tt", 27).fixed;
    Ok(Published {
        vo: paper::vo(room.ut, sizes.k5, sizes.k6, sizes.k7, sizes.k8),
        i8: i8(27),
        vref: vref(27, load.k12),
        tc: tc(load.k12)?,
        k12: best.1,
        corrected_tc,
    })
}

fn label(corner: &str, celsius: i32) -> String {
    format!("{corner}, {celsius} C")
}

fn budgets(sizing: &Sizing, solver: &Solver) -> Result<Vec<Verdict>> {
    let find = |corner: &str, celsius: i32| {
        sizing.corners.iter().find(|p| p.corner == corner && p.celsius == celsius).expect("computed")
    };
    let room = find("tt", 27);
    let fast = find("ff", 27);
    let hot = find("ff", 125);
    let nano = 1e9;
    let mut verdicts = Vec::new();

    verdicts.push(judge(budget::TOTAL_TT, &[(label("tt", 27), total_current(&room.current) * nano)])?);
    verdicts.push(judge(budget::TOTAL_FF, &[(label("ff", 27), total_current(&fast.current) * nano)])?);
    verdicts.push(judge(budget::I8, &[(label("tt", 27), room.current.i8 * nano)])?);
    verdicts.push(judge(budget::LOOP_FACTOR, &[("sizes".to_string(), sizing.choice.loop_sizes().factor())])?);
    let margins: Vec<(String, f64)> =
        sizing.margins.iter().map(|(corner, margin)| (label(corner, -40), margin / sizing.offset)).collect();
    verdicts.push(judge(budget::EXISTENCE, &margins)?);
    verdicts.push(judge(budget::VREF_TT, &[(label("tt", 27), room.load.vref * 1e3)])?);
    verdicts.push(judge(budget::VREF_HOT, &[(label("ff", 125), hot.load.vref * 1e3)])?);

    // diodes at ff and 125 C, in thermal voltages
    let thin = solver.thin("ff", 125);
    let ut = thin.ut;
    let devices = sizing.choice.devices();
    let units = |name: &str| devices.iter().find(|d| d.name == name).expect("device").units;
    let i15 = aspect("M15") / aspect("M6") * hot.current.i8;
    let diodes = vec![
        ("M7".to_string(), hot.current.vg7 / ut),
        ("M2".to_string(), hot.current.vg2 / ut),
        ("M12".to_string(), hot.load.vgs12 / ut),
        ("M14".to_string(), hot.load.vgs14 / ut),
        ("MB".to_string(), thin.diode_vgs(i15, units("MB").aspect(Kind::LvNmos))? / ut),
        ("MS5".to_string(), thin.diode_vgs(hot.current.i1, units("MS5").aspect(Kind::LvNmos))? / ut),
    ];
    verdicts.push(judge(budget::DIODE, &diodes)?);

    // MS3 is off in the working state and loads M6's gate, which carries I8
    let ms3 = units("MS3");
    let thick = solver.thick("ff", 125);
    let leakage = thick.leakage * ms3.parallel as f64 / ms3.series as f64;
    verdicts.push(judge(budget::HELD_OFF, &[("MS3 on M6's gate".to_string(), leakage / hot.current.i8)])?);

    let forward: Vec<(String, f64)> =
        CORNERS.iter().map(|corner| (label(corner, 125), find(corner, 125).load.vgs14 * 1e3)).collect();
    verdicts.push(judge(budget::FORWARD_BIAS, &forward)?);
    Ok(verdicts)
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

/// Budgets of the plan that depend on the cascodes, the supply or the layout.
const NOT_COMPUTED: [(&str, &str, &str); 3] = [
    ("Change of I8 from 0.9 V to 1.2 V at 125 C", "at most 8 %", "the line bench on the netlist"),
    ("Headroom at 0.9 V, ss, -40 C", "V_DS of every PMOS above 0.1 V, cascoded drains above 4 V_T", "an operating point of the netlist"),
    ("Layout area", "below 5000 um2", "the area row on the layout"),
];

fn mv(value: f64) -> String {
    format!("{:.1}", value * 1e3)
}

fn na(value: f64) -> String {
    format!("{:.2}", value * 1e9)
}

/// Three significant figures, in exponent form below 0.1.
fn figure(value: f64) -> String {
    if value != 0.0 && value.abs() < 0.1 {
        format!("{value:.2e}")
    } else {
        format!("{value:.3}")
    }
}

fn bound(rule: &budget::Rule) -> String {
    let unit = if rule.unit.is_empty() { String::new() } else { format!(" {}", rule.unit) };
    match rule.bound {
        budget::Bound::AtMost(limit) => format!("at most {limit}{unit}"),
        budget::Bound::AtLeast(limit) => format!("at least {limit}{unit}"),
        budget::Bound::Within(low, high) => format!("{low} to {high}{unit}"),
    }
}

/// The report as Markdown tables.
pub fn report(sizing: &Sizing, characterisation: &Characterisation) -> String {
    let load = sizing.choice.load();
    let mut out = String::new();
    let push = |out: &mut String, line: String| {
        out.push_str(&line);
        out.push('\n');
    };

    push(&mut out, "## Fitted parameters at 27 C\n".into());
    push(&mut out, "| Kind | Corner | eta | V_TH (mV) | mu C_ox (uA/V2) | diode eta | DIBL (mV/V) | body, forward | body, reverse | EKV n | EKV V_T0 (mV) | EKV I_S (nA) | leakage at 125 C (pA) |".into());
    push(&mut out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|".into());
    for kind in Kind::ALL {
        for corner in CORNERS {
            let fit = characterisation.fit(kind, corner, 27);
            let hot = characterisation.fit(kind, corner, 125);
            let body = |value: Option<f64>| value.map_or("-".to_string(), |v| format!("{v:.3}"));
            push(
                &mut out,
                format!(
                    "| {} | {corner} | {:.3} | {} | {:.1} | {:.3} | {:.1} | {} | {} | {:.3} | {} | {} | {:.1} |",
                    kind.bench(),
                    fit.fixed.eta,
                    mv(fit.fixed.vth),
                    fit.fixed.mu_cox * 1e6,
                    fit.diode.eta,
                    fit.dibl * 1e3,
                    body(fit.body_forward),
                    body(fit.body_reverse),
                    fit.ekv.n,
                    mv(fit.ekv.vt0),
                    na(fit.ekv.specific * fit.aspect),
                    hot.leakage * 1e12
                ),
            );
        }
    }

    let room = sizing.corners.iter().find(|p| p.corner == "tt" && p.celsius == 27).expect("computed");
    let published = &sizing.published;
    let tt_tc = sizing.tc.iter().find(|(c, _)| *c == "tt").expect("tt").1;
    push(&mut out, "\n## Published and corrected forms at tt, 27 C\n".into());
    push(&mut out, "| Quantity | Published | EKV loop | Measured devices | Error of the published form |".into());
    push(&mut out, "|---|---|---|---|---|".into());
    let error = |published: f64, corrected: f64| format!("{:+.0} %", (published / corrected - 1.0) * 100.0);
    let ekv = |value: Option<f64>, scale: fn(f64) -> String| value.map_or("none".to_string(), scale);
    let ekv_loop = sizing.ekv_loop;
    let rows: [(&str, f64, Option<f64>, f64, fn(f64) -> String); 2] = [
        ("V_O, Eq. (11) (mV)", published.vo, ekv_loop.map(|p| p.vo), room.current.vo, mv),
        ("I8, Eq. (14) (nA)", published.i8, ekv_loop.map(|p| p.i8), room.current.i8, na),
    ];
    for (quantity, paper, ekv_value, measured, scale) in rows {
        push(
            &mut out,
            format!(
                "| {quantity} | {} | {} | {} | {} |",
                scale(paper),
                ekv(ekv_value, scale),
                scale(measured),
                error(paper, measured)
            ),
        );
    }
    push(&mut out, format!("| VREF, Eq. (17) (mV) | {} | | {} | {} |", mv(published.vref), mv(room.load.vref), error(published.vref, room.load.vref)));
    push(&mut out, format!("| Box TC at tt (ppm/C) | {:.0} | | {:.0} | |", published.tc, tt_tc));
    push(
        &mut out,
        format!(
            "\nSolving the published Eq. (17) for its least box TC gives K12/K13 = {:.3}; the corrected form gives {:.0} ppm/C at that ratio.",
            published.k12 / load.k13,
            published.corrected_tc
        ),
    );

    let continuous = &sizing.continuous;
    push(&mut out, "\n## dVREF/dT = 0 at tt\n".into());
    push(&mut out, "| Solution | K12/K13 | K11/K14 | Box TC (ppm/C) |".into());
    push(&mut out, "|---|---|---|---|".into());
    let k11 = load.m11_ratio * aspect("M6");
    push(&mut out, format!("| Continuous | {:.4} | {:.3} | {:.1} |", continuous.k12 / load.k13, k11 / continuous.k14, continuous.tc));
    push(&mut out, format!("| Whole units | {:.4} | {:.3} | {:.1} |", load.k12 / load.k13, k11 / load.k14, tt_tc));

    push(&mut out, "\n## Chosen sizes\n".into());
    push(&mut out, "| Device | Kind | Unit W/L (um) | Units | W/L |".into());
    push(&mut out, "|---|---|---|---|---|".into());
    let mut devices = sizing.choice.devices();
    devices.sort_by_key(|d| crate::sizes::order(d.name));
    for device in devices {
        let (width, length) = device.kind.unit();
        push(
            &mut out,
            format!(
                "| {} | {} | {width}/{length} | {} | {:.5} |",
                device.name,
                device.kind.model(),
                device.units,
                device.units.aspect(device.kind)
            ),
        );
    }
    push(&mut out, format!("\nLoop factor a = {:.3}, existence limit {:.3}.", sizing.choice.loop_sizes().factor(), sizing.choice.loop_sizes().existence_limit()));

    push(&mut out, "\n## Operating points\n".into());
    push(&mut out, "| Corner | T (C) | I8 (nA) | Total (nA) | V_O (mV) | V_G7 (mV) | V_G2 (mV) | V_GS12 (mV) | V_GS13 (mV) | V_GS14 (mV) | VREF (mV) |".into());
    push(&mut out, "|---|---|---|---|---|---|---|---|---|---|---|".into());
    for point in &sizing.corners {
        push(
            &mut out,
            format!(
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                point.corner,
                point.celsius,
                na(point.current.i8),
                na(total_current(&point.current)),
                mv(point.current.vo),
                mv(point.current.vg7),
                mv(point.current.vg2),
                mv(point.load.vgs12),
                mv(point.load.vgs13),
                mv(point.load.vgs14),
                mv(point.load.vref)
            ),
        );
    }
    push(&mut out, "\nBox TC of the corrected form over -40 to 125 C in 5 C steps:\n".into());
    push(&mut out, "| Corner | Box TC (ppm/C) |".into());
    push(&mut out, "|---|---|".into());
    for (corner, value) in &sizing.tc {
        push(&mut out, format!("| {corner} | {value:.0} |"));
    }

    push(&mut out, "\n## Budgets\n".into());
    push(&mut out, "| Quantity | Target | Worst | Where | Status |".into());
    push(&mut out, "|---|---|---|---|---|".into());
    for verdict in &sizing.budgets {
        let status = if verdict.met { "met" } else { "missed" };
        push(
            &mut out,
            format!("| {} | {} | {} | {} | {status} |", verdict.rule.quantity, bound(&verdict.rule), figure(verdict.worst), verdict.at),
        );
    }
    push(&mut out, format!("\nThree sigma of the M7-M8 offset: {} mV.", mv(sizing.offset)));
    push(&mut out, "\nThe budgets below need the netlist and are not computed here:\n".into());
    push(&mut out, "| Quantity | Target | Where it is checked |".into());
    push(&mut out, "|---|---|---|".into());
    for (quantity, target, place) in NOT_COMPUTED {
        push(&mut out, format!("| {quantity} | {target} | {place} |"));
    }
    out
}
