use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::clock::gates::{inv_x1, inv_x2, nand2_x1, nand3_x1, nand4_x1, nor2_x1, rc_load, sense_inv, SITE};
use crate::clock::rpoly_s1;
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::route::{horizontal, vertical, TRACK, TRACK_PITCH};
use crate::tech::{Doping, Layer, HV_NWELL_SPACE, IMPLANT_DIFF, MET3, MET4, THIN, VIA1, VIA2, VIA3};

/// channel drives, each sensed on two rails
pub const PHASES: [&str; 7] = ["phi1", "phi1d", "phi2", "phi2d", "phi2d_p", "phi2d_z", "phi2d_n"];

/// m2.5 wants 85 nm around a via1 on two adjacent edges
const WIRE: i64 = VIA1.size + 2 * VIA1.below_end;
const WIRE_END: i64 = VIA2.size / 2 + VIA2.below_end;
/// m3.6, 0.24 um2 of met3 over the track's width
const LEAST_TRACK: i64 = 240_000 / TRACK + 10;
const CHANNEL_GAP: i64 = 300;
const ROW_GAP: i64 = 300;
/// The rows stand 3.84 um wider than the channel block below, for the latches that hold the early phases.
pub const ROW_WIDTH: i64 = 128 * SITE;
const RESISTOR_GAP: i64 = 2 * SITE;
/// resistors share their ring sides
const RESISTOR_OVERLAP: i64 = 2 * IMPLANT_DIFF + GuardRing::WIDTH;
const RING_GAP: i64 = 1000;
/// room for the tracks' ends past the parts
const EDGE_MARGIN: i64 = 1000;
const MET2_SPACE: i64 = 160;
const MET4_WIRE: i64 = VIA3.size + 2 * VIA3.above;
const MET4_PITCH: i64 = MET4_WIRE + MET4.space;
const JOIN_END: i64 = VIA3.size / 2 + VIA3.below_end;

/// Rows from the bottom, each from the left. The sense inverters stand at the right ends, where their
/// inputs leave the cell, behind the well gap; the resistors stack at the left of the top row.
const FLOORPLAN: [&[&str]; 3] = [
    &[
        "clock_b", "set_1", "hold_1", "phi1_b", "reset_1", "drive_phi1", "phi1d_own", "phi1d_b", "drive_phi1d", "set_2", "hold_2",
        "phi2_b", "drive_phi2", "phi1_on", "on_1", "release_1", "on_1a", "release_1a", "on_2a", "release_2a", "high_phi1_b",
        "high_phi1d_b", "high_phi2_b", GAP, "sense_phi1", "sense_phi1_b", "sense_phi1d", "sense_phi1d_b", "sense_phi2", "sense_phi2_b",
    ],
    &[
        "reset_2", "phi2_on", "phi2d_own", "phi2d_b", "drive_phi2d", "gate_p", "drive_phi2d_p", "gate_z", "drive_phi2d_z", "gate_n",
        "drive_phi2d_n", "slow_2a_b", "late_2a", "on_2_true", "on_2_complement", "release_2", "high_phi2d_b", "high_phi2d_p_b",
        "high_phi2d_z_b", "high_phi2d_n_b", GAP, "sense_phi2d", "sense_phi2d_b", "sense_phi2d_p", "sense_phi2d_p_b", "sense_phi2d_z",
        "sense_phi2d_z_b", "sense_phi2d_n", "sense_phi2d_n_b",
    ],
    &[
        STACK, "dp_b", "dn_b", "select_p", "select_n", "both_n", "neither", "either", "select_z", "load_1", "load_1a", "slow_1a_b",
        "late_1a", "load_2", "load_2a",
    ],
];
const GAP: &str = "well gap";
const STACK: &str = "resistors";

pub fn ports() -> Vec<String> {
    let mut ports: Vec<String> = ["clk", "dp", "dn"].iter().map(|s| s.to_string()).collect();
    ports.extend(PHASES.iter().map(|s| s.to_string()));
    for phase in PHASES {
        ports.push(format!("sense_{phase}"));
        ports.push(format!("sense_{phase}_b"));
    }
    ports.extend(["vdd".to_string(), "vss".to_string()]);
    ports
}

/// instance with its nets
struct Part {
    name: String,
    cell: Rc<Cell>,
    nets: Vec<String>,
}

struct Library {
    cells: BTreeMap<String, Rc<Cell>>,
}

