pub mod mim;

use crate::geometry::Shape;

/// A device as a leaf lists it. Its terminals name the leaf's ports or its inner nets.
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
