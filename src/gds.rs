use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use crate::geometry::Rect;
use crate::tech::{LABEL, PIN};
use crate::tiler::Cell;

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

/// Every shape the GDS holds: (layer, datatype, rectangle), pin shapes included.
pub fn shapes(cell: &Cell) -> Vec<(i16, i16, Rect)> {
    let mut found: Vec<(i16, i16, Rect)> = cell.shapes.iter().map(|s| (s.layer.gds().0, s.layer.gds().1, s.rect)).collect();
    found.extend(cell.pins.iter().map(|p| (p.layer.gds().0, PIN, p.rect)));
    found
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    let mut top = GdsStruct::new(cell.name.clone());
    for (layer, datatype, rect) in shapes(cell) {
        top.elems.push(boundary(layer, datatype, &rect));
    }
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.gds().0,
            texttype: LABEL,
            xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("plaxel");
    library.structs.push(top);
    library.save(path).map_err(|e| format!("{}: {e:?}", path.display()))
}

/// The placement as text, for the read-back check: one line per shape and label, in nm.
pub fn placed(cell: &Cell) -> String {
    let mut out = String::new();
    for (layer, datatype, r) in shapes(cell) {
        out += &format!("shape {layer} {datatype} {} {} {} {}\n", r.x0, r.y0, r.x1, r.y1);
    }
    for label in &cell.labels {
        out += &format!("label {} {LABEL} {} {} {}\n", label.layer.gds().0, label.at.x, label.at.y, label.text);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array;

    #[test]
    fn written_file_reads_back() {
        let cell = array::compile(1, 5440).unwrap();
        let path = std::env::temp_dir().join(format!("plaxel_{}.gds", std::process::id()));
        write(&cell, &path).unwrap();
        let library = GdsLibrary::load(&path).unwrap();
        std::fs::remove_file(&path).ok();
        let elements = &library.structs[0].elems;
        assert_eq!(elements.len(), shapes(&cell).len() + cell.labels.len());
    }

    #[test]
    fn placement_text_has_a_line_per_shape_and_label() {
        let cell = array::compile(2, 5440).unwrap();
        assert_eq!(placed(&cell).lines().count(), shapes(&cell).len() + cell.labels.len());
    }
}
