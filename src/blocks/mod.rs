//! Blocks and the primitive test cells, built from the primitives.

pub mod amp_detect;
pub mod bias;
pub mod cl_bank;
pub mod testcells;
pub mod trim_rom;
pub mod xo_amp;
pub mod xo_core;

use std::rc::Rc;

use crate::cell::{Cell, Guarded, Model};
use crate::geometry::{on_grid, snap_up, Nm, Place, Rect};
use crate::primitives::guard::{ring, Ring, BAND};
pub use crate::primitives::guard::RING_CLEARANCE;
use crate::primitives::wiring::Channel;

/// Space between the bounding boxes of rows stacked in one ring.
pub const ROW_GAP: Nm = 600;
/// Space between the Activ of two neighbouring rings, enough for NW.d1 and NW.f1 across a well edge.
pub const GROUP_GAP: Nm = 2000;

/// Rows stacked in one guard ring, with the instance of each row, the ring's instance and the outer
/// edge of the ring's Activ.
pub struct Group {
    pub rows: Vec<usize>,
    pub ring: usize,
    pub outer: Rect,
}

/// A row to stack: its instance name, its cell and the nets of its ports.
pub type Stacked<'a> = (&'a str, Rc<Cell>, Vec<(&'a str, &'a str)>);

/// Stacks cells upwards from `bottom` (the lower edge of the ring's Activ), left-aligned at x = 0,
/// inside one guard ring tied to `tie`. With `bars` a tie bar runs between each pair of neighbours, so
/// that wide rows stay within reach of a tie (LU.a, LU.b). Without `oxide` the ring is thin-oxide, as
/// poly resistors need. Rows that hold MOS devices are recorded as a group for the layout check.
pub fn stack(cell: &mut Cell, name: &str, kind: Ring, bottom: Nm, rows: &[Stacked], tie: &str, oxide: bool, bars: bool) -> Result<Group, String> {
    let gap = if bars { 2 * RING_CLEARANCE + BAND } else { ROW_GAP };
    let mut y = bottom + BAND + RING_CLEARANCE;
    let mut placed = Vec::new();
    let mut between = Vec::new();
    let mut right: Nm = 0;
    for (k, (instance, row, map)) in rows.iter().enumerate() {
        if k > 0 && bars {
            between.push(y - gap + RING_CLEARANCE);
        }
        let bbox = row.bbox();
        placed.push(cell.place_named(instance, row, Place::at(-bbox.x0, y - bbox.y0), map));
        y += snap_up(bbox.height()) + gap;
        right = right.max(snap_up(bbox.width()));
    }
    record_mos(cell, name, &placed)?;
    let inner = Rect::new(-RING_CLEARANCE, bottom + BAND, right + RING_CLEARANCE, y - gap + RING_CLEARANCE);
    let guard = ring(&format!("{name}_ring"), kind, inner, &between, oxide)?;
    let ring_index = cell.place_named(&format!("{name}_ring"), &guard, Place::at(0, 0), &[("tie", tie)]);
    Ok(Group { rows: placed, ring: ring_index, outer: inner.grow(BAND) })
}

/// Places cells left to right from x = 0 inside one guard ring tied to `tie`, whose Activ starts at
/// `bottom`, each `rise` higher than its left neighbour. The channel's stubs run left over the cells,
/// so terminals at the same height in two cells would meet unless the rise is at least a stub and its
/// space. Without `oxide` the ring is thin-oxide, as poly resistors need.
pub fn side_by_side(cell: &mut Cell, name: &str, kind: Ring, bottom: Nm, cells: &[Stacked], tie: &str, oxide: bool, rise: Nm) -> Result<Group, String> {
    if rise < 0 || !on_grid(rise) {
        return Err(format!("{name}: a rise of {rise} nm must be on the grid and not negative"));
    }
    let floor = bottom + BAND + RING_CLEARANCE;
    let (mut x, mut top) = (0, floor);
    let mut placed = Vec::new();
    for (k, (instance, part, map)) in cells.iter().enumerate() {
        let bbox = part.bbox();
        let y = floor + k as Nm * rise;
        placed.push(cell.place_named(instance, part, Place::at(x - bbox.x0, y - bbox.y0), map));
        x += snap_up(bbox.width()) + ROW_GAP;
        top = top.max(y + snap_up(bbox.height()));
    }
    record_mos(cell, name, &placed)?;
    let inner = Rect::new(-RING_CLEARANCE, bottom + BAND, x - ROW_GAP + RING_CLEARANCE, top + RING_CLEARANCE);
    let guard = ring(&format!("{name}_ring"), kind, inner, &[], oxide)?;
    let ring_index = cell.place_named(&format!("{name}_ring"), &guard, Place::at(0, 0), &[("tie", tie)]);
    Ok(Group { rows: placed, ring: ring_index, outer: inner.grow(BAND) })
}

/// Records the placed instances that hold MOS devices as one group for the layout check.
fn record_mos(cell: &mut Cell, name: &str, placed: &[usize]) -> Result<(), String> {
    let mut members = Vec::new();
    let mut models: Vec<Model> = Vec::new();
    for &index in placed {
        let inst = &cell.instances[index];
        let mos: Vec<Model> = inst.cell.devices.iter().map(|d| d.model).filter(|m| matches!(m, Model::HvNmos | Model::HvPmos)).collect();
        if !mos.is_empty() {
            members.push(inst.place.rect(&inst.cell.bbox()));
        }
        for model in mos {
            if !models.contains(&model) {
                models.push(model);
            }
        }
    }
    match models.as_slice() {
        [] => Ok(()),
        [model] => {
            cell.guarded.push(Guarded::Mos { group: name.to_string(), model: *model, members });
            Ok(())
        }
        _ => Err(format!("{name}: NMOS and PMOS rows can't share one guard ring")),
    }
}

