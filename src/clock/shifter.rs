use std::collections::BTreeSet;
use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::leaf::microns;
use crate::leaf::mos::Mos;
use crate::route::{horizontal, vertical, PAD, TRACK, TRACK_PITCH};
use crate::tech::{
    Doping, Layer, MosModel, HVI_DIFF, HVI_LV_WELL, HV_NWELL_SPACE, IMPLANT_DIFF, MET1, MET2, MV_DIFF_LV_WELL, RING_CLEAR, THICK,
    THICK_TAP_SPACE, THIN, VIA1, VIA2,
};

/// level shifter from vdd to vddh
#[derive(Clone, Debug)]
pub struct Channel {
    pub name: String,
    /// the width of each pull-down
    pub pulldown: i64,
    /// latch pfet width and length
    pub load: (i64, i64),
    /// buffer stages, nfet and pfet widths
    pub first: (i64, i64),
    pub first_complement: (i64, i64),
    pub last: (i64, i64),
    /// widest buffer-stage finger
    pub finger: i64,
}

pub const PORTS: [&str; 6] = ["in", "out", "outb", "vdd", "vddh", "vss"];

/// Sized by `make size-shifter`. The last stage holds the 1 ns edge into 200 fF at ss, and
/// pull-downs as wide as its fingers cost no area and give the least switching energy. A latch
/// node that rises through its pfet load lags the one that is pulled down, so the first stages
/// favour their nfets, which pass the rising node on, and the complement's side, whose output
/// drives the wider pfet gates of the switches, is the stronger. The outputs then cross vddh/2
/// together at the top switch (finding T1).
pub fn ls_channel() -> Channel {
    Channel {
        name: "ls_channel".to_string(),
        pulldown: 1500,
        load: (420, 500),
        first: (1130, 870),
        first_complement: (1220, 1040),
        last: (4500, 10500),
        finger: 3500,
    }
}

/// neighbouring diffusions, over MV's 0.3 um
const GAP: i64 = 400;
/// drop width between pads
const WIRE: i64 = 200;
/// least met1 reach around a via1
const VIA1_REACH: i64 = VIA1.size / 2 + VIA1.below_end;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    A,
    B,
}

impl Side {
    fn suffix(self) -> &'static str {
        match self {
            Side::A => "a",
            Side::B => "b",
        }
    }

    fn other(self) -> Side {
        match self {
            Side::A => Side::B,
            Side::B => Side::A,
        }
    }

    fn latch(self) -> String {
        format!("latch_{}", self.suffix())
    }

    fn stage(self) -> String {
        format!("stage_{}", self.suffix())
    }

    /// side A mirrored about x=0
    fn place(self, x: i64, y: i64, flip_y: bool) -> Transform {
        match self {
            Side::A => Transform { dx: -x, dy: y, flip_x: true, flip_y },
            Side::B => Transform { dx: x, dy: y, flip_x: false, flip_y },
        }
    }
}

/// an nfet under its pfet
struct Column {
    name: &'static str,
    nfet: Mos,
    pfet: Mos,
    gates: [String; 2],
    drain: String,
    /// source column under the gate's via
    gate_column: usize,
}

/// where a drop meets its net
#[derive(Clone, Debug)]
struct Terminal {
    net: String,
    at: Point,
    /// a via1 onto met1
    via: bool,
}

/// met2 from terminals to a track
#[derive(Clone, Debug)]
struct Drop {
    net: String,
    x: i64,
    y0: i64,
    y1: i64,
    vias: Vec<i64>,
}

impl Drop {
    /// room as wide as its pads
    fn rect(&self) -> Rect {
        vertical(self.x, self.y0 - PAD / 2, self.y1 + PAD / 2, PAD)
    }

