// ============================================================================
// ngspice.rs: sizing figures against fresh ngspice runs
// ============================================================================
// These tests read the characterisation tables of `make char` and run ngspice
// with the kit's models. A missing table, PDK_ROOT or ngspice fails the test.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use refcells_sizing::fit::DeviceFit;
use refcells_sizing::plan::{Kind, Units};
use refcells_sizing::table::Table;
use refcells_sizing::vref::{self, Characterisation};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn fit(kind: Kind, celsius: i32) -> DeviceFit {
    fit_at(kind, "tt", celsius)
}

fn fit_at(kind: Kind, corner: &str, celsius: i32) -> DeviceFit {
    let path = root().join(format!("build/char/{}-{corner}/table.txt", kind.bench()));
    let table = Table::read(&path).unwrap_or_else(|error| panic!("{error}; run make char first"));
    DeviceFit::of(&table, celsius, kind.ekv_window()).unwrap()
}

/// Runs `deck` in a folder of its own and returns every "name = number" it prints.
/// Tests run in parallel, so each run numbers its folder.
fn ngspice(name: &str, deck: &str) -> Vec<(String, f64)> {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let run = RUNS.fetch_add(1, Ordering::SeqCst);
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let folder = std::env::temp_dir().join(format!("refcells-sizing-{}-{run}-{name}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice must be installed");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::remove_dir_all(&folder).ok();
    assert!(output.status.success(), "ngspice failed:\n{text}");
    let values: Vec<(String, f64)> = text
        .lines()
        .filter_map(|line| {
            let (key, value) = line.split_once(" = ")?;
            let key = key.trim();
            if key.contains(' ') {
                return None;
            }
            Some((key.to_string(), value.trim().parse().ok()?))
        })
        .collect();
    assert!(!values.is_empty(), "ngspice printed no figures:\n{text}");
    values
}

/// Whether signoff/pending lists `key` as a miss of an own test case.
fn listed_miss(key: &str) -> bool {
    let pending = std::fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(key))
}

/// A case that may miss only while signoff/pending lists it, and must be
/// delisted once it holds.
fn case(key: &str, holds: bool, what: &str) {
    let listed = listed_miss(key);
    assert!(holds || listed, "{what}; not listed as {key}");
    assert!(!holds || !listed, "{what} holds; remove {key} from signoff/pending");
    if !holds {
        println!("listed miss {key}: {what}");
    }
}

fn value(values: &[(String, f64)], name: &str) -> f64 {
    values.iter().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no {name} in {values:?}")).1
}

fn header() -> String {
    header_at("tt")
}

fn header_at(corner: &str) -> String {
    format!("* sizing check\n.lib cornerMOSlv.lib mos_{corner}\n.lib cornerMOShv.lib mos_{corner}\n")
}

/// V_GS of one unit device at 10 nA and V_DS = 0.6 V, by a 0.2 mV sweep, for
/// each body voltage in `bodies`. A PMOS has its source and body at 0 V.
fn vgs_at_10na(kind: Kind, celsius: i32, bodies: &[f64]) -> Vec<f64> {
    let (width, length) = kind.unit();
    let pmos = kind == Kind::LvPmos;
    let mut deck = header();
    deck += if pmos { "vg 0 g 0\nvd 0 d 0.6\nvb 0 b 0\n" } else { "vg g 0 0\nvd d 0 0.6\nvb b 0 0\n" };
    deck += &format!("xm d g 0 b {} w={width}u l={length}u ng=1\n", kind.model());
    deck += &format!(".control\nset num_threads=1\noption temp={celsius}\n");
    for (index, body) in bodies.iter().enumerate() {
        deck += &format!(
            "alter vb dc = {body}\ndc vg -0.3 1.2 0.0002\nlet id = -i(vd)\nlet gate = {}v(g)\n\
             meas dc vgs{index} find gate when id=1e-8\necho \"vgs{index} = $&vgs{index}\"\n",
            if pmos { "-" } else { "" }
        );
    }
    deck += ".endc\n.end\n";
    let values = ngspice(&format!("{}-{celsius}", kind.bench()), &deck);
    (0..bodies.len()).map(|index| value(&values, &format!("vgs{index}"))).collect()
}

