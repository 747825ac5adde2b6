// ============================================================================
// route.rs: Metal3 and Metal4 wiring between placed cells
// ============================================================================

use std::collections::BTreeMap;

use refcells_cell::{Cell, Layer, Point, Rect, Shape};
use refcells_units::{Nm, GRID};

use crate::layers::*;
use crate::mos::{snap_down, via_at};
use crate::rules::*;
use crate::{fail, Result};

/// Nets are joined above the cells they connect: a horizontal Metal3 trunk
/// in a channel between rows, and from it a vertical Metal4 drop to each pin,
/// where a via stack lands on the pin's Metal2, or on its Metal1 through a
/// Metal2 pad. Every shape keeps its space from the cells' own Via1 and
/// Metal2 and from the other nets' wiring.
#[derive(Debug, Clone, Default)]
pub struct Router {
    fixed: Vec<Shape>,
    pins: Vec<Pin>,
    tracks: Vec<Nm>,
    wires: Vec<Wire>,
    routed: Vec<String>,
    edge: Nm,
}

/// Where a net can be reached: the Metal1 and Metal2 of the piece that
/// carries a port of a placed cell.
#[derive(Debug, Clone)]
struct Pin {
    net: String,
    name: String,
    centre: Point,
    landings: Vec<(Layer, Rect)>,
}

#[derive(Debug, Clone, PartialEq)]
struct Wire {
    layer: Layer,
    rect: Rect,
    net: String,
}

/// A routed net: its trunk, the centre of its via stack up to Metal5 at the
/// left edge when it is a port, and its wiring length in Metal3 and Metal4.
#[derive(Debug, Clone, PartialEq)]
pub struct Routed {
    pub net: String,
    pub trunk: Rect,
    pub port: Option<Point>,
    pub length: Nm,
}

const STEP: Nm = Nm(100);
const CANDIDATES: usize = 800;
const COLUMN: Nm = Nm(1000);
// over M3.d of 0.144 um2 at the trunk's width
const TRUNK_MIN: Nm = Nm(500);

