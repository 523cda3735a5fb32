use std::collections::BTreeMap;
use std::rc::Rc;

use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::Leaf;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub at: Point,
    pub text: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub usage: Use,
}

/// kit device, written as Xname
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
    pub params: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub units: usize,
    pub femtofarads: f64,
}

/// placed cell, nets in port order
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub transform: Transform,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub capacitors: Vec<Capacitor>,
}

/// every port once, nothing else
fn bind(what: &str, ports: &[String], nets: &[(&str, &str)]) -> Result<BTreeMap<String, String>, String> {
    let mut bound = BTreeMap::new();
    for (port, net) in nets {
        if !ports.iter().any(|p| p == port) {
            return Err(format!("{what} has no port {port}"));
        }
        if bound.insert(port.to_string(), net.to_string()).is_some() {
            return Err(format!("{what}: the port {port} is bound twice"));
        }
    }
    match ports.iter().find(|port| !bound.contains_key(*port)) {
        Some(port) => Err(format!("{what}: the port {port} is not bound")),
        None => Ok(bound),
    }
}

impl Cell {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Cell { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), ..Default::default() }
    }

    fn claim(&self, name: &str) -> Result<(), String> {
        let taken = self.devices.iter().map(|d| &d.name).chain(self.instances.iter().map(|i| &i.name)).any(|n| n == name);
        if taken {
            return Err(format!("{}: two devices or instances are named {name}", self.name));
        }
        Ok(())
    }

    /// inner nets become name_net, devices name_device
    pub fn place(&mut self, leaf: &dyn Leaf, name: &str, t: Transform, nets: &[(&str, &str)]) -> Result<(), String> {
        let ports: Vec<String> = leaf.ports().into_iter().map(String::from).collect();
        let bound = bind(&format!("{}: the leaf {name}", self.name), &ports, nets)?;
        let net = |terminal: &String| bound.get(terminal).cloned().unwrap_or_else(|| format!("{name}_{terminal}"));
        let devices: Vec<Device> = leaf
            .devices()
            .iter()
            .map(|device| Device {
                name: if device.name.is_empty() { name.to_string() } else { format!("{name}_{}", device.name) },
                model: device.model.to_string(),
                nets: device.terminals.iter().map(net).collect(),
                params: device.params.iter().map(|(k, v)| (k.to_string(), v.clone())).collect(),
            })
            .collect();
        for device in &devices {
            self.claim(&device.name)?;
        }
        self.devices.extend(devices);
        self.shapes.extend(leaf.shapes().iter().map(|shape| shape.moved(&t)));
        Ok(())
    }

    pub fn instance(&mut self, cell: &Rc<Cell>, name: &str, t: Transform, nets: &[(&str, &str)]) -> Result<(), String> {
        let bound = bind(&format!("{}: the instance {name} of {}", self.name, cell.name), &cell.ports, nets)?;
        self.claim(name)?;
        self.instances.push(Instance {
            name: name.to_string(),
            cell: Rc::clone(cell),
            transform: t,
            nets: cell.ports.iter().map(|port| bound[port].clone()).collect(),
        });
        Ok(())
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape::new(layer, rect));
    }

    /// shapes, pins and one label
    pub fn pin(&mut self, name: &str, layer: Layer, rects: &[Rect], usage: Use) {
        for rect in rects {
            self.add(layer, *rect);
            self.pins.push(Pin { name: name.to_string(), layer, rect: *rect, usage });
        }
        self.labels.push(Label { layer, at: rects[0].centre(), text: name.to_string() });
    }

    /// every rect of a pin
    pub fn pin_rects(&self, name: &str) -> Vec<Rect> {
        self.pins.iter().filter(|p| p.name == name).map(|p| p.rect).collect()
    }

    /// the first rect of a pin
    pub fn pin_rect(&self, name: &str) -> Result<Rect, String> {
        self.pin_rects(name).first().copied().ok_or_else(|| format!("{} has no pin {name}", self.name))
    }

    pub fn bbox(&self) -> Rect {
        let own = self.shapes.iter().map(|s| s.rect);
        let placed = self.instances.iter().map(|i| i.transform.rect(&i.cell.bbox()));
        own.chain(placed).reduce(|a, b| a.union(&b)).expect("a cell with no shape")
    }

    pub fn to_origin(&mut self) {
        let b = self.bbox();
        let t = Transform::shift(-b.x0, -b.y0);
        for shape in &mut self.shapes {
            shape.rect = t.rect(&shape.rect);
        }
        for pin in &mut self.pins {
            pin.rect = t.rect(&pin.rect);
        }
        for label in &mut self.labels {
            label.at = t.point(label.at);
        }
        for instance in &mut self.instances {
            instance.transform = t.then(&instance.transform);
        }
    }

    pub fn area_um2(&self) -> f64 {
        let b = self.bbox();
        b.width() as f64 * b.height() as f64 / 1e6
    }

    /// flat copy, inner names prefixed
    pub fn flattened(&self) -> Cell {
        let mut flat = Cell { instances: Vec::new(), ..self.clone() };
        for instance in &self.instances {
            let inner = instance.cell.flattened();
            let outer: BTreeMap<&String, &String> = inner.ports.iter().zip(&instance.nets).collect();
            let net = |n: &String| outer.get(n).map(|o| o.to_string()).unwrap_or_else(|| format!("{}_{n}", instance.name));
            flat.shapes.extend(inner.shapes.iter().map(|s| s.moved(&instance.transform)));
            flat.devices.extend(inner.devices.iter().map(|d| Device {
                name: format!("{}_{}", instance.name, d.name),
                nets: d.nets.iter().map(net).collect(),
                ..d.clone()
            }));
        }
        flat
    }

    /// cells below, each before its users
    pub fn below(&self) -> Result<Vec<Rc<Cell>>, String> {
        let mut found: Vec<Rc<Cell>> = Vec::new();
        for instance in &self.instances {
            for cell in instance.cell.below()?.into_iter().chain([Rc::clone(&instance.cell)]) {
                match found.iter().find(|c| c.name == cell.name) {
                    Some(known) if !Rc::ptr_eq(known, &cell) => {
                        return Err(format!("{}: two different cells are named {}", self.name, cell.name));
                    }
                    Some(_) => {}
                    None => found.push(cell),
                }
            }
        }
        Ok(found)
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::leaf::mim::MimUnit;
    use crate::leaf::{self, Leaf};

    /// two devices in series
    pub struct Pair;

    impl Leaf for Pair {
        fn ports(&self) -> Vec<&'static str> {
            vec!["a", "b"]
        }

        fn shapes(&self) -> Vec<Shape> {
            vec![Shape::new(Layer::Met1, Rect::new(0, 0, 1000, 500)), Shape::new(Layer::Met2, Rect::new(0, 0, 500, 2000))]
        }

        fn devices(&self) -> Vec<leaf::Device> {
            let device = |name: &str, terminals: [&str; 2]| leaf::Device {
                name: name.to_string(),
                model: "sky130_fd_pr__res_high_po_0p35",
                terminals: terminals.iter().map(|t| t.to_string()).collect(),
                params: vec![("l", "2".to_string())],
            };
            vec![device("upper", ["a", "mid"]), device("lower", ["mid", "b"])]
        }
    }

    pub fn pair_cell() -> Cell {
        let mut cell = Cell::new("pair", &["a", "b"]);
        cell.place(&Pair, "r", Transform::shift(0, 0), &[("a", "a"), ("b", "b")]).unwrap();
        cell.pin("a", Layer::Met1, &[Rect::new(0, 0, 1000, 500)], Use::Signal);
        cell.pin("b", Layer::Met2, &[Rect::new(0, 1500, 500, 2000)], Use::Ground);
        cell
    }

    #[test]
    fn inner_nets_and_devices_take_the_placed_name() {
        let cell = pair_cell();
        let names: Vec<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["r_upper", "r_lower"]);
        assert_eq!(cell.devices[0].nets, ["a", "r_mid"]);
        assert_eq!(cell.devices[1].nets, ["r_mid", "b"]);
    }

    #[test]
    fn every_port_is_bound_once_and_nothing_else() {
        let mut cell = Cell::new("top", &["a"]);
        let unit = MimUnit::new(2000);
        let t = Transform::shift(0, 0);
        assert!(cell.place(&unit, "c", t, &[("top", "a")]).unwrap_err().contains("the port bottom is not bound"));
        assert!(cell.place(&unit, "c", t, &[("top", "a"), ("bottom", "b"), ("plate", "c")]).unwrap_err().contains("has no port plate"));
        assert!(cell.place(&unit, "c", t, &[("top", "a"), ("top", "b")]).unwrap_err().contains("bound twice"));
        assert!(cell.devices.is_empty() && cell.shapes.is_empty());
    }

    #[test]
    fn a_name_is_taken_once() {
        let mut cell = Cell::new("top", &["a", "b"]);
        let unit = MimUnit::new(2000);
        let nets = [("top", "a"), ("bottom", "b")];
        cell.place(&unit, "c", Transform::shift(0, 0), &nets).unwrap();
        assert!(cell.place(&unit, "c", Transform::shift(5000, 0), &nets).unwrap_err().contains("named c"));
        let pair = Rc::new(pair_cell());
        assert!(cell.instance(&pair, "c", Transform::shift(0, 0), &[("a", "a"), ("b", "b")]).is_err());
        cell.place(&unit, "r_lower", Transform::shift(0, 5000), &nets).unwrap();
        let shapes = cell.shapes.len();
        assert!(cell.place(&Pair, "r", Transform::shift(0, 0), &[("a", "a"), ("b", "b")]).unwrap_err().contains("named r_lower"));
        assert_eq!((cell.devices.len(), cell.shapes.len()), (2, shapes), "a refused leaf leaves nothing behind");
    }

    #[test]
    fn flattened_instance_keeps_its_nets_and_moves_its_shapes() {
        let pair = Rc::new(pair_cell());
        let mut top = Cell::new("top", &["x", "y"]);
        let t = Transform { dx: 10_000, dy: 0, flip_x: true, flip_y: false };
        top.instance(&pair, "p", t, &[("a", "x"), ("b", "y")]).unwrap();
        let flat = top.flattened();
        let names: Vec<&str> = flat.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["p_r_upper", "p_r_lower"]);
        assert_eq!(flat.devices[0].nets, ["x", "p_r_mid"]);
        assert_eq!(flat.devices[1].nets, ["p_r_mid", "y"]);
        assert!(flat.shapes.contains(&Shape::new(Layer::Met1, Rect::new(9000, 0, 10_000, 500))));
        assert_eq!(top.bbox(), Rect::new(9000, 0, 10_000, 2000));
    }

    #[test]
    fn two_cells_of_one_name_are_refused() {
        let mut top = Cell::new("top", &["x", "y"]);
        let nets = [("a", "x"), ("b", "y")];
        top.instance(&Rc::new(pair_cell()), "p", Transform::shift(0, 0), &nets).unwrap();
        top.instance(&Rc::new(pair_cell()), "q", Transform::shift(5000, 0), &nets).unwrap();
        assert!(top.below().unwrap_err().contains("two different cells are named pair"));
    }
}
