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
        let expected = ["caparray_16", "caparray_32", "caparray_4", "caparray_8", "clkgen", "clkgen_core", "inv_lv", "inv_x1", "inv_x2", "ls_channel"];
        let gates = ["nand2_x1", "nand3_x1", "nand4_x1", "nor2_x1", "nor3_x1", "rc_load", "rpoly_s1", "sense_inv"];
        let cores = ["stage1_core", "stage2_core", "stage3_core", "stage4_core"];
        assert_eq!(cells, [&expected[..], &gates[..], &cores[..], &["tg_s1"]].concat(), "{view}");
    }
    assert_eq!(names(&out), [".plaxel-files", "gds", "lef", "netlist", "placed", "report"]);
    let listed: Vec<PathBuf> = fs::read_to_string(out.join(".plaxel-files")).unwrap().lines().map(PathBuf::from).collect();
    let built: Vec<PathBuf> = contents(&out).into_keys().filter(|p| p != Path::new(".plaxel-files")).collect();
    assert_eq!(listed.len(), built.len());
    assert!(listed.iter().all(|p| built.contains(p)), "the list differs from the files");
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
    assert_eq!(names(&out), [".plaxel-files", "gds", "lef", "netlist", "placed", "report"]);
    fs::remove_dir_all(&out).ok();
}

#[test]
fn an_empty_folder_in_the_place_of_a_view_is_replaced() {
    let out = scratch("part");
    assert!(build(&committed(), &out).status.success());
    fs::remove_file(out.join("gds/caparray_32.gds")).unwrap();
    fs::create_dir(out.join("gds/caparray_32.gds")).unwrap();
    let done = build(&committed(), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    assert!(out.join("gds/caparray_32.gds").is_file());
    assert_eq!(contents(&out).len(), 23 * 4 + 4 + 1, "four views of 23 cells, four reports and the list");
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

fn plaxel(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_plaxel")).args(args).output().unwrap()
}

#[test]
fn unknown_option_is_named_with_the_usage() {
    for args in [&["build", "--bogus"][..], &["build", "--bogus", "x"], &["build", "--out", "x", "--bogus"]] {
        let done = plaxel(args);
        assert_eq!(done.status.code(), Some(2), "{args:?}");
        assert!(stderr(&done).contains("unknown option --bogus; usage: plaxel build"), "{args:?}: {}", stderr(&done));
    }
}

#[test]
fn option_without_a_value_is_named() {
    for args in [&["build", "--out"][..], &["build", "--out", "--config", "stages.toml"]] {
        let done = plaxel(args);
        assert_eq!(done.status.code(), Some(2), "{args:?}");
        assert!(stderr(&done).contains("--out needs a value; usage: plaxel build"), "{args:?}: {}", stderr(&done));
    }
}

#[test]
fn repeated_option_is_refused() {
    let folder = scratch("twice");
    let (first, second) = (folder.join("first").display().to_string(), folder.join("second").display().to_string());
    let config = committed().display().to_string();
    for (args, word) in [
        (["build", "--config", &config, "--out", &first, "--out", &second], "--out"),
        (["build", "--config", &config, "--config", &config, "--out", &first], "--config"),
    ] {
        let done = plaxel(&args);
        assert_eq!(done.status.code(), Some(2), "{word}");
        assert!(stderr(&done).contains(&format!("{word} is given twice; usage: plaxel build")), "{}", stderr(&done));
        assert!(names(&folder).is_empty(), "{word}");
    }
    fs::remove_dir_all(&folder).ok();
}

#[test]
fn checkout_as_the_out_folder_is_refused() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let checkout = scratch("checkout");
    fs::copy(committed(), checkout.join("stages.toml")).unwrap();
    for view in ["lef", "netlist"] {
        fs::create_dir(checkout.join(view)).unwrap();
        for entry in fs::read_dir(root.join(view)).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, checkout.join(view).join(path.file_name().unwrap())).unwrap();
        }
    }
    let before = contents(&checkout);
    let done = Command::new(env!("CARGO_BIN_EXE_plaxel")).args(["build", "--out", "."]).current_dir(&checkout).output().unwrap();
    assert_eq!(done.status.code(), Some(2));
    assert!(stderr(&done).contains("./lef: "), "{}", stderr(&done));
    assert!(contents(&checkout) == before, "the checkout changed");
    fs::remove_dir_all(&checkout).ok();
}

#[test]
fn file_of_ones_own_in_a_view_folder_is_refused() {
    let out = scratch("own");
    assert!(build(&committed(), &out).status.success());
    fs::write(out.join("gds/notes.txt"), "a file of the user's own\n").unwrap();
    let before = contents(&out);
    let done = build(&cases().join("stages_sixteen.toml"), &out);
    assert_eq!(done.status.code(), Some(2));
    assert!(stderr(&done).contains(&format!("{}: ", out.join("gds/notes.txt").display())), "{}", stderr(&done));
    assert!(contents(&out) == before, "the out folder changed");
    fs::remove_dir_all(&out).ok();
}

