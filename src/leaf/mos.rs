use crate::geometry::{Rect, Shape};
use crate::leaf::{cuts, microns, square, Device, Leaf};
use crate::tech::{
    Doping, Layer, MosModel, DIFF_LICON, GATE_LICON, GRID, IMPLANT_DIFF, LICON, LICON_SPACE, LI_LICON_END, MCON, MCON_SPACE,
    MET1_AREA, MET1_MCON_END, MOS_MIN_WIDTH, NPC_LICON, POLY_CONTACT_DIFF, POLY_ENDCAP, POLY_LICON, POLY_LICON_END,
    TAP_LICON_END, VIA1,
};

/// diffusion from the origin, tap below
#[derive(Clone, Copy, Debug)]
pub struct Mos {
    pub model: MosModel,
    pub width: i64,
    pub length: i64,
    pub fingers: usize,
    pub tap: bool,
}

/// width of a source or drain
const SOURCE_DRAIN: i64 = 2 * GATE_LICON + LICON;
/// the tap's diffusion across the tap
const TAP_WIDTH: i64 = LICON + 2 * DIFF_LICON;
/// holds a via1 with least enclosure
const MET1_WIDTH: i64 = VIA1.size + 2 * VIA1.below;
/// Column contacts stop this far under the diffusion's top, so that their met1 keeps its space to the gate strip.
const COLUMN_MCON_TOP: i64 = 40;

/// shortest wire of width with area
fn least(area: i64, width: i64) -> i64 {
    let length = (area + width - 1) / width;
    (length + GRID - 1) / GRID * GRID
}

impl Mos {
    pub fn new(model: MosModel, width: i64, length: i64, fingers: usize, tap: bool) -> Result<Self, String> {
        let name = model.name();
        let shortest = model.oxide().min_length;
        if width < MOS_MIN_WIDTH || width % (2 * GRID) != 0 {
            return Err(format!("{name}: a finger width of {} um is under {} um or off the 10 nm grid", microns(width), microns(MOS_MIN_WIDTH)));
        }
        if length < shortest || length % (2 * GRID) != 0 {
            return Err(format!("{name}: a length of {} um is under {} um or off the 10 nm grid", microns(length), microns(shortest)));
        }
        if fingers == 0 {
            return Err(format!("{name}: a transistor needs a finger"));
        }
        Ok(Mos { model, width, length, fingers, tap })
    }

    pub fn pitch(&self) -> i64 {
        self.length + SOURCE_DRAIN
    }

    pub fn diffusion(&self) -> Rect {
        Rect::new(0, 0, self.fingers as i64 * self.pitch() + SOURCE_DRAIN, self.width)
    }

