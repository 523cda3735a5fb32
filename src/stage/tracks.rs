use crate::geometry::{Point, Rect};
use crate::route::{PAD, TRACK};
use crate::stage::floorplan::{bus_row, Block, Placed, CHANNEL};
use crate::stage::switches::{Gate, Half, Switch, PLACES};
use crate::tech::{Layer, MET2, MET3, MET4, VIA1, VIA2, VIA3};

/// A femtofarad on the summing node costs 0.1 % of gain, so no loud track comes nearer.
const SUM_CLEAR: i64 = 1200;
const STUB: i64 = 600;
/// via3 centre to a track's end
pub const TRACK_END: i64 = VIA3.size / 2 + VIA3.below_end;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Sum,
    Capacitor,
    Outside,
    Supply,
    /// room kept over a gate strip
    Gate,
    /// met3 joining a twin's gate strips
    Phase,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Via {
    /// a via2 onto a met2 strap
    Strap,
    /// via1, met2 pad and via2
    Ring,
}

impl Via {
    /// lowest cut's centre to the end of the metal below
    fn end(self) -> i64 {
        match self {
            Via::Strap => VIA2.size / 2 + VIA2.below_end,
            Via::Ring => VIA1.size / 2 + VIA1.below_end,
        }
    }
}

/// track via and allowed x range
#[derive(Clone, Copy, Debug)]
pub struct Stop {
    pub y: i64,
    x0: i64,
    x1: i64,
    pub via: Via,
}

/// p-half met3 track, mirrored on n
#[derive(Clone, Debug)]
pub struct Track {
    pub nets: [String; 2],
    pub kind: Kind,
    pub stops: Vec<Stop>,
    /// bottom-plate bus of each half
    pub array_bus: Option<[Rect; 2]>,
    /// bus row of each half
    pub bus: Option<[i64; 2]>,
    /// vss tie height in the channel
    pub channel: Option<i64>,
    pub x: i64,
}

impl Track {
    /// via heights on one half, 0 for p and 1 for n
    pub fn heights(&self, index: usize) -> impl Iterator<Item = i64> + '_ {
        let stops = self.stops.iter().map(|s| s.y);
        let array_bus = self.array_bus.map(|buses| buses[index].centre().y);
        stops.chain(array_bus).chain(self.bus.map(|buses| buses[index])).chain(self.channel)
    }

    /// met3 ends over both halves
    fn ends(&self) -> (i64, i64) {
        let ys: Vec<i64> = self.heights(0).chain(self.heights(1)).collect();
        (ys.iter().min().expect("a track with a via") - TRACK_END, ys.iter().max().expect("a track with a via") + TRACK_END)
    }

    /// a summing-node or amplifier-input track
    fn sensitive(&self) -> bool {
        self.kind == Kind::Sum || (self.kind == Kind::Outside && self.nets[0].starts_with("ampin"))
    }

    /// bottom-plate, vin, vout or reference track
    fn loud(&self) -> bool {
        let signal = ["vin", "vout", "vref"].iter().any(|n| self.nets[0].starts_with(n));
        self.kind == Kind::Capacitor || (self.kind == Kind::Outside && signal)
    }

    fn range(&self, inner: &Rect) -> (i64, i64) {
        let low = self.stops.iter().map(|s| s.x0).chain([inner.x0]).max().expect("a range");
        let high = self.stops.iter().map(|s| s.x1).chain([inner.x1]).min().expect("a range");
        (low, high)
    }

    /// whether two tracks come too near
    fn clashes(&self, other: &Track, x: i64) -> bool {
        let ((low, high), (other_low, other_high)) = (self.ends(), other.ends());
        if high + MET3.space <= other_low || other_high + MET3.space <= low {
            return false;
        }
        let sum = (self.sensitive() && other.loud()) || (other.sensitive() && self.loud());
        (x - other.x).abs() < TRACK + if sum { SUM_CLEAR } else { MET3.space }
    }
}

