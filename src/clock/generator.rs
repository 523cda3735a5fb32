use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Use};
use crate::clock::nonoverlap::PHASES;
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::route::{horizontal, vertical, PAD, TRACK, TRACK_PITCH};
use crate::tech::{Doping, Layer, IMPLANT_DIFF, MET3, MET4, THIN, VIA1, VIA2, VIA3};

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
const SHIELD: i64 = MET4.width;
/// an output between two shields, as the tile's phase band carries it
const SHIELDED: i64 = WIRE + 2 * MET4.space + SHIELD;
/// a met4 and a met3 vertical share each place of the join column
const JOIN_PITCH: i64 = if PITCH > TRACK_PITCH { PITCH } else { TRACK_PITCH };
const JOIN_END: i64 = VIA3.size / 2 + VIA3.below_end;
/// m3.6, 0.24 um2 of met3 over the track's width
const TIE_LENGTH: i64 = 240_000 / TRACK / 10 * 10 + 10;

pub fn ports() -> Vec<String> {
    let mut ports: Vec<String> = ["clk", "dp", "dn"].iter().map(|s| s.to_string()).collect();
    for phase in PHASES {
        ports.push(phase.to_string());
        ports.push(format!("{phase}_b"));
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

/// Shapes of different nets on one layer keep that layer's space.
fn spaced(wires: &[(String, Layer, Rect)]) -> Result<(), String> {
    if wires.is_empty() {
        return Err("clkgen: no wires to check".to_string());
    }
    for (k, (net, layer, rect)) in wires.iter().enumerate() {
        let space = match layer {
            Layer::Met3 => MET3.space,
            Layer::Met4 => MET4.space,
            _ => return Err(format!("clkgen: no space is known for {layer:?}")),
        };
        for (other, _, other_rect) in wires[k + 1..].iter().filter(|w| w.1 == *layer && w.0 != *net) {
            if !rect.apart(other_rect, space) {
                return Err(format!("clkgen: {net} and {other} stand closer than {space} nm on {layer:?}"));
            }
        }
    }
    Ok(())
}

/// a shape of the generator's own wiring, kept for the spacing check
fn draw(cell: &mut Cell, wires: &mut Vec<(String, Layer, Rect)>, net: &str, layer: Layer, rect: Rect) {
    cell.add(layer, rect);
    wires.push((net.to_string(), layer, rect));
}

/// The whole clock generator: clkgen_core over a block of the seven level-shifter channels, inside
/// a p+ ring on vss. Each sense input of the core meets its phase in a column right of the block, and
/// the phases leave at the right edge between vss shields, clk, dp and dn at the left.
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
        } else if let Some(phase) = port.strip_prefix("sense_") {
            *net = phase.to_string();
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
    let mut wires: Vec<(String, Layer, Rect)> = Vec::new();
    for (index, phase) in PHASES.iter().enumerate() {
        let drive = format!("drive_{phase}");
        let from = core_at.rect(&drive_pins[index]);
        let (x, lane) = (from.centre().x, lanes[phase]);
        let y = level_y(index);
        draw(&mut cell, &mut wires, &drive, Layer::Met4, vertical(x, y - WIRE / 2, from.y0 + WIRE, WIRE));
        draw(&mut cell, &mut wires, &drive, Layer::Met4, horizontal(y, x.min(lane) - WIRE / 2, x.max(lane) + WIRE / 2, WIRE));
        cell.shapes.push(Shape::via(&VIA3, Point::new(lane, y)));
        draw(&mut cell, &mut wires, &drive, Layer::Met3, Rect::square(Point::new(lane, y), LANE_PAD));
        let (_, row, column) = SLOTS.iter().find(|s| s.0 == *phase).copied().expect("a slot");
        let target = slot(row, column).rect(&input);
        let stub_y = target.centre().y;
        draw(&mut cell, &mut wires, &drive, Layer::Met3, vertical(lane, stub_y - TRACK / 2, y + TRACK / 2, TRACK));
        draw(&mut cell, &mut wires, &drive, Layer::Met3, horizontal(stub_y, lane - TRACK / 2, target.x0 + TRACK, TRACK));
    }

    // outputs of each row from the left, on levels below their pins, the leftmost pin turning lowest
    let mut outputs: Vec<(usize, usize, String, Rect)> = Vec::new();
    for (phase, row, column) in SLOTS {
        let t = slot(row, column);
        outputs.push((row, column, format!("{phase}_b"), t.rect(&outb)));
        outputs.push((row, column, phase.to_string(), t.rect(&out)));
    }
    outputs.sort_by_key(|(row, _, _, rect)| (*row, rect.x0));
    let output_rows: Vec<Vec<&(usize, usize, String, Rect)>> = (0..rows as usize).map(|row| outputs.iter().filter(|o| o.0 == row).collect()).collect();
    let mut level: BTreeMap<&str, i64> = BTreeMap::new();
    for in_row in &output_rows {
        for (index, (_, _, net, rect)) in in_row.iter().enumerate() {
            level.insert(net, rect.centre().y - (in_row.len() - 1 - index) as i64 * SHIELDED);
        }
    }

    // join column right of the block and clear of the core's met4, the highest output's join leftmost
    let block_right = block_x + block_width;
    let core_met4 = core.flattened().shapes.iter().filter(|s| s.layer == Layer::Met4).map(|s| core_at.rect(&s.rect).x1).max().unwrap_or(i64::MIN);
    let first = (block_right + MET3.space + TRACK / 2).max(core_met4 + MET4.space + WIRE / 2);
    let mut joined: Vec<&str> = level.keys().copied().collect();
    joined.sort_by_key(|net| -level[net]);
    let join_x = |k: usize| first + k as i64 * JOIN_PITCH;

    // the shields' ties on the ring's right side, a join's pitch past the last join
    let core_right = core_at.rect(&core.bbox()).x1;
    let tie_x = (join_x(joined.len() - 1) + JOIN_PITCH).max(core_right + RING_GAP + GuardRing::WIDTH / 2);
    // beside the ties the outputs narrow to met4's least width, and they widen again before the edge
    let narrow = (tie_x - WIRE / 2 - MET4.space, tie_x + WIRE / 2 + MET4.space);
    let right_edge = (narrow.1 + WIRE).max(tie_x + GuardRing::WIDTH / 2 + IMPLANT_DIFF);

    // outputs
    for (_, _, net, rect) in &outputs {
        let from = rect.centre();
        let y = level[net.as_str()];
        cell.shapes.push(Shape::via(&VIA3, from));
        draw(&mut cell, &mut wires, net, Layer::Met4, vertical(from.x, y - WIRE / 2, from.y + WIRE / 2, WIRE));
        let runs = [horizontal(y, from.x - WIRE / 2, narrow.0, WIRE), horizontal(y, narrow.0, narrow.1, MET4.width), horizontal(y, narrow.1, right_edge, WIRE)];
        cell.pin(net, Layer::Met4, &runs, Use::Signal);
        wires.extend(runs.map(|run| (net.clone(), Layer::Met4, run)));
    }

    // shields on both sides of each output from its channel's column to the edge, tied to the ring
    for (row, in_row) in output_rows.iter().enumerate() {
        let (Some(lowest), Some(highest)) = (in_row.first(), in_row.last()) else {
            return Err(format!("clkgen: row {row} has no channel"));
        };
        let edge = |column: usize| slot(row, column).rect(&size).x1;
        let mut shields = vec![(level[lowest.2.as_str()] - SHIELDED / 2, edge(lowest.1))];
        for pair in in_row.windows(2) {
            shields.push(((level[pair[0].2.as_str()] + level[pair[1].2.as_str()]) / 2, edge(pair[0].1)));
        }
        shields.push((level[highest.2.as_str()] + SHIELDED / 2, edge(highest.1)));
        for (y, start) in shields {
            let tie = Point::new(tie_x, y);
            draw(&mut cell, &mut wires, "vss", Layer::Met4, horizontal(y, start, right_edge, SHIELD));
            draw(&mut cell, &mut wires, "vss", Layer::Met4, Rect::square(tie, WIRE));
            draw(&mut cell, &mut wires, "vss", Layer::Met3, vertical(tie_x, y - TIE_LENGTH / 2, y + TIE_LENGTH / 2, TRACK));
            cell.add(Layer::Met2, Rect::square(tie, PAD));
            for cut in [&VIA1, &VIA2, &VIA3] {
                cell.shapes.push(Shape::via(cut, tie));
            }
        }
    }

    // each sense input meets its output in the join column, on met4 down to just above the block and on met3 below
    let turn = block_height + GAP / 2;
    for (k, net) in joined.iter().enumerate() {
        let x = join_x(k);
        let track = core_at.rect(&core.pin_rect(&format!("sense_{net}"))?);
        if x - JOIN_END < track.x0 {
            return Err(format!("clkgen: the sense track of {net} starts right of its join"));
        }
        let (y, low) = (track.centre().y, level[net]);
        draw(&mut cell, &mut wires, net, Layer::Met3, Rect::new((x - JOIN_END).min(track.x1), track.y0, (x + JOIN_END).max(track.x1), track.y1));
        draw(&mut cell, &mut wires, net, Layer::Met4, vertical(x, turn - WIRE / 2, y + WIRE / 2, WIRE));
        draw(&mut cell, &mut wires, net, Layer::Met3, vertical(x, low - JOIN_END, turn + JOIN_END, TRACK));
        for y in [y, turn, low] {
            cell.shapes.push(Shape::via(&VIA3, Point::new(x, y)));
        }
    }
    spaced(&wires)?;

    // clock and decisions at the left edge
    let left_edge = -RING_GAP - GuardRing::WIDTH - IMPLANT_DIFF;
    for port in ["clk", "dp", "dn"] {
        let rect = core_at.rect(&core.pin_rect(port)?);
        cell.pin(port, Layer::Met3, &[Rect::new(left_edge, rect.y0, rect.x1, rect.y1)], Use::Signal);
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

    let inner = Rect::new(-RING_GAP, -RING_GAP, tie_x - GuardRing::WIDTH / 2, core_y + core.bbox().height() + RING_GAP);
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

    fn phase_nets() -> Vec<String> {
        PHASES.iter().flat_map(|p| [p.to_string(), format!("{p}_b")]).collect()
    }

    /// met4 at the right edge, the outputs and the shields
    fn at_the_edge(cell: &Cell, height: i64) -> Vec<Rect> {
        let edge = cell.bbox().x1;
        cell.shapes.iter().filter(|s| s.layer == Layer::Met4 && s.rect.x1 == edge && s.rect.height() == height).map(|s| s.rect).collect()
    }

    #[test]
    fn phases_leave_at_the_right_edge_and_the_inputs_at_the_left() {
        let cell = generator();
        let bbox = cell.bbox();
        assert_eq!(cell.ports, ports());
        assert!(!cell.ports.iter().any(|p| p.starts_with("sense_")));
        for port in &cell.ports {
            let rects: Vec<Rect> = cell.pins.iter().filter(|p| &p.name == port).map(|p| p.rect).collect();
            assert!(!rects.is_empty(), "{port}");
            if ["clk", "dp", "dn"].contains(&port.as_str()) {
                assert!(rects.iter().any(|r| r.x0 == bbox.x0), "{port} at the left edge");
            } else if !["vdd", "vddh", "vss"].contains(&port.as_str()) {
                assert!(rects.iter().any(|r| r.x1 == bbox.x1 && r.height() == WIRE), "{port} at the right edge");
            }
        }
        assert_eq!(cell.instances.iter().filter(|i| i.cell.name == "ls_channel").count(), 7);
        for phase in PHASES {
            let channel = cell.instances.iter().find(|i| i.name == format!("channel_{phase}")).unwrap();
            assert_eq!(channel.nets[..3], [format!("drive_{phase}"), phase.to_string(), format!("{phase}_b")]);
        }
        let core = cell.instances.iter().find(|i| i.name == "core").unwrap();
        for net in phase_nets() {
            let index = core.cell.ports.iter().position(|p| *p == format!("sense_{net}")).unwrap();
            assert_eq!(core.nets[index], net);
        }
    }

    #[test]
    fn each_output_stands_between_two_shields_at_the_shielded_pitch() {
        let cell = generator();
        let (outputs, shields) = (at_the_edge(&cell, WIRE), at_the_edge(&cell, SHIELD));
        assert_eq!(outputs.len(), 14);
        // seven shields beside each of the two rows of six outputs, and three beside the row of two
        assert_eq!(shields.len(), 17);
        for output in &outputs {
            for side in [-1, 1] {
                let y = output.centre().y + side * SHIELDED / 2;
                assert!(shields.iter().any(|s| s.centre().y == y), "{output:?}");
            }
            let neighbours = outputs.iter().filter(|o| (o.centre().y - output.centre().y).abs() == SHIELDED).count();
            assert!(neighbours >= 1, "{output:?}");
        }
        // every shield starts at the right edge of a channel's column
        let columns: Vec<i64> = cell.instances.iter().filter(|i| i.cell.name == "ls_channel").map(|i| i.transform.rect(&i.cell.bbox()).x1).collect();
        for shield in &shields {
            let whole = cell.shapes.iter().find(|s| s.layer == Layer::Met4 && s.rect.height() == SHIELD && s.rect.y0 == shield.y0 && s.rect.x1 == shield.x1).unwrap();
            assert!(columns.contains(&whole.rect.x0), "{shield:?}");
        }
    }

    #[test]
    fn every_shield_ties_to_the_ring_through_a_stack() {
        let cell = generator();
        let ring = cell.pin_rects("vss").into_iter().max_by_key(|r| r.x1).unwrap();
        assert!(ring.height() > ring.width());
        for shield in at_the_edge(&cell, SHIELD) {
            let tie = Point::new(ring.centre().x, shield.centre().y);
            for cut in [&VIA1, &VIA2, &VIA3] {
                assert!(cell.shapes.contains(&Shape::via(cut, tie)), "{:?} at {tie:?}", cut.layer);
            }
            assert!(cell.shapes.iter().any(|s| s.layer == Layer::Met4 && s.rect == Rect::square(tie, WIRE)));
            assert!(ring.y0 < tie.y && tie.y < ring.y1);
        }
    }

    /// top-level met3 and met4 in groups that touch or meet through a via3
    fn groups(shapes: &[Shape]) -> Vec<usize> {
        fn root(parent: &mut [usize], k: usize) -> usize {
            let mut k = k;
            while parent[k] != k {
                parent[k] = parent[parent[k]];
                k = parent[k];
            }
            k
        }
        let metal = |layer: Layer| layer == Layer::Met3 || layer == Layer::Met4;
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        for (i, a) in shapes.iter().enumerate() {
            for (j, b) in shapes.iter().enumerate().skip(i + 1) {
                let (r, q) = (a.rect, b.rect);
                let touching = r.x0 <= q.x1 && q.x0 <= r.x1 && r.y0 <= q.y1 && q.y0 <= r.y1;
                let overlapping = r.x0 < q.x1 && q.x0 < r.x1 && r.y0 < q.y1 && q.y0 < r.y1;
                let via = (a.layer == Layer::Via3 && metal(b.layer)) || (b.layer == Layer::Via3 && metal(a.layer));
                if (metal(a.layer) && a.layer == b.layer && touching) || (via && overlapping) {
                    let (x, y) = (root(&mut parent, i), root(&mut parent, j));
                    parent[x] = y;
                }
            }
        }
        (0..shapes.len()).map(|k| root(&mut parent, k)).collect()
    }

    #[test]
    fn each_sense_input_meets_its_own_output_and_no_other() {
        let cell = generator();
        let core = cell.instances.iter().find(|i| i.name == "core").unwrap();
        let mut shapes: Vec<Shape> = cell.shapes.iter().filter(|s| [Layer::Met3, Layer::Met4, Layer::Via3].contains(&s.layer)).cloned().collect();
        let sense_at = shapes.len();
        let nets = phase_nets();
        for net in &nets {
            shapes.push(Shape::new(Layer::Met3, core.transform.rect(&core.cell.pin_rect(&format!("sense_{net}")).unwrap())));
        }
        let group = groups(&shapes);
        let edge = cell.bbox().x1;
        let output_group = |net: &str| {
            let pin = cell.pins.iter().find(|p| p.name == net && p.rect.x1 == edge).unwrap().rect;
            group[shapes.iter().position(|s| s.layer == Layer::Met4 && s.rect == pin).unwrap()]
        };
        for (k, net) in nets.iter().enumerate() {
            for (other, other_net) in nets.iter().enumerate() {
                assert_eq!(group[sense_at + k] == output_group(other_net), k == other, "sense_{net} and {other_net}");
            }
        }
        for shield in at_the_edge(&cell, SHIELD) {
            let shield_group = group[shapes.iter().position(|s| s.rect == shield).unwrap()];
            assert!(nets.iter().all(|net| output_group(net) != shield_group), "{shield:?}");
        }
    }

    #[test]
    fn wires_of_two_nets_keep_the_space_of_their_layer() {
        let wire = |net: &str, layer: Layer, x0: i64, y0: i64| (net.to_string(), layer, Rect::new(x0, y0, x0 + 1000, y0 + 330));
        assert!(spaced(&[wire("a", Layer::Met4, 0, 0), wire("b", Layer::Met4, 0, 630)]).is_ok());
        // one grid step closer, in both orders
        let close = [wire("a", Layer::Met4, 0, 0), wire("b", Layer::Met4, 0, 625)];
        assert!(spaced(&close).unwrap_err().contains("a and b stand closer than 300 nm on Met4"));
        assert!(spaced(&[close[1].clone(), close[0].clone()]).unwrap_err().contains("b and a"));
        assert!(spaced(&[wire("a", Layer::Met3, 0, 0), wire("b", Layer::Met3, 0, 625)]).unwrap_err().contains("on Met3"));
        // corners closer than the space on both axes
        assert!(spaced(&[wire("a", Layer::Met4, 0, 0), wire("b", Layer::Met4, 1295, 625)]).is_err());
        assert!(spaced(&[wire("a", Layer::Met4, 0, 0), wire("b", Layer::Met4, 1300, 625)]).is_ok());
        // a net may touch itself, and two layers may cross
        assert!(spaced(&[wire("a", Layer::Met4, 0, 0), wire("a", Layer::Met4, 0, 330)]).is_ok());
        assert!(spaced(&[wire("a", Layer::Met3, 0, 0), wire("b", Layer::Met4, 0, 0)]).is_ok());
        assert!(spaced(&[]).unwrap_err().contains("no wires"));
        assert!(spaced(&[wire("a", Layer::Met2, 0, 0)]).unwrap_err().contains("no space is known for Met2"));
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
