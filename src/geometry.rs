//! Integer geometry in nanometres.

use std::fmt;

/// Length in nanometres.
pub type Nm = i64;

/// The drawing grid of the kit.
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-parallel rectangle, always held with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    /// The centre, rounded down to the nanometre on either side of the origin.
    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1).div_euclid(2), (self.y0 + self.y1).div_euclid(2))
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].into_iter().all(on_grid)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "({:.3}, {:.3}; {:.3}, {:.3}) um", um(self.x0), um(self.y0), um(self.x1), um(self.y1))
    }
}

/// The bounding box of a set of rectangles, or None for an empty set.
pub fn bounds<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

// snapping to the grid
// Euclidean division rounds the same way on both sides of the origin, where `/` truncates toward zero
// and would move a negative coordinate the other way from a positive one.

pub fn on_grid(value: Nm) -> bool {
    value.rem_euclid(GRID) == 0
}

/// The greatest grid point at or below `value`.
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// The least grid point at or above `value`.
pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// The nearest grid point, halves rounded up.
pub fn snap_nearest(value: Nm) -> Nm {
    (value + GRID / 2).div_euclid(GRID) * GRID
}

pub fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

/// Placement of a child cell: an optional mirror about the x axis, then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Place {
    pub at: Point,
    pub mirror_x: bool,
}

impl Place {
    pub const fn at(x: Nm, y: Nm) -> Self {
        Place { at: Point::new(x, y), mirror_x: false }
    }

    pub const fn mirrored(x: Nm, y: Nm) -> Self {
        Place { at: Point::new(x, y), mirror_x: true }
    }

    pub fn point(&self, p: Point) -> Point {
        let y = if self.mirror_x { -p.y } else { p.y };
        Point::new(p.x + self.at.x, y + self.at.y)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_and_mirrors() {
        let r = Rect::new(10, 20, 0, 5);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 5, 10, 20));
        let m = Place::mirrored(100, 0).rect(&r);
        assert_eq!((m.x0, m.y0, m.x1, m.y1), (100, -20, 110, -5));
    }

    #[test]
    fn snapping_rounds_up_to_the_grid() {
        assert_eq!(snap_up(11), 15);
        assert_eq!(snap_up(15), 15);
        assert_eq!(snap_up(-4), 0);
        assert_eq!(snap_up(-6), -5);
        assert_eq!(snap_up(-10), -10);
    }

    #[test]
    fn snapping_rounds_down_to_the_grid() {
        assert_eq!(snap_down(14), 10);
        assert_eq!(snap_down(10), 10);
        assert_eq!(snap_down(-1), -5);
        assert_eq!(snap_down(-14), -15);
        assert_eq!(snap_down(-15), -15);
    }

    #[test]
    fn snapping_rounds_to_the_nearest_grid_point() {
        assert_eq!(snap_nearest(12), 10);
        assert_eq!(snap_nearest(13), 15);
        assert_eq!(snap_nearest(-12), -10);
        assert_eq!(snap_nearest(-13), -15);
        assert_eq!(snap_nearest(-2), 0);
        assert_eq!(snap_nearest(-3), -5);
    }

    #[test]
    fn a_mirrored_offset_snaps_to_the_mirror_image() {
        for v in [3, 7, 1234, 99_998] {
            assert_eq!(snap_down(-v), -snap_up(v));
            assert!(on_grid(snap_down(-v)) && on_grid(snap_nearest(-v)));
        }
    }

    #[test]
    fn the_centre_rounds_down_on_both_sides_of_the_origin() {
        assert_eq!(Rect::new(0, 0, 5, 5).centre(), Point::new(2, 2));
        assert_eq!(Rect::new(-5, -5, 0, 0).centre(), Point::new(-3, -3));
    }
}