    /// a narrow wire between square pads keeps the latch and stage nodes light
    fn shapes(&self) -> Vec<Rect> {
        let mut shapes = vec![vertical(self.x, self.y0, self.y1, WIRE)];
        shapes.extend(self.vias.iter().map(|y| Rect::square(Point::new(self.x, *y), PAD)));
        // pads that stand closer than the met2 space join at full width, so that no notch opens
        let mut ys = self.vias.clone();
        ys.sort();
        for pair in ys.windows(2) {
            if pair[1] - pair[0] < PAD + MET2.space {
                shapes.push(vertical(self.x, pair[0], pair[1], PAD));
            }
        }
        shapes
    }
}

/// channel tracks from the bottom
fn tracks(side: Side) -> [String; 5] {
    ["in".to_string(), "inb".to_string(), side.stage(), Side::A.latch(), Side::B.latch()]
}

fn track_of(net: &str) -> Option<usize> {
    [Side::A, Side::B].iter().find_map(|side| tracks(*side).iter().position(|n| n == net))
}

/// fewest fingers within the widest
fn fingers(widths: (i64, i64), finger: i64, name: &str) -> Result<i64, String> {
    let count = (widths.0.max(widths.1) + finger - 1) / finger;
    for width in [widths.0, widths.1] {
        if width % (10 * count) != 0 {
            return Err(format!("{name}: a width of {} um makes no {count} fingers on the 10 nm grid", microns(width)));
        }
    }
    Ok(count)
}

impl Channel {
    fn columns(&self, side: Side) -> Result<Vec<Column>, String> {
        let (pull, (load_width, load_length)) = (self.pulldown, self.load);
        let mut columns = vec![Column {
            name: "latch",
            nfet: Mos::new(MosModel::NfetG5v0d10v5, pull, THICK.min_length, 1, false)?,
            pfet: Mos::new(MosModel::PfetG5v0d10v5, load_width, load_length, 1, false)?,
            gates: [if side == Side::A { "in" } else { "inb" }.to_string(), side.other().latch()],
            drain: side.latch(),
            gate_column: 0,
        }];
        let out = if side == Side::A { "outb" } else { "out" };
        let first = if side == Side::A { self.first_complement } else { self.first };
        for (name, widths, gate, drain) in [("first", first, side.latch(), side.stage()), ("last", self.last, side.stage(), out.to_string())] {
            let count = fingers(widths, self.finger, &self.name)?;
            columns.push(Column {
                name,
                nfet: Mos::new(MosModel::NfetG5v0d10v5, widths.0 / count, THICK.min_length, count as usize, false)?,
                pfet: Mos::new(MosModel::PfetG5v0d10v5, widths.1 / count, THICK.min_length, count as usize, false)?,
                gates: [gate.clone(), gate],
                drain,
                // gate via over the middle source
                gate_column: count as usize / 2 * 2,
            });
        }
        Ok(columns)
    }

