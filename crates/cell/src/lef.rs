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

use crate::{CellError, Direction, Library, Metal, PortUse, Rect, Result};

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

/// `area` less every rectangle of `holes`, as rectangles that do not overlap.
fn cut(area: Rect, holes: &[Rect]) -> Vec<Rect> {
    let mut pieces = vec![area];
    for hole in holes {
        let mut kept = Vec::new();
        for piece in pieces {
            let (x0, y0) = (piece.x0.max(hole.x0), piece.y0.max(hole.y0));
            let (x1, y1) = (piece.x1.min(hole.x1), piece.y1.min(hole.y1));
            if x0 >= x1 || y0 >= y1 {
                kept.push(piece);
                continue;
            }
            let parts = [
                Rect::new(piece.x0, piece.y0, piece.x1, y0),
                Rect::new(piece.x0, y1, piece.x1, piece.y1),
                Rect::new(piece.x0, y0, x0, y1),
                Rect::new(x1, y0, piece.x1, y1),
            ];
            kept.extend(parts.into_iter().filter(|part| !part.is_empty()));
        }
        pieces = kept;
    }
    pieces
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// The abstract of `top`: a CLASS BLOCK macro with one PIN for each labelled
/// port, and on every routing layer one obstruction over the whole cell,
/// cut back by `clearance` around the pins of that layer. Metal of the cell
/// inside a cut that is not the pin itself is listed shape by shape.
///
/// `metals` lists the routing layers; any other layer is left out. The cell
/// must have its bounding box's lower-left corner at the origin.
pub fn macro_of(cells: &Library, top: &str, metals: &[Metal], clearance: Nm) -> Result<LefMacro> {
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
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::InOut => LefPinDirection::Inout,
            }),
            use_: Some(match port.usage {
                PortUse::Signal => LefPinUse::Signal,
                PortUse::Analog => LefPinUse::Analog,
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

    // obstructions over the whole cell, cut back around the pins
    let shapes = cells.flat_shapes(top)?;
    let mut obs = Vec::new();
    for metal in metals {
        let pins: Vec<Rect> = cell.labels.iter().filter(|l| l.metal == *metal).map(|l| l.rect).collect();
        let holes: Vec<Rect> = pins.iter().map(|pin| pin.grown(clearance)).collect();
        let mut rects = cut(bbox, &holes);
        let mut inside: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == metal.drawing && !pins.contains(&shape.rect))
            .map(|shape| shape.rect)
            .filter(|rect| holes.iter().any(|hole| overlaps(hole, rect)))
            .collect();
        inside.sort();
        inside.dedup();
        rects.extend(inside);
        obs.push(layer_geometries(metal.lef_name, &rects));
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

pub fn write(cells: &Library, top: &str, metals: &[Metal], clearance: Nm) -> Result<String> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::from(1000)).expect("1000 is allowed")),
        ..Default::default()
    });
    library.macros.push(macro_of(cells, top, metals, clearance)?);
    let text = library.to_string().map_err(|error| CellError(format!("LEF of {top}: {error:?}")))?;

    // lef21 ends the MACRO line with a semicolon, which LEF readers (lef21's
    // own among them) refuse, so the line is written again without it.
    let mut fixed = format!("# {top}.lef: generated by refcells build from the description of {top}\n");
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

    fn um(value: f64) -> Nm {
        Nm::from_um(value).unwrap()
    }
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

    fn obstruction(text: &str) -> Vec<LefGeometry> {
        let read = LefLibrary::from_str_for_tests(text);
        read.macros[0].obs.iter().flat_map(|layer| layer.geometries.clone()).collect()
    }

    fn area(rects: &[Rect]) -> i64 {
        rects.iter().map(|r| r.width().0 * r.height().0).sum()
    }

    #[test]
    fn size_pins_and_obstructions() {
        let text = write(&normalised(), "top", &[METAL1], um(0.3)).unwrap();
        assert!(text.starts_with("# top.lef: generated by refcells build"), "{text}");
        assert!(text.contains("CLASS BLOCK"), "{text}");
        assert!(text.contains("SIZE 7 BY 3.5 ;"), "{text}");
        assert!(text.contains("PIN A"), "{text}");
        assert!(text.contains("USE GROUND"), "{text}");
        // one obstruction over the cell, cut 0.3 um short of the two pins
        let read = lef21::LefLibrary::from_str_for_tests(&text);
        assert_eq!(read.macros[0].pins.len(), 2);
        assert_eq!(obstruction(&text), [rect_shape(&rect_um(0.0, 0.8, 7.0, 2.7))]);
    }

    #[test]
    fn metal_inside_a_cut_is_listed_shape_by_shape() {
        // at 0.6 um the cut around VSS reaches the three unit straps
        let text = write(&normalised(), "top", &[METAL1], um(0.6)).unwrap();
        let geometries = obstruction(&text);
        assert_eq!(geometries.len(), 4, "{text}");
        assert!(geometries.contains(&rect_shape(&rect_um(0.0, 1.1, 7.0, 2.4))));
        assert!(geometries.contains(&rect_shape(&rect_um(3.0, 1.0, 3.5, 2.0))));
    }

    #[test]
    fn cut_leaves_the_area_less_its_holes() {
        let area_rect = rect_um(0.0, 0.0, 10.0, 5.0);
        let middle = cut(area_rect, &[rect_um(4.0, 2.0, 6.0, 3.0)]);
        assert_eq!(middle.len(), 4);
        assert_eq!(area(&middle), area(&[area_rect]) - area(&[rect_um(4.0, 2.0, 6.0, 3.0)]));
        for (i, a) in middle.iter().enumerate() {
            assert!(middle[i + 1..].iter().all(|b| !overlaps(a, b)), "{middle:?}");
        }
        assert_eq!(cut(area_rect, &[rect_um(11.0, 0.0, 12.0, 5.0)]), [area_rect]);
        assert!(cut(area_rect, &[rect_um(-1.0, -1.0, 11.0, 6.0)]).is_empty());
        // two holes in either order cover the same area
        let holes = [rect_um(-1.0, 1.0, 3.0, 2.0), rect_um(2.0, 1.5, 12.0, 4.0)];
        let reversed = [holes[1], holes[0]];
        assert_eq!(area(&cut(area_rect, &holes)), area(&cut(area_rect, &reversed)));
        // 50 um2 less 3 and 20 um2, with their 0.5 um2 overlap counted once
        assert_eq!(area(&cut(area_rect, &holes)), 27_500_000);
    }

    #[test]
    fn output_port_reads_as_an_analog_output() {
        let mut library = normalised();
        let mut top = library.get("top").unwrap().clone();
        top.ports[0].usage = PortUse::Analog;
        top.ports[0].direction = Direction::Output;
        library = {
            let mut fixed = Library::new();
            fixed.add(library.get("unit").unwrap().clone()).unwrap();
            fixed.add(top).unwrap();
            fixed
        };
        let text = write(&library, "top", &[METAL1], um(0.3)).unwrap();
        let pin = &text[text.find("PIN A").unwrap()..text.find("END A").unwrap()];
        assert!(pin.contains("DIRECTION OUTPUT ;") && pin.contains("USE ANALOG ;"), "{pin}");
        let read = LefLibrary::from_str_for_tests(&text);
        assert_eq!(read.macros[0].pins[0].direction, Some(LefPinDirection::Output { tristate: false }));
    }

    #[test]
    fn origin_must_be_lower_left() {
        let error = write(&two_level(), "top", &[METAL1], um(0.3)).unwrap_err();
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
        assert!(write(&library, "bare", &[METAL1], um(0.3)).unwrap_err().0.contains("port B"));
    }

    #[test]
    fn empty_description_fails() {
        let mut library = Library::new();
        let mut cell = crate::Cell::new("empty");
        cell.port("A", PortUse::Signal);
        library.add(cell).unwrap();
        let error = write(&library, "empty", &[METAL1], um(0.3)).unwrap_err();
        assert_eq!(error.0, "cell empty has no shapes");
    }

    trait FromText {
        fn from_str_for_tests(text: &str) -> LefLibrary;
    }

    impl FromText for LefLibrary {
        fn from_str_for_tests(text: &str) -> LefLibrary {
            // tests run in parallel threads of one process
            static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
            let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
            let path = std::env::temp_dir().join(format!("refcells-lef-{}-{count}.lef", std::process::id()));
            std::fs::write(&path, text).unwrap();
            let read = LefLibrary::open(&path).unwrap();
            std::fs::remove_file(&path).unwrap();
            read
        }
    }
}
