use crate::geometry::Rect;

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
