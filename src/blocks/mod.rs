//! Blocks and the primitive test cells, built from the primitives.

pub mod amp_detect;
pub mod bias;
pub mod cl_bank;
pub mod sequencer;
pub mod testcells;
pub mod trim_rom;
pub mod xo_amp;
pub mod xo_core;
pub mod xo_top;

use std::collections::BTreeSet;
use std::rc::Rc;

use crate::cell::{Cell, Direction, Guarded, Model, Terminal};
use crate::geometry::{on_grid, snap_up, Nm, Place, Rect};
use crate::primitives::guard::{ring, Ring, BAND};
pub use crate::primitives::guard::RING_CLEARANCE;
use crate::primitives::wiring::Channel;
use crate::tech::*;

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

/// A pin of a placed block, in the parent's coordinates, with the parent net it is joined to.
pub struct Placed {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// Every pin of a placed instance, in the parent's coordinates.
pub fn pins(cell: &Cell, instance: usize) -> Vec<Placed> {
    let inst = &cell.instances[instance];
    inst.cell
        .pins
        .iter()
        .map(|pin| {
            let index = inst.cell.ports.iter().position(|p| p.name == pin.port).expect("every pin has a port");
            Placed { net: inst.nets[index].clone(), layer: pin.metal, rect: inst.place.rect(&pin.rect) }
        })
        .collect()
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
    join_groups(cell, &mut channel, groups)?;
    channel.finish(cell)
}

/// Joins every terminal of the rows of `groups`, and each ring's tie to the net given with it, to the
/// trunk of its net in `channel`.
pub fn join_groups(cell: &mut Cell, channel: &mut Channel, groups: &[(&Group, &str)]) -> Result<(), String> {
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
    Ok(())
}

// rows of gates routed through bands to a channel
pub const TRUNK: Nm = 300;
pub const SUPPLY_TRUNK: Nm = 1000;
const TRACK: Nm = 300;
const TRACK_PITCH: Nm = TRACK + MN_WIDE_SPACE;
const LEAST_TRACK: Nm = 480; // Mn.d on a track 0.3 um wide
pub const LINE: Nm = 200; // Metal2 from a tap to its track, as in the latch
/// Between a band and the Metal3 stub of a rail or ring tie above or below it.
pub const BAND_MARGIN: Nm = 300;
/// Metal1 of each rail beyond the row's left end, where the rail's vias stay clear of the taps.
pub const LEAD: Nm = 1500;
/// The least space between two rows of gates: NW.f1 from the upper row's substrate tie to the lower
/// row's n-well, and TGO.e between their oxides.
pub const ROW_SPACE: Nm = 1500;
pub const JOIN: Nm = 100;

/// A gate placed in a row: its instance name, its cell and the net of each of its ports.
pub struct Part {
    pub name: String,
    pub cell: Rc<Cell>,
    pub nets: Vec<(String, String)>,
}

/// A gate on the given nets and on the rails vdd and vss.
pub fn part(name: String, cell: &Rc<Cell>, nets: &[(&str, &str)]) -> Part {
    let mut nets: Vec<(String, String)> = nets.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect();
    nets.extend([("vdd".to_string(), "vdd".to_string()), ("vss".to_string(), "vss".to_string())]);
    Part { name, cell: Rc::clone(cell), nets }
}

/// Abuts the gates of a row from `x` on, their lower edges at `y`, and runs both rails left to `left`,
/// where they join their trunks. Returns the placed instances.
pub fn place_row(cell: &mut Cell, channel: &mut Channel, row: &[Part], x: Nm, y: Nm, left: Nm) -> Result<Vec<usize>, String> {
    let mut x = x;
    let mut placed = Vec::new();
    for gate in row {
        let outline = gate.cell.outline.ok_or_else(|| format!("{}: {} has no outline", cell.name, gate.cell.name))?;
        let map: Vec<(&str, &str)> = gate.nets.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
        placed.push(cell.place_named(&gate.name, &gate.cell, Place::at(x - outline.x0, y - outline.y0), &map));
        x += outline.width();
    }
    let first = *placed.first().ok_or_else(|| format!("{}: a row holds no gate", cell.name))?;
    for rail in ["vss", "vdd"] {
        let r = cell.terminal_of(first, rail).rect;
        cell.add(METAL1, Rect::new(left, r.y0, r.x0 + JOIN, r.y1));
        channel.connect(cell, rail, &Terminal { port: rail.into(), layer: METAL1, rect: Rect::new(left, r.y0, r.x0, r.y1) })?;
    }
    Ok(placed)
}

/// The trunks of the channel from right to left: vss and vdd, each other net that `places` finds in
/// more than one row or block, and last the `ports`, so that their pins lie leftmost.
pub fn trunks(places: &[(String, usize)], ports: &[&str]) -> Vec<(String, Nm)> {
    let mut found: Vec<(String, Nm)> = vec![("vss".into(), SUPPLY_TRUNK), ("vdd".into(), SUPPLY_TRUNK)];
    let ports: Vec<&str> = ports.iter().copied().filter(|p| !found.iter().any(|(n, _)| n == p)).collect();
    for (net, _) in places {
        let spread: BTreeSet<usize> = places.iter().filter(|(n, _)| n == net).map(|(_, k)| *k).collect();
        if spread.len() > 1 && !ports.contains(&net.as_str()) && !found.iter().any(|(n, _)| n == net) {
            found.push((net.clone(), TRUNK));
        }
    }
    found.extend(ports.iter().map(|p| (p.to_string(), TRUNK)));
    found
}

/// A place where a net leaves a row for the band below it: a Via1 onto Metal1, or else the end of a
/// line of Metal2 that the child already has. The Metal2 runs down from there to the net's track.
pub struct Tap {
    pub net: String,
    pub x: Nm,
    pub y: Nm,
    pub via: bool,
}

/// The taps of every port of a placed gate or latch but its rails.
pub fn taps_of(cell: &Cell, instance: usize) -> Result<Vec<Tap>, String> {
    let inst = &cell.instances[instance];
    let mut found = Vec::new();
    for (port, net) in inst.cell.ports.iter().zip(&inst.nets) {
        if port.direction == Direction::Supply {
            continue;
        }
        let terminals = cell.terminals_of(instance, &port.name);
        let first = terminals.first().ok_or_else(|| format!("{}: {} has no terminal {}", cell.name, inst.name, port.name))?.rect;
        let tap = |x: Nm, y: Nm, via: bool| Tap { net: net.clone(), x, y, via };
        found.push(match (terminals[0].layer, port.direction) {
            // the leftmost point of a latch's track, where its own Metal2 already meets it
            (METAL3, _) => tap(first.x0 + VIA_SIZE / 2 + VIA_ENDCAP, first.centre().y, false),
            // the output's NMOS strip below its bar
            (METAL1, Direction::Output) => {
                let strip = terminals.get(1).ok_or_else(|| format!("{}: {} has no output strip", cell.name, inst.name))?.rect;
                tap(strip.centre().x, strip.y1 - VIA_ENDCAP - VIA_SIZE / 2, true)
            }
            (METAL1, _) => tap(first.centre().x, first.centre().y, true),
            (layer, _) => return Err(format!("{}: terminal {} of {} lies on {layer:?}", cell.name, port.name, inst.name)),
        });
    }
    Ok(found)
}

/// Draws the tracks of a band whose upper edge is `top`, one track for each net unless two nets' spans
/// keep apart, and joins every tap to its track. A net with a trunk runs to it. Returns the lower edge.
pub fn band(cell: &mut Cell, channel: &mut Channel, taps: &[Tap], top: Nm) -> Result<Nm, String> {
    let end = VIA_SIZE / 2 + VIA_ENDCAP;
    let mut nets: Vec<&str> = Vec::new();
    for tap in taps {
        if !nets.contains(&tap.net.as_str()) {
            nets.push(&tap.net);
        }
    }
    let mut tracks: Vec<Vec<(Nm, Nm)>> = Vec::new();
    for net in nets {
        let mine: Vec<&Tap> = taps.iter().filter(|t| t.net == net).collect();
        let x1 = mine.iter().map(|t| t.x).max().unwrap_or(0) + end;
        let trunk = channel.trunk_edges(net).ok();
        let x0 = trunk.map_or(mine.iter().map(|t| t.x).min().unwrap_or(0) - end, |(left, _)| left);
        let x1 = x1.max(x0 + LEAST_TRACK);
        let k = tracks
            .iter()
            .position(|spans| spans.iter().all(|(a, b)| x1 + MN_WIDE_SPACE <= *a || *b + MN_WIDE_SPACE <= x0))
            .unwrap_or_else(|| {
                tracks.push(Vec::new());
                tracks.len() - 1
            });
        tracks[k].push((x0, x1));
        let centre = top - TRACK / 2 - k as Nm * TRACK_PITCH;
        let track = Rect::new(x0, centre - TRACK / 2, x1, centre + TRACK / 2);
        if trunk.is_some() {
            channel.connect_bar(cell, net, track).map_err(|e| format!("{}: {e}", cell.name))?;
        } else {
            cell.add(METAL3, track);
        }
        for tap in mine {
            let half = VIA_SIZE / 2;
            if tap.via {
                cell.add(VIA1, Rect::new(tap.x - half, tap.y - half, tap.x + half, tap.y + half));
            }
            let upper = if tap.via { tap.y + end } else { tap.y };
            cell.add(METAL2, Rect::new(tap.x - LINE / 2, centre - end, tap.x + LINE / 2, upper));
            cell.add(VIA2, Rect::new(tap.x - half, centre - half, tap.x + half, centre + half));
        }
    }
    Ok(top - tracks.len() as Nm * TRACK_PITCH + MN_WIDE_SPACE)
}

/// Views of a built block that the unit tests of several blocks share.
#[cfg(test)]
pub(crate) mod probe {
    use crate::cell::{Cell, Guarded, Model};

