use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};

use crate::cell::Cell;
use crate::geometry::{Point, Rect, Transform};
use crate::tech::{LABEL, PIN};

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

/// GDS reflects about x before it rotates, so a mirror about y is a reflection turned by 180 degrees.
fn strans(t: &Transform) -> Option<GdsStrans> {
    let turned = t.flip_x.then_some(180.0);
    match (t.flip_x != t.flip_y, turned) {
        (false, None) => None,
        (reflected, angle) => Some(GdsStrans { reflected, abs_mag: false, abs_angle: false, mag: None, angle }),
    }
}

/// fixed, for reproducible bytes
fn dates() -> GdsDateTimes {
    let day = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: day, accessed: day }
}

fn structure(cell: &Cell) -> GdsStruct {
    let mut gds = GdsStruct { name: cell.name.clone(), dates: dates(), elems: Vec::new() };
    for shape in &cell.shapes {
        let (layer, datatype) = shape.layer.gds();
        gds.elems.push(boundary(layer, datatype, &shape.rect));
    }
    for pin in &cell.pins {
        gds.elems.push(boundary(pin.layer.gds().0, PIN, &pin.rect));
    }
    for label in &cell.labels {
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.gds().0,
            texttype: LABEL,
            xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        let t = &instance.transform;
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(t.dx as i32, t.dy as i32),
            strans: strans(t),
            ..Default::default()
        }));
    }
    gds
}

pub fn bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut library = GdsLibrary::new("plaxel");
    library.dates = dates();
    for below in cell.below()? {
        library.structs.push(structure(&below));
    }
    library.structs.push(structure(cell));
    let mut stream = Vec::new();
    library.write(&mut stream).map_err(|e| format!("{}: the GDS cannot be encoded ({e})", cell.name))?;
    Ok(stream)
}

/// flattened shapes, pins included
pub fn shapes(cell: &Cell) -> Vec<(i16, i16, Rect)> {
    let mut found: Vec<(i16, i16, Rect)> = cell.shapes.iter().map(|s| (s.layer.gds().0, s.layer.gds().1, s.rect)).collect();
    found.extend(cell.pins.iter().map(|p| (p.layer.gds().0, PIN, p.rect)));
    for instance in &cell.instances {
        found.extend(shapes(&instance.cell).into_iter().map(|(l, d, r)| (l, d, instance.transform.rect(&r))));
    }
    found
}

/// every label of the GDS, flattened
pub fn labels(cell: &Cell) -> Vec<(i16, Point, String)> {
    let mut found: Vec<(i16, Point, String)> = cell.labels.iter().map(|l| (l.layer.gds().0, l.at, l.text.clone())).collect();
    for instance in &cell.instances {
        found.extend(labels(&instance.cell).into_iter().map(|(l, at, text)| (l, instance.transform.point(at), text)));
    }
    found
}

/// text for the read-back check
pub fn placed(cell: &Cell) -> String {
    let mut out = String::new();
    for (layer, datatype, r) in shapes(cell) {
        out += &format!("shape {layer} {datatype} {} {} {} {}\n", r.x0, r.y0, r.x1, r.y1);
    }
    for (layer, at, text) in labels(cell) {
        out += &format!("label {layer} {LABEL} {} {} {text}\n", at.x, at.y);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array;

    #[test]
    fn written_stream_reads_back() {
        let cell = array::compile(1, 5440).unwrap();
        let library = GdsLibrary::from_bytes(bytes(&cell).unwrap()).unwrap();
        let elements = &library.structs[0].elems;
        assert_eq!(elements.len(), shapes(&cell).len() + cell.labels.len());
    }

    #[test]
    fn the_same_placement_gives_the_same_bytes() {
        let cell = array::compile(2, 5440).unwrap();
        assert_eq!(bytes(&cell).unwrap(), bytes(&cell).unwrap());
    }

    #[test]
    fn placement_text_has_a_line_per_shape_and_label() {
        let cell = array::compile(2, 5440).unwrap();
        assert_eq!(placed(&cell).lines().count(), shapes(&cell).len() + cell.labels.len());
    }

    #[test]
    fn mirror_about_either_axis_is_a_reflection() {
        let t = |flip_x, flip_y| Transform { dx: 0, dy: 0, flip_x, flip_y };
        assert!(strans(&t(false, false)).is_none());
        let about_x = strans(&t(false, true)).unwrap();
        assert!(about_x.reflected && about_x.angle.is_none());
        let about_y = strans(&t(true, false)).unwrap();
        assert!(about_y.reflected && about_y.angle == Some(180.0));
        let turned = strans(&t(true, true)).unwrap();
        assert!(!turned.reflected && turned.angle == Some(180.0));
    }
}
