use std::path::PathBuf;
use std::process::ExitCode;
use std::time::Instant;

const USAGE: &str = "usage: plaxel build [--config stages.toml] [--out build]";

fn run(args: &[String]) -> Result<(), String> {
    let (mut config, mut out) = (None, None);
    let mut words = args.iter();
    if words.next().map(String::as_str) != Some("build") {
        return Err(USAGE.to_string());
    }
    while let Some(word) = words.next() {
        let slot = match word.as_str() {
            "--config" => &mut config,
            "--out" => &mut out,
            _ => return Err(format!("unknown option {word}; {USAGE}")),
        };
        if slot.is_some() {
            return Err(format!("{word} is given twice; {USAGE}"));
        }
        let value = words.next().filter(|value| !value.starts_with("--")).ok_or_else(|| format!("{word} needs a value; {USAGE}"))?;
        *slot = Some(PathBuf::from(value));
    }
    let config = config.unwrap_or_else(|| PathBuf::from("stages.toml"));
    let out = out.unwrap_or_else(|| PathBuf::from("build"));
    let start = Instant::now();
    if plaxel::recover(&out)? {
        println!("{}: put the last whole build back after a build that stopped while it moved its views", out.display());
    }
    let stages = plaxel::config::read(&config)?;
    let cells = plaxel::cells(&stages)?;
    plaxel::write(&cells, &stages, &out)?;
    let (budget, sizing) = (&stages.budget, &stages.sizing);
    println!(
        "noise: {} bits, {} V, {} K, least {:.2} fF, {} units, {:.2} fF, kT/(Cs+Cf) {:.4e} V2{}",
        budget.resolution_bits,
        budget.full_scale_v,
        budget.temperature_k,
        sizing.least_ff,
        sizing.units,
        sizing.capacitor_ff,
        sizing.sampled_v2,
        if sizing.limit == plaxel::noise::Limit::StageCount { ", units set by the stage count" } else { "" }
    );
    for figures in plaxel::noise_figures(&stages)? {
        println!(
            "noise at {} K: 2kT/C {:.3} times the quantization noise, {:.2} dB, {:.2} bits",
            figures.temperature_k, figures.ratio, figures.snr_db, figures.bits
        );
    }
    for cell in &cells {
        let b = cell.bbox();
        let count = cell.flattened().devices.len();
        let farads = cell.capacitors.iter().map(|c| format!(", {} {:.2} fF", c.name, c.femtofarads));
        println!(
            "{}: {:.2} x {:.2} um, {:.0} um2, {} device{}{}",
            cell.name,
            b.width() as f64 / 1000.0,
            b.height() as f64 / 1000.0,
            cell.area_um2(),
            count,
            if count == 1 { "" } else { "s" },
            farads.collect::<String>()
        );
    }
    println!("plaxel build: {} cells in {:.2} s", cells.len(), start.elapsed().as_secs_f64());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("plaxel: {message}");
            ExitCode::from(2)
        }
    }
}
