use std::rc::Rc;

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::leaf::microns;
use crate::switch::{holds_straps, tg_s1, TransmissionGate};
use crate::tech::{mim_ff, Layer, HV_NWELL_SPACE};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    P,
    N,
}

impl Half {
    pub const BOTH: [Half; 2] = [Half::P, Half::N];

    pub fn suffix(self) -> &'static str {
        match self {
            Half::P => "p",
            Half::N => "n",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Switch {
    Top,
    Share,
    SampleS,
    SampleF,
    Flip,
    DacP,
    DacZ,
    DacN,
}

impl Switch {
    pub const ALL: [Switch; 8] =
        [Switch::Top, Switch::Share, Switch::SampleF, Switch::Flip, Switch::SampleS, Switch::DacZ, Switch::DacP, Switch::DacN];

    pub fn name(self) -> &'static str {
        match self {
            Switch::Top => "top",
            Switch::Share => "share",
            Switch::SampleS => "sample_s",
            Switch::SampleF => "sample_f",
            Switch::Flip => "flip",
            Switch::DacP => "dac_p",
            Switch::DacZ => "dac_z",
            Switch::DacN => "dac_n",
        }
    }

    /// strap b's net, on the capacitor side
    pub fn inner(self, half: Half) -> String {
        let suffix = half.suffix();
        match self {
            Switch::Top | Switch::Share => format!("sum{suffix}"),
            Switch::SampleF | Switch::Flip => format!("cf{suffix}"),
            Switch::SampleS | Switch::DacP | Switch::DacZ | Switch::DacN => format!("cs{suffix}"),
        }
    }

    /// strap a's net, where the n half swaps vrefp and vrefn
    pub fn outer(self, half: Half) -> String {
        let suffix = half.suffix();
        match (self, half) {
            (Switch::Top | Switch::DacZ, _) => "vcm".to_string(),
            (Switch::Share, _) => format!("ampin{suffix}"),
            (Switch::SampleS | Switch::SampleF, _) => format!("vin{suffix}"),
            (Switch::Flip, _) => format!("vout{suffix}"),
            (Switch::DacP, Half::P) | (Switch::DacN, Half::N) => "vrefp".to_string(),
            (Switch::DacN, Half::P) | (Switch::DacP, Half::N) => "vrefn".to_string(),
        }
    }

    pub fn instance(self, half: Half) -> String {
        format!("{}_{}", self.name(), half.suffix())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Place {
    pub switch: Switch,
    twin: bool,
}

impl Place {
    const fn of(switch: Switch) -> Place {
        Place { switch, twin: false }
    }

    pub fn instance(self, half: Half) -> String {
        match self.twin {
            false => self.switch.instance(half),
            true => format!("{}_twin_{}", self.switch.name(), half.suffix()),
        }
    }
}

/// summing-node switches, then the fill order
pub const PLACES: [Place; 9] = [
    Place::of(Switch::Top),
    // top carries both capacitors of its half, so it stands twice
    Place { switch: Switch::Top, twin: true },
    Place::of(Switch::Share),
    Place::of(Switch::SampleF),
    Place::of(Switch::Flip),
    Place::of(Switch::SampleS),
    Place::of(Switch::DacZ),
    Place::of(Switch::DacP),
    Place::of(Switch::DacN),
];
pub const SUMMING: usize = 3;

/// the first stage that tg_s1 serves
const FIRST_UNITS: usize = 8;
const FIRST_SIDE: i64 = 5440;

pub fn first_capacitor_ff() -> f64 {
    FIRST_UNITS as f64 * mim_ff(FIRST_SIDE, FIRST_SIDE)
}

/// stage k's switch, scaled from tg_s1
pub fn switch(stage: usize, capacitor_ff: f64) -> TransmissionGate {
    let first = tg_s1();
    // widths go with capacitance, so that every stage samples with the first stage's time constant
    let scale = capacitor_ff / first_capacitor_ff();
    // the specification bounds tg_s1's on-resistance, so the first stage takes no less
    let scale = if stage == 1 { scale.max(1.0) } else { scale };
    let width = |width: i64| {
        let scaled = (width as f64 * scale - 1e-6).ceil() as i64;
        let fingers = (scaled + first.finger - 1) / first.finger;
        let least = (scaled + 10 * fingers - 1) / (10 * fingers) * 10;
        // some fingers wider than the least cannot hold both straps
        fingers * (least..).step_by(10).find(|finger| holds_straps(*finger)).expect("a finger that holds both straps")
    };
    let (nfet_width, pfet_width) = (width(first.nfet_width), width(first.pfet_width));
    // named by octaves of tg_s1
    let octaves = scale.log2();
    let name = match octaves.round() as i32 {
        _ if (octaves - octaves.round()).abs() > 1e-9 => format!("tg_n{}", microns(nfet_width).replace('.', "p")),
        0 => return first,
        k if k < 0 => format!("tg_s{}", 1 - k),
        k => format!("tg_x{}", 1 << k),
    };
    TransmissionGate { name, nfet_width, pfet_width, ..first }
}

/// the switch cell as read
pub struct Gate {
    pub cell: Rc<Cell>,
    pub bbox: Rect,
    /// neighbouring columns share their outer ring
    pub pitch: i64,
    /// keeps the thick-oxide well space
    pub gap: i64,
    pub ring_width: i64,
    pub inner: Rect,
    pub strap_a: Rect,
    pub strap_b: Rect,
    pub g: Rect,
    pub gb: Rect,
    pub well_top: Rect,
    pub ring_top: Rect,
    pub ring_bottom: Rect,
}

impl Gate {
    pub fn read(cell: &Rc<Cell>) -> Result<Gate, String> {
        let name = &cell.name;
        let pins = |pin: &str| cell.pin_rects(pin);
        let first = |pin: &str| cell.pin_rect(pin);
        let sides = |pin: &str| pins(pin).into_iter().filter(|r| r.width() > r.height()).collect::<Vec<_>>();
        let top = |pin: &str| sides(pin).into_iter().max_by_key(|r| r.y0).ok_or_else(|| format!("{name} has no ring side for {pin}"));
        let bottom = |pin: &str| sides(pin).into_iter().min_by_key(|r| r.y0).ok_or_else(|| format!("{name} has no ring side for {pin}"));
        let upright: Vec<Rect> = pins("vss").into_iter().filter(|r| r.height() > r.width()).collect();
        let (Some(left), Some(right)) = (upright.iter().min_by_key(|r| r.x0), upright.iter().max_by_key(|r| r.x0)) else {
            return Err(format!("{name} has no upright vss ring sides"));
        };
        let bbox = cell.bbox();
        let wells: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Nwell).map(|s| s.rect).collect();
        let below = wells.iter().map(|w| w.y0 - bbox.y0).min().ok_or_else(|| format!("{name} has no n-well"))?;
        let above = wells.iter().map(|w| bbox.y1 - w.y1).min().unwrap_or(below);
        let ring_width = top("vss").map(|r| r.height())?;
        Ok(Gate {
            cell: Rc::clone(cell),
            bbox,
            pitch: right.x0 - left.x0,
            gap: (HV_NWELL_SPACE - below - above).max(0),
            ring_width,
            inner: Rect::new(left.x1, bbox.y0 + ring_width, right.x0, bbox.y1 - ring_width),
            strap_a: first("a")?,
            strap_b: first("b")?,
            g: first("g")?,
            gb: first("gb")?,
            well_top: top("vddh")?,
            ring_top: top("vss")?,
            ring_bottom: bottom("vss")?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn switch_set_follows_the_switch_table() {
        let nets = |half| Switch::ALL.map(|s| (s.name(), s.inner(half), s.outer(half)));
        let p = nets(Half::P);
        assert_eq!(p[0], ("top", "sump".to_string(), "vcm".to_string()));
        assert_eq!(p[1], ("share", "sump".to_string(), "ampinp".to_string()));
        assert_eq!(p[3], ("flip", "cfp".to_string(), "voutp".to_string()));
        assert_eq!((p[6].2.as_str(), p[7].2.as_str()), ("vrefp", "vrefn"));
        let n = nets(Half::N);
        assert_eq!((n[6].0, n[6].1.as_str(), n[6].2.as_str()), ("dac_p", "csn", "vrefn"));
        assert_eq!((n[7].0, n[7].2.as_str()), ("dac_n", "vrefp"));
        assert_eq!(n[5].2, "vcm");
    }

    #[test]
    fn switches_scale_with_their_capacitance() {
        let unit = mim_ff(5440, 5440);
        let gates: Vec<TransmissionGate> = [16, 8, 4, 2, 1].iter().map(|n| switch(2, *n as f64 * unit)).collect();
        let widths: Vec<(i64, i64)> = gates.iter().map(|g| (g.nfet_width, g.pfet_width)).collect();
        assert_eq!(widths, [(30_000, 60_000), (15_000, 30_000), (7500, 15_000), (3750, 7500), (1880, 3750)]);
        let names: Vec<&str> = gates.iter().map(|g| g.name.as_str()).collect();
        assert_eq!(names, ["tg_x2", "tg_s1", "tg_s2", "tg_s3", "tg_s4"]);
        let least = TransmissionGate { nfet_width: 15_000 / 32, pfet_width: 30_000 / 32, ..tg_s1() };
        assert!(least.compile().is_err(), "an eighth of tg_s4 cannot hold its straps");
    }

    #[test]
    fn every_unit_side_keeps_the_first_stage_time_constant() {
        let budget = crate::noise::Budget { resolution_bits: 12, full_scale_v: 2.0, temperature_k: 300.0 };
        for side in [2000, 5440, 30_000] {
            let sizing = crate::noise::size(&budget, side, 4).unwrap();
            for k in 0..4 {
                let capacitor = (sizing.units >> k) as f64 * mim_ff(side, side);
                let gate = switch(k + 1, capacitor);
                // width over capacitance is held
                for (width, first) in [(gate.nfet_width, tg_s1().nfet_width), (gate.pfet_width, tg_s1().pfet_width)] {
                    let drift = width as f64 / capacitor / (first as f64 / first_capacitor_ff()) - 1.0;
                    let grid = 10.0 * ((width + 4999) / 5000) as f64 / width as f64;
                    assert!((-1e-9..=grid).contains(&drift), "side {side} stage {}: {drift}", k + 1);
                }
                assert!(gate.compile().is_ok(), "side {side} stage {}", k + 1);
            }
        }
        assert_eq!(switch(1, 0.9 * first_capacitor_ff()).name, "tg_s1", "the first stage keeps tg_s1's on-resistance");
        assert_eq!(switch(2, 0.9 * first_capacitor_ff()).nfet_width, 13_500);
        let small = switch(1, 64.0 * mim_ff(2000, 2000));
        assert_eq!((small.name.as_str(), small.nfet_width), ("tg_n17p76", 17_760));
        assert_eq!(switch(1, 8.0 * mim_ff(30_000, 30_000)).nfet_width, 436_480);
    }

    #[test]
    fn a_finger_that_cannot_hold_its_straps_is_widened() {
        // a finger of 1.6 um, scaled from 5 um units, finds no via for both straps
        assert!(!holds_straps(1600));
        let gate = switch(4, mim_ff(5000, 5000));
        assert_eq!(gate.nfet_width, 1650);
        assert!(gate.compile().is_ok());
    }
}
