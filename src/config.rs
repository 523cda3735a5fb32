use std::path::Path;

use toml::{Table, Value};

use crate::noise::{self, Budget, Sizing};

#[derive(Clone, Debug, PartialEq)]
pub struct Stages {
    /// top-plate side in nm
    pub unit_side: i64,
    pub count: usize,
    pub budget: Budget,
    pub sizing: Sizing,
}

impl Stages {
    /// units per capacitor, first stage first
    pub fn units(&self) -> Vec<usize> {
        (0..self.count).map(|k| self.sizing.units >> k).collect()
    }
}

const KEYS: [(&str, &[&str]); 3] = [
    ("budget", &["resolution_bits", "full_scale_v", "temperature_k"]),
    ("unit", &["side_um"]),
    ("stages", &["count"]),
];

fn number(table: &Table, file: &str, section: &str, key: &str) -> Result<f64, String> {
    let value = table
        .get(section)
        .and_then(Value::as_table)
        .and_then(|t| t.get(key))
        .ok_or_else(|| format!("{file}: {section}.{key}: missing"))?;
    match value {
        Value::Integer(i) => Ok(*i as f64),
        Value::Float(f) => Ok(*f),
        other => Err(format!("{file}: {section}.{key}: must be a number, found {other}")),
    }
}

fn bounded(table: &Table, file: &str, section: &str, key: &str, low: f64, high: f64, unit: &str) -> Result<f64, String> {
    let value = number(table, file, section, key)?;
    if !(low..=high).contains(&value) {
        return Err(format!("{file}: {section}.{key}: must lie from {low} to {high} {unit}, found {value}"));
    }
    Ok(value)
}

fn integer(table: &Table, file: &str, section: &str, key: &str, low: i64, high: i64) -> Result<usize, String> {
    let value = table.get(section).and_then(Value::as_table).and_then(|t| t.get(key));
    match value {
        None => Err(format!("{file}: {section}.{key}: missing")),
        Some(Value::Integer(i)) if (low..=high).contains(i) => Ok(*i as usize),
        Some(other) => Err(format!("{file}: {section}.{key}: must be an integer from {low} to {high}, found {other}")),
    }
}

pub fn parse(text: &str, file: &str) -> Result<Stages, String> {
    let table: Table = text.parse().map_err(|e: toml::de::Error| {
        let line = e.span().map_or(1, |span| text[..span.start.min(text.len())].matches('\n').count() + 1);
        let source = text.lines().nth(line - 1).unwrap_or("").trim();
        format!("{file}:{line}: {} in '{source}'", e.message().trim_end())
    })?;
    for (section, value) in &table {
        let Some(keys) = KEYS.iter().find(|(name, _)| name == section).map(|(_, keys)| keys) else {
            return Err(format!("{file}: {section}: unknown section"));
        };
        let Some(inner) = value.as_table() else {
            return Err(format!("{file}: {section}: must be a table"));
        };
        if let Some(key) = inner.keys().find(|key| !keys.contains(&key.as_str())) {
            return Err(format!("{file}: {section}.{key}: unknown key"));
        }
    }
    let side = number(&table, file, "unit", "side_um")?;
    let nm = (side * 1000.0).round();
    if !(2.0..=30.0).contains(&side) || (side * 1000.0 - nm).abs() > 1e-6 || nm as i64 % 10 != 0 {
        return Err(format!("{file}: unit.side_um: must lie from 2 to 30 um on a 0.01 um grid, found {side}"));
    }
    let count = integer(&table, file, "stages", "count", 1, 6)?;
    let budget = Budget {
        resolution_bits: integer(&table, file, "budget", "resolution_bits", 4, 16)? as u32,
        full_scale_v: bounded(&table, file, "budget", "full_scale_v", 0.2, 6.6, "V")?,
        temperature_k: bounded(&table, file, "budget", "temperature_k", 233.15, 398.15, "K")?,
    };
    let sizing = noise::size(&budget, nm as i64, count).map_err(|e| format!("{file}: budget: {e}"))?;
    Ok(Stages { unit_side: nm as i64, count, budget, sizing })
}

