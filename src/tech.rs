#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Licon,
    Li,
    Mcon,
    Nsdm,
    Psdm,
    Hvi,
    Npc,
    Rpm,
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
            Layer::Nwell => (64, DRAWING),
            Layer::Diff => (65, DRAWING),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, DRAWING),
            Layer::PolyRes => (66, 13),
            Layer::Licon => (66, 44),
            Layer::Li => (67, DRAWING),
            Layer::Mcon => (67, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, DRAWING),
            Layer::Hvi => (75, DRAWING),
            Layer::Npc => (95, DRAWING),
            Layer::Rpm => (86, DRAWING),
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
            Layer::Li => Some("li1"),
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

pub struct Cut {
    pub layer: Layer,
    pub size: i64,
    pub space: i64,
    pub below: i64,
    /// two adjacent sides, via.5a, via2.5, via3.5
    pub below_end: i64,
    pub above: i64,
}

pub const VIA1: Cut = Cut { layer: Layer::Via1, size: 150, space: 170, below: 55, below_end: 85, above: 55 };
pub const VIA2: Cut = Cut { layer: Layer::Via2, size: 200, space: 200, below: 40, below_end: 85, above: 65 };
pub const VIA3: Cut = Cut { layer: Layer::Via3, size: 200, space: 200, below: 60, below_end: 90, above: 65 };
pub const VIA4: Cut = Cut { layer: Layer::Via4, size: 800, space: 800, below: 190, below_end: 190, above: 310 };

/// capm.1, least top-plate side
pub const CAPM_WIDTH: i64 = 1000;
/// capm.3, bottom plate around top plate
pub const CAPM_PLATE_ENCLOSURE: i64 = 140;
/// capm.4, top plate around a via3
pub const CAPM_VIA3_ENCLOSURE: i64 = 140;
/// capm.5, via3 beside a top plate
pub const CAPM_VIA3_SPACE: i64 = 140;
/// capm.2b, between two bottom plates
pub const CAPM_PLATE_SPACE: i64 = 1200;
/// Magic's capm.8 keeps 0.1 um from the via2 contact, which it reads as the cut grown by 40 nm.
pub const CAPM_VIA2_SPACE: i64 = 140;
/// unrelated met3, Magic's capm.11
pub const CAPM_MET3_SPACE: i64 = 1340;

/// the kit's cap_mim_m3_1 model
pub const MIM_FF_PER_UM2: f64 = 2.0;
pub const MIM_GROWTH_NM: i64 = 150;
pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

