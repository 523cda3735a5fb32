use std::path::Path;

use toml::{Table, Value};

#[derive(Clone, Debug, PartialEq)]
pub struct Stages {
    /// Drawn side of the unit capacitor's top plate in nm.
    pub unit_side: i64,
    pub count: usize,
    pub first_stage_units: usize,
}

impl Stages {
    /// Units per capacitor of each stage, the first stage first.
    pub fn units(&self) -> Vec<usize> {
        (0..self.count).map(|k| self.first_stage_units >> k).collect()
    }
}

const KEYS: [(&str, &[&str]); 2] = [("unit", &["side_um"]), ("stages", &["count", "first_stage_units"])];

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
    let units = integer(&table, file, "stages", "first_stage_units", 1, 64)?;
    if !units.is_power_of_two() {
        return Err(format!("{file}: stages.first_stage_units: must be a power of two, found {units}"));
    }
    if units >> (count - 1) == 0 {
        return Err(format!("{file}: stages.first_stage_units: {units} units cannot be halved for {count} stages"));
    }
    Ok(Stages { unit_side: nm as i64, count, first_stage_units: units })
}

pub fn read(path: &Path) -> Result<Stages, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: cannot be read: {e}"))?;
    parse(&text, &file)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "[unit]\nside_um = 5.44\n[stages]\ncount = 4\nfirst_stage_units = 8\n";

    fn error(text: &str) -> String {
        parse(text, "stages.toml").unwrap_err()
    }

    #[test]
    fn plan_values_give_four_stages_from_eight_units() {
        let stages = parse(GOOD, "stages.toml").unwrap();
        assert_eq!(stages.unit_side, 5440);
        assert_eq!(stages.units(), vec![8, 4, 2, 1]);
    }

    #[test]
    fn missing_key_names_file_and_key() {
        assert_eq!(error("[unit]\nside_um = 5.44\n[stages]\ncount = 4\n"), "stages.toml: stages.first_stage_units: missing");
    }

    #[test]
    fn garbled_values_are_refused() {
        assert!(error(&GOOD.replace("5.44", "\"big\"")).starts_with("stages.toml: unit.side_um: must be a number"));
        assert!(error(&GOOD.replace("5.44", "5.443")).starts_with("stages.toml: unit.side_um: must lie"));
        assert!(error(&GOOD.replace("= 8", "= 6")).contains("power of two"));
        assert!(error(&GOOD.replace("= 4", "= 5")).contains("cannot be halved for 5 stages"));
        assert!(error(&GOOD.replace("count", "counts")).contains("stages.counts: unknown key"));
        assert!(error("[unit\n").starts_with("stages.toml:1: "));
    }

    #[test]
    fn syntax_error_gives_its_line() {
        let message = error(&GOOD.replace("count = 4", "count = 4 4"));
        assert!(message.starts_with("stages.toml:4: "), "{message}");
        assert!(message.ends_with("in 'count = 4 4'"), "{message}");
    }

    #[test]
    fn limits_are_inclusive_and_just_past_them_fails() {
        assert!(parse(&GOOD.replace("= 8", "= 64").replace("= 4", "= 6"), "f").is_ok());
        assert!(error(&GOOD.replace("= 8", "= 128")).contains("from 1 to 64"));
        assert!(error(&GOOD.replace("= 4", "= 7")).contains("from 1 to 6"));
        assert!(error(&GOOD.replace("5.44", "30.01")).contains("must lie"));
    }

    #[test]
    fn missing_file_is_an_error() {
        assert!(read(Path::new("/nonexistent/stages.toml")).unwrap_err().contains("cannot be read"));
    }
}
