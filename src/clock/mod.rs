pub mod generator;
pub mod nonoverlap;
pub mod gates;
pub mod shifter;

use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::guard_ring::GuardRing;
use crate::leaf::mos::Mos;
use crate::leaf::resistor::HighPoResistor;
use crate::route::vertical;
use crate::tech::{Doping, Layer, MosModel, IMPLANT_DIFF, LICON, POLY_CONTACT_DIFF, POLY_RESISTOR_DIFF, THIN, VIA1};

/// thin-oxide inverter on vdd
#[derive(Clone, Debug)]
pub struct Inverter {
    pub name: String,
    pub nfet_width: i64,
    pub pfet_width: i64,
    pub length: i64,
}

pub fn inv_lv() -> Inverter {
    Inverter { name: "inv_lv".to_string(), nfet_width: 1000, pfet_width: 2000, length: 150 }
}

impl Inverter {
    pub fn compile(&self) -> Result<Cell, String> {
        let nfet = Mos::new(MosModel::Nfet01v8, self.nfet_width, self.length, 1, true)?;
        let pfet = Mos::new(MosModel::Pfet01v8, self.pfet_width, self.length, 1, true)?;
        let mut cell = Cell::new(&self.name, &["in", "out", "vdd", "vss"]);
        // pfet mirrored over the nfet's contacts
        let rise = self.nfet_width + self.pfet_width + 2 * POLY_CONTACT_DIFF + LICON;
        let up = Transform { dx: 0, dy: rise, flip_x: false, flip_y: true };
        let origin = Transform::shift(0, 0);
        cell.place(&nfet, "n", origin, &[("d", "out"), ("g", "in"), ("s", "vss"), ("b", "vss")])?;
        cell.place(&pfet, "p", up, &[("d", "out"), ("g", "in"), ("s", "vdd"), ("b", "vdd")])?;

        // sources to their taps
        let (n_tap, p_tap) = (nfet.tap_met1().expect("a tap"), up.rect(&pfet.tap_met1().expect("a tap")));
        let (n_source, p_source) = (nfet.column(0), up.rect(&pfet.column(0)));
        cell.add(Layer::Met1, Rect::new(n_source.x0, n_tap.y0, n_source.x1, n_source.y1));
        cell.add(Layer::Met1, Rect::new(p_source.x0, p_source.y0, p_source.x1, p_tap.y1));

        // drains joined on met2
        let (n_drain, p_drain) = (nfet.column(1), up.rect(&pfet.column(1)));
        let x = n_drain.centre().x;
        let low = n_drain.y1 - VIA1.below_end - VIA1.size / 2;
        let high = p_drain.y0 + VIA1.below_end + VIA1.size / 2;
        for y in [low, high] {
            cell.shapes.push(Shape::via(&VIA1, Point::new(x, y)));
        }
        let reach = VIA1.size / 2 + VIA1.below_end;
        let width = VIA1.size + 2 * VIA1.above;
        cell.pin("out", Layer::Met2, &[vertical(x, low - reach, high + reach, width)], Use::Signal);
        cell.pin("in", Layer::Met1, &[nfet.gate()], Use::Signal);
        cell.pin("vdd", Layer::Met1, &[p_tap], Use::Power);
        cell.pin("vss", Layer::Met1, &[n_tap], Use::Ground);
        cell.to_origin();
        Ok(cell)
    }
}

/// series resistor of the clock generator
#[derive(Clone, Debug)]
pub struct SeriesResistor {
    pub name: String,
    pub width: i64,
    pub length: i64,
}

pub fn rpoly_s1() -> SeriesResistor {
    SeriesResistor { name: "rpoly_s1".to_string(), width: 350, length: 10_000 }
}

impl SeriesResistor {
    pub fn compile(&self) -> Result<Cell, String> {
        let resistor = HighPoResistor::new(self.width, self.length)?;
        let mut cell = Cell::new(&self.name, &["a", "b", "vss"]);
        let ring = GuardRing { inner: resistor.poly().grown(POLY_RESISTOR_DIFF), doping: Doping::P, oxide: THIN };
        let origin = Transform::shift(0, 0);
        cell.place(&resistor, "r", origin, &[("r0", "a"), ("r1", "b"), ("b", "vss")])?;
        cell.place(&ring, "ring", origin, &[("tap", "vss")])?;
        // one psdm over the ring and all inside it, so that no gap opens between the two
        cell.add(Layer::Psdm, ring.outer().grown(IMPLANT_DIFF));
        cell.pin("a", Layer::Met1, &[resistor.head(0)], Use::Signal);
        cell.pin("b", Layer::Met1, &[resistor.head(1)], Use::Signal);
        cell.pin("vss", Layer::Met1, &ring.sides(), Use::Ground);
        // laid flat, so that resistors stack on their shared ring sides under a row of gates
        for shape in &mut cell.shapes {
            shape.rect = transposed(&shape.rect);
        }
        for pin in &mut cell.pins {
            pin.rect = transposed(&pin.rect);
        }
        for label in &mut cell.labels {
            label.at = Point::new(label.at.y, label.at.x);
        }
        cell.to_origin();
        Ok(cell)
    }
}

fn transposed(r: &Rect) -> Rect {
    Rect::new(r.y0, r.x0, r.y1, r.x1)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inverter_joins_its_gates_on_one_contact() {
        let cell = inv_lv().compile().unwrap();
        let licons: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Licon).map(|s| s.rect).collect();
        let twice: Vec<&Rect> = licons.iter().filter(|r| licons.iter().filter(|o| o == r).count() == 2).collect();
        assert_eq!(twice.len(), 2, "one gate contact from each transistor");
        let apart = |a: &Rect, b: &Rect| a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0;
        assert!(licons.iter().all(|a| licons.iter().all(|b| a == b || apart(a, b))));
        assert!(cell.shapes.iter().all(|s| s.rect.on_grid()));
    }

    #[test]
    fn inverter_lists_its_two_transistors() {
        let cell = inv_lv().compile().unwrap();
        let nets: Vec<(&str, &[String])> = cell.devices.iter().map(|d| (d.model.as_str(), d.nets.as_slice())).collect();
        assert_eq!(nets[0], ("sky130_fd_pr__nfet_01v8", &["out", "in", "vss", "vss"].map(String::from)[..]));
        assert_eq!(nets[1], ("sky130_fd_pr__pfet_01v8", &["out", "in", "vdd", "vdd"].map(String::from)[..]));
    }

    #[test]
    fn resistor_keeps_its_ring_at_the_poly_resistor_space() {
        let cell = rpoly_s1().compile().unwrap();
        let poly = cell.shapes.iter().find(|s| s.layer == Layer::Poly).unwrap().rect;
        let taps: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Tap).map(|s| s.rect).collect();
        let gap = taps.iter().map(|t| (t.x0 - poly.x1).max(poly.x0 - t.x1).max(t.y0 - poly.y1).max(poly.y0 - t.y1)).min();
        assert_eq!(gap, Some(POLY_RESISTOR_DIFF));
        assert_eq!(cell.devices[0].nets, ["a", "b", "vss"]);
        assert!(poly.width() > poly.height(), "the body lies along x");
    }
}
