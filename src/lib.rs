pub mod array;
pub mod cell;
pub mod clock;
pub mod config;
pub mod gds;
pub mod geometry;
pub mod leaf;
pub mod lef;
pub mod netlist;
pub mod noise;
pub mod route;
pub mod stage;
pub mod switch;
pub mod tech;
pub mod tiler;

use std::fs;
use std::path::Path;
use std::rc::Rc;

use cell::Cell;

/// The folders of the out folder that a build owns.
pub const VIEWS: [&str; 5] = ["gds", "lef", "netlist", "placed", "report"];

/// the arrays of every stage, the switch and the parts of the clock generator, then the stage cores
pub fn cells(stages: &config::Stages) -> Result<Vec<Cell>, String> {
    let arrays: Vec<Rc<Cell>> =
        stages.units().into_iter().map(|units| array::compile(units, stages.unit_side).map(Rc::new)).collect::<Result<_, _>>()?;
    let mut cells: Vec<Cell> = arrays.iter().map(|array| (**array).clone()).collect();
    cells.push(switch::tg_s1().compile()?);
    let inverter = Rc::new(clock::inv_lv().compile()?);
    cells.push((*inverter).clone());
    cells.push(clock::rpoly_s1().compile()?);
    cells.push(clock::shifter::ls_channel().compile(&inverter)?);
    for (index, (array, units)) in arrays.iter().zip(stages.units()).enumerate() {
        let capacitor_ff = units as f64 * tech::mim_ff(stages.unit_side, stages.unit_side);
        let gate = Rc::new(stage::switch(index + 1, capacitor_ff).compile()?);
        cells.push(stage::compile(index + 1, array, &gate)?);
    }
    Ok(cells)
}

/// the budget of the built capacitors at the configured temperature and at the hottest corner
pub fn noise_figures(stages: &config::Stages) -> [noise::Figures; 2] {
    [stages.budget.temperature_k, noise::HOTTEST_K].map(|t| stages.budget.at(t, stages.sizing.capacitor_ff))
}

/// every file of a build by its path under the out folder
pub fn views(cells: &[Cell], stages: &config::Stages) -> Result<Vec<(String, Vec<u8>)>, String> {
    let mut files = Vec::new();
    for cell in cells {
        files.push((format!("gds/{}.gds", cell.name), gds::bytes(cell)?));
        files.push((format!("lef/{}.lef", cell.name), lef::abstract_of(cell)?.into_bytes()));
        files.push((format!("netlist/{}.spice", cell.name), netlist::spice(cell)?.into_bytes()));
        files.push((format!("placed/{}.txt", cell.name), gds::placed(cell).into_bytes()));
    }
    let mut report = String::from("cell,capacitor,units,femtofarads,area_um2\n");
    for cell in cells {
        for c in &cell.capacitors {
            report += &format!("{},{},{},{:.3},{:.1}\n", cell.name, c.name, c.units, c.femtofarads, cell.area_um2());
        }
    }
    files.push(("report/capacitors.csv".to_string(), report.into_bytes()));
    let mut sizes = String::from("cell,width_um,height_um,area_um2,devices\n");
    for cell in cells {
        let b = cell.bbox();
        let devices = cell.flattened().devices.len();
        sizes += &format!("{},{:.3},{:.3},{:.1},{devices}\n", cell.name, b.width() as f64 / 1000.0, b.height() as f64 / 1000.0, cell.area_um2());
    }
    files.push(("report/cells.csv".to_string(), sizes.into_bytes()));
    let (budget, sizing) = (&stages.budget, &stages.sizing);
    let noise = format!(
        "resolution_bits,full_scale_v,temperature_k,least_ff,units,capacitor_ff,sampled_v2\n{},{},{},{:.3},{},{:.3},{:.5e}\n",
        budget.resolution_bits, budget.full_scale_v, budget.temperature_k, sizing.least_ff, sizing.units, sizing.capacitor_ff, sizing.sampled_v2
    );
    files.push(("report/noise.csv".to_string(), noise.into_bytes()));
    let mut temperatures = String::from("temperature_k,capacitor_ff,least_ff,ratio,snr_db,bits\n");
    for figures in noise_figures(stages) {
        let noise::Figures { temperature_k, least_ff, ratio, snr_db, bits } = figures;
        temperatures += &format!("{temperature_k},{:.3},{least_ff:.3},{ratio:.4},{snr_db:.3},{bits:.3}\n", sizing.capacitor_ff);
    }
    files.push(("report/noise_temperatures.csv".to_string(), temperatures.into_bytes()));
    Ok(files)
}

fn failed(path: &Path, what: &str) -> impl Fn(std::io::Error) -> String {
    let path = path.display().to_string();
    let what = what.to_string();
    move |e| format!("{path}: cannot {what}: {e}")
}

fn stage(files: &[(String, Vec<u8>)], out: &Path, new: &Path) -> Result<(), String> {
    fs::create_dir_all(out).map_err(failed(out, "make the folder"))?;
    if new.exists() {
        fs::remove_dir_all(new).map_err(failed(new, "remove the folder of an unfinished build"))?;
    }
    for view in VIEWS {
        fs::create_dir_all(new.join(view)).map_err(failed(&new.join(view), "make the folder"))?;
    }
    for (name, contents) in files {
        let path = new.join(name);
        fs::write(&path, contents).map_err(failed(&path, "write"))?;
    }
    Ok(())
}

/// Retire the view folders of the last build into old and move the new ones in. On a fault the
/// retired folders go back.
fn swap(out: &Path, new: &Path, old: &Path) -> Result<(), String> {
    if old.exists() {
        fs::remove_dir_all(old).map_err(failed(old, "remove the folder of an earlier build"))?;
    }
    fs::create_dir(old).map_err(failed(old, "make the folder"))?;
    let mut retired = Vec::new();
    let mut result = Ok(());
    for view in VIEWS {
        let current = out.join(view);
        if current.symlink_metadata().is_ok() {
            result = fs::rename(&current, old.join(view)).map_err(failed(&current, "move aside"));
            if result.is_err() {
                break;
            }
            retired.push(view);
        }
    }
    if result.is_ok() {
        for view in VIEWS {
            let path = new.join(view);
            result = fs::rename(&path, out.join(view)).map_err(failed(&path, "move into place"));
            if result.is_err() {
                break;
            }
        }
    }
    if result.is_err() {
        for view in retired {
            let _ = fs::remove_dir_all(out.join(view));
            let _ = fs::rename(old.join(view), out.join(view));
        }
    }
    result
}

/// Write every view into a new folder inside out and move its folders into place only once all
/// were written, so that out holds the cells of one whole build and nothing else.
pub fn write(cells: &[Cell], stages: &config::Stages, out: &Path) -> Result<(), String> {
    if out.as_os_str().is_empty() {
        return Err("the out folder has an empty name".to_string());
    }
    let files = views(cells, stages)?;
    let created = !out.exists();
    let (new, old) = (out.join(".plaxel-new"), out.join(".plaxel-old"));
    let result = stage(&files, out, &new).and_then(|()| swap(out, &new, &old));
    for folder in [&new, &old] {
        let _ = fs::remove_dir_all(folder);
    }
    if result.is_err() && created {
        let _ = fs::remove_dir(out);
    }
    result
}
