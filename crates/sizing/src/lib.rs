// ============================================================================
// lib.rs: sizing of the voltage reference from SG13G2 devices
// ============================================================================

use std::fmt;

pub mod budget;
pub mod ekv;
pub mod fit;
pub mod paper;
pub mod plan;
pub mod reference;
pub mod sizes;
pub mod table;
pub mod vref;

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

/// Boltzmann's constant over the electron charge, in V/K.
pub const K_OVER_Q: f64 = 8.617_333_262e-5;

pub fn thermal_voltage(celsius: f64) -> f64 {
    K_OVER_Q * (celsius + 273.15)
}
