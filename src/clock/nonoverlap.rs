use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::clock::gates::{inv_x1, inv_x2, nand2_x1, nand4_x1, nor2_x1, rc_load, sense_inv, SITE};
use crate::clock::rpoly_s1;
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::route::{horizontal, vertical, TRACK, TRACK_PITCH};
use crate::tech::{Doping, Layer, HV_NWELL_SPACE, MET3, THIN, VIA1, VIA2};

/// channel drives, each sensed on two rails
pub const PHASES: [&str; 7] = ["phi1", "phi1d", "phi2", "phi2d", "phi2d_p", "phi2d_z", "phi2d_n"];

/// m2.5 wants 85 nm around a via1 on two adjacent edges
const WIRE: i64 = VIA1.size + 2 * VIA1.below_end;
const WIRE_END: i64 = VIA2.size / 2 + VIA2.below_end;
/// m3.6, 0.24 um2 of met3 over the track's width
const LEAST_TRACK: i64 = 240_000 / TRACK + 10;
const CHANNEL_GAP: i64 = 1000;
/// room for each lower head's jog
const RESISTOR_GAP: i64 = 4 * SITE;
const RING_GAP: i64 = 1000;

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
        let gates = [inv_x1(), inv_x2(), nand2_x1(), nand4_x1(), nor2_x1(), sense_inv()].map(|gate| gate.compile());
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

    // phases and their drives
    logic.extend([
        gate("phi1_b", "nand2_x1", &["clk", "slow_2", "phi1_b"]),
        gate("drive_phi1", "inv_x2", &["phi1_b", "phi1"]),
        gate("phi1d_own", "nand2_x1", &["phi1_b", "slow_1a", "phi1d_own"]),
        gate("phi1d_b", "inv_x1", &["phi1d_own", "phi1d_b"]),
        gate("drive_phi1d", "inv_x2", &["phi1d_b", "phi1d"]),
        gate("phi2_b", "nand2_x1", &["clk_b", "slow_1", "phi2_b"]),
        gate("drive_phi2", "inv_x2", &["phi2_b", "phi2"]),
        gate("phi2d_own", "nand2_x1", &["phi2_b", "slow_2a", "phi2d_own"]),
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

/// pin reached from the channel
#[derive(Clone, Copy, Debug)]
struct Drop {
    x: i64,
    y: i64,
    /// onto a met1 pin
    via1: bool,
}

fn pins(cell: &Cell, name: &str, t: &Transform) -> Vec<(Layer, Rect)> {
    cell.pins.iter().filter(|p| p.name == name).map(|p| (p.layer, t.rect(&p.rect))).collect()
}

/// The core of the clock generator at vdd: the sense inverters, the logic and the RC sections in one
/// row, their nets on met3 tracks of one channel above it, all in a p+ ring on vss.
pub fn compile() -> Result<Cell, String> {
    let library = Library::new()?;
    let (sense, logic, resistors) = parts(&library);
    let names = ports();
    let port_names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut cell = Cell::new("clkgen_core", &port_names);

    // row
    let mut placed: Vec<(&Part, Transform)> = Vec::new();
    let mut x = 0;
    for part in &sense {
        placed.push((part, Transform::shift(x, 0)));
        x += part.cell.bbox().width();
    }
    let thick_end = x;
    x += (HV_NWELL_SPACE + SITE - 1) / SITE * SITE;
    let thin_start = x;
    for part in &logic {
        placed.push((part, Transform::shift(x, 0)));
        x += part.cell.bbox().width();
    }
    for part in &resistors {
        x += RESISTOR_GAP;
        placed.push((part, Transform::shift(x, 0)));
        x += part.cell.bbox().width();
    }
    for (part, t) in &placed {
        let bound: Vec<(&str, &str)> = part.cell.ports.iter().map(String::as_str).zip(part.nets.iter().map(String::as_str)).collect();
        cell.instance(&part.cell, &part.name, *t, &bound)?;
    }

    // rails across the gaps
    let rail = |part: &Part, t: &Transform, net: &str| pins(&part.cell, net, t).first().map(|(_, r)| *r).expect("a rail");
    let (first_thick, last_thick) = (&placed[0], &placed[sense.len() - 1]);
    let (first_thin, last_thin) = (&placed[sense.len()], &placed[sense.len() + logic.len() - 1]);
    let vss_thick = rail(last_thick.0, &last_thick.1, "vss");
    let vss_thin = rail(first_thin.0, &first_thin.1, "vss");
    if vss_thick.y0 != vss_thin.y0 || vss_thick.y1 != vss_thin.y1 {
        return Err("clkgen_core: the vss rails of the thick and the thin row do not line up".to_string());
    }
    let last_ring = placed.last().expect("a resistor");
    let far = last_ring.1.rect(&last_ring.0.cell.bbox()).x1;
    cell.add(Layer::Met1, Rect::new(vss_thick.x1, vss_thick.y0, vss_thin.x0, vss_thick.y1));
    cell.add(Layer::Met1, Rect::new(rail(last_thin.0, &last_thin.1, "vss").x1, vss_thin.y0, far, vss_thin.y1));
    let (vdd_thick, vdd_thin) = (rail(last_thick.0, &last_thick.1, "vdd"), rail(first_thin.0, &first_thin.1, "vdd"));
    let step = vertical((thick_end + thin_start) / 2, vdd_thin.y0, vdd_thick.y1, vdd_thin.height());
    cell.add(Layer::Met1, Rect::new(vdd_thick.x1, vdd_thick.y0, step.x1, vdd_thick.y1));
    cell.add(Layer::Met1, Rect::new(step.x0, vdd_thin.y0, vdd_thin.x0, vdd_thin.y1));
    cell.add(Layer::Met1, step);

    // pins of every net
    let top = placed.iter().map(|(part, t)| t.rect(&part.cell.bbox()).y1).max().expect("a part");
    let mut drops: BTreeMap<String, Vec<Drop>> = BTreeMap::new();
    for (part, t) in &placed {
        let is_resistor = part.cell.name == "rpoly_s1";
        for (port, net) in part.cell.ports.iter().zip(&part.nets) {
            if net == "vdd" || net == "vss" {
                continue;
            }
            for (layer, rect) in pins(&part.cell, port, t) {
                let centre = rect.centre();
                let drop = match (is_resistor, port.as_str()) {
                    // the lower head jogs on met2 into the lane left of its resistor
                    (true, "a") => {
                        let lane = t.rect(&part.cell.bbox()).x0 - RESISTOR_GAP / 2;
                        cell.shapes.push(Shape::via(&VIA1, centre));
                        cell.add(Layer::Met2, horizontal(centre.y, lane - WIRE / 2, centre.x + WIRE / 2, WIRE));
                        Drop { x: lane, y: centre.y - WIRE / 2, via1: false }
                    }
                    _ => Drop { x: centre.x, y: if layer == Layer::Met2 { rect.y0 } else { centre.y }, via1: layer == Layer::Met1 },
                };
                drops.entry(net.clone()).or_default().push(drop);
            }
        }
    }
    for phase in PHASES {
        for net in [phase.to_string(), format!("sense_{phase}"), format!("sense_{phase}_b")] {
            if !drops.contains_key(&net) {
                return Err(format!("clkgen_core: the port {net} reaches no part"));
            }
        }
    }

    // tracks by the left-edge rule
    let mut spans: Vec<(String, i64, i64)> = drops
        .iter()
        .map(|(net, list)| {
            let low = list.iter().map(|d| d.x).min().expect("a drop");
            let high = list.iter().map(|d| d.x).max().expect("a drop");
            // a track of one drop still keeps met3's least area
            let reach = WIRE_END.max((LEAST_TRACK - (high - low)) / 2 / 10 * 10 + 10);
            (net.clone(), low - reach, high + reach)
        })
        .collect();
    spans.sort_by_key(|(net, low, _)| (*low, net.clone()));
    let mut ends: Vec<i64> = Vec::new();
    let mut track_of: BTreeMap<String, usize> = BTreeMap::new();
    for (net, low, high) in &spans {
        let free = ends.iter().position(|end| end + MET3.space <= *low);
        let index = free.unwrap_or(ends.len());
        if index == ends.len() {
            ends.push(*high);
        } else {
            ends[index] = *high;
        }
        track_of.insert(net.clone(), index);
    }
    let channel = top + CHANNEL_GAP;
    let track_y = |index: usize| channel + TRACK / 2 + index as i64 * TRACK_PITCH;

    // tracks, verticals and vias
    for (net, low, high) in &spans {
        let y = track_y(track_of[net]);
        let track = horizontal(y, *low, *high, TRACK);
        if names.contains(net) {
            cell.pin(net, Layer::Met3, &[track], Use::Signal);
        } else {
            cell.add(Layer::Met3, track);
        }
        for drop in &drops[net] {
            cell.shapes.push(Shape::via(&VIA2, Point::new(drop.x, y)));
            let from = if drop.via1 { drop.y - VIA1.size / 2 - VIA1.below_end } else { drop.y };
            cell.add(Layer::Met2, vertical(drop.x, from, y + WIRE_END, WIRE));
            if drop.via1 {
                cell.shapes.push(Shape::via(&VIA1, Point::new(drop.x, drop.y)));
            }
        }
    }

    // ring and supplies
    let ring = GuardRing { inner: cell.bbox().grown(RING_GAP), doping: Doping::P, oxide: THIN };
    cell.place(&ring, "ring", Transform::shift(0, 0), &[("tap", "vss")])?;
    let ring_left = ring.sides().iter().map(|r| r.x1).min().expect("a side");
    let vss_first = rail(first_thick.0, &first_thick.1, "vss");
    cell.add(Layer::Met1, Rect::new(ring_left - GuardRing::WIDTH, vss_first.y0, vss_first.x0, vss_first.y1));
    cell.pin("vss", Layer::Met1, &ring.sides(), Use::Ground);
    cell.pin("vdd", Layer::Met1, &[vdd_thin], Use::Power);
    cell.to_origin();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// drives from the gates' logic
    fn evaluate(inputs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        let library = Library::new().unwrap();
        let (sense, logic, resistors) = parts(&library);
        let mut values: BTreeMap<String, bool> = inputs.iter().map(|(n, v)| (n.to_string(), *v)).collect();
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
                if let Some(result) = result {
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

    fn drives(clk: bool, d: (bool, bool), on: &[&str], complements_low: &[&str]) -> Vec<bool> {
        let senses = rails(on, complements_low);
        let mut inputs: Vec<(&str, bool)> = vec![("clk", clk), ("dp", d.0), ("dn", d.1)];
        inputs.extend(senses.iter().map(|(n, v)| (n.as_str(), *v)));
        let values = evaluate(&inputs);
        PHASES.iter().map(|p| values[*p]).collect()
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
    fn decision_selects_one_dac_drive_and_vcm_for_both_high() {
        for ((dp, dn), selected) in [((true, false), 4), ((false, true), 6), ((false, false), 5), ((true, true), 5)] {
            let found = drives(false, (dp, dn), &[], &[]);
            let gated: Vec<usize> = (4..7).filter(|k| found[*k]).collect();
            assert_eq!(gated, [selected], "dp {dp} dn {dn}");
            assert!(found[3], "phi2d");
        }
    }
}
