use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::clock::nonoverlap::PHASES;
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::route::{horizontal, vertical, TRACK};
use crate::tech::{Doping, Layer, IMPLANT_DIFF, MET3, MET4, THIN, VIA1, VIA3};

/// channels side by side keep nwell.8 between a vdd and a vddh well, and stacked they share ring sides
const COLUMN_PITCH: i64 = 19_230;
const ROW_PITCH: i64 = 11_725;
/// Slots of the channels in the block, by row from the top and column from the left. The drives
/// leave the core in this order from the left, so that no two wires to the lanes cross twice.
const SLOTS: [(&str, usize, usize); 7] =
    [("phi1", 0, 0), ("phi2d", 1, 0), ("phi2d_p", 2, 0), ("phi1d", 0, 1), ("phi2d_z", 1, 1), ("phi2", 0, 2), ("phi2d_n", 1, 2)];
const WIRE: i64 = VIA3.size + 2 * VIA3.above;
const PITCH: i64 = WIRE + MET4.space;
const STRAP: i64 = VIA1.size + 2 * VIA1.below_end;
/// met3 around a via3 with the larger enclosure on every side
const LANE_PAD: i64 = VIA3.size + 2 * VIA3.below_end;
const LANE_PITCH: i64 = LANE_PAD + MET3.space;
const GAP: i64 = 1000;
const RING_GAP: i64 = 1000;

pub fn ports() -> Vec<String> {
    let mut ports: Vec<String> = ["clk", "dp", "dn"].iter().map(|s| s.to_string()).collect();
    for phase in PHASES {
        ports.push(phase.to_string());
        ports.push(format!("{phase}_b"));
    }
    for phase in PHASES {
        ports.push(format!("sense_{phase}"));
        ports.push(format!("sense_{phase}_b"));
    }
    ports.extend(["vdd", "vddh", "vss"].map(String::from));
    ports
}

/// Levels of the wires from the core's drive pins to the lanes, from the top: a wire whose pin lies
/// over another's horizontal run turns off above it.
fn levels(wires: &[(i64, i64)]) -> Result<Vec<usize>, String> {
    let n = wires.len();
    let over = |j: usize, k: usize| {
        let (low, high) = (wires[k].0.min(wires[k].1), wires[k].0.max(wires[k].1));
        j != k && wires[j].0 > low - PITCH && wires[j].0 < high + PITCH
    };
    let mut level = vec![usize::MAX; n];
    for next in 0..n {
        let free = (0..n).find(|j| level[*j] == usize::MAX && (0..n).all(|k| level[k] != usize::MAX || !over(k, *j)));
        let Some(j) = free else {
            return Err("clkgen: the drive wires cross each other in a cycle".to_string());
        };
        level[j] = next;
    }
    Ok(level)
}

