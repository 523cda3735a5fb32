use crate::geometry::{Point, Rect, Shape};
use crate::leaf::{cuts, microns, square, Device, Leaf};
use crate::tech::{
    Doping, Layer, MosModel, DIFF_LICON, GATE_LICON, GRID, IMPLANT_DIFF, LICON, LICON_SPACE, LI_LICON_END, MCON, MCON_SPACE,
    MET1_AREA, MET1_MCON_END, MOS_MIN_WIDTH, NPC_LICON, POLY_CONTACT_DIFF, POLY_ENDCAP, POLY_LICON, POLY_LICON_END,
    TAP_LICON_END, VIA1,
};

/// poly.2
const POLY_SPACE: i64 = 210;
/// A stack's gate contacts stand this far above its diffusion at least, so that their li keeps li.3's 0.17 um
/// from the li of a column, which may end 20 nm above the diffusion.
pub const STACK_RISE: i64 = 270;
/// met1 of a stack's gate contact, which holds a via1
pub const PAD_WIDTH: i64 = VIA1.size + 2 * VIA1.below;
pub const PAD_HEIGHT: i64 = VIA1.size + 2 * VIA1.below_end;
/// terminals of a stack's gates and columns
const GATES: [&str; 8] = ["g0", "g1", "g2", "g3", "g4", "g5", "g6", "g7"];
const COLUMNS: [&str; 9] = ["c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "c8"];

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

/// a finger size that the kit models
fn drawable(model: MosModel, width: i64, length: i64) -> Result<(), String> {
    let name = model.name();
    let shortest = model.oxide().min_length;
    if width < MOS_MIN_WIDTH || width % (2 * GRID) != 0 {
        return Err(format!("{name}: a finger width of {} um is under {} um or off the 10 nm grid", microns(width), microns(MOS_MIN_WIDTH)));
    }
    if length < shortest || length % (2 * GRID) != 0 {
        return Err(format!("{name}: a length of {} um is under {} um or off the 10 nm grid", microns(length), microns(shortest)));
    }
    Ok(())
}

fn column_licons(width: i64) -> Vec<i64> {
    cuts(DIFF_LICON, width - DIFF_LICON, LICON, LICON_SPACE)
}

fn column_li(width: i64, x: i64) -> Rect {
    let ys = column_licons(width);
    Rect::new(x - LICON / 2, ys[0] - LI_LICON_END, x + LICON / 2, ys[ys.len() - 1] + LICON + LI_LICON_END)
}

fn column_mcons(width: i64, x: i64) -> Vec<i64> {
    let li = column_li(width, x);
    cuts(li.y0, li.y1.min(width - COLUMN_MCON_TOP), MCON, MCON_SPACE)
}

fn column_met1(width: i64, x: i64) -> Rect {
    let ys = column_mcons(width, x);
    let top = ys[ys.len() - 1] + MCON + MET1_MCON_END;
    let bottom = (ys[0] - MET1_MCON_END).min(top - least(MET1_AREA, MET1_WIDTH));
    Rect::new(x - MET1_WIDTH / 2, bottom, x + MET1_WIDTH / 2, top)
}

/// a pfet's n-well over its body, and hvi over all of a thick-oxide device
fn finish(model: MosModel, body: Rect, shapes: &mut Vec<Shape>) {
    if model.doping() == Doping::P {
        shapes.push(Shape::new(Layer::Nwell, body.grown(model.oxide().nwell_enclosure)));
    }
    if model.oxide().thick {
        let all = shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).expect("a drawn device");
        shapes.push(Shape::new(Layer::Hvi, all));
    }
}

/// a source or drain column centred at x
fn column_shapes(width: i64, x: i64, contact: Contact) -> Vec<Shape> {
    let mut shapes = Vec::new();
    if contact == Contact::Bare {
        return shapes;
    }
    for y in column_licons(width) {
        shapes.push(square(Layer::Licon, x - LICON / 2, y, LICON));
    }
    shapes.push(Shape::new(Layer::Li, column_li(width, x)));
    if contact == Contact::Met1 {
        for y in column_mcons(width, x) {
            shapes.push(square(Layer::Mcon, x - MCON / 2, y, MCON));
        }
        shapes.push(Shape::new(Layer::Met1, column_met1(width, x)));
    }
    shapes
}

