use crate::geometry::{Rect, Shape};
use crate::leaf::{cuts, square, Device, Leaf};
use crate::tech::{
    Doping, Layer, Oxide, DIFF_LICON, HVI_DIFF, IMPLANT_DIFF, LICON, LICON_SPACE, MCON, MCON_SPACE, MET1_MCON_END, TAP_LICON_END,
};

/// closed tap ring around inner
#[derive(Clone, Copy, Debug)]
pub struct GuardRing {
    pub inner: Rect,
    pub doping: Doping,
    pub oxide: Oxide,
}

impl GuardRing {
    pub const WIDTH: i64 = LICON + 2 * DIFF_LICON;

    pub fn outer(&self) -> Rect {
        self.inner.grown(Self::WIDTH)
    }

    pub fn sides(&self) -> [Rect; 4] {
        ring(self.inner, Self::WIDTH)
    }

    /// cuts kept clear of the corners
    fn cuts(&self, layer: Layer, size: i64, space: i64, end: i64) -> Vec<Shape> {
        let (i, o) = (self.inner, self.outer());
        let middle = (Self::WIDTH - size) / 2;
        let mut shapes = Vec::new();
        for x in cuts(i.x0 + end, i.x1 - end, size, space) {
            for y in [o.y0 + middle, i.y1 + middle] {
                shapes.push(square(layer, x, y, size));
            }
        }
        for y in cuts(i.y0 + end, i.y1 - end, size, space) {
            for x in [o.x0 + middle, i.x1 + middle] {
                shapes.push(square(layer, x, y, size));
            }
        }
        shapes
    }

    /// n-well of an n ring
    pub fn well(&self) -> Option<Rect> {
        (self.doping == Doping::N).then(|| self.outer().grown(self.oxide.nwell_enclosure))
    }
}

impl Leaf for GuardRing {
    fn ports(&self) -> Vec<&'static str> {
        vec!["tap"]
    }

    fn shapes(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        for side in self.sides() {
            for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
                shapes.push(Shape::new(layer, side));
            }
        }
        // implant enclosing the tap both ways
        for side in ring(self.inner.grown(-IMPLANT_DIFF), Self::WIDTH + 2 * IMPLANT_DIFF) {
            shapes.push(Shape::new(self.doping.implant(), side));
        }
        shapes.extend(self.cuts(Layer::Licon, LICON, LICON_SPACE, TAP_LICON_END));
        shapes.extend(self.cuts(Layer::Mcon, MCON, MCON_SPACE, MET1_MCON_END + MCON_SPACE / 2));
        if let Some(well) = self.well() {
            shapes.push(Shape::new(Layer::Nwell, well));
        }
        if self.oxide.thick {
            shapes.push(Shape::new(Layer::Hvi, self.well().unwrap_or(self.outer().grown(HVI_DIFF))));
        }
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        Vec::new()
    }
}

/// bottom, top, left and right sides
fn ring(inner: Rect, width: i64) -> [Rect; 4] {
    let (i, o) = (inner, inner.grown(width));
    [
        Rect::new(o.x0, o.y0, o.x1, i.y0),
        Rect::new(o.x0, i.y1, o.x1, o.y1),
        Rect::new(o.x0, i.y0, i.x0, i.y1),
        Rect::new(i.x1, i.y0, o.x1, i.y1),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{THICK, THIN};

    fn layer(ring: &GuardRing, layer: Layer) -> Vec<Rect> {
        ring.shapes().into_iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn sides_close_the_ring_without_overlap() {
        let ring = GuardRing { inner: Rect::new(0, 0, 4000, 3000), doping: Doping::P, oxide: THIN };
        let area: i64 = ring.sides().iter().map(|r| r.width() * r.height()).sum();
        let (o, i) = (ring.outer(), ring.inner);
        assert_eq!(area, o.width() * o.height() - i.width() * i.height());
    }

    #[test]
    fn cuts_keep_their_space_at_the_corners() {
        let ring = GuardRing { inner: Rect::new(0, 0, 2000, 2000), doping: Doping::P, oxide: THIN };
        for (cut, space) in [(Layer::Licon, LICON_SPACE), (Layer::Mcon, MCON_SPACE)] {
            let cuts = layer(&ring, cut);
            assert!(cuts.len() > 8);
            for (k, a) in cuts.iter().enumerate() {
                for b in &cuts[k + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
                    assert!(dx * dx + dy * dy >= space * space, "{a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn thick_n_ring_has_its_well_under_hvi() {
        let ring = GuardRing { inner: Rect::new(0, 0, 4000, 3000), doping: Doping::N, oxide: THICK };
        let well = layer(&ring, Layer::Nwell);
        assert_eq!(well, vec![ring.outer().grown(330)]);
        assert_eq!(layer(&ring, Layer::Hvi), well);
        assert_eq!(layer(&ring, Layer::Nsdm).len(), 4);
        let thin = GuardRing { doping: Doping::P, oxide: THIN, ..ring };
        assert!(layer(&thin, Layer::Nwell).is_empty() && layer(&thin, Layer::Hvi).is_empty());
    }
}
