//! The constant-gm bias of the Pierce core. It sinks a multiple of its reference current from ibias,
//! where xo_amp's mirror input sits.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::Nm;
use crate::primitives::guard::Ring;
use crate::primitives::mos::{Polarity, Row};
use crate::primitives::serpentine::{Kind, Serpentine};

use super::{route_groups, stack, Stacked, GROUP_GAP};

/// The sizes of the bias, in nm.
#[derive(Clone, Debug)]
pub struct Sizes {
    /// Finger width and length of the NMOS pair. MA is one unit of two fingers and MB `k` units.
    pub pair: (Nm, Nm),
    pub k: usize,
    /// Units of MA in the output device MNO, and in the detector MND.
    pub output_ratio: usize,
    /// Finger width and length of the 1 : 1 PMOS mirror.
    pub mirror: (Nm, Nm),
    pub rb: Serpentine,
    /// The weak pull-up MPU and the start-up device MS, each one finger of width and length.
    pub pullup: (Nm, Nm),
    pub start: (Nm, Nm),
    /// Finger width and finger count of the clamps, the series switch and the en inverter.
    pub switch: (Nm, usize),
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes {
            pair: (2_000, 2_000),
            k: 4,
            output_ratio: 2,
            mirror: (2_000, 4_000),
            rb: Serpentine { kind: Kind::Rppd, w: 500, l: 5_800, bars: 7 },
            // MPU is long to keep the standing current of the detector near 1 uA, and MS to limit the
            // overshoot of the current while the loop starts
            pullup: (500, 30_000),
            start: (500, 5_000),
            switch: (500, 2),
        }
    }
}

pub const PORTS: [(&str, Direction); 4] = [("vdd", Direction::Supply), ("vss", Direction::Supply), ("en", Direction::Input), ("ibias", Direction::InOut)];

fn check(sizes: &Sizes) -> Result<(), String> {
    if sizes.k < 2 || sizes.k % 2 != 0 {
        return Err(format!("bias: the pair ratio K = {} must be even and at least 2, so that the centroids coincide", sizes.k));
    }
    if sizes.output_ratio == 0 {
        return Err("bias: the output ratio must be at least 1 unit of MA".into());
    }
    // a and b of an even serpentine lie at one height, where their stubs would meet
    if sizes.rb.bars % 2 == 0 {
        return Err(format!("bias: R_B has {} bars, and an even count puts both ends on one side", sizes.rb.bars));
    }
    Ok(())
}