/// The whole clock generator: clkgen_core over a block of the seven level-shifter channels, inside
/// a p+ ring on vss. The phases and the sense inputs leave at the right edge, clk, dp and dn at the
/// left.
pub fn compile(core: &Rc<Cell>, channel: &Rc<Cell>) -> Result<Cell, String> {
    let names = ports();
    let port_names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut cell = Cell::new("clkgen", &port_names);
    let rows = SLOTS.iter().map(|s| s.1).max().expect("a slot") as i64 + 1;
    let columns = SLOTS.iter().map(|s| s.2).max().expect("a slot") as i64 + 1;
    let size = channel.bbox();
    let block_width = (columns - 1) * COLUMN_PITCH + size.width();
    let block_height = (rows - 1) * ROW_PITCH + size.height();

    // channel pins and its met3 strips
    let (input, out, outb) = (channel.pin_rect("in")?, channel.pin_rect("out")?, channel.pin_rect("outb")?);
    let vdd_pin = channel.pin_rect("vdd")?;
    let vddh_top = channel.pin_rects("vddh").into_iter().max_by_key(|r| r.y1).ok_or("clkgen: a channel without vddh")?;
    let bottom_side = channel.pin_rects("vss").into_iter().min_by_key(|r| r.y0).ok_or("clkgen: a channel without vss")?;
    let met3: Vec<Rect> = channel.flattened().shapes.iter().filter(|s| s.layer == Layer::Met3).map(|s| s.rect).collect();
    let strip_left = met3.iter().map(|r| r.x0).min().expect("met3") - MET3.space - TRACK / 2;
    let strip_right = met3.iter().map(|r| r.x1).max().expect("met3") + MET3.space + TRACK / 2;

    // core above the block, its vdd pin just right of the block
    let core_vdd = core.pin_rect("vdd")?;
    let block_x = core_vdd.x0 - GAP / 2 - block_width;
    if block_x < 0 {
        return Err("clkgen: the block is wider than the core".to_string());
    }
    let slot = |row: usize, column: usize| Transform::shift(block_x + column as i64 * COLUMN_PITCH, (rows - 1 - row as i64) * ROW_PITCH);
    let by_row: Vec<Vec<Transform>> = (0..rows as usize).map(|row| SLOTS.iter().filter(|s| s.1 == row).map(|s| slot(s.1, s.2)).collect()).collect();

    // lanes left of each column, the deepest row farthest left
    let mut lanes: BTreeMap<&str, i64> = BTreeMap::new();
    for (phase, row, column) in SLOTS {
        let depth = rows - 1 - row as i64;
        let x = if column == 0 {
            block_x + strip_left - row as i64 * LANE_PITCH
        } else {
            block_x + (column as i64 - 1) * COLUMN_PITCH + strip_right + depth * LANE_PITCH
        };
        if column > 0 && x > block_x + column as i64 * COLUMN_PITCH + strip_left {
            return Err(format!("clkgen: the lane of {phase} does not fit between the columns"));
        }
        lanes.insert(phase, x);
    }

    // drive wires down from the core
    let drive_pins: Vec<Rect> = PHASES.iter().map(|p| core.pin_rect(p)).collect::<Result<_, String>>()?;
    let wires: Vec<(i64, i64)> = PHASES.iter().zip(&drive_pins).map(|(p, r)| (r.centre().x, lanes[p])).collect();
    let level = levels(&wires)?;
    let lane_top = block_height + GAP;
    let core_y = lane_top + PHASES.len() as i64 * PITCH + GAP;
    let level_y = |index: usize| core_y - GAP / 2 - WIRE / 2 - level[index] as i64 * PITCH;

    // instances
    let mut bound: Vec<(String, String)> = core.ports.iter().map(|p| (p.clone(), p.clone())).collect();
    for (port, net) in bound.iter_mut() {
        if PHASES.contains(&port.as_str()) {
            *net = format!("drive_{port}");
        }
    }
    let bound: Vec<(&str, &str)> = bound.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
    let core_at = Transform::shift(0, core_y);
    cell.instance(core, "core", core_at, &bound)?;
    for (phase, row, column) in SLOTS {
        let (drive, complement) = (format!("drive_{phase}"), format!("{phase}_b"));
        let nets = [("in", drive.as_str()), ("out", phase), ("outb", complement.as_str()), ("vdd", "vdd"), ("vddh", "vddh"), ("vss", "vss")];
        cell.instance(channel, &format!("channel_{phase}"), slot(row, column), &nets)?;
    }

    // drives
    for (index, phase) in PHASES.iter().enumerate() {
        let from = core_at.rect(&drive_pins[index]);
        let (x, lane) = (from.centre().x, lanes[phase]);
        let y = level_y(index);
        cell.add(Layer::Met4, vertical(x, y - WIRE / 2, from.y0 + WIRE, WIRE));
        cell.add(Layer::Met4, horizontal(y, x.min(lane) - WIRE / 2, x.max(lane) + WIRE / 2, WIRE));
        cell.shapes.push(Shape::via(&VIA3, Point::new(lane, y)));
        cell.add(Layer::Met3, Rect::square(Point::new(lane, y), LANE_PAD));
        let (_, row, column) = SLOTS.iter().find(|s| s.0 == *phase).copied().expect("a slot");
        let target = slot(row, column).rect(&input);
        let stub_y = target.centre().y;
        cell.add(Layer::Met3, vertical(lane, stub_y - TRACK / 2, y + TRACK / 2, TRACK));
        cell.add(Layer::Met3, horizontal(stub_y, lane - TRACK / 2, target.x0 + TRACK, TRACK));
    }

    // phases out at the right edge, the leftmost pin turning highest
    // the ring's implant reaches past its tap to the cell's edge
    let right_edge = core.bbox().width() + RING_GAP + GuardRing::WIDTH + IMPLANT_DIFF;
    let mut outputs: Vec<(usize, String, Rect)> = Vec::new();
    for (phase, row, column) in SLOTS {
        let t = slot(row, column);
        outputs.push((row, format!("{phase}_b"), t.rect(&outb)));
        outputs.push((row, phase.to_string(), t.rect(&out)));
    }
    outputs.sort_by_key(|(row, _, rect)| (*row, rect.x0));
    for row in 0..rows as usize {
        let in_row: Vec<&(usize, String, Rect)> = outputs.iter().filter(|o| o.0 == row).collect();
        for (index, (_, net, rect)) in in_row.iter().enumerate() {
            let from = rect.centre();
            let y = from.y + (in_row.len() - 1 - index) as i64 * PITCH;
            cell.shapes.push(Shape::via(&VIA3, from));
            cell.add(Layer::Met4, vertical(from.x, from.y - WIRE / 2, y + WIRE / 2, WIRE));
            cell.pin(net, Layer::Met4, &[horizontal(y, from.x - WIRE / 2, right_edge, WIRE)], Use::Signal);
        }
    }

    // sense inputs and the clock and decision reach the edges
    let left_edge = -RING_GAP - GuardRing::WIDTH - IMPLANT_DIFF;
    for port in core.ports.iter().filter(|p| p.starts_with("sense_") || ["clk", "dp", "dn"].contains(&p.as_str())) {
        let rect = core_at.rect(&core.pin_rect(port)?);
        let wire = if port.starts_with("sense_") { Rect::new(rect.x0, rect.y0, right_edge, rect.y1) } else { Rect::new(left_edge, rect.y0, rect.x1, rect.y1) };
        cell.pin(port, Layer::Met3, &[wire], Use::Signal);
    }

    // supplies: vdd on the right, vddh on the left, each on a met2 strap across every block row
    let vdd_x = core_at.rect(&core_vdd).centre().x;
    let vddh_x = block_x - GAP;
    let (mut vdd_low, mut vddh_low, mut vddh_high) = (i64::MAX, i64::MAX, i64::MIN);
    for in_row in &by_row {
        let base = in_row[0].dy;
        let vddh_y = base + vddh_top.centre().y;
        let vdd_y = vddh_y - STRAP - VIA1.space - STRAP;
        for t in in_row {
            let supply = t.rect(&vdd_pin);
            let drop = supply.centre();
            cell.shapes.push(Shape::via(&VIA1, drop));
            cell.add(Layer::Met2, vertical(drop.x, drop.y - STRAP / 2, vdd_y + STRAP / 2, STRAP));
            let well = t.rect(&vddh_top);
            cell.shapes.push(Shape::via(&VIA1, Point::new(well.centre().x, vddh_y)));
        }
        let last = in_row.last().expect("a channel").rect(&vddh_top);
        cell.add(Layer::Met2, horizontal(vddh_y, vddh_x - STRAP / 2, last.centre().x + STRAP / 2, STRAP));
        let first = in_row[0].rect(&vdd_pin);
        cell.add(Layer::Met2, horizontal(vdd_y, first.centre().x - STRAP / 2, vdd_x + STRAP / 2, STRAP));
        vdd_low = vdd_low.min(vdd_y - STRAP / 2);
        vddh_low = vddh_low.min(vddh_y - STRAP / 2);
        vddh_high = vddh_high.max(vddh_y + STRAP / 2);
    }
    let core_vdd_at = core_at.rect(&core_vdd);
    cell.add(Layer::Met2, Rect::new(core_vdd_at.x0, vdd_low, core_vdd_at.x1, core_vdd_at.y0 + STRAP));
    let vddh = vertical(vddh_x, vddh_low, vddh_high, STRAP);

    // one psdm across the narrow gaps between columns, and the channel rings joined
    for pair in by_row.iter().flat_map(|in_row| in_row.windows(2)) {
        let (a, b) = (pair[0].rect(&size), pair[1].rect(&size));
        cell.add(Layer::Psdm, Rect::new(a.x1, a.y0, b.x0, a.y1));
        let (a, b) = (pair[0].rect(&bottom_side), pair[1].rect(&bottom_side));
        cell.add(Layer::Met1, Rect::new(a.x1 - GuardRing::WIDTH, a.y0, b.x0 + GuardRing::WIDTH, a.y1));
    }

    let inner = Rect::new(-RING_GAP, -RING_GAP, right_edge - IMPLANT_DIFF - GuardRing::WIDTH, core_y + core.bbox().height() + RING_GAP);
    let ring = GuardRing { inner, doping: Doping::P, oxide: THIN };
    cell.place(&ring, "ring", Transform::shift(0, 0), &[("tap", "vss")])?;
    // to the outer ring
    for in_row in &by_row {
        let side = in_row[0].rect(&bottom_side);
        cell.add(Layer::Met1, Rect::new(inner.x0, side.y0, side.x0 + GuardRing::WIDTH, side.y1));
    }
    let core_ring = core_at.rect(&core.pin_rects("vss").into_iter().min_by_key(|r| r.x0).ok_or("clkgen: a core without vss")?);
    cell.add(Layer::Met1, Rect::new(inner.x0, core_ring.y0 + GuardRing::WIDTH, core_ring.x1, core_ring.y0 + 2 * GuardRing::WIDTH));
    cell.pin("vss", Layer::Met1, &ring.sides(), Use::Ground);
    cell.pin("vdd", Layer::Met2, &[core_vdd_at], Use::Power);
    cell.pin("vddh", Layer::Met2, &[vddh], Use::Power);
    cell.to_origin();
    Ok(cell)
}

