use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::route::{horizontal, vertical};
use crate::switch::{tg_s1, TransmissionGate};
use crate::tech::{Layer, HV_NWELL_SPACE, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    P,
    N,
}

impl Half {
    pub const BOTH: [Half; 2] = [Half::P, Half::N];

    pub fn suffix(self) -> &'static str {
        match self {
            Half::P => "p",
            Half::N => "n",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Switch {
    Top,
    Share,
    SampleS,
    SampleF,
    Flip,
    DacP,
    DacZ,
    DacN,
}

impl Switch {
    /// the two summing-node switches, then the others in the order in which they fill the block
    pub const ALL: [Switch; 8] =
        [Switch::Top, Switch::Share, Switch::SampleF, Switch::Flip, Switch::SampleS, Switch::DacZ, Switch::DacP, Switch::DacN];

    pub fn name(self) -> &'static str {
        match self {
            Switch::Top => "top",
            Switch::Share => "share",
            Switch::SampleS => "sample_s",
            Switch::SampleF => "sample_f",
            Switch::Flip => "flip",
            Switch::DacP => "dac_p",
            Switch::DacZ => "dac_z",
            Switch::DacN => "dac_n",
        }
    }

    /// the net of strap b, on the capacitor side
    pub fn inner(self, half: Half) -> String {
        let suffix = half.suffix();
        match self {
            Switch::Top | Switch::Share => format!("sum{suffix}"),
            Switch::SampleF | Switch::Flip => format!("cf{suffix}"),
            Switch::SampleS | Switch::DacP | Switch::DacZ | Switch::DacN => format!("cs{suffix}"),
        }
    }

    /// the net of strap a, with the n half's DAC references swapped
    pub fn outer(self, half: Half) -> String {
        let suffix = half.suffix();
        match (self, half) {
            (Switch::Top | Switch::DacZ, _) => "vcm".to_string(),
            (Switch::Share, _) => format!("ampin{suffix}"),
            (Switch::SampleS | Switch::SampleF, _) => format!("vin{suffix}"),
            (Switch::Flip, _) => format!("vout{suffix}"),
            (Switch::DacP, Half::P) | (Switch::DacN, Half::N) => "vrefp".to_string(),
            (Switch::DacN, Half::P) | (Switch::DacP, Half::N) => "vrefn".to_string(),
        }
    }

    pub fn instance(self, half: Half) -> String {
        format!("{}_{}", self.name(), half.suffix())
    }
}

const SIGNALS: [&str; 11] = ["vinp", "vinn", "vrefp", "vrefn", "vcm", "sump", "sumn", "ampinp", "ampinn", "voutp", "voutn"];

/// bus rows under the switch block from the top, each with its net on the p and the n side
const BUSES: [(&str, &str); 8] = [
    ("vinp", "vinn"),
    ("voutp", "voutn"),
    ("ampinp", "ampinn"),
    ("vcm", "vcm"),
    ("vrefp", "vrefp"),
    ("vrefn", "vrefn"),
    ("vddh", "vddh"),
    ("vss", "vss"),
];

/// between the array's lowest bus and the switch block
const CHANNEL: i64 = 1000;
const TRACK: i64 = VIA2.size + 2 * VIA2.above;
/// met2 under a via1 and a via2, with the larger enclosure on every side
const PAD: i64 = VIA2.size + 2 * VIA2.below_end;
/// met4 under a via4 with a via3 beneath it
const STACK: i64 = VIA4.size + 2 * VIA4.below;
/// One femtofarad on the summing node costs 0.1 % of gain, so no bottom-plate, vin or vout track
/// runs nearer a summing-node track than this.
const SUM_CLEAR: i64 = 1200;
const BUS: i64 = 400;
const BUS_PITCH: i64 = 800;
const BUS_GAP: i64 = 600;
/// between the p and the n piece of a bus row
const BUS_SPLIT: i64 = 600;
const STUB: i64 = 600;
/// a via end with the larger enclosure of via3 in met3
const TRACK_END: i64 = VIA3.size / 2 + VIA3.below_end;

/// the units per capacitor that tg_s1 serves in the plan's first stage
pub const PLAN_UNITS: usize = 8;

pub fn name(stage: usize) -> String {
    format!("stage{stage}_core")
}

pub fn ports() -> Vec<String> {
    let mut ports: Vec<String> = SIGNALS.iter().map(|s| s.to_string()).collect();
    for half in Half::BOTH {
        for switch in Switch::ALL {
            let instance = switch.instance(half);
            ports.push(format!("{instance}_g"));
            ports.push(format!("{instance}_gb"));
        }
    }
    ports.extend(["vddh".to_string(), "vss".to_string()]);
    ports
}

/// The switch of a stage with units per capacitor, its widths those of the plan's first-stage
/// switch scaled by units over the eight units that it serves and rounded up to the 10 nm grid,
/// so that every stage settles with one time constant. A switch of eight units or fewer is named
/// after the stage it serves when the first stage has eight, tg_s1 to tg_s4, and a larger one
/// after its multiple of tg_s1.
pub fn switch(units: usize) -> TransmissionGate {
    let first = tg_s1();
    if units == PLAN_UNITS {
        return first;
    }
    let scaled = |width: i64| (width * units as i64 + 10 * PLAN_UNITS as i64 - 1) / (10 * PLAN_UNITS as i64) * 10;
    let name = if units < PLAN_UNITS {
        format!("tg_s{}", 1 + (PLAN_UNITS / units).trailing_zeros())
    } else {
        format!("tg_x{}", units / PLAN_UNITS)
    };
    TransmissionGate { name, nfet_width: scaled(first.nfet_width), pfet_width: scaled(first.pfet_width), ..first }
}

/// what the core reads from its switch cell
struct Gate {
    cell: Rc<Cell>,
    bbox: Rect,
    /// neighbouring columns share their outer ring
    pitch: i64,
    /// between rows, so that their n-wells keep the thick-oxide well space
    gap: i64,
    inner: Rect,
    strap_a: Rect,
    strap_b: Rect,
    g: Rect,
    gb: Rect,
    well_top: Rect,
    ring_top: Rect,
    ring_bottom: Rect,
}

impl Gate {
    fn read(cell: &Rc<Cell>) -> Result<Gate, String> {
        let name = &cell.name;
        let pins = |pin: &str| cell.pins.iter().filter(|p| p.name == pin).map(|p| p.rect).collect::<Vec<_>>();
        let first = |pin: &str| pins(pin).first().copied().ok_or_else(|| format!("{name} has no pin {pin}"));
        let sides = |pin: &str| pins(pin).into_iter().filter(|r| r.width() > r.height()).collect::<Vec<_>>();
        let top = |pin: &str| sides(pin).into_iter().max_by_key(|r| r.y0).ok_or_else(|| format!("{name} has no ring side for {pin}"));
        let bottom = |pin: &str| sides(pin).into_iter().min_by_key(|r| r.y0).ok_or_else(|| format!("{name} has no ring side for {pin}"));
        let upright: Vec<Rect> = pins("vss").into_iter().filter(|r| r.height() > r.width()).collect();
        let (Some(left), Some(right)) = (upright.iter().min_by_key(|r| r.x0), upright.iter().max_by_key(|r| r.x0)) else {
            return Err(format!("{name} has no upright vss ring sides"));
        };
        let bbox = cell.bbox();
        let wells: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Nwell).map(|s| s.rect).collect();
        let below = wells.iter().map(|w| w.y0 - bbox.y0).min().ok_or_else(|| format!("{name} has no n-well"))?;
        let above = wells.iter().map(|w| bbox.y1 - w.y1).min().unwrap_or(below);
        let ring_width = top("vss").map(|r| r.height())?;
        Ok(Gate {
            cell: Rc::clone(cell),
            bbox,
            pitch: right.x0 - left.x0,
            gap: (HV_NWELL_SPACE - below - above).max(0),
            inner: Rect::new(left.x1, bbox.y0 + ring_width, right.x0, bbox.y1 - ring_width),
            strap_a: first("a")?,
            strap_b: first("b")?,
            g: first("g")?,
            gb: first("gb")?,
            well_top: top("vddh")?,
            ring_top: top("vss")?,
            ring_bottom: bottom("vss")?,
        })
    }
}

