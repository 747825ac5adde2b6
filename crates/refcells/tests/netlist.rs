// ============================================================================
// netlist.rs: sizing predictions against the built reference at tt
// ============================================================================
// The test reads the characterisation tables of `make char` and runs ngspice
// with the kit's models on the vref netlist built from the committed sizes.
// A missing table, PDK_ROOT or ngspice fails it.

use std::path::{Path, PathBuf};
use std::process::Command;

use refcells_blocks::{vref, Sizes, VREF_SIZES};
use refcells_cell::{spice, Library};
use refcells_sizing::vref::{size, Characterisation, Point};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Runs `deck` beside the netlist and the kit's .spiceinit and returns every
/// "name = number" that it prints.
fn ngspice(folder: &Path, deck: &str) -> Vec<(String, f64)> {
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
    assert!(output.status.success(), "ngspice failed:\n{text}");
    let values: Vec<(String, f64)> = text
        .lines()
        .filter_map(|line| {
            let (key, value) = line.split_once(" = ")?;
            Some((key.trim().to_string(), value.trim().parse().ok()?))
        })
        .filter(|(key, _)| !key.contains(' '))
        .collect();
    assert!(!values.is_empty(), "ngspice printed no figures:\n{text}");
    values
}

fn value(values: &[(String, f64)], name: &str) -> f64 {
    values.iter().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no {name} in {values:?}")).1
}

/// The deck: nodeset from the sizing at 27 C, Newton at 26 C, then a
/// temperature sweep to each of -40, 27 and 125 C, reading its last point.
fn deck(room: &Point) -> String {
    let mut deck = String::from("* vref netlist against the sizing\n");
    deck += ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.include vref.spice\n";
    deck += "vdd vdd 0 1.2\nxdut vdd 0 vref vref\n";
    deck += &format!(
        ".nodeset v(xdut.g7)={:.4} v(xdut.g2)={:.4} v(xdut.vo)={:.4} v(xdut.d)={:.4} v(vref)={:.4} v(xdut.vb)={:.4}\n",
        room.current.vg7, room.current.vg2, room.current.vo, room.load.vgs13, room.load.vref, room.load.vgs14
    );
    deck += ".control\nset num_threads=1\noption reltol=1e-4\noptran 1 1 1 1u 1m 0\n";
    deck += "save all @n.xdut.xm6_1.nsg13_lv_pmos[ids]\n";
    for (index, (step, celsius)) in [(1, 27), (-1, -40), (1, 125)].iter().enumerate() {
        deck += &format!(
            "dc temp 26 {celsius} {step}\nlet last = length(v(vref)) - 1\n\
             let vref = v(vref)[last]\necho \"vref{index} = $&vref\"\n"
        );
        if *celsius == 27 {
            deck += "let i8 = @n.xdut.xm6_1.nsg13_lv_pmos[ids][last]\necho \"i8 = $&i8\"\n";
            deck += "let vo = v(xdut.vo)[last]\necho \"vo = $&vo\"\n";
        }
    }
    deck + ".endc\n.end\n"
}

#[test]
fn sizing_predicts_the_netlist_at_tt() {
    let characterisation =
        Characterisation::load(&root().join("build/char")).unwrap_or_else(|error| panic!("{error}; run make char first"));
    let sizing = size(&characterisation).unwrap();
    let at = |celsius: i32| sizing.corners.iter().find(|p| p.corner == "tt" && p.celsius == celsius).unwrap();

    let sizes = Sizes::read(&root().join(VREF_SIZES)).unwrap();
    let mut library = Library::new();
    library.add(vref::reference(&sizes).unwrap()).unwrap();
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
    let characterisation =
        Characterisation::load(&root().join("build/char")).unwrap_or_else(|error| panic!("{error}; run make char first"));
    let sizing = size(&characterisation).unwrap();
    let room = sizing.corners.iter().find(|p| p.corner == "tt" && p.celsius == 27).unwrap();
    let predicted = [
        ("v(xdut.g7)", room.current.vg7),
        ("v(xdut.g2)", room.current.vg2),
        ("v(xdut.vo)", room.current.vo),
        ("v(xdut.d)", room.load.vgs13),
        ("v(vref)", room.load.vref),
        ("v(xdut.vb)", room.load.vgs14),
    ];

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
// The psrr bench's zero-state guard
// ----------------------------------------------------------------------------

/// The psrr bench on the divider of tests/cases/psrr_standin.sp at 1.2 V, so
/// that VREF = 1.2 V x `share`.
fn psrr_of_standin(share: f64) -> f64 {
    let bench = std::fs::read_to_string(root().join("benches/vref/psrr.sp")).unwrap();
    let (_, body) = bench.split_once('\n').unwrap();
    let standin = root().join("tests/cases/psrr_standin.sp").canonicalize().unwrap();
    let deck = format!(
        "* psrr bench on a stand-in\n.param vdd=1.2 share={share}\n.temp 27\n.include {}\n{body}",
        standin.display()
    );
    let folder = std::env::temp_dir().join(format!("refcells-psrr-{}-{share}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let values = ngspice(&folder, &deck);
    std::fs::remove_dir_all(&folder).ok();
    value(&values, "psrr_100hz_db")
}

/// 0.1 V is the guard's limit: VREF of 90 mV reads as a dead reference and
/// prints 0 dB, 110 mV prints the divider's ratio.
#[test]
fn psrr_bench_prints_0_db_below_100_mv() {
    assert_eq!(psrr_of_standin(0.075), 0.0);
    let ratio = 20.0 * (0.11f64 / 1.2).log10();
    let printed = psrr_of_standin(0.11 / 1.2);
    assert!((printed - ratio).abs() < 0.05, "printed {printed} dB, divider {ratio:.2} dB");
}