    pub fn compile(&self, inverter: &Rc<Cell>) -> Result<Cell, String> {
        let mut cell = Cell::new(&self.name, &PORTS);
        // every gate strip stands the same height beyond its diffusion, whatever the width
        let probe = self.columns(Side::B)?.remove(0).nfet;
        let (strip_top, strip_centre) = (probe.gate().y1 - probe.width, probe.gate().centre().y - probe.width);
        let first_track = strip_top + MET2.space + PAD / 2;
        let top_pad = first_track + (tracks(Side::A).len() as i64 - 1) * TRACK_PITCH + PAD / 2;
        // pfet row above the channel
        let pfet_bottom = top_pad + MET2.space + PAD / 2 + strip_centre;

        let mut terminals: Vec<Terminal> = Vec::new();
        let (mut nfets, mut pfets, mut pfet_met1) = (Vec::new(), Vec::new(), Vec::new());
        let mut sources: Vec<(Rect, bool)> = Vec::new();
        let mut out_y = 0;
        for side in [Side::A, Side::B] {
            let mut x = GAP / 2;
            for column in self.columns(side)? {
                let (n, p) = (&column.nfet, &column.pfet);
                let tn = side.place(x, -n.width, false);
                let tp = side.place(x, pfet_bottom + p.width, true);
                let (n_name, p_name) = if column.name == "latch" {
                    (format!("pull_{}", side.suffix()), format!("load_{}", side.suffix()))
                } else {
                    (format!("{}_{}_n", column.name, side.suffix()), format!("{}_{}_p", column.name, side.suffix()))
                };
                cell.place(n, &n_name, tn, &[("d", &column.drain), ("g", &column.gates[0]), ("s", "vss"), ("b", "vss")])?;
                cell.place(p, &p_name, tp, &[("d", &column.drain), ("g", &column.gates[1]), ("s", "vddh"), ("b", "vddh")])?;
                for (mos, t, gate, is_n) in [(n, tn, &column.gates[0], true), (p, tp, &column.gates[1], false)] {
                    // gate strip out to its via
                    let strip = mos.gate();
                    let via_x = mos.column(column.gate_column).centre().x;
                    let reach = Rect::new(strip.x0.min(via_x - VIA1_REACH), strip.y0, strip.x1.max(via_x + VIA1_REACH), strip.y1);
                    cell.add(Layer::Met1, t.rect(&reach));
                    terminals.push(Terminal { net: gate.clone(), at: t.point(Point::new(via_x, strip.centre().y)), via: true });
                    for k in 0..mos.columns() {
                        let met1 = t.rect(&mos.column(k));
                        if Mos::terminal(k) == "d" {
                            if column.name == "last" && !is_n {
                                out_y = met1.centre().y;
                            }
                            terminals.push(Terminal { net: column.drain.clone(), at: met1.centre(), via: true });
                        } else {
                            sources.push((met1, is_n));
                        }
                    }
                    let diffusion = t.rect(&mos.diffusion());
                    if is_n {
                        nfets.push(diffusion);
                    } else {
                        pfets.push(diffusion);
                        pfet_met1.push(t.rect(&reach));
                    }
                }
                x += n.diffusion().width().max(p.diffusion().width()) + GAP;
            }
        }

        let track_y = |net: &str| match net {
            // the outputs run over the pfets
            "out" | "outb" => Some(out_y),
            _ => track_of(net).map(|k| first_track + k as i64 * TRACK_PITCH),
        };

        // n-well ring on vddh
        let bbox = |rects: &[Rect]| rects.iter().copied().reduce(|a, b| a.union(&b)).expect("a drawn device");
        let pfet_area = bbox(&pfets).grown(RING_CLEAR).union(&bbox(&pfet_met1).grown(MET1.space));
        let well_ring = GuardRing { inner: pfet_area, doping: Doping::N, oxide: THICK };
        cell.place(&well_ring, "well_ring", Transform::shift(0, 0), &[("tap", "vddh")])?;
        let well = well_ring.well().expect("an n ring has a well");
        let nfet_area = bbox(&nfets);
        cell.add(Layer::Nsdm, nfet_area.grown(IMPLANT_DIFF));
        cell.add(Layer::Psdm, bbox(&pfets).grown(IMPLANT_DIFF));
        let thick = well.union(&nfet_area.grown(RING_CLEAR - HVI_DIFF));
        cell.add(Layer::Hvi, thick);

        // inverter clear of the thick devices
        let inverter_well = inverter.shapes.iter().find(|s| s.layer == Layer::Nwell).map(|s| s.rect).ok_or("the inverter has no n-well")?;
        let inverter_in = inverter.pin_rect("in")?;
        let left = (well.x1 + HV_NWELL_SPACE).max(thick.x1 + HVI_LV_WELL).max(nfet_area.x1 + MV_DIFF_LV_WELL);
        let in_track = track_y("in").expect("a track for in");
        let ti = Transform::shift(left - inverter_well.x0, in_track - inverter_in.centre().y);
        cell.instance(inverter, "inverter", ti, &[("in", "in"), ("out", "inb"), ("vdd", "vdd"), ("vss", "vss")])?;
        // input via left of the inverter
        let in_strip = ti.rect(&inverter_in);
        let via_x = ti.rect(&inverter.bbox()).x0 - PAD / 2 - MET2.space;
        cell.add(Layer::Met1, Rect::new(via_x - VIA1_REACH, in_strip.y0, in_strip.x1, in_strip.y1));
        terminals.push(Terminal { net: "in".to_string(), at: Point::new(via_x, in_strip.centre().y), via: true });
        let inverter_out = ti.rect(&inverter.pin_rect("out")?);
        let middle = Point::new(inverter_out.centre().x / 10 * 10, inverter_out.centre().y / 10 * 10);
        terminals.push(Terminal { net: "inb".to_string(), at: middle, via: false });

        // drops and tracks
        let mut drops: Vec<Drop> = Vec::new();
        for terminal in &terminals {
            let track = track_y(&terminal.net).ok_or_else(|| format!("{}: the net {} has no track", self.name, terminal.net))?;
            let at = terminal.at;
            match drops.iter_mut().find(|d| d.net == terminal.net && d.x == at.x) {
                Some(drop) => {
                    drop.y0 = drop.y0.min(at.y);
                    drop.y1 = drop.y1.max(at.y);
                    drop.vias.push(at.y);
                }
                None => drops.push(Drop { net: terminal.net.clone(), x: at.x, y0: at.y.min(track), y1: at.y.max(track), vias: vec![at.y, track] }),
            }
            if terminal.via {
                cell.shapes.push(Shape::via(&VIA1, at));
            }
        }
        for (k, a) in drops.iter().enumerate() {
            for b in &drops[k + 1..] {
                let (ra, rb) = (a.rect(), b.rect());
                if ra.apart(&rb, MET2.space) {
                    continue;
                }
                // close drops of one net join
                let (y0, y1) = (ra.y0.max(rb.y0), ra.y1.min(rb.y1));
                if a.net != b.net || y0 >= y1 {
                    return Err(format!("{}: the drops of {} and {} at x = {} and {} um clash", self.name, a.net, b.net, microns(a.x), microns(b.x)));
                }
                cell.add(Layer::Met2, Rect::new(ra.x0.min(rb.x0), y0, ra.x1.max(rb.x1), y1));
            }
        }
        let mut pins: Vec<(String, Rect)> = Vec::new();
        for drop in &drops {
            let y = track_y(&drop.net).expect("a track");
            for rect in drop.shapes() {
                cell.add(Layer::Met2, rect);
            }
            cell.shapes.push(Shape::via(&VIA2, Point::new(drop.x, y)));
        }
        let nets: BTreeSet<&String> = drops.iter().map(|d| &d.net).collect();
        for net in nets {
            let xs: Vec<i64> = drops.iter().filter(|d| &d.net == net).map(|d| d.x).collect();
            let (x0, x1) = (xs.iter().min().expect("a drop"), xs.iter().max().expect("a drop"));
            let track = horizontal(track_y(net).expect("a track"), x0 - PAD / 2, x1 + PAD / 2, TRACK);
            match net.as_str() {
                "in" | "out" | "outb" => pins.push((net.clone(), track)),
                _ => cell.add(Layer::Met3, track),
            }
        }

        // the p+ ring is of thin oxide, so that hvi stays off the inverter
        let placed = ti.rect(&inverter.bbox());
        let inner = nfet_area.grown(RING_CLEAR).union(&well_ring.outer().grown(THICK_TAP_SPACE)).union(&placed.grown(RING_CLEAR));
        let substrate_ring = GuardRing { inner, doping: Doping::P, oxide: THIN };
        cell.place(&substrate_ring, "substrate_ring", Transform::shift(0, 0), &[("tap", "vss")])?;

        // sources to their rings
        let reach = GuardRing::WIDTH / 2;
        for (met1, is_n) in sources {
            let wire = if is_n { Rect::new(met1.x0, inner.y0 - reach, met1.x1, met1.y1) } else { Rect::new(met1.x0, met1.y0, met1.x1, pfet_area.y1 + reach) };
            cell.add(Layer::Met1, wire);
        }
        let inverter_vss = ti.rect(&inverter.pin_rect("vss")?);
        cell.add(Layer::Met1, Rect::new(inverter_vss.x0, inner.y0 - reach, inverter_vss.x1, inverter_vss.y1));

        // ports
        for (net, rect) in pins {
            cell.pin(&net, Layer::Met3, &[rect], Use::Signal);
        }
        cell.pin("vdd", Layer::Met1, &[ti.rect(&inverter.pin_rect("vdd")?)], Use::Power);
        cell.pin("vddh", Layer::Met1, &well_ring.sides(), Use::Power);
        cell.pin("vss", Layer::Met1, &substrate_ring.sides(), Use::Ground);
        cell.to_origin();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::clock::inv_lv;

    fn channel() -> Cell {
        ls_channel().compile(&Rc::new(inv_lv().compile().unwrap())).unwrap()
    }

    #[test]
    fn channel_lists_its_devices_with_their_nets_and_sizes() {
        let cell = channel();
        let find = |name: &str| cell.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name}"));
        assert_eq!(find("pull_a").nets, ["latch_a", "in", "vss", "vss"]);
        assert_eq!(find("pull_b").nets, ["latch_b", "inb", "vss", "vss"]);
        assert_eq!(find("load_a").nets, ["latch_a", "latch_b", "vddh", "vddh"]);
        assert_eq!(find("load_b").nets, ["latch_b", "latch_a", "vddh", "vddh"]);
        assert_eq!(find("first_b_p").nets, ["stage_b", "latch_b", "vddh", "vddh"]);
        assert_eq!(find("last_b_n_f2").nets, ["out", "stage_b", "vss", "vss"]);
        assert_eq!(find("last_a_p_f0").nets, ["outb", "stage_a", "vddh", "vddh"]);
        assert_eq!(find("pull_a").params, [("w".to_string(), "1.5".to_string()), ("l".to_string(), "0.5".to_string())]);
        assert_eq!(find("load_a").params, [("w".to_string(), "0.42".to_string()), ("l".to_string(), "0.5".to_string())]);
        let width = |prefix: &str| -> f64 {
            cell.devices.iter().filter(|d| d.name.starts_with(prefix)).map(|d| d.params[0].1.parse::<f64>().unwrap()).sum()
        };
        assert_eq!((width("last_a_n"), width("last_a_p")), (4.5, 10.5));
        assert_eq!(cell.devices.len(), 20);
        assert_eq!(cell.instances[0].nets, ["in", "inb", "vdd", "vss"]);
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        let cell = channel();
        assert!(cell.flattened().shapes.iter().all(|s| s.rect.on_grid()));
    }