    /// The net on each named port of an instance.
    pub fn nets_of(cell: &Cell, instance: &str, ports: &[&str]) -> Vec<String> {
        let inst = cell.instances.iter().find(|i| i.name == instance).unwrap_or_else(|| panic!("no instance {instance}"));
        ports
            .iter()
            .map(|port| {
                let k = inst.cell.ports.iter().position(|p| p.name == *port).unwrap_or_else(|| panic!("{instance} has no port {port}"));
                inst.nets[k].clone()
            })
            .collect()
    }

    /// Each guarded group of the flattened cell as its name, model and count of members; a cap group
    /// fails the test.
    pub fn mos_groups(cell: &Cell) -> Vec<(String, Model, usize)> {
        cell.flat_guarded()
            .into_iter()
            .map(|g| match g {
                Guarded::Mos { group, model, members } => (group, model, members.len()),
                Guarded::Caps { group, .. } => panic!("{group} is no MOS group"),
            })
            .collect()
    }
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
    fn trunks_run_from_the_supplies_over_the_shared_nets_to_the_ports() {
        let places: Vec<(String, usize)> = [("a", 0), ("x", 0), ("x", 1), ("y", 1), ("vdd", 2), ("a", 2), ("z", 2), ("z", 1)].iter().map(|(n, k)| (n.to_string(), *k)).collect();
        let found = trunks(&places, &["vdd", "vss", "a", "q"]);
        let names: Vec<_> = found.iter().map(|(n, w)| format!("{n} {w}")).collect();
        assert_eq!(names, ["vss 1000", "vdd 1000", "x 300", "z 300", "a 300", "q 300"]);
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
