//! The amplifier-current detector: a replica of MN1's fingers on xi, compared with a current mirrored
//! from xo_amp's mirror input, and a delayed threshold stage that drives det high once the replica
//! carries its share of the inverter current.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{snap_down, snap_up, Nm, Rect};
use crate::primitives::guard::Ring;
use crate::primitives::mos::{Polarity, Row};

use super::{route_groups, stack, xo_amp, Stacked, GROUP_GAP};

const NAME: &str = "amp_detect";

/// The sizes of the detector, in nm.
#[derive(Clone, Debug)]
pub struct Sizes {
    /// Fingers of the replica, each one finger of MN1.
    pub replica: usize,
    /// Finger width and length of the reference MREF and of the load MLOAD, both mirrored from MPR.
    pub reference: (Nm, Nm),
    pub load: (Nm, Nm),
    /// The always-on pull-up MWEAK, as width and length of one finger and the count of fingers in series.
    pub weak: (Nm, Nm, usize),
    /// The delay capacitor on trip, one finger of width and length.
    pub delay: (Nm, Nm),
    /// Finger width and length of both inverters, NMOS and PMOS alike.
    pub inverter: (Nm, Nm),
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes { replica: 1, reference: (2_500, 2_000), load: (1_250, 2_000), weak: (500, 25_000, 4), delay: (10_000, 5_000), inverter: (500, 2_000) }
    }
}

pub const PORTS: [(&str, Direction); 5] =
    [("vdd", Direction::Supply), ("vss", Direction::Supply), ("xi", Direction::Input), ("ibias", Direction::Input), ("det", Direction::Output)];

/// The share of the replica's operating current that the reference carries must lie in this range:
/// above it mismatch can keep det low for good, below it det rises while MN1 still climbs.
const SHARE: (f64, f64) = (0.3, 0.7);

/// The current of MREF over the replica's operating current. MPR is two mirror fingers and the header
/// carries `header_ratio` times its current, which MN1's fingers share evenly.
pub fn reference_share(sizes: &Sizes) -> f64 {
    let amp = xo_amp::Sizes::default();
    let (mirror_w, _) = amp.mirror;
    let (_, _, mn1_fingers) = amp.mn1;
    let reference = sizes.reference.0 as f64 / (2 * mirror_w) as f64;
    let replica = amp.header_ratio as f64 * sizes.replica as f64 / mn1_fingers as f64;
    reference / replica
}

fn check(sizes: &Sizes) -> Result<(), String> {
    let amp = xo_amp::Sizes::default();
    let (_, mirror_l) = amp.mirror;
    let (_, _, mn1_fingers) = amp.mn1;
    if sizes.replica == 0 || sizes.replica * 8 > mn1_fingers {
        return Err(format!("{NAME}: a replica of {} fingers is not a small fraction of MN1's {mn1_fingers}", sizes.replica));
    }
    for (what, (_, l)) in [("reference", sizes.reference), ("load", sizes.load)] {
        if l != mirror_l {
            return Err(format!("{NAME}: the {what} length {l} nm differs from MPR's {mirror_l} nm, so it would not mirror MPR"));
        }
    }
    let share = reference_share(sizes);
    if !(SHARE.0..=SHARE.1).contains(&share) {
        return Err(format!("{NAME}: the reference carries {share:.2} of the replica's current, outside {} to {}", SHARE.0, SHARE.1));
    }
    // the pull-up sees the whole supply as gate drive, against a few hundred mV on the reference, so
    // its W/L must be far below the reference's to stay a small part of the compared current
    let (weak_w, weak_l, weak_series) = sizes.weak;
    let weak = weak_w as f64 / (weak_l as f64 * weak_series as f64);
    if weak_series == 0 || weak * 200.0 > sizes.reference.0 as f64 / sizes.reference.1 as f64 {
        return Err(format!("{NAME}: the pull-up of {weak_series} x {weak_w} / {weak_l} nm is not under a two-hundredth of the reference's W/L"));
    }
    if sizes.load.0 >= sizes.reference.0 {
        return Err(format!("{NAME}: the load of {} nm is not narrower than the reference", sizes.load.0));
    }
    Ok(())
}

