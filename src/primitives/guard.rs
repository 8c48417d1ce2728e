//! A guard ring is either a substrate ring of p+ ties or an n-well ring of n+ ties inside the well it ties.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{on_grid, snap_down, snap_up, Nm, Rect};
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Ring {
    Substrate,
    NWell,
}

/// Width of the tie's Activ, its contacts and its Metal1.
pub const BAND: Nm = 360;
/// Clear space between a guard ring and the devices inside it.
pub const RING_CLEARANCE: Nm = 1000;
const CONT_MARGIN: Nm = (BAND - CONT_SIZE) / 2;
const PITCH: Nm = CONT_SIZE + CONT_SPACE;

fn contacts_along(cell: &mut Cell, band: Rect) {
    let horizontal = band.width() >= band.height();
    let (from, to) = if horizontal { (band.x0, band.x1) } else { (band.y0, band.y1) };
    let count = ((to - from - 2 * CONT_MARGIN - CONT_SIZE) / PITCH + 1).max(1);
    let used = CONT_SIZE + (count - 1) * PITCH;
    let start = from + snap_down((to - from - used).div_euclid(2));
    for k in 0..count {
        let a = start + k * PITCH;
        let rect = if horizontal {
            Rect::new(a, band.y0 + CONT_MARGIN, a + CONT_SIZE, band.y0 + CONT_MARGIN + CONT_SIZE)
        } else {
            Rect::new(band.x0 + CONT_MARGIN, a, band.x0 + CONT_MARGIN + CONT_SIZE, a + CONT_SIZE)
        };
        cell.add(CONT, rect);
    }
}

/// A closed ring around `inner`, the clear area left for devices, with optional tie bars across it
/// whose lower edges are at `bars`. The ring's one port is `tie`. With `oxide` the ring and all inside
/// it lie under ThickGateOx, as the hv devices need.
pub fn ring(name: &str, kind: Ring, inner: Rect, bars: &[Nm], oxide: bool) -> Result<Rc<Cell>, String> {
    if inner.width() < 1000 || inner.height() < 1000 || !inner.on_grid() {
        return Err(format!("{name}: the inside of a guard ring must be at least 1 um square and on the grid, not {inner}"));
    }
    for &y in bars {
        if y < inner.y0 + 1000 || y + BAND > inner.y1 - 1000 || !on_grid(y) {
            return Err(format!("{name}: a tie bar at y = {y} nm leaves less than 1 um inside the ring"));
        }
    }
    let mut cell = Cell::new(name);
    cell.port("tie", Direction::Supply);
    let outer = inner.grow(BAND);
    let mut bands = vec![
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    bands.extend(bars.iter().map(|&y| Rect::new(inner.x0, y, inner.x1, y + BAND)));
    for (k, band) in bands.iter().enumerate() {
        cell.add(ACTIV, *band);
        cell.add(METAL1, *band);
        contacts_along(&mut cell, if k < 2 || k >= 4 { *band } else { band.grow_xy(0, -CONT_SPACE) });
        if kind == Ring::Substrate {
            cell.add(PSD, band.grow(PSD_OVER_PACTIV_PWELL));
        }
        cell.terminal("tie", METAL1, *band);
    }
    if kind == Ring::NWell {
        cell.add(NWELL, outer.grow(NWELL_OVER_HV_TIE));
    }
    if oxide {
        cell.add(THICKGATEOX, outer.grow(TGO_OVER_ACTIV));
    }
    Ok(Rc::new(cell))
}

/// A ring of `kind` without tie bars around `contents`, the bounding box of what it guards, at the ring
/// clearance. Returns the ring and the clear area inside it, `contents` grown outwards to the grid.
pub fn around(name: &str, kind: Ring, contents: Rect, oxide: bool) -> Result<(Rc<Cell>, Rect), String> {
    let inner = contents.grow(RING_CLEARANCE);
    let inner = Rect::new(snap_down(inner.x0), snap_down(inner.y0), snap_up(inner.x1), snap_up(inner.y1));
    Ok((ring(name, kind, inner, &[], oxide)?, inner))
}

/// An n-well moat around `contents`: a frame of n-well with a band of n+ ties along its middle, which
/// leaves the inside on the substrate. It keeps `space` between its tie Activ and `contents`. Returns the
/// moat and its outer edge.
pub fn moat(name: &str, contents: Rect, space: Nm) -> Result<(Rc<Cell>, Rect), String> {
    if space < NWELL_OVER_HV_TIE + 1000 || !on_grid(space) || !contents.on_grid() {
        return Err(format!("{name}: a moat {space} nm from its contents leaves the well too close to them"));
    }
    let inner = contents.grow(space);
    let outer = inner.grow(BAND);
    let mut cell = Cell::new(name);
    cell.port("tie", Direction::Supply);
    let bands = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for (k, band) in bands.iter().enumerate() {
        cell.add(ACTIV, *band);
        cell.add(METAL1, *band);
        contacts_along(&mut cell, if k < 2 { *band } else { band.grow_xy(0, -CONT_SPACE) });
        cell.terminal("tie", METAL1, *band);
    }
    let well = outer.grow(NWELL_OVER_HV_TIE);
    let hole = inner.grow(-NWELL_OVER_HV_TIE);
    for piece in [
        Rect::new(well.x0, well.y0, well.x1, hole.y0),
        Rect::new(well.x0, hole.y1, well.x1, well.y1),
        Rect::new(well.x0, hole.y0, hole.x0, hole.y1),
        Rect::new(hole.x1, hole.y0, well.x1, hole.y1),
    ] {
        cell.add(NWELL, piece);
    }
    Ok((Rc::new(cell), outer))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_moat_frames_its_contents_and_leaves_them_on_the_substrate() {
        let contents = Rect::new(0, 0, 20_000, 10_000);
        let (cell, outer) = moat("m", contents, 2000).unwrap();
        assert_eq!(outer, contents.grow(2000 + BAND));
        let wells = cell.flat_layer(NWELL);
        assert_eq!(wells.len(), 4);
        assert!(wells.iter().all(|w| !w.overlaps(&contents.grow(2000 - NWELL_OVER_HV_TIE))));
        assert!(cell.flat_layer(PSD).is_empty());
        assert!(!cell.flat_layer(CONT).is_empty());
    }

    #[test]
    fn a_moat_too_close_to_its_contents_fails() {
        let error = moat("m", Rect::new(0, 0, 20_000, 10_000), 1500).err().unwrap();
        assert_eq!(error, "m: a moat 1500 nm from its contents leaves the well too close to them");
    }
}
