// ============================================================================
// main.rs: refcells command-line tool
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use refcells_blocks::{Sizes, CELLS, VREF_SIZES};
use refcells_cell::{cdl, gds, lef, spice, sym, Library};
use refcells_sg13g2::layers::ROUTING;
use refcells_sg13g2::rules::PIN_CLEARANCE;
use refcells_sizing::sizes;
use refcells_sizing::vref::{self, Characterisation};

const USAGE: &str = "usage: refcells build [--sizes FILE] [--out DIR] [CELL ...]\n       refcells size [--char DIR] [--out FILE]";

struct BuildOptions {
    sizes: PathBuf,
    out: PathBuf,
    cells: Vec<String>,
}

fn parse(args: &[String]) -> Result<BuildOptions, String> {
    let mut options = BuildOptions { sizes: VREF_SIZES.into(), out: "build".into(), cells: Vec::new() };
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--sizes" => options.sizes = rest.next().ok_or("--sizes needs a file")?.into(),
            "--out" => options.out = rest.next().ok_or("--out needs a folder")?.into(),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            cell => options.cells.push(cell.to_string()),
        }
    }
    let known: Vec<&str> = CELLS.iter().map(|(name, _)| *name).collect();
    for cell in &options.cells {
        if !known.contains(&cell.as_str()) {
            return Err(format!("unknown cell '{cell}'; cells are {}", known.join(", ")));
        }
    }
    if options.cells.is_empty() {
        options.cells = known.iter().map(|name| name.to_string()).collect();
    }
    Ok(options)
}

/// Every view of every cell, in memory, so that a failure writes nothing.
fn views(options: &BuildOptions) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let sizes = Sizes::read(&options.sizes).map_err(|error| error.to_string())?;
    let mut files = Vec::new();
    for name in &options.cells {
        let (_, builder) = CELLS.iter().find(|(known, _)| known == name).expect("checked");
        let cells = builder(&sizes).map_err(|error| format!("{name}: {error}"))?;
        for note in cells.last().map(|top| top.notes.as_slice()).unwrap_or_default() {
            println!("{note}");
        }
        let mut library = Library::new();
        for cell in cells {
            library.add(cell).map_err(|error| error.to_string())?;
        }

        let text = spice::write(&library, name).map_err(|error| error.to_string())?;
        files.push((options.out.join("spice").join(format!("{name}.spice")), text.into_bytes()));
        let bytes = gds::write(&library, name).map_err(|error| error.to_string())?;
        files.push((options.out.join("gds").join(format!("{name}.gds")), bytes));
        let text = lef::write(&library, name, &ROUTING, PIN_CLEARANCE).map_err(|error| error.to_string())?;
        files.push((options.out.join("lef").join(format!("{name}.lef")), text.into_bytes()));
        let text = sym::write(&library, name).map_err(|error| error.to_string())?;
        files.push((options.out.join("sym").join(format!("{name}.sym")), text.into_bytes()));
        let text = cdl::write(&library, name).map_err(|error| error.to_string())?;
        files.push((options.out.join("cdl").join(format!("{name}.cdl")), text.into_bytes()));
    }
    Ok(files)
}

fn write(files: &[(PathBuf, Vec<u8>)]) -> Result<(), String> {
    for (path, bytes) in files {
        let folder = path.parent().unwrap_or(Path::new("."));
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        std::fs::write(path, bytes).map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(())
}

fn build(args: &[String]) -> Result<(), String> {
    let options = parse(args)?;
    let files = views(&options)?;
    write(&files)?;
    for (path, _) in &files {
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// Sizes from the characterisation tables, with the report beside them.
fn size(args: &[String]) -> Result<(), String> {
    let mut tables = PathBuf::from("build/char");
    let mut out = PathBuf::from("build/sizing/vref.sizes.toml");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--char" => tables = rest.next().ok_or("--char needs a folder")?.into(),
            "--out" => out = rest.next().ok_or("--out needs a file")?.into(),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let characterisation = Characterisation::load(&tables).map_err(|error| error.to_string())?;
    let sizing = vref::size(&characterisation).map_err(|error| error.to_string())?;
    let report = vref::report(&sizing, &characterisation);
    let text = sizes::write(&sizing.choice.devices());
    let report_path = out.with_file_name("vref.report.md");
    write(&[(out.clone(), text.into_bytes()), (report_path.clone(), report.clone().into_bytes())])?;
    print!("{report}");
    println!("\nwrote {}\nwrote {}", out.display(), report_path.display());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("size") => size(&args[1..]),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("refcells: {message}");
            ExitCode::FAILURE
        }
    }
}
