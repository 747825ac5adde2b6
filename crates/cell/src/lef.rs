// ============================================================================
// lef.rs: LEF abstract writer through lef21
// ============================================================================

use std::collections::BTreeMap;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary,
    LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
    LefUnits,
};
use refcells_units::Nm;

use crate::{CellError, Library, Metal, PortUse, Rect, Result};

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value.0, 3).normalize()
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layer_geometries(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect_shape).collect(),
        ..Default::default()
    }
}

/// The abstract of `top`: a CLASS BLOCK macro with one PIN for each labelled
/// port and OBS over every other piece of routing metal.
///
/// `metals` lists the routing layers; any other layer is left out. The cell
/// must have its bounding box's lower-left corner at the origin.
pub fn macro_of(cells: &Library, top: &str, metals: &[Metal]) -> Result<LefMacro> {
    let cell = cells.get(top)?;
    let bbox = cells.bounding_box(top)?;
    if bbox.x0 != Nm::ZERO || bbox.y0 != Nm::ZERO {
        return Err(CellError(format!(
            "{top}: bounding box starts at ({}, {}), not at the origin",
            bbox.x0, bbox.y0
        )));
    }

    let mut pins = Vec::new();
    for port in &cell.ports {
        let labels: Vec<_> = cell.labels.iter().filter(|label| label.net == port.name).collect();
        if labels.is_empty() {
            return Err(CellError(format!("{top}: port {} has no labelled metal", port.name)));
        }
        let mut by_layer: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
        for label in labels {
            if !metals.contains(&label.metal) {
                return Err(CellError(format!(
                    "{top}: port {} is labelled on {}, which is not a routing metal",
                    port.name, label.metal.lef_name
                )));
            }
            by_layer.entry(label.metal.lef_name).or_default().push(label.rect);
        }
        pins.push(LefPin {
            name: port.name.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(match port.usage {
                PortUse::Signal => LefPinUse::Signal,
                PortUse::Power => LefPinUse::Power,
                PortUse::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort {
                class: None,
                layers: by_layer.iter().map(|(name, rects)| layer_geometries(name, rects)).collect(),
            }],
            ..Default::default()
        });
    }

    // obstructions: every metal shape that is not itself a pin
    let pin_rects: Vec<(&str, Rect)> =
        cell.labels.iter().map(|label| (label.metal.lef_name, label.rect)).collect();
    let shapes = cells.flat_shapes(top)?;
    let mut obs = Vec::new();
    for metal in metals {
        let mut rects: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == metal.drawing)
            .map(|shape| shape.rect)
            .filter(|rect| !pin_rects.contains(&(metal.lef_name, *rect)))
            .collect();
        rects.sort();
        rects.dedup();
        if !rects.is_empty() {
            obs.push(layer_geometries(metal.lef_name, &rects));
        }
    }

    Ok(LefMacro {
        name: top.to_string(),
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign {
            cell_name: top.to_string(),
            pt: Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO))),
            orient: Default::default(),
        }),
        origin: Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO))),
        size: Some((decimal(bbox.width()), decimal(bbox.height()))),
        pins,
        obs,
        ..Default::default()
    })
}

pub fn write(cells: &Library, top: &str, metals: &[Metal]) -> Result<String> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::from(1000)).expect("1000 is allowed")),
        ..Default::default()
    });
    library.macros.push(macro_of(cells, top, metals)?);
    let text = library.to_string().map_err(|error| CellError(format!("LEF of {top}: {error:?}")))?;

    // lef21 ends the MACRO line with a semicolon, which LEF readers (lef21's
    // own among them) refuse, so the line is written again without it.
    let mut fixed = String::with_capacity(text.len());
    for line in text.lines() {
        match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => fixed.push_str(&format!("MACRO {}", name.trim())),
            None => fixed.push_str(line.trim_end()),
        }
        fixed.push('\n');
    }
    Ok(fixed)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tests::{rect_um, two_level, METAL1};
    use crate::Point;

    fn normalised() -> Library {
        let library = two_level();
        let mut top = library.get("top").unwrap().clone();
        let bbox = library.bounding_box("top").unwrap();
        top.translate(Point::new(-bbox.x0, -bbox.y0));
        let mut fixed = Library::new();
        fixed.add(library.get("unit").unwrap().clone()).unwrap();
        fixed.add(top).unwrap();
        fixed
    }

    #[test]
    fn size_pins_and_obstructions() {
        let text = write(&normalised(), "top", &[METAL1]).unwrap();
        assert!(text.contains("CLASS BLOCK"), "{text}");
        assert!(text.contains("SIZE 7 BY 3.5 ;"), "{text}");
        assert!(text.contains("PIN A"), "{text}");
        assert!(text.contains("USE GROUND"), "{text}");
        // the three unit straps are obstructions, the two top labels are pins
        let read = lef21::LefLibrary::from_str_for_tests(&text);
        let mac = &read.macros[0];
        assert_eq!(mac.pins.len(), 2);
        assert_eq!(mac.obs[0].geometries.len(), 3);
    }

    #[test]
    fn origin_must_be_lower_left() {
        let error = write(&two_level(), "top", &[METAL1]).unwrap_err();
        assert!(error.0.contains("not at the origin"), "{error}");
    }

    #[test]
    fn unlabelled_port_fails() {
        let mut library = Library::new();
        let mut cell = crate::Cell::new("bare");
        cell.port("A", PortUse::Signal);
        cell.port("B", PortUse::Signal);
        cell.label("A", METAL1, rect_um(0.0, 0.0, 1.0, 1.0));
        library.add(cell).unwrap();
        assert!(write(&library, "bare", &[METAL1]).unwrap_err().0.contains("port B"));
    }

    #[test]
    fn empty_description_fails() {
        let mut library = Library::new();
        let mut cell = crate::Cell::new("empty");
        cell.port("A", PortUse::Signal);
        library.add(cell).unwrap();
        let error = write(&library, "empty", &[METAL1]).unwrap_err();
        assert_eq!(error.0, "cell empty has no shapes");
    }

    trait FromText {
        fn from_str_for_tests(text: &str) -> LefLibrary;
    }

    impl FromText for LefLibrary {
        fn from_str_for_tests(text: &str) -> LefLibrary {
            let path = std::env::temp_dir().join(format!("refcells-lef-{}.lef", std::process::id()));
            std::fs::write(&path, text).unwrap();
            let read = LefLibrary::open(&path).unwrap();
            std::fs::remove_file(&path).unwrap();
            read
        }
    }
}
