use crate::geometry::Rect;
use crate::tech::{MET3, VIA2};

/// met3 track over a via2
pub const TRACK: i64 = VIA2.size + 2 * VIA2.above;
pub const TRACK_PITCH: i64 = TRACK + MET3.space;
/// met2 pad under a via2 with the larger enclosure on every side
pub const PAD: i64 = VIA2.size + 2 * VIA2.below_end;

pub fn vertical(x: i64, y0: i64, y1: i64, width: i64) -> Rect {
    Rect::new(x - width / 2, y0, x + width - width / 2, y1)
}

pub fn horizontal(y: i64, x0: i64, x1: i64, width: i64) -> Rect {
    Rect::new(x0, y - width / 2, x1, y + width - width / 2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wires_keep_their_width() {
        assert_eq!(vertical(1000, 0, 500, 300).width(), 300);
        assert_eq!(horizontal(1000, 0, 500, 500).height(), 500);
    }
}
