use std::path::Path;
use std::process::Command;
use std::rc::Rc;

use plaxel::cell::{Cell, Use};
use plaxel::geometry::{Rect, Transform};
use plaxel::leaf::mim::MimUnit;
use plaxel::tech::Layer;

/// A unit capacitor with its plates on two pins of different layers, so that a wrong mirror
/// moves shapes that the read-back finds.
fn child() -> Cell {
    let mut cell = Cell::new("child", &["top", "bottom"]);
    let unit = MimUnit::new(2000);
    cell.place(&unit, "c", Transform::shift(0, 0), &[("top", "top"), ("bottom", "bottom")]).unwrap();
    cell.pin("top", Layer::Met4, &[Rect::new(700, 700, 1300, 1300)], Use::Signal);
    cell.pin("bottom", Layer::Met3, &[Rect::new(-140, -410, 400, 0)], Use::Ground);
    cell
}

#[test]
fn mirrored_instances_read_back_through_klayout() {
    let child = Rc::new(child());
    let mut top = Cell::new("mirrors", &["a", "vss"]);
    for (k, (flip_x, flip_y)) in [(false, false), (true, false), (false, true), (true, true)].into_iter().enumerate() {
        let t = Transform { dx: 10_000 * k as i64, dy: 3000, flip_x, flip_y };
        top.instance(&child, &format!("u{k}"), t, &[("top", "a"), ("bottom", "vss")]).unwrap();
    }
    top.pin("a", Layer::Met1, &[Rect::new(0, 0, 40_000, 500)], Use::Signal);
    top.pin("vss", Layer::Met2, &[Rect::new(0, 0, 40_000, 500)], Use::Ground);
    let out = std::env::temp_dir().join(format!("plaxel_instances_{}", std::process::id()));
    let stages = plaxel::config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("stages.toml")).unwrap();
    plaxel::write(&[top], &stages, &out).unwrap();
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string());
    let check = Path::new(env!("CARGO_MANIFEST_DIR")).join("checks/readback.py");
    let done = Command::new(python)
        .arg(check)
        .arg(out.join("gds/mirrors.gds"))
        .arg(out.join("placed/mirrors.txt"))
        .arg(out.join("lef/mirrors.lef"))
        .output()
        .expect("the read-back check cannot start");
    let printed = String::from_utf8_lossy(&done.stdout).to_string() + &String::from_utf8_lossy(&done.stderr);
    assert!(done.status.success(), "{printed}");
    assert!(printed.contains("readback mirrors: 2 LEF pins, each labelled in the GDS"), "{printed}");
    let netlist = std::fs::read_to_string(out.join("netlist/mirrors.spice")).unwrap();
    assert!(netlist.contains("Xu3 a vss child\n"), "{netlist}");
    std::fs::remove_dir_all(&out).ok();
}

/// The floorplan sets the generator beside the first stage's core, so it may be no taller.
#[test]
fn the_generator_is_no_taller_than_the_first_stage_core() {
    let stages = plaxel::config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("stages.toml")).unwrap();
    let cells = plaxel::cells(&stages).unwrap();
    let find = |name: &str| cells.iter().find(|c| c.name == name).unwrap();
    plaxel::clock::generator::fits_beside(find("clkgen"), find("stage1_core")).unwrap();
}
