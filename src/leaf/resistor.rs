use crate::geometry::{Rect, Shape};
use crate::leaf::{cuts, microns, square, Device, Leaf};
use crate::tech::{
    high_po_model, Layer, GRID, LI_LICON_END, MCON, MCON_SPACE, MET1_MCON_END, RESISTOR_HEAD, RESISTOR_NPC, RESISTOR_SLOT,
    RESISTOR_SLOT_LENGTH, RESISTOR_SLOT_SPACE, RPM_POLY, RPM_WIDTH,
};

/// body at (0, 0)..(width, length)
#[derive(Clone, Copy, Debug)]
pub struct HighPoResistor {
    pub width: i64,
    pub length: i64,
    model: &'static str,
}

impl HighPoResistor {
    pub fn new(width: i64, length: i64) -> Result<Self, String> {
        let model = high_po_model(width).ok_or_else(|| format!("res_high_po: the kit models no width of {} um", microns(width)))?;
        if length < 500 || length % GRID != 0 {
            return Err(format!("res_high_po: a length of {} um is under 0.5 um or off the grid", microns(length)));
        }
        Ok(HighPoResistor { width, length, model })
    }

    pub fn poly(&self) -> Rect {
        Rect::new(0, -RESISTOR_HEAD, self.width, self.length + RESISTOR_HEAD)
    }

    /// met1 of head r0 or r1
    pub fn head(&self, end: usize) -> Rect {
        let y = if end == 0 { -RESISTOR_HEAD } else { self.length - LI_LICON_END };
        Rect::new(0, y, self.width, y + RESISTOR_HEAD + LI_LICON_END)
    }

    fn slots(&self) -> Vec<i64> {
        cuts(LI_LICON_END, self.width - LI_LICON_END, RESISTOR_SLOT, RESISTOR_SLOT_SPACE)
    }
}

impl Leaf for HighPoResistor {
    fn ports(&self) -> Vec<&'static str> {
        vec!["r0", "r1", "b"]
    }

    fn shapes(&self) -> Vec<Shape> {
        let poly = self.poly();
        let mut shapes = vec![
            Shape::new(Layer::Poly, poly),
            Shape::new(Layer::PolyRes, Rect::new(0, 0, self.width, self.length)),
            Shape::new(Layer::Npc, poly.grown(RESISTOR_NPC)),
        ];
        let implant = poly.grown(RPM_POLY);
        let widen = ((RPM_WIDTH - implant.width()).max(0) / 2 + GRID - 1) / GRID * GRID;
        let implant = Rect::new(implant.x0 - widen, implant.y0, implant.x1 + widen, implant.y1);
        shapes.push(Shape::new(Layer::Rpm, implant));
        shapes.push(Shape::new(Layer::Psdm, implant));
        for end in 0..2 {
            let head = self.head(end);
            let slot_y = if end == 0 { -RESISTOR_SLOT_LENGTH } else { self.length };
            for x in self.slots() {
                shapes.push(Shape::new(Layer::Licon, Rect::new(x, slot_y, x + RESISTOR_SLOT, slot_y + RESISTOR_SLOT_LENGTH)));
                let centre = x + RESISTOR_SLOT / 2;
                for y in cuts(head.y0 + MET1_MCON_END, head.y1 - MET1_MCON_END, MCON, MCON_SPACE) {
                    shapes.push(square(Layer::Mcon, centre - MCON / 2, y, MCON));
                }
            }
            shapes.push(Shape::new(Layer::Li, head));
            shapes.push(Shape::new(Layer::Met1, head));
        }
        shapes
    }

    fn devices(&self) -> Vec<Device> {
        vec![Device {
            name: String::new(),
            model: self.model,
            terminals: vec!["r0".to_string(), "r1".to_string(), "b".to_string()],
            // the width is in the model's name, and the kit's subcircuit takes no w
            params: vec![("l", microns(self.length))],
        }]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::RESISTOR_SLOT_LENGTH as SLOT;

    #[test]
    fn only_modelled_widths_are_drawn() {
        assert!(HighPoResistor::new(400, 10_000).unwrap_err().contains("no width of 0.4 um"));
        assert!(HighPoResistor::new(350, 300).is_err());
        assert_eq!(HighPoResistor::new(690, 2000).unwrap().devices()[0].model, "sky130_fd_pr__res_high_po_0p69");
    }

    #[test]
    fn least_length_is_accepted_and_ten_nanometres_under_it_refused() {
        assert!(HighPoResistor::new(350, 490).unwrap_err().contains("length of 0.49 um"));
        assert!(HighPoResistor::new(350, 500).is_ok());
    }

    #[test]
    fn slots_fill_the_heads_and_stop_at_the_body() {
        let resistor = HighPoResistor::new(350, 10_000).unwrap();
        let slots: Vec<Rect> = resistor.shapes().into_iter().filter(|s| s.layer == Layer::Licon).map(|s| s.rect).collect();
        assert_eq!(slots, vec![Rect::new(80, -SLOT, 270, 0), Rect::new(80, 10_000, 270, 10_000 + SLOT)]);
        assert_eq!(resistor.devices()[0].params, vec![("l", "10".to_string())]);
    }

    #[test]
    fn implant_is_as_wide_as_rpm_needs() {
        let resistor = HighPoResistor::new(350, 10_000).unwrap();
        let rpm = resistor.shapes().into_iter().find(|s| s.layer == Layer::Rpm).unwrap().rect;
        assert!(rpm.width() >= RPM_WIDTH && rpm.on_grid());
        assert_eq!(rpm.centre().x, 175);
    }
}
