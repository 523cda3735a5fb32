use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::leaf::mos::Mos;
use crate::leaf::{cuts, microns};
use crate::route::horizontal;
use crate::tech::{Doping, Layer, MosModel, MET2, MOS_MIN_WIDTH, NDIFF_NWELL, RING_CLEAR, THICK, THICK_TAP_SPACE, VIA1};

/// thick-oxide switch, its gates driven from vss to vddh
#[derive(Clone, Debug)]
pub struct TransmissionGate {
    pub name: String,
    pub nfet_width: i64,
    pub pfet_width: i64,
    pub length: i64,
    /// the widest finger a device takes
    pub finger: i64,
}

pub const PORTS: [&str; 6] = ["a", "b", "g", "gb", "vddh", "vss"];

/// met2 strap across both transistors
const STRAP: i64 = 2 * VIA1.size + VIA1.space + 2 * VIA1.above;

/// the first-stage switch
pub fn tg_s1() -> TransmissionGate {
    TransmissionGate { name: "tg_s1".to_string(), nfet_width: 15_000, pfet_width: 30_000, length: 500, finger: 5000 }
}

fn strap_centres(width: i64) -> [i64; 2] {
    [width / 4 / 10 * 10, 3 * width / 4 / 10 * 10]
}

/// lower edges of the via1 cuts
fn strap_vias(strap: &Rect) -> Vec<i64> {
    cuts(strap.y0 + VIA1.above, strap.y1 - VIA1.above, VIA1.size, VIA1.space)
}

/// strap vias fit a finger's met1
pub fn holds_straps(width: i64) -> bool {
    let Ok(mos) = Mos::new(MosModel::NfetG5v0d10v5, width, THICK.min_length, 1, false) else {
        return false;
    };
    let column = mos.column(0);
    let [a, b] = strap_centres(width).map(|centre| horizontal(centre, 0, 1, STRAP));
    let enclosed = |strap: Rect| {
        let ys = strap_vias(&strap);
        !ys.is_empty() && ys[0] - VIA1.below_end >= column.y0 && ys[ys.len() - 1] + VIA1.size + VIA1.below_end <= column.y1
    };
    b.y0 - a.y1 >= MET2.space && enclosed(a) && enclosed(b)
}

pub fn least_finger() -> i64 {
    (MOS_MIN_WIDTH / 10..).map(|w| w * 10).find(|w| holds_straps(*w)).expect("a finger that holds both straps")
}

impl TransmissionGate {
    fn transistor(&self, model: MosModel, width: i64) -> Result<Mos, String> {
        let fingers = (width + self.finger - 1) / self.finger;
        let finger = (width / fingers + 9) / 10 * 10;
        if finger * fingers != width {
            return Err(format!("{}: a width of {} um makes no fingers on the 10 nm grid", self.name, microns(width)));
        }
        if !holds_straps(finger) {
            return Err(format!("{}: a finger of {} um cannot hold both straps", self.name, microns(finger)));
        }
        Mos::new(model, finger, self.length, fingers as usize, false)
    }

