// ============================================================================
// lib.rs: SG13G2 layers, rules and drawn primitives
// ============================================================================

use std::fmt;

use refcells_cell::{Cell, Metal, PortUse, Rect};

pub mod array;
pub mod iso;
pub mod layers;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod ring;
pub mod route;
pub mod row;
pub mod rules;

pub use array::{CentroidArray, PlacedArray};
pub use iso::{IsoWell, Mark, PlacedIsoWell};
pub use mirror::Mirror;
pub use mos::{DeviceKind, Mos, PlacedStack, PlacedStrip, PlacedUnit, Terminals};
pub use pair::{Offset, Pair, Pattern, PlacedPair};
pub use ring::{GuardRing, PlacedRing, Tie};
pub use route::{Routed, Router};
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

/// One unit in a placement pattern: the index of its device and the nets of
/// its left and right diffusion regions.
#[derive(Debug, Clone, PartialEq)]
pub(crate) struct Slot {
    pub device: usize,
    pub left: String,
    pub right: String,
}

/// Declares each of `ports` and labels it on the metal that `piece` finds
/// for its net.
pub(crate) fn label_ports(
    cell: &mut Cell,
    ports: &[(&str, PortUse)],
    what: &str,
    piece: impl Fn(&str) -> Option<(Metal, Rect)>,
) -> Result<()> {
    for (name, usage) in ports {
        let Some((metal, rect)) = piece(name) else {
            return fail(format!("port {name} is on no net of the {what}"));
        };
        cell.port(name, *usage);
        cell.label(name, metal, rect);
    }
    Ok(())
}
