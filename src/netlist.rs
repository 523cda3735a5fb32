use crate::cell::Cell;

fn subcircuit(cell: &Cell) -> String {
    let mut out = format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        let params = device.params.iter().map(|(k, v)| format!(" {k}={v}"));
        out += &format!("X{} {} {}{}\n", device.name, device.nets.join(" "), device.model, params.collect::<String>());
    }
    for instance in &cell.instances {
        out += &format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell.name);
    }
    out + &format!(".ends {}\n", cell.name)
}

/// placed cells first
pub fn spice(cell: &Cell) -> Result<String, String> {
    let mut out = format!("* {}, written by plaxel build from stages.toml\n", cell.name);
    for below in cell.below()? {
        out += &subcircuit(&below);
    }
    Ok(out + &subcircuit(cell))
}

#[cfg(test)]
mod tests {
    use std::rc::Rc;

    use super::*;
    use crate::array;
    use crate::cell::tests::pair_cell;
    use crate::geometry::Transform;

    #[test]
    fn every_unit_is_its_own_instance() {
        for units in [1, 2, 4, 8] {
            let text = spice(&array::compile(units, 5440).unwrap()).unwrap();
            let active = text.lines().filter(|l| l.starts_with("XC")).count();
            let dummies = text.lines().filter(|l| l.starts_with("XD")).count();
            let pattern = array::pattern(units).unwrap();
            let (columns, rows) = (pattern[0].len() + 2, pattern.len() + 2);
            assert_eq!(active, 4 * units);
            assert_eq!(dummies, columns * rows - 4 * units);
            assert!(!text.to_lowercase().contains(" m="), "no device may carry a multiplier");
        }
    }

    #[test]
    fn csp_units_join_sump_and_csp() {
        let text = spice(&array::compile(8, 5440).unwrap()).unwrap();
        let csp = text.lines().filter(|l| l.starts_with("XC") && l.split_whitespace().nth(2) == Some("csp")).collect::<Vec<_>>();
        assert_eq!(csp.len(), 8);
        assert!(csp.iter().all(|l| l.split_whitespace().nth(1) == Some("sump")));
    }

    #[test]
    fn a_placed_cell_is_written_once_before_its_users() {
        let pair = Rc::new(pair_cell());
        let mut top = Cell::new("top", &["x", "y"]);
        top.instance(&pair, "p", Transform::shift(0, 0), &[("a", "x"), ("b", "y")]).unwrap();
        top.instance(&pair, "q", Transform::shift(5000, 0), &[("a", "y"), ("b", "x")]).unwrap();
        let text = spice(&top).unwrap();
        assert_eq!(text.matches(".subckt pair a b").count(), 1);
        assert!(text.find(".ends pair").unwrap() < text.find(".subckt top").unwrap());
        assert!(text.contains("Xp x y pair\nXq y x pair\n"), "{text}");
        assert!(text.contains("Xr_upper a r_mid sky130_fd_pr__res_high_po_0p35 l=2\n"), "{text}");
        let flat = spice(&top.flattened()).unwrap();
        assert!(!flat.contains(".subckt pair") && flat.contains("Xq_r_upper y q_r_mid"), "{flat}");
    }
}