#[test]
fn folder_with_other_folders_is_taken_as_the_out_folder() {
    let out = scratch("adopt");
    fs::create_dir_all(out.join("target/release")).unwrap();
    fs::create_dir_all(out.join("signoff")).unwrap();
    fs::write(out.join("target/release/plaxel"), "stand-in\n").unwrap();
    fs::write(out.join("signoff/report.json"), "{}\n").unwrap();
    let done = build(&committed(), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    let done = build(&cases().join("stages_sixteen.toml"), &out);
    assert!(done.status.success(), "{}", stderr(&done));
    assert_eq!(fs::read_to_string(out.join("target/release/plaxel")).unwrap(), "stand-in\n");
    assert_eq!(fs::read_to_string(out.join("signoff/report.json")).unwrap(), "{}\n");
    fs::remove_dir_all(&out).ok();
}

/// A plaxel built from a copy of the crate with a patch of tests/faults applied, in a copy of this
/// build's target folder, so that only the crate itself compiles again.
fn patched(folder: &Path, patch: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let target = Path::new(env!("CARGO_BIN_EXE_plaxel")).parent().unwrap().parent().unwrap();
    let copy = folder.join("crate");
    fs::create_dir(&copy).unwrap();
    let run = |command: &mut Command| {
        let done = command.output().unwrap();
        assert!(done.status.success(), "{command:?}: {}{}", String::from_utf8_lossy(&done.stdout), stderr(&done));
    };
    run(Command::new("cp").arg("-a").args([root.join("Cargo.toml"), root.join("Cargo.lock"), root.join("src")]).arg(&copy));
    run(Command::new("cp").arg("-a").arg(target).arg(copy.join("target")));
    run(Command::new("patch").args(["-p1", "--quiet", "--fuzz=0", "-i"]).arg(root.join("tests/cases").join(patch)).current_dir(&copy));
    // the jobserver of an enclosing make is not open in this process
    run(Command::new(std::env::var("CARGO").unwrap_or_else(|_| "cargo".to_string()))
        .args(["build", "--release", "--locked", "--offline", "--quiet", "--bin", "plaxel"])
        .env("CARGO_TARGET_DIR", copy.join("target"))
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("CARGO_MAKEFLAGS")
        .current_dir(&copy));
    copy.join("target/release/plaxel")
}

#[test]
fn a_build_stopped_after_any_rename_is_recovered() {
    let folder = scratch("stopped");
    let stopping = patched(&folder, "stopped_swap.patch");
    let (out, reference) = (folder.join("out"), folder.join("reference"));
    assert!(build(&committed(), &reference).status.success());
    let new = contents(&reference);
    let (sixteen, bad) = (cases().join("stages_sixteen.toml"), cases().join("stages_bad_side.toml"));
    let stopped = |renames: usize, config: &Path| {
        Command::new(&stopping)
            .args(["build", "--config"])
            .arg(config)
            .arg("--out")
            .arg(&out)
            .env("PLAXEL_TEST_RENAMES", renames.to_string())
            .output()
            .unwrap()
    };
    let (mut kept, mut mixed) = (Vec::new(), 0);
    for renames in 1.. {
        assert!(build(&sixteen, &out).status.success());
        let old = contents(&out);
        let done = stopped(renames, &committed());
        if done.status.success() {
            assert!(contents(&out) == new, "the build that no rename stopped differs from the reference");
            break;
        }
        assert_eq!(done.status.code(), Some(86), "{}", stderr(&done));
        let swapping = [".plaxel-new", ".plaxel-old", ".plaxel-done"];
        let left: BTreeMap<PathBuf, Vec<u8>> =
            contents(&out).into_iter().filter(|(p, _)| !swapping.iter().any(|s| p.starts_with(s))).collect();
        if left != old && left != new {
            mixed += 1;
        }
        // the recovery stopped after one rename, then after two more and so on, until a run finishes it
        let mut said = String::new();
        for again in 1.. {
            let done = stopped(again, &bad);
            if done.status.code() != Some(86) {
                said = String::from_utf8_lossy(&done.stdout).to_string();
                break;
            }
        }
        let done = build(&bad, &out);
        assert!(stderr(&done).contains("unit.side_um: must lie"), "{}", stderr(&done));
        let now = contents(&out);
        assert!(now == old || now == new, "after rename {renames} the recovered out folder is neither build");
        assert_eq!(said.contains("put the last whole build back"), now == old, "after rename {renames}: {said}");
        kept.push(if now == old { "old" } else { "new" });
    }
    assert!(mixed > 0, "no stop left a mix of views");
    assert!(kept.contains(&"new"), "no stop came after the end of the swap");
    let first_new = kept.iter().position(|k| *k == "new").unwrap_or(kept.len());
    assert!(kept[first_new..].iter().all(|k| *k == "new"), "{kept:?}");
    fs::remove_dir_all(&folder).ok();
}

#[test]
fn folders_left_after_the_swap_are_removed() {
    let out = scratch("left");
    assert!(build(&committed(), &out).status.success());
    let before = contents(&out);
    for folder in [".plaxel-new", ".plaxel-done/gds"] {
        fs::create_dir_all(out.join(folder)).unwrap();
        fs::write(out.join(folder).join("caparray_4.gds"), "left\n").unwrap();
    }
    let done = build(&cases().join("stages_bad_side.toml"), &out);
    assert_eq!(done.status.code(), Some(2));
    assert!(contents(&out) == before, "the out folder is not as the build left it");
    assert_eq!(names(&out), [".plaxel-files", "gds", "lef", "netlist", "placed", "report"]);
    fs::remove_dir_all(&out).ok();
}
