use crate::cell::Cell;
use crate::geometry::{Point, Rect, Shape};
use crate::leaf::mim::MimUnit;
use crate::tech::{Layer, CAPM_VIA3_SPACE, VIA3};
use crate::tiler::Tiler;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

/// edge units, both plates on vss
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
        vec![Shape::new(Layer::Met3, widened), Shape::via(&VIA3, via), Shape::new(Layer::Met4, metal)]
    }

    pub fn draw(&self, cell: &mut Cell) -> Result<(), String> {
        for (k, (column, row)) in self.positions().into_iter().enumerate() {
            let t = self.tiler.at(column, row);
            cell.place(&self.unit, &format!("D{k}"), t, &[("top", "vss"), ("bottom", "vss")])?;
            cell.shapes.extend(self.tie(self.side(column, row)).iter().map(|shape| shape.moved(&t)));
        }
        for line in self.lines() {
            cell.add(Layer::Met4, line);
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring(columns: usize, rows: usize) -> DummyRing {
        DummyRing { unit: MimUnit::new(5440), tiler: Tiler::new(6920, 7190), columns, rows }
    }

    fn drawn(ring: &DummyRing) -> Cell {
        let mut cell = Cell::new("ring", &["vss"]);
        ring.draw(&mut cell).unwrap();
        cell
    }

    #[test]
    fn ring_of_ten_by_six_has_twenty_eight_units() {
        let ring = ring(10, 6);
        assert_eq!(ring.positions().len(), 28);
        let cell = drawn(&ring);
        assert_eq!(cell.devices.len(), 28);
        assert_eq!((cell.devices[0].name.as_str(), cell.devices[27].name.as_str()), ("D0", "D27"));
        assert!(cell.devices.iter().all(|d| d.nets == ["vss", "vss"]));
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
        assert!(drawn(&ring(4, 4)).shapes.iter().all(|shape| shape.rect.on_grid()));
    }
}
