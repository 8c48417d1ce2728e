//! Small cells that hold one primitive each, so that drc, lvs and pex judge it alone.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Guarded, Model, Terminal};
use crate::geometry::{snap_down, snap_up, Nm, Place, Rect};
use crate::primitives::guard::{ring, Ring, BAND};
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::rom::Tile;
use crate::primitives::serpentine::{Kind, Serpentine};
use crate::primitives::wiring::Channel;
use crate::tech::{HV_NMOS_LMIN, METAL1, METAL2};
use crate::tiler::{self, Pattern};

use super::{stack, RING_CLEARANCE};

/// One hv device in its guard ring, with its source, drain and gate on separate ports.
pub fn device(name: &str, polarity: Polarity, fingers: usize) -> Result<Rc<Cell>, String> {
    let (kind, body) = match polarity {
        Polarity::N => (Ring::Substrate, "vss"),
        Polarity::P => (Ring::NWell, "vdd"),
    };
    let row = Row::single(polarity, 2000, polarity.lmin(), fingers).build()?;
    let mut cell = Cell::new(name);
    for port in ["d", "g", "s"] {
        cell.port(port, Direction::InOut);
    }
    cell.port(body, Direction::Supply);
    let group = stack(&mut cell, name, kind, 0, &[("m1", row, vec![("d", "d"), ("g", "g"), ("s", "s"), ("b", body)])], body, true, false)?;
    let mut channel = Channel::new(&[("d", 400), ("g", 400), ("s", 400), (body, 1000)], group.outer.x0);
    for port in ["d", "g", "s"] {
        let t = cell.terminal_of(group.rows[0], port);
        channel.connect(&mut cell, port, &t)?;
    }
    let t = cell.terminal_of(group.ring, "tie");
    channel.connect(&mut cell, body, &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// A PMOS mirror of 1 to `ratio` in its n-well ring, its input diode-connected.
pub fn mirror(name: &str, ratio: usize) -> Result<Rc<Cell>, String> {
    let row = Row::mirror(Polarity::P, 1000, 1000, ratio).build()?;
    let mut cell = Cell::new(name);
    cell.port("in", Direction::InOut);
    cell.port("out", Direction::InOut);
    cell.port("vdd", Direction::Supply);
    let map = vec![("d1", "in"), ("d2", "out"), ("g", "in"), ("s", "vdd"), ("b", "vdd")];
    let group = stack(&mut cell, name, Ring::NWell, 0, &[("mirror", row, map)], "vdd", true, false)?;
    let mut channel = Channel::new(&[("in", 400), ("out", 400), ("vdd", 1000)], group.outer.x0);
    for (port, net) in [("d1", "in"), ("g", "in"), ("d2", "out"), ("s", "vdd")] {
        let t = cell.terminal_of(group.rows[0], port);
        channel.connect(&mut cell, net, &t)?;
    }
    let t = cell.terminal_of(group.ring, "tie");
    channel.connect(&mut cell, "vdd", &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// The bias's NMOS pair of 1 to 4 in common-centroid order, in its substrate ring, every terminal on a
/// port of its own.
pub fn common_centroid() -> Result<Rc<Cell>, String> {
    let name = "tc_ccpair";
    let row = Row::common_centroid(Polarity::N, 2000, 1000, 4).build()?;
    let mut cell = Cell::new(name);
    let nets = ["da", "db", "g", "sa", "sb"];
    for port in nets {
        cell.port(port, Direction::InOut);
    }
    cell.port("vss", Direction::Supply);
    let mut map: Vec<(&str, &str)> = nets.iter().map(|n| (*n, *n)).collect();
    map.push(("b", "vss"));
    let group = stack(&mut cell, name, Ring::Substrate, 0, &[("pair", row, map)], "vss", true, false)?;
    let mut channel = Channel::new(&[("da", 400), ("db", 400), ("g", 400), ("sa", 400), ("sb", 400), ("vss", 1000)], group.outer.x0);
    for port in nets {
        let t = cell.terminal_of(group.rows[0], port);
        channel.connect(&mut cell, port, &t)?;
    }
    let t = cell.terminal_of(group.ring, "tie");
    channel.connect(&mut cell, "vss", &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// A serpentine of 0.5 um bars 5 um long in a substrate ring.
pub fn serpentine(name: &str, kind: Kind, bars: usize) -> Result<Rc<Cell>, String> {
    let serp = Serpentine { kind, w: 500, l: 5000, bars }.build()?;
    let mut cell = Cell::new(name);
    cell.port("a", Direction::InOut);
    cell.port("b", Direction::InOut);
    cell.port("vss", Direction::Supply);
    let bbox = serp.bbox().grow(RING_CLEARANCE);
    let inner = Rect::new(snap_down(bbox.x0), snap_down(bbox.y0), snap_up(bbox.x1), snap_up(bbox.y1));
    let guard = ring(&format!("{name}_ring"), Ring::Substrate, inner, &[], false)?;
    let body = cell.place_named("r", &serp, Place::at(0, 0), &[("a", "a"), ("b", "b"), ("bn", "vss")]);
    let tie = cell.place_named("ring", &guard, Place::at(0, 0), &[("tie", "vss")]);
    let mut channel = Channel::new(&[("a", 400), ("b", 400), ("vss", 1000)], inner.x0 - BAND);
    for port in ["a", "b"] {
        let t = cell.terminal_of(body, port);
        channel.connect(&mut cell, port, &t)?;
    }
    let t = cell.terminal_of(tie, "tie");
    channel.connect(&mut cell, "vss", &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

/// The 4 x 4 ROM pattern of the test cell, in which every row and every column holds both values.
pub const ROM_PATTERN_4X4: &str = include_str!("../../tests/cases/rom_pattern_4x4.txt");
pub const ROM_PATTERN_3X2: &str = include_str!("../../tests/cases/rom_pattern_3x2.txt");

/// A ROM array of 1 um bit cells in a substrate ring. Each vss strap runs on Metal1 into the ring's
/// right side, and each bit line runs up on Metal2 past the ring to a stub of its own height.
pub fn rom(name: &str, pattern: &str, bit_w: Nm) -> Result<Rc<Cell>, String> {
    let pattern = Pattern::parse(name, pattern)?;
    let array = tiler::rom(&Tile::new(bit_w, HV_NMOS_LMIN)?, &pattern)?;
    let mut cell = Cell::new(name);
    let words: Vec<String> = (0..pattern.rows()).map(|r| format!("wl{r}")).collect();
    let bits: Vec<String> = (0..pattern.columns()).map(|c| format!("bl{c}")).collect();
    for port in &words {
        cell.port(port, Direction::Input);
    }
    for port in &bits {
        cell.port(port, Direction::InOut);
    }
    cell.port("vss", Direction::Supply);
    let nets: Vec<&str> = array.cell.ports.iter().map(|p| p.name.as_str()).collect();
    let body = cell.place("array", &array.cell, Place::at(0, 0), &nets);
    cell.guarded.push(Guarded::Mos { group: name.to_string(), model: Model::HvNmos, members: array.rows.clone() });

    let bbox = array.cell.bbox().grow(RING_CLEARANCE);
    let inner = Rect::new(snap_down(bbox.x0), snap_down(bbox.y0), snap_up(bbox.x1), snap_up(bbox.y1));
    let guard = ring(&format!("{name}_ring"), Ring::Substrate, inner, &[], true)?;
    let tie = cell.place_named("ring", &guard, Place::at(0, 0), &[("tie", "vss")]);
    for strap in cell.terminals_of(body, "vss") {
        cell.add(METAL1, Rect::new(strap.rect.x0, strap.rect.y0, inner.x1 + BAND, strap.rect.y1));
    }

    let mut trunks: Vec<(&str, Nm)> = words.iter().chain(&bits).map(|n| (n.as_str(), 400)).collect();
    trunks.push(("vss", 1000));
    let mut channel = Channel::new(&trunks, inner.x0 - BAND);
    for net in &words {
        let t = cell.terminal_of(body, net);
        channel.connect(&mut cell, net, &t)?;
    }
    // a stub 300 wide, at the wide space from the next
    let step: Nm = 600;
    for (c, net) in bits.iter().enumerate() {
        let line = cell.terminal_of(body, net).rect;
        let y = inner.y1 + BAND + RING_CLEARANCE + c as Nm * step;
        let end = Rect::new(line.x0, y - step / 4, line.x1, y + step / 4);
        cell.add(METAL2, Rect::new(line.x0, line.y1, line.x1, end.y1));
        let x = line.centre().x;
        channel.connect_at(&mut cell, net, &Terminal { port: net.clone(), layer: METAL2, rect: end }, x)?;
    }
    let t = cell.terminal_of(tie, "tie");
    channel.connect(&mut cell, "vss", &t)?;
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}

pub fn all() -> Result<Vec<Rc<Cell>>, String> {
    Ok(vec![
        device("tc_hvnmos", Polarity::N, 2)?,
        device("tc_hvpmos", Polarity::P, 2)?,
        device("tc_hvnmos_f3", Polarity::N, 3)?,
        mirror("tc_mirror", 4)?,
        mirror("tc_mirror3", 3)?,
        common_centroid()?,
        serpentine("tc_serp_rhigh", Kind::Rhigh, 5)?,
        serpentine("tc_serp_rppd", Kind::Rppd, 5)?,
        serpentine("tc_serp_rppd_n1", Kind::Rppd, 1)?,
        rom("tc_rom4x4", ROM_PATTERN_4X4, 1000)?,
        rom("tc_rom3x2_w500", ROM_PATTERN_3X2, 500)?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_rom_patterns_hold_both_values_in_every_row_and_column() {
        for (text, rows, columns) in [(ROM_PATTERN_4X4, 4, 4), (ROM_PATTERN_3X2, 3, 2)] {
            let pattern = Pattern::parse("tc_rom", text).unwrap();
            assert_eq!((pattern.rows(), pattern.columns()), (rows, columns));
            for r in 0..rows {
                let ones = (0..columns).filter(|&c| pattern.bit(r, c)).count();
                assert!(ones > 0 && ones < columns, "row {r} of {text:?}");
            }
            for c in 0..columns {
                let ones = (0..rows).filter(|&r| pattern.bit(r, c)).count();
                assert!(ones > 0 && ones < rows, "column {c} of {text:?}");
            }
        }
    }

    #[test]
    fn the_rom_cell_guards_every_row_inside_its_ring() {
        let cell = rom("tc_rom4x4", ROM_PATTERN_4X4, 1000).unwrap();
        let guard = &cell.instances.iter().find(|i| i.name == "ring").unwrap().cell;
        let hole = crate::geometry::bounds(&guard.flat_layer(crate::tech::ACTIV)).unwrap().grow(-BAND);
        let Guarded::Mos { members, model, .. } = &cell.flat_guarded()[0] else { panic!("no MOS group") };
        assert_eq!(*model, Model::HvNmos);
        assert_eq!(members.len(), 4);
        assert!(members.iter().all(|m| hole.contains(m)), "{members:?} against {hole}");
        assert_eq!(cell.pins.len(), 9);
    }

    #[test]
    fn a_bad_rom_pattern_names_the_cell() {
        assert_eq!(rom("tc_rom", "10\n101", 1000).unwrap_err(), "tc_rom: row 1 of the pattern has 3 bits where row 0 has 2");
    }
}
