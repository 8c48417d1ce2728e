//! Small cells that hold one primitive each, so that drc, lvs and pex judge it alone.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{Place, Rect};
use crate::primitives::guard::{ring, Ring, BAND};
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::serpentine::{Kind, Serpentine};
use crate::primitives::wiring::Channel;

use super::{stack, RING_CLEARANCE};

/// One hv device in its guard ring, with its source, drain and gate on separate ports.
pub fn device(polarity: Polarity) -> Result<Rc<Cell>, String> {
    let (name, kind, body) = match polarity {
        Polarity::N => ("tc_hvnmos", Ring::Substrate, "vss"),
        Polarity::P => ("tc_hvpmos", Ring::NWell, "vdd"),
    };
    let row = Row::single(&format!("{name}_row"), polarity, 2000, polarity.lmin(), 2, "M1").build()?;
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

/// A 1 : 4 PMOS mirror in its n-well ring, its input diode-connected.
pub fn mirror() -> Result<Rc<Cell>, String> {
    let name = "tc_mirror";
    let row = Row::mirror(&format!("{name}_row"), Polarity::P, 1000, 1000, 4, "M1", "M2").build()?;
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

/// A serpentine of five bars in a substrate ring.
pub fn serpentine(kind: Kind) -> Result<Rc<Cell>, String> {
    let name = format!("tc_serp_{}", kind.name());
    let serp = Serpentine { kind, w: 500, l: 5000, bars: 5 }.build()?;
    let mut cell = Cell::new(name.clone());
    cell.port("a", Direction::InOut);
    cell.port("b", Direction::InOut);
    cell.port("vss", Direction::Supply);
    let bbox = serp.bbox();
    let inner = bbox.grow(RING_CLEARANCE);
    let inner = Rect::new(inner.x0 / 5 * 5 - 5, inner.y0 / 5 * 5 - 5, inner.x1 / 5 * 5 + 5, inner.y1 / 5 * 5 + 5);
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

pub fn all() -> Result<Vec<Rc<Cell>>, String> {
    Ok(vec![device(Polarity::N)?, device(Polarity::P)?, mirror()?, serpentine(Kind::Rhigh)?, serpentine(Kind::Rppd)?])
}