    /// even columns sources, odd drains
    pub fn terminal(column: usize) -> &'static str {
        if column % 2 == 0 {
            "s"
        } else {
            "d"
        }
    }

    fn centre(&self, column: usize) -> i64 {
        column as i64 * self.pitch() + SOURCE_DRAIN / 2
    }

    fn gate_x(&self, finger: usize) -> i64 {
        SOURCE_DRAIN + finger as i64 * self.pitch()
    }

    fn column_licons(&self) -> Vec<i64> {
        cuts(DIFF_LICON, self.width - DIFF_LICON, LICON, LICON_SPACE)
    }

    fn column_li(&self, column: usize) -> Rect {
        let ys = self.column_licons();
        let x = self.centre(column);
        Rect::new(x - LICON / 2, ys[0] - LI_LICON_END, x + LICON / 2, ys[ys.len() - 1] + LICON + LI_LICON_END)
    }

    fn column_mcons(&self, column: usize) -> Vec<i64> {
        let li = self.column_li(column);
        cuts(li.y0, li.y1.min(self.width - COLUMN_MCON_TOP), MCON, MCON_SPACE)
    }

    /// column met1 grown down to m1.6
    pub fn column(&self, column: usize) -> Rect {
        let ys = self.column_mcons(column);
        let x = self.centre(column);
        let top = ys[ys.len() - 1] + MCON + MET1_MCON_END;
        let bottom = (ys[0] - MET1_MCON_END).min(top - least(MET1_AREA, MET1_WIDTH));
        Rect::new(x - MET1_WIDTH / 2, bottom, x + MET1_WIDTH / 2, top)
    }

    pub fn columns(&self) -> usize {
        self.fingers + 1
    }

    /// gate contacts' lower edge
    fn gate_contact_y(&self) -> i64 {
        self.width + POLY_CONTACT_DIFF
    }

    fn bar(&self) -> Rect {
        let (x0, x1) = (self.gate_x(0), self.gate_x(self.fingers - 1) + self.length);
        let least = LICON + 2 * POLY_LICON;
        let grow = ((least - (x1 - x0)).max(0) + 1) / 2;
        let y = self.gate_contact_y();
        Rect::new(x0 - grow, y - POLY_LICON_END, x1 + grow, y + LICON + POLY_LICON_END)
    }

    fn gate_licons(&self) -> Vec<i64> {
        let bar = self.bar();
        cuts(bar.x0 + POLY_LICON, bar.x1 - POLY_LICON, LICON, LICON_SPACE)
    }

    fn gate_li(&self) -> Rect {
        let xs = self.gate_licons();
        let y = self.gate_contact_y();
        Rect::new(xs[0] - LI_LICON_END, y, xs[xs.len() - 1] + LICON + LI_LICON_END, y + LICON)
    }

    fn gate_mcons(&self) -> Vec<i64> {
        let li = self.gate_li();
        cuts(li.x0, li.x1, MCON, MCON_SPACE)
    }

    /// met1 strip over the gate contacts
    pub fn gate(&self) -> Rect {
        let xs = self.gate_mcons();
        let centre = self.gate_contact_y() + LICON / 2;
        let (x0, x1) = (xs[0] - MET1_MCON_END, xs[xs.len() - 1] + MCON + MET1_MCON_END);
        let short = (least(MET1_AREA, MET1_WIDTH) - (x1 - x0)).max(0);
        let grow = (short + 2 * GRID - 1) / (2 * GRID) * GRID;
        Rect::new(x0 - grow, centre - MET1_WIDTH / 2, x1 + grow, centre + MET1_WIDTH / 2)
    }

    fn tap_diffusion(&self) -> Rect {
        let d = self.diffusion();
        let gap = self.model.oxide().tap_gap;
        Rect::new(d.x0, -gap - TAP_WIDTH, d.x1, -gap)
    }

    /// the met1 strip over the tap
    pub fn tap_met1(&self) -> Option<Rect> {
        let tap = self.tap_diffusion();
        let centre = tap.centre().y;
        self.tap.then(|| Rect::new(tap.x0, centre - MET1_WIDTH / 2, tap.x1, centre + MET1_WIDTH / 2))
    }

    fn implants(&self) -> Vec<Shape> {
        let doping = self.model.doping();
        let d = self.diffusion().grown(IMPLANT_DIFF);
        if !self.tap {
            return vec![Shape::new(doping.implant(), d)];
        }
        // implants abut halfway to the tap
        let middle = -self.model.oxide().tap_gap / 2 / GRID * GRID;
        let tap = self.tap_diffusion().grown(IMPLANT_DIFF);
        vec![
            Shape::new(doping.implant(), Rect::new(d.x0, middle, d.x1, d.y1)),
            Shape::new(doping.other().implant(), Rect::new(tap.x0, tap.y0, tap.x1, middle)),
        ]
    }

    fn contacts(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        for column in 0..self.columns() {
            let x = self.centre(column);
            for y in self.column_licons() {
                shapes.push(square(Layer::Licon, x - LICON / 2, y, LICON));
            }
            shapes.push(Shape::new(Layer::Li, self.column_li(column)));
            for y in self.column_mcons(column) {
                shapes.push(square(Layer::Mcon, x - MCON / 2, y, MCON));
            }
            shapes.push(Shape::new(Layer::Met1, self.column(column)));
        }
        let y = self.gate_contact_y();
        let licons = self.gate_licons();
        for x in &licons {
            shapes.push(square(Layer::Licon, *x, y, LICON));
        }
        let cover = Rect::new(licons[0], y, licons[licons.len() - 1] + LICON, y + LICON);
        shapes.push(Shape::new(Layer::Npc, cover.grown(NPC_LICON)));
        shapes.push(Shape::new(Layer::Li, self.gate_li()));
        for x in self.gate_mcons() {
            shapes.push(square(Layer::Mcon, x, y, MCON));
        }
        shapes.push(Shape::new(Layer::Met1, self.gate()));
        shapes
    }

    fn tap_shapes(&self) -> Vec<Shape> {
        let tap = self.tap_diffusion();
        let y = tap.y0 + DIFF_LICON;
        let mut shapes = vec![Shape::new(Layer::Tap, tap)];
        for x in cuts(tap.x0 + TAP_LICON_END, tap.x1 - TAP_LICON_END, LICON, LICON_SPACE) {
            shapes.push(square(Layer::Licon, x, y, LICON));
        }
        shapes.push(Shape::new(Layer::Li, Rect::new(tap.x0, y, tap.x1, y + LICON)));
        for x in cuts(tap.x0 + MET1_MCON_END, tap.x1 - MET1_MCON_END, MCON, MCON_SPACE) {
            shapes.push(square(Layer::Mcon, x, y, MCON));
        }
        shapes.extend(self.tap_met1().map(|r| Shape::new(Layer::Met1, r)));
        shapes
    }
}

