// ============================================================================
// netlist.rs: the reference's netlist and benches against ngspice
// ============================================================================
// The sizing tests read the characterisation tables of `make char` and run
// ngspice with the kit's models on the vref netlist built from the committed
// sizes. The bench tests run each deck of benches/vref on a stand-in whose
// figures are known. A missing table, PDK_ROOT or ngspice fails them.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use refcells_blocks::{vref, Sizes, VREF_SIZES};
use refcells_cell::{spice, Library};
use refcells_sizing::vref::{size, Characterisation, Point, Sizing};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// One ngspice run of `deck` beside the kit's .spiceinit.
struct Run {
    exited_cleanly: bool,
    text:           String,
}

impl Run {
    fn new(folder: &Path, deck: &str) -> Run {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
        std::fs::copy(format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).unwrap();
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("PDK", "ihp-sg13g2")
            .output()
            .expect("ngspice must be installed");
        let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        Run { exited_cleanly: output.status.success(), text }
    }

    /// Every "name = number" that the run printed.
    fn values(&self) -> Vec<(String, f64)> {
        self.text
            .lines()
            .filter_map(|line| {
                let (key, value) = line.split_once(" = ")?;
                Some((key.trim().to_string(), value.trim().parse().ok()?))
            })
            .filter(|(key, _)| !key.contains(' '))
            .collect()
    }

    /// ngspice exits 0 after an error in a control block, so an error line
    /// counts as a failed run, as it does in signoff.
    fn failed(&self) -> bool {
        !self.exited_cleanly || self.text.lines().any(|line| line.trim_start().starts_with("Error"))
    }

    /// The figures of a run that must not fail.
    fn figures(&self) -> Vec<(String, f64)> {
        assert!(!self.failed(), "ngspice failed:\n{}", self.text);
        let values = self.values();
        assert!(!values.is_empty(), "ngspice printed no figures:\n{}", self.text);
        values
    }
}

/// Runs `deck` beside the netlist and the kit's .spiceinit and returns every
/// "name = number" that it prints.
fn ngspice(folder: &Path, deck: &str) -> Vec<(String, f64)> {
    Run::new(folder, deck).figures()
}

fn value(values: &[(String, f64)], name: &str) -> f64 {
    values.iter().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no {name} in {values:?}")).1
}

/// The sizing from the tables of `make char`.
fn sizing() -> Sizing {
    let characterisation =
        Characterisation::load(&root().join("build/char")).unwrap_or_else(|error| panic!("{error}; run make char first"));
    size(&characterisation).unwrap()
}

fn at(sizing: &Sizing, celsius: i32) -> &Point {
    sizing.corners.iter().find(|p| p.corner == "tt" && p.celsius == celsius).unwrap()
}

