// ============================================================================
// cdl.rs: CDL subcircuit writer for the kit's LVS deck
// ============================================================================

use crate::spice::netlist;
use crate::{Library, Result};

/// The subcircuits of `top` and every cell below it, leaves first, with each
/// kit device as an `M` line. The kit's LVS reader builds a MOS device only
/// from an `M` line, and reads an `X` line of a kit model as a call of an
/// undefined subcircuit.
pub fn write(library: &Library, top: &str) -> Result<String> {
    netlist(library, top, 'M')
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tests::{nmos, two_level};
    use crate::Cell;

    fn single(device: crate::Device) -> String {
        let mut cell = Cell::new("one");
        cell.device(device);
        let mut library = Library::new();
        library.add(cell).unwrap();
        write(&library, "one").unwrap()
    }

    #[test]
    fn kit_device_is_an_m_line() {
        let text = single(nmos("M1", 1.0, 4, 1));
        assert!(text.starts_with("* one: written by refcells build"), "{text}");
        assert!(text.contains("\nMM1 D G S VSS sg13_lv_nmos w=4u l=1u ng=4\n"), "{text}");
        assert!(!text.contains("XM1"), "{text}");
    }

    #[test]
    fn multiplier_gives_one_line_per_copy() {
        let text = single(nmos("D", 0.15, 2, 3));
        for copy in ["MD_1 ", "MD_2 ", "MD_3 "] {
            assert!(text.contains(copy), "{text}");
        }
        assert_eq!(text.matches(" w=0.3u l=1u ng=2\n").count(), 3);
        assert!(!text.to_lowercase().contains("m="), "{text}");
    }

    #[test]
    fn own_subcircuits_stay_x_lines() {
        let text = write(&two_level(), "top").unwrap();
        assert!(text.contains("MM1 D G S VSS sg13_lv_nmos"), "{text}");
        assert!(text.contains("XU_3 A A VSS VSS unit\n"), "{text}");
        assert!(!text.to_lowercase().contains("m="), "{text}");
        assert!(text.find(".subckt unit").unwrap() < text.find(".subckt top").unwrap());
    }
}
