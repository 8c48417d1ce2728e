//! Small cells that hold one primitive each, so that drc, lvs and pex judge it alone.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{Nm, Place, Rect};
use crate::primitives::guard::{ring, Ring, BAND};
use crate::primitives::mos::{Gate, Polarity, Row};
use crate::primitives::serpentine::{Kind, Serpentine};
use crate::primitives::wiring::{Channel, METAL4};

use super::{stack, RING_CLEARANCE};

const PIN: Nm = 1000;

/// Labels each trunk at its upper end.
fn pins(cell: &mut Cell, trunks: &std::collections::BTreeMap<String, Rect>) {
    for (net, rect) in trunks {
        if cell.has_port(net) {
            cell.pin(net, METAL4, Rect::new(rect.x0, rect.y1 - PIN, rect.x1, rect.y1));
        }
    }
}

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
    let trunks = channel.finish(&mut cell)?;
    pins(&mut cell, &trunks);
    Ok(Rc::new(cell))
}

/// A row of paired fingers: `pairs` gives each pair's device and drain, with a dummy at each end.
pub fn paired_row(name: &str, polarity: Polarity, finger_w: Nm, l: Nm, pairs: &[(&str, &str)], gate: &str, source: &str, body: &str) -> Row {
    let mut gates = vec![Gate::Dummy];
    let mut columns = vec![source.to_string(), source.to_string()];
    for (device, drain) in pairs {
        gates.extend([Gate::Finger(device.to_string()), Gate::Finger(device.to_string())]);
        columns.extend([drain.to_string(), source.to_string()]);
    }
    gates.push(Gate::Dummy);
    columns.push(source.to_string());
    Row { name: name.into(), polarity, finger_w, l, gates, columns, strap: source.into(), gate: gate.into(), body: body.into() }
}

/// A current mirror of `ratio` output pairs to one input pair, the input in the middle and dummies
/// at both ends. Ports: d1 (input drain and gate), d2 (output), s, b.
pub fn mirror_row(name: &str, polarity: Polarity, finger_w: Nm, l: Nm, ratio: usize) -> Row {
    let mut pairs = vec![("M2", "d2"); ratio / 2];
    pairs.push(("M1", "d1"));
    pairs.extend(vec![("M2", "d2"); ratio - ratio / 2]);
    paired_row(name, polarity, finger_w, l, &pairs, "g", "s", "b")
}

/// A 1 : 4 PMOS mirror in its n-well ring, its input diode-connected.
pub fn mirror() -> Result<Rc<Cell>, String> {
    let name = "tc_mirror";
    let row = mirror_row(&format!("{name}_row"), Polarity::P, 1000, 1000, 4).build()?;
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
    let trunks = channel.finish(&mut cell)?;
    pins(&mut cell, &trunks);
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
    let trunks = channel.finish(&mut cell)?;
    pins(&mut cell, &trunks);
    Ok(Rc::new(cell))
}

pub fn all() -> Result<Vec<Rc<Cell>>, String> {
    Ok(vec![device(Polarity::N)?, device(Polarity::P)?, mirror()?, serpentine(Kind::Rhigh)?, serpentine(Kind::Rppd)?])
}
