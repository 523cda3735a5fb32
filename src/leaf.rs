use crate::geometry::{Point, Rect, Transform};
use crate::tech::{self, Layer, CAPM_PLATE_ENCLOSURE, CAPM_VIA2_SPACE, CAPM_VIA3_SPACE, VIA2, VIA3};
use crate::tiler::Tiler;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect) -> Self {
        Shape { layer, rect }
    }

    pub fn moved(&self, t: &Transform) -> Shape {
        Shape::new(self.layer, t.rect(&self.rect))
    }
}

/// A device of the kit as a leaf lists it: terminals are the leaf's own names, bound to nets where it is placed.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub prefix: &'static str,
    pub model: &'static str,
    pub terminals: Vec<&'static str>,
    pub params: Vec<(&'static str, String)>,
}

pub trait Leaf {
    fn shapes(&self) -> Vec<Shape>;
    fn devices(&self) -> Vec<Device>;
}

fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn cut(cut: &tech::Cut, centre: Point) -> Shape {
    Shape::new(cut.layer, Rect::square(centre, cut.size))
}

/// cap_mim_m3_1 with its top plate (capm) at (0, 0)..(side, side), a met3 bottom plate that
/// reaches further below the top plate to hold a via2 tab, and a 2 by 2 via3 array at the centre.
#[derive(Clone, Copy, Debug)]
pub struct MimUnit {
    pub side: i64,
}

impl MimUnit {
    /// The tab holds a via2 clear of the top plate (capm.8) inside met3 (met3.4), rounded up to 10 nm.
    pub const TAB: i64 = 410;

    pub fn new(side: i64) -> Self {
        MimUnit { side }
    }

    pub fn plate(&self) -> Rect {
        let edge = CAPM_PLATE_ENCLOSURE;
        Rect::new(-edge, -Self::TAB, self.side + edge, self.side + edge)
    }

    pub fn tab_via(&self, x: i64) -> Shape {
        let y = -(CAPM_VIA2_SPACE + VIA2.size / 2);
        cut(&VIA2, Point::new(x, y))
    }

    pub fn centre(&self) -> Point {
        Point::new(self.side / 2, self.side / 2)
    }

    pub fn capacitance_ff(&self) -> f64 {
        tech::mim_ff(self.side, self.side)
    }
}

