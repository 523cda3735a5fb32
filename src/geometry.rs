use crate::tech::{Cut, Layer, GRID};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// The side and centre must keep the corners on the grid.
    pub fn square(c: Point, side: i64) -> Self {
        Rect::new(c.x - side / 2, c.y - side / 2, c.x + side - side / 2, c.y + side - side / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// space apart along one axis
    pub fn apart(&self, other: &Rect, space: i64) -> bool {
        self.x0 - other.x1 >= space || other.x0 - self.x1 >= space || self.y0 - other.y1 >= space || other.y0 - self.y1 >= space
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

/// mirror, then shift
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub dx: i64,
    pub dy: i64,
    pub flip_x: bool,
    pub flip_y: bool,
}

impl Transform {
    pub fn shift(dx: i64, dy: i64) -> Self {
        Transform { dx, dy, flip_x: false, flip_y: false }
    }

    pub fn point(&self, p: Point) -> Point {
        let x = if self.flip_x { -p.x } else { p.x };
        let y = if self.flip_y { -p.y } else { p.y };
        Point::new(x + self.dx, y + self.dy)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// self after inner
    pub fn then(&self, inner: &Transform) -> Transform {
        let origin = self.point(inner.point(Point::new(0, 0)));
        Transform {
            dx: origin.x,
            dy: origin.y,
            flip_x: self.flip_x != inner.flip_x,
            flip_y: self.flip_y != inner.flip_y,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect) -> Self {
        Shape { layer, rect }
    }

    /// one cut, wires give the enclosures
    pub fn via(cut: &Cut, centre: Point) -> Shape {
        Shape::new(cut.layer, Rect::square(centre, cut.size))
    }

    pub fn moved(&self, t: &Transform) -> Shape {
        Shape::new(self.layer, t.rect(&self.rect))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirrored_rectangle_stays_ordered() {
        let t = Transform { dx: 100, dy: 0, flip_x: true, flip_y: false };
        assert_eq!(t.rect(&Rect::new(10, 20, 30, 40)), Rect::new(70, 20, 90, 40));
    }

    #[test]
    fn composed_transform_equals_two_steps() {
        let outer = Transform { dx: 5, dy: -10, flip_x: false, flip_y: true };
        let inner = Transform { dx: 100, dy: 200, flip_x: true, flip_y: false };
        let p = Point::new(7, 3);
        assert_eq!(outer.then(&inner).point(p), outer.point(inner.point(p)));
    }

    #[test]
    fn square_is_centred() {
        let r = Rect::square(Point::new(1000, 1000), 200);
        assert_eq!((r.x0, r.x1, r.centre()), (900, 1100, Point::new(1000, 1000)));
    }
}
