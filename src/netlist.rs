use crate::tiler::Cell;

pub fn spice(cell: &Cell) -> String {
    let mut out = format!("* {}, written by plaxel build from stages.toml\n", cell.name);
    out += &format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        let params: Vec<String> = device.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        out += &format!("{} {} {} {}\n", device.name, device.nets.join(" "), device.model, params.join(" "));
    }
    out += &format!(".ends {}\n", cell.name);
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array;

    #[test]
    fn every_unit_is_its_own_instance() {
        for units in [1, 2, 4, 8] {
            let text = spice(&array::compile(units, 5440).unwrap());
            let active = text.lines().filter(|l| l.starts_with("XC")).count();
            let dummies = text.lines().filter(|l| l.starts_with("XD")).count();
            let plan = array::pattern(units).unwrap();
            let (columns, rows) = (plan[0].len() + 2, plan.len() + 2);
            assert_eq!(active, 4 * units);
            assert_eq!(dummies, columns * rows - 4 * units);
            assert!(!text.to_lowercase().contains(" m="), "no device may carry a multiplier");
        }
    }

    #[test]
    fn csp_units_join_sump_and_csp() {
        let text = spice(&array::compile(8, 5440).unwrap());
        let csp = text.lines().filter(|l| l.starts_with("XC") && l.split_whitespace().nth(2) == Some("csp")).collect::<Vec<_>>();
        assert_eq!(csp.len(), 8);
        assert!(csp.iter().all(|l| l.split_whitespace().nth(1) == Some("sump")));
    }
}
