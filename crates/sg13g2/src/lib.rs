// ============================================================================
// lib.rs: SG13G2 layers, rules and drawn primitives
// ============================================================================

use std::fmt;

pub mod layers;
pub mod mirror;
pub mod mos;
pub mod ring;
pub mod row;
pub mod rules;

pub use mirror::Mirror;
pub use mos::{DeviceKind, Mos, PlacedStack, PlacedStrip, PlacedUnit, Terminals};
pub use ring::{GuardRing, PlacedRing, Tie};
pub use row::{Row, RowDevice};

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub(crate) fn fail<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}
