use std::rc::Rc;

use crate::array::PORTS;
use crate::cell::{Cell, Use};
use crate::geometry::{Rect, Transform};
use crate::stage::switches::{Gate, Half, Place, Switch, PLACES, SUMMING};
use crate::tech::{Layer, IMPLANT_DIFF};

/// bus rows from the top, p and n nets
pub const BUSES: [(&str, &str); 8] = [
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
pub const CHANNEL: i64 = 1000;
pub const BUS: i64 = 400;
pub const BUS_PITCH: i64 = 800;
const BUS_GAP: i64 = 600;

/// switch columns, column 0 by the trunk
#[derive(Clone, Copy, Debug)]
pub struct Block {
    pub columns: usize,
    pub rows: usize,
    /// gap between columns, filled and bridged
    pub spread: i64,
}

impl Block {
    /// summing-node switches alone in column 0
    pub fn new(columns: usize, spread: i64) -> Block {
        let others = PLACES.len() - SUMMING;
        Block { columns, rows: ((others + columns - 2) / (columns - 1)).max(SUMMING), spread }
    }

    pub fn step(&self, gate: &Gate) -> i64 {
        gate.pitch + self.spread
    }

    pub fn slot(&self, place: Place) -> (usize, usize) {
        let index = PLACES.iter().position(|p| *p == place).expect("a listed place");
        match index.checked_sub(SUMMING) {
            None => (0, index),
            Some(other) => (1 + other % (self.columns - 1), other / (self.columns - 1)),
        }
    }

    pub fn holds(&self, column: usize, row: usize) -> bool {
        PLACES.iter().any(|p| self.slot(*p) == (column, row))
    }

    pub fn width(&self, gate: &Gate) -> i64 {
        2 * self.columns as i64 * self.step(gate) + gate.bbox.width() - self.step(gate)
    }

    pub fn height(&self, gate: &Gate) -> i64 {
        self.rows as i64 * gate.bbox.height() + (self.rows as i64 - 1) * gate.gap
    }

    pub fn area(&self, gate: &Gate, array: &Rect) -> i64 {
        let height = array.height() + CHANNEL + self.height(gate) + BUS_GAP + BUSES.len() as i64 * BUS_PITCH;
        self.width(gate).max(array.width()) * height
    }

    /// centre of a bus row
    pub fn bus_y(&self, gate: &Gate, row: usize) -> i64 {
        -self.height(gate) - BUS_GAP - BUS / 2 - row as i64 * BUS_PITCH
    }

    /// p half mirrored, pfets facing outwards
    pub fn place(&self, gate: &Gate, half: Half, column: usize, row: usize) -> Transform {
        let left = -self.width(gate) / 2 + column as i64 * self.step(gate);
        let y = -(row as i64) * (gate.bbox.height() + gate.gap) - gate.bbox.height();
        match half {
            Half::P => Transform { dx: left + gate.bbox.width(), dy: y, flip_x: true, flip_y: false },
            Half::N => Transform::shift(-left - gate.bbox.width(), y),
        }
    }
}

/// bus row of a net, counted from the top
pub fn bus_row(net: &str) -> usize {
    BUSES.iter().position(|(p, n)| *p == net || *n == net).expect("a net with a bus row")
}

/// the array as placed
pub struct Placed {
    array: Rc<Cell>,
    t: Transform,
}

impl Placed {
    pub fn pins(&self, name: &str) -> Vec<Rect> {
        self.array.pin_rects(name).iter().map(|r| self.t.rect(r)).collect()
    }

    pub fn pin(&self, name: &str) -> Result<Rect, String> {
        self.array.pin_rect(name).map(|r| self.t.rect(&r))
    }

    pub fn shapes(&self, layer: Layer) -> Vec<Rect> {
        self.array.shapes.iter().filter(|s| s.layer == layer).map(|s| self.t.rect(&s.rect)).collect()
    }

    /// dummy ring's bottom vss line
    pub fn bottom_line(&self) -> Result<Rect, String> {
        self.pins("vss").into_iter().min_by_key(|r| (r.y0, -r.width())).ok_or_else(|| format!("{} has no vss line", self.array.name))
    }
}

/// the array above the block, centred on the axis
pub fn place_array(cell: &mut Cell, array: &Rc<Cell>) -> Result<Placed, String> {
    let a = array.bbox();
    let placed = Placed { array: Rc::clone(array), t: Transform::shift(-(a.width() / 10 * 5) - a.x0, CHANNEL - a.y0) };
    let nets: Vec<(&str, &str)> = PORTS.iter().map(|n| (*n, *n)).collect();
    cell.instance(array, "array", placed.t, &nets)?;
    Ok(placed)
}

/// switches and their gate ports
pub fn place_switches(cell: &mut Cell, gate: &Gate, block: Block) -> Result<(), String> {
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
    Ok(())
}

/// rows join their rings across the gap, so that one vss track serves a half
pub fn join_rows(cell: &mut Cell, gate: &Gate, block: Block) {
    for half in Half::BOTH {
        for column in 0..block.columns {
            for row in 0..block.rows - 1 {
                if gate.gap > 0 && block.holds(column, row) && block.holds(column, row + 1) {
                    let (upper, lower) = (block.place(gate, half, column, row), block.place(gate, half, column, row + 1));
                    let (above, below) = (upper.rect(&gate.bbox), lower.rect(&gate.bbox));
                    let fill = Rect::new(above.x0, below.y1, above.x1, above.y0);
                    let (top, bottom) = (lower.rect(&gate.ring_top), upper.rect(&gate.ring_bottom));
                    let bridge = Rect::new(top.x0, top.y0, top.x1, bottom.y1);
                    // the rings' implant stops short of the hvi at the cells' edges
                    cell.add(Layer::Psdm, bridge.grown(IMPLANT_DIFF));
                    cell.add(Layer::Hvi, fill);
                    cell.add(Layer::Tap, bridge);
                    cell.add(Layer::Met1, bridge);
                }
            }
        }
    }
}

/// spread columns joined over the gap
pub fn join_columns(cell: &mut Cell, gate: &Gate, block: Block) {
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
                // the bridge spans the ring, inside its implant and hvi
                let place = block.place(gate, left_half, left, row);
                let (low, high) = (place.rect(&gate.ring_bottom), place.rect(&gate.ring_top));
                let bridge = Rect::new(x0, low.y0.min(high.y0), x1, low.y1.max(high.y1));
                cell.add(Layer::Tap, bridge);
                cell.add(Layer::Met1, bridge);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stage::tests::core;
    use crate::tech::HV_NWELL_SPACE;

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
}
