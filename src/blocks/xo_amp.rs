//! xo_amp: the complementary current-reuse inverter of the Pierce core, its PMOS header mirrored from
//! ibias, the header's MOS decoupling capacitor, the rhigh feedback resistor and the power-down switches.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::Nm;
use crate::primitives::guard::Ring;
use crate::primitives::mos::{Gate, Polarity, Row};
use crate::primitives::serpentine::{Kind, Serpentine};
use crate::primitives::wiring::Channel;
use crate::spec::Spec;

use super::{stack, GROUP_GAP};

/// The sizes of the amplifier, in nm. doc/amplifier.rst gives the hand calculation behind them.
#[derive(Clone, Debug)]
pub struct Sizes {
    pub mn1: (Nm, Nm, usize),
    pub mp1: (Nm, Nm, usize),
    /// Mirror finger width and length; MPR is one pair of fingers, MP2 `header_ratio` pairs.
    pub mirror: (Nm, Nm),
    pub header_ratio: usize,
    /// Decoupling capacitor: finger width, length, fingers a row, rows.
    pub decap: (Nm, Nm, usize, usize),
    pub feedback: Serpentine,
    pub switch: (Nm, usize),
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes {
            mn1: (10_000, 450, 24),
            mp1: (10_000, 400, 2),
            mirror: (5_000, 2_000),
            header_ratio: 12,
            decap: (20_000, 10_000, 6, 7),
            feedback: Serpentine::for_resistance(Kind::Rhigh, 500, 18_000, 1.0e6),
            switch: (500, 2),
        }
    }
}

pub const PORTS: [(&str, Direction); 6] = [
    ("vdd", Direction::Supply),
    ("vss", Direction::Supply),
    ("en", Direction::Input),
    ("ibias", Direction::InOut),
    ("xi", Direction::InOut),
    ("xo", Direction::InOut),
];

pub fn build(_spec: &Spec) -> Result<Rc<Cell>, String> {
    build_sized(&Sizes::default())
}

fn single(name: &str, polarity: Polarity, (w, l, fingers): (Nm, Nm, usize)) -> Result<Rc<Cell>, String> {
    Row::single(&format!("xo_amp_{name}"), polarity, w, l, fingers, &name.to_uppercase()).build()
}

pub fn build_sized(sizes: &Sizes) -> Result<Rc<Cell>, String> {
    let mut cell = Cell::new("xo_amp");
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }

    let (sw, sn) = sizes.switch;
    let n = Polarity::N;
    let p = Polarity::P;
    let mn1 = single("mn1", n, sizes.mn1)?;
    let mnx = single("mnx", n, (sw, n.lmin(), sn))?;
    let mno = single("mno", n, (sw, n.lmin(), sn))?;
    let mni = single("mni", n, (sw, n.lmin(), sn))?;
    let mp1 = single("mp1", p, sizes.mp1)?;
    let mpe = single("mpe", p, (sw, p.lmin(), sn))?;
    let mpi = single("mpi", p, (sw, p.lmin(), sn))?;
    let (mw, ml) = sizes.mirror;
    let header = Row::mirror("xo_amp_header", p, mw, ml, sizes.header_ratio, "MPR", "MP2").build()?;
    let (cw, cl, cf, crows) = sizes.decap;
    let decap = Row {
        name: "xo_amp_cdec".into(),
        polarity: n,
        finger_w: cw,
        l: cl,
        gates: vec![Gate::Finger("CDEC".into()); cf],
        columns: vec!["s".into(); cf + 1],
        strap: "s".into(),
        gate: "g".into(),
        body: "b".into(),
    }
    .build()?;
    let feedback = sizes.feedback.build()?;

    // groups, bottom to top: decoupling, feedback resistor, NMOS, PMOS
    let caps: Vec<(String, Vec<(&str, &str)>)> = (0..crows).map(|k| (format!("cdec{k}"), vec![("s", "vss"), ("g", "hdr"), ("b", "vss")])).collect();
    let cap_rows: Vec<(&str, Rc<Cell>, Vec<(&str, &str)>)> = caps.iter().map(|(name, map)| (name.as_str(), Rc::clone(&decap), map.clone())).collect();
    let dec = stack(&mut cell, "xo_amp_cdec", Ring::Substrate, 0, &cap_rows, "vss", true, true)?;
    let rf_map = vec![("a", "xi"), ("b", "xo"), ("bn", "vss")];
    let res = stack(&mut cell, "xo_amp_rf", Ring::Substrate, dec.outer.y1 + GROUP_GAP, &[("rf", feedback, rf_map)], "vss", false, false)?;
    let nmos = stack(
        &mut cell,
        "xo_amp_n",
        Ring::Substrate,
        res.outer.y1 + GROUP_GAP,
        &[
            ("mn1", mn1, vec![("d", "xo"), ("g", "xi"), ("s", "vss"), ("b", "vss")]),
            ("mnx", mnx, vec![("d", "xi"), ("g", "enb"), ("s", "vss"), ("b", "vss")]),
            ("mno", mno, vec![("d", "xo"), ("g", "enb"), ("s", "vss"), ("b", "vss")]),
            ("mni", mni, vec![("d", "enb"), ("g", "en"), ("s", "vss"), ("b", "vss")]),
        ],
        "vss",
        true,
        false,
    )?;
    let pmos = stack(
        &mut cell,
        "xo_amp_p",
        Ring::NWell,
        nmos.outer.y1 + GROUP_GAP,
        &[
            ("header", header, vec![("d1", "ibias"), ("d2", "hdr"), ("g", "ibias"), ("s", "vdd"), ("b", "vdd")]),
            ("mp1", mp1, vec![("d", "xo"), ("g", "xi"), ("s", "hdr"), ("b", "vdd")]),
            ("mpe", mpe, vec![("d", "ibias"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
            ("mpi", mpi, vec![("d", "enb"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
        ],
        "vdd",
        true,
        false,
    )?;

    // every terminal to the trunk of its net
    let right = [dec.outer.x0, res.outer.x0, nmos.outer.x0, pmos.outer.x0].into_iter().min().unwrap_or(0);
    let trunks = [("vss", 2000), ("vdd", 2000), ("en", 600), ("enb", 600), ("ibias", 1000), ("hdr", 2000), ("xi", 2000), ("xo", 2000)];
    let mut channel = Channel::new(&trunks, right);
    let mut joins: Vec<(usize, String, String)> = Vec::new();
    for (group, tie) in [(&dec, "vss"), (&res, "vss"), (&nmos, "vss"), (&pmos, "vdd")] {
        joins.push((group.ring, "tie".into(), tie.into()));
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
        channel.connect(&mut cell, &net, &terminal).map_err(|e| format!("xo_amp: {e}"))?;
    }
    channel.finish(&mut cell)?;
    Ok(Rc::new(cell))
}