impl Leaf for Mos {
    fn ports(&self) -> Vec<&'static str> {
        vec!["d", "g", "s", "b"]
    }

    fn shapes(&self) -> Vec<Shape> {
        let oxide = self.model.oxide();
        let diffusion = self.diffusion();
        let bar = self.bar();
        let mut shapes = vec![Shape::new(Layer::Diff, diffusion), Shape::new(Layer::Poly, bar)];
        for finger in 0..self.fingers {
            let x = self.gate_x(finger);
            shapes.push(Shape::new(Layer::Poly, Rect::new(x, -POLY_ENDCAP, x + self.length, bar.y0)));
        }
        shapes.extend(self.contacts());
        shapes.extend(self.implants());
        let mut body = diffusion;
        if self.tap {
            shapes.extend(self.tap_shapes());
            body = body.union(&self.tap_diffusion());
        }
        if self.model.doping() == Doping::P {
            shapes.push(Shape::new(Layer::Nwell, body.grown(oxide.nwell_enclosure)));
        }
        if oxide.thick {
            let all = shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).expect("a drawn transistor");
            shapes.push(Shape::new(Layer::Hvi, all));
        }
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        (0..self.fingers)
            .map(|finger| Device {
                name: if self.fingers == 1 { String::new() } else { format!("f{finger}") },
                model: self.model.name(),
                terminals: ["d", "g", "s", "b"].iter().map(|t| t.to_string()).collect(),
                params: vec![("w", microns(self.width)), ("l", microns(self.length))],
            })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{MET1_MCON as M1, POLY_CONTACT_DIFF as PC};

    fn thick_n() -> Mos {
        Mos::new(MosModel::NfetG5v0d10v5, 5000, 500, 3, false).unwrap()
    }

    fn layer(mos: &Mos, layer: Layer) -> Vec<Rect> {
        mos.shapes().into_iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn fingers_give_one_device_each_with_the_finger_size() {
        let devices = thick_n().devices();
        assert_eq!(devices.len(), 3);
        assert!(devices.iter().all(|d| d.params == vec![("w", "5".to_string()), ("l", "0.5".to_string())]));
        assert_eq!(devices[2].name, "f2");
        assert_eq!(Mos::new(MosModel::Nfet01v8, 1000, 150, 1, true).unwrap().devices()[0].name, "");
    }

    #[test]
    fn sizes_under_the_rules_are_refused() {
        assert!(Mos::new(MosModel::NfetG5v0d10v5, 5000, 150, 1, false).unwrap_err().contains("length of 0.15 um"));
        assert!(Mos::new(MosModel::Pfet01v8, 400, 150, 1, false).unwrap_err().contains("finger width"));
        assert!(Mos::new(MosModel::Pfet01v8, 1005, 150, 1, false).is_err());
        assert!(Mos::new(MosModel::Pfet01v8, 1000, 150, 0, false).is_err());
    }

    #[test]
    fn each_limit_is_accepted_and_ten_nanometres_past_it_refused() {
        let mos = |model, width, length| Mos::new(model, width, length, 1, false);
        assert!(mos(MosModel::Nfet01v8, 410, 150).unwrap_err().contains("finger width of 0.41 um"));
        assert!(mos(MosModel::Nfet01v8, 420, 150).is_ok());
        assert!(mos(MosModel::NfetG5v0d10v5, 5000, 490).unwrap_err().contains("length of 0.49 um"));
        assert!(mos(MosModel::PfetG5v0d10v5, 5000, 500).is_ok());
        assert!(mos(MosModel::Pfet01v8, 1000, 140).unwrap_err().contains("length of 0.14 um"));
        assert!(mos(MosModel::Pfet01v8, 1000, 150).is_ok());
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        for (model, width, length, fingers) in [(MosModel::NfetG5v0d10v5, 5000, 500, 3), (MosModel::Pfet01v8, 420, 150, 1), (MosModel::Nfet01v8, 1000, 150, 4)] {
            for tap in [false, true] {
                let mos = Mos::new(model, width, length, fingers, tap).unwrap();
                assert!(mos.shapes().iter().all(|s| s.rect.on_grid()), "{model:?} {width} {fingers} {tap}");
            }
        }
    }

    #[test]
    fn diffusion_contacts_keep_their_enclosure_and_gate_space() {
        let mos = thick_n();
        let diffusion = mos.diffusion();
        for licon in layer(&mos, Layer::Licon).iter().filter(|r| r.y1 <= diffusion.y1) {
            assert!(licon.y0 - diffusion.y0 >= DIFF_LICON && diffusion.y1 - licon.y1 >= DIFF_LICON);
            for finger in 0..mos.fingers {
                let gate = mos.gate_x(finger);
                assert!(licon.x1 <= gate - GATE_LICON || licon.x0 >= gate + mos.length + GATE_LICON, "{licon:?}");
            }
        }
    }

    #[test]
    fn met1_of_columns_keeps_its_space_to_the_gate_strip() {
        for width in [420, 1000, 5000] {
            let mos = Mos::new(MosModel::Pfet01v8, width, 150, 2, false).unwrap();
            for column in 0..mos.columns() {
                assert!(mos.gate().y0 - mos.column(column).y1 >= 140, "{width}");
                let via = VIA1.size + 2 * VIA1.below_end;
                assert!(width < 1000 || mos.column(column).height() >= via, "from 1 um up a column holds a via1");
            }
            let mcons = mos.column_mcons(0);
            assert!(!mcons.is_empty());
            for met1 in [mos.column(0), mos.gate()] {
                assert!(met1.width() * met1.height() >= MET1_AREA, "{width}: {met1:?}");
            }
        }
    }

    #[test]
    fn gate_contacts_keep_their_space_to_the_diffusion() {
        let mos = thick_n();
        let licons = layer(&mos, Layer::Licon);
        let gate = licons.iter().filter(|r| r.y0 > mos.width).collect::<Vec<_>>();
        assert_eq!(gate.len(), mos.gate_licons().len());
        assert!(gate.iter().all(|r| r.y0 - mos.width == PC));
        let strip = mos.gate();
        assert!(mos.gate_mcons().iter().all(|x| *x - strip.x0 >= M1));
    }

    #[test]
    fn thick_pfet_sits_in_its_well_under_hvi() {
        let mos = Mos::new(MosModel::PfetG5v0d10v5, 5000, 500, 6, true).unwrap();
        let well = layer(&mos, Layer::Nwell)[0];
        let hvi = layer(&mos, Layer::Hvi)[0];
        assert_eq!(well, mos.diffusion().union(&mos.tap_diffusion()).grown(330));
        assert_eq!(hvi.union(&well), hvi);
        assert_eq!(layer(&mos, Layer::Nsdm).len(), 1, "the tap of a pfet is n+");
    }

    #[test]
    fn implants_abut_between_diffusion_and_tap() {
        let mos = Mos::new(MosModel::Nfet01v8, 1000, 150, 1, true).unwrap();
        let n = layer(&mos, Layer::Nsdm)[0];
        let p = layer(&mos, Layer::Psdm)[0];
        assert_eq!(n.y0, p.y1);
        assert!(mos.diffusion().y0 - n.y0 >= IMPLANT_DIFF && p.y1 - mos.tap_diffusion().y1 >= IMPLANT_DIFF);
    }
}
