// ============================================================================
// lib.rs: typed geometry and device quantities
// ============================================================================

//! Integer nanometre geometry and the device quantities built on it.
//!
//! Every quantity is its own type and none converts into another, so a
//! mirror ratio cannot be passed where a finger width is expected:
//!
//! ```compile_fail,E0308
//! use refcells_units::{Ratio, Width};
//! fn finger(_: Width) {}
//! finger(Ratio::new(1, 4).unwrap());
//! ```
//!
//! and a channel length cannot stand for a width:
//!
//! ```compile_fail,E0308
//! use refcells_units::{Length, Oxide, Width};
//! fn finger(_: Width) {}
//! finger(Length::from_um(10.0, Oxide::Thin).unwrap());
//! ```
//!
//! The same calls with the right types compile:
//!
//! ```
//! use refcells_units::{Length, Oxide, Ratio, Width};
//! fn finger(_: Width) {}
//! fn mirror(_: Ratio) {}
//! finger(Width::from_um(2.0, Oxide::Thin).unwrap());
//! mirror(Ratio::new(1, 4).unwrap());
//! let _ = Length::from_um(10.0, Oxide::Thin).unwrap();
//! ```

use std::fmt;
use std::num::NonZeroU32;
use std::ops::{Add, Mul, Neg, Sub};

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

/// A quantity that cannot be built as asked.
#[derive(Debug, Clone, PartialEq)]
pub enum UnitError {
    NotWholeNanometre { um: f64 },
    OffGrid { quantity: &'static str, nm: i64 },
    BelowMinimum { quantity: &'static str, nm: i64, minimum: i64, oxide: Oxide },
    Zero { quantity: &'static str },
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            UnitError::NotWholeNanometre { um } => {
                write!(f, "{um} um is not a whole number of nanometres")
            }
            UnitError::OffGrid { quantity, nm } => write!(
                f,
                "{quantity} of {} um is off the {} nm grid",
                Nm(*nm).um(),
                GRID.0
            ),
            UnitError::BelowMinimum { quantity, nm, minimum, oxide } => write!(
                f,
                "{quantity} of {} um is below the {oxide} oxide minimum of {} um",
                Nm(*nm).um(),
                Nm(*minimum).um()
            ),
            UnitError::Zero { quantity } => write!(f, "{quantity} must not be zero"),
        }
    }
}

impl std::error::Error for UnitError {}

// ----------------------------------------------------------------------------
// Nanometres
// ----------------------------------------------------------------------------

/// A length or coordinate in integer nanometres.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Default)]
pub struct Nm(pub i64);

/// The manufacturing grid.
pub const GRID: Nm = Nm(5);

impl Nm {
    pub const ZERO: Nm = Nm(0);

    /// Whole nanometres from micrometres; a fraction of a nanometre is an error.
    pub fn from_um(um: f64) -> Result<Nm, UnitError> {
        let scaled = um * 1000.0;
        let whole = scaled.round();
        if !scaled.is_finite() || (scaled - whole).abs() > 1e-6 {
            return Err(UnitError::NotWholeNanometre { um });
        }
        Ok(Nm(whole as i64))
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    pub fn is_on_grid(self) -> bool {
        self.0 % GRID.0 == 0
    }

    pub fn min(self, other: Nm) -> Nm {
        Nm(self.0.min(other.0))
    }

    pub fn max(self, other: Nm) -> Nm {
        Nm(self.0.max(other.0))
    }

    /// Half of an even length; an odd one would leave the grid.
    pub fn half(self) -> Nm {
        Nm(self.0 / 2)
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} um", self.um())
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, factor: i64) -> Nm {
        Nm(self.0 * factor)
    }
}

// ----------------------------------------------------------------------------
// Gate oxide
// ----------------------------------------------------------------------------

/// The two gate oxides of the kit's MOS devices.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Oxide {
    Thin,
    Thick,
}

impl Oxide {
    pub fn min_width(self) -> Nm {
        Nm(150)
    }

    pub fn min_length(self) -> Nm {
        match self {
            Oxide::Thin => Nm(130),
            Oxide::Thick => Nm(450),
        }
    }
}

impl fmt::Display for Oxide {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Oxide::Thin => "thin",
            Oxide::Thick => "thick",
        })
    }
}

fn checked(quantity: &'static str, value: Nm, minimum: Nm, oxide: Oxide) -> Result<Nm, UnitError> {
    if !value.is_on_grid() {
        return Err(UnitError::OffGrid { quantity, nm: value.0 });
    }
    if value < minimum {
        return Err(UnitError::BelowMinimum { quantity, nm: value.0, minimum: minimum.0, oxide });
    }
    Ok(value)
}

// ----------------------------------------------------------------------------
// Width and length
// ----------------------------------------------------------------------------

/// The width of one gate finger.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Width(Nm);

impl Width {
    pub fn new(value: Nm, oxide: Oxide) -> Result<Width, UnitError> {
        checked("width", value, oxide.min_width(), oxide).map(Width)
    }

    pub fn from_um(um: f64, oxide: Oxide) -> Result<Width, UnitError> {
        Width::new(Nm::from_um(um)?, oxide)
    }

    pub fn nm(self) -> Nm {
        self.0
    }
}

/// The drawn channel length.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Length(Nm);

impl Length {
    pub fn new(value: Nm, oxide: Oxide) -> Result<Length, UnitError> {
        checked("length", value, oxide.min_length(), oxide).map(Length)
    }