/// the tie runs along the channel and up into the ring's line, since column 0 may stand outside the array
pub fn tie(line: &Rect, x: i64, y: i64) -> [Rect; 2] {
    let low = y - VIA3.size / 2 - VIA3.above;
    let under = x.clamp(line.x0 + STUB / 2, line.x1 - STUB / 2);
    [Rect::new(x.min(under) - STUB / 2, low, x.max(under) + STUB / 2, low + STUB), Rect::new(under - STUB / 2, low, under + STUB / 2, line.y0 + STUB)]
}

/// legal x clear of earlier tracks
fn assign(track: &Track, placed: &[Track], inner: &Rect, legal: &dyn Fn(&Track, i64) -> bool, near: Option<i64>) -> Option<i64> {
    let (low, high) = track.range(inner);
    let mut candidates: Vec<i64> = (low / 10..=high / 10).map(|k| k * 10).filter(|x| *x >= low && *x <= high).collect();
    if let Some(target) = near {
        candidates.sort_by_key(|x| (x - target).abs());
    }
    candidates.into_iter().find(|x| legal(track, *x) && placed.iter().all(|other| !track.clashes(other, *x)))
}

/// p-half tracks, column by column
pub fn assign_columns(
    gate: &Gate,
    block: Block,
    placed: &Placed,
    plates: &[(&str, Rect)],
    line: &Rect,
    trunk: &[Rect; 2],
    outward: bool,
) -> Result<Vec<Track>, String> {
    let plate = |net: &str| plates.iter().find(|(name, _)| *name == net).map(|(_, bus)| *bus).expect("a bottom-plate net");
    let bus_y = |net: &str| block.bus_y(gate, bus_row(net));
    let met2 = placed.shapes(Layer::Met2);
    // met4 that the tie must avoid
    let ring = placed.pins("vss");
    let met4: Vec<Rect> = placed.shapes(Layer::Met4).into_iter().filter(|r| ring.iter().all(|vss| r.apart(vss, 1))).collect();
    // a bottom-plate bus takes the via1 of a ring stack
    let reach = Via::Ring.end();
    let landing = |x: i64, bus: &Rect| {
        let on = bus.x0 + reach <= x && x <= bus.x1 - reach;
        on && met2.iter().all(|wire| Rect::square(Point::new(x, bus.centre().y), PAD).apart(wire, MET2.space))
    };
    let legal = |track: &Track, x: i64| {
        let lands = track.array_bus.map_or(true, |buses| landing(x, &buses[0]) && landing(-x, &buses[1]));
        let clear = |x: i64, y: i64| tie(line, x, y).iter().all(|piece| met4.iter().all(|r| piece.apart(r, MET4.space)));
        let ties = track.channel.map_or(true, |y| clear(x, y) && clear(-x, y));
        lands && ties
    };
    // each track clears all earlier ones
    let mut done: Vec<Track> = Vec::new();
    for column in 0..block.columns {
        let mut column_tracks: Vec<Track> = Vec::new();
        let mut add = |nets: [String; 2], kind: Kind, stop: Stop| match column_tracks.iter_mut().find(|t| t.nets == nets) {
            Some(track) => track.stops.push(stop),
            None => column_tracks.push(Track { nets, kind, stops: vec![stop], array_bus: None, bus: None, channel: None, x: 0 }),
        };
        let mut inner = Rect::new(0, 0, 1, 1);
        for place in PLACES.into_iter().filter(|p| block.slot(*p).0 == column) {
            let switch = place.switch;
            let t = block.place(gate, Half::P, column, block.slot(place).1);
            inner = t.rect(&gate.inner);
            let copies = PLACES.iter().filter(|p| p.switch == switch).count();
            for (strip, end) in [(gate.g, "g"), (gate.gb, "gb")] {
                let centre = t.rect(&strip).centre();
                let single = |via| Track {
                    nets: Half::BOTH.map(|half| format!("{}_{end}", switch.instance(half))),
                    kind: if copies > 1 { Kind::Phase } else { Kind::Gate },
                    stops: vec![Stop { y: centre.y, x0: centre.x, x1: centre.x, via }],
                    array_bus: None,
                    bus: None,
                    channel: None,
                    x: centre.x,
                };
                // twins share one gate track
                match done.iter_mut().find(|t| t.kind == Kind::Phase && t.nets == single(Via::Ring).nets) {
                    Some(track) => track.stops.extend(single(Via::Ring).stops),
                    None if copies > 1 => done.push(single(Via::Ring)),
                    None => done.push(single(Via::Strap)),
                }
            }
            let stop = |rect: &Rect, via: Via| {
                let r = t.rect(rect);
                Stop { y: r.centre().y, x0: r.x0 + via.end(), x1: r.x1 - via.end(), via }
            };
            let kind = if matches!(switch, Switch::Top | Switch::Share) { Kind::Sum } else { Kind::Capacitor };
            add([switch.inner(Half::P), switch.inner(Half::N)], kind, stop(&gate.strap_b, Via::Strap));
            add([switch.outer(Half::P), switch.outer(Half::N)], Kind::Outside, stop(&gate.strap_a, Via::Strap));
            add(["vddh".to_string(), "vddh".to_string()], Kind::Supply, stop(&gate.well_top, Via::Ring));
            if column == 0 {
                add(["vss".to_string(), "vss".to_string()], Kind::Supply, stop(&gate.ring_top, Via::Ring));
            }
        }
        // clear of the next column's tracks
        let margin = MET3.space / 2 + TRACK / 2;
        let (outer, half_spread) = (if column == 0 { 0 } else { block.spread / 2 }, block.spread / 2);
        let inner = Rect::new(inner.x0 + margin - outer, inner.y0, inner.x1 - margin + half_spread, inner.y1);
        for track in &mut column_tracks {
            match track.kind {
                Kind::Capacitor => track.array_bus = Some([plate(&track.nets[0]), plate(&track.nets[1])]),
                Kind::Outside | Kind::Supply => track.bus = Some([bus_y(&track.nets[0]), bus_y(&track.nets[1])]),
                Kind::Sum | Kind::Gate | Kind::Phase => {}
            }
            if column == 0 && track.nets[0] == "vss" {
                track.channel = Some(CHANNEL / 2);
            }
        }
        let order = |t: &Track| match (t.kind, t.nets[0].as_str()) {
            (Kind::Sum, _) => 0,
            (Kind::Supply, "vddh") => 1,
            (Kind::Capacitor, _) => 2,
            (Kind::Outside, _) => 3,
            (Kind::Supply, _) => 4,
            (Kind::Gate | Kind::Phase, _) => 5,
        };
        column_tracks.sort_by_key(order);
        for mut track in column_tracks {
            let near = (track.kind == Kind::Sum).then(|| if outward { inner.x0 } else { trunk[0].centre().x });
            let Some(x) = assign(&track, &done, &inner, &legal, near) else {
                return Err(format!("column {column} has no room for the {} track", track.nets[0]));
            };
            track.x = x;
            done.push(track);
        }
    }
    Ok(done.into_iter().filter(|t| t.kind != Kind::Gate).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stage::tests::core;

    fn track(kind: Kind, x: i64, y0: i64, y1: i64) -> Track {
        let stop = |y| Stop { y, x0: -10_000, x1: 10_000, via: Via::Strap };
        let nets = ["net".to_string(), "net".to_string()];
        Track { nets, kind, stops: vec![stop(y0), stop(y1)], array_bus: None, bus: None, channel: None, x }
    }

    #[test]
    fn every_gate_strip_keeps_room_for_a_via_stack() {
        for stage in 1..=4 {
            let cell = core(stage);
            let flat = cell.flattened();
            let metal = |layer: Layer| flat.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect::<Vec<_>>();
            let (met2, met3) = (metal(Layer::Met2), metal(Layer::Met3));
            for pin in cell.pins.iter().filter(|p| p.layer == Layer::Met1) {
                let centre = pin.rect.centre();
                // twins carry their own stacks
                let own = |r: &&Rect| r.x0 <= centre.x && centre.x <= r.x1 && r.y0 <= centre.y && centre.y <= r.y1;
                let others = met3.iter().filter(|r| !own(r));
                assert!(others.clone().all(|r| Rect::square(centre, TRACK).apart(r, MET3.space)), "stage {stage} {}", pin.name);
                let pads = met2.iter().filter(|r| !own(r));
                assert!(pads.clone().all(|r| Rect::square(centre, PAD).apart(r, MET2.space)), "stage {stage} {}", pin.name);
            }
        }
    }

    #[test]
    fn summing_node_tracks_keep_their_clearance_from_signals_only() {
        let sum = track(Kind::Sum, 0, 0, 5000);
        let edge = TRACK + SUM_CLEAR;
        assert!(sum.clashes(&track(Kind::Capacitor, edge - 10, 0, 5000), 0));
        assert!(track(Kind::Capacitor, 0, 0, 5000).clashes(&Track { x: 0, ..sum.clone() }, edge - 10));
        assert!(!sum.clashes(&track(Kind::Outside, TRACK + MET3.space, 0, 5000), 0), "vcm and ampin may stand beside it");
        let vin = Track { nets: ["vinp".to_string(), "vinn".to_string()], ..track(Kind::Outside, edge - 10, 0, 5000) };
        assert!(sum.clashes(&vin, 0));
        assert!(!sum.clashes(&Track { x: edge, ..vin }, 0));
        assert!(!sum.clashes(&track(Kind::Supply, TRACK + MET3.space, 0, 5000), 0));
        assert!(sum.clashes(&track(Kind::Supply, TRACK + MET3.space - 10, 0, 5000), 0));
        let apart = 5000 + 2 * TRACK_END + MET3.space;
        assert!(!sum.clashes(&track(Kind::Capacitor, 0, apart, apart + 5000), 0));
        assert!(sum.clashes(&track(Kind::Capacitor, 0, apart - 10, apart + 5000), 0));
    }

    #[test]
    fn amplifier_input_keeps_the_summing_node_clearance() {
        let named = |net: &str, x: i64| Track { nets: [net.to_string(), net.to_string()], ..track(Kind::Outside, x, 0, 5000) };
        let edge = TRACK + SUM_CLEAR;
        // last argument, the first track's x
        for loud in ["voutp", "vinp", "vrefp", "vrefn"] {
            assert!(named("ampinp", 0).clashes(&named(loud, edge - 10), 0), "{loud}");
            assert!(named(loud, 0).clashes(&named("ampinp", 0), edge - 10), "{loud} placed second");
            assert!(!named("ampinp", 0).clashes(&named(loud, edge), 0), "{loud}");
            assert!(track(Kind::Sum, 0, 0, 5000).clashes(&named(loud, edge - 10), 0), "{loud} by the summing node");
        }
        assert!(named("ampinp", 0).clashes(&track(Kind::Capacitor, edge - 10, 0, 5000), 0));
        let beside = TRACK + MET3.space;
        assert!(!named("ampinp", 0).clashes(&named("vcm", beside), 0));
        assert!(!named("vinp", 0).clashes(&named("voutp", beside), 0));
    }

    #[test]
    fn a_track_takes_the_first_x_that_its_checks_allow() {
        let inner = Rect::new(0, 0, 10_000, 1);
        let placed = [track(Kind::Capacitor, 300, 0, 5000)];
        let any = |_: &Track, _: i64| true;
        assert_eq!(assign(&track(Kind::Outside, 0, 0, 5000), &placed, &inner, &any, None), Some(300 + TRACK + MET3.space));
        assert_eq!(assign(&track(Kind::Sum, 0, 0, 5000), &placed, &inner, &any, Some(1000)), Some(300 + TRACK + SUM_CLEAR));
        let odd = |_: &Track, x: i64| x % 1000 == 500;
        assert_eq!(assign(&track(Kind::Outside, 0, 0, 5000), &placed, &inner, &odd, None), Some(1500));
        let refuse = |_: &Track, _: i64| false;
        assert_eq!(assign(&track(Kind::Outside, 0, 0, 5000), &placed, &inner, &refuse, None), None);
    }
}