pub fn build(sizes: &Sizes) -> Result<Rc<Cell>, String> {
    check(sizes)?;
    let mut cell = Cell::new(NAME);
    for (port, direction) in PORTS {
        cell.port(port, direction);
    }

    let (nmos, pmos) = (Polarity::N, Polarity::P);
    let (mn1_w, mn1_l, _) = xo_amp::Sizes::default().mn1;
    let (delay_w, delay_l) = sizes.delay;
    let (inverter_w, inverter_l) = sizes.inverter;
    let row = |row: Row| row.build().map_err(|e| format!("{NAME}: {e}"));
    let replica = row(Row::single(nmos, mn1_w, mn1_l, sizes.replica))?;
    let threshold = row(Row::single(nmos, mn1_w, mn1_l, 1))?;
    let delay = row(Row::capacitor(nmos, delay_w, delay_l, 1))?;
    let ninverter = row(Row::single(nmos, inverter_w, inverter_l, 1))?;
    let pinverter = row(Row::single(pmos, inverter_w, inverter_l, 1))?;
    let reference = row(Row::single(pmos, sizes.reference.0, sizes.reference.1, 1))?;
    let load = row(Row::single(pmos, sizes.load.0, sizes.load.1, 1))?;
    let (weak_w, weak_l, weak_series) = sizes.weak;
    let weak = row(Row::single(pmos, weak_w, weak_l, 1))?;

    // groups, bottom to top: NMOS, PMOS
    let nmos_group = stack(
        &mut cell,
        "amp_detect_n",
        Ring::Substrate,
        0,
        &[
            ("mr", replica, vec![("d", "compare"), ("g", "xi"), ("s", "vss"), ("b", "vss")]),
            ("mt", threshold, vec![("d", "trip"), ("g", "compare"), ("s", "vss"), ("b", "vss")]),
            ("mc", delay, vec![("s", "trip"), ("g", "vdd"), ("b", "vss")]),
            ("mna", Rc::clone(&ninverter), vec![("d", "tripb"), ("g", "trip"), ("s", "vss"), ("b", "vss")]),
            ("mnb", ninverter, vec![("d", "det"), ("g", "tripb"), ("s", "vss"), ("b", "vss")]),
        ],
        "vss",
        true,
        false,
    )?;
    // the pull-up in series fingers from compare up to vdd, so that its long gate folds
    let links: Vec<String> = (0..=weak_series).map(|k| if k == 0 { "compare".into() } else if k == weak_series { "vdd".into() } else { format!("weak{k}") }).collect();
    let weak_names: Vec<String> = (0..weak_series).map(|k| format!("mweak{k}")).collect();
    let mut pmos_rows: Vec<Stacked> = vec![
        ("mref", reference, vec![("d", "compare"), ("g", "ibias"), ("s", "vdd"), ("b", "vdd")]),
        ("mload", load, vec![("d", "trip"), ("g", "ibias"), ("s", "vdd"), ("b", "vdd")]),
        ("mpa", Rc::clone(&pinverter), vec![("d", "tripb"), ("g", "trip"), ("s", "vdd"), ("b", "vdd")]),
        ("mpb", pinverter, vec![("d", "det"), ("g", "tripb"), ("s", "vdd"), ("b", "vdd")]),
    ];
    for (k, name) in weak_names.iter().enumerate() {
        pmos_rows.push((name.as_str(), Rc::clone(&weak), vec![("d", links[k].as_str()), ("g", "vss"), ("s", links[k + 1].as_str()), ("b", "vdd")]));
    }
    let pmos_group = stack(&mut cell, "amp_detect_p", Ring::NWell, nmos_group.outer.y1 + GROUP_GAP, &pmos_rows, "vdd", true, false)?;

    // every terminal to the trunk of its net
    let groups = [(&nmos_group, "vss"), (&pmos_group, "vdd")];
    // det's trunk lies beside tripb and the pull-up's inner links, never beside compare: det is compare
    // inverted three times, so coupling between their trunks closed a ring that made det chatter
    let mut trunks = vec![("vss", 1000), ("vdd", 1000), ("xi", 400), ("ibias", 400), ("compare", 400), ("trip", 400), ("tripb", 400), ("det", 400)];
    trunks.extend(links[1..weak_series].iter().map(|net| (net.as_str(), 400)));
    route_groups(&mut cell, &groups, &trunks)?;
    let bbox = cell.bbox();
    cell.outline = Some(Rect::new(snap_down(bbox.x0), snap_down(bbox.y0), snap_up(bbox.x1), snap_up(bbox.y1)));
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::probe::{nets_of, mos_groups};
    use crate::cell::{Model, Size};


    fn child<'a>(cell: &'a Cell, instance: &str) -> &'a Cell {
        &cell.instances.iter().find(|i| i.name == instance).unwrap_or_else(|| panic!("no instance {instance}")).cell
    }

    #[test]
    fn the_ports_come_in_order_each_with_a_pin() {
        let cell = build(&Sizes::default()).unwrap();
        assert_eq!(cell.name, "amp_detect");
        let ports: Vec<_> = cell.ports.iter().map(|p| (p.name.as_str(), p.direction)).collect();
        assert_eq!(ports, PORTS);
        for (port, _) in PORTS {
            assert!(cell.pins.iter().any(|p| p.port == port), "no pin for {port}");
        }
        let outline = cell.outline.expect("an outline");
        assert!(outline.contains(&cell.bbox()) && outline.on_grid(), "{outline}");
    }

    #[test]
    fn the_netlist_joins_replica_reference_and_threshold() {
        let cell = build(&Sizes::default()).unwrap();
        let mos = ["d", "g", "s", "b"];
        assert_eq!(nets_of(&cell, "mr", &mos), ["compare", "xi", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mref", &mos), ["compare", "ibias", "vdd", "vdd"]);
        assert_eq!(nets_of(&cell, "mweak0", &mos), ["compare", "vss", "weak1", "vdd"]);
        assert_eq!(nets_of(&cell, "mweak1", &mos), ["weak1", "vss", "weak2", "vdd"]);
        assert_eq!(nets_of(&cell, "mweak3", &mos), ["weak3", "vss", "vdd", "vdd"]);
        assert_eq!(nets_of(&cell, "mt", &mos), ["trip", "compare", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mload", &mos), ["trip", "ibias", "vdd", "vdd"]);
        assert_eq!(nets_of(&cell, "mc", &["s", "g", "b"]), ["trip", "vdd", "vss"]);
        assert_eq!(nets_of(&cell, "mna", &mos), ["tripb", "trip", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mpa", &mos), ["tripb", "trip", "vdd", "vdd"]);
        assert_eq!(nets_of(&cell, "mnb", &mos), ["det", "tripb", "vss", "vss"]);
        assert_eq!(nets_of(&cell, "mpb", &mos), ["det", "tripb", "vdd", "vdd"]);
    }

    #[test]
    fn the_replica_is_a_finger_of_mn1_and_the_rows_are_named_from_their_sizes() {
        let cell = build(&Sizes::default()).unwrap();
        let names: Vec<_> = ["mr", "mt", "mc", "mna", "mref", "mload", "mpa", "mweak0"].iter().map(|i| child(&cell, i).name.clone()).collect();
        let expected = [
            "hvnmos_w10000_l450_f1",
            "hvnmos_w10000_l450_f1",
            "hvnmos_w10000_l5000_cap1",
            "hvnmos_w500_l2000_f1",
            "hvpmos_w2500_l2000_f1",
            "hvpmos_w1250_l2000_f1",
            "hvpmos_w500_l2000_f1",
            "hvpmos_w500_l25000_f1",
        ];
        assert_eq!(names, expected);
        let (w, l, _) = xo_amp::Sizes::default().mn1;
        assert_eq!(child(&cell, "mr").devices[0].size, Size::Mos { w, l, fingers: 1 });
        let two = build(&Sizes { replica: 2, reference: (5_000, 2_000), ..Sizes::default() }).unwrap();
        assert_eq!(child(&two, "mr").name, "hvnmos_w10000_l450_f2");
        assert_eq!(child(&two, "mref").name, "hvpmos_w5000_l2000_f1");
    }

    #[test]
    fn the_reference_carries_three_fifths_of_the_replica_current() {
        assert!((reference_share(&Sizes::default()) - 0.6).abs() < 1e-12);
        let two = Sizes { replica: 2, ..Sizes::default() };
        assert!((reference_share(&two) - 0.3).abs() < 1e-12);
    }

    #[test]
    fn both_groups_are_guarded() {
        let cell = build(&Sizes::default()).unwrap();
        let groups = mos_groups(&cell);
        assert_eq!(groups, [("amp_detect_n".to_string(), Model::HvNmos, 5), ("amp_detect_p".to_string(), Model::HvPmos, 8)]);
    }

    #[test]
    fn bad_sizes_name_the_cell_and_the_value() {
        let cases = [
            (Sizes { replica: 0, ..Sizes::default() }, "amp_detect: a replica of 0 fingers is not a small fraction of MN1's 24"),
            (Sizes { replica: 4, reference: (10_000, 2_000), ..Sizes::default() }, "amp_detect: a replica of 4 fingers"),
            (Sizes { reference: (2_500, 2_500), ..Sizes::default() }, "amp_detect: the reference length 2500 nm differs from MPR's 2000 nm"),
            (Sizes { load: (1_250, 1_000), ..Sizes::default() }, "amp_detect: the load length 1000 nm differs"),
            (Sizes { reference: (4_000, 2_000), ..Sizes::default() }, "amp_detect: the reference carries 0.96 of the replica's current"),
            (Sizes { reference: (1_000, 2_000), load: (500, 2_000), ..Sizes::default() }, "amp_detect: the reference carries 0.24"),
            (Sizes { weak: (500, 15_000, 4), ..Sizes::default() }, "amp_detect: the pull-up of 4 x 500 / 15000 nm"),
            (Sizes { weak: (500, 25_000, 0), ..Sizes::default() }, "amp_detect: the pull-up of 0 x 500 / 25000 nm"),
            (Sizes { load: (2_500, 2_000), ..Sizes::default() }, "amp_detect: the load of 2500 nm is not narrower"),
        ];
        for (sizes, words) in cases {
            let error = build(&sizes).unwrap_err();
            assert!(error.starts_with(words), "{error}");
        }
        let error = build(&Sizes { delay: (10_000, 445), ..Sizes::default() }).unwrap_err();
        assert!(error.starts_with("amp_detect: hvnmos_w10000_l445_cap1: gate length 445 nm"), "{error}");
    }
}
