use crate::array::Role;
use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape};
use crate::route::{horizontal, vertical, PAD, TRACK};
use crate::stage::floorplan::{Block, Placed, BUS, BUSES, CHANNEL};
use crate::stage::switches::{Gate, Half};
use crate::stage::tracks::{tie, Kind, Track, Via, TRACK_END};
use crate::tech::{Layer, MET5, VIA1, VIA2, VIA3, VIA4};

/// met4 between via3 and via4
const STACK: i64 = VIA4.size + 2 * VIA4.below;
/// between a row's p and n pieces
const BUS_SPLIT: i64 = 600;

fn pad(layer: Layer, x: i64, y: i64, side: i64) -> Shape {
    Shape::new(layer, Rect::square(Point::new(x, y), side))
}

/// met1 up to a track
fn stack(x: i64, y: i64) -> [Shape; 3] {
    [Shape::via(&VIA1, Point::new(x, y)), pad(Layer::Met2, x, y, PAD), Shape::via(&VIA2, Point::new(x, y))]
}

/// bus rows under the block, and the array's bottom-plate buses across a wider block
pub fn draw_buses(cell: &mut Cell, gate: &Gate, block: Block, placed: &Placed) -> Result<Vec<(&'static str, Rect)>, String> {
    let block_width = block.width(gate);
    let (left, right) = (-block_width / 2, block_width / 2);
    for (row, (p, n)) in BUSES.iter().enumerate() {
        let usage = match *p {
            "vddh" => Use::Power,
            "vss" => Use::Ground,
            _ => Use::Signal,
        };
        let y = block.bus_y(gate, row);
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
    for net in Role::ALL.map(Role::bottom) {
        let bus = placed.pin(net)?;
        let reach = Rect::new(bus.x0.min(left), bus.y0, bus.x1.max(right), bus.y1);
        if reach != bus {
            cell.add(Layer::Met1, reach);
        }
        plates.push((net, reach));
    }
    Ok(plates)
}

/// tracks and vias on both halves
pub fn draw_tracks(cell: &mut Cell, tracks: &[Track], line: &Rect, trunk: &[Rect; 2]) {
    let mirror = |x: i64, half: Half| if half == Half::P { x } else { -x };
    for track in tracks {
        for (index, half) in Half::BOTH.into_iter().enumerate() {
            let x = mirror(track.x, half);
            for stop in &track.stops {
                match stop.via {
                    Via::Ring => cell.shapes.extend(stack(x, stop.y)),
                    Via::Strap => cell.shapes.push(Shape::via(&VIA2, Point::new(x, stop.y))),
                }
            }
            if let Some(buses) = track.array_bus {
                cell.shapes.extend(stack(x, buses[index].centre().y));
            }
            if let Some(buses) = track.bus {
                cell.shapes.push(Shape::via(&VIA2, Point::new(x, buses[index])));
            }
            if let Some(y) = track.channel {
                cell.shapes.push(Shape::via(&VIA3, Point::new(x, y)));
                for piece in tie(line, x, y) {
                    cell.add(Layer::Met4, piece);
                }
            }
            let ys: Vec<i64> = track.heights(index).collect();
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
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stage::floorplan::BUS_PITCH;
    use crate::stage::tests::core;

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
}