impl Leaf for MimUnit {
    fn shapes(&self) -> Vec<Shape> {
        let mut shapes = vec![
            Shape::new(Layer::Capm, Rect::new(0, 0, self.side, self.side)),
            Shape::new(Layer::Met3, self.plate()),
        ];
        let c = self.centre();
        let step = VIA3.size;
        for dx in [-step, step] {
            for dy in [-step, step] {
                shapes.push(cut(&VIA3, Point::new(c.x + dx, c.y + dy)));
            }
        }
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        vec![Device {
            prefix: "XC",
            model: tech::MIM_MODEL,
            terminals: vec!["top", "bottom"],
            params: vec![("w", microns(self.side)), ("l", microns(self.side))],
        }]
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

/// Units on every edge position of a grid of columns by rows, both plates on vss. A vss met4
/// line runs over the centres of the ring and takes each top plate through its via3 array, and
/// a met4 stub reaches a via3 on the bottom plate, which is widened on the side away from the array.
pub struct DummyRing {
    pub unit: MimUnit,
    pub tiler: Tiler,
    pub columns: usize,
    pub rows: usize,
}

impl DummyRing {
    pub const LINE: i64 = 1200;
    const WIDENED: i64 = 450;

    pub fn positions(&self) -> Vec<(usize, usize)> {
        let mut found = Vec::new();
        for row in 0..self.rows {
            for column in 0..self.columns {
                if row == 0 || column == 0 || row + 1 == self.rows || column + 1 == self.columns {
                    found.push((column, row));
                }
            }
        }
        found
    }

    fn side(&self, column: usize, row: usize) -> Side {
        if column == 0 {
            Side::Left
        } else if column + 1 == self.columns {
            Side::Right
        } else if row == 0 {
            Side::Bottom
        } else {
            Side::Top
        }
    }

    pub fn lines(&self) -> Vec<Rect> {
        let half = Self::LINE / 2;
        let first = self.tiler.at(0, 0).point(self.unit.centre());
        let last = self.tiler.at(self.columns - 1, self.rows - 1).point(self.unit.centre());
        vec![
            Rect::new(first.x - half, first.y - half, last.x + half, first.y + half),
            Rect::new(first.x - half, last.y - half, last.x + half, last.y + half),
            Rect::new(first.x - half, first.y - half, first.x + half, last.y + half),
            Rect::new(last.x - half, first.y - half, last.x + half, last.y + half),
        ]
    }

    fn tie(&self, side: Side) -> Vec<Shape> {
        let s = self.unit.side;
        let c = self.unit.centre();
        let plate = self.unit.plate();
        let reach = CAPM_VIA3_SPACE + 10 + VIA3.size / 2;
        let stub = 600;
        let (widened, via, metal) = match side {
            Side::Left => (
                Rect::new(-Self::WIDENED, plate.y0, 0, plate.y1),
                Point::new(-reach, c.y),
                Rect::new(-Self::WIDENED, c.y - stub / 2, c.x, c.y + stub / 2),
            ),
            Side::Right => (
                Rect::new(s, plate.y0, s + Self::WIDENED, plate.y1),
                Point::new(s + reach, c.y),
                Rect::new(c.x, c.y - stub / 2, s + Self::WIDENED, c.y + stub / 2),
            ),
            Side::Bottom => (
                Rect::new(plate.x0, -Self::WIDENED, plate.x1, 0),
                Point::new(c.x, -reach),
                Rect::new(c.x - stub / 2, -Self::WIDENED, c.x + stub / 2, c.y),
            ),
            Side::Top => (
                Rect::new(plate.x0, s, plate.x1, s + Self::WIDENED),
                Point::new(c.x, s + reach),
                Rect::new(c.x - stub / 2, c.y, c.x + stub / 2, s + Self::WIDENED),
            ),
        };
        vec![Shape::new(Layer::Met3, widened), cut(&VIA3, via), Shape::new(Layer::Met4, metal)]
    }
}

impl Leaf for DummyRing {
    fn shapes(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        for (column, row) in self.positions() {
            let t = self.tiler.at(column, row);
            let mut unit = self.unit.shapes();
            unit.extend(self.tie(self.side(column, row)));
            shapes.extend(unit.iter().map(|shape| shape.moved(&t)));
        }
        shapes.extend(self.lines().into_iter().map(|rect| Shape::new(Layer::Met4, rect)));
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        let unit = &self.unit.devices()[0];
        self.positions()
            .iter()
            .map(|_| Device { prefix: "XD", terminals: vec!["vss", "vss"], ..unit.clone() })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::CAPM_VIA3_ENCLOSURE;

    fn ring(columns: usize, rows: usize) -> DummyRing {
        DummyRing { unit: MimUnit::new(5440), tiler: Tiler::new(6920, 7190), columns, rows }
    }

    #[test]
    fn ring_of_ten_by_six_has_twenty_eight_units() {
        let ring = ring(10, 6);
        assert_eq!(ring.positions().len(), 28);
        assert_eq!(ring.devices().len(), 28);
    }

    #[test]
    fn tab_via_clears_the_top_plate_inside_the_plate() {
        let unit = MimUnit::new(5440);
        let via = unit.tab_via(1000).rect;
        assert_eq!(via.y1, -CAPM_VIA2_SPACE);
        assert!(via.y0 - unit.plate().y0 >= VIA2.above);
    }

    #[test]
    fn top_plate_encloses_its_via3_and_the_plate_its_top() {
        let unit = MimUnit::new(5440);
        let cuts: Vec<Rect> = unit.shapes().iter().filter(|s| s.layer == Layer::Via3).map(|s| s.rect).collect();
        assert_eq!(cuts.len(), 4);
        assert!(cuts.iter().all(|c| c.x0 >= CAPM_VIA3_ENCLOSURE && c.x1 <= 5440 - CAPM_VIA3_ENCLOSURE));
        let plate = unit.plate();
        assert!(plate.x0 <= -CAPM_PLATE_ENCLOSURE && plate.y1 >= 5440 + CAPM_PLATE_ENCLOSURE);
    }

    #[test]
    fn dummy_tie_via_clears_the_top_plate() {
        let ring = ring(3, 3);
        let unit = ring.unit;
        for side in [Side::Left, Side::Right, Side::Bottom, Side::Top] {
            let via = ring.tie(side)[1].rect;
            let clear = [-via.x1, via.x0 - unit.side, -via.y1, via.y0 - unit.side].into_iter().max().unwrap();
            assert!(clear >= CAPM_VIA3_SPACE, "{side:?} {clear}");
        }
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        assert!(ring(4, 4).shapes().iter().all(|shape| shape.rect.on_grid()));
    }

    #[test]
    fn unit_lists_one_capacitor_with_its_size() {
        let devices = MimUnit::new(5440).devices();
        assert_eq!(devices.len(), 1);
        assert_eq!(devices[0].params, vec![("w", "5.44".to_string()), ("l", "5.44".to_string())]);
    }
}
