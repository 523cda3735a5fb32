use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::route::{horizontal, vertical, PAD, TRACK};
use crate::leaf::microns;
use crate::switch::{holds_straps, tg_s1, TransmissionGate};
use crate::tech::{mim_ff, Layer, HV_NWELL_SPACE, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4};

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

    /// strap b's net, on the capacitor side
    pub fn inner(self, half: Half) -> String {
        let suffix = half.suffix();
        match self {
            Switch::Top | Switch::Share => format!("sum{suffix}"),
            Switch::SampleF | Switch::Flip => format!("cf{suffix}"),
            Switch::SampleS | Switch::DacP | Switch::DacZ | Switch::DacN => format!("cs{suffix}"),
        }
    }

    /// strap a's net, where the n half swaps vrefp and vrefn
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

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Place {
    switch: Switch,
    twin: bool,
}

impl Place {
    const fn of(switch: Switch) -> Place {
        Place { switch, twin: false }
    }

    fn instance(self, half: Half) -> String {
        match self.twin {
            false => self.switch.instance(half),
            true => format!("{}_twin_{}", self.switch.name(), half.suffix()),
        }
    }
}

/// summing-node switches, then the fill order
const PLACES: [Place; 9] = [
    Place::of(Switch::Top),
    // top carries both capacitors of its half, so it stands twice
    Place { switch: Switch::Top, twin: true },
    Place::of(Switch::Share),
    Place::of(Switch::SampleF),
    Place::of(Switch::Flip),
    Place::of(Switch::SampleS),
    Place::of(Switch::DacZ),
    Place::of(Switch::DacP),
    Place::of(Switch::DacN),
];
const SUMMING: usize = 3;

const SIGNALS: [&str; 11] = ["vinp", "vinn", "vrefp", "vrefn", "vcm", "sump", "sumn", "ampinp", "ampinn", "voutp", "voutn"];

/// bus rows from the top, p and n nets
const BUSES: [(&str, &str); 8] = [
    // ampin reaches only under column 0, and vcm parts it from every other signal
    ("ampinp", "ampinn"),
    ("vcm", "vcm"),
    ("vinp", "vinn"),
    ("voutp", "voutn"),
    ("vrefp", "vrefp"),
    ("vrefn", "vrefn"),
    ("vddh", "vddh"),
    ("vss", "vss"),
];

/// array's lowest bus to the block
const CHANNEL: i64 = 1000;
/// met4 between via3 and via4
const STACK: i64 = VIA4.size + 2 * VIA4.below;
/// A femtofarad on the summing node costs 0.1 % of gain, so no loud track comes nearer.
const SUM_CLEAR: i64 = 1200;
const BUS: i64 = 400;
const BUS_PITCH: i64 = 800;
const BUS_GAP: i64 = 600;
/// between a row's p and n pieces
const BUS_SPLIT: i64 = 600;
const STUB: i64 = 600;
/// via3 centre to a track's end
const TRACK_END: i64 = VIA3.size / 2 + VIA3.below_end;

/// the first stage that tg_s1 serves
const FIRST_UNITS: usize = 8;
const FIRST_SIDE: i64 = 5440;

pub fn first_capacitor_ff() -> f64 {
    FIRST_UNITS as f64 * mim_ff(FIRST_SIDE, FIRST_SIDE)
}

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

/// stage k's switch, scaled from tg_s1
pub fn switch(stage: usize, capacitor_ff: f64) -> TransmissionGate {
    let first = tg_s1();
    // widths go with capacitance, so that every stage samples with the first stage's time constant
    let scale = capacitor_ff / first_capacitor_ff();
    // the specification bounds tg_s1's on-resistance, so the first stage takes no less
    let scale = if stage == 1 { scale.max(1.0) } else { scale };
    let width = |width: i64| {
        let scaled = (width as f64 * scale - 1e-6).ceil() as i64;
        let fingers = (scaled + first.finger - 1) / first.finger;
        let least = (scaled + 10 * fingers - 1) / (10 * fingers) * 10;
        // some fingers wider than the least cannot hold both straps
        fingers * (least..).step_by(10).find(|finger| holds_straps(*finger)).expect("a finger that holds both straps")
    };
    let (nfet_width, pfet_width) = (width(first.nfet_width), width(first.pfet_width));
    // named by octaves of tg_s1
    let octaves = scale.log2();
    let name = match octaves.round() as i32 {
        _ if (octaves - octaves.round()).abs() > 1e-9 => format!("tg_n{}", microns(nfet_width).replace('.', "p")),
        0 => return first,
        k if k < 0 => format!("tg_s{}", 1 - k),
        k => format!("tg_x{}", 1 << k),
    };
    TransmissionGate { name, nfet_width, pfet_width, ..first }
}