impl Library {
    fn new() -> Result<Library, String> {
        let gates = [inv_x1(), inv_x2(), nand2_x1(), nand3_x1(), nand4_x1(), nor2_x1(), sense_inv()].map(|gate| gate.compile());
        let cells = gates.into_iter().chain([rc_load().compile(), rpoly_s1().compile()]).collect::<Result<Vec<Cell>, String>>()?;
        Ok(Library { cells: cells.into_iter().map(|cell| (cell.name.clone(), Rc::new(cell))).collect() })
    }

    fn part(&self, name: &str, cell: &str, nets: &[&str]) -> Part {
        let cell = Rc::clone(self.cells.get(cell).unwrap_or_else(|| panic!("no cell {cell} in the core's library")));
        Part { name: name.to_string(), cell, nets: nets.iter().map(|n| n.to_string()).collect() }
    }
}

/// sense inverters, logic and resistors
fn parts(library: &Library) -> (Vec<Part>, Vec<Part>, Vec<Part>) {
    let gate = |name: &str, cell: &str, nets: &[&str]| {
        let mut part = library.part(name, cell, nets);
        part.nets.extend(["vdd", "vss"].map(String::from));
        part
    };

    // A true rail senses high when it is off, a complement high when it is low and its pfet on.
    let mut sense = Vec::new();
    for phase in PHASES {
        sense.push(gate(&format!("sense_{phase}"), "sense_inv", &[&format!("sense_{phase}"), &format!("off_{phase}")]));
        sense.push(gate(&format!("sense_{phase}_b"), "sense_inv", &[&format!("sense_{phase}_b"), &format!("low_{phase}_b")]));
    }

    let mut logic = vec![gate("clock_b", "inv_x1", &["clk", "clk_b"])];

    // decision
    logic.extend([
        gate("dp_b", "inv_x1", &["dp", "dp_b"]),
        gate("dn_b", "inv_x1", &["dn", "dn_b"]),
        gate("select_p", "nor2_x1", &["dp_b", "dn", "select_p"]),
        gate("select_n", "nor2_x1", &["dp", "dn_b", "select_n"]),
        gate("both_n", "nand2_x1", &["dp", "dn", "both_n"]),
        gate("neither", "nor2_x1", &["dp", "dn", "neither"]),
        gate("either", "inv_x1", &["neither", "either"]),
        gate("select_z", "nand2_x1", &["both_n", "either", "select_z"]),
    ]);

    // complements high
    for phase in PHASES {
        logic.push(gate(&format!("high_{phase}_b"), "inv_x1", &[&format!("low_{phase}_b"), &format!("high_{phase}_b")]));
    }

    // releases
    for (release, phase) in [("release_1", "phi1d"), ("release_1a", "phi1"), ("release_2a", "phi2")] {
        let on = format!("on_{}", &release[8..]);
        logic.push(gate(&on, "nand2_x1", &[&format!("off_{phase}"), &format!("high_{phase}_b"), &on]));
        logic.push(gate(release, "inv_x1", &[&on, release]));
    }
    let group: Vec<&str> = PHASES[3..].to_vec();
    let off: Vec<String> = group.iter().map(|p| format!("off_{p}")).collect();
    let high: Vec<String> = group.iter().map(|p| format!("high_{p}_b")).collect();
    let mut true_rails: Vec<&str> = off.iter().map(String::as_str).collect();
    true_rails.push("on_2_true");
    let mut complements: Vec<&str> = high.iter().map(String::as_str).collect();
    complements.push("on_2_complement");
    logic.push(gate("on_2_true", "nand4_x1", &true_rails));
    logic.push(gate("on_2_complement", "nand4_x1", &complements));
    logic.push(gate("release_2", "nor2_x1", &["on_2_true", "on_2_complement", "release_2"]));

    // A latch holds each early phase until it is on at both rails and its RC section has passed that on, so that no
    // drive still inside its channel is cut short or hidden from the other group (finding P1 and the review's C1).
    for (phase, clock, opposite, other) in [("1", "clk", "clk_b", "2"), ("2", "clk_b", "clk", "1")] {
        let early = format!("phi{phase}");
        let (on, held, set, reset) = (format!("{early}_on"), format!("hold_{phase}"), format!("set_{phase}"), format!("reset_{phase}"));
        let (slow, slow_b, late) = (format!("slow_{phase}a"), format!("slow_{phase}a_b"), format!("late_{phase}a"));
        let (early_b, other_b) = (format!("{early}_b"), format!("phi{other}_b"));
        logic.extend([
            gate(&on, "nor2_x1", &[&format!("off_{early}"), &format!("high_{early}_b"), &on]),
            gate(&slow_b, "inv_x1", &[&slow, &slow_b]),
            gate(&late, "inv_x1", &[&slow_b, &late]),
            gate(&set, "nand4_x1", &[clock, &format!("slow_{other}"), &format!("release_{phase}"), &other_b, &set]),
            gate(&reset, "nand3_x1", &[opposite, &on, &slow_b, &reset]),
            gate(&held, "nand2_x1", &[&set, &early_b, &held]),
        ]);
    }
    // phase 1 wins where both latches come up set
    logic.extend([gate("phi1_b", "nand2_x1", &["reset_1", "hold_1", "phi1_b"]), gate("phi2_b", "nand3_x1", &["reset_2", "hold_2", "phi1_b", "phi2_b"])]);

    // phases and their drives
    logic.extend([
        gate("drive_phi1", "inv_x2", &["phi1_b", "phi1"]),
        gate("phi1d_own", "nand2_x1", &["phi1_b", "late_1a", "phi1d_own"]),
        gate("phi1d_b", "inv_x1", &["phi1d_own", "phi1d_b"]),
        gate("drive_phi1d", "inv_x2", &["phi1d_b", "phi1d"]),
        gate("drive_phi2", "inv_x2", &["phi2_b", "phi2"]),
        gate("phi2d_own", "nand2_x1", &["phi2_b", "late_2a", "phi2d_own"]),
        gate("phi2d_b", "inv_x1", &["phi2d_own", "phi2d_b"]),
        gate("drive_phi2d", "inv_x2", &["phi2d_b", "phi2d"]),
    ]);
    for choice in ["p", "z", "n"] {
        let (gated, drive) = (format!("gate_{choice}"), format!("phi2d_{choice}"));
        logic.push(gate(&gated, "nand2_x1", &["phi2d_own", &format!("select_{choice}"), &gated]));
        logic.push(gate(&format!("drive_{drive}"), "inv_x2", &[&gated, &drive]));
    }

    // RC sections
    let mut resistors = Vec::new();
    for section in ["1", "1a", "2", "2a"] {
        let (release, slow) = (format!("release_{section}"), format!("slow_{section}"));
        logic.push(gate(&format!("load_{section}"), "rc_load", &[&slow]));
        resistors.push(library.part(&format!("resistor_{section}"), "rpoly_s1", &[&release, &slow, "vss"]));
    }
    (sense, logic, resistors)
}

