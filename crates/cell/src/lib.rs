// ============================================================================
// lib.rs: cells, nets, devices, shapes and instances
// ============================================================================

use std::collections::BTreeMap;
use std::fmt;

use refcells_units::{Fingers, Length, Multiplier, Nm, Width};

pub mod cdl;
pub mod gds;
pub mod lef;
pub mod spice;
pub mod sym;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct CellError(pub String);

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for CellError {}

pub type Result<T> = std::result::Result<T, CellError>;

fn fail<T>(message: impl Into<String>) -> Result<T> {
    Err(CellError(message.into()))
}

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, kept with x0 <= x1 and y0 <= y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn center(&self) -> Point {
        Point::new(Nm((self.x0.0 + self.x1.0).div_euclid(2)), Nm((self.y0.0 + self.y1.0).div_euclid(2)))
    }

    pub fn translated(&self, by: Point) -> Rect {
        Rect::new(self.x0 + by.x, self.y0 + by.y, self.x1 + by.x, self.y1 + by.y)
    }

    pub fn grown(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn is_empty(&self) -> bool {
        self.x0 == self.x1 || self.y0 == self.y1
    }
}

/// The bounding box of a set of rectangles.
pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, rect| match acc {
        None => Some(*rect),
        Some(bbox) => Some(bbox.union(rect)),
    })
}

// ----------------------------------------------------------------------------
// Layers
// ----------------------------------------------------------------------------

/// A GDS layer and datatype with the kit's name for it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

/// A routing metal: drawn shapes, port shapes and port text, and its LEF name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Metal {
    pub drawing: Layer,
    pub pin: Layer,
    pub text: Layer,
    pub lef_name: &'static str,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

// ----------------------------------------------------------------------------
// Ports, devices and instances
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Analog,
    Power,
    Ground,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    InOut,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub usage: PortUse,
    pub direction: Direction,
}

/// A port's labelled metal: written as a pin shape with its text at the centre.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub net: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// A kit device with its schematic name.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    /// Drain, gate, source, bulk.
    pub terminals: [String; 4],
    pub finger_width: Width,
    pub length: Length,
    pub fingers: Fingers,
    pub multiplier: Multiplier,
}

impl Device {
    pub fn total_width(&self) -> Nm {
        self.finger_width.nm() * self.fingers.get() as i64
    }
}

/// Copies of one of the project's own cells, placed at `origin + k * pitch`.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Nets in the order of the subcell's ports.
    pub connections: Vec<String>,
    pub multiplier: Multiplier,
    pub origin: Point,
    pub pitch: Point,
}

impl Instance {
    pub fn origins(&self) -> impl Iterator<Item = Point> + '_ {
        (0..self.multiplier.get() as i64).map(move |k| {
            Point::new(self.origin.x + self.pitch.x * k, self.origin.y + self.pitch.y * k)
        })
    }

    /// Names of the copies as netlisted.
    pub fn copy_names(&self) -> Vec<String> {
        copy_names(&self.name, self.multiplier)
    }
}