/// The generator stands left of the first stage's core, no taller than it.
pub fn fits_beside(generator: &Cell, core: &Cell) -> Result<(), String> {
    let (tall, limit) = (generator.bbox().height(), core.bbox().height());
    if tall > limit {
        return Err(format!("{}: {} um tall, over the {} um of {}", generator.name, tall as f64 / 1000.0, limit as f64 / 1000.0, core.name));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::clock::{inv_lv, nonoverlap, shifter::ls_channel};

    fn generator() -> Cell {
        let core = Rc::new(nonoverlap::compile().unwrap());
        let channel = Rc::new(ls_channel().compile(&Rc::new(inv_lv().compile().unwrap())).unwrap());
        compile(&core, &channel).unwrap()
    }

    #[test]
    fn phases_and_sense_inputs_leave_at_the_right_edge_and_the_inputs_at_the_left() {
        let cell = generator();
        let bbox = cell.bbox();
        assert_eq!(cell.ports, ports());
        for port in &cell.ports {
            let rects: Vec<Rect> = cell.pins.iter().filter(|p| &p.name == port).map(|p| p.rect).collect();
            assert!(!rects.is_empty(), "{port}");
            if ["clk", "dp", "dn"].contains(&port.as_str()) {
                assert!(rects.iter().any(|r| r.x0 == bbox.x0), "{port} at the left edge");
            } else if !["vdd", "vddh", "vss"].contains(&port.as_str()) {
                assert!(rects.iter().any(|r| r.x1 == bbox.x1), "{port} at the right edge");
            }
        }
        assert_eq!(cell.instances.iter().filter(|i| i.cell.name == "ls_channel").count(), 7);
        for phase in PHASES {
            let channel = cell.instances.iter().find(|i| i.name == format!("channel_{phase}")).unwrap();
            assert_eq!(channel.nets[..3], [format!("drive_{phase}"), phase.to_string(), format!("{phase}_b")]);
        }
    }

    #[test]
    fn wires_to_the_lanes_turn_off_above_those_that_they_cross() {
        // b's pin lies over a's run, so b turns off first
        assert_eq!(levels(&[(0, 10_000), (5_000, 20_000)]).unwrap(), [1, 0]);
        assert_eq!(levels(&[(5_000, 20_000), (0, 10_000)]).unwrap(), [0, 1]);
        // runs to either side from pins in the wrong order cross twice
        assert!(levels(&[(10_000, 0), (5_000, 20_000)]).unwrap_err().contains("cycle"));
    }

    #[test]
    fn a_generator_one_grid_step_taller_than_the_core_is_refused() {
        let block = |name: &str, height: i64| {
            let mut cell = Cell::new(name, &[]);
            cell.add(Layer::Met1, Rect::new(0, 0, 1000, height));
            cell
        };
        assert!(fits_beside(&block("clkgen", 82_630), &block("stage1_core", 82_630)).is_ok());
        let refused = fits_beside(&block("clkgen", 82_635), &block("stage1_core", 82_630)).unwrap_err();
        assert!(refused.contains("82.635 um tall, over the 82.63 um of stage1_core"), "{refused}");
        assert!(fits_beside(&generator(), &block("stage1_core", 82_630)).is_ok());
    }
}
