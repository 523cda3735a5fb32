use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn committed() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("stages.toml")
}

/// An empty folder of this test's own.
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("plaxel_cli_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn build(config: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_plaxel")).args(["build", "--config"]).arg(config).arg("--out").arg(out).output().unwrap()
}

fn stderr(done: &Output) -> String {
    String::from_utf8_lossy(&done.stderr).to_string()
}

/// Every file under a folder with its bytes, by its path inside the folder.
fn contents(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut found = BTreeMap::new();
    let mut open = vec![folder.to_path_buf()];
    while let Some(dir) = open.pop() {
        for entry in fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                open.push(path);
            } else {
                found.insert(path.strip_prefix(folder).unwrap().to_path_buf(), fs::read(&path).unwrap());
            }
        }
    }
    found
}

fn names(folder: &Path) -> Vec<String> {
    let mut found: Vec<String> = fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    found.sort();
    found
}

/// A configuration that stops the build with its message before anything is written.
fn refused(name: &str, config: &Path, says: &str) {
    let out = scratch(name).join("out");
    let done = build(config, &out);
    assert_eq!(done.status.code(), Some(2));
    assert!(stderr(&done).contains(says), "{}", stderr(&done));
    assert!(!out.exists());
}

#[test]
fn bad_value_stops_the_build_before_anything_is_written() {
    refused("bad", &cases().join("stages_bad_side.toml"), "stages_bad_side.toml: unit.side_um: must lie");
}

#[test]
fn missing_configuration_stops_the_build() {
    refused("missing", &cases().join("no_such_stages.toml"), "cannot be read");
}

#[test]
fn syntax_error_names_the_file_and_line() {
    refused("syntax", &cases().join("stages_syntax.toml"), "stages_syntax.toml:10: ");
}

#[test]
fn committed_configuration_builds_every_view() {
    let out = scratch("good");
    let done = build(&committed(), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    for units in [4, 8, 16, 32] {
        for view in [format!("gds/caparray_{units}.gds"), format!("lef/caparray_{units}.lef"), format!("netlist/caparray_{units}.spice")] {
            assert!(out.join(&view).is_file(), "{view}");
        }
    }
    fs::remove_dir_all(&out).ok();
}

#[test]
fn out_folder_holds_only_the_cells_of_the_last_build() {
    let out = scratch("stale");
    assert!(build(&cases().join("stages_sixteen.toml"), &out).status.success());
    assert!(out.join("gds/caparray_64.gds").is_file());
    let done = build(&committed(), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    for view in ["gds", "lef", "netlist", "placed"] {
        let cells: Vec<String> = names(&out.join(view)).iter().map(|n| n.split('.').next().unwrap().to_string()).collect();
        let expected = ["caparray_16", "caparray_32", "caparray_4", "caparray_8", "inv_lv", "ls_channel", "rpoly_s1"];
        let cores = ["stage1_core", "stage2_core", "stage3_core", "stage4_core"];
        assert_eq!(cells, [&expected[..], &cores[..], &["tg_s1"]].concat(), "{view}");
    }
    assert_eq!(names(&out), ["gds", "lef", "netlist", "placed", "report"]);
    fs::remove_dir_all(&out).ok();
}

#[test]
fn a_build_cut_short_leaves_the_last_whole_build() {
    let out = scratch("cut");
    assert!(build(&cases().join("stages_sixteen.toml"), &out).status.success());
    let before = contents(&out);
    // a file-size limit of 16 blocks stops the process partway through its files
    let done = Command::new("sh")
        .arg("-c")
        .arg("ulimit -f 16; exec \"$0\" build --config \"$1\" --out \"$2\"")
        .arg(env!("CARGO_BIN_EXE_plaxel"))
        .arg(committed())
        .arg(&out)
        .output()
        .unwrap();
    assert!(!done.status.success(), "the size limit did not stop the build");
    let after: BTreeMap<PathBuf, Vec<u8>> = contents(&out).into_iter().filter(|(p, _)| !p.starts_with(".plaxel-new")).collect();
    assert!(after == before, "the out folder changed");
    let done = build(&committed(), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    assert_eq!(names(&out), ["gds", "lef", "netlist", "placed", "report"]);
    fs::remove_dir_all(&out).ok();
}

#[test]
fn a_folder_in_the_place_of_a_view_is_replaced() {
    let out = scratch("part");
    fs::create_dir_all(out.join("gds/caparray_32.gds")).unwrap();
    let done = build(&committed(), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    assert!(out.join("gds/caparray_32.gds").is_file());
    assert_eq!(contents(&out).len(), 12 * 4 + 4, "four views of twelve cells and four reports");
    fs::remove_dir_all(&out).ok();
}

#[test]
fn write_error_names_the_path_and_the_reason() {
    let folder = scratch("file");
    let out = folder.join("out");
    fs::write(&out, "a file where the out folder should be\n").unwrap();
    let done = build(&committed(), &out);
    let message = stderr(&done);
    assert_eq!(done.status.code(), Some(2));
    assert!(message.contains(&format!("{}: cannot make the folder: ", out.display())), "{message}");
    assert!(!message.contains("Os {") && !message.contains("Boxed"), "{message}");
    assert_eq!(fs::read_to_string(&out).unwrap(), "a file where the out folder should be\n");
    fs::remove_dir_all(&folder).ok();
}

#[test]
fn empty_out_folder_is_refused() {
    let here = scratch("empty");
    let done = Command::new(env!("CARGO_BIN_EXE_plaxel"))
        .args(["build", "--config"])
        .arg(committed())
        .args(["--out", ""])
        .current_dir(&here)
        .output()
        .unwrap();
    assert_eq!(done.status.code(), Some(2));
    assert!(stderr(&done).contains("the out folder has an empty name"), "{}", stderr(&done));
    assert!(names(&here).is_empty());
    fs::remove_dir_all(&here).ok();
}

#[test]
fn a_rebuilt_gds_is_byte_equal() {
    let (first, second) = (scratch("first"), scratch("second"));
    assert!(build(&committed(), &first).status.success());
    std::thread::sleep(std::time::Duration::from_millis(1100));
    assert!(build(&committed(), &second).status.success());
    for cell in ["caparray_4", "caparray_32"] {
        let path = format!("gds/{cell}.gds");
        assert!(fs::read(first.join(&path)).unwrap() == fs::read(second.join(&path)).unwrap(), "{cell}");
    }
    fs::remove_dir_all(&first).ok();
    fs::remove_dir_all(&second).ok();
}