/// Joins every terminal of the rows of `groups`, and each ring's tie to the net given with it, to the
/// trunk of its net in one channel left of all the groups.
pub fn route_groups(cell: &mut Cell, groups: &[(&Group, &str)], trunks: &[(&str, Nm)]) -> Result<(), String> {
    let right = groups.iter().map(|(g, _)| g.outer.x0).min().unwrap_or(0);
    let mut channel = Channel::new(trunks, right);
    let mut joins: Vec<(usize, String, String)> = Vec::new();
    for (group, tie) in groups {
        joins.push((group.ring, "tie".into(), tie.to_string()));
        for &row in &group.rows {
            let inst = &cell.instances[row];
            for (port, net) in inst.cell.ports.iter().zip(&inst.nets) {
                if !cell.terminals_of(row, &port.name).is_empty() {
                    joins.push((row, port.name.clone(), net.clone()));
                }
            }
        }
    }
    for (instance, port, net) in joins {
        let terminal = cell.terminal_of(instance, &port);
        channel.connect(cell, &net, &terminal).map_err(|e| format!("{}: {e}", cell.name))?;
    }
    channel.finish(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::mos::{Polarity, Row};
    use crate::primitives::serpentine::{Kind, Serpentine};

    const ENDS: [(&str, &str); 3] = [("a", "a"), ("b", "b"), ("bn", "vss")];
    const MOS: [(&str, &str); 4] = [("d", "d"), ("g", "g"), ("s", "vss"), ("b", "vss")];

    fn bar(l: Nm) -> Rc<Cell> {
        Serpentine { kind: Kind::Rhigh, w: 500, l, bars: 3 }.build().unwrap()
    }

    /// The cells placed side by side, 600 nm apart in height, and the clear area inside their ring.
    fn line(parts: &[Rc<Cell>]) -> (Vec<Rect>, Rect, Cell) {
        let names = ["r0", "r1", "r2"];
        let cells: Vec<Stacked> = parts.iter().zip(names).map(|(part, name)| (name, Rc::clone(part), ENDS.to_vec())).collect();
        let mut cell = Cell::new("line");
        let group = side_by_side(&mut cell, "line", Ring::Substrate, 0, &cells, "vss", false, 600).unwrap();
        let boxes = group.rows.iter().map(|&k| cell.instances[k].place.rect(&cell.instances[k].cell.bbox())).collect();
        (boxes, group.outer.grow(-BAND - RING_CLEARANCE), cell)
    }

    #[test]
    fn cells_side_by_side_rise_to_the_right_inside_one_ring() {
        let (short, long) = (bar(2000), bar(6000));
        let (boxes, inside, cell) = line(&[Rc::clone(&short), Rc::clone(&long), short]);
        assert_eq!(boxes[0].x0, 0);
        assert_eq!(boxes[0].y0, BAND + RING_CLEARANCE);
        for (left, right) in boxes.iter().zip(&boxes[1..]) {
            assert_eq!(right.x0 - left.x1, ROW_GAP);
            assert_eq!(right.y0 - left.y0, 600);
        }
        assert!(boxes.iter().all(|b| inside.contains(b)), "{inside}");
        assert!(cell.guarded.is_empty());
    }

    #[test]
    fn the_highest_top_sets_the_ring_in_either_order() {
        let (short, long) = (bar(2000), bar(6000));
        let (boxes, inside, _) = line(&[Rc::clone(&long), Rc::clone(&short)]);
        assert!(boxes[0].y1 > boxes[1].y1);
        assert_eq!(inside.y1, boxes[0].y1);
        let (boxes, inside, _) = line(&[short, long]);
        assert_eq!(inside.y1, boxes[1].y1);
    }

    #[test]
    fn a_rise_that_is_negative_or_off_the_grid_fails() {
        let cells: Vec<Stacked> = vec![("r0", bar(2000), ENDS.to_vec())];
        for rise in [-5, 602] {
            let error = side_by_side(&mut Cell::new("line"), "line", Ring::Substrate, 0, &cells, "vss", false, rise).err().unwrap();
            assert_eq!(error, format!("line: a rise of {rise} nm must be on the grid and not negative"));
        }
    }

    #[test]
    fn mos_cells_side_by_side_form_one_group_of_one_polarity() {
        let n = Row::single(Polarity::N, 1000, Polarity::N.lmin(), 2).build().unwrap();
        let p = Row::single(Polarity::P, 1000, Polarity::P.lmin(), 2).build().unwrap();
        let mut cell = Cell::new("pair");
        let cells: Vec<Stacked> = vec![("m0", Rc::clone(&n), MOS.to_vec()), ("m1", Rc::clone(&n), MOS.to_vec())];
        side_by_side(&mut cell, "pair", Ring::Substrate, 0, &cells, "vss", true, 0).unwrap();
        assert!(matches!(&cell.guarded[..], [Guarded::Mos { model: Model::HvNmos, members, .. }] if members.len() == 2));
        let mixed: Vec<Stacked> = vec![("m0", n, MOS.to_vec()), ("m1", p, MOS.to_vec())];
        let error = side_by_side(&mut Cell::new("mixed"), "mixed", Ring::Substrate, 0, &mixed, "vss", true, 0).err().unwrap();
        assert_eq!(error, "mixed: NMOS and PMOS rows can't share one guard ring");
    }
}