#[test]
fn fitted_vgs_at_10_na_within_5_mv_of_ngspice() {
    for kind in Kind::ALL {
        let fit = fit(kind, 27);
        let model = fit.fixed.vgs(10e-9, kind.unit_aspect());
        let fresh = vgs_at_10na(kind, 27, &[0.0])[0];
        println!("{}: V_GS at 10 nA, fit {:.2} mV, ngspice {:.2} mV", kind.bench(), model * 1e3, fresh * 1e3);
        assert!((model - fresh).abs() < 5e-3, "{}: fit {model:.4} V, ngspice {fresh:.4} V", kind.bench());
    }
}

#[test]
fn body_coefficients_within_10_percent_of_a_finite_difference() {
    // thick oxide, forward bias as M13 sees it
    let thick = fit(Kind::HvNmos, 27);
    let gates = vgs_at_10na(Kind::HvNmos, 27, &[0.0, 0.3]);
    let difference = (gates[0] - gates[1]) / 0.3;
    let fitted = thick.body_forward.unwrap();
    println!("hv_nmos: forward body coefficient, fit {fitted:.4}, ngspice {difference:.4}");
    assert!((fitted / difference - 1.0).abs() < 0.1, "thick: fit {fitted:.3}, ngspice {difference:.3}");

    // thin oxide, reverse bias as M12 sees it
    let thin = fit(Kind::LvNmos, 27);
    let gates = vgs_at_10na(Kind::LvNmos, 27, &[0.0, -0.3]);
    let difference = (gates[1] - gates[0]) / 0.3;
    let fitted = thin.body_reverse.unwrap();
    println!("lv_nmos: reverse body coefficient, fit {fitted:.4}, ngspice {difference:.4}");
    assert!((fitted / difference - 1.0).abs() < 0.1, "thin: fit {fitted:.3}, ngspice {difference:.3}");
}

/// The held-off budget reads the unit's current at V_GS = 0 and V_DS = 1.2 V.
#[test]
fn leakage_at_ff_and_125_c_within_10_percent_of_ngspice() {
    for kind in [Kind::HvNmos, Kind::LvNmos] {
        let fit = fit_at(kind, "ff", 125);
        let (width, length) = kind.unit();
        let deck = format!(
            "{}vd d 0 1.2\nxm d 0 0 0 {} w={width}u l={length}u ng=1\n\
             .control\nset num_threads=1\noption temp=125\nop\necho \"leak = $&i(vd)\"\n.endc\n.end\n",
            header_at("ff"),
            kind.model()
        );
        let fresh = -value(&ngspice(&format!("leak-{}", kind.bench()), &deck), "leak");
        println!("{}: leakage at ff, 125 C, fit {:.3e} A, ngspice {fresh:.3e} A", kind.bench(), fit.leakage);
        assert!((fit.leakage / fresh - 1.0).abs() < 0.1, "{}: table {:e}, ngspice {fresh:e}", kind.bench(), fit.leakage);
    }
}

// ----------------------------------------------------------------------------
// The core with ideal mirrors
// ----------------------------------------------------------------------------

/// Device lines of one sized device between `drain` and `source`.
fn device(name: &str, kind: Kind, units: Units, [drain, gate, source, bulk]: [&str; 4]) -> String {
    let (width, length) = kind.unit();
    let mut text = String::new();
    for copy in 0..units.parallel {
        let mut top = drain.to_string();
        for step in 0..units.series {
            let bottom = if step + 1 == units.series { source.to_string() } else { format!("{name}_{copy}_{step}") };
            text += &format!("x{name}_{copy}_{step} {top} {gate} {bottom} {bulk} {} w={width}u l={length}u ng=1\n", kind.model());
            top = bottom;
        }
    }
    text
}