impl Mos {
    pub fn new(model: MosModel, width: i64, length: i64, fingers: usize, tap: bool) -> Result<Self, String> {
        let name = model.name();
        drawable(model, width, length)?;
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

    #[cfg(test)]
    fn column_mcons(&self, column: usize) -> Vec<i64> {
        column_mcons(self.width, self.centre(column))
    }

    /// column met1 grown down to m1.6
    pub fn column(&self, column: usize) -> Rect {
        column_met1(self.width, self.centre(column))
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
            shapes.extend(column_shapes(self.width, self.centre(column), Contact::Met1));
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
        finish(self.model, body, &mut shapes);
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

/// what a column of a stack holds
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Contact {
    /// nothing, a node inside a series stack
    Bare,
    /// licons under li
    Li,
    /// licons, li, mcons and met1
    Met1,
}

/// Fingers on one diffusion at a pitch, each gate with a contact of its own above the diffusion. Column 0 is centred
/// on x = 0 and the diffusion runs up from y = 0. Gate k joins columns k and k + 1.
#[derive(Clone, Debug)]
pub struct Stack {
    pub model: MosModel,
    pub width: i64,
    pub length: i64,
    /// column to column
    pub pitch: i64,
    /// gate contacts' lower edge above the diffusion
    pub rise: i64,
    pub columns: Vec<Contact>,
}

impl Stack {
    pub fn new(model: MosModel, width: i64, length: i64, pitch: i64, rise: i64, columns: Vec<Contact>) -> Result<Self, String> {
        let name = model.name();
        drawable(model, width, length)?;
        let gates = columns.len().saturating_sub(1);
        if gates == 0 || gates > GATES.len() {
            return Err(format!("{name}: a stack takes 1 to {} gates, not {gates}", GATES.len()));
        }
        let least = Stack::least_pitch(length, gates);
        if pitch < least || pitch % (2 * GRID) != 0 {
            return Err(format!("{name}: a pitch of {} um is under {} um or off the 10 nm grid", microns(pitch), microns(least)));
        }
        if rise < STACK_RISE || rise % GRID != 0 {
            let (rise, least) = (microns(rise), microns(STACK_RISE));
            return Err(format!("{name}: gate contacts {rise} um above the diffusion are under {least} um or off the grid"));
        }
        Ok(Stack { model, width, length, pitch, rise, columns })
    }

    /// a contacted column between two gates, and two gate pads side by side
    pub fn least_pitch(length: i64, gates: usize) -> i64 {
        let contacted = length + SOURCE_DRAIN;
        if gates > 1 {
            contacted.max(pad_width(length) + POLY_SPACE)
        } else {
            contacted
        }
    }

    pub fn gates(&self) -> usize {
        self.columns.len() - 1
    }

    pub fn column_x(&self, column: usize) -> i64 {
        column as i64 * self.pitch
    }

    /// centre of gate k
    pub fn gate_x(&self, gate: usize) -> i64 {
        self.column_x(gate) + self.pitch / 2
    }

    pub fn diffusion(&self) -> Rect {
        Rect::new(-SOURCE_DRAIN / 2, 0, self.column_x(self.gates()) + SOURCE_DRAIN / 2, self.width)
    }

    /// lower edge of the gate contacts
    fn contact_y(&self) -> i64 {
        self.width + self.rise
    }

    fn pad(&self, gate: usize) -> Rect {
        let (x, y) = (self.gate_x(gate), self.contact_y());
        let half = pad_width(self.length) / 2;
        Rect::new(x - half, y - POLY_LICON_END, x + half, y + LICON + POLY_LICON_END)
    }

    /// met1 over the contact of gate k
    pub fn gate(&self, gate: usize) -> Rect {
        let centre = Point::new(self.gate_x(gate), self.contact_y() + LICON / 2);
        Rect::new(centre.x - PAD_WIDTH / 2, centre.y - PAD_HEIGHT / 2, centre.x + PAD_WIDTH / 2, centre.y + PAD_HEIGHT / 2)
    }

    /// met1 of a column, drawn where it holds Met1
    pub fn column(&self, column: usize) -> Rect {
        column_met1(self.width, self.column_x(column))
    }

    pub fn column_li(&self, column: usize) -> Rect {
        column_li(self.width, self.column_x(column))
    }

    fn gate_shapes(&self, gate: usize) -> Vec<Shape> {
        let (x, y) = (self.gate_x(gate), self.contact_y());
        let pad = self.pad(gate);
        let half = self.length / 2;
        vec![
            Shape::new(Layer::Poly, Rect::new(x - half, -POLY_ENDCAP, x + half, pad.y0)),
            Shape::new(Layer::Poly, pad),
            square(Layer::Licon, x - LICON / 2, y, LICON),
            // li runs along the gate, so that two neighbouring gates keep li.3
            Shape::new(Layer::Li, Rect::new(x - LICON / 2, y - LI_LICON_END, x + LICON / 2, y + LICON + LI_LICON_END)),
            square(Layer::Mcon, x - MCON / 2, y, MCON),
            Shape::new(Layer::Met1, self.gate(gate)),
        ]
    }
}

/// poly under a gate contact
fn pad_width(length: i64) -> i64 {
    length.max(LICON + 2 * POLY_LICON)
}

impl Leaf for Stack {
    fn ports(&self) -> Vec<&'static str> {
        let mut ports = GATES[..self.gates()].to_vec();
        ports.extend(&COLUMNS[..self.columns.len()]);
        ports.push("b");
        ports
    }

    fn shapes(&self) -> Vec<Shape> {
        let diffusion = self.diffusion();
        let mut shapes = vec![Shape::new(Layer::Diff, diffusion)];
        for gate in 0..self.gates() {
            shapes.extend(self.gate_shapes(gate));
        }
        let y = self.contact_y();
        let (first, last) = (self.gate_x(0) - LICON / 2, self.gate_x(self.gates() - 1) + LICON / 2);
        shapes.push(Shape::new(Layer::Npc, Rect::new(first, y, last, y + LICON).grown(NPC_LICON)));
        for (column, contact) in self.columns.iter().enumerate() {
            shapes.extend(column_shapes(self.width, self.column_x(column), *contact));
        }
        shapes.push(Shape::new(self.model.doping().implant(), diffusion.grown(IMPLANT_DIFF)));
        finish(self.model, diffusion, &mut shapes);
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        (0..self.gates())
            .map(|gate| Device {
                name: if self.gates() == 1 { String::new() } else { format!("f{gate}") },
                model: self.model.name(),
                terminals: [COLUMNS[gate + 1], GATES[gate], COLUMNS[gate], "b"].iter().map(|t| t.to_string()).collect(),
                params: vec![("w", microns(self.width)), ("l", microns(self.length))],
            })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{MET1_MCON as M1, POLY_CONTACT_DIFF as PC};
    use crate::leaf::Leaf;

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

    fn stack(columns: Vec<Contact>) -> Stack {
        Stack::new(MosModel::Nfet01v8, 1300, 150, 480, STACK_RISE, columns).unwrap()
    }

    fn stack_layer(stack: &Stack, layer: Layer) -> Vec<Rect> {
        stack.shapes().into_iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn stack_lists_a_device_for_each_gate_between_its_columns() {
        let series = stack(vec![Contact::Met1, Contact::Bare, Contact::Met1]);
        assert_eq!(series.ports(), ["g0", "g1", "c0", "c1", "c2", "b"]);
        let devices = series.devices();
        assert_eq!(devices.len(), 2);
        assert_eq!((devices[0].name.as_str(), devices[0].terminals.as_slice()), ("f0", &["c1", "g0", "c0", "b"].map(String::from)[..]));
        assert_eq!(devices[1].terminals, ["c2", "g1", "c1", "b"]);
        assert!(devices.iter().all(|d| d.params == vec![("w", "1.3".to_string()), ("l", "0.15".to_string())]));
        assert_eq!(stack(vec![Contact::Met1, Contact::Met1]).devices()[0].name, "");
    }

    #[test]
    fn stack_sizes_under_the_rules_are_refused() {
        let columns = || vec![Contact::Met1, Contact::Bare, Contact::Met1];
        let new = |width, pitch, rise| Stack::new(MosModel::Nfet01v8, width, 150, pitch, rise, columns());
        assert!(new(420, 480, 270).is_ok());
        assert!(new(410, 480, 270).unwrap_err().contains("finger width of 0.41 um"));
        assert!(new(1300, 470, 270).unwrap_err().contains("pitch of 0.47 um is under 0.48 um"));
        assert!(new(1300, 485, 270).unwrap_err().contains("off the 10 nm grid"));
        assert!(new(1300, 480, 265).unwrap_err().contains("0.265 um above the diffusion"));
        assert!(Stack::new(MosModel::NfetG5v0d10v5, 750, 500, 780, 270, vec![Contact::Met1; 2]).unwrap_err().contains("under 0.79 um"));
        assert!(Stack::new(MosModel::NfetG5v0d10v5, 750, 500, 790, 270, vec![Contact::Met1; 2]).is_ok());
        assert!(Stack::new(MosModel::Nfet01v8, 1300, 150, 480, 270, vec![Contact::Met1]).unwrap_err().contains("not 0"));
        assert!(Stack::new(MosModel::Nfet01v8, 1300, 150, 480, 270, vec![Contact::Bare; 10]).unwrap_err().contains("not 9"));
    }

    #[test]
    fn stack_shapes_lie_on_the_grid() {
        let sizes = [
            (MosModel::Nfet01v8, 650, 150, 480),
            (MosModel::PfetG5v0d10v5, 1500, 500, 790),
            (MosModel::Nfet01v8, 1300, 4620, 4910),
        ];
        for (model, width, length, pitch) in sizes {
            let stack = Stack::new(model, width, length, pitch, 300, vec![Contact::Li, Contact::Bare, Contact::Met1]).unwrap();
            assert!(stack.shapes().iter().all(|s| s.rect.on_grid()), "{model:?} {width}");
        }
    }

    #[test]
    fn columns_hold_what_they_are_given() {
        let stack = stack(vec![Contact::Met1, Contact::Bare, Contact::Li]);
        let at = |layer: Layer, column: usize| {
            let x = stack.column_x(column);
            stack_layer(&stack, layer).iter().filter(|r| r.y1 <= stack.width + 20 && r.x0 < x && x < r.x1).count()
        };
        assert!(at(Layer::Licon, 0) > 0 && at(Layer::Mcon, 0) > 0 && at(Layer::Met1, 0) == 1);
        assert_eq!((at(Layer::Licon, 1), at(Layer::Li, 1), at(Layer::Met1, 1)), (0, 0, 0));
        assert!(at(Layer::Licon, 2) > 0 && at(Layer::Li, 2) == 1 && at(Layer::Mcon, 2) == 0 && at(Layer::Met1, 2) == 0);
    }

    #[test]
    fn neighbouring_gate_contacts_keep_their_spaces() {
        let stack = stack(vec![Contact::Met1, Contact::Met1, Contact::Met1, Contact::Met1]);
        let gate_y = stack.width + stack.rise;
        let spaces = [(Layer::Poly, POLY_SPACE), (Layer::Licon, LICON_SPACE), (Layer::Li, 170), (Layer::Mcon, MCON_SPACE)];
        for (layer, space) in spaces.into_iter().chain([(Layer::Met1, 140)]) {
            let rects = stack_layer(&stack, layer);
            for (k, a) in rects.iter().enumerate() {
                for b in &rects[k + 1..] {
                    // gates' poly meets only its own pad
                    let joined = layer == Layer::Poly && a.x0 < b.x1 && b.x0 < a.x1;
                    assert!(joined || a.apart(b, space), "{layer:?}: {a:?} {b:?}");
                }
            }
        }
        let licons = stack_layer(&stack, Layer::Licon);
        assert!(licons.iter().filter(|r| r.y0 == gate_y).count() == 3);
        assert!(licons.iter().all(|r| r.y0 == gate_y || r.y1 <= stack.width - DIFF_LICON), "gate contacts 0.235 um clear of the diffusion");
        assert!(STACK_RISE >= POLY_CONTACT_DIFF);
        for gate in 0..stack.gates() {
            assert_eq!(stack.gate(gate).width() * stack.gate(gate).height(), PAD_WIDTH * PAD_HEIGHT);
            assert!(stack.gate(gate).width() * stack.gate(gate).height() >= MET1_AREA);
        }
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
