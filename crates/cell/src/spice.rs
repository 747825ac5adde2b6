// ============================================================================
// spice.rs: SPICE subcircuit writer
// ============================================================================

use std::fmt::Write;

use refcells_units::Nm;

use crate::{copy_names, Cell, Library, Result};

/// Micrometres as SPICE text with the `u` scale, such as `4u` or `0.15u`.
pub fn micrometres(value: Nm) -> String {
    format!("{}u", value.um())
}

/// The subcircuits of `top` and every cell below it, leaves first.
pub fn write(library: &Library, top: &str) -> Result<String> {
    netlist(library, top, 'X')
}

/// Subcircuits with each copy of a kit device named `prefix` and its name.
pub(crate) fn netlist(library: &Library, top: &str, prefix: char) -> Result<String> {
    let mut text = format!("* {top}: written by refcells build from the cell description\n");
    for cell in library.hierarchy(top)? {
        text.push('\n');
        subcircuit(library, cell, prefix, &mut text)?;
    }
    Ok(text)
}

fn subcircuit(library: &Library, cell: &Cell, prefix: char, text: &mut String) -> Result<()> {
    let ports: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
    writeln!(text, ".subckt {} {}", cell.name, ports.join(" ")).unwrap();

    // kit devices: the kit's w is the total over all fingers
    for device in &cell.devices {
        for name in copy_names(&device.name, device.multiplier) {
            writeln!(
                text,
                "{prefix}{name} {} {} w={} l={} ng={}",
                device.terminals.join(" "),
                device.model,
                micrometres(device.total_width()),
                micrometres(device.length.nm()),
                device.fingers.get()
            )
            .unwrap();
        }
    }

    // own subcircuits: one instance for each copy, never m=
    for instance in &cell.instances {
        library.get(&instance.cell)?;
        for name in instance.copy_names() {
            let prefixed = if name.starts_with(['X', 'x']) { name } else { format!("X{name}") };
            writeln!(text, "{} {} {}", prefixed, instance.connections.join(" "), instance.cell).unwrap();
        }
    }

    writeln!(text, ".ends {}", cell.name).unwrap();
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tests::{nmos, two_level};
    use crate::Cell;

    #[test]
    fn four_fingers_of_one_micrometre() {
        let mut cell = Cell::new("four");
        cell.device(nmos("M1", 1.0, 4, 1));
        let mut library = Library::new();
        library.add(cell).unwrap();
        let text = write(&library, "four").unwrap();
        assert!(text.contains("XM1 D G S VSS sg13_lv_nmos w=4u l=1u ng=4\n"), "{text}");
    }

    #[test]
    fn narrow_finger_keeps_its_decimals() {
        let mut cell = Cell::new("narrow");
        cell.device(nmos("M1", 0.15, 2, 1));
        let mut library = Library::new();
        library.add(cell).unwrap();
        assert!(write(&library, "narrow").unwrap().contains(" w=0.3u l=1u ng=2"));
    }

    #[test]
    fn multiplier_repeats_own_subcircuit() {
        let text = write(&two_level(), "top").unwrap();
        for copy in ["XU_1 A A VSS VSS unit", "XU_2 A A VSS VSS unit", "XU_3 A A VSS VSS unit"] {
            assert!(text.contains(copy), "{text}");
        }
        assert!(!text.contains("XU_4"));
        assert!(!text.to_lowercase().contains("m="), "{text}");
        assert!(text.find(".subckt unit").unwrap() < text.find(".subckt top").unwrap());
    }

    #[test]
    fn kit_device_multiplier_repeats_too() {
        let mut cell = Cell::new("pair");
        cell.device(nmos("M8", 1.0, 1, 4));
        let mut library = Library::new();
        library.add(cell).unwrap();
        let text = write(&library, "pair").unwrap();
        assert_eq!(text.matches(" sg13_lv_nmos ").count(), 4);
        assert!(text.contains("XM8_4 "));
        assert!(!text.contains("m="));
    }

    #[test]
    fn missing_subcell_fails() {
        let library = two_level();
        assert!(write(&library, "nosuch").is_err());
    }
}