/// the switch cell as read
struct Gate {
    cell: Rc<Cell>,
    bbox: Rect,
    /// neighbouring columns share their outer ring
    pitch: i64,
    /// keeps the thick-oxide well space
    gap: i64,
    ring_width: i64,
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
        let pins = |pin: &str| cell.pin_rects(pin);
        let first = |pin: &str| cell.pin_rect(pin);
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
            ring_width,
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

/// switch columns, column 0 by the trunk
#[derive(Clone, Copy, Debug)]
struct Block {
    columns: usize,
    rows: usize,
    /// gap between columns, filled and bridged
    spread: i64,
}

impl Block {
    /// summing-node switches alone in column 0
    fn new(columns: usize, spread: i64) -> Block {
        let others = PLACES.len() - SUMMING;
        Block { columns, rows: ((others + columns - 2) / (columns - 1)).max(SUMMING), spread }
    }

    fn step(&self, gate: &Gate) -> i64 {
        gate.pitch + self.spread
    }

    fn slot(&self, place: Place) -> (usize, usize) {
        let index = PLACES.iter().position(|p| *p == place).expect("a listed place");
        match index.checked_sub(SUMMING) {
            None => (0, index),
            Some(other) => (1 + other % (self.columns - 1), other / (self.columns - 1)),
        }
    }

    fn holds(&self, column: usize, row: usize) -> bool {
        PLACES.iter().any(|p| self.slot(*p) == (column, row))
    }

    fn width(&self, gate: &Gate) -> i64 {
        2 * self.columns as i64 * self.step(gate) + gate.bbox.width() - self.step(gate)
    }

    fn height(&self, gate: &Gate) -> i64 {
        self.rows as i64 * gate.bbox.height() + (self.rows as i64 - 1) * gate.gap
    }

    fn area(&self, gate: &Gate, array: &Rect) -> i64 {
        let height = array.height() + CHANNEL + self.height(gate) + BUS_GAP + BUSES.len() as i64 * BUS_PITCH;
        self.width(gate).max(array.width()) * height
    }