/// The loop and the load from the sizes, every PMOS mirror replaced by a
/// current-controlled current source of its ratio.
#[test]
fn sizing_predicts_the_core_with_ideal_mirrors() {
    let characterisation = Characterisation::load(&root().join("build/char")).unwrap();
    let sizing = vref::size(&characterisation).unwrap();
    let devices = sizing.choice.devices();
    let find = |name: &str| *devices.iter().find(|d| d.name == name).unwrap();
    let aspect = |name: &str| {
        let d = find(name);
        d.units.aspect(d.kind)
    };

    let mut deck = header();
    deck += "vdd vdd 0 1.2\nv8 vdd d8 0\nv1 vdd d1 0\n";
    deck += &format!("f2 vdd g2 v8 {}\n", aspect("M5") / aspect("M6"));
    deck += &format!("f7 vdd g7 v1 {}\n", aspect("M4") / aspect("M3"));
    deck += &format!("f10 vdd d v8 {}\n", aspect("M10") / aspect("M6"));
    deck += &format!("f11 vdd b v8 {}\n", aspect("M11") / aspect("M6"));
    for (name, nets) in [
        ("M1", ["d1", "g2", "0", "0"]),
        ("M2", ["g2", "g2", "0", "0"]),
        ("M7", ["g7", "g7", "0", "0"]),
        ("M8", ["d8", "g7", "vo", "0"]),
        ("M9", ["vo", "g2", "0", "0"]),
        ("M12", ["d", "d", "vref", "0"]),
        ("M13", ["vref", "d", "0", "b"]),
        ("M14", ["b", "b", "0", "0"]),
    ] {
        let d = find(name);
        deck += &device(name, d.kind, d.units, nets);
    }
    let room = sizing.corners.iter().find(|p| p.corner == "tt" && p.celsius == 27).unwrap();
    deck += &format!(
        ".nodeset v(g7)={:.4} v(g2)={:.4} v(vo)={:.4} v(d)={:.4} v(vref)={:.4} v(b)={:.4}\n",
        room.current.vg7,
        room.current.vg2,
        room.current.vo,
        room.load.vgs13,
        room.load.vref,
        room.load.vgs14
    );
    deck += ".control\nset num_threads=1\n";
    for (index, celsius) in [-40, 27, 125].iter().enumerate() {
        deck += &format!(
            "option temp={celsius}\nop\necho \"vref{index} = $&v(vref)\"\necho \"i8_{index} = $&i(v8)\"\n\
             echo \"vo{index} = $&v(vo)\"\necho \"body{index} = $&v(b)\"\n"
        );
    }
    deck += ".endc\n.end\n";
    let values = ngspice("core", &deck);

    for (index, celsius) in [-40, 27, 125].iter().enumerate() {
        let point = sizing.corners.iter().find(|p| p.corner == "tt" && p.celsius == *celsius).unwrap();
        let vref = value(&values, &format!("vref{index}"));
        println!("{celsius} C: VREF ngspice {:.2} mV, sizing {:.2} mV", vref * 1e3, point.load.vref * 1e3);
        assert!((vref - point.load.vref).abs() < 2e-3, "{celsius} C: VREF {vref:.4} V, sizing {:.4} V", point.load.vref);
        let body = value(&values, &format!("body{index}"));
        let what = format!("{celsius} C: V_GS14 ngspice {:.2} mV, sizing {:.2} mV", body * 1e3, point.load.vgs14 * 1e3);
        println!("{what}");
        case(&format!("misses:sizing/core_vgs14_{celsius}c"), (body - point.load.vgs14).abs() < 2e-3, &what);
    }
    let i8 = value(&values, "i8_1");
    let vo = value(&values, "vo1");
    println!("27 C: I8 ngspice {:.2} nA, sizing {:.2} nA", i8 * 1e9, room.current.i8 * 1e9);
    println!("27 C: V_O ngspice {:.2} mV, sizing {:.2} mV", vo * 1e3, room.current.vo * 1e3);
    assert!((room.current.i8 / i8 - 1.0).abs() < 0.3, "I8 {i8:e} A, sizing {:e} A", room.current.i8);
    assert!((room.current.vo / vo - 1.0).abs() < 0.1, "V_O {vo:.4} V, sizing {:.4} V", room.current.vo);
}