fn gap(a: &Rect, b: &Rect) -> Nm {
    (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
}

fn square(at: Point, side: Nm) -> Rect {
    let half = side.half();
    Rect::new(at.x - half, at.y - half, at.x + half, at.y + half)
}

fn root(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

/// Space that `layer` keeps from shapes of other nets.
fn space(layer: Layer) -> Nm {
    if layer == METAL3.drawing || layer == METAL4.drawing {
        ROUTE_SPACE
    } else if layer == METAL2.drawing {
        M2_SPACE
    } else {
        VIA1_SPACE
    }
}

impl Router {
    /// A router whose trunks lie on tracks in the channels `(y0, y1)`, and
    /// whose port stubs start at `edge`.
    pub fn new(channels: &[(Nm, Nm)], edge: Nm) -> Router {
        let pitch = ROUTE_WIDTH + ROUTE_SPACE;
        let margin = ROUTE_SPACE + ROUTE_WIDTH.half();
        let mut tracks = Vec::new();
        for &(y0, y1) in channels {
            let mut y = snap_down(y0 + margin);
            while y + margin <= y1 {
                tracks.push(y);
                y = y + pitch;
            }
        }
        Router { tracks, edge, ..Router::default() }
    }

    /// Adds the shapes of `cell` placed at `origin`, and a pin for each of
    /// its ports on the net that `connections` gives in port order.
    pub fn add_instance(&mut self, name: &str, cell: &Cell, origin: Point, connections: &[String]) -> Result<()> {
        if !cell.instances.is_empty() {
            return fail(format!("{name}: the router reads cells without instances, and {} has some", cell.name));
        }
        if connections.len() != cell.ports.len() {
            return fail(format!("{name}: {} nets for the {} ports of {}", connections.len(), cell.ports.len(), cell.name));
        }
        let layers = [METAL1.drawing, VIA1, METAL2.drawing, VIA2, METAL3.drawing, VIA3, METAL4.drawing];
        let shapes: Vec<Shape> = cell
            .shapes
            .iter()
            .filter(|s| layers.contains(&s.layer))
            .map(|s| Shape { layer: s.layer, rect: s.rect.translated(origin) })
            .collect();

        // pieces of Metal1, Via1 and Metal2 joined where they touch
        let joined = |a: Layer, b: Layer| {
            let low = [METAL1.drawing, VIA1, METAL2.drawing];
            low.contains(&a) && low.contains(&b) && (a == b || a == VIA1 || b == VIA1) && !(a == VIA1 && b == VIA1)
        };
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        for a in 0..shapes.len() {
            for b in a + 1..shapes.len() {
                if joined(shapes[a].layer, shapes[b].layer) && gap(&shapes[a].rect, &shapes[b].rect) <= Nm::ZERO {
                    let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                    parent[ra] = rb;
                }
            }
        }

        for (port, net) in cell.ports.iter().zip(connections) {
            let mut landings = Vec::new();
            let mut centre = None;
            for label in cell.labels.iter().filter(|l| l.net == port.name) {
                let rect = label.rect.translated(origin);
                let Some(found) = shapes.iter().position(|s| s.layer == label.metal.drawing && s.rect.contains(&rect)) else {
                    return fail(format!("{name}: port {} is labelled on no drawn metal", port.name));
                };
                let piece = root(&mut parent, found);
                for (index, shape) in shapes.iter().enumerate() {
                    let landing = shape.layer == METAL1.drawing || shape.layer == METAL2.drawing;
                    if landing && root(&mut parent, index) == piece {
                        landings.push((shape.layer, shape.rect));
                    }
                }
                centre.get_or_insert(rect.center());
            }
            let Some(centre) = centre else {
                return fail(format!("{name}: port {} has no label", port.name));
            };
            self.pins.push(Pin { net: net.clone(), name: format!("{name}.{}", port.name), centre, landings });
        }
        self.fixed.extend(shapes);
        Ok(())
    }

    /// Whether `shape` keeps its space from the cells, from the
    /// other nets and from the pieces of its own net that it does not overlap.
    fn clear(&self, shape: &Wire, trial: &[Wire]) -> bool {
        let needed = space(shape.layer);
        let fixed_ok = self
            .fixed
            .iter()
            .filter(|f| f.layer == shape.layer && shape.layer != METAL1.drawing)
            .all(|f| gap(&f.rect, &shape.rect) >= needed);
        // a via of the net either stands apart or is the same cut
        let via = ![METAL2.drawing, METAL3.drawing, METAL4.drawing, METAL5.drawing].contains(&shape.layer);
        let wires_ok = self.wires.iter().chain(trial).filter(|w| w.layer == shape.layer).all(|w| {
            let apart = gap(&w.rect, &shape.rect);
            let merged = if via { w.rect == shape.rect } else { apart <= Nm::ZERO };
            apart >= needed || (w.net == shape.net && merged)
        });
        fixed_ok && wires_ok
    }

    /// The via stack from a landing at `at` up to Metal4 and the drop to the
    /// track at `track`.
    fn stack(net: &str, layer: Layer, at: Point, track: Nm) -> Vec<Wire> {
        let wire = |layer: Layer, rect: Rect| Wire { layer, rect, net: net.to_string() };
        let mut wires = Vec::new();
        if layer == METAL1.drawing {
            wires.push(wire(VIA1, via_at(at.x, at.y)));
            wires.push(wire(METAL2.drawing, square(at, ROUTE_PAD)));
        }
        let reach = VIA_SIZE.half() + VIA_ENCLOSURE;
        wires.push(wire(VIA2, square(at, VIA_SIZE)));
        wires.push(wire(METAL3.drawing, square(at, ROUTE_PAD)));
        wires.push(wire(VIA3, square(at, VIA_SIZE)));
        wires.push(wire(METAL4.drawing, square(at, ROUTE_PAD)));
        let (low, high) = (at.y.min(track) - reach, at.y.max(track) + reach);
        wires.push(wire(METAL4.drawing, Rect::new(at.x - ROUTE_WIDTH.half(), low, at.x + ROUTE_WIDTH.half(), high)));
        wires.push(wire(VIA3, square(Point::new(at.x, track), VIA_SIZE)));
        wires
    }

    /// Via3, a Metal4 pad and Via4 at `at`, from a trunk up to Metal5.
    fn lift_stack(net: &str, at: Point) -> Vec<Wire> {
        let wire = |layer: Layer, rect: Rect| Wire { layer, rect, net: net.to_string() };
        vec![
            wire(VIA3, square(at, VIA_SIZE)),
            wire(METAL4.drawing, square(at, ROUTE_PAD)),
            wire(VIA4, square(at, VIA_SIZE)),
        ]
    }

    /// Adds a via stack from the trunk of `routed` at `x` up to Metal5,
    /// where it keeps its space from the other nets' wiring. Returns whether
    /// it was added.
    pub fn lift(&mut self, routed: &Routed, x: Nm) -> bool {
        let reach = VIA_SIZE.half() + VIA_ENCLOSURE;
        if x - reach < routed.trunk.x0 || x + reach > routed.trunk.x1 {
            return false;
        }
        let stack = Self::lift_stack(&routed.net, Point::new(x, routed.trunk.center().y));
        if !stack.iter().all(|wire| self.clear(wire, &[])) {
            return false;
        }
        self.wires.extend(stack);
        true
    }

    /// Via positions on the pin's landings, nearest to `target` first, with a
    /// Metal1 landing counted 2 um farther for its extra via and pad.
    fn candidates(pin: &Pin, target: Point) -> Vec<(Layer, Point)> {
        // the via's ends take the endcap enclosure, its sides the plain one
        let inset = VIA_SIZE.half() + VIA_ENCLOSURE;
        let mut points = Vec::new();
        for &(layer, rect) in &pin.landings {
            if rect.width().min(rect.height()) < VIA_SIZE + VIA_SIDE_ENCLOSURE * 2 {
                continue;
            }
            let (x0, y0, x1, y1) = (rect.x0 + inset, rect.y0 + inset, rect.x1 - inset, rect.y1 - inset);
            let along = |from: Nm, to: Nm| {
                let first = Nm(from.0 + (GRID.0 - from.0.rem_euclid(GRID.0)) % GRID.0);
                let count = if to < first { 0 } else { (to - first).0 / STEP.0 + 1 };
                (0..count).map(move |k| first + STEP * k)
            };
            let (middle_x, middle_y) = (snap_down(rect.center().x), snap_down(rect.center().y));
            if x1 - x0 >= y1 - y0 {
                points.extend(along(x0, x1).map(|x| (layer, Point::new(x, middle_y))));
            } else {
                points.extend(along(y0, y1).map(|y| (layer, Point::new(middle_x, y))));
            }
        }
        let cost = |(layer, at): &(Layer, Point)| {
            let penalty = if *layer == METAL1.drawing { 2000 } else { 0 };
            (at.x - target.x).0.abs() + (at.y - target.y).0.abs() / 4 + penalty
        };
        points.sort_by_key(|point| (cost(point), point.1));
        points.dedup();
        points.truncate(CANDIDATES);
        points
    }

    /// Metal4 kept clear for the pins of nets not routed yet that can be
    /// reached in one column only, so that no drop passes over them.
    fn reserved(&self, net: &str) -> Vec<Rect> {
        let mut reserved = Vec::new();
        for pin in self.pins.iter().filter(|p| p.net != net && !self.routed.contains(&p.net)) {
            let points: Vec<Point> = Self::candidates(pin, pin.centre).into_iter().map(|(_, at)| at).collect();
            let Some(first) = points.first() else { continue };
            let span = points.iter().fold(Rect::new(first.x, first.y, first.x, first.y), |span, at| {
                span.union(&Rect::new(at.x, at.y, at.x, at.y))
            });
            if span.width() <= COLUMN {
                reserved.push(span.grown(ROUTE_PAD.half() + ROUTE_SPACE));
            }
        }
        reserved
    }

    /// Routes `net` over every pin on it, with its trunk run to the left
    /// edge and lifted to Metal5 there when `port` is set. A net with a
    /// single pin and no port is left alone.
    pub fn route(&mut self, net: &str, port: bool) -> Result<Option<Routed>> {
        let pins: Vec<Pin> = self.pins.iter().filter(|p| p.net == net).cloned().collect();
        if pins.len() + usize::from(port) < 2 {
            return Ok(None);
        }
        let count = pins.len() as i64;
        let mean = |value: fn(&Pin) -> i64| Nm(pins.iter().map(value).sum::<i64>() / count);
        let target_x = mean(|p| p.centre.x.0);

        let mut tracks = self.tracks.clone();
        let cost = |track: &Nm| pins.iter().map(|p| (p.centre.y - *track).0.abs()).sum::<i64>();
        tracks.sort_by_key(|track| (cost(track), *track));

        let reserved = self.reserved(net);
        let free = |wire: &Wire| wire.layer != METAL4.drawing || reserved.iter().all(|r| gap(r, &wire.rect) > Nm::ZERO);
        let reach = VIA_SIZE.half() + VIA_ENCLOSURE + GRID;
        'tracks: for track in tracks {
            let mut trial: Vec<Wire> = Vec::new();
            let mut xs = Vec::new();
            for pin in &pins {
                let target = Point::new(target_x, track);
                let found = Self::candidates(pin, target).into_iter().find_map(|(layer, at)| {
                    let stack = Self::stack(net, layer, at, track);
                    stack.iter().all(|wire| free(wire) && self.clear(wire, &trial)).then_some((stack, at.x))
                });
                let Some((stack, x)) = found else { continue 'tracks };
                trial.extend(stack);
                xs.push(x);
            }

            let left = if port { self.edge } else { *xs.iter().min().expect("a pin") - reach };
            let right = (*xs.iter().max().expect("a pin") + reach).max(left + TRUNK_MIN);
            let half = ROUTE_WIDTH.half();
            let trunk = Wire { layer: METAL3.drawing, rect: Rect::new(left, track - half, right, track + half), net: net.to_string() };
            let mut extra = vec![trunk.clone()];
            let mut stub = None;
            if port {
                let at = Point::new(self.edge + PORT_WIDTH.half(), track);
                extra.extend(Self::lift_stack(net, at));
                stub = Some(at);
            }
            if !extra.iter().all(|wire| self.clear(wire, &trial)) {
                continue;
            }
            trial.extend(extra);

            let drops: Nm = trial.iter().filter(|w| w.layer == METAL4.drawing && w.rect.height() > ROUTE_PAD).fold(Nm::ZERO, |sum, w| sum + w.rect.height());
            let length = drops + trunk.rect.width();
            self.wires.extend(trial);
            self.routed.push(net.to_string());
            return Ok(Some(Routed { net: net.to_string(), trunk: trunk.rect, port: stub, length }));
        }
        let names: Vec<&str> = pins.iter().map(|p| p.name.as_str()).collect();
        fail(format!("net {net}: no track joins {} without crossing other wiring", names.join(", ")))
    }

    /// Pins of every net, by net, for a check that each was routed.
    pub fn nets(&self) -> BTreeMap<String, usize> {
        let mut nets = BTreeMap::new();
        for pin in &self.pins {
            *nets.entry(pin.net.clone()).or_insert(0) += 1;
        }
        nets
    }

    /// Draws the wiring into `cell`.
    pub fn draw(&self, cell: &mut Cell) {
        let mut drawn: Vec<(Layer, Rect)> = Vec::new();
        for wire in &self.wires {
            if !drawn.contains(&(wire.layer, wire.rect)) {
                drawn.push((wire.layer, wire.rect));
                cell.rect(wire.layer, wire.rect);
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use refcells_cell::PortUse;

    fn um(value: f64) -> Nm {
        Nm::from_um(value).unwrap()
    }

    fn rect(x0: f64, y0: f64, x1: f64, y1: f64) -> Rect {
        Rect::new(um(x0), um(y0), um(x1), um(y1))
    }

    /// A cell with a Metal1 strip for A at the bottom and a Metal2 strip for
    /// B above it, 10 um long.
    fn block() -> Cell {
        let mut cell = Cell::new("block");
        cell.port("A", PortUse::Signal);
        cell.port("B", PortUse::Signal);
        cell.label("A", METAL1, rect(0.0, 0.0, 10.0, 0.3));
        cell.label("B", METAL2, rect(0.0, 1.0, 10.0, 1.3));
        cell
    }

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    fn router() -> Router {
        let mut router = Router::new(&[(um(2.0), um(5.0))], Nm::ZERO);
        router.add_instance("X1", &block(), Point::default(), &nets(&["A", "B"])).unwrap();
        router.add_instance("X2", &block(), Point::new(um(20.0), Nm::ZERO), &nets(&["A", "B"])).unwrap();
        router
    }

    fn wires(router: &Router, layer: Layer) -> Vec<Rect> {
        router.wires.iter().filter(|w| w.layer == layer).map(|w| w.rect).collect()
    }

    #[test]
    fn channel_holds_tracks_on_a_pitch_of_0_6_um() {
        let router = router();
        assert_eq!(router.tracks, [um(2.45), um(3.05), um(3.65), um(4.25)]);
    }

    #[test]
    fn metal1_pin_gets_a_pad_and_metal2_pin_none() {
        let mut router = router();
        router.route("A", false).unwrap().unwrap();
        assert_eq!(wires(&router, VIA1).len(), 2);
        assert_eq!(wires(&router, METAL2.drawing).len(), 2);
        router.route("B", false).unwrap().unwrap();
        assert_eq!(wires(&router, VIA1).len(), 2);
        assert_eq!(wires(&router, VIA2).len(), 4);
    }

    #[test]
    fn two_nets_take_two_tracks_and_keep_their_drops_apart() {
        let mut router = router();
        let a = router.route("A", false).unwrap().unwrap();
        let b = router.route("B", false).unwrap().unwrap();
        assert_ne!(a.trunk.center().y, b.trunk.center().y);
        let drops: Vec<(Rect, &str)> = router
            .wires
            .iter()
            .filter(|w| w.layer == METAL4.drawing)
            .map(|w| (w.rect, w.net.as_str()))
            .collect();
        for (first, net) in &drops {
            for (second, other) in &drops {
                if net != other {
                    assert!(gap(first, second) >= ROUTE_SPACE, "{first:?} {second:?}");
                }
            }
        }
        // the Metal1 pad of A keeps its space from B's Metal2 strip
        for pad in wires(&router, METAL2.drawing) {
            assert!(gap(&pad, &rect(0.0, 1.0, 10.0, 1.3)) >= M2_SPACE);
        }
    }

    #[test]
    fn trunk_spans_the_drops_and_length_counts_both_metals() {
        let mut router = router();
        let routed = router.route("B", false).unwrap().unwrap();
        let reach = VIA_SIZE.half() + VIA_ENCLOSURE + GRID;
        let vias: Vec<Rect> = wires(&router, VIA3).into_iter().filter(|v| v.center().y == routed.trunk.center().y).collect();
        assert_eq!(vias.len(), 2);
        assert_eq!(routed.trunk.x0, vias[0].center().x.min(vias[1].center().x) - reach);
        let drop = routed.trunk.center().y - um(1.15);
        let expected = routed.trunk.width() + (drop + (reach - GRID) * 2) * 2;
        assert_eq!(routed.length, expected);
    }

    #[test]
    fn port_is_lifted_to_metal5_at_the_edge() {
        let mut router = router();
        let routed = router.route("A", true).unwrap().unwrap();
        let port = routed.port.unwrap();
        assert_eq!((port.x, port.y, routed.trunk.x0), (um(0.45), routed.trunk.center().y, Nm::ZERO));
        assert_eq!(wires(&router, VIA4), [square(port, VIA_SIZE)]);
        assert!(wires(&router, VIA3).contains(&square(port, VIA_SIZE)));
        assert!(wires(&router, METAL2.drawing).iter().all(|pad| pad.x0 > um(1.0)));
    }

    #[test]
    fn lift_keeps_to_its_trunk_and_clear_of_other_drops() {
        let mut router = router();
        let a = router.route("A", false).unwrap().unwrap();
        let y = a.trunk.center().y;
        let drop = Rect::new(um(14.85), y - um(1.0), um(15.15), y + um(1.0));
        router.wires.push(Wire { layer: METAL4.drawing, rect: drop, net: "B".to_string() });

        // the pad's edge 0.30 um from B's drop passes, 0.25 um fails
        assert!(!router.lift(&a, um(15.6)));
        assert!(router.lift(&a, um(15.65)));
        assert!(!router.lift(&a, um(14.4)));
        assert!(router.lift(&a, um(14.35)));
        assert!(!router.lift(&a, a.trunk.x1));
        assert_eq!(wires(&router, VIA4).len(), 2);
    }

    #[test]
    fn lone_pin_is_left_alone_and_unknown_net_too() {
        let mut router = router();
        router.pins.retain(|p| p.name != "X2.A");
        assert_eq!(router.route("A", false).unwrap(), None);
        assert_eq!(router.route("NOPE", false).unwrap(), None);
        assert!(router.wires.is_empty());
    }

    #[test]
    fn blocked_net_fails_with_its_pins() {
        let mut router = Router::new(&[(um(2.0), um(2.9))], Nm::ZERO);
        router.add_instance("X1", &block(), Point::default(), &nets(&["A", "B"])).unwrap();
        router.add_instance("X2", &block(), Point::new(um(20.0), Nm::ZERO), &nets(&["A", "B"])).unwrap();
        router.route("A", false).unwrap().unwrap();
        let error = router.route("B", false).unwrap_err().to_string();
        assert!(error.contains("net B") && error.contains("X1.B, X2.B"), "{error}");
    }

    #[test]
    fn wrong_connection_count_and_unlabelled_port_fail() {
        let mut router = router();
        let error = router.add_instance("X3", &block(), Point::default(), &nets(&["A"])).unwrap_err().to_string();
        assert!(error.contains("1 nets for the 2 ports"), "{error}");
        let mut bare = block();
        bare.labels.clear();
        let error = router.add_instance("X4", &bare, Point::default(), &nets(&["A", "B"])).unwrap_err().to_string();
        assert!(error.contains("port A has no label"), "{error}");
    }
}