    /// p half mirrored, pfets facing outwards
    fn place(&self, gate: &Gate, half: Half, column: usize, row: usize) -> Transform {
        let left = -self.width(gate) / 2 + column as i64 * self.step(gate);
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
    /// room kept over a gate strip
    Gate,
    /// met3 joining a twin's gate strips
    Phase,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Via {
    /// a via2 onto a met2 strap
    Strap,
    /// via1, met2 pad and via2
    Ring,
}

/// track via and allowed x range
#[derive(Clone, Copy, Debug)]
struct Stop {
    y: i64,
    x0: i64,
    x1: i64,
    via: Via,
}

/// p-half met3 track, mirrored on n
#[derive(Clone, Debug)]
struct Track {
    nets: [String; 2],
    kind: Kind,
    stops: Vec<Stop>,
    /// bottom-plate bus of each half
    array_bus: Option<[Rect; 2]>,
    /// bus row of each half
    bus: Option<[i64; 2]>,
    /// vss tie height in the channel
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

    /// a summing-node or amplifier-input track
    fn sensitive(&self) -> bool {
        self.kind == Kind::Sum || (self.kind == Kind::Outside && self.nets[0].starts_with("ampin"))
    }

    /// bottom-plate, vin, vout or reference track
    fn loud(&self) -> bool {
        let signal = ["vin", "vout", "vref"].iter().any(|n| self.nets[0].starts_with(n));
        self.kind == Kind::Capacitor || (self.kind == Kind::Outside && signal)
    }

    fn range(&self, inner: &Rect) -> (i64, i64) {
        let low = self.stops.iter().map(|s| s.x0).chain([inner.x0]).max().expect("a range");
        let high = self.stops.iter().map(|s| s.x1).chain([inner.x1]).min().expect("a range");
        (low, high)
    }

    /// whether two tracks come too near
    fn clashes(&self, other: &Track, x: i64) -> bool {
        let ((low, high), (other_low, other_high)) = (self.ends(), other.ends());
        if high + MET3.space <= other_low || other_high + MET3.space <= low {
            return false;
        }
        let sum = (self.sensitive() && other.loud()) || (other.sensitive() && self.loud());
        (x - other.x).abs() < TRACK + if sum { SUM_CLEAR } else { MET3.space }
    }
}

fn pad(layer: Layer, x: i64, y: i64, side: i64) -> Shape {
    Shape::new(layer, Rect::square(Point::new(x, y), side))
}

/// met1 up to a track
fn stack(x: i64, y: i64) -> [Shape; 3] {
    [Shape::via(&VIA1, Point::new(x, y)), pad(Layer::Met2, x, y, PAD), Shape::via(&VIA2, Point::new(x, y))]
}

/// the array as placed
struct Placed {
    array: Rc<Cell>,
    t: Transform,
}

impl Placed {
    fn pins(&self, name: &str) -> Vec<Rect> {
        self.array.pin_rects(name).iter().map(|r| self.t.rect(r)).collect()
    }

    fn pin(&self, name: &str) -> Result<Rect, String> {
        self.array.pin_rect(name).map(|r| self.t.rect(&r))
    }

    fn shapes(&self, layer: Layer) -> Vec<Rect> {
        self.array.shapes.iter().filter(|s| s.layer == layer).map(|s| self.t.rect(&s.rect)).collect()
    }

    /// dummy ring's bottom vss line
    fn bottom_line(&self) -> Result<Rect, String> {
        self.pins("vss").into_iter().min_by_key(|r| (r.y0, -r.width())).ok_or_else(|| format!("{} has no vss line", self.array.name))
    }
}

/// legal x clear of earlier tracks
fn assign(track: &Track, placed: &[Track], inner: &Rect, legal: &dyn Fn(&Track, i64) -> bool, near: Option<i64>) -> Option<i64> {
    let (low, high) = track.range(inner);
    let mut candidates: Vec<i64> = (low / 10..=high / 10).map(|k| k * 10).filter(|x| *x >= low && *x <= high).collect();
    if let Some(target) = near {
        candidates.sort_by_key(|x| (x - target).abs());
    }
    candidates.into_iter().find(|x| legal(track, *x) && placed.iter().all(|other| !track.clashes(other, *x)))
}

fn draw(stage: usize, array: &Rc<Cell>, gate: &Gate, block: Block, outward: bool) -> Result<Cell, String> {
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
            let port = switch.instance(half);
            let (inner, outer) = (switch.inner(half), switch.outer(half));
            let (g, gb) = (format!("{port}_g"), format!("{port}_gb"));
            let mut strips = (Vec::new(), Vec::new());
            for place in PLACES.into_iter().filter(|p| p.switch == switch) {
                let (column, row) = block.slot(place);
                let t = block.place(gate, half, column, row);
                let bound = [("a", outer.as_str()), ("b", inner.as_str()), ("g", &g), ("gb", &gb), ("vddh", "vddh"), ("vss", "vss")];
                cell.instance(&gate.cell, &place.instance(half), t, &bound)?;
                strips.0.push(t.rect(&gate.g));
                strips.1.push(t.rect(&gate.gb));
            }
            cell.pin(&g, Layer::Met1, &strips.0, Use::Signal);
            cell.pin(&gb, Layer::Met1, &strips.1, Use::Signal);
        }
    }

    // rows join their rings across the gap, so that one vss track serves a half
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

