// ============================================================================
// build.rs: refcells build on good and bad inputs, GDS read back
// ============================================================================

use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use refcells_blocks::{Sizes, CELLS};
use refcells_cell::{Library, Point};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

/// A fresh folder for one test.
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("refcells-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn refcells(args: &[&str], folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_refcells")).args(args).current_dir(folder).output().unwrap()
}

fn sizes_path() -> String {
    root().join(refcells_blocks::VREF_SIZES).display().to_string()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------

#[test]
fn every_cell_gets_four_views() {
    let folder = scratch("good");
    let output = refcells(&["build", "--sizes", &sizes_path(), "--out", "views"], &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    for (name, _) in CELLS {
        for (kind, ext) in [("spice", "spice"), ("gds", "gds"), ("lef", "lef"), ("cdl", "cdl")] {
            let written = folder.join("views").join(kind).join(format!("{name}.{ext}")).is_file();
            assert!(written, "{name}.{ext}");
        }
    }
}

#[test]
fn unknown_cell_fails_and_writes_nothing() {
    let folder = scratch("unknown");
    let output = refcells(&["build", "--sizes", &sizes_path(), "--out", "views", "vref_nosuch"], &folder);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("unknown cell 'vref_nosuch'"), "{}", stderr(&output));
    assert!(!folder.join("views").exists());
}

#[test]
fn missing_sizes_fail_and_write_nothing() {
    let folder = scratch("missing");
    let output = refcells(&["build", "--sizes", "nosuch.toml", "--out", "views"], &folder);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nosuch.toml"), "{}", stderr(&output));
    assert!(!folder.join("views").exists());
}

#[test]
fn garbled_sizes_fail_and_write_nothing() {
    let folder = scratch("garbled");
    let text = std::fs::read_to_string(sizes_path()).unwrap();
    let cases = [
        ("unreadable.toml", text.replacen("width_um  = 1.0", "width_um  = \"one\"", 1)),
        ("no_m8.toml", text.replace("[M8]", "[M8X]")),
        ("off_grid.toml", text.replacen("length_um = 4.0", "length_um = 4.002", 1)),
    ];
    for (name, body) in cases {
        std::fs::write(folder.join(name), body).unwrap();
        let output = refcells(&["build", "--sizes", name, "--out", "views"], &folder);
        assert!(!output.status.success(), "{name} was accepted");
        assert!(stderr(&output).contains(name), "{name}: {}", stderr(&output));
        assert!(!folder.join("views").exists(), "{name} wrote views");
    }
}

#[test]
fn unknown_option_fails() {
    let output = refcells(&["build", "--fast"], &scratch("option"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("unknown option --fast"));
}

// ----------------------------------------------------------------------------
// GDS read back by KLayout
// ----------------------------------------------------------------------------

/// What the GDS must hold, from the description alone: every drawn shape,
/// for each label a pin shape and a text at its centre, and for each named
/// inner net a text alone, in the cell and every cell below it.
fn expected(library: &Library, name: &str) -> String {
    let bbox = library.bounding_box(name).unwrap();
    let mut text = format!("bbox {} {} {} {}\n", bbox.x0.0, bbox.y0.0, bbox.x1.0, bbox.y1.0);
    for shape in library.flat_shapes(name).unwrap() {
        let (layer, rect) = (shape.layer, shape.rect);
        writeln!(text, "shape {} {} {} {} {} {}", layer.number, layer.datatype, rect.x0.0, rect.y0.0, rect.x1.0, rect.y1.0).unwrap();
    }
    labels(library, name, Point::default(), &mut text);
    text
}

fn labels(library: &Library, name: &str, offset: Point, text: &mut String) {
    let cell = library.get(name).unwrap();
    let texts = cell.labels.iter().map(|label| (label, true)).chain(cell.names.iter().map(|name| (name, false)));
    for (label, pin) in texts {
        let rect = label.rect.translated(offset);
        if pin {
            let layer = label.metal.pin;
            writeln!(text, "shape {} {} {} {} {} {}", layer.number, layer.datatype, rect.x0.0, rect.y0.0, rect.x1.0, rect.y1.0).unwrap();
        }
        let (at, layer) = (rect.center(), label.metal.text);
        writeln!(text, "label {} {} {} {} {}", label.net, layer.number, layer.datatype, at.x.0, at.y.0).unwrap();
    }
    for instance in &cell.instances {
        for origin in instance.origins() {
            labels(library, &instance.cell, Point::new(offset.x + origin.x, offset.y + origin.y), text);
        }
    }
}

fn python(script: &str, args: &[&Path], name: &str) -> Output {
    let python = std::env::var("PYTHON").or_else(|_| std::env::var("PYTHON_EXE")).unwrap_or("python3".into());
    Command::new(python)
        .arg(root().join("tests/klayout").join(script))
        .args(args)
        .arg(name)
        .output()
        .unwrap()
}

#[test]
fn gds_reads_back() {
    let folder = scratch("readback");
    let output = refcells(&["build", "--sizes", &sizes_path(), "--out", "views"], &folder);
    assert!(output.status.success(), "{}", stderr(&output));
    let sizes = Sizes::read(Path::new(&sizes_path())).unwrap();

    for (name, builder) in CELLS {
        let mut library = Library::new();
        for cell in builder(&sizes).unwrap() {
            library.add(cell).unwrap();
        }
        let table = folder.join(format!("{name}.expected"));
        std::fs::write(&table, expected(&library, name)).unwrap();
        let gds = folder.join("views/gds").join(format!("{name}.gds"));

        let check = python("gds_readback.py", &[&table, &gds], name);
        let report = String::from_utf8_lossy(&check.stdout);
        assert!(check.status.success(), "{name}: {report}{}", stderr(&check));
        assert!(report.contains("match"), "{report}");
    }
}
