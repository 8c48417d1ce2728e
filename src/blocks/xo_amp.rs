//! The amplifier of the Pierce core, a complementary current-reuse inverter whose PMOS header mirrors
//! the current drawn from ibias.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::Nm;
use crate::primitives::guard::Ring;
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::serpentine::{Kind, Serpentine};

use super::{route_groups, stack, Stacked, GROUP_GAP};

/// The sizes of the amplifier, in nm.
#[derive(Clone, Debug)]
pub struct Sizes {
    pub mn1: (Nm, Nm, usize),
    pub mp1: (Nm, Nm, usize),
    /// Mirror finger width and length. The input is one pair of fingers, the header `header_ratio` pairs.
    pub mirror: (Nm, Nm),
    pub header_ratio: usize,
    /// Decoupling capacitor as finger width, length, fingers a row and rows.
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
            header_ratio: 10,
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

fn single(polarity: Polarity, (w, l, fingers): (Nm, Nm, usize)) -> Result<Rc<Cell>, String> {
    Row::single(polarity, w, l, fingers).build()
}

pub fn build(sizes: &Sizes) -> Result<Rc<Cell>, String> {
    let mut cell = Cell::new("xo_amp");
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }

    let (switch_w, switch_fingers) = sizes.switch;
    let (nmos, pmos) = (Polarity::N, Polarity::P);
    let mn1 = single(nmos, sizes.mn1)?;
    let nswitch = single(nmos, (switch_w, nmos.lmin(), switch_fingers))?;
    let mp1 = single(pmos, sizes.mp1)?;
    let pswitch = single(pmos, (switch_w, pmos.lmin(), switch_fingers))?;
    let (mirror_w, mirror_l) = sizes.mirror;
    let header = Row::mirror(pmos, mirror_w, mirror_l, sizes.header_ratio).build()?;
    let (decap_w, decap_l, decap_fingers, decap_rows) = sizes.decap;
    let decap = Row::capacitor(nmos, decap_w, decap_l, decap_fingers).build()?;
    let feedback = sizes.feedback.build()?;

    // groups, bottom to top: decoupling, feedback resistor, NMOS, PMOS
    let decap_names: Vec<String> = (0..decap_rows).map(|k| format!("cdec{k}")).collect();
    let decap_map = vec![("s", "vss"), ("g", "hdr"), ("b", "vss")];
    let decap_stack: Vec<Stacked> = decap_names.iter().map(|name| (name.as_str(), Rc::clone(&decap), decap_map.clone())).collect();
    let decap_group = stack(&mut cell, "xo_amp_cdec", Ring::Substrate, 0, &decap_stack, "vss", true, true)?;
    let feedback_map = vec![("a", "xi"), ("b", "xo"), ("bn", "vss")];
    let feedback_group = stack(&mut cell, "xo_amp_rf", Ring::Substrate, decap_group.outer.y1 + GROUP_GAP, &[("rf", feedback, feedback_map)], "vss", false, false)?;
    let nmos_group = stack(
        &mut cell,
        "xo_amp_n",
        Ring::Substrate,
        feedback_group.outer.y1 + GROUP_GAP,
        &[
            ("mn1", mn1, vec![("d", "xo"), ("g", "xi"), ("s", "vss"), ("b", "vss")]),
            ("mnx", Rc::clone(&nswitch), vec![("d", "xi"), ("g", "enb"), ("s", "vss"), ("b", "vss")]),
            ("mno", Rc::clone(&nswitch), vec![("d", "xo"), ("g", "enb"), ("s", "vss"), ("b", "vss")]),
            ("mni", nswitch, vec![("d", "enb"), ("g", "en"), ("s", "vss"), ("b", "vss")]),
        ],
        "vss",
        true,
        false,
    )?;
    let pmos_group = stack(
        &mut cell,
        "xo_amp_p",
        Ring::NWell,
        nmos_group.outer.y1 + GROUP_GAP,
        &[
            ("header", header, vec![("d1", "ibias"), ("d2", "hdr"), ("g", "ibias"), ("s", "vdd"), ("b", "vdd")]),
            ("mp1", mp1, vec![("d", "xo"), ("g", "xi"), ("s", "hdr"), ("b", "vdd")]),
            ("mpe", Rc::clone(&pswitch), vec![("d", "ibias"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
            ("mpi", pswitch, vec![("d", "enb"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
        ],
        "vdd",
        true,
        false,
    )?;

    // every terminal to the trunk of its net
    let groups = [(&decap_group, "vss"), (&feedback_group, "vss"), (&nmos_group, "vss"), (&pmos_group, "vdd")];
    let trunks = [("vss", 2000), ("vdd", 2000), ("en", 600), ("enb", 600), ("ibias", 1000), ("hdr", 2000), ("xi", 2000), ("xo", 2000)];
    route_groups(&mut cell, &groups, &trunks)?;
    Ok(Rc::new(cell))
}
