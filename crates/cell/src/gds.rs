// ============================================================================
// gds.rs: GDS writer through gds21
// ============================================================================

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};
use refcells_units::Nm;

use crate::{CellError, Label, Layer, Library, Point, Rect, Result};

/// Database unit 1 nm, user unit 1 um.
pub const UNITS: (f64, f64) = (1e-3, 1e-9);

fn coordinate(value: Nm) -> Result<i32> {
    i32::try_from(value.0).map_err(|_| CellError(format!("coordinate {value} does not fit GDS")))
}

fn point(at: Point) -> Result<GdsPoint> {
    Ok(GdsPoint::new(coordinate(at.x)?, coordinate(at.y)?))
}

// Fixed dates keep the file the same from one build to the next.
fn dates() -> GdsDateTimes {
    GdsDateTimes { modified: Default::default(), accessed: Default::default() }
}

fn boundary(layer: Layer, rect: &Rect) -> Result<GdsElement> {
    let corners = [
        Point::new(rect.x0, rect.y0),
        Point::new(rect.x1, rect.y0),
        Point::new(rect.x1, rect.y1),
        Point::new(rect.x0, rect.y1),
        Point::new(rect.x0, rect.y0),
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: corners.into_iter().map(point).collect::<Result<_>>()?,
        ..Default::default()
    }))
}

/// The net's name at the centre of its labelled metal, on the metal's text layer.
fn text(label: &Label) -> Result<GdsElement> {
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: label.net.clone(),
        layer: label.metal.text.number,
        texttype: label.metal.text.datatype,
        xy: point(label.rect.center())?,
        ..Default::default()
    }))
}

/// The library of `top` and every cell below it.
pub fn library(cells: &Library, top: &str) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("refcells");
    library.units = GdsUnits::new(UNITS.0, UNITS.1);
    library.dates = dates();

    for cell in cells.hierarchy(top)? {
        let mut strukt = GdsStruct::new(cell.name.clone());
        strukt.dates = dates();

        for shape in &cell.shapes {
            strukt.elems.push(boundary(shape.layer, &shape.rect)?);
        }

        // port shape and its text over the drawn metal, inner net names as text alone
        for label in &cell.labels {
            strukt.elems.push(boundary(label.metal.pin, &label.rect)?);
            strukt.elems.push(text(label)?);
        }
        for name in &cell.names {
            strukt.elems.push(text(name)?);
        }

        for instance in &cell.instances {
            for origin in instance.origins() {
                strukt.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                    name: instance.cell.clone(),
                    xy: point(origin)?,
                    ..Default::default()
                }));
            }
        }
        library.structs.push(strukt);
    }
    Ok(library)
}

pub fn write(cells: &Library, top: &str) -> Result<Vec<u8>> {
    let library = library(cells, top)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| CellError(format!("GDS of {top}: {error:?}")))?;
    Ok(bytes)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tests::two_level;

    #[test]
    fn round_trip_through_gds21() {
        let bytes = write(&two_level(), "top").unwrap();
        let read = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(read.units, GdsUnits::new(1e-3, 1e-9));
        let names: Vec<&str> = read.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["unit", "top"]);

        let top = &read.structs[1];
        let refs: Vec<&GdsStructRef> = top
            .elems
            .iter()
            .filter_map(|elem| match elem {
                GdsElement::GdsStructRef(sref) => Some(sref),
                _ => None,
            })
            .collect();
        let xs: Vec<i32> = refs.iter().map(|sref| sref.xy.x).collect();
        assert_eq!(xs, [1000, 3000, 5000]);

        let texts: Vec<&str> = top
            .elems
            .iter()
            .filter_map(|elem| match elem {
                GdsElement::GdsTextElem(text) => Some(text.string.as_str()),
                _ => None,
            })
            .collect();
        assert_eq!(texts, ["A", "VSS"]);
    }

    #[test]
    fn inner_net_name_is_a_text_without_a_pin() {
        let mut library = two_level();
        let mut top = library.get("top").unwrap().clone();
        top.name = "named".into();
        top.name_net("N1", crate::tests::METAL1, crate::tests::rect_um(0.0, 4.0, 2.0, 4.5));
        library.add(top).unwrap();
        let read = GdsLibrary::from_bytes(write(&library, "named").unwrap()).unwrap();
        let named = read.structs.iter().find(|s| s.name == "named").unwrap();
        let text = named.elems.iter().find_map(|elem| match elem {
            GdsElement::GdsTextElem(text) if text.string == "N1" => Some(text),
            _ => None,
        });
        let text = text.expect("a text N1");
        assert_eq!((text.layer, text.texttype, text.xy.x, text.xy.y), (8, 25, 1000, 4250));
        let pins = named.elems.iter().filter(|elem| matches!(elem, GdsElement::GdsBoundary(b) if b.datatype == 2)).count();
        assert_eq!(pins, 2, "one pin shape for each port label, none for N1");
    }

    #[test]
    fn same_bytes_every_build() {
        assert_eq!(write(&two_level(), "top").unwrap(), write(&two_level(), "top").unwrap());
    }
}