    // spread columns joined over the gap
    if block.spread > 0 {
        let ring = gate.ring_width;
        let mut columns: Vec<(Half, usize)> = Half::BOTH.iter().flat_map(|h| (0..block.columns).map(move |c| (*h, c))).collect();
        columns.sort_by_key(|(half, column)| block.place(gate, *half, *column, 0).rect(&gate.bbox).x0);
        for pair in columns.windows(2) {
            let [(left_half, left), (right_half, right)] = [pair[0], pair[1]];
            let (a, b) = (block.place(gate, left_half, left, 0).rect(&gate.bbox), block.place(gate, right_half, right, 0).rect(&gate.bbox));
            let bottom = block.place(gate, left_half, left, block.rows - 1).rect(&gate.bbox);
            let (x0, x1) = (a.x1 - ring, b.x0 + ring);
            cell.add(Layer::Psdm, Rect::new(x0, bottom.y0, x1, a.y1));
            cell.add(Layer::Hvi, Rect::new(x0, bottom.y0, x1, a.y1));
            for row in (0..block.rows).filter(|row| block.holds(left, *row) && block.holds(right, *row)) {
                let cell_rect = block.place(gate, left_half, left, row).rect(&gate.bbox);
                let bridge = Rect::new(x0, cell_rect.y0, x1, cell_rect.y1);
                cell.add(Layer::Tap, bridge);
                cell.add(Layer::Met1, bridge);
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
        if p.starts_with("ampin") {
            let reach = block.place(gate, Half::P, 0, 0).rect(&gate.inner).x1;
            cell.pin(p, Layer::Met2, &[horizontal(y, left, reach, BUS)], usage);
            cell.pin(n, Layer::Met2, &[horizontal(y, -reach, right, BUS)], usage);
        } else if p == n {
            cell.pin(p, Layer::Met2, &[horizontal(y, left, right, BUS)], usage);
        } else {
            cell.pin(p, Layer::Met2, &[horizontal(y, left, -BUS_SPLIT / 2, BUS)], usage);
            cell.pin(n, Layer::Met2, &[horizontal(y, BUS_SPLIT / 2, right, BUS)], usage);
        }
    }

    // bottom-plate buses across a wider block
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

    // p-half tracks, column by column
    let met2 = placed.shapes(Layer::Met2);
    let line = placed.bottom_line()?;
    // met4 that the tie must avoid
    let ring = placed.pins("vss");
    let met4: Vec<Rect> = placed.shapes(Layer::Met4).into_iter().filter(|r| ring.iter().all(|vss| r.apart(vss, 1))).collect();
    let trunk = [placed.pin("sump")?, placed.pin("sumn")?];
    let mirror = |x: i64, half: Half| if half == Half::P { x } else { -x };
    let reach = VIA1.size / 2 + VIA1.below_end;
    let landing = |x: i64, bus: &Rect| {
        let on = bus.x0 + reach <= x && x <= bus.x1 - reach;
        on && met2.iter().all(|wire| Rect::square(Point::new(x, bus.centre().y), PAD).apart(wire, MET2.space))
    };
    // the tie runs along the channel and up into the ring's line, since column 0 may stand outside the array
    let tie = |x: i64, y: i64| {
        let low = y - VIA3.size / 2 - VIA3.above;
        let under = x.clamp(line.x0 + STUB / 2, line.x1 - STUB / 2);
        [Rect::new(x.min(under) - STUB / 2, low, x.max(under) + STUB / 2, low + STUB), Rect::new(under - STUB / 2, low, under + STUB / 2, line.y0 + STUB)]
    };
    let legal = |track: &Track, x: i64| {
        let lands = track.array_bus.map_or(true, |buses| landing(x, &buses[0]) && landing(-x, &buses[1]));
        let clear = |x: i64, y: i64| tie(x, y).iter().all(|piece| met4.iter().all(|r| piece.apart(r, MET4.space)));
        let ties = track.channel.map_or(true, |y| clear(x, y) && clear(-x, y));
        lands && ties
    };
    // each track clears all earlier ones
    let mut done: Vec<Track> = Vec::new();
    for column in 0..block.columns {
        let mut column_tracks: Vec<Track> = Vec::new();
        let mut add = |nets: [String; 2], kind: Kind, stop: Stop| match column_tracks.iter_mut().find(|t| t.nets == nets) {
            Some(track) => track.stops.push(stop),
            None => column_tracks.push(Track { nets, kind, stops: vec![stop], array_bus: None, bus: None, channel: None, x: 0 }),
        };
        let mut inner = Rect::new(0, 0, 1, 1);
        for place in PLACES.into_iter().filter(|p| block.slot(*p).0 == column) {
            let switch = place.switch;
            let t = block.place(gate, Half::P, column, block.slot(place).1);
            inner = t.rect(&gate.inner);
            let copies = PLACES.iter().filter(|p| p.switch == switch).count();
            for (strip, end) in [(gate.g, "g"), (gate.gb, "gb")] {
                let centre = t.rect(&strip).centre();
                let single = |via| Track {
                    nets: Half::BOTH.map(|half| format!("{}_{end}", switch.instance(half))),
                    kind: if copies > 1 { Kind::Phase } else { Kind::Gate },
                    stops: vec![Stop { y: centre.y, x0: centre.x, x1: centre.x, via }],
                    array_bus: None,
                    bus: None,
                    channel: None,
                    x: centre.x,
                };
                // twins share one gate track
                match done.iter_mut().find(|t| t.kind == Kind::Phase && t.nets == single(Via::Ring).nets) {
                    Some(track) => track.stops.extend(single(Via::Ring).stops),
                    None if copies > 1 => done.push(single(Via::Ring)),
                    None => done.push(single(Via::Strap)),
                }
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
        // clear of the next column's tracks
        let margin = MET3.space / 2 + TRACK / 2;
        let (outer, half_spread) = (if column == 0 { 0 } else { block.spread / 2 }, block.spread / 2);
        let inner = Rect::new(inner.x0 + margin - outer, inner.y0, inner.x1 - margin + half_spread, inner.y1);
        for track in &mut column_tracks {
            match track.kind {
                Kind::Capacitor => track.array_bus = Some([plate(&track.nets[0]), plate(&track.nets[1])]),
                Kind::Outside | Kind::Supply => track.bus = Some([bus_y(row_of(&track.nets[0])), bus_y(row_of(&track.nets[1]))]),
                Kind::Sum | Kind::Gate | Kind::Phase => {}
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
            (Kind::Gate | Kind::Phase, _) => 5,
        };
        column_tracks.sort_by_key(order);
        for mut track in column_tracks {
            let near = (track.kind == Kind::Sum).then(|| if outward { inner.x0 } else { trunk[0].centre().x });
            let Some(x) = assign(&track, &done, &inner, &legal, near) else {
                return Err(format!("column {column} has no room for the {} track", track.nets[0]));
            };
            track.x = x;
            done.push(track);
        }
    }
    let tracks: Vec<Track> = done.into_iter().filter(|t| t.kind != Kind::Gate).collect();

    // tracks and vias on both halves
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
                for piece in tie(x, y) {
                    cell.add(Layer::Met4, piece);
                }
                ys.push(y);
            }
            if track.kind == Kind::Sum {
                // from the top strap the met5 turns in the channel, so that it crosses the bottom-plate tracks and runs along none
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

/// stage k's core, array above its switches
pub fn compile(stage: usize, array: &Rc<Cell>, gate: &Rc<Cell>) -> Result<Cell, String> {
    let gate = Gate::read(gate)?;
    let a = array.bbox();
    // a spread gives the tracks of narrow switches room to land between the array's wires
    let spreads = [0, 1000, 2000, 4000];
    // the smallest block that can be wired
    let mut blocks: Vec<Block> = (2..=7).flat_map(|columns| spreads.map(|spread| Block::new(columns, spread))).collect();
    blocks.sort_by_key(|b| (b.area(&gate, &a), b.columns));
    let mut refused = Vec::new();
    for block in blocks {
        // the summing-node track stands under its trunk, or else at column 0's outer edge, far from column 1
        for outward in [false, true] {
            match draw(stage, array, &gate, block, outward) {
                Ok(cell) => return Ok(cell),
                Err(reason) if block.spread == 0 && !outward => refused.push(format!("{} columns: {reason}", block.columns)),
                Err(_) => {}
            }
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
        let gate = Rc::new(switch(stage, units as f64 * mim_ff(5440, 5440)).compile().unwrap());
        compile(stage, &array, &gate).unwrap()
    }

    fn track(kind: Kind, x: i64, y0: i64, y1: i64) -> Track {
        let stop = |y| Stop { y, x0: -10_000, x1: 10_000, via: Via::Strap };
        let nets = ["net".to_string(), "net".to_string()];
        Track { nets, kind, stops: vec![stop(y0), stop(y1)], array_bus: None, bus: None, channel: None, x }
    }

    #[test]
    fn switch_set_follows_the_switch_table() {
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
    fn switches_scale_with_their_capacitance() {
        let unit = mim_ff(5440, 5440);
        let gates: Vec<TransmissionGate> = [16, 8, 4, 2, 1].iter().map(|n| switch(2, *n as f64 * unit)).collect();
        let widths: Vec<(i64, i64)> = gates.iter().map(|g| (g.nfet_width, g.pfet_width)).collect();
        assert_eq!(widths, [(30_000, 60_000), (15_000, 30_000), (7500, 15_000), (3750, 7500), (1880, 3750)]);
        let names: Vec<&str> = gates.iter().map(|g| g.name.as_str()).collect();
        assert_eq!(names, ["tg_x2", "tg_s1", "tg_s2", "tg_s3", "tg_s4"]);
        let least = TransmissionGate { nfet_width: 15_000 / 32, pfet_width: 30_000 / 32, ..tg_s1() };
        assert!(least.compile().is_err(), "an eighth of tg_s4 cannot hold its straps");
    }

    #[test]
    fn every_unit_side_keeps_the_first_stage_time_constant() {
        let budget = crate::noise::Budget { resolution_bits: 12, full_scale_v: 2.0, temperature_k: 300.0 };
        for side in [2000, 5440, 30_000] {
            let sizing = crate::noise::size(&budget, side, 4).unwrap();
            for k in 0..4 {
                let capacitor = (sizing.units >> k) as f64 * mim_ff(side, side);
                let gate = switch(k + 1, capacitor);
                // width over capacitance is held
                for (width, first) in [(gate.nfet_width, tg_s1().nfet_width), (gate.pfet_width, tg_s1().pfet_width)] {
                    let drift = width as f64 / capacitor / (first as f64 / first_capacitor_ff()) - 1.0;
                    let grid = 10.0 * ((width + 4999) / 5000) as f64 / width as f64;
                    assert!((-1e-9..=grid).contains(&drift), "side {side} stage {}: {drift}", k + 1);
                }
                assert!(gate.compile().is_ok(), "side {side} stage {}", k + 1);
            }
        }
        assert_eq!(switch(1, 0.9 * first_capacitor_ff()).name, "tg_s1", "the first stage keeps tg_s1's on-resistance");
        assert_eq!(switch(2, 0.9 * first_capacitor_ff()).nfet_width, 13_500);
        let small = switch(1, 64.0 * mim_ff(2000, 2000));
        assert_eq!((small.name.as_str(), small.nfet_width), ("tg_n17p76", 17_760));
        assert_eq!(switch(1, 8.0 * mim_ff(30_000, 30_000)).nfet_width, 436_480);
    }

    #[test]
    fn a_finger_that_cannot_hold_its_straps_is_widened() {
        // a finger of 1.6 um, scaled from 5 um units, finds no via for both straps
        assert!(!holds_straps(1600));
        let gate = switch(4, mim_ff(5000, 5000));
        assert_eq!(gate.nfet_width, 1650);
        assert!(gate.compile().is_ok());
    }

    #[test]
    fn every_unit_side_builds_every_core() {
        for side in ["2", "2.5", "3", "3.5", "5", "5.44", "8", "30"] {
            let text = format!("[budget]\nresolution_bits = 12\nfull_scale_v = 2.0\ntemperature_k = 300\n[unit]\nside_um = {side}\n[stages]\ncount = 4\n");
            let stages = crate::config::parse(&text, "stages.toml").unwrap();
            let cells = crate::cells(&stages).unwrap_or_else(|e| panic!("side {side}: {e}"));
            assert_eq!(cells.iter().filter(|c| c.name.starts_with("stage")).count(), 4, "side {side}");
        }
    }

    #[test]
    fn column_zero_holds_the_summing_node_switches_alone() {
        for columns in 2..=7 {
            let block = Block::new(columns, 0);
            let slots: Vec<(usize, usize)> = PLACES.iter().map(|p| block.slot(*p)).collect();
            assert_eq!(&slots[..SUMMING], &[(0, 0), (0, 1), (0, 2)]);
            assert!(slots[SUMMING..].iter().all(|(column, row)| *column > 0 && *row < block.rows && *column < columns));
            let mut unique = slots.clone();
            unique.sort();
            unique.dedup();
            assert_eq!(unique.len(), PLACES.len(), "{columns} columns");
        }
    }

    #[test]
    fn first_core_binds_every_switch_to_its_nets() {
        let cell = core(1);
        assert_eq!(cell.ports.len(), 11 + 32 + 2);
        assert_eq!(cell.instances.len(), 19);
        let bound = |name: &str| cell.instances.iter().find(|i| i.name == name).unwrap().nets.clone();
        assert_eq!(bound("top_twin_n"), ["vcm", "sumn", "top_n_g", "top_n_gb", "vddh", "vss"]);
        assert_eq!(bound("top_twin_n"), bound("top_n"));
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
            assert_eq!(wells.len(), 18);
            for (k, a) in wells.iter().enumerate() {
                for b in &wells[k + 1..] {
                    assert!(a.apart(b, HV_NWELL_SPACE), "stage {stage}: {a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn every_core_ties_its_dummy_ring_to_the_vss_track() {
        for stage in 1..=4 {
            let cell = core(stage);
            let array = cell.instances.iter().find(|i| i.name == "array").unwrap();
            let ring: Vec<Rect> = array.cell.pins.iter().filter(|p| p.name == "vss").map(|p| array.transform.rect(&p.rect)).collect();
            let met4 = cell.shapes.iter().filter(|s| s.layer == Layer::Met4).map(|s| s.rect);
            let ties: Vec<Rect> = met4.filter(|r| ring.iter().any(|vss| !r.apart(vss, 1))).collect();
            assert_eq!(ties.len(), 2, "stage {stage}: a tie on each half");
            let vias: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Via3).map(|s| s.rect).collect();
            let joined = |tie: &Rect| cell.shapes.iter().filter(|s| s.layer == Layer::Met4 && !s.rect.apart(tie, 1)).any(|s| vias.iter().any(|v| !v.apart(&s.rect, 1)));
            assert!(ties.iter().all(joined), "stage {stage}: a tie that no via3 reaches");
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
                // twins carry their own stacks
                let own = |r: &&Rect| r.x0 <= centre.x && centre.x <= r.x1 && r.y0 <= centre.y && centre.y <= r.y1;
                let others = met3.iter().filter(|r| !own(r));
                assert!(others.clone().all(|r| Rect::square(centre, TRACK).apart(r, MET3.space)), "stage {stage} {}", pin.name);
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
    fn amplifier_input_keeps_the_summing_node_clearance() {
        let named = |net: &str, x: i64| Track { nets: [net.to_string(), net.to_string()], ..track(Kind::Outside, x, 0, 5000) };
        let edge = TRACK + SUM_CLEAR;
        // last argument, the first track's x
        for loud in ["voutp", "vinp", "vrefp", "vrefn"] {
            assert!(named("ampinp", 0).clashes(&named(loud, edge - 10), 0), "{loud}");
            assert!(named(loud, 0).clashes(&named("ampinp", 0), edge - 10), "{loud} placed second");
            assert!(!named("ampinp", 0).clashes(&named(loud, edge), 0), "{loud}");
            assert!(track(Kind::Sum, 0, 0, 5000).clashes(&named(loud, edge - 10), 0), "{loud} by the summing node");
        }
        assert!(named("ampinp", 0).clashes(&track(Kind::Capacitor, edge - 10, 0, 5000), 0));
        let beside = TRACK + MET3.space;
        assert!(!named("ampinp", 0).clashes(&named("vcm", beside), 0));
        assert!(!named("vinp", 0).clashes(&named("voutp", beside), 0));
    }

    #[test]
    fn ampin_rows_reach_under_column_zero_alone_with_vcm_beside_them() {
        assert_eq!(&BUSES[..2], &[("ampinp", "ampinn"), ("vcm", "vcm")]);
        for stage in 1..=4 {
            let cell = core(stage);
            let pins = |net: &str| cell.pins.iter().filter(|p| p.name == net && p.layer == Layer::Met2).map(|p| p.rect).collect::<Vec<_>>();
            let (ampin, vout) = (pins("ampinp"), pins("voutp"));
            let top = cell.instances.iter().find(|i| i.name == "top_p").unwrap();
            let column = top.transform.rect(&top.cell.bbox());
            assert!(ampin.iter().all(|r| r.x1 <= column.x1 && r.x0 >= column.x0 - 10), "stage {stage}: {ampin:?} {column:?}");
            assert!(ampin.iter().all(|a| vout.iter().all(|v| a.apart(v, 2 * BUS_PITCH - BUS))), "stage {stage}");
        }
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
