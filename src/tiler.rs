use crate::geometry::Transform;

/// leaves on a fixed pitch
#[derive(Clone, Copy, Debug)]
pub struct Tiler {
    pub pitch_x: i64,
    pub pitch_y: i64,
}

impl Tiler {
    pub fn new(pitch_x: i64, pitch_y: i64) -> Self {
        Tiler { pitch_x, pitch_y }
    }

    pub fn at(&self, column: usize, row: usize) -> Transform {
        Transform::shift(column as i64 * self.pitch_x, row as i64 * self.pitch_y)
    }
}