fn fits(row: usize, width: i64, limit: i64) -> Result<(), String> {
    if width > limit {
        return Err(format!("clkgen_core: row {row} is {} um wide, over {} um", width as f64 / 1000.0, limit as f64 / 1000.0));
    }
    Ok(())
}

/// pin reached from a row's channel
#[derive(Clone, Copy, Debug)]
struct Drop {
    row: usize,
    x: i64,
    /// above the row's base
    y: i64,
    /// onto a met1 pin
    via1: bool,
}

fn pins(cell: &Cell, name: &str, t: &Transform) -> Vec<(Layer, Rect)> {
    cell.pins.iter().filter(|p| p.name == name).map(|p| (p.layer, t.rect(&p.rect))).collect()
}

/// a met4 wire between channels, or down to the bottom edge from row None
#[derive(Clone, Copy, Debug)]
struct Join {
    x: i64,
    low: Option<usize>,
    high: usize,
}

/// The core of the clock generator at vdd: the sense inverters, the logic and the RC sections in rows
/// with a channel of met3 tracks above each, nets that span rows on met4, all in a p+ ring on vss.
/// The drives leave at the bottom edge on met4, the sense inputs at the right edge and clk, dp and dn
/// at the left edge on met3.
pub fn compile() -> Result<Cell, String> {
    let library = Library::new()?;
    let (sense, logic, resistors) = parts(&library);
    let names = ports();
    let port_names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut cell = Cell::new("clkgen_core", &port_names);

    // rows of gates
    let gap = (HV_NWELL_SPACE + SITE - 1) / SITE * SITE;
    let stack = resistors[0].cell.bbox();
    let by_name: BTreeMap<&str, &Part> = sense.iter().chain(&logic).map(|p| (p.name.as_str(), p)).collect();
    let mut placed: Vec<(&Part, Transform, usize)> = Vec::new();
    for (row, names) in FLOORPLAN.iter().enumerate() {
        let mut x = 0;
        for name in names.iter() {
            match *name {
                GAP => x += gap,
                STACK => {
                    for (index, part) in resistors.iter().enumerate() {
                        placed.push((part, Transform::shift(x, index as i64 * (stack.height() - RESISTOR_OVERLAP)), row));
                    }
                    x += stack.width() + RESISTOR_GAP;
                }
                _ => {
                    let part = by_name.get(name).ok_or_else(|| format!("clkgen_core: the floorplan names no part {name}"))?;
                    placed.push((part, Transform::shift(x, 0), row));
                    x += part.cell.bbox().width();
                }
            }
        }
        fits(row, x, ROW_WIDTH)?;
    }
    if placed.len() != sense.len() + logic.len() + resistors.len() {
        return Err(format!("clkgen_core: the floorplan places {} of {} parts", placed.len(), sense.len() + logic.len() + resistors.len()));
    }
    let rows = FLOORPLAN.len();
    let heights: Vec<i64> = (0..rows)
        .map(|r| placed.iter().filter(|(_, _, pr)| *pr == r).map(|(p, t, _)| t.rect(&p.cell.bbox()).y1).max().unwrap_or(0))
        .collect();
    let right = placed.iter().map(|(p, t, _)| t.rect(&p.cell.bbox()).x1).max().expect("a part");

    // pins of every net
    let mut drops: BTreeMap<String, Vec<Drop>> = BTreeMap::new();
    let mut resistor_index = 0;
    for (part, t, row) in &placed {
        let is_resistor = part.cell.name == "rpoly_s1";
        for (port, net) in part.cell.ports.iter().zip(&part.nets) {
            if net == "vdd" || net == "vss" {
                continue;
            }
            for (layer, rect) in pins(&part.cell, port, t) {
                let centre = rect.centre();
                // each resistor of the stack reaches up past those above it in its own lane
                let drop = if is_resistor {
                    Drop { row: *row, x: rect.x0 + WIRE / 2 + resistor_index * (WIRE + MET2_SPACE), y: centre.y, via1: true }
                } else {
                    Drop { row: *row, x: centre.x, y: if layer == Layer::Met2 { rect.y0 } else { centre.y }, via1: layer == Layer::Met1 }
                };
                drops.entry(net.clone()).or_default().push(drop);
            }
        }
        if is_resistor {
            resistor_index += 1;
        }
    }
    for phase in PHASES {
        for net in [phase.to_string(), format!("sense_{phase}"), format!("sense_{phase}_b")] {
            if !drops.contains_key(&net) {
                return Err(format!("clkgen_core: the port {net} reaches no part"));
            }
        }
    }

    // ring edges, known before the tracks that reach them
    let (left_edge, right_edge) = (-EDGE_MARGIN - RING_GAP - GuardRing::WIDTH, right + EDGE_MARGIN + RING_GAP + GuardRing::WIDTH);

    // joins between rows and down to the bottom edge
    let mut joins: BTreeMap<String, Join> = BTreeMap::new();
    let mut taken: Vec<Join> = Vec::new();
    for (net, list) in &drops {
        let low = list.iter().map(|d| d.row).min().expect("a drop");
        let high = list.iter().map(|d| d.row).max().expect("a drop");
        let is_drive = PHASES.contains(&net.as_str());
        if low == high && !is_drive {
            continue;
        }
        let low = if is_drive { None } else { Some(low) };
        let target = list.iter().map(|d| d.x).sum::<i64>() / list.len() as i64;
        let clashes = |x: i64| {
            taken.iter().any(|j| (j.x - x).abs() < MET4_PITCH && j.low.map_or(0, |r| r + 1) <= high + 1 && low.map_or(0, |r| r + 1) <= j.high + 1)
        };
        let x = (0..)
            .flat_map(|k: i64| [k, -k])
            .map(|k| (target / SITE) * SITE + SITE / 2 + k * MET4_PITCH)
            .filter(|x| *x >= MET4_PITCH && *x <= right - MET4_PITCH)
            .take(400)
            .find(|x| !clashes(*x))
            .ok_or_else(|| format!("clkgen_core: no met4 column is free for {net}"))?;
        let join = Join { x, low, high };
        taken.push(join);
        joins.insert(net.clone(), join);
    }

    // tracks of each channel by the left-edge rule
    let mut spans: Vec<(usize, String, i64, i64)> = Vec::new();
    for (net, list) in &drops {
        for row in 0..rows {
            let mut xs: Vec<i64> = list.iter().filter(|d| d.row == row).map(|d| d.x).collect();
            let join = joins.get(net).filter(|j| j.low.map_or(0, |r| r) <= row && row <= j.high);
            let joined = join.is_some_and(|j| j.low == Some(row) || j.high == row || !xs.is_empty());
            if joined {
                xs.push(join.expect("a join").x);
            }
            if xs.is_empty() {
                continue;
            }
            let low = *xs.iter().min().expect("an x");
            let high = *xs.iter().max().expect("an x");
            // a track of one drop still keeps met3's least area
            let reach = JOIN_END.max((LEAST_TRACK - (high - low)) / 2 / 10 * 10 + 10);
            let (mut low, mut high) = (low - reach, high + reach);
            if ["clk", "dp", "dn"].contains(&net.as_str()) {
                low = left_edge;
            }
            if net.starts_with("sense_") {
                high = right_edge;
            }
            spans.push((row, net.clone(), low, high));
        }
    }
    spans.sort_by_key(|(row, net, low, _)| (*row, *low, net.clone()));
    let mut track_of: BTreeMap<(usize, String), usize> = BTreeMap::new();
    let mut tracks = vec![0usize; rows];
    for row in 0..rows {
        let mut ends: Vec<i64> = Vec::new();
        for (_, net, low, high) in spans.iter().filter(|(r, ..)| *r == row) {
            let index = ends.iter().position(|end| end + MET3.space <= *low).unwrap_or(ends.len());
            if index == ends.len() {
                ends.push(*high);
            } else {
                ends[index] = *high;
            }
            track_of.insert((row, net.clone()), index);
        }
        tracks[row] = ends.len();
    }

    // heights of rows and channels
    let mut base = vec![0i64; rows];
    let mut channel = vec![0i64; rows];
    for row in 0..rows {
        if row > 0 {
            base[row] = (channel[row - 1] + tracks[row - 1] as i64 * TRACK_PITCH - MET3.space).max(base[row - 1] + heights[row - 1]) + ROW_GAP;
        }
        // met3 crosses the gates freely, so the channel starts just above the highest pin
        let highest = drops.values().flatten().filter(|d| d.row == row).map(|d| d.y + if d.via1 { VIA1.size / 2 + VIA1.below_end } else { 0 }).max().unwrap_or(heights[row]);
        channel[row] = base[row] + highest + CHANNEL_GAP;
    }
    let track_y = |row: usize, index: usize| channel[row] + TRACK / 2 + index as i64 * TRACK_PITCH;
    let top = channel[rows - 1] + tracks[rows - 1] as i64 * TRACK_PITCH - MET3.space;

    // parts
    let placed: Vec<(&Part, Transform, usize)> = placed.into_iter().map(|(p, t, r)| (p, Transform::shift(t.dx, t.dy + base[r]), r)).collect();
    for (part, t, _) in &placed {
        let bound: Vec<(&str, &str)> = part.cell.ports.iter().map(String::as_str).zip(part.nets.iter().map(String::as_str)).collect();
        cell.instance(&part.cell, &part.name, *t, &bound)?;
    }

    // one rpm over the stack, whose implants would otherwise stand closer than rpm.2 allows
    let rpm = placed
        .iter()
        .filter(|(p, _, _)| p.cell.name == "rpoly_s1")
        .flat_map(|(p, t, _)| p.cell.shapes.iter().filter(|s| s.layer == Layer::Rpm).map(|s| t.rect(&s.rect)).collect::<Vec<_>>())
        .reduce(|a, b| a.union(&b))
        .expect("a resistor");
    cell.add(Layer::Rpm, rpm);

    // tracks, verticals and vias
    for (row, net, low, high) in &spans {
        let y = track_y(*row, track_of[&(*row, net.clone())]);
        let track = horizontal(y, *low, *high, TRACK);
        if names.contains(net) && !PHASES.contains(&net.as_str()) && (*low == left_edge || *high == right_edge) {
            cell.pin(net, Layer::Met3, &[track], Use::Signal);
        } else {
            cell.add(Layer::Met3, track);
        }
        for drop in drops[net].iter().filter(|d| d.row == *row) {
            let drop_y = drop.y + base[*row];
            cell.shapes.push(Shape::via(&VIA2, Point::new(drop.x, y)));
            let from = if drop.via1 { drop_y - VIA1.size / 2 - VIA1.below_end } else { drop_y };
            cell.add(Layer::Met2, vertical(drop.x, from, y + WIRE_END, WIRE));
            if drop.via1 {
                cell.shapes.push(Shape::via(&VIA1, Point::new(drop.x, drop_y)));
            }
        }
    }
    let bottom = -RING_GAP - GuardRing::WIDTH;
    for (net, join) in &joins {
        let end_y = |row: usize| track_y(row, track_of[&(row, net.clone())]);
        let high = end_y(join.high) + MET4_WIRE / 2;
        let low = join.low.map_or(bottom, |row| end_y(row) - MET4_WIRE / 2);
        let wire = vertical(join.x, low, high, MET4_WIRE);
        for row in (0..rows).filter(|r| track_of.contains_key(&(*r, net.clone())) && join.low.map_or(0, |l| l) <= *r && *r <= join.high) {
            cell.shapes.push(Shape::via(&VIA3, Point::new(join.x, end_y(row))));
        }
        if join.low.is_none() {
            cell.pin(net, Layer::Met4, &[wire], Use::Signal);
        } else {
            cell.add(Layer::Met4, wire);
        }
    }

    // rails across the gaps
    let rail = |part: &Part, t: &Transform, net: &str| pins(&part.cell, net, t).first().map(|(_, r)| *r).expect("a rail");
    let gates: Vec<&(&Part, Transform, usize)> = placed.iter().filter(|(p, _, _)| p.cell.name != "rpoly_s1").collect();
    for pair in gates.windows(2).filter(|pair| pair[0].2 == pair[1].2) {
        let (a, b) = (pair[0], pair[1]);
        let (vss_a, vss_b) = (rail(a.0, &a.1, "vss"), rail(b.0, &b.1, "vss"));
        if vss_a.x1 == vss_b.x0 {
            continue;
        }
        if vss_a.y0 != vss_b.y0 || vss_a.y1 != vss_b.y1 {
            return Err(format!("clkgen_core: the vss rails of {} and {} do not line up", a.0.name, b.0.name));
        }
        cell.add(Layer::Met1, Rect::new(vss_a.x1, vss_a.y0, vss_b.x0, vss_a.y1));
        let (vdd_a, vdd_b) = (rail(a.0, &a.1, "vdd"), rail(b.0, &b.1, "vdd"));
        let step = vertical((vss_a.x1 + vss_b.x0) / 2, vdd_a.y0.min(vdd_b.y0), vdd_a.y1.max(vdd_b.y1), vdd_a.height());
        cell.add(Layer::Met1, Rect::new(vdd_a.x1, vdd_a.y0, step.x1, vdd_a.y1));
        cell.add(Layer::Met1, Rect::new(step.x0, vdd_b.y0, vdd_b.x0, vdd_b.y1));
        cell.add(Layer::Met1, step);
    }
    let supply_x = right + EDGE_MARGIN / 2;
    let mut vdd_ends = Vec::new();
    for row in 0..rows {
        let in_row: Vec<&&(&Part, Transform, usize)> = gates.iter().filter(|(_, _, r)| *r == row).collect();
        let (first, end) = (in_row.first().expect("a gate"), in_row.last().expect("a gate"));
        let (vss_first, vdd_end) = (rail(first.0, &first.1, "vss"), rail(end.0, &end.1, "vdd"));
        cell.add(Layer::Met1, Rect::new(left_edge + GuardRing::WIDTH, vss_first.y0, vss_first.x0, vss_first.y1));
        cell.add(Layer::Met1, Rect::new(vdd_end.x1, vdd_end.y0, supply_x + WIRE / 2, vdd_end.y1));
        let y = vdd_end.centre().y;
        cell.shapes.push(Shape::via(&VIA1, Point::new(supply_x, y)));
        vdd_ends.push(y);
    }
    let vdd_top = vdd_ends.iter().max().expect("a row") + WIRE / 2;
    let vdd = vertical(supply_x, bottom, vdd_top, WIRE);

    // ring and supplies
    let inner = Rect::new(left_edge + GuardRing::WIDTH, bottom + GuardRing::WIDTH, right_edge - GuardRing::WIDTH, top + RING_GAP);
    let ring = GuardRing { inner, doping: Doping::P, oxide: THIN };
    cell.place(&ring, "ring", Transform::shift(0, 0), &[("tap", "vss")])?;
    cell.pin("vss", Layer::Met1, &ring.sides(), Use::Ground);
    cell.pin("vdd", Layer::Met2, &[vdd], Use::Power);
    cell.to_origin();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// drives from the gates' logic, from a state of the latches
    fn evaluate(inputs: &[(&str, bool)], state: &[(&str, bool)]) -> BTreeMap<String, bool> {
        let library = Library::new().unwrap();
        let (sense, logic, resistors) = parts(&library);
        let mut values: BTreeMap<String, bool> = state.iter().chain(inputs).map(|(n, v)| (n.to_string(), *v)).collect();
        let all: Vec<&Part> = sense.iter().chain(&logic).chain(&resistors).collect();
        for _ in 0..all.len() {
            for part in &all {
                let value = |port: &str| {
                    let index = part.cell.ports.iter().position(|p| p == port).unwrap();
                    values.get(&part.nets[index]).copied()
                };
                let ins: Vec<Option<bool>> = ["a", "b", "c", "d"].iter().filter(|p| part.cell.ports.contains(&p.to_string())).map(|p| value(p)).collect();
                let (out, result) = match part.cell.name.as_str() {
                    "rc_load" => continue,
                    "rpoly_s1" => ("b", value("a")),
                    name if name.starts_with("nand") => ("out", ins.iter().copied().collect::<Option<Vec<_>>>().map(|v| !v.iter().all(|x| *x))),
                    name if name.starts_with("nor") => ("out", ins.iter().copied().collect::<Option<Vec<_>>>().map(|v| !v.iter().any(|x| *x))),
                    _ => ("out", ins[0].map(|x| !x)),
                };
                let index = part.cell.ports.iter().position(|p| p == out).unwrap();
                // a given net stays as given
                if let Some(result) = result.filter(|_| !inputs.iter().any(|(n, _)| *n == part.nets[index])) {
                    values.insert(part.nets[index].clone(), result);
                }
            }
        }
        values
    }

    /// sense inputs, off unless given
    fn rails(on: &[&str], complements_low: &[&str]) -> Vec<(String, bool)> {
        let mut found = Vec::new();
        for phase in PHASES {
            found.push((format!("sense_{phase}"), on.contains(&phase)));
            found.push((format!("sense_{phase}_b"), !(on.contains(&phase) || complements_low.contains(&phase))));
        }
        found
    }

    /// both early phases held low
    const RESET: [(&str, bool); 4] = [("phi1_b", true), ("hold_1", false), ("phi2_b", true), ("hold_2", false)];

    fn drives_from(state: &[(&str, bool)], clk: bool, d: (bool, bool), on: &[&str], complements_low: &[&str]) -> Vec<bool> {
        let senses = rails(on, complements_low);
        let mut inputs: Vec<(&str, bool)> = vec![("clk", clk), ("dp", d.0), ("dn", d.1)];
        inputs.extend(senses.iter().map(|(n, v)| (n.as_str(), *v)));
        let values = evaluate(&inputs, state);
        PHASES.iter().map(|p| values[*p]).collect()
    }

    fn drives(clk: bool, d: (bool, bool), on: &[&str], complements_low: &[&str]) -> Vec<bool> {
        drives_from(&RESET, clk, d, on, complements_low)
    }

    /// phase 1 held high
    fn held_1() -> Vec<(&'static str, bool)> {
        vec![("phi1_b", false), ("hold_1", true), ("phi2_b", true), ("hold_2", false)]
    }

    #[test]
    fn core_holds_every_port_and_passes_its_checks() {
        let cell = compile().unwrap();
        assert_eq!(cell.ports, ports());
        assert_eq!(cell.ports.len(), 3 + 7 + 14 + 2);
        assert!(cell.shapes.iter().all(|s| s.rect.on_grid()));
        assert_eq!(cell.instances.iter().filter(|i| i.cell.name == "sense_inv").count(), 14);
        assert_eq!(cell.instances.iter().filter(|i| i.cell.name == "rpoly_s1").count(), 4);
    }

    #[test]
    fn a_row_one_grid_step_wider_than_the_block_is_refused() {
        assert!(fits(2, ROW_WIDTH, ROW_WIDTH).is_ok());
        assert!(fits(2, ROW_WIDTH + 5, ROW_WIDTH).unwrap_err().contains("row 2 is 61.445 um wide, over 61.44 um"));
    }

    #[test]
    fn a_phase_rises_only_once_the_other_group_is_off_at_its_gates() {
        // held by any phase-2 rail
        assert_eq!(drives(true, (false, false), &[], &[]), [true, true, false, false, false, false, false]);
        for phase in ["phi2d", "phi2d_p", "phi2d_z", "phi2d_n"] {
            assert!(!drives(true, (false, false), &[phase], &[])[0], "{phase}");
            assert!(!drives(true, (false, false), &[], &[phase])[0], "{phase} complement");
        }
        // phase 2 waits for phi1d
        assert!(drives(false, (false, false), &[], &[])[2]);
        assert!(!drives(false, (false, false), &["phi1d"], &[])[2]);
        assert!(!drives(false, (false, false), &[], &["phi1d"])[2]);
    }

    #[test]
    fn a_delayed_phase_falls_only_once_its_early_phase_is_off_at_both_rails() {
        // either lagging rail holds
        assert!(drives(false, (false, false), &["phi1", "phi1d"], &[])[1]);
        assert!(drives(false, (false, false), &["phi1d"], &["phi1"])[1]);
        assert!(!drives(false, (false, false), &["phi1d"], &[])[1]);
        assert!(drives(true, (false, false), &["phi2", "phi2d"], &[])[3]);
        assert!(drives(true, (false, false), &["phi2d"], &["phi2"])[3]);
        assert!(!drives(true, (false, false), &["phi2d"], &[])[3]);
    }

    #[test]
    fn a_held_phase_falls_only_once_it_is_on_at_both_rails() {
        // still inside its channel
        assert!(drives_from(&held_1(), false, (false, false), &[], &[])[0]);
        assert!(drives_from(&held_1(), false, (false, false), &[], &["phi1"])[0]);
        assert!(!drives_from(&held_1(), false, (false, false), &["phi1"], &[])[0]);
        // and phase 2 waits for it
        assert!(!drives_from(&held_1(), false, (false, false), &[], &[])[2]);
        assert!(drives_from(&held_1(), true, (false, false), &[], &[])[0]);
    }

    #[test]
    fn a_held_phase_waits_for_its_rc_section_to_pass_it_on() {
        let mut inputs: Vec<(String, bool)> = vec![("clk".into(), false), ("dp".into(), false), ("dn".into(), false), ("slow_1a".into(), true)];
        inputs.extend(rails(&["phi1"], &[]));
        let inputs: Vec<(&str, bool)> = inputs.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        let values = evaluate(&inputs, &held_1());
        assert!(values["phi1"] && values["phi1d"], "phi1 {} phi1d {}", values["phi1"], values["phi1d"]);
    }

    #[test]
    fn phase_1_wins_where_both_latches_come_up_set() {
        let both = [("phi1_b", false), ("hold_1", true), ("phi2_b", false), ("hold_2", true)];
        for clk in [false, true] {
            let found = drives_from(&both, clk, (false, false), &[], &[]);
            assert!(found[0] && !found[2], "clk {clk}: {found:?}");
        }
    }

    #[test]
    fn a_phase_rises_again_only_once_its_own_group_is_off() {
        assert!(!drives(true, (false, false), &["phi1d"], &[])[0]);
        assert!(!drives(true, (false, false), &[], &["phi1d"])[0]);
        assert!(drives(true, (false, false), &[], &[])[0]);
        for phase in ["phi2d", "phi2d_p", "phi2d_z", "phi2d_n"] {
            assert!(!drives(false, (false, false), &[phase], &[])[2], "{phase}");
        }
    }

    #[test]
    fn a_held_group_keeps_the_other_low() {
        let held_2 = [("phi1_b", true), ("hold_1", false), ("phi2_b", false), ("hold_2", true)];
        let found = drives_from(&held_2, true, (false, false), &[], &[]);
        assert!(!found[0] && found[2], "{found:?}");
        let found = drives_from(&held_2, true, (false, false), &["phi2"], &[]);
        assert!(!found[2], "{found:?}");
    }

    #[test]
    fn decision_selects_one_dac_drive_and_vcm_for_both_high() {
        for ((dp, dn), selected) in [((true, false), 4), ((false, true), 6), ((false, false), 5), ((true, true), 5)] {
            let found = drives(false, (dp, dn), &[], &[]);
            let gated: Vec<usize> = (4..7).filter(|k| found[*k]).collect();
            assert_eq!(gated, [selected], "dp {dp} dn {dn}");
            assert!(found[3], "phi2d");
        }
    }
}
