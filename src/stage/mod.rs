mod switches;
mod floorplan;
mod tracks;
mod wiring;

use std::rc::Rc;

pub use switches::{first_capacitor_ff, switch, Half, Switch};

use crate::cell::{Cell, Use};
use crate::stage::floorplan::Block;
use crate::stage::switches::Gate;
use crate::tech::Layer;

const SIGNALS: [&str; 11] = ["vinp", "vinn", "vrefp", "vrefn", "vcm", "sump", "sumn", "ampinp", "ampinn", "voutp", "voutn"];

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

fn draw(stage: usize, array: &Rc<Cell>, gate: &Gate, block: Block, outward: bool) -> Result<Cell, String> {
    let ports = ports();
    let names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut cell = Cell::new(name(stage), &names);
    let placed = floorplan::place_array(&mut cell, array)?;
    floorplan::place_switches(&mut cell, gate, block)?;
    floorplan::join_rows(&mut cell, gate, block);
    floorplan::join_columns(&mut cell, gate, block);
    let plates = wiring::draw_buses(&mut cell, gate, block, &placed)?;
    let line = placed.bottom_line()?;
    let trunk = [placed.pin("sump")?, placed.pin("sumn")?];
    let tracks = tracks::assign_columns(gate, block, &placed, &plates, &line, &trunk, outward)?;
    wiring::draw_tracks(&mut cell, &tracks, &line, &trunk);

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
    use crate::tech::mim_ff;

    pub fn core(stage: usize) -> Cell {
        let units = 8 >> (stage - 1);
        let array = Rc::new(array::compile(units, 5440).unwrap());
        let gate = Rc::new(switch(stage, units as f64 * mim_ff(5440, 5440)).compile().unwrap());
        compile(stage, &array, &gate).unwrap()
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
    fn first_core_stacks_its_switches_in_three_columns() {
        let cell = core(1);
        let b = cell.bbox();
        assert!(b.width() < 75_000 && b.height() < 85_000, "{b:?}");
        let columns: std::collections::BTreeSet<i64> = cell.instances.iter().filter(|i| i.name != "array").map(|i| i.transform.dx).collect();
        assert_eq!(columns.len(), 6);
    }
}