/// the switches of each half in columns, column 0 beside the summing-node trunk
#[derive(Clone, Copy, Debug)]
struct Block {
    columns: usize,
    rows: usize,
}

impl Block {
    /// Column 0 holds the two summing-node switches alone, and the other six fill the rest.
    fn new(columns: usize) -> Block {
        Block { columns, rows: ((6 + columns - 2) / (columns - 1)).max(2) }
    }

    fn slot(&self, switch: Switch) -> (usize, usize) {
        let index = Switch::ALL.iter().position(|s| *s == switch).expect("a listed switch");
        match index {
            0 | 1 => (0, index),
            _ => (1 + (index - 2) % (self.columns - 1), (index - 2) / (self.columns - 1)),
        }
    }

    fn holds(&self, column: usize, row: usize) -> bool {
        Switch::ALL.iter().any(|s| self.slot(*s) == (column, row))
    }

    fn width(&self, gate: &Gate) -> i64 {
        2 * self.columns as i64 * gate.pitch + gate.bbox.width() - gate.pitch
    }

    fn height(&self, gate: &Gate) -> i64 {
        self.rows as i64 * gate.bbox.height() + (self.rows as i64 - 1) * gate.gap
    }

    fn area(&self, gate: &Gate, array: &Rect) -> i64 {
        let height = array.height() + CHANNEL + self.height(gate) + BUS_GAP + BUSES.len() as i64 * BUS_PITCH;
        self.width(gate).max(array.width()) * height
    }