pub fn read(path: &Path) -> Result<Stages, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: cannot be read: {e}"))?;
    parse(&text, &file)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "[budget]\nresolution_bits = 12\nfull_scale_v = 2.0\ntemperature_k = 300\n\
                        [unit]\nside_um = 5.44\n[stages]\ncount = 4\n";

    fn error(text: &str) -> String {
        parse(text, "stages.toml").unwrap_err()
    }

    #[test]
    fn committed_values_give_four_stages_from_eight_units() {
        let stages = parse(GOOD, "stages.toml").unwrap();
        assert_eq!(stages.unit_side, 5440);
        assert_eq!(stages.budget, Budget { resolution_bits: 12, full_scale_v: 2.0, temperature_k: 300.0 });
        assert_eq!(stages.sizing.units, 8);
        assert_eq!(stages.units(), vec![8, 4, 2, 1]);
    }

    #[test]
    fn missing_key_names_file_and_key() {
        assert_eq!(error(&GOOD.replace("temperature_k = 300\n", "")), "stages.toml: budget.temperature_k: missing");
        assert_eq!(error(&GOOD.replace("count = 4\n", "")), "stages.toml: stages.count: missing");
        assert_eq!(error(&GOOD[GOOD.find("[unit]").unwrap()..]), "stages.toml: budget.resolution_bits: missing");
    }

    #[test]
    fn garbled_values_are_refused() {
        assert!(error(&GOOD.replace("5.44", "\"big\"")).starts_with("stages.toml: unit.side_um: must be a number"));
        assert!(error(&GOOD.replace("5.44", "5.443")).starts_with("stages.toml: unit.side_um: must lie"));
        assert_eq!(
            error(&GOOD.replace("= 12", "= \"12\"")),
            "stages.toml: budget.resolution_bits: must be an integer from 4 to 16, found \"12\""
        );
        assert_eq!(error(&GOOD.replace("= 12", "= 12.0")), "stages.toml: budget.resolution_bits: must be an integer from 4 to 16, found 12.0");
        assert_eq!(error(&GOOD.replace("2.0", "\"2 V\"")), "stages.toml: budget.full_scale_v: must be a number, found \"2 V\"");
        assert_eq!(error(&GOOD.replace("2.0", "nan")), "stages.toml: budget.full_scale_v: must lie from 0.2 to 6.6 V, found NaN");
        assert_eq!(error(&GOOD.replace("= 300", "= 27")), "stages.toml: budget.temperature_k: must lie from 233.15 to 398.15 K, found 27");
        assert!(error(&GOOD.replace("count = 4", "count = 4\nfirst_stage_units = 8")).contains("stages.first_stage_units: unknown key"));
        assert!(error(&GOOD.replace("count", "counts")).contains("stages.counts: unknown key"));
        assert!(error("[unit\n").starts_with("stages.toml:1: "));
    }

    #[test]
    fn syntax_error_gives_its_line() {
        let message = error(&GOOD.replace("count = 4", "count = 4 4"));
        assert!(message.starts_with("stages.toml:8: "), "{message}");
        assert!(message.ends_with("in 'count = 4 4'"), "{message}");
    }

    #[test]
    fn limits_are_inclusive_and_just_past_them_fails() {
        let budget = |bits: &str, volts: &str, kelvin: &str| {
            GOOD.replace("= 12", &format!("= {bits}")).replace("2.0", volts).replace("= 300", &format!("= {kelvin}"))
        };
        // 16 bits need a larger unit than 5.44 um to fit in 64 units
        assert_eq!(parse(&budget("16", "6.6", "233.15").replace("5.44", "30"), "f").unwrap().sizing.units, 8);
        assert_eq!(parse(&budget("4", "0.2", "398.15"), "f").unwrap().sizing.units, 8);
        assert!(error(&budget("3", "2.0", "300")).contains("budget.resolution_bits: must be an integer from 4 to 16, found 3"));
        assert!(error(&budget("17", "2.0", "300")).contains("found 17"));
        assert!(error(&budget("4", "0.19", "300")).contains("budget.full_scale_v: must lie from 0.2 to 6.6 V, found 0.19"));
        assert!(error(&budget("12", "6.61", "300")).contains("found 6.61"));
        assert!(error(&budget("12", "2.0", "233.14")).contains("budget.temperature_k: must lie from 233.15 to 398.15 K, found 233.14"));
        assert!(error(&budget("12", "2.0", "398.16")).contains("found 398.16"));
        assert!(parse(&GOOD.replace("= 4", "= 6"), "f").is_ok());
        assert!(error(&GOOD.replace("= 4", "= 7")).contains("from 1 to 6"));
        assert!(error(&GOOD.replace("5.44", "30.01")).contains("must lie"));
    }

    #[test]
    fn largest_array_just_met_and_just_missed() {
        // at 0.6458 V, 63.986 units
        assert_eq!(parse(&GOOD.replace("2.0", "0.6458"), "f").unwrap().units(), vec![64, 32, 16, 8]);
        // at 0.6456 V, 64.026 units
        assert_eq!(
            error(&GOOD.replace("2.0", "0.6456")),
            "stages.toml: budget: the noise needs 4001.37 fF for each capacitor, more than the 3999.76 fF of 64 units, the largest array"
        );
    }

    #[test]
    fn missing_file_is_an_error() {
        assert!(read(Path::new("/nonexistent/stages.toml")).unwrap_err().contains("cannot be read"));
    }
}
