mod dummy_ring;

use std::fmt;

pub use dummy_ring::DummyRing;

use crate::cell::{Capacitor, Cell, Use};
use crate::geometry::{Point, Shape};
use crate::leaf::mim::MimUnit;
use crate::route::{horizontal, vertical};
use crate::tech::{Layer, CAPM_PLATE_ENCLOSURE, CAPM_PLATE_SPACE, MET5, VIA1, VIA2, VIA4};
use crate::tiler::Tiler;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Role {
    Csp,
    Cfp,
    Csn,
    Cfn,
}

impl Role {
    pub const ALL: [Role; 4] = [Role::Csp, Role::Cfp, Role::Csn, Role::Cfn];

    pub fn bottom(self) -> &'static str {
        match self {
            Role::Csp => "csp",
            Role::Cfp => "cfp",
            Role::Csn => "csn",
            Role::Cfn => "cfn",
        }
    }

    pub fn index(self) -> usize {
        self as usize
    }

    pub fn top(self) -> &'static str {
        match self {
            Role::Csp | Role::Cfp => "sump",
            Role::Csn | Role::Cfn => "sumn",
        }
    }
}

impl fmt::Display for Role {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.bottom())
    }
}

/// units per capacitor, largest array
pub const MOST_UNITS: usize = 64;

pub const PORTS: [&str; 7] = ["sump", "sumn", "csp", "cfp", "csn", "cfn", "vss"];

/// common-centroid rows from the bottom
pub fn pattern(units: usize) -> Result<Vec<Vec<Role>>, String> {
    if !units.is_power_of_two() || units > MOST_UNITS {
        return Err(format!("units per capacitor must be a power of two up to {MOST_UNITS}, found {units}"));
    }
    // Cs beside the sump trunk and Cf beside sumn, so that each trunk couples to both halves alike
    if units == 1 {
        return Ok(vec![vec![Role::Csp, Role::Cfp], vec![Role::Csn, Role::Cfn]]);
    }
    // p outer rows, n inner, checkerboard
    let row = |first: Role, second: Role, shift: usize| -> Vec<Role> {
        (0..units).map(|column| if (column + shift) % 2 == 0 { first } else { second }).collect()
    };
    Ok(vec![
        row(Role::Csp, Role::Cfp, 0),
        row(Role::Csn, Role::Cfn, 1),
        row(Role::Csn, Role::Cfn, 0),
        row(Role::Csp, Role::Cfp, 1),
    ])
}

pub fn name(units: usize) -> String {
    format!("caparray_{}", 4 * units)
}

pub struct Floorplan {
    pub unit: MimUnit,
    pub tiler: Tiler,
    pub columns: usize,
    pub rows: usize,
}

impl Floorplan {
    /// between bottom-plate wires, where room allows
    const TRACK_GAP: i64 = 1200;
    const WIRE: i64 = 300;
    const STRIP: i64 = 1200;
    const BUS: i64 = 500;
    const BUS_PITCH: i64 = 1000;
    const BUS_TOP: i64 = -1500;

    pub fn new(side: i64, columns: usize, rows: usize) -> Self {
        let unit = MimUnit::new(side);
        let pitch_x = side + 2 * CAPM_PLATE_ENCLOSURE + CAPM_PLATE_SPACE;
        let pitch_y = side + CAPM_PLATE_ENCLOSURE + MimUnit::TAB + CAPM_PLATE_SPACE;
        Floorplan { unit, tiler: Tiler::new(pitch_x, pitch_y), columns, rows }
    }

    /// active unit, inside the dummy ring
    pub fn origin(&self, column: usize, row: usize) -> Point {
        self.tiler.at(column + 1, row + 1).point(Point::new(0, 0))
    }

    /// x of a row's bottom-plate wire
    pub fn track(&self, row: usize) -> i64 {
        let room = (self.unit.side - Self::WIRE) / (self.rows as i64 - 1).max(1) / 10 * 10;
        let step = (Self::WIRE + Self::TRACK_GAP).min(room);
        self.unit.side / 2 + (2 * row as i64 - (self.rows as i64 - 1)) * step / 2
    }

