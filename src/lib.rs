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

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::rc::Rc;

use cell::Cell;

/// view folders of a build
pub const VIEWS: [&str; 5] = ["gds", "lef", "netlist", "placed", "report"];

/// marker listing the last build's files
pub const LIST: &str = ".plaxel-files";

/// what a swap moves
const MOVED: [&str; 6] = ["gds", "lef", "netlist", "placed", "report", LIST];

const NEW: &str = ".plaxel-new";
const OLD: &str = ".plaxel-old";
const DONE: &str = ".plaxel-done";

/// every cell of a build
pub fn cells(stages: &config::Stages) -> Result<Vec<Cell>, String> {
    let arrays: Vec<Rc<Cell>> =
        stages.units().into_iter().map(|units| array::compile(units, stages.unit_side).map(Rc::new)).collect::<Result<_, _>>()?;
    let mut cells: Vec<Cell> = arrays.iter().map(|array| (**array).clone()).collect();
    cells.push(switch::tg_s1().compile()?);
    let inverter = Rc::new(clock::inv_lv().compile()?);
    cells.push((*inverter).clone());
    cells.push(clock::rpoly_s1().compile()?);
    for gate in clock::gates::thin_gates().into_iter().chain([clock::gates::sense_inv()]) {
        cells.push(gate.compile()?);
    }
    cells.push(clock::gates::rc_load().compile()?);
    let channel = Rc::new(clock::shifter::ls_channel().compile(&inverter)?);
    cells.push((*channel).clone());
    let core = Rc::new(clock::nonoverlap::compile()?);
    cells.push((*core).clone());
    cells.push(clock::generator::compile(&core, &channel)?);
    for (index, (array, units)) in arrays.iter().zip(stages.units()).enumerate() {
        let capacitor_ff = units as f64 * tech::mim_ff(stages.unit_side, stages.unit_side);
        let gate = Rc::new(stage::switch(index + 1, capacitor_ff).compile()?);
        cells.push(stage::compile(index + 1, array, &gate)?);
    }
    Ok(cells)
}

/// noise budget at two temperatures
pub fn noise_figures(stages: &config::Stages) -> Result<Vec<noise::Figures>, String> {
    [stages.budget.temperature_k, noise::HOTTEST_K].into_iter().map(|t| stages.budget.at(t, stages.sizing.capacitor_ff)).collect()
}

/// files of a build by path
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
    for figures in noise_figures(stages)? {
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

fn rename(from: &Path, to: &Path) -> Result<(), String> {
    fs::rename(from, to).map_err(|e| format!("{}: cannot move to {}: {e}", from.display(), to.display()))
}

fn present(path: &Path) -> bool {
    path.symlink_metadata().is_ok()
}

/// Undo a build that stopped while it moved its views, so that the out folder holds the last whole
/// build again, and remove what a finished or stopped build left. Returns whether a build was undone.
pub fn recover(out: &Path) -> Result<bool, String> {
    if out.as_os_str().is_empty() {
        return Err("the out folder has an empty name".to_string());
    }
    let (new, old, done) = (out.join(NEW), out.join(OLD), out.join(DONE));
    let undone = present(&old);
    if undone {
        if !new.is_dir() {
            return Err(format!("{}: left without {}, so it is unknown which build is whole", old.display(), new.display()));
        }
        // Until old is renamed to done, an entry of out whose copy in new is gone was moved in by the
        // stopped build. It goes back into new before the retired one returns, so that a recovery
        // stopped partway can be run again.
        for name in MOVED {
            if present(&out.join(name)) && !present(&new.join(name)) {
                rename(&out.join(name), &new.join(name))?;
            }
            if present(&old.join(name)) {
                rename(&old.join(name), &out.join(name))?;
            }
        }
        fs::remove_dir(&old).map_err(failed(&old, "remove the emptied folder"))?;
    }
    for folder in [&new, &done] {
        if present(folder) {
            fs::remove_dir_all(folder).map_err(failed(folder, "remove the folder of an earlier build"))?;
        }
    }
    Ok(undone)
}

/// Refuse an out folder that holds a view folder but no list, or a file in a view folder that its list does not name.
fn check(out: &Path) -> Result<(), String> {
    let list = out.join(LIST);
    let listed: BTreeSet<String> = match fs::read_to_string(&list) {
        Ok(text) => text.lines().map(str::to_string).collect(),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            return match VIEWS.iter().map(|view| out.join(view)).find(|path| present(path)) {
                Some(path) => Err(format!(
                    "{}: not made by plaxel build ({} is missing), so the build will not replace it",
                    path.display(),
                    list.display()
                )),
                None => Ok(()),
            };
        }
        Err(e) => return Err(failed(&list, "read")(e)),
    };
    let mut open: Vec<PathBuf> = VIEWS.iter().rev().map(PathBuf::from).collect();
    while let Some(relative) = open.pop() {
        let path = out.join(&relative);
        let Ok(kind) = path.symlink_metadata() else { continue };
        if kind.is_dir() {
            let mut entries = Vec::new();
            for entry in fs::read_dir(&path).map_err(failed(&path, "read the folder"))? {
                entries.push(relative.join(entry.map_err(failed(&path, "read the folder"))?.file_name()));
            }
            entries.sort();
            open.extend(entries.into_iter().rev());
        } else if !listed.contains(relative.to_string_lossy().as_ref()) {
            return Err(format!("{}: not a file of the last build ({}), so the build will not remove it", path.display(), list.display()));
        }
    }
    Ok(())
}

fn stage(files: &[(String, Vec<u8>)], new: &Path) -> Result<(), String> {
    for view in VIEWS {
        fs::create_dir_all(new.join(view)).map_err(failed(&new.join(view), "make the folder"))?;
    }
    for (name, contents) in files {
        let path = new.join(name);
        fs::write(&path, contents).map_err(failed(&path, "write"))?;
    }
    let names: String = files.iter().map(|(name, _)| format!("{name}\n")).collect();
    fs::write(new.join(LIST), names).map_err(failed(&new.join(LIST), "write"))
}

/// Retire the views and the list of the last build into old and move the new ones in. The rename
/// of old to done ends the swap, so a build that stops before it is undone and one that stops
/// after it is whole.
fn swap(out: &Path, new: &Path, old: &Path, done: &Path) -> Result<(), String> {
    fs::create_dir(old).map_err(failed(old, "make the folder"))?;
    for name in MOVED {
        if present(&out.join(name)) {
            rename(&out.join(name), &old.join(name))?;
        }
    }
    for name in MOVED {
        rename(&new.join(name), &out.join(name))?;
    }
    rename(old, done)
}

/// Write every view into a new folder inside out and move its folders into place only once all
/// were written, so that out holds the cells of one whole build and nothing else. An out folder
/// that holds a view folder is taken only with the list of the build that wrote it, and only while
/// its view folders hold nothing else.
pub fn write(cells: &[Cell], stages: &config::Stages, out: &Path) -> Result<(), String> {
    recover(out)?;
    let files = views(cells, stages)?;
    let created = !out.exists();
    fs::create_dir_all(out).map_err(failed(out, "make the folder"))?;
    check(out)?;
    let (new, old, done) = (out.join(NEW), out.join(OLD), out.join(DONE));
    let result = stage(&files, &new).and_then(|()| swap(out, &new, &old, &done));
    let cleared = recover(out);
    if result.is_err() && created {
        let _ = fs::remove_dir(out);
    }
    result.and(cleared.map(|_| ()))
}
