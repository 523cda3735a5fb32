use std::collections::BTreeMap;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Use};
use crate::geometry::Rect;
use crate::tech::Layer;

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(microns(r.x0), microns(r.y0)), LefPoint::new(microns(r.x1), microns(r.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

/// one obstruction per metal layer
pub fn abstract_of(cell: &Cell) -> Result<String, String> {
    let b = cell.bbox();
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(b.width()), microns(b.height())));
    for port in &cell.ports {
        let pins: Vec<_> = cell.pins.iter().filter(|p| &p.name == port).collect();
        if pins.is_empty() {
            return Err(format!("{}: the port {port} has no pin", cell.name));
        }
        let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for pin in &pins {
            by_layer.entry(pin.layer).or_default().push(pin.rect);
        }
        let layers = by_layer.iter().map(|(l, rects)| layer(l.lef_name().unwrap(), rects)).collect();
        block.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(match pins[0].usage {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    let mut extent: BTreeMap<Layer, Rect> = BTreeMap::new();
    for shape in cell.flattened().shapes.iter().filter(|s| s.layer.is_metal()) {
        if cell.pins.iter().any(|p| p.layer == shape.layer && p.rect == shape.rect) {
            continue;
        }
        let grown = extent.get(&shape.layer).map_or(shape.rect, |r| r.union(&shape.rect));
        extent.insert(shape.layer, grown);
    }
    block.obs = extent.iter().map(|(l, r)| layer(l.lef_name().unwrap(), &[*r])).collect();
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    let text = library.to_string().map_err(|e| format!("{}: {e:?}", cell.name))?;
    // lef21 0.2 ends the MACRO line with a semicolon, which LEF does not have
    let lines: Vec<String> = text
        .lines()
        .map(|line| line.trim_end())
        .map(|line| if line.starts_with("MACRO ") { line.trim_end_matches(" ;").to_string() } else { line.to_string() })
        .collect();
    Ok(format!("# {}, written by plaxel build from stages.toml\n{}\n", cell.name, lines.join("\n")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array;

    #[test]
    fn abstract_has_every_port_and_the_size() {
        let cell = array::compile(2, 5440).unwrap();
        let text = abstract_of(&cell).unwrap();
        for port in array::PORTS {
            assert!(text.contains(&format!("PIN {port}")), "{port}");
        }
        let b = cell.bbox();
        assert!(text.contains(&format!("SIZE {} BY {}", microns(b.width()), microns(b.height()))), "{text}");
    }
}