    pub fn bus_centre(&self, index: usize) -> i64 {
        Self::BUS_TOP - index as i64 * Self::BUS_PITCH - Self::BUS / 2
    }
}

pub fn compile(units: usize, side: i64) -> Result<Cell, String> {
    let rows = pattern(units)?;
    let floorplan = Floorplan::new(side, rows[0].len(), rows.len());
    let unit = floorplan.unit;
    let mut cell = Cell::new(name(units), &PORTS);
    let ring = DummyRing { unit, tiler: floorplan.tiler, columns: floorplan.columns + 2, rows: floorplan.rows + 2 };
    let lines = ring.lines();
    let full = lines.iter().fold(lines[0], |a, b| a.union(b));

    // units and their bottom-plate wires
    for (r, row) in rows.iter().enumerate() {
        for (c, role) in row.iter().enumerate() {
            let t = floorplan.tiler.at(c + 1, r + 1);
            let name = format!("C{}", r * row.len() + c);
            cell.place(&unit, &name, t, &[("top", role.top()), ("bottom", role.bottom())])?;
            let tab = unit.tab_via(floorplan.track(r)).moved(&t);
            let x = tab.rect.centre().x;
            let top = tab.rect.y1 + VIA2.below_end;
            let bus = floorplan.bus_centre(role.index());
            let bottom = bus - VIA1.size / 2 - VIA1.below_end;
            cell.shapes.push(tab);
            cell.add(Layer::Met2, vertical(x, bottom, top, Floorplan::WIRE));
            cell.shapes.push(Shape::via(&VIA1, Point::new(x, bus)));
        }
    }
    ring.draw(&mut cell)?;

    // summing-node strips and trunks
    let first = floorplan.origin(0, 0);
    let last = floorplan.origin(floorplan.columns - 1, floorplan.rows - 1);
    // the trunks stand over the outer column gaps, since Magic stacks no via4 on a top-plate via3
    let gap = CAPM_PLATE_ENCLOSURE + CAPM_PLATE_SPACE / 2;
    let ends = [("sump", first.x - gap), ("sumn", last.x + side + gap)];
    let reach = VIA4.size / 2 + VIA4.below;
    let lowest = floorplan.bus_centre(Role::ALL.len() - 1) - Floorplan::BUS / 2;
    let trunk_top = last.y + side / 2 + VIA4.size / 2 + VIA4.above;
    let mut trunks = Vec::new();
    for (net, x) in ends {
        for (r, row) in rows.iter().enumerate() {
            if row[0].top() == net {
                cell.shapes.push(Shape::via(&VIA4, Point::new(x, floorplan.origin(0, r).y + side / 2)));
            }
        }
        trunks.push((net, vertical(x, lowest, trunk_top, MET5.width)));
    }
    for r in 0..floorplan.rows {
        let y = floorplan.origin(0, r).y + side / 2;
        cell.add(Layer::Met4, horizontal(y, ends[0].1 - reach, ends[1].1 + reach, Floorplan::STRIP));
    }

    // ports
    for (net, rect) in trunks {
        cell.pin(net, Layer::Met5, &[rect], Use::Signal);
    }
    for role in Role::ALL {
        let bus = horizontal(floorplan.bus_centre(role.index()), full.x0, full.x1, Floorplan::BUS);
        cell.pin(role.bottom(), Layer::Met1, &[bus], Use::Signal);
    }
    cell.pin("vss", Layer::Met4, &lines, Use::Ground);

    for role in Role::ALL {
        let count = rows.iter().flatten().filter(|r| **r == role).count();
        cell.capacitors.push(Capacitor {
            name: role.bottom().to_string(),
            units: count,
            femtofarads: count as f64 * unit.capacitance_ff(),
        });
    }
    cell.to_origin();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::CAPM_MET3_SPACE;

    fn centroid(rows: &[Vec<Role>], role: Role) -> (f64, f64) {
        let found: Vec<(f64, f64)> = rows
            .iter()
            .enumerate()
            .flat_map(|(r, row)| row.iter().enumerate().filter(|(_, x)| **x == role).map(move |(c, _)| (c as f64, r as f64)))
            .collect();
        let n = found.len() as f64;
        (found.iter().map(|p| p.0).sum::<f64>() / n, found.iter().map(|p| p.1).sum::<f64>() / n)
    }

    #[test]
    fn every_centroid_is_the_centre_from_two_units_up() {
        for units in [2, 4, 8, 16] {
            let rows = pattern(units).unwrap();
            let centre = ((rows[0].len() - 1) as f64 / 2.0, (rows.len() - 1) as f64 / 2.0);
            for role in Role::ALL {
                assert_eq!(centroid(&rows, role), centre, "{role} of {units}");
            }
        }
    }

    #[test]
    fn each_capacitor_has_its_units_and_each_row_one_summing_node() {
        for units in [1, 2, 4, 8] {
            let rows = pattern(units).unwrap();
            for role in Role::ALL {
                assert_eq!(rows.iter().flatten().filter(|r| **r == role).count(), units);
            }
            for row in &rows {
                assert!(row.iter().all(|r| r.top() == row[0].top()));
            }
        }
    }

    #[test]
    fn one_unit_puts_each_kind_in_one_column() {
        let rows = pattern(1).unwrap();
        let column = |c: usize| rows.iter().map(|row| row[c]).collect::<Vec<_>>();
        assert_eq!(column(0), [Role::Csp, Role::Csn], "Cs beside the sump trunk");
        assert_eq!(column(1), [Role::Cfp, Role::Cfn], "Cf beside the sumn trunk");
    }

    #[test]
    fn a_count_that_is_no_power_of_two_is_refused() {
        assert!(pattern(3).is_err());
        assert!(pattern(0).is_err());
    }

    #[test]
    fn first_stage_array_is_caparray_32_about_69_um_wide() {
        let cell = compile(8, 5440).unwrap();
        let b = cell.bbox();
        assert_eq!(cell.name, "caparray_32");
        assert!(b.width() > 68_000 && b.width() < 70_000, "{b:?}");
        assert!(cell.shapes.iter().all(|s| s.rect.on_grid()));
    }

    #[test]
    fn wires_under_a_column_are_spread_and_inside_the_plate() {
        let floorplan = Floorplan::new(5440, 8, 4);
        let tracks: Vec<i64> = (0..4).map(|r| floorplan.track(r)).collect();
        assert!(tracks.windows(2).all(|w| w[1] - w[0] - Floorplan::WIRE >= Floorplan::TRACK_GAP));
        assert!(tracks[0] - Floorplan::WIRE / 2 >= 0 && tracks[3] + Floorplan::WIRE / 2 <= 5440);
    }

    #[test]
    fn pitch_keeps_the_capm_rules() {
        let floorplan = Floorplan::new(5440, 8, 4);
        let unit = floorplan.unit;
        let plate = unit.plate();
        assert_eq!((floorplan.tiler.pitch_x, floorplan.tiler.pitch_y), (6920, 7190));
        assert!(floorplan.tiler.pitch_x - unit.side - CAPM_PLATE_ENCLOSURE >= CAPM_MET3_SPACE);
        assert!(floorplan.tiler.pitch_y - unit.side + plate.y0 >= CAPM_MET3_SPACE);
        assert!(floorplan.tiler.pitch_x - plate.width() >= CAPM_PLATE_SPACE);
    }

    #[test]
    fn reported_capacitance_counts_the_units() {
        let cell = compile(8, 5440).unwrap();
        let csp = &cell.capacitors[0];
        assert_eq!((csp.name.as_str(), csp.units), ("csp", 8));
        assert!((csp.femtofarads - 499.97).abs() < 0.01);
    }
}
