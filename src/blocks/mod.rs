//! Blocks and the primitive test cells, built from the primitives.

pub mod bias;
pub mod cl_bank;
pub mod testcells;
pub mod xo_amp;
pub mod xo_core;

use std::rc::Rc;

use crate::cell::{Cell, Guarded, Model};
use crate::geometry::{snap_up, Nm, Place, Rect};
use crate::primitives::guard::{ring, Ring, BAND};
use crate::primitives::wiring::Channel;

/// Clear space between a guard ring and the devices inside it.
pub const RING_CLEARANCE: Nm = 1000;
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
    let mut members = Vec::new();
    let mut models: Vec<Model> = Vec::new();
    let mut right: Nm = 0;
    for (k, (instance, row, map)) in rows.iter().enumerate() {
        if k > 0 && bars {
            between.push(y - gap + RING_CLEARANCE);
        }
        let bbox = row.bbox();
        let at = Place::at(-bbox.x0, y - bbox.y0);
        placed.push(cell.place_named(instance, row, at, map));
        let mos: Vec<Model> = row.devices.iter().map(|d| d.model).filter(|m| matches!(m, Model::HvNmos | Model::HvPmos)).collect();
        if !mos.is_empty() {
            members.push(at.rect(&bbox));
        }
        for model in mos {
            if !models.contains(&model) {
                models.push(model);
            }
        }
        y += snap_up(bbox.height()) + gap;
        right = right.max(snap_up(bbox.width()));
    }
    match models.as_slice() {
        [] => {}
        [model] => cell.guarded.push(Guarded::Mos { group: name.to_string(), model: *model, members }),
        _ => return Err(format!("{name}: NMOS and PMOS rows can't share one guard ring")),
    }
    let inner = Rect::new(-RING_CLEARANCE, bottom + BAND, right + RING_CLEARANCE, y - gap + RING_CLEARANCE);
    let guard = ring(&format!("{name}_ring"), kind, inner, &between, oxide)?;
    let ring_index = cell.place_named(&format!("{name}_ring"), &guard, Place::at(0, 0), &[("tie", tie)]);
    Ok(Group { rows: placed, ring: ring_index, outer: inner.grow(BAND) })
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