fn copy_names(name: &str, multiplier: Multiplier) -> Vec<String> {
    match multiplier.get() {
        1 => vec![name.to_string()],
        count => (1..=count).map(|k| format!("{name}_{k}")).collect(),
    }
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Inner nets named by a text over their metal, without a pin shape.
    pub names: Vec<Label>,
    /// Lines that the build prints for the cell, such as a pair's offsets.
    pub notes: Vec<String>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Cell::default() }
    }

    pub fn port(&mut self, name: &str, usage: PortUse) {
        self.directed_port(name, usage, Direction::InOut);
    }

    pub fn directed_port(&mut self, name: &str, usage: PortUse, direction: Direction) {
        self.ports.push(Port { name: name.to_string(), usage, direction });
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        if !rect.is_empty() {
            self.shapes.push(Shape { layer, rect });
        }
    }

    /// Labels a piece of metal as a port of net `net`, drawing it if it is
    /// not drawn already.
    pub fn label(&mut self, net: &str, metal: Metal, rect: Rect) {
        let label = self.drawn_label(net, metal, rect);
        self.labels.push(label);
    }

    /// Names the inner net `net` by a text on a piece of its metal, so that
    /// the extracted netlist keeps the name.
    pub fn name_net(&mut self, net: &str, metal: Metal, rect: Rect) {
        let name = self.drawn_label(net, metal, rect);
        self.names.push(name);
    }

    /// A label of `net` on `rect`, drawn in `metal` if it is not drawn yet.
    fn drawn_label(&mut self, net: &str, metal: Metal, rect: Rect) -> Label {
        if !self.shapes.contains(&Shape { layer: metal.drawing, rect }) {
            self.rect(metal.drawing, rect);
        }
        Label { net: net.to_string(), metal, rect }
    }

    pub fn device(&mut self, device: Device) {
        self.devices.push(device);
    }

    pub fn instance(&mut self, instance: Instance) {
        self.instances.push(instance);
    }

    pub fn translate(&mut self, by: Point) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translated(by);
        }
        for label in self.labels.iter_mut().chain(self.names.iter_mut()) {
            label.rect = label.rect.translated(by);
        }
        for instance in &mut self.instances {
            instance.origin = Point::new(instance.origin.x + by.x, instance.origin.y + by.y);
        }
    }

    /// Checks the cell against itself: named ports, labelled ports, known nets.
    pub fn validate(&self) -> Result<()> {
        if self.name.is_empty() || self.name.contains(char::is_whitespace) {
            return fail(format!("cell name '{}' is empty or holds a space", self.name));
        }
        let mut seen = Vec::new();
        for port in &self.ports {
            if seen.contains(&&port.name) {
                return fail(format!("{}: port {} is listed twice", self.name, port.name));
            }
            seen.push(&port.name);
        }
        let names = self
            .devices
            .iter()
            .flat_map(|device| copy_names(&device.name, device.multiplier))
            .chain(self.instances.iter().flat_map(|instance| instance.copy_names()));
        let mut used = Vec::new();
        for name in names {
            if used.contains(&name) {
                return fail(format!("{}: instance name {name} is used twice", self.name));
            }
            used.push(name);
        }
        for label in &self.labels {
            if !self.ports.iter().any(|port| port.name == label.net) {
                return fail(format!("{}: label {} names no port", self.name, label.net));
            }
        }
        for name in &self.names {
            if self.ports.iter().any(|port| port.name == name.net) {
                return fail(format!("{}: inner net name {} is a port", self.name, name.net));
            }
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

/// Cells by name, so that instances can be resolved.
#[derive(Debug, Clone, Default)]
pub struct Library {
    cells: BTreeMap<String, Cell>,
}

impl Library {
    pub fn new() -> Library {
        Library::default()
    }

    pub fn add(&mut self, cell: Cell) -> Result<()> {
        cell.validate()?;
        if self.cells.contains_key(&cell.name) {
            return fail(format!("cell {} is defined twice", cell.name));
        }
        self.cells.insert(cell.name.clone(), cell);
        Ok(())
    }

    pub fn get(&self, name: &str) -> Result<&Cell> {
        self.cells.get(name).ok_or_else(|| CellError(format!("no cell named {name}")))
    }

    /// The cell and every cell below it, leaves first.
    pub fn hierarchy(&self, top: &str) -> Result<Vec<&Cell>> {
        let mut order = Vec::new();
        self.visit(top, &mut Vec::new(), &mut order)?;
        Ok(order)
    }

    fn visit<'a>(&'a self, name: &str, path: &mut Vec<String>, order: &mut Vec<&'a Cell>) -> Result<()> {
        if path.iter().any(|entry| entry == name) {
            return fail(format!("cell {name} instantiates itself"));
        }
        if order.iter().any(|cell| cell.name == name) {
            return Ok(());
        }
        let cell = self.get(name)?;
        path.push(name.to_string());
        for instance in &cell.instances {
            let sub = self.get(&instance.cell)?;
            if instance.connections.len() != sub.ports.len() {
                return fail(format!(
                    "{}: instance {} gives {} nets to {}, which has {} ports",
                    cell.name,
                    instance.name,
                    instance.connections.len(),
                    sub.name,
                    sub.ports.len()
                ));
            }
            self.visit(&instance.cell, path, order)?;
        }
        path.pop();
        order.push(cell);
        Ok(())
    }

    /// Every shape of the cell with its instances flattened in.
    pub fn flat_shapes(&self, name: &str) -> Result<Vec<Shape>> {
        self.hierarchy(name)?;
        let mut shapes = Vec::new();
        self.flatten_into(name, Point::default(), &mut shapes)?;
        Ok(shapes)
    }

    fn flatten_into(&self, name: &str, offset: Point, shapes: &mut Vec<Shape>) -> Result<()> {
        let cell = self.get(name)?;
        for shape in &cell.shapes {
            shapes.push(Shape { layer: shape.layer, rect: shape.rect.translated(offset) });
        }
        for instance in &cell.instances {
            for origin in instance.origins() {
                let at = Point::new(offset.x + origin.x, offset.y + origin.y);
                self.flatten_into(&instance.cell, at, shapes)?;
            }
        }
        Ok(())
    }

    pub fn bounding_box(&self, name: &str) -> Result<Rect> {
        let shapes = self.flat_shapes(name)?;
        bounding_box(shapes.iter().map(|shape| &shape.rect))
            .ok_or_else(|| CellError(format!("cell {name} has no shapes")))
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use refcells_units::Oxide;

    pub const METAL1: Metal = Metal {
        drawing: Layer { name: "Metal1", number: 8, datatype: 0 },
        pin: Layer { name: "Metal1.pin", number: 8, datatype: 2 },
        text: Layer { name: "Metal1.text", number: 8, datatype: 25 },
        lef_name: "Metal1",
    };

    pub fn um(value: f64) -> Nm {
        Nm::from_um(value).unwrap()
    }

    pub fn rect_um(x0: f64, y0: f64, x1: f64, y1: f64) -> Rect {
        Rect::new(um(x0), um(y0), um(x1), um(y1))
    }

    pub fn nmos(name: &str, finger_um: f64, fingers: u32, multiplier: u32) -> Device {
        Device {
            name: name.to_string(),
            model: "sg13_lv_nmos".to_string(),
            terminals: ["D".into(), "G".into(), "S".into(), "VSS".into()],
            finger_width: Width::from_um(finger_um, Oxide::Thin).unwrap(),
            length: Length::from_um(1.0, Oxide::Thin).unwrap(),
            fingers: Fingers::new(fingers).unwrap(),
            multiplier: Multiplier::new(multiplier).unwrap(),
        }
    }

    /// A unit cell and a top cell holding three copies of it.
    pub fn two_level() -> Library {
        let mut unit = Cell::new("unit");
        for port in ["D", "G", "S", "VSS"] {
            unit.port(port, PortUse::Signal);
        }
        unit.device(nmos("M1", 1.0, 1, 1));
        unit.label("D", METAL1, rect_um(0.0, 0.0, 0.5, 1.0));

        let mut top = Cell::new("top");
        top.port("A", PortUse::Signal);
        top.port("VSS", PortUse::Ground);
        top.instance(Instance {
            name: "XU".into(),
            cell: "unit".into(),
            connections: vec!["A".into(), "A".into(), "VSS".into(), "VSS".into()],
            multiplier: Multiplier::new(3).unwrap(),
            origin: Point::new(um(1.0), um(0.0)),
            pitch: Point::new(um(2.0), um(0.0)),
        });
        top.label("A", METAL1, rect_um(0.0, 2.0, 7.0, 2.5));
        top.label("VSS", METAL1, rect_um(0.0, -1.0, 7.0, -0.5));

        let mut library = Library::new();
        library.add(unit).unwrap();
        library.add(top).unwrap();
        library
    }

    #[test]
    fn hierarchy_puts_leaves_first() {
        let library = two_level();
        let order: Vec<&str> = library.hierarchy("top").unwrap().iter().map(|c| c.name.as_str()).collect();
        assert_eq!(order, ["unit", "top"]);
    }

    #[test]
    fn flat_bounding_box_includes_copies() {
        let library = two_level();
        assert_eq!(library.bounding_box("top").unwrap(), rect_um(0.0, -1.0, 7.0, 2.5));
        assert_eq!(library.flat_shapes("top").unwrap().len(), 5);
    }

    #[test]
    fn wrong_connection_count_fails() {
        let mut library = two_level();
        let mut bad = Cell::new("bad");
        bad.instance(Instance {
            name: "XU".into(),
            cell: "unit".into(),
            connections: vec!["A".into()],
            multiplier: Multiplier::ONE,
            origin: Point::default(),
            pitch: Point::default(),
        });
        library.add(bad).unwrap();
        assert!(library.hierarchy("bad").unwrap_err().0.contains("has 4 ports"));
    }

    #[test]
    fn unknown_cell_and_stray_label_fail() {
        let library = two_level();
        assert!(library.get("nosuch").is_err());
        let mut cell = Cell::new("stray");
        cell.label("X", METAL1, rect_um(0.0, 0.0, 1.0, 1.0));
        assert!(cell.validate().is_err());
    }

    #[test]
    fn inner_net_named_like_a_port_fails() {
        let mut cell = Cell::new("named");
        cell.port("A", PortUse::Signal);
        cell.name_net("A", METAL1, rect_um(0.0, 0.0, 1.0, 1.0));
        assert!(cell.validate().unwrap_err().0.contains("inner net name A"));
    }

    #[test]
    fn duplicate_copy_names_fail() {
        let mut cell = Cell::new("twice");
        cell.device(nmos("M8", 1.0, 1, 2));
        cell.device(nmos("M8_1", 1.0, 1, 1));
        assert!(cell.validate().unwrap_err().0.contains("M8_1"));
    }
}
