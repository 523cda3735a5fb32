use std::collections::BTreeMap;

use crate::geometry::{Point, Rect, Transform};
use crate::leaf::{Leaf, Shape};
use crate::tech::Layer;

/// Places leaves on a fixed pitch: column and row to the shift of the leaf's origin.
#[derive(Clone, Copy, Debug)]
pub struct Tiler {
    pub pitch_x: i64,
    pub pitch_y: i64,
}

impl Tiler {
    pub fn new(pitch_x: i64, pitch_y: i64) -> Self {
        Tiler { pitch_x, pitch_y }
    }

    pub fn at(&self, column: usize, row: usize) -> Transform {
        Transform::shift(column as i64 * self.pitch_x, row as i64 * self.pitch_y)
    }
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
    pub ground: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PlacedDevice {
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

/// Everything placed in one cell; every writer reads this and nothing else.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub devices: Vec<PlacedDevice>,
    pub capacitors: Vec<Capacitor>,
}

impl Cell {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Cell { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), ..Default::default() }
    }

    /// Place a leaf, binding each of its terminal names to a net of the cell.
    pub fn place(&mut self, leaf: &dyn Leaf, t: Transform, nets: &[(&str, &str)]) {
        let nets: BTreeMap<&str, &str> = nets.iter().copied().collect();
        self.shapes.extend(leaf.shapes().iter().map(|shape| shape.moved(&t)));
        for device in leaf.devices() {
            let count = self.devices.iter().filter(|d| d.name.starts_with(device.prefix)).count();
            let bound = device
                .terminals
                .iter()
                .map(|terminal| match nets.get(terminal) {
                    Some(net) => net.to_string(),
                    None => panic!("{}: terminal {terminal} of {} is not bound", self.name, device.model),
                })
                .collect();
            self.devices.push(PlacedDevice {
                name: format!("{}{count}", device.prefix),
                model: device.model.to_string(),
                nets: bound,
                params: device.params.iter().map(|(k, v)| (k.to_string(), v.clone())).collect(),
            });
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape::new(layer, rect));
    }

    /// A port on metal: its shape, its label at the first rectangle's centre and its LEF pin.
    pub fn pin(&mut self, name: &str, layer: Layer, rects: &[Rect], ground: bool) {
        for rect in rects {
            self.add(layer, *rect);
            self.pins.push(Pin { name: name.to_string(), layer, rect: *rect, ground });
        }
        self.labels.push(Label { layer, at: rects[0].centre(), text: name.to_string() });
    }

    pub fn bbox(&self) -> Rect {
        let mut shapes = self.shapes.iter().map(|s| s.rect);
        let first = shapes.next().expect("a cell with no shape");
        shapes.fold(first, |a, b| a.union(&b))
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
    }

    pub fn area_um2(&self) -> f64 {
        let b = self.bbox();
        b.width() as f64 * b.height() as f64 / 1e6
    }
}
