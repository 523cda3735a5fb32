#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Capm,
}

pub const DRAWING: i16 = 20;
pub const LABEL: i16 = 5;
pub const PIN: i16 = 16;

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Met1 => (68, DRAWING),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, DRAWING),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, DRAWING),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, DRAWING),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, DRAWING),
            Layer::Capm => (89, 44),
        }
    }

    pub fn is_metal(self) -> bool {
        self.lef_name().is_some()
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            Layer::Met5 => Some("met5"),
            _ => None,
        }
    }
}

pub const GRID: i64 = 5;

pub struct Metal {
    pub width: i64,
    pub space: i64,
}

pub const MET1: Metal = Metal { width: 140, space: 140 };
pub const MET2: Metal = Metal { width: 140, space: 140 };
pub const MET3: Metal = Metal { width: 300, space: 300 };
pub const MET4: Metal = Metal { width: 300, space: 300 };
pub const MET5: Metal = Metal { width: 1600, space: 1600 };

/// A square cut with the least enclosure by the metal below and above, and the larger
/// enclosure that two adjacent sides of the lower metal need (via.5a, via2.5, via3.5).
pub struct Cut {
    pub layer: Layer,
    pub size: i64,
    pub space: i64,
    pub below: i64,
    pub below_end: i64,
    pub above: i64,
}

pub const VIA1: Cut = Cut { layer: Layer::Via1, size: 150, space: 170, below: 55, below_end: 85, above: 55 };
pub const VIA2: Cut = Cut { layer: Layer::Via2, size: 200, space: 200, below: 40, below_end: 85, above: 65 };
pub const VIA3: Cut = Cut { layer: Layer::Via3, size: 200, space: 200, below: 60, below_end: 90, above: 65 };
pub const VIA4: Cut = Cut { layer: Layer::Via4, size: 800, space: 800, below: 190, below_end: 190, above: 310 };

/// capm.1, least top-plate side.
pub const CAPM_WIDTH: i64 = 1000;
/// capm.3, met3 bottom plate around the top plate.
pub const CAPM_PLATE_ENCLOSURE: i64 = 140;
/// capm.4, top plate around a via3.
pub const CAPM_VIA3_ENCLOSURE: i64 = 140;
/// capm.5, a via3 on met3 beside a top plate.
pub const CAPM_VIA3_SPACE: i64 = 140;
/// capm.2b, between two bottom plates.
pub const CAPM_PLATE_SPACE: i64 = 1200;
/// capm.8 in Magic's rules keeps a via2 0.1 um clear of a top plate, measured from the via2
/// contact that Magic reads as the cut grown by 40 nm.
pub const CAPM_VIA2_SPACE: i64 = 140;
/// capm.11 in Magic's rules, unrelated met3 beside a top plate.
pub const CAPM_MET3_SPACE: i64 = 1340;

/// cap_mim_m3_1: capacitance per area and the growth of each drawn side, from the kit's model.
pub const MIM_FF_PER_UM2: f64 = 2.0;
pub const MIM_GROWTH_NM: i64 = 150;
pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

pub fn mim_ff(width: i64, length: i64) -> f64 {
    let grown = |side: i64| (side + MIM_GROWTH_NM) as f64 / 1000.0;
    MIM_FF_PER_UM2 * grown(width) * grown(length)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_capacitance_is_the_plan_value() {
        let unit = mim_ff(5440, 5440);
        assert!((unit - 62.496).abs() < 1e-3, "{unit}");
        assert!((8.0 * unit - 499.97).abs() < 0.01);
    }

    #[test]
    fn rules_lie_on_the_grid() {
        for cut in [VIA1, VIA2, VIA3, VIA4] {
            for value in [cut.size, cut.space, cut.below, cut.below_end, cut.above] {
                assert_eq!(value % GRID, 0);
            }
        }
    }
}
