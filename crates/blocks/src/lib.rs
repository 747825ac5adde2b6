// ============================================================================
// lib.rs: blocks built from the primitives
// ============================================================================

use std::fmt;

use refcells_cell::Cell;

pub mod sizes;
pub mod vref;

pub use sizes::Sizes;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

impl From<refcells_units::UnitError> for Error {
    fn from(error: refcells_units::UnitError) -> Error {
        Error(error.to_string())
    }
}

impl From<refcells_sg13g2::Error> for Error {
    fn from(error: refcells_sg13g2::Error) -> Error {
        Error(error.0)
    }
}

pub type Result<T> = std::result::Result<T, Error>;

pub(crate) fn fail<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}

type Builder = fn(&Sizes) -> Result<Cell>;

/// The views that a cell has.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Views {
    /// SPICE, GDS and LEF.
    Drawn,
    /// SPICE alone, until the layout is drawn.
    Schematic,
}

/// Every cell that `refcells build` knows.
pub const CELLS: [(&str, Builder, Views); 6] = [
    ("vref_pmirror", vref::pmirror, Views::Drawn),
    ("vref_nmirror", vref::nmirror, Views::Drawn),
    ("vref_load", vref::load, Views::Drawn),
    ("vref_loop", vref::loop_pair, Views::Drawn),
    ("vref_cascode", vref::cascode, Views::Drawn),
    ("vref", vref::reference, Views::Schematic),
];

pub const VREF_SIZES: &str = "design/vref/sizes.toml";