    /// The p half is mirrored so that its pfets face outwards, and the n half is its mirror image.
    fn place(&self, gate: &Gate, half: Half, column: usize, row: usize) -> Transform {
        let left = -self.width(gate) / 2 + column as i64 * gate.pitch;
        let y = -(row as i64) * (gate.bbox.height() + gate.gap) - gate.bbox.height();
        match half {
            Half::P => Transform { dx: left + gate.bbox.width(), dy: y, flip_x: true, flip_y: false },
            Half::N => Transform::shift(-left - gate.bbox.width(), y),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Sum,
    Capacitor,
    Outside,
    Supply,
    /// a place kept over a gate strip for the via stack of a phase net
    Gate,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Via {
    /// a via2 onto a met2 strap
    Strap,
    /// a via1, met2 pad and via2 onto met1
    Ring,
}

/// a via of a track on the p half and the x range that it allows
#[derive(Clone, Copy, Debug)]
struct Stop {
    y: i64,
    x0: i64,
    x1: i64,
    via: Via,
}

/// A vertical met3 track over one column of the p half, drawn mirrored on the n half.
#[derive(Clone, Debug)]
struct Track {
    nets: [String; 2],
    kind: Kind,
    stops: Vec<Stop>,
    /// the bottom-plate bus of each half that a capacitor track rises to
    array_bus: Option<[Rect; 2]>,
    /// the bus row of each half under the block that a track falls to
    bus: Option<[i64; 2]>,
    /// the channel height where the vss track meets the array's ring
    channel: Option<i64>,
    x: i64,
}

impl Track {
    fn ends(&self) -> (i64, i64) {
        let buses = self.array_bus.into_iter().flatten().map(|bus| bus.centre().y);
        let ys = self.stops.iter().map(|s| s.y).chain(buses).chain(self.bus.into_iter().flatten());
        let ys: Vec<i64> = ys.chain(self.channel).collect();
        (ys.iter().min().expect("a track with a via") - TRACK_END, ys.iter().max().expect("a track with a via") + TRACK_END)
    }

    /// a bottom-plate, vin or vout track, which the summing node keeps away from
    fn loud(&self) -> bool {
        self.kind == Kind::Capacitor || (self.kind == Kind::Outside && ["vin", "vout"].iter().any(|n| self.nets[0].starts_with(n)))
    }

    fn range(&self, inner: &Rect) -> (i64, i64) {
        let low = self.stops.iter().map(|s| s.x0).chain([inner.x0]).max().expect("a range");
        let high = self.stops.iter().map(|s| s.x1).chain([inner.x1]).min().expect("a range");
        (low, high)
    }

    /// whether two tracks of one column at their x come too near
    fn clashes(&self, other: &Track, x: i64) -> bool {
        let ((low, high), (other_low, other_high)) = (self.ends(), other.ends());
        if high + MET3.space <= other_low || other_high + MET3.space <= low {
            return false;
        }
        let sum = (self.kind == Kind::Sum && other.loud()) || (other.kind == Kind::Sum && self.loud());
        (x - other.x).abs() < TRACK + if sum { SUM_CLEAR } else { MET3.space }
    }
}

fn pad(layer: Layer, x: i64, y: i64, side: i64) -> Shape {
    Shape::new(layer, Rect::square(Point::new(x, y), side))
}

/// a via1 and a via2 on one met2 pad, from met1 up to a track
fn stack(x: i64, y: i64) -> [Shape; 3] {
    [Shape::via(&VIA1, Point::new(x, y)), pad(Layer::Met2, x, y, PAD), Shape::via(&VIA2, Point::new(x, y))]
}

/// the array as placed in the core
struct Placed {
    array: Rc<Cell>,
    t: Transform,
}

impl Placed {
    fn pins(&self, name: &str) -> Vec<Rect> {
        self.array.pins.iter().filter(|p| p.name == name).map(|p| self.t.rect(&p.rect)).collect()
    }

    fn pin(&self, name: &str) -> Result<Rect, String> {
        self.pins(name).first().copied().ok_or_else(|| format!("{} has no pin {name}", self.array.name))
    }

    fn shapes(&self, layer: Layer) -> Vec<Rect> {
        self.array.shapes.iter().filter(|s| s.layer == layer).map(|s| self.t.rect(&s.rect)).collect()
    }

    /// the vss line of the dummy ring along the array's bottom
    fn bottom_line(&self) -> Result<Rect, String> {
        self.pins("vss").into_iter().min_by_key(|r| (r.y0, -r.width())).ok_or_else(|| format!("{} has no vss line", self.array.name))
    }
}

/// the x at which a track passes its own checks and clears every track placed before it
fn assign(track: &Track, placed: &[Track], inner: &Rect, legal: &dyn Fn(&Track, i64) -> bool, near: Option<i64>) -> Option<i64> {
    let (low, high) = track.range(inner);
    let mut candidates: Vec<i64> = (low / 10..=high / 10).map(|k| k * 10).filter(|x| *x >= low && *x <= high).collect();
    if let Some(target) = near {
        candidates.sort_by_key(|x| (x - target).abs());
    }
    candidates.into_iter().find(|x| legal(track, *x) && placed.iter().all(|other| !track.clashes(other, *x)))
}

fn draw(stage: usize, array: &Rc<Cell>, gate: &Gate, block: Block) -> Result<Cell, String> {
    let ports = ports();
    let names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut cell = Cell::new(name(stage), &names);
    let a = array.bbox();
    let placed = Placed { array: Rc::clone(array), t: Transform::shift(-(a.width() / 10 * 5) - a.x0, CHANNEL - a.y0) };
    let nets: Vec<(&str, &str)> = ["sump", "sumn", "csp", "cfp", "csn", "cfn", "vss"].iter().map(|n| (*n, *n)).collect();
    cell.instance(array, "array", placed.t, &nets)?;

    // switches and their gate ports
    for half in Half::BOTH {
        for switch in Switch::ALL {
            let (column, row) = block.slot(switch);
            let t = block.place(gate, half, column, row);
            let instance = switch.instance(half);
            let (inner, outer) = (switch.inner(half), switch.outer(half));
            let (g, gb) = (format!("{instance}_g"), format!("{instance}_gb"));
            let bound = [("a", outer.as_str()), ("b", inner.as_str()), ("g", &g), ("gb", &gb), ("vddh", "vddh"), ("vss", "vss")];
            cell.instance(&gate.cell, &instance, t, &bound)?;
            cell.pin(&g, Layer::Met1, &[t.rect(&gate.g)], Use::Signal);
            cell.pin(&gb, Layer::Met1, &[t.rect(&gate.gb)], Use::Signal);
        }
    }

    // The p+ rings of two rows join across the gap in tap and met1, so that the rings of a half
    // form one mesh and one vss track serves them all.
    for half in Half::BOTH {
        for column in 0..block.columns {
            for row in 0..block.rows - 1 {
                if gate.gap > 0 && block.holds(column, row) && block.holds(column, row + 1) {
                    let (upper, lower) = (block.place(gate, half, column, row), block.place(gate, half, column, row + 1));
                    let (above, below) = (upper.rect(&gate.bbox), lower.rect(&gate.bbox));
                    let fill = Rect::new(above.x0, below.y1, above.x1, above.y0);
                    let (top, bottom) = (lower.rect(&gate.ring_top), upper.rect(&gate.ring_bottom));
                    let bridge = Rect::new(top.x0, top.y0, top.x1, bottom.y1);
                    cell.add(Layer::Psdm, fill);
                    cell.add(Layer::Hvi, fill);
                    cell.add(Layer::Tap, bridge);
                    cell.add(Layer::Met1, bridge);
                }
            }
        }
    }

    // bus rows under the block
    let (block_width, block_height) = (block.width(gate), block.height(gate));
    let bus_y = |row: usize| -block_height - BUS_GAP - BUS / 2 - row as i64 * BUS_PITCH;
    let row_of = |net: &str| BUSES.iter().position(|(p, n)| *p == net || *n == net).expect("a net with a bus row");
    let (left, right) = (-block_width / 2, block_width / 2);
    for (row, (p, n)) in BUSES.iter().enumerate() {
        let usage = match *p {
            "vddh" => Use::Power,
            "vss" => Use::Ground,
            _ => Use::Signal,
        };
        let y = bus_y(row);
        if p == n {
            cell.pin(p, Layer::Met2, &[horizontal(y, left, right, BUS)], usage);
        } else {
            cell.pin(p, Layer::Met2, &[horizontal(y, left, -BUS_SPLIT / 2, BUS)], usage);
            cell.pin(n, Layer::Met2, &[horizontal(y, BUS_SPLIT / 2, right, BUS)], usage);
        }
    }

    // bottom-plate buses that reach across a block wider than the array
    let mut plates = Vec::new();
    for net in ["csp", "cfp", "csn", "cfn"] {
        let bus = placed.pin(net)?;
        let reach = Rect::new(bus.x0.min(left), bus.y0, bus.x1.max(right), bus.y1);
        if reach != bus {
            cell.add(Layer::Met1, reach);
        }
        plates.push((net, reach));
    }
    let plate = |net: &str| plates.iter().find(|(name, _)| *name == net).map(|(_, bus)| *bus).expect("a bottom-plate net");

    // tracks of the p half, column by column
    let met2 = placed.shapes(Layer::Met2);
    let line = placed.bottom_line()?;
    let met4: Vec<Rect> = placed.shapes(Layer::Met4).into_iter().filter(|r| *r != line).collect();
    let trunk = [placed.pin("sump")?, placed.pin("sumn")?];
    let mirror = |x: i64, half: Half| if half == Half::P { x } else { -x };
    let reach = VIA1.size / 2 + VIA1.below_end;
    let landing = |x: i64, bus: &Rect| {
        let on = bus.x0 + reach <= x && x <= bus.x1 - reach;
        on && met2.iter().all(|wire| Rect::square(Point::new(x, bus.centre().y), PAD).apart(wire, MET2.space))
    };
    let stub = |x: i64, y: i64| Rect::new(x - STUB / 2, y - VIA3.size / 2 - VIA3.above, x + STUB / 2, line.y0);
    let legal = |track: &Track, x: i64| {
        let lands = track.array_bus.map_or(true, |buses| landing(x, &buses[0]) && landing(-x, &buses[1]));
        let ties = track.channel.map_or(true, |y| [x, -x].iter().all(|x| met4.iter().all(|r| stub(*x, y).apart(r, MET4.space))));
        lands && ties
    };
    let mut tracks: Vec<Track> = Vec::new();
    for column in 0..block.columns {
        let mut column_tracks: Vec<Track> = Vec::new();
        let mut add = |nets: [String; 2], kind: Kind, stop: Stop| match column_tracks.iter_mut().find(|t| t.nets == nets) {
            Some(track) => track.stops.push(stop),
            None => column_tracks.push(Track { nets, kind, stops: vec![stop], array_bus: None, bus: None, channel: None, x: 0 }),
        };
        let mut inner = Rect::new(0, 0, 1, 1);
        let mut kept: Vec<Track> = Vec::new();
        for switch in Switch::ALL.into_iter().filter(|s| block.slot(*s).0 == column) {
            let t = block.place(gate, Half::P, column, block.slot(switch).1);
            inner = t.rect(&gate.inner);
            for strip in [gate.g, gate.gb] {
                let centre = t.rect(&strip).centre();
                let stop = Stop { y: centre.y, x0: centre.x, x1: centre.x, via: Via::Strap };
                let nets = [String::new(), String::new()];
                kept.push(Track { nets, kind: Kind::Gate, stops: vec![stop], array_bus: None, bus: None, channel: None, x: centre.x });
            }
            let stop = |rect: &Rect, via: Via| {
                let end = match via {
                    Via::Strap => VIA2.size / 2 + VIA2.below_end,
                    Via::Ring => VIA1.size / 2 + VIA1.below_end,
                };
                let r = t.rect(rect);
                Stop { y: r.centre().y, x0: r.x0 + end, x1: r.x1 - end, via }
            };
            let kind = if matches!(switch, Switch::Top | Switch::Share) { Kind::Sum } else { Kind::Capacitor };
            add([switch.inner(Half::P), switch.inner(Half::N)], kind, stop(&gate.strap_b, Via::Strap));
            add([switch.outer(Half::P), switch.outer(Half::N)], Kind::Outside, stop(&gate.strap_a, Via::Strap));
            add(["vddh".to_string(), "vddh".to_string()], Kind::Supply, stop(&gate.well_top, Via::Ring));
            if column == 0 {
                add(["vss".to_string(), "vss".to_string()], Kind::Supply, stop(&gate.ring_top, Via::Ring));
            }
        }
        // keep clear of the neighbouring column's tracks across the shared ring
        let margin = MET3.space / 2 + TRACK / 2;
        let inner = Rect::new(inner.x0 + margin, inner.y0, inner.x1 - margin, inner.y1);
        for track in &mut column_tracks {
            match track.kind {
                Kind::Capacitor => track.array_bus = Some([plate(&track.nets[0]), plate(&track.nets[1])]),
                Kind::Outside | Kind::Supply => track.bus = Some([bus_y(row_of(&track.nets[0])), bus_y(row_of(&track.nets[1]))]),
                Kind::Sum | Kind::Gate => {}
            }
            if column == 0 && track.nets[0] == "vss" {
                track.channel = Some(CHANNEL / 2);
            }
        }
        let order = |t: &Track| match (t.kind, t.nets[0].as_str()) {
            (Kind::Sum, _) => 0,
            (Kind::Supply, "vddh") => 1,
            (Kind::Capacitor, _) => 2,
            (Kind::Outside, _) => 3,
            (Kind::Supply, _) => 4,
            (Kind::Gate, _) => 5,
        };
        column_tracks.sort_by_key(order);
        let mut done: Vec<Track> = kept;
        for mut track in column_tracks {
            let near = (track.kind == Kind::Sum).then(|| trunk[0].centre().x);
            let Some(x) = assign(&track, &done, &inner, &legal, near) else {
                return Err(format!("column {column} has no room for the {} track", track.nets[0]));
            };
            track.x = x;
            done.push(track);
        }
        tracks.extend(done.into_iter().filter(|t| t.kind != Kind::Gate));
    }

    // tracks, their vias and their ends on both halves
    for track in &tracks {
        for (index, half) in Half::BOTH.into_iter().enumerate() {
            let x = mirror(track.x, half);
            let mut ys: Vec<i64> = track.stops.iter().map(|s| s.y).collect();
            for stop in &track.stops {
                match stop.via {
                    Via::Ring => cell.shapes.extend(stack(x, stop.y)),
                    Via::Strap => cell.shapes.push(Shape::via(&VIA2, Point::new(x, stop.y))),
                }
            }
            if let Some(buses) = track.array_bus {
                let y = buses[index].centre().y;
                cell.shapes.extend(stack(x, y));
                ys.push(y);
            }
            if let Some(buses) = track.bus {
                cell.shapes.push(Shape::via(&VIA2, Point::new(x, buses[index])));
                ys.push(buses[index]);
            }
            if let Some(y) = track.channel {
                cell.shapes.push(Shape::via(&VIA3, Point::new(x, y)));
                cell.add(Layer::Met4, stub(x, y).union(&Rect::new(x - STUB / 2, line.y0, x + STUB / 2, line.y0 + STUB)));
                ys.push(y);
            }
            if track.kind == Kind::Sum {
                // The summing node reaches its trunk at the top switch's strap. The met5 turns in
                // the channel, so that it crosses the bottom-plate tracks there and runs along none.
                let y = *ys.iter().max().expect("a summing-node via");
                let trunk = trunk[index];
                let (half_width, turn) = (MET5.width / 2, CHANNEL / 2);
                cell.shapes.push(Shape::via(&VIA3, Point::new(x, y)));
                cell.shapes.push(pad(Layer::Met4, x, y, STACK));
                cell.shapes.push(Shape::via(&VIA4, Point::new(x, y)));
                cell.add(Layer::Met5, Rect::new(trunk.x0, turn - half_width, trunk.x1, trunk.y0 + MET5.width));
                cell.add(Layer::Met5, Rect::new(trunk.x0.min(x - half_width), turn - half_width, trunk.x1.max(x + half_width), turn + half_width));
                cell.add(Layer::Met5, Rect::new(x - half_width, y - half_width, x + half_width, turn + half_width));
            }
            let (low, high) = (ys.iter().min().expect("a via"), ys.iter().max().expect("a via"));
            cell.add(Layer::Met3, vertical(x, low - TRACK_END, high + TRACK_END, TRACK));
        }
    }

    // ports on the trunks
    cell.pin("sump", Layer::Met5, &[trunk[0]], Use::Signal);
    cell.pin("sumn", Layer::Met5, &[trunk[1]], Use::Signal);
    cell.capacitors = array.capacitors.clone();
    cell.to_origin();
    Ok(cell)
}

/// The core of stage k: its array above a block of its switches, wired to the array's
/// bottom-plate buses and summing-node trunks, with the outside nets on buses beneath. The block
/// takes the number of columns that gives the least area and can be wired.
pub fn compile(stage: usize, array: &Rc<Cell>, gate: &Rc<Cell>) -> Result<Cell, String> {
    let gate = Gate::read(gate)?;
    let a = array.bbox();
    let mut blocks: Vec<Block> = (2..=7).map(Block::new).collect();
    blocks.sort_by_key(|b| (b.area(&gate, &a), b.columns));
    let mut refused = Vec::new();
    for block in blocks {
        match draw(stage, array, &gate, block) {
            Ok(cell) => return Ok(cell),
            Err(reason) => refused.push(format!("{} columns: {reason}", block.columns)),
        }
    }
    Err(format!("{}: no switch block could be wired ({})", name(stage), refused.join("; ")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array;

    fn core(stage: usize) -> Cell {
        let units = 8 >> (stage - 1);
        let array = Rc::new(array::compile(units, 5440).unwrap());
        let gate = Rc::new(switch(units).compile().unwrap());
        compile(stage, &array, &gate).unwrap()
    }

    fn track(kind: Kind, x: i64, y0: i64, y1: i64) -> Track {
        let stop = |y| Stop { y, x0: -10_000, x1: 10_000, via: Via::Strap };
        let nets = ["net".to_string(), "net".to_string()];
        Track { nets, kind, stops: vec![stop(y0), stop(y1)], array_bus: None, bus: None, channel: None, x }
    }

    #[test]
    fn switch_set_follows_the_plan_table() {
        let nets = |half| Switch::ALL.map(|s| (s.name(), s.inner(half), s.outer(half)));
        let p = nets(Half::P);
        assert_eq!(p[0], ("top", "sump".to_string(), "vcm".to_string()));
        assert_eq!(p[1], ("share", "sump".to_string(), "ampinp".to_string()));
        assert_eq!(p[3], ("flip", "cfp".to_string(), "voutp".to_string()));
        assert_eq!((p[6].2.as_str(), p[7].2.as_str()), ("vrefp", "vrefn"));
        let n = nets(Half::N);
        assert_eq!((n[6].0, n[6].1.as_str(), n[6].2.as_str()), ("dac_p", "csn", "vrefn"));
        assert_eq!((n[7].0, n[7].2.as_str()), ("dac_n", "vrefp"));
        assert_eq!(n[5].2, "vcm");
    }

    #[test]
    fn switches_scale_with_their_units() {
        let widths: Vec<(i64, i64)> = [8, 4, 2, 1].iter().map(|n| (switch(*n).nfet_width, switch(*n).pfet_width)).collect();
        assert_eq!(widths, [(15_000, 30_000), (7500, 15_000), (3750, 7500), (1880, 3750)]);
        let names: Vec<String> = [16, 8, 4, 1].iter().map(|n| switch(*n).name).collect();
        assert_eq!(names, ["tg_x2", "tg_s1", "tg_s2", "tg_s4"]);
        assert_eq!((switch(64).nfet_width, switch(64).pfet_width), (120_000, 240_000));
        let least = TransmissionGate { nfet_width: 15_000 / 32, pfet_width: 30_000 / 32, ..tg_s1() };
        assert!(least.compile().is_err(), "an eighth of tg_s4 cannot hold its straps");
    }

    #[test]
    fn column_zero_holds_the_summing_node_switches_alone() {
        for columns in 2..=7 {
            let block = Block::new(columns);
            let slots: Vec<(usize, usize)> = Switch::ALL.iter().map(|s| block.slot(*s)).collect();
            assert_eq!(&slots[..2], &[(0, 0), (0, 1)]);
            assert!(slots[2..].iter().all(|(column, row)| *column > 0 && *row < block.rows && *column < columns));
            let mut unique = slots.clone();
            unique.sort();
            unique.dedup();
            assert_eq!(unique.len(), 8, "{columns} columns");
        }
    }

    #[test]
    fn first_core_binds_every_switch_to_its_nets() {
        let cell = core(1);
        assert_eq!(cell.ports.len(), 11 + 32 + 2);
        assert_eq!(cell.instances.len(), 17);
        let bound = |name: &str| cell.instances.iter().find(|i| i.name == name).unwrap().nets.clone();
        assert_eq!(bound("dac_n_n"), ["vrefp", "csn", "dac_n_n_g", "dac_n_n_gb", "vddh", "vss"]);
        assert_eq!(bound("flip_p"), ["voutp", "cfp", "flip_p_g", "flip_p_gb", "vddh", "vss"]);
        assert!(cell.instances.iter().filter(|i| i.name != "array").all(|i| i.cell.name == "tg_s1"));
        assert_eq!(bound("array"), ["sump", "sumn", "csp", "cfp", "csn", "cfn", "vss"]);
    }

    #[test]
    fn every_core_lies_on_the_grid_and_mirrors_its_tracks() {
        for stage in 1..=4 {
            let cell = core(stage);
            assert!(cell.shapes.iter().all(|s| s.rect.on_grid()), "stage {stage}");
            let axis = cell.instances.iter().find(|i| i.name == "top_p").unwrap().transform.dx
                + cell.instances.iter().find(|i| i.name == "top_n").unwrap().transform.dx;
            let mut xs: Vec<(i64, i64)> = cell.shapes.iter().filter(|s| s.layer == Layer::Met3).map(|s| (s.rect.x0, s.rect.x1)).collect();
            let mut mirrored: Vec<(i64, i64)> = xs.iter().map(|(x0, x1)| (axis - x1, axis - x0)).collect();
            xs.sort();
            mirrored.sort();
            assert_eq!(xs, mirrored, "stage {stage}");
        }
    }

    #[test]
    fn thick_oxide_wells_of_two_switches_touch_or_keep_their_space() {
        for stage in 1..=4 {
            let cell = core(stage);
            let well = |cell: &Cell| cell.shapes.iter().filter(|s| s.layer == Layer::Nwell).map(|s| s.rect).reduce(|a, b| a.union(&b));
            let wells: Vec<Rect> =
                cell.instances.iter().filter(|i| i.name != "array").map(|i| i.transform.rect(&well(&i.cell).unwrap())).collect();
            assert_eq!(wells.len(), 16);
            for (k, a) in wells.iter().enumerate() {
                for b in &wells[k + 1..] {
                    assert!(a.apart(b, HV_NWELL_SPACE), "stage {stage}: {a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn every_gate_strip_keeps_room_for_a_via_stack() {
        for stage in 1..=4 {
            let cell = core(stage);
            let flat = cell.flattened();
            let metal = |layer: Layer| flat.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect::<Vec<_>>();
            let (met2, met3) = (metal(Layer::Met2), metal(Layer::Met3));
            for pin in cell.pins.iter().filter(|p| p.layer == Layer::Met1) {
                let centre = pin.rect.centre();
                assert!(met3.iter().all(|r| Rect::square(centre, TRACK).apart(r, MET3.space)), "stage {stage} {}", pin.name);
                let own = |r: &Rect| r.x0 <= centre.x && centre.x <= r.x1 && r.y0 <= centre.y && centre.y <= r.y1;
                let pads = met2.iter().filter(|r| !own(r));
                assert!(pads.clone().all(|r| Rect::square(centre, PAD).apart(r, MET2.space)), "stage {stage} {}", pin.name);
            }
        }
    }

    #[test]
    fn first_core_stacks_its_switches_in_three_columns() {
        let cell = core(1);
        let b = cell.bbox();
        assert!(b.width() < 75_000 && b.height() < 85_000, "{b:?}");
        let columns: std::collections::BTreeSet<i64> = cell.instances.iter().filter(|i| i.name != "array").map(|i| i.transform.dx).collect();
        assert_eq!(columns.len(), 6);
    }

    #[test]
    fn summing_node_tracks_keep_their_clearance_from_signals_only() {
        let sum = track(Kind::Sum, 0, 0, 5000);
        let edge = TRACK + SUM_CLEAR;
        assert!(sum.clashes(&track(Kind::Capacitor, edge - 10, 0, 5000), 0));
        assert!(track(Kind::Capacitor, 0, 0, 5000).clashes(&Track { x: 0, ..sum.clone() }, edge - 10));
        assert!(!sum.clashes(&track(Kind::Outside, TRACK + MET3.space, 0, 5000), 0), "vcm and ampin may stand beside it");
        let vin = Track { nets: ["vinp".to_string(), "vinn".to_string()], ..track(Kind::Outside, edge - 10, 0, 5000) };
        assert!(sum.clashes(&vin, 0));
        assert!(!sum.clashes(&Track { x: edge, ..vin }, 0));
        assert!(!sum.clashes(&track(Kind::Supply, TRACK + MET3.space, 0, 5000), 0));
        assert!(sum.clashes(&track(Kind::Supply, TRACK + MET3.space - 10, 0, 5000), 0));
        let apart = 5000 + 2 * TRACK_END + MET3.space;
        assert!(!sum.clashes(&track(Kind::Capacitor, 0, apart, apart + 5000), 0));
        assert!(sum.clashes(&track(Kind::Capacitor, 0, apart - 10, apart + 5000), 0));
    }

    #[test]
    fn a_track_takes_the_first_x_that_its_checks_allow() {
        let inner = Rect::new(0, 0, 10_000, 1);
        let placed = [track(Kind::Capacitor, 300, 0, 5000)];
        let any = |_: &Track, _: i64| true;
        assert_eq!(assign(&track(Kind::Outside, 0, 0, 5000), &placed, &inner, &any, None), Some(300 + TRACK + MET3.space));
        assert_eq!(assign(&track(Kind::Sum, 0, 0, 5000), &placed, &inner, &any, Some(1000)), Some(300 + TRACK + SUM_CLEAR));
        let odd = |_: &Track, x: i64| x % 1000 == 500;
        assert_eq!(assign(&track(Kind::Outside, 0, 0, 5000), &placed, &inner, &odd, None), Some(1500));
        let refuse = |_: &Track, _: i64| false;
        assert_eq!(assign(&track(Kind::Outside, 0, 0, 5000), &placed, &inner, &refuse, None), None);
    }
}
