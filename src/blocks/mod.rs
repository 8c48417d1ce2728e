//! Blocks and the primitive test cells, built from the primitives.

pub mod testcells;
pub mod xo_amp;

use std::rc::Rc;

use crate::cell::Cell;
use crate::geometry::{Nm, Place, Rect};
use crate::primitives::guard::{ring, Ring};

/// Clear space between a guard ring and the devices inside it.
pub const RING_CLEARANCE: Nm = 1000;
/// Space between the bounding boxes of rows stacked in one ring.
pub const ROW_GAP: Nm = 600;
/// Space between the Activ of two neighbouring rings, enough for NW.d1 and NW.f1 across a well edge.
pub const GROUP_GAP: Nm = 2000;

/// Cells stacked upwards from `bottom` (the lower edge of the ring's Activ), left-aligned at x = 0,
/// inside one guard ring. With `bars` a tie bar runs between each pair of neighbours, so that wide
/// rows stay within reach of a tie (LU.a, LU.b). Without `oxide` the ring is thin-oxide, as poly
/// resistors need.
pub struct Group {
    pub rows: Vec<usize>,
    pub ring: usize,
    pub outer: Rect,
}

pub fn stack(
    cell: &mut Cell,
    name: &str,
    kind: Ring,
    bottom: Nm,
    rows: &[(&str, Rc<Cell>, Vec<(&str, &str)>)],
    tie: &str,
    oxide: bool,
    bars: bool,
) -> Result<Group, String> {
    let band = crate::primitives::guard::BAND;
    let gap = if bars { 2 * RING_CLEARANCE + band } else { ROW_GAP };
    let mut y = bottom + band + RING_CLEARANCE;
    let mut placed = Vec::new();
    let mut between = Vec::new();
    let mut right: Nm = 0;
    for (k, (instance, row, map)) in rows.iter().enumerate() {
        if k > 0 && bars {
            between.push(y - gap + RING_CLEARANCE);
        }
        let bbox = row.bbox();
        let height = (bbox.height() + 4) / 5 * 5;
        let at = Place::at(-bbox.x0, y - bbox.y0);
        placed.push(cell.place_named(instance, row, at, map));
        y += height + gap;
        right = right.max((bbox.width() + 4) / 5 * 5);
    }
    let inner = Rect::new(-RING_CLEARANCE, bottom + band, right + RING_CLEARANCE, y - gap + RING_CLEARANCE);
    let guard = ring(&format!("{name}_ring"), kind, inner, &between, oxide)?;
    let ring_index = cell.place_named(&format!("{name}_ring"), &guard, Place::at(0, 0), &[("tie", tie)]);
    Ok(Group { rows: placed, ring: ring_index, outer: inner.grow(band) })
}
