pub mod guard_ring;
pub mod mim;
pub mod mos;
pub mod resistor;

use crate::geometry::{Rect, Shape};
use crate::tech::{Layer, GRID};

/// terminals name ports or inner nets
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: &'static str,
    pub terminals: Vec<String>,
    pub params: Vec<(&'static str, String)>,
}

pub trait Leaf {
    fn ports(&self) -> Vec<&'static str>;
    fn shapes(&self) -> Vec<Shape>;
    fn devices(&self) -> Vec<Device>;
}

pub fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// lower left corner at (x, y)
pub fn square(layer: Layer, x: i64, y: i64, size: i64) -> Shape {
    Shape::new(layer, Rect::new(x, y, x + size, y + size))
}

/// lower edges, centred on the grid
pub fn cuts(from: i64, to: i64, size: i64, space: i64) -> Vec<i64> {
    let count = (to - from + space).div_euclid(size + space).max(0);
    let used = count * (size + space) - space;
    let start = from + (to - from - used) / 2 / GRID * GRID;
    (0..count).map(|k| start + k * (size + space)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_fill_the_span_from_its_middle() {
        assert_eq!(cuts(0, 510, 170, 170), vec![0, 340]);
        assert_eq!(cuts(0, 520, 170, 170), vec![5, 345]);
        assert_eq!(cuts(0, 169, 170, 170), Vec::<i64>::new());
        assert_eq!(cuts(100, 270, 170, 170), vec![100]);
    }
}