    pub fn from_um(um: f64, oxide: Oxide) -> Result<Length, UnitError> {
        Length::new(Nm::from_um(um)?, oxide)
    }

    pub fn nm(self) -> Nm {
        self.0
    }
}

// ----------------------------------------------------------------------------
// Counts
// ----------------------------------------------------------------------------

/// Gate fingers of one device, sharing diffusion.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Fingers(NonZeroU32);

impl Fingers {
    pub fn new(count: u32) -> Result<Fingers, UnitError> {
        NonZeroU32::new(count).map(Fingers).ok_or(UnitError::Zero { quantity: "fingers" })
    }

    pub fn get(self) -> u32 {
        self.0.get()
    }
}

/// Whole copies of a device or cell, each drawn and netlisted on its own.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Multiplier(NonZeroU32);

impl Multiplier {
    pub const ONE: Multiplier = Multiplier(NonZeroU32::MIN);

    pub fn new(count: u32) -> Result<Multiplier, UnitError> {
        NonZeroU32::new(count).map(Multiplier).ok_or(UnitError::Zero { quantity: "multiplier" })
    }

    pub fn get(self) -> u32 {
        self.0.get()
    }
}

/// Unit devices in a series stack, drain to source, sharing one gate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Series(NonZeroU32);

impl Series {
    pub const ONE: Series = Series(NonZeroU32::MIN);

    pub fn new(count: u32) -> Result<Series, UnitError> {
        NonZeroU32::new(count).map(Series).ok_or(UnitError::Zero { quantity: "series" })
    }

    pub fn get(self) -> u32 {
        self.0.get()
    }
}

// ----------------------------------------------------------------------------
// Ratio
// ----------------------------------------------------------------------------

/// A mirror ratio, kept reduced so that 2:4 equals 1:2.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Ratio {
    numerator: NonZeroU32,
    denominator: NonZeroU32,
}

fn gcd(mut a: u32, mut b: u32) -> u32 {
    while b != 0 {
        (a, b) = (b, a % b);
    }
    a
}

impl Ratio {
    pub fn new(numerator: u32, denominator: u32) -> Result<Ratio, UnitError> {
        if numerator == 0 || denominator == 0 {
            return Err(UnitError::Zero { quantity: "ratio term" });
        }
        let common = gcd(numerator, denominator);
        Ok(Ratio {
            numerator: NonZeroU32::new(numerator / common).expect("non-zero"),
            denominator: NonZeroU32::new(denominator / common).expect("non-zero"),
        })
    }

    pub fn numerator(self) -> u32 {
        self.numerator.get()
    }

    pub fn denominator(self) -> u32 {
        self.denominator.get()
    }

    pub fn value(self) -> f64 {
        self.numerator() as f64 / self.denominator() as f64
    }
}

impl fmt::Display for Ratio {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}", self.numerator(), self.denominator())
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn width_limits() {
        assert!(Width::from_um(0.15, Oxide::Thin).is_ok());
        assert!(matches!(
            Width::from_um(0.145, Oxide::Thin),
            Err(UnitError::BelowMinimum { .. })
        ));
        assert!(matches!(
            Width::from_um(0.152, Oxide::Thin),
            Err(UnitError::OffGrid { nm: 152, .. })
        ));
        assert!(matches!(
            Width::from_um(0.1525, Oxide::Thin),
            Err(UnitError::NotWholeNanometre { .. })
        ));
    }

    #[test]
    fn length_limits_follow_oxide() {
        assert!(Length::from_um(0.13, Oxide::Thin).is_ok());
        assert!(Length::from_um(0.125, Oxide::Thin).is_err());
        assert!(Length::from_um(0.45, Oxide::Thick).is_ok());
        assert!(Length::from_um(0.445, Oxide::Thick).is_err());
        assert!(Length::from_um(0.13, Oxide::Thick).is_err());
    }

    #[test]
    fn below_minimum_message() {
        let text = Length::from_um(0.3, Oxide::Thick).unwrap_err().to_string();
        assert_eq!(text, "length of 0.3 um is below the thick oxide minimum of 0.45 um");
    }

    #[test]
    fn ratio_is_reduced() {
        assert_eq!(Ratio::new(2, 4).unwrap(), Ratio::new(1, 2).unwrap());
        assert_eq!(Ratio::new(6, 4).unwrap().to_string(), "3:2");
        assert_ne!(Ratio::new(1, 2).unwrap(), Ratio::new(2, 1).unwrap());
    }

    #[test]
    fn zero_counts_refused() {
        assert!(Ratio::new(0, 4).is_err());
        assert!(Ratio::new(4, 0).is_err());
        assert!(Fingers::new(0).is_err());
        assert!(Multiplier::new(0).is_err());
        assert!(Series::new(0).is_err());
        assert_eq!(Series::new(11).unwrap().get(), 11);
        assert_eq!(Fingers::new(4).unwrap().get(), 4);
        assert_eq!(Multiplier::new(3).unwrap().get(), 3);
    }

    #[test]
    fn nanometres_from_micrometres() {
        assert_eq!(Nm::from_um(2.0).unwrap(), Nm(2000));
        assert_eq!(Nm::from_um(0.145).unwrap(), Nm(145));
        assert!(Nm::from_um(f64::NAN).is_err());
    }
}