pub fn build(sizes: &Sizes) -> Result<Rc<Cell>, String> {
    check(sizes)?;
    let mut cell = Cell::new("bias");
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }

    let (nmos, pmos) = (Polarity::N, Polarity::P);
    let (pair_w, pair_l) = sizes.pair;
    let pair = Row::common_centroid(nmos, pair_w, pair_l, sizes.k).build()?;
    let output = Row::single(nmos, pair_w, pair_l, 2 * sizes.output_ratio).build()?;
    let (mirror_w, mirror_l) = sizes.mirror;
    let mirror = Row::mirror(pmos, mirror_w, mirror_l, 1).build()?;
    let (pullup_w, pullup_l) = sizes.pullup;
    let pullup = Row::single(pmos, pullup_w, pullup_l, 1).build()?;
    let (start_w, start_l) = sizes.start;
    let start = Row::single(nmos, start_w, start_l, 1).build()?;
    let (switch_w, switch_fingers) = sizes.switch;
    let nswitch = Row::single(nmos, switch_w, nmos.lmin(), switch_fingers).build()?;
    let pswitch = Row::single(pmos, switch_w, pmos.lmin(), switch_fingers).build()?;
    let rb = sizes.rb.build()?;

    // groups, bottom to top: R_B, NMOS, PMOS
    let rb_group = stack(&mut cell, "bias_rb", Ring::Substrate, 0, &[("rb", rb, vec![("a", "rb"), ("b", "vss"), ("bn", "vss")])], "vss", false, false)?;
    let nmos_rows: Vec<Stacked> = vec![
        ("pair", pair, vec![("da", "ng"), ("db", "pg"), ("g", "ng"), ("sa", "vss"), ("sb", "rb"), ("b", "vss")]),
        ("mno", Rc::clone(&output), vec![("d", "ibias"), ("g", "ng"), ("s", "vss"), ("b", "vss")]),
        ("mnd", output, vec![("d", "su"), ("g", "ng"), ("s", "vss"), ("b", "vss")]),
        ("ms", start, vec![("d", "pg"), ("g", "su"), ("s", "sx"), ("b", "vss")]),
        ("mse", Rc::clone(&nswitch), vec![("d", "sx"), ("g", "en"), ("s", "vss"), ("b", "vss")]),
        ("mnc", Rc::clone(&nswitch), vec![("d", "ng"), ("g", "enb"), ("s", "vss"), ("b", "vss")]),
        ("mni", nswitch, vec![("d", "enb"), ("g", "en"), ("s", "vss"), ("b", "vss")]),
    ];
    let nmos_group = stack(&mut cell, "bias_n", Ring::Substrate, rb_group.outer.y1 + GROUP_GAP, &nmos_rows, "vss", true, false)?;
    let pmos_rows: Vec<Stacked> = vec![
        ("mirror", mirror, vec![("d1", "pg"), ("d2", "ng"), ("g", "pg"), ("s", "vdd"), ("b", "vdd")]),
        ("mpu", pullup, vec![("d", "su"), ("g", "ng"), ("s", "vdd"), ("b", "vdd")]),
        ("mpc", Rc::clone(&pswitch), vec![("d", "pg"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
        ("mpi", pswitch, vec![("d", "enb"), ("g", "en"), ("s", "vdd"), ("b", "vdd")]),
    ];
    let pmos_group = stack(&mut cell, "bias_p", Ring::NWell, nmos_group.outer.y1 + GROUP_GAP, &pmos_rows, "vdd", true, false)?;

    // every terminal to the trunk of its net
    let groups = [(&rb_group, "vss"), (&nmos_group, "vss"), (&pmos_group, "vdd")];
    let trunks = [("vss", 1000), ("vdd", 1000), ("en", 400), ("enb", 400), ("ibias", 600), ("ng", 400), ("pg", 400), ("rb", 400), ("su", 400), ("sx", 400)];
    route_groups(&mut cell, &groups, &trunks)?;
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::probe::{nets_of, mos_groups};
    use crate::cell::{Model, Size};


    #[test]
    fn the_ports_come_in_order() {
        let cell = build(&Sizes::default()).unwrap();
        let ports: Vec<_> = cell.ports.iter().map(|p| (p.name.as_str(), p.direction)).collect();
        assert_eq!(ports, PORTS);
        let pins: Vec<_> = cell.pins.iter().map(|p| p.port.as_str()).collect();
        for port in ["vdd", "vss", "en", "ibias"] {
            assert!(pins.contains(&port), "{pins:?}");
        }
    }

    #[test]
    fn the_loop_is_wired_as_a_constant_gm_reference() {
        let cell = build(&Sizes::default()).unwrap();
        let mos = ["d", "g", "s", "b"];
        assert_eq!(nets_of(&cell, "pair", &["da", "db", "g", "sa", "sb", "b"]), ["ng", "pg", "ng", "vss", "rb", "vss"]);
        assert_eq!(nets_of(&cell, "mirror", &["d1", "d2", "g", "s", "b"]), ["pg", "ng", "pg", "vdd", "vdd"]);
        assert_eq!(nets_of(&cell, "rb", &["a", "b", "bn"]), ["rb", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mno", &mos), ["ibias", "ng", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mnd", &mos), ["su", "ng", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mpu", &mos), ["su", "ng", "vdd", "vdd"]);
        assert_eq!(nets_of(&cell, "ms", &mos), ["pg", "su", "sx", "vss"]);
        assert_eq!(nets_of(&cell, "mse", &mos), ["sx", "en", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mnc", &mos), ["ng", "enb", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mpc", &mos), ["pg", "en", "vdd", "vdd"]);
    }

    #[test]
    fn the_output_is_twice_ma() {
        let cell = build(&Sizes::default()).unwrap();
        let size = |instance: &str, device: &str| {
            let inst = cell.instances.iter().find(|i| i.name == instance).unwrap();
            inst.cell.devices.iter().find(|d| d.name == device).unwrap().size
        };
        assert_eq!(size("pair", "MA"), Size::Mos { w: 4_000, l: 2_000, fingers: 2 });
        assert_eq!(size("pair", "MB"), Size::Mos { w: 16_000, l: 2_000, fingers: 8 });
        assert_eq!(size("mno", "M"), Size::Mos { w: 8_000, l: 2_000, fingers: 4 });
    }

    #[test]
    fn both_mos_groups_are_guarded() {
        let cell = build(&Sizes::default()).unwrap();
        let groups = mos_groups(&cell);
        assert_eq!(groups, [("bias_n".to_string(), Model::HvNmos, 7), ("bias_p".to_string(), Model::HvPmos, 4)]);
    }

    #[test]
    fn bad_sizes_name_the_cell_and_the_value() {
        let odd = build(&Sizes { k: 3, ..Sizes::default() }).unwrap_err();
        assert!(odd.starts_with("bias: the pair ratio K = 3"), "{odd}");
        let none = build(&Sizes { output_ratio: 0, ..Sizes::default() }).unwrap_err();
        assert!(none.contains("output ratio must be at least 1"), "{none}");
        let even = Sizes { rb: Serpentine { bars: 8, ..Sizes::default().rb }, ..Sizes::default() };
        assert!(build(&even).unwrap_err().contains("R_B has 8 bars"));
    }
}