pub fn mim_ff(width: i64, length: i64) -> f64 {
    let grown = |side: i64| (side + MIM_GROWTH_NM) as f64 / 1000.0;
    MIM_FF_PER_UM2 * grown(width) * grown(length)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Doping {
    N,
    P,
}

impl Doping {
    pub fn implant(self) -> Layer {
        match self {
            Doping::N => Layer::Nsdm,
            Doping::P => Layer::Psdm,
        }
    }

    pub fn other(self) -> Doping {
        match self {
            Doping::N => Doping::P,
            Doping::P => Doping::N,
        }
    }
}

/// rules that differ under hvi
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Oxide {
    pub thick: bool,
    pub min_length: i64,
    /// difftap.8 and .10 (thick .17, .19)
    pub nwell_enclosure: i64,
    /// difftap.3, or difftap.15b for thick oxide, whose 370 the kit's generator rounds up to 380
    pub tap_gap: i64,
}

pub const THIN: Oxide = Oxide { thick: false, min_length: 150, nwell_enclosure: 180, tap_gap: 270 };
pub const THICK: Oxide = Oxide { thick: true, min_length: 500, nwell_enclosure: 330, tap_gap: 380 };

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosModel {
    Nfet01v8,
    Pfet01v8,
    NfetG5v0d10v5,
    PfetG5v0d10v5,
}

impl MosModel {
    pub fn name(self) -> &'static str {
        match self {
            MosModel::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            MosModel::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
            MosModel::NfetG5v0d10v5 => "sky130_fd_pr__nfet_g5v0d10v5",
            MosModel::PfetG5v0d10v5 => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }

    pub fn doping(self) -> Doping {
        match self {
            MosModel::Nfet01v8 | MosModel::NfetG5v0d10v5 => Doping::N,
            MosModel::Pfet01v8 | MosModel::PfetG5v0d10v5 => Doping::P,
        }
    }

    pub fn oxide(self) -> Oxide {
        match self {
            MosModel::Nfet01v8 | MosModel::Pfet01v8 => THIN,
            MosModel::NfetG5v0d10v5 | MosModel::PfetG5v0d10v5 => THICK,
        }
    }
}

/// least width of every model's bins
pub const MOS_MIN_WIDTH: i64 = 420;

/// licon.1 and licon.2
pub const LICON: i64 = 170;
pub const LICON_SPACE: i64 = 170;
/// licon.5a, larger licon.5c all round
pub const DIFF_LICON: i64 = 60;
/// 60 rather than licon.11's 55 keeps the contact centred on the grid
pub const GATE_LICON: i64 = 60;
/// licon.7, tap beyond a contact
pub const TAP_LICON_END: i64 = 120;
/// licon.8 and licon.8a
pub const POLY_LICON: i64 = 50;
pub const POLY_LICON_END: i64 = 80;
/// licon.9 with psd.5a for both dopings
pub const POLY_CONTACT_DIFF: i64 = 235;
/// licon.15, npc around a poly contact
pub const NPC_LICON: i64 = 100;
/// li.5
pub const LI_LICON_END: i64 = 80;
/// ct.1 and ct.2
pub const MCON: i64 = 170;
pub const MCON_SPACE: i64 = 190;
/// m1.4 and m1.5
pub const MET1_MCON: i64 = 30;
pub const MET1_MCON_END: i64 = 60;
/// m1.6, in nm2
pub const MET1_AREA: i64 = 83_000;
/// poly.8
pub const POLY_ENDCAP: i64 = 130;
/// nsd.5a and psd.5a
pub const IMPLANT_DIFF: i64 = 125;
/// diff/tap.22 and .23, hvi around a thick-oxide diffusion or tap and clear of a thin one
pub const HVI_DIFF: i64 = 180;
/// nsd.1 and psd.1, separate implants
pub const IMPLANT_SPACE: i64 = 380;
/// diffusion to an opposite-implant ring
pub const RING_CLEAR: i64 = 2 * IMPLANT_DIFF + IMPLANT_SPACE;
/// difftap.9, n diffusion to n-well
pub const NDIFF_NWELL: i64 = 340;
/// separate thick wells, Magic's full nwell.8
pub const HV_NWELL_SPACE: i64 = 2000;
/// MV diffusion and hvi to a thin-oxide n-well, in Magic's full rules
pub const MV_DIFF_LV_WELL: i64 = 825;
pub const HVI_LV_WELL: i64 = 700;
/// n to p tap, difftap.20 with .17 and .19
pub const THICK_TAP_SPACE: i64 = 760;
/// poly.9, a poly resistor or its contact to diffusion or tap
pub const POLY_RESISTOR_DIFF: i64 = 480;

/// model's head, licon.1b and 1c
pub const RESISTOR_HEAD: i64 = 2080;
pub const RESISTOR_SLOT: i64 = 190;
pub const RESISTOR_SLOT_LENGTH: i64 = 2000;
pub const RESISTOR_SLOT_SPACE: i64 = 520;
/// rpm.1a, implant as Magic writes it
pub const RPM_WIDTH: i64 = 1270;
pub const RPM_POLY: i64 = 200;
/// npc as Magic writes it
pub const RESISTOR_NPC: i64 = 95;

/// modelled widths and their models
pub fn high_po_model(width: i64) -> Option<&'static str> {
    match width {
        350 => Some("sky130_fd_pr__res_high_po_0p35"),
        690 => Some("sky130_fd_pr__res_high_po_0p69"),
        1410 => Some("sky130_fd_pr__res_high_po_1p41"),
        2850 => Some("sky130_fd_pr__res_high_po_2p85"),
        5730 => Some("sky130_fd_pr__res_high_po_5p73"),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn committed_unit_is_62_5_ff() {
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