    pub fn compile(&self) -> Result<Cell, String> {
        let nfet = self.transistor(MosModel::NfetG5v0d10v5, self.nfet_width)?;
        let pfet = self.transistor(MosModel::PfetG5v0d10v5, self.pfet_width)?;
        let mut cell = Cell::new(&self.name, &PORTS);

        // the pfet's ring right of the nfet
        let left = nfet.diffusion().x1 + NDIFF_NWELL + THICK.nwell_enclosure + GuardRing::WIDTH + RING_CLEAR;
        let shift = Transform::shift(left, 0);
        let well_ring = GuardRing { inner: shift.rect(&pfet.diffusion()).grown(RING_CLEAR), doping: Doping::N, oxide: THICK };
        let inner = nfet.diffusion().grown(RING_CLEAR).union(&well_ring.outer().grown(THICK_TAP_SPACE));
        let substrate_ring = GuardRing { inner, doping: Doping::P, oxide: THICK };

        let origin = Transform::shift(0, 0);
        cell.place(&nfet, "n", origin, &[("d", "b"), ("g", "g"), ("s", "a"), ("b", "vss")])?;
        cell.place(&pfet, "p", shift, &[("d", "b"), ("g", "gb"), ("s", "a"), ("b", "vddh")])?;
        cell.place(&well_ring, "well_ring", origin, &[("tap", "vddh")])?;
        cell.place(&substrate_ring, "substrate_ring", origin, &[("tap", "vss")])?;

        // source and drain straps
        let columns: Vec<(&str, Rect)> = (0..nfet.columns())
            .map(|k| (Mos::terminal(k), nfet.column(k)))
            .chain((0..pfet.columns()).map(|k| (Mos::terminal(k), shift.rect(&pfet.column(k)))))
            .collect();
        let (first, last) = (columns[0].1, columns[columns.len() - 1].1);
        let reach = VIA1.size / 2 + VIA1.below_end;
        let [lower, upper] = strap_centres(nfet.width.min(pfet.width));
        for (net, terminal, centre) in [("a", "s", lower), ("b", "d", upper)] {
            let strap = horizontal(centre, first.centre().x - reach, last.centre().x + reach, STRAP);
            for (_, column) in columns.iter().filter(|(t, _)| *t == terminal) {
                for y in strap_vias(&strap) {
                    cell.shapes.push(Shape::via(&VIA1, Point::new(column.centre().x, y + VIA1.size / 2)));
                }
            }
            cell.pin(net, Layer::Met2, &[strap], Use::Signal);
        }

        // ports
        cell.pin("g", Layer::Met1, &[nfet.gate()], Use::Signal);
        cell.pin("gb", Layer::Met1, &[shift.rect(&pfet.gate())], Use::Signal);
        cell.pin("vddh", Layer::Met1, &well_ring.sides(), Use::Power);
        cell.pin("vss", Layer::Met1, &substrate_ring.sides(), Use::Ground);
        cell.to_origin();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn first_switch_has_three_nfet_and_six_pfet_fingers() {
        let cell = tg_s1().compile().unwrap();
        let count = |model: &str| cell.devices.iter().filter(|d| d.model.ends_with(model)).count();
        assert_eq!((count("nfet_g5v0d10v5"), count("pfet_g5v0d10v5")), (3, 6));
        assert!(cell.devices.iter().all(|d| d.params[0].1 == "5" && d.params[1].1 == "0.5"));
        let p = cell.devices.iter().find(|d| d.name == "p_f0").unwrap();
        assert_eq!(p.nets, ["b", "gb", "a", "vddh"]);
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        let cell = tg_s1().compile().unwrap();
        assert!(cell.shapes.iter().all(|s| s.rect.on_grid()));
        assert!(cell.area_um2() < 150.0, "{}", cell.area_um2());
    }

    #[test]
    fn each_device_takes_the_fewest_fingers() {
        let gate = TransmissionGate { nfet_width: 7500, pfet_width: 15_000, ..tg_s1() };
        let cell = gate.compile().unwrap();
        let sizes = |model: &str| cell.devices.iter().filter(|d| d.model.ends_with(model)).map(|d| d.params[0].1.clone()).collect::<Vec<_>>();
        assert_eq!(sizes("nfet_g5v0d10v5"), ["3.75", "3.75"]);
        assert_eq!(sizes("pfet_g5v0d10v5"), ["5", "5", "5"]);
    }

    #[test]
    fn widths_off_the_grid_or_too_short_for_the_straps_are_refused() {
        let odd = TransmissionGate { nfet_width: 12_005, ..tg_s1() };
        assert!(odd.compile().unwrap_err().contains("10 nm grid"));
        let short = TransmissionGate { nfet_width: least_finger() - 10, ..tg_s1() };
        assert!(short.compile().unwrap_err().contains("cannot hold both straps"));
        assert!(TransmissionGate { nfet_width: least_finger(), ..tg_s1() }.compile().is_ok());
    }

    #[test]
    fn straps_reach_a_via_on_every_column_of_their_terminal() {
        let cell = tg_s1().compile().unwrap();
        let vias = cell.shapes.iter().filter(|s| s.layer == Layer::Via1).count();
        let per_strap = cuts(0, STRAP - 2 * VIA1.above, VIA1.size, VIA1.space).len();
        assert_eq!(vias, per_strap * (4 + 7));
    }
}