/// The nets of the working-state nodeset and the sizing's voltage on each.
fn working_state(point: &Point) -> [(&'static str, f64); 6] {
    [
        ("v(xdut.g7)", point.current.vg7),
        ("v(xdut.g2)", point.current.vg2),
        ("v(xdut.vo)", point.current.vo),
        ("v(xdut.d)", point.load.vgs13),
        ("v(vref)", point.load.vref),
        ("v(xdut.vb)", point.load.vgs14),
    ]
}

/// The deck: nodeset from the sizing at 27 C, Newton at 26 C, then a
/// temperature sweep to each of -40, 27 and 125 C, reading its last point.
fn deck(room: &Point) -> String {
    let mut deck = String::from("* vref netlist against the sizing\n");
    deck += ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.include vref.spice\n";
    deck += "vdd vdd 0 1.2\nxdut vdd 0 vref vref\n.nodeset";
    for (net, value) in working_state(room) {
        deck += &format!(" {net}={value:.4}");
    }
    deck += "\n";
    deck += ".control\nset num_threads=1\noption reltol=1e-4\noptran 1 1 1 1u 1m 0\n";
    deck += "save all @n.xdut.xpmirror.xm6_1.nsg13_lv_pmos[ids]\n";
    for (index, (step, celsius)) in [(1, 27), (-1, -40), (1, 125)].iter().enumerate() {
        deck += &format!(
            "dc temp 26 {celsius} {step}\nlet last = length(v(vref)) - 1\n\
             let vref = v(vref)[last]\necho \"vref{index} = $&vref\"\n"
        );
        if *celsius == 27 {
            deck += "let i8 = @n.xdut.xpmirror.xm6_1.nsg13_lv_pmos[ids][last]\necho \"i8 = $&i8\"\n";
            deck += "let vo = v(xdut.vo)[last]\necho \"vo = $&vo\"\n";
        }
    }
    deck + ".endc\n.end\n"
}

#[test]
fn sizing_predicts_the_netlist_at_tt() {
    let sizing = sizing();
    let at = |celsius: i32| at(&sizing, celsius);

    let sizes = Sizes::read(&root().join(VREF_SIZES)).unwrap();
    let mut library = Library::new();
    for cell in vref::reference(&sizes).unwrap() {
        library.add(cell).unwrap();
    }
    let folder = std::env::temp_dir().join(format!("refcells-netlist-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("vref.spice"), spice::write(&library, "vref").unwrap()).unwrap();
    let values = ngspice(&folder, &deck(at(27)));
    std::fs::remove_dir_all(&folder).ok();

    for (index, celsius) in [27, -40, 125].iter().enumerate() {
        let netlist = value(&values, &format!("vref{index}"));
        let predicted = at(*celsius).load.vref;
        println!("{celsius} C: VREF netlist {:.2} mV, sizing {:.2} mV", netlist * 1e3, predicted * 1e3);
        assert!((netlist - predicted).abs() < 2e-3, "{celsius} C: VREF {netlist:.4} V, sizing {predicted:.4} V");
    }
    let (i8, vo) = (value(&values, "i8"), value(&values, "vo"));
    let room = at(27).current;
    println!("27 C: I8 netlist {:.2} nA, sizing {:.2} nA", i8 * 1e9, room.i8 * 1e9);
    println!("27 C: V_O netlist {:.2} mV, sizing {:.2} mV", vo * 1e3, room.vo * 1e3);
    assert!((room.i8 / i8 - 1.0).abs() < 0.3, "I8 {i8:e} A, sizing {:e} A", room.i8);
    assert!((room.vo / vo - 1.0).abs() < 0.1, "V_O {vo:.4} V, sizing {:.4} V", room.vo);
}

// ----------------------------------------------------------------------------
// Nodesets of the benches
// ----------------------------------------------------------------------------

/// Every "v(NET)=VALUE" on the .nodeset lines of `deck`.
fn nodesets(deck: &str) -> Vec<(String, f64)> {
    deck.lines()
        .filter(|line| line.starts_with(".nodeset"))
        .flat_map(|line| line.split_whitespace().skip(1))
        .map(|entry| {
            let (net, value) = entry.split_once('=').unwrap_or_else(|| panic!("unreadable nodeset entry {entry}"));
            (net.to_string(), value.parse().unwrap_or_else(|_| panic!("unreadable nodeset value {entry}")))
        })
        .collect()
}

/// The decks start from the sizing's working state, so a change of the sizes
/// that moves the prediction by more than 10 mV must reach them.
#[test]
fn bench_nodesets_follow_the_sizing() {
    let sizing = sizing();
    let predicted = working_state(at(&sizing, 27));

    let mut decks: Vec<PathBuf> = std::fs::read_dir(root().join("benches/vref"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "sp"))
        .collect();
    for entry in std::fs::read_dir(root().join("benches/review")).unwrap() {
        let path = entry.unwrap().path();
        if path.file_name().unwrap().to_string_lossy().starts_with("vref_") {
            decks.push(path);
        }
    }
    assert!(decks.len() >= 9, "{decks:?}");
    for deck in decks {
        let set = nodesets(&std::fs::read_to_string(&deck).unwrap());
        for (net, value) in predicted {
            let Some((_, given)) = set.iter().find(|(name, _)| name == net) else {
                panic!("{}: no nodeset on {net}", deck.display());
            };
            assert!((given - value).abs() < 0.01, "{}: {net} at {given} V, sizing {value:.4} V", deck.display());
        }
    }
}

#[test]
fn garbled_nodesets_fail() {
    assert_eq!(nodesets(".nodeset v(a)=0.5 v(b)=0.25\n* v(c)=1\n"), [("v(a)".into(), 0.5), ("v(b)".into(), 0.25)]);
    assert!(std::panic::catch_unwind(|| nodesets(".nodeset v(a)\n")).is_err());
    assert!(std::panic::catch_unwind(|| nodesets(".nodeset v(a)=half\n")).is_err());
}

// ----------------------------------------------------------------------------
// The benches on a stand-in
// ----------------------------------------------------------------------------

/// The deck of `bench` from benches/vref on tests/cases/bench_standin.sp at
/// `vdd` and `celsius`, with the stand-in's parameters set as `params`.
fn standin_deck(bench: &str, vdd: f64, celsius: i32, params: &[(&str, f64)]) -> String {
    let text = std::fs::read_to_string(root().join(format!("benches/vref/{bench}.sp"))).unwrap();
    let (_, body) = text.split_once('\n').unwrap();
    let cell = root().join("tests/cases/bench_standin.sp").canonicalize().unwrap();
    let mut deck = format!("* {bench} bench on the stand-in\n.include {}\n.param vdd={vdd}", cell.display());
    for (name, value) in params {
        deck += &format!(" {name}={value:e}");
    }
    deck + &format!("\n.temp {celsius}\n{body}")
}

/// A run folder of its own for each deck, removed after the run.
fn run_standin(bench: &str, deck: &str) -> Run {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let number = RUNS.fetch_add(1, Ordering::Relaxed);
    let folder = std::env::temp_dir().join(format!("refcells-bench-{}-{bench}-{number}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let run = Run::new(&folder, deck);
    std::fs::remove_dir_all(&folder).ok();
    run
}

fn standin(bench: &str, vdd: f64, celsius: i32, params: &[(&str, f64)]) -> Vec<(String, f64)> {
    run_standin(bench, &standin_deck(bench, vdd, celsius, params)).figures()
}

fn near(value: f64, expected: f64, within: f64, what: &str) {
    println!("{what}: {value}, expected {expected}");
    assert!((value - expected).abs() <= within, "{what}: {value}, expected {expected} within {within}");
}

#[test]
fn dc_bench_reads_the_rows_temperature() {
    let params = [("alpha", 1e-3)];
    let room = standin("dc", 1.2, 27, &params);
    near(value(&room, "idd_na"), 120.0, 0.01, "idd at 1.2 V over 10 Mohm");
    near(value(&room, "vref_mv"), 340.0, 0.01, "VREF at 27 C, not 26 C");
    let cold = standin("dc", 1.2, -40, &params);
    near(value(&cold, "vref_mv"), 340.0 * (1.0 - 67e-3), 0.01, "VREF at -40 C");
}

#[test]
fn line_bench_drops_its_first_point_in_both_slopes() {
    for slope in [2e-3, -2e-3] {
        let values = standin("line", 1.2, 27, &[("slope", slope)]);
        // 2.067 mV/V if the point at 0.89 V were kept
        near(value(&values, "lr_mv_per_v"), 2.0, 1e-3, &format!("slope {slope}"));
        near(value(&values, "idd_min_na"), 90.0, 0.01, "least current at 0.9 V");
    }
    let past = standin("line", 1.2, 27, &[("slope", 2.01e-3)]);
    near(value(&past, "lr_mv_per_v"), 2.01, 1e-3, "just past 2 mV/V");
}

/// Box TC of the stand-in over -40 C to 125 C in 5 C steps, by hand.
fn box_of(alpha: f64) -> f64 {
    let values: Vec<f64> = (-40..=125).step_by(5).map(|t| 0.34 * (1.0 + alpha * (t - 27) as f64)).collect();
    let largest = values.iter().cloned().fold(f64::MIN, f64::max);
    let smallest = values.iter().cloned().fold(f64::MAX, f64::min);
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (largest - smallest) / (mean * 165.0) * 1e6
}

#[test]
fn tc_bench_spans_minus_40_to_125_c_in_both_signs() {
    for alpha in [1e-4, -1e-4] {
        let values = standin("tc", 1.2, 27, &[("alpha", alpha)]);
        near(value(&values, "tc_ppm_per_c"), box_of(alpha), 0.01, &format!("alpha {alpha}"));
        near(value(&values, "idd_min_na"), 120.0, 0.01, "current at 1.2 V");
    }
    assert!((box_of(1e-4) - 99.85).abs() < 0.01, "{}", box_of(1e-4));
}

#[test]
fn vmin_bench_stops_at_the_first_point_out_of_band() {
    // 5 mV low at 0.69 V is 1.5 % of 0.34 V; 2.5 mV low is 0.7 %
    let cases = [(0.7, 0.5, 0.70), (0.695, 0.5, 0.69), (1.0, 0.5, 1.0), (1.2, 1.0, 1.2)];
    for (knee, droop, lowest) in cases {
        let values = standin("vmin", 1.2, 27, &[("knee", knee), ("droop", droop)]);
        near(value(&values, "vdd_min_v"), lowest, 1e-6, &format!("knee {knee} V"));
    }
}

/// Settling of a first-order lag of `lag` behind the stand-in's target, which
/// ramps with VDD to full value at 0.5 V, after 0.417 us of the 1 us ramp.
fn settling_us(lag_us: f64) -> f64 {
    let ramp = 0.5 / 1.2;
    lag_us * (100.0 * lag_us / ramp * ((ramp / lag_us).exp() - 1.0)).ln()
}

#[test]
fn startup_bench_measures_the_last_exit_or_prints_400() {
    let fast = standin("startup", 1.2, 27, &[("lag", 10e-6)]);
    near(value(&fast, "settle_us"), settling_us(10.0), 0.5, "lag 10 us");
    near(value(&fast, "vref_end_mv"), 340.0, 0.01, "VREF at 250 us");

    // a lag of 53 us settles at 244 us, one of 55 us leaves 1.07 % at 250 us
    let slow = standin("startup", 1.2, 27, &[("lag", 53e-6)]);
    near(value(&slow, "settle_us"), settling_us(53.0), 0.5, "lag 53 us");
    let stuck = standin("startup", 1.2, 27, &[("lag", 55e-6)]);
    assert_eq!(value(&stuck, "settle_us"), 400.0);
}

/// 0.1 V is the guard's limit: VREF of 90 mV reads as a dead reference and
/// prints 0 dB, 110 mV prints the stand-in's supply gain of 0.01.
#[test]
fn psrr_bench_prints_0_db_below_100_mv() {
    let dead = standin("psrr", 1.2, 27, &[("base", 0.09), ("slope", 0.01)]);
    assert_eq!(value(&dead, "psrr_100hz_db"), 0.0);
    let alive = standin("psrr", 1.2, 27, &[("base", 0.11), ("slope", 0.01)]);
    near(value(&alive, "psrr_100hz_db"), -40.0, 0.01, "gain of 0.01");
}

// ----------------------------------------------------------------------------
// Slow ramp and brown-out on the stand-in
// ----------------------------------------------------------------------------

/// The slow ramp's maximum step, in us.
const SLOW_STEP_US: f64 = 20.0;

/// A stand-in that wakes `wake_us` after the end of the 100 ms ramp with
/// VREF half its value, behind a lag of 10 us: 0.5 exp(-t / 10 us) = 1 %.
fn slow_wake(wake_us: f64) -> Vec<(String, f64)> {
    let params = [("lag", 10e-6), ("offset", 0.5), ("wake", 0.1 + wake_us * 1e-6)];
    standin("startup_slow", 1.2, 27, &params)
}

#[test]
fn slow_ramp_bench_counts_from_the_end_of_the_ramp() {
    // in band from 41.7 ms on, when VDD passes 0.5 V
    let early = standin("startup_slow", 1.2, 27, &[("lag", 10e-6)]);
    assert_eq!(value(&early, "settle_us"), 0.0);
    near(value(&early, "vref_end_mv"), 340.0, 0.01, "VREF at the end of the run");

    let late = slow_wake(50.0);
    near(value(&late, "settle_us"), 50.0 + 10.0 * 50f64.ln(), SLOW_STEP_US, "wake 50 us after the ramp");

    // the run ends 400 us after the ramp: in band 6 us before it, or 1.5 % out
    near(value(&slow_wake(355.0), "settle_us"), 355.0 + 10.0 * 50f64.ln(), SLOW_STEP_US, "wake at 355 us");
    assert_eq!(value(&slow_wake(365.0), "settle_us"), 400.0);

    let never = standin("startup_slow", 1.2, 27, &[("offset", 0.5), ("wake", 1.0)]);
    assert_eq!(value(&never, "settle_us"), 400.0);
    near(value(&never, "vref_end_mv"), 170.0, 0.01, "VREF of the stuck stand-in");
}

/// Settling from the start of the return for a lag of `lag_us`. VREF falls
/// from its full value behind the 1 us drop, whose target reaches 0 V in its
/// last 0.417 us, decays 50 us at 0 V, and restarts from what is left.
fn restart_us(lag_us: f64) -> f64 {
    let ramp = 0.5 / 1.2;
    let dropped = lag_us / ramp * (1.0 - (-ramp / lag_us).exp());
    let left = dropped * (-50.0 / lag_us).exp();
    lag_us * (100.0 * (lag_us / ramp * ((ramp / lag_us).exp() - 1.0) - left)).ln()
}

#[test]
fn brownout_bench_counts_from_the_return() {
    // 171.1 us from the return, against 184.5 us from a cold start; 0.02 mV
    // of the cold start is still left before the dip
    let values = standin("startup_brownout", 1.2, 27, &[("lag", 40e-6)]);
    near(value(&values, "settle_us"), restart_us(40.0), 0.5, "lag 40 us");
    assert!((restart_us(40.0) - 171.08).abs() < 0.01, "{}", restart_us(40.0));
    near(value(&values, "vref_before_mv"), 340.0, 0.03, "VREF before the dip");
    near(value(&values, "idd_before_na"), 120.0, 0.01, "1.2 V over 10 Mohm");

    let never = standin("startup_brownout", 1.2, 27, &[("offset", 0.5), ("wake", 1.0)]);
    assert_eq!(value(&never, "settle_us"), 400.0);
}

/// The restart is judged only from the working state: VREF within 1 % and
/// at least 20 nA before the dip. The offset ends at 420 us, inside the dip.
#[test]
fn brownout_bench_prints_400_unless_it_starts_from_the_working_state() {
    let cases = [
        ([("offset", 0.009), ("rload", 10e6)], false),
        ([("offset", 0.011), ("rload", 10e6)], true),
        ([("offset", 0.0), ("rload", 59e6)], false),
        ([("offset", 0.0), ("rload", 61e6)], true),
    ];
    for (params, dead) in cases {
        let mut all = vec![("lag", 10e-6), ("wake", 420e-6)];
        all.extend(params);
        let values = standin("startup_brownout", 1.2, 27, &all);
        let settle = value(&values, "settle_us");
        if dead {
            assert_eq!(settle, 400.0, "{params:?}");
        } else {
            near(settle, restart_us(10.0), 0.5, &format!("{params:?}"));
        }
        let (offset, rload) = (params[0].1, params[1].1);
        near(value(&values, "vref_before_mv"), 340.0 * (1.0 - offset), 0.01, "VREF before the dip");
        near(value(&values, "idd_before_na"), 1.2 / rload * 1e9, 0.01, "current before the dip");
    }
}

/// Without a VREF net the start-up benches must stop with an error and print
/// no settling time, never a pass.
#[test]
fn startup_benches_fail_without_a_vref_net() {
    for bench in ["startup", "startup_slow", "startup_brownout", "startup_events"] {
        let deck = standin_deck(bench, 1.2, 27, &[]);
        assert!(deck.contains("\nxdut vdd 0 vref vref\n"), "{bench}: no xdut line");
        let run = run_standin(bench, &deck.replace("\nxdut vdd 0 vref vref\n", "\nxdut vdd 0 out vref\n"));
        assert!(run.failed(), "{bench} ran without VREF:\n{}", run.text);
        assert!(!run.values().iter().any(|(key, _)| key.starts_with("settle")), "{bench}: {:?}", run.values());
    }
}

// ----------------------------------------------------------------------------
// Supply events on the stand-in
// ----------------------------------------------------------------------------

/// The events bench's maximum step, in us.
const EVENTS_STEP_US: f64 = 5.0;

/// Recovery after `end_us` of VREF behind a lag of `lag_us`, when its target
/// falls short of the working value by the fraction given at each of
/// `corners` (time in us) and linearly between them. VREF starts on the
/// target of the first corner, and a jump is two corners at one time. Where
/// the target's shortfall runs from w0 to w1 at the slope s, that of VREF
/// runs from u0 to w1 - s lag + (u0 - w0 + s lag) exp(-h / lag) over the
/// length h. From the last corner on the target is whole, so VREF enters the
/// 1 % band lag ln(100 u) later, u being its shortfall there.
fn recovery_us(lag_us: f64, corners: &[(f64, f64)], end_us: f64) -> f64 {
    let mut left = corners[0].1;
    for pair in corners.windows(2) {
        let ((start, from), (finish, to)) = (pair[0], pair[1]);
        if finish > start {
            let slope = (to - from) / (finish - start);
            let decay = (-(finish - start) / lag_us).exp();
            left = to - slope * lag_us + (left - from + slope * lag_us) * decay;
        }
    }
    assert!(left > 0.01, "VREF already in band at the last corner");
    corners[corners.len() - 1].0 + lag_us * (100.0 * left).ln() - end_us
}

/// The target's shortfall over a dip to 0.3 V from `start_us`, held `low_us`
/// between its 1 us edges. VDD moves 0.9 V/us, so the target falls from
/// 0.5 V, 7/9 us into the falling edge, to 0.6 of its value at 0.3 V, and is
/// whole again 2/9 us into the rising edge.
fn dip(start_us: f64, low_us: f64) -> Vec<(f64, f64)> {
    let rise = start_us + 1.0 + low_us;
    vec![(start_us, 0.0), (start_us + 7.0 / 9.0, 0.0), (start_us + 1.0, 0.4), (rise, 0.4), (rise + 2.0 / 9.0, 0.0)]
}

/// The target's shortfall when the stand-in is held half low from `from_us`
/// to `to_us`, and the stand-in's parameters for it behind a lag of 20 us.
fn held(from_us: f64, to_us: f64) -> Vec<(f64, f64)> {
    vec![(from_us, 0.0), (from_us, 0.5), (to_us, 0.5), (to_us, 0.0)]
}

fn held_params(from_us: f64, to_us: f64) -> [(&'static str, f64); 4] {
    [("lag", 20e-6), ("offset", 0.5), ("sleep", from_us * 1e-6), ("wake", to_us * 1e-6)]
}

const EVENTS: [&str; 3] = ["dip10u", "dip1m", "return"];

/// The settling time of every event, in the bench's order.
fn settling_of_events(values: &[(String, f64)]) -> [f64; 3] {
    EVENTS.map(|name| value(values, &format!("settle_{name}_us")))
}

/// A lag of 20 us puts the recoveries of the two dips 18 us apart, so a swap
/// of the two cannot pass within a step.
#[test]
fn events_bench_counts_each_recovery_from_the_end_of_its_event() {
    let values = standin("startup_events", 1.2, 27, &[("lag", 20e-6)]);
    let [short, long, back] = settling_of_events(&values);

    // 0.153 of VREF left at 412 us, 0.383 at 1814 us
    let hand_short = recovery_us(20.0, &dip(400.0, 10.0), 412.0);
    let hand_long = recovery_us(20.0, &dip(812.0, 1000.0), 1814.0);
    assert!((hand_short - 54.57).abs() < 0.01, "{hand_short}");
    assert!((hand_long - 72.89).abs() < 0.01, "{hand_long}");
    near(short, hand_short, EVENTS_STEP_US, "10 us dip");
    near(long, hand_long, EVENTS_STEP_US, "1 ms dip");

    // whole again at 0.5 V, 5.8 ms before the end of the return
    assert_eq!(back, 0.0);
    assert_eq!(value(&values, "settle_us"), short.max(long).max(back));

    for name in EVENTS {
        near(value(&values, &format!("vref_before_{name}_mv")), 340.0, 0.01, &format!("VREF before {name}"));
        near(value(&values, &format!("idd_before_{name}_na")), 120.0, 0.01, &format!("current before {name}"));
    }
}

/// Held half low from the end of one event, VREF takes close to the hold plus
/// 20 ln 50 = 78.2 us to recover.
#[test]
fn events_bench_prints_the_slowest_event_first_or_last() {
    let hand_long = recovery_us(20.0, &dip(812.0, 1000.0), 1814.0);

    let first = standin("startup_events", 1.2, 27, &held_params(412.0, 512.0));
    let hand = recovery_us(20.0, &[dip(400.0, 10.0), held(412.0, 512.0)].concat(), 412.0);
    assert!((hand - 178.15).abs() < 0.01, "{hand}");
    let [short, long, back] = settling_of_events(&first);
    near(short, hand, EVENTS_STEP_US, "10 us dip held 100 us");
    near(long, hand_long, EVENTS_STEP_US, "1 ms dip");
    assert_eq!(back, 0.0);
    assert_eq!(value(&first, "settle_us"), short);

    let last = standin("startup_events", 1.2, 27, &held_params(12265.0, 12465.0));
    let hand = recovery_us(20.0, &held(12265.0, 12465.0), 12265.0);
    assert!((hand - 278.24).abs() < 0.01, "{hand}");
    let [short, long, back] = settling_of_events(&last);
    near(short, recovery_us(20.0, &dip(400.0, 10.0), 412.0), EVENTS_STEP_US, "10 us dip");
    near(long, hand_long, EVENTS_STEP_US, "1 ms dip");
    near(back, hand, EVENTS_STEP_US, "return held 200 us");
    assert_eq!(value(&last, "settle_us"), back);
}

/// The run ends 400 us after the return. ngspice sees the stand-in wake up to
/// one step early or late, so each case sits more than a step from the edge.
#[test]
fn events_bench_prints_400_past_the_window() {
    // in at 390.2 us, 0.6 % out at the end
    let values = standin("startup_events", 1.2, 27, &held_params(12265.0, 12577.0));
    let hand = recovery_us(20.0, &held(12265.0, 12577.0), 12265.0);
    assert!((hand - 390.24).abs() < 0.01, "{hand}");
    near(value(&values, "settle_return_us"), hand, EVENTS_STEP_US, "return held 312 us");
    assert_eq!(value(&values, "settle_us"), value(&values, "settle_return_us"));

    // in at 405.2 us, 0.5 exp(-73 / 20) = 1.3 % out at the end
    let values = standin("startup_events", 1.2, 27, &held_params(12265.0, 12592.0));
    assert_eq!(value(&values, "settle_return_us"), 400.0);
    assert_eq!(value(&values, "settle_us"), 400.0);
}

/// An entry into the band within the last step of the window still gives its
/// time. The return's 10 us check then sees VREF come in, so it reads 400.
#[test]
fn events_bench_reads_an_entry_in_the_last_step_of_its_window() {
    // in at 395.2 us, 0.5 exp(-83 / 20) = 0.8 % off at the end, inside the band
    let values = standin("startup_events", 1.2, 27, &held_params(1814.0, 2131.0));
    let hand = recovery_us(20.0, &held(1814.0, 2131.0), 1814.0);
    assert!((hand - 395.24).abs() < 0.01, "{hand}");
    near(value(&values, "settle_dip1m_us"), hand, EVENTS_STEP_US, "1 ms dip held 317 us");
    assert_eq!(value(&values, "settle_return_us"), 400.0);
    assert_eq!(value(&values, "settle_us"), 400.0);
}

/// Each event is judged only from the working state: VREF within 1 % and at
/// least 20 nA over the 10 us before it. The offset ends with the falling
/// edge of the first dip, where the target is 0.6 (1 - offset).
#[test]
fn events_bench_prints_400_unless_vref_starts_in_band() {
    let hand_long = recovery_us(20.0, &dip(812.0, 1000.0), 1814.0);
    for (offset, dead) in [(0.009, false), (0.011, true)] {
        let values = standin("startup_events", 1.2, 27, &[("lag", 20e-6), ("offset", offset), ("wake", 401e-6)]);
        let [short, long, back] = settling_of_events(&values);
        near(value(&values, "vref_before_dip10u_mv"), 340.0 * (1.0 - offset), 0.01, "VREF before the 10 us dip");

        let corners = [
            (400.0, offset),
            (400.0 + 7.0 / 9.0, offset),
            (401.0, 0.4 + 0.6 * offset),
            (401.0, 0.4),
            (411.0, 0.4),
            (411.0 + 2.0 / 9.0, 0.0),
        ];
        let hand = recovery_us(20.0, &corners, 412.0);
        if dead {
            assert_eq!(short, 400.0, "offset {offset}");
        } else {
            // 0.67 us slower than without the offset
            assert!((hand - 55.24).abs() < 0.01, "{hand}");
            near(short, hand, EVENTS_STEP_US, &format!("offset {offset}"));
        }
        near(long, hand_long, EVENTS_STEP_US, "1 ms dip");
        assert_eq!(back, 0.0);
        assert_eq!(value(&values, "settle_us"), if dead { 400.0 } else { long }, "offset {offset}");
    }
}

/// 1.2 V over 59 Mohm is 20.3 nA, over 61 Mohm 19.7 nA, before every event.
#[test]
fn events_bench_prints_400_unless_the_current_reaches_20_na() {
    for (rload, dead) in [(59e6, false), (61e6, true)] {
        let values = standin("startup_events", 1.2, 27, &[("lag", 20e-6), ("rload", rload)]);
        let settled = settling_of_events(&values);
        for name in EVENTS {
            let current = value(&values, &format!("idd_before_{name}_na"));
            near(current, 1.2 / rload * 1e9, 0.01, &format!("current before {name}"));
        }
        if dead {
            assert_eq!(settled, [400.0; 3], "{rload} ohm");
            assert_eq!(value(&values, "settle_us"), 400.0);
        } else {
            near(settled[0], recovery_us(20.0, &dip(400.0, 10.0), 412.0), EVENTS_STEP_US, "10 us dip");
            near(settled[1], recovery_us(20.0, &dip(812.0, 1000.0), 1814.0), EVENTS_STEP_US, "1 ms dip");
            assert_eq!(settled[2], 0.0);
            assert_eq!(value(&values, "settle_us"), settled[1]);
        }
    }
}
