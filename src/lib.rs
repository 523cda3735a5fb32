pub mod array;
pub mod config;
pub mod gds;
pub mod geometry;
pub mod leaf;
pub mod lef;
pub mod netlist;
pub mod route;
pub mod tech;
pub mod tiler;

use std::path::Path;

use tiler::Cell;

pub fn cells(stages: &config::Stages) -> Result<Vec<Cell>, String> {
    stages.units().into_iter().map(|units| array::compile(units, stages.unit_side)).collect()
}

/// Write each cell's views under out; nothing is written unless every view was made.
pub fn write(cells: &[Cell], out: &Path) -> Result<(), String> {
    let mut texts = Vec::new();
    for cell in cells {
        texts.push((format!("lef/{}.lef", cell.name), lef::abstract_of(cell)?));
        texts.push((format!("netlist/{}.spice", cell.name), netlist::spice(cell)));
        texts.push((format!("placed/{}.txt", cell.name), gds::placed(cell)));
    }
    let mut report = String::from("cell,capacitor,units,femtofarads,area_um2\n");
    for cell in cells {
        for c in &cell.capacitors {
            report += &format!("{},{},{},{:.3},{:.1}\n", cell.name, c.name, c.units, c.femtofarads, cell.area_um2());
        }
    }
    texts.push(("report/capacitors.csv".to_string(), report));
    for folder in ["gds", "lef", "netlist", "placed", "report"] {
        std::fs::create_dir_all(out.join(folder)).map_err(|e| format!("{}: {e}", out.join(folder).display()))?;
    }
    for (name, text) in texts {
        let path = out.join(name);
        std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    for cell in cells {
        gds::write(cell, &out.join(format!("gds/{}.gds", cell.name)))?;
    }
    Ok(())
}
