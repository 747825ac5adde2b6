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

impl From<refcells_cell::CellError> for Error {
    fn from(error: refcells_cell::CellError) -> Error {
        Error(error.0)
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

/// A builder returns the cell with every cell below it, the cell last.
type Builder = fn(&Sizes) -> Result<Vec<Cell>>;

/// Every cell that `refcells build` knows.
pub const CELLS: [(&str, Builder); 6] = [
    ("vref_pmirror", |sizes| Ok(vec![vref::pmirror(sizes)?])),
    ("vref_nmirror", |sizes| Ok(vec![vref::nmirror(sizes)?])),
    ("vref_load", |sizes| Ok(vec![vref::load(sizes)?])),
    ("vref_loop", |sizes| Ok(vec![vref::loop_pair(sizes)?])),
    ("vref_cascode", |sizes| Ok(vec![vref::cascode(sizes)?])),
    ("vref", vref::reference),
];

pub const VREF_SIZES: &str = "design/vref/sizes.toml";
