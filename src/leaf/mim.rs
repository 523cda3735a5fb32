use crate::geometry::{Point, Rect, Shape};
use crate::leaf::{microns, Device, Leaf};
use crate::tech::{self, Layer, CAPM_PLATE_ENCLOSURE, CAPM_VIA2_SPACE, VIA2, VIA3};

/// top plate at (0, 0)..(side, side)
#[derive(Clone, Copy, Debug)]
pub struct MimUnit {
    pub side: i64,
}

impl MimUnit {
    /// a via2 clear of the top plate (capm.8) inside met3 (met3.4), rounded up to 10 nm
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
        Shape::via(&VIA2, Point::new(x, y))
    }

    pub fn centre(&self) -> Point {
        Point::new(self.side / 2, self.side / 2)
    }

    pub fn capacitance_ff(&self) -> f64 {
        tech::mim_ff(self.side, self.side)
    }
}

impl Leaf for MimUnit {
    fn ports(&self) -> Vec<&'static str> {
        vec!["top", "bottom"]
    }

    fn shapes(&self) -> Vec<Shape> {
        let mut shapes = vec![
            Shape::new(Layer::Capm, Rect::new(0, 0, self.side, self.side)),
            Shape::new(Layer::Met3, self.plate()),
        ];
        let c = self.centre();
        let step = VIA3.size;
        for dx in [-step, step] {
            for dy in [-step, step] {
                shapes.push(Shape::via(&VIA3, Point::new(c.x + dx, c.y + dy)));
            }
        }
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        vec![Device {
            name: String::new(),
            model: tech::MIM_MODEL,
            terminals: vec!["top".to_string(), "bottom".to_string()],
            params: vec![("w", microns(self.side)), ("l", microns(self.side))],
        }]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::CAPM_VIA3_ENCLOSURE;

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
    fn unit_lists_one_capacitor_with_its_size() {
        let devices = MimUnit::new(5440).devices();
        assert_eq!(devices.len(), 1);
        assert_eq!(devices[0].params, vec![("w", "5.44".to_string()), ("l", "5.44".to_string())]);
    }
}