    #[test]
    fn hvi_stays_off_the_inverter_well() {
        let cell = channel().flattened();
        let layer = |l: Layer| cell.shapes.iter().filter(|s| s.layer == l).map(|s| s.rect).collect::<Vec<_>>();
        let wells = layer(Layer::Nwell);
        let hvi = layer(Layer::Hvi);
        let low = wells.iter().filter(|w| hvi.iter().all(|h| w.apart(h, 1))).collect::<Vec<_>>();
        assert_eq!(low.len(), 1, "one well on vdd, the inverter's");
        assert!(hvi.iter().all(|h| low[0].apart(h, HVI_LV_WELL)));
        assert!(wells.iter().filter(|w| *w != low[0]).all(|w| w.apart(low[0], HV_NWELL_SPACE)));
    }

    #[test]
    fn widths_that_make_no_fingers_on_the_grid_are_refused() {
        let odd = Channel { last: (4505, 9000), ..ls_channel() };
        assert!(odd.compile(&Rc::new(inv_lv().compile().unwrap())).unwrap_err().contains("10 nm grid"));
        let narrow = Channel { pulldown: 410, ..ls_channel() };
        assert!(narrow.compile(&Rc::new(inv_lv().compile().unwrap())).unwrap_err().contains("finger width"));
        let halved = Channel { pulldown: 750, ..ls_channel() };
        assert!(halved.compile(&Rc::new(inv_lv().compile().unwrap())).is_ok());
    }
}
