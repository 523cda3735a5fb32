use std::path::{Path, PathBuf};
use std::process::Command;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn build(config: &Path, out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_plaxel"))
        .args(["build", "--config"])
        .arg(config)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

#[test]
fn bad_value_stops_the_build_before_anything_is_written() {
    let out = std::env::temp_dir().join(format!("plaxel_cli_{}", std::process::id()));
    let done = build(&cases().join("stages_bad_side.toml"), &out);
    let message = String::from_utf8_lossy(&done.stderr);
    assert_eq!(done.status.code(), Some(2));
    assert!(message.contains("stages_bad_side.toml: unit.side_um: must lie"), "{message}");
    assert!(!out.exists());
}

#[test]
fn missing_configuration_stops_the_build() {
    let out = std::env::temp_dir().join(format!("plaxel_cli_missing_{}", std::process::id()));
    let done = build(&cases().join("no_such_stages.toml"), &out);
    assert_eq!(done.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&done.stderr).contains("cannot be read"));
    assert!(!out.exists());
}

#[test]
fn committed_configuration_builds_every_view() {
    let out = std::env::temp_dir().join(format!("plaxel_cli_good_{}", std::process::id()));
    let done = build(&Path::new(env!("CARGO_MANIFEST_DIR")).join("stages.toml"), &out);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    for units in [4, 8, 16, 32] {
        for view in [format!("gds/caparray_{units}.gds"), format!("lef/caparray_{units}.lef"), format!("netlist/caparray_{units}.spice")] {
            assert!(out.join(&view).is_file(), "{view}");
        }
    }
    std::fs::remove_dir_all(&out).ok();
}
