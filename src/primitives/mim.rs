//! A cap_cmim unit array holds its live units in common-centroid order inside a ring of dummy units.
//!
//! Every unit is a square of MIM on its own Metal5 bottom plate, with its top plate brought up through
//! Vmim. The live top plates share one TopMetal1 sheet. Each live bottom plate drops through Via4 to a
//! Metal4 finger, which meets the Metal3 track of its group's net under its own row. The tracks run
//! left to a Metal4 spine for each net beside the array. The dummies share one Metal5 ring and one
//! TopMetal1 ring, joined by TopVia1 in the ring's outer frame and tied to the vss spine.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Guarded, Model, Size};
use crate::geometry::{on_grid, snap_down, snap_nearest, snap_up, Nm, Rect};
use crate::tech::*;
use crate::primitives::wiring::cut_array;

/// Side of a bank unit, 533.45 fF at typical by the kit's cap_cmim card against 8/15 pF wanted.
pub const BANK_UNIT: Nm = 18_805;

/// Typical capacitance of a square unit, in pF.
pub fn unit_pf(side: Nm) -> f64 {
    let side = side as f64 / 1000.0;
    (CMIM_AREA_CAP * side * side + CMIM_PERIMETER_CAP * 4.0 * side) / 1000.0
}

/// The side of a square unit of `pf` at typical, to the nearest grid point.
pub fn unit_side(pf: f64) -> Nm {
    let (area, perimeter) = (CMIM_AREA_CAP, 4.0 * CMIM_PERIMETER_CAP);
    let um = (-perimeter + (perimeter * perimeter + 4.0 * area * pf * 1000.0).sqrt()) / (2.0 * area);
    snap_nearest((um * 1000.0).round() as Nm)
}

const fn larger(a: Nm, b: Nm) -> Nm {
    if a > b {
        a
    } else {
        b
    }
}

/// TopMetal1 beyond the MIM, so that it covers the outer Vmim by TV1.d.
const TM1_OVERHANG: Nm = TM1_OVER_TOPVIA - MIM_OVER_TOPVIA;
/// Vmim are set at twice TV1.b. Magic grows each by 0.42 um on reading, so at this space they still
/// merge into one contact over the plate, as in the kit's own layouts.
const VMIM_SPACE: Nm = 2 * TOPVIA_SPACE;
/// Metal5 below the MIM, where the row of Via4 sits.
const LOW_MARGIN: Nm = MIM_TO_VIA4 + VIA_SIZE + VIA_ENDCAP;
const TM1_GAP: Nm = larger(2 * TM1_OVERHANG + TM1_SPACE, TM1_OVERHANG + TM1_TO_MIM);
/// Between the MIM of neighbouring units.
const GAP_X: Nm = larger(2 * M5_OVER_MIM + MN_WIDEST_SPACE, TM1_GAP);
const GAP_Y: Nm = larger(M5_OVER_MIM + LOW_MARGIN + MN_WIDEST_SPACE, TM1_GAP);
/// Metal5 and TopMetal1 of the dummy ring beyond its outer MIM edges.
const FRAME: Nm = 3000;
const FINGER: Nm = 2000;
const TRACK_GAP: Nm = 600;
const TRACK_MIN: Nm = 500;
const TRACK_MAX: Nm = 10_000;
const SPINE: Nm = 2000;
const SPINE_GAP: Nm = 600;
/// The vss spine lies under the frame, this far inside its outer edge.
const SPINE_INSET: Nm = 100;
/// The spines reach this far above the frame, where a parent labels them.
pub const SPINE_END: Nm = 2000;
const FRAME_TOPVIA_SPACE: Nm = 1580;

/// The least unit side: MIM.a, MIM.f, and TM1.a for the sheet over one live column.
fn least_side() -> Nm {
    let by_area = snap_up((MIM_AREA_MIN as f64).sqrt().ceil() as Nm);
    MIM_WIDTH.max(by_area).max(TM1_WIDTH - 2 * TM1_OVERHANG)
}

/// Cuts of `size` filling `area`, centred, `space` apart.
fn cuts(cell: &mut Cell, layer: Layer, size: Nm, space: Nm, area: Rect) {
    let drawn = cut_array(cell, layer, size, space, area);
    assert!(drawn > 0, "{}: no room for {layer:?} cuts in {area}", cell.name);
}

/// Via3 or Via4 over the overlap of two metals, at the array space.
fn vias(cell: &mut Cell, layer: Layer, overlap: Rect) {
    cuts(cell, layer, VIA_SIZE, VIA_ARRAY_SPACE, overlap.grow(-VIA_ENDCAP));
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapArray {
    /// Side of the square MIM of one unit.
    pub unit: Nm,
    /// Live columns and rows, inside the dummy ring.
    pub cols: usize,
    pub rows: usize,
    /// The bottom-plate net of each group and its number of units.
    pub groups: Vec<(String, usize)>,
}

impl CapArray {
    /// Groups by size, then by name, so that the order in which they are given changes nothing.
    fn ordered(&self) -> Vec<(String, usize)> {
        let mut found = self.groups.clone();
        found.sort_by(|a, b| (a.1, &a.0).cmp(&(b.1, &b.0)));
        found
    }

    pub fn cell_name(&self) -> String {
        let counts: Vec<String> = self.ordered().iter().map(|(_, n)| n.to_string()).collect();
        format!("cmim_u{}_{}x{}_{}", self.unit, self.cols, self.rows, counts.join("_"))
    }

    /// Distance between the origins of neighbouring units, across and up.
    pub fn pitch(&self) -> (Nm, Nm) {
        (self.unit + GAP_X, self.unit + GAP_Y)
    }

    /// Bottom-plate nets of the live groups, in the order of their tracks: vss first, then by size.
    fn track_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.ordered().into_iter().map(|(net, _)| net).collect();
        nets.sort_by_key(|net| net != "vss");
        nets
    }

    fn check(&self) -> Result<(), String> {
        let who = self.cell_name();
        let least = least_side();
        if !on_grid(self.unit) || self.unit < least {
            return Err(format!("{who}: unit side {} nm must be on the grid and at least {least} nm (MIM.a, MIM.f, TM1.a)", self.unit));
        }
        if self.unit as i128 * self.unit as i128 > MIM_AREA_MAX {
            return Err(format!("{who}: unit side {} nm gives more MIM than MIM.g allows", self.unit));
        }
        if self.cols == 0 || self.rows == 0 {
            return Err(format!("{who}: an array of {} x {} live units holds none", self.cols, self.rows));
        }
        for (k, (net, count)) in self.groups.iter().enumerate() {
            if net.is_empty() || net == "top" || !net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(format!("{who}: group {k} has the net name '{net}', which can't name a bottom plate"));
            }
            if *count == 0 {
                return Err(format!("{who}: group {net} holds no unit"));
            }
            if self.groups[..k].iter().any(|(other, _)| other == net) {
                return Err(format!("{who}: net {net} is given to two groups"));
            }
        }
        let total: usize = self.groups.iter().map(|(_, n)| n).sum();
        if total != self.cols * self.rows {
            return Err(format!("{who}: the groups hold {total} units, not {} x {} = {}", self.cols, self.rows, self.cols * self.rows));
        }
        let tracks = self.track_nets().len() as Nm;
        if snap_down(self.unit / tracks) - TRACK_GAP < TRACK_MIN {
            return Err(format!("{who}: {tracks} bottom-plate tracks do not fit under a unit of {} nm", self.unit));
        }
        Ok(())
    }

    /// The group of every live position, `[row][column]` from the lower left, as an index into the
    /// groups sorted by size and name. Positions are taken nearest the centre first, in pairs that are
    /// point-symmetric about it. An odd group ends on the nearest position whose partner is gone (or the
    /// centre), and breaks the nearest whole pair if there is none.
    fn placement(&self) -> Result<Vec<Vec<usize>>, String> {
        let (cols, rows) = (self.cols as i64, self.rows as i64);
        let key = |&(c, r): &(usize, usize)| {
            let (dx, dy) = (2 * c as i64 - (cols - 1), 2 * r as i64 - (rows - 1));
            (dx * dx + dy * dy, dy, dx)
        };
        let partner = |(c, r): (usize, usize)| (self.cols - 1 - c, self.rows - 1 - r);
        let mut everywhere: Vec<(usize, usize)> = (0..self.rows).flat_map(|r| (0..self.cols).map(move |c| (c, r))).collect();
        everywhere.sort_by_key(key);
        let firsts: Vec<(usize, usize)> = everywhere
            .iter()
            .copied()
            .filter(|&p| {
                let (_, dy, dx) = key(&p);
                dy < 0 || (dy == 0 && dx < 0)
            })
            .collect();

        let mut taken: Vec<Vec<Option<usize>>> = vec![vec![None; self.cols]; self.rows];
        let free = |taken: &Vec<Vec<Option<usize>>>, (c, r): (usize, usize)| taken[r][c].is_none();
        let short = || format!("{}: the positions ran out while placing the groups", self.cell_name());
        for (g, (_, count)) in self.ordered().iter().enumerate() {
            for _ in 0..count / 2 {
                let &p = firsts.iter().find(|&&p| free(&taken, p) && free(&taken, partner(p))).ok_or_else(short)?;
                let q = partner(p);
                taken[p.1][p.0] = Some(g);
                taken[q.1][q.0] = Some(g);
            }
            if count % 2 == 1 {
                let lone = everywhere.iter().copied().find(|&p| free(&taken, p) && (partner(p) == p || !free(&taken, partner(p))));
                let broken = || firsts.iter().copied().find(|&p| free(&taken, p) && free(&taken, partner(p)));
                let p = lone.or_else(broken).ok_or_else(short)?;
                taken[p.1][p.0] = Some(g);
            }
        }
        taken.into_iter().map(|row| row.into_iter().collect::<Option<Vec<usize>>>().ok_or_else(short)).collect()
    }

    /// The bottom-plate net of every live position, `[row][column]` from the lower left.
    pub fn nets(&self) -> Result<Vec<Vec<String>>, String> {
        self.check()?;
        let ordered = self.ordered();
        Ok(self.placement()?.into_iter().map(|row| row.into_iter().map(|g| ordered[g].0.clone()).collect()).collect())
    }

    /// The array with its origin at the lower left corner of the MIM of the lower left dummy. Ports are
    /// top, the groups' nets by size and vss. top is reached on TopMetal1 over the live units, each
    /// group's net and vss on a Metal4 spine left of the array, whose upper end lies `SPINE_END` above
    /// the ring.
    pub fn build(&self) -> Result<Rc<Cell>, String> {
        let nets = self.nets()?;
        let name = self.cell_name();
        let mut cell = Cell::new(name.clone());
        let s = self.unit;
        let (px, py) = self.pitch();
        let (all_cols, all_rows) = (self.cols + 2, self.rows + 2);
        let width = (all_cols as Nm - 1) * px + s;
        let height = (all_rows as Nm - 1) * py + s;
        let origin = |c: usize, r: usize| (c as Nm * px, r as Nm * py);

        // ports
        cell.port("top", Direction::InOut);
        for (net, _) in self.ordered() {
            if net != "vss" {
                cell.port(&net, Direction::InOut);
            }
        }
        cell.port("vss", Direction::Supply);

        // spines and tracks
        let spine_nets: Vec<String> = std::iter::once("vss".to_string()).chain(self.track_nets().into_iter().filter(|n| n != "vss")).collect();
        let spine_x = |k: usize| {
            let right = -FRAME + SPINE_INSET + SPINE - k as Nm * (SPINE + SPINE_GAP);
            (right - SPINE, right)
        };
        let tracks = self.track_nets();
        let slot = snap_down(s / tracks.len() as Nm);
        let track_width = (slot - TRACK_GAP).min(TRACK_MAX);
        let track_y = |net: &str, r: usize| {
            let k = tracks.iter().position(|t| t == net).expect("a live net has a track") as Nm;
            let y0 = origin(0, r).1 + k * slot + TRACK_GAP / 2;
            (y0, y0 + track_width)
        };
        let finger = snap_down(s / 2).min(FINGER);
        let finger_x0 = snap_down((s - finger) / 2);

        // units
        let mut live = 0;
        let mut dummies = 0;
        for r in 0..all_rows {
            for c in 0..all_cols {
                let (x, y) = origin(c, r);
                let mim = Rect::new(x, y, x + s, y + s);
                cell.add(MIM, mim);
                cuts(&mut cell, VMIM, TOPVIA_SIZE, VMIM_SPACE, mim.grow(-MIM_OVER_TOPVIA));
                let inside = (1..=self.cols).contains(&c) && (1..=self.rows).contains(&r);
                if !inside {
                    cell.device(&format!("D{dummies}"), Model::CapCmim, Size::Cap { w: s, l: s }, &["vss", "vss"]);
                    dummies += 1;
                    continue;
                }
                let net = &nets[r - 1][c - 1];
                cell.device(&format!("C{live}"), Model::CapCmim, Size::Cap { w: s, l: s }, &["top", net]);
                live += 1;
                cell.add(METAL5, Rect::new(x - M5_OVER_MIM, y - LOW_MARGIN, x + s + M5_OVER_MIM, y + s + M5_OVER_MIM));
                let bar = Rect::new(x, y - LOW_MARGIN, x + s, y - MIM_TO_VIA4 + VIA_ENDCAP);
                cell.add(METAL4, bar);
                vias(&mut cell, VIA4, bar);
                let (t0, t1) = track_y(net, r);
                cell.add(METAL4, Rect::new(x + finger_x0, y - LOW_MARGIN, x + finger_x0 + finger, t1));
                vias(&mut cell, VIA3, Rect::new(x + finger_x0, t0, x + finger_x0 + finger, t1));
            }
        }

        // a track for each net in each live row, from its spine to its last finger
        let mut spans: Vec<(Nm, Nm)> = vec![(Nm::MAX, Nm::MIN); spine_nets.len()];
        let mut joints: Vec<(String, Rect)> = Vec::new();
        for r in 1..=self.rows {
            for net in &tracks {
                let Some(last) = (1..=self.cols).rev().find(|&c| nets[r - 1][c - 1] == *net) else { continue };
                let k = spine_nets.iter().position(|n| n == net).expect("every net has a spine");
                let (x0, x1) = spine_x(k);
                let (t0, t1) = track_y(net, r);
                cell.add(METAL3, Rect::new(x0, t0, origin(last, r).0 + finger_x0 + finger, t1));
                vias(&mut cell, VIA3, Rect::new(x0, t0, x1, t1));
                joints.push((net.clone(), Rect::new(x0, t0, x1, t1)));
                spans[k] = (spans[k].0.min(t0), spans[k].1.max(t1));
            }
        }
        let spine_top = height + FRAME + SPINE_END;
        for (k, net) in spine_nets.iter().enumerate() {
            let (x0, x1) = spine_x(k);
            let bottom = if k == 0 { -FRAME } else { spans[k].0 };
            let spine = Rect::new(x0, bottom, x1, spine_top);
            cell.add(METAL4, spine);
            cell.terminal(net, METAL4, spine);
        }

        // dummy ring, its Metal5 and TopMetal1 joined by TopVia1 in the frame
        let (right, top) = origin(all_cols - 1, all_rows - 1);
        let outer = Rect::new(-FRAME, -FRAME, width + FRAME, height + FRAME);
        for (metal, over, below) in [(METAL5, M5_OVER_MIM, LOW_MARGIN), (TOPMETAL1, TM1_OVERHANG, TM1_OVERHANG)] {
            cell.add(metal, Rect::new(outer.x0, outer.y0, outer.x1, s + over));
            cell.add(metal, Rect::new(outer.x0, top - below, outer.x1, outer.y1));
            cell.add(metal, Rect::new(outer.x0, outer.y0, s + over, outer.y1));
            cell.add(metal, Rect::new(right - over, outer.y0, outer.x1, outer.y1));
        }
        let mid = FRAME / 2 - TOPVIA_SIZE / 2;
        for strip in [
            Rect::new(0, -mid - TOPVIA_SIZE, width, -mid),
            Rect::new(0, height + mid, width, height + mid + TOPVIA_SIZE),
            Rect::new(width + mid, 0, width + mid + TOPVIA_SIZE, height),
        ] {
            cuts(&mut cell, TOPVIA1, TOPVIA_SIZE, FRAME_TOPVIA_SPACE, strip);
        }
        let (x0, x1) = spine_x(0);
        vias(&mut cell, VIA4, Rect::new(x0, outer.y0, x1, outer.y1));
        cell.terminal("vss", METAL5, Rect::new(outer.x0, outer.y0, s + M5_OVER_MIM, outer.y1));

        // where each track meets its spine, so that a parent may run Metal3 leftwards from there
        for (net, joint) in joints {
            cell.terminal(&net, METAL3, joint);
        }

        // top plates
        let (last_x, last_y) = origin(self.cols, self.rows);
        let sheet = Rect::new(px - TM1_OVERHANG, py - TM1_OVERHANG, last_x + s + TM1_OVERHANG, last_y + s + TM1_OVERHANG);
        cell.add(TOPMETAL1, sheet);
        cell.terminal("top", TOPMETAL1, sheet);

        cell.guarded.push(Guarded::Caps {
            group: name,
            cols: self.cols,
            rows: self.rows,
            pitch: (px, py),
            unit: (s, s),
            live: Rect::new(px, py, last_x + s, last_y + s),
        });
        Ok(Rc::new(cell))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bank(groups: &[(&str, usize)]) -> CapArray {
        CapArray { unit: BANK_UNIT, cols: 6, rows: 5, groups: groups.iter().map(|(n, c)| (n.to_string(), *c)).collect() }
    }

    const BANK: [(&str, usize); 5] = [("vss", 15), ("b0", 1), ("b1", 2), ("b2", 4), ("b3", 8)];

    #[test]
    fn the_bank_unit_gives_eight_fifteenths_of_a_picofarad() {
        assert_eq!(unit_side(8.0 / 15.0), BANK_UNIT);
        assert!((unit_pf(BANK_UNIT) - 0.533_451).abs() < 1e-6, "{}", unit_pf(BANK_UNIT));
        assert!((unit_pf(BANK_UNIT) * 15.0 / 8.0 - 1.0).abs() < 0.0005);
    }

    #[test]
    fn even_groups_centre_exactly_and_odd_ones_within_a_pitch() {
        let array = bank(&BANK);
        let nets = array.nets().unwrap();
        let (cols, rows) = (array.cols as i64, array.rows as i64);
        for (net, count) in BANK {
            let spots: Vec<(i64, i64)> = (0..array.rows)
                .flat_map(|r| (0..array.cols).map(move |c| (c, r)))
                .filter(|&(c, r)| nets[r][c] == net)
                .map(|(c, r)| (2 * c as i64 - (cols - 1), 2 * r as i64 - (rows - 1)))
                .collect();
            assert_eq!(spots.len(), count, "{net}");
            let (sx, sy) = spots.iter().fold((0, 0), |(a, b), (dx, dy)| (a + dx, b + dy));
            if count % 2 == 0 {
                assert_eq!((sx, sy), (0, 0), "{net} is off the centre");
            } else {
                // offsets are in half pitches
                let (mx, my) = (sx as f64 / count as f64 / 2.0, sy as f64 / count as f64 / 2.0);
                assert!(mx.hypot(my) <= 1.0, "{net} lies {mx}, {my} pitches from the centre");
            }
        }
    }

    #[test]
    fn the_order_of_the_groups_changes_nothing() {
        let mut reversed = BANK.to_vec();
        reversed.reverse();
        let shuffled = [BANK[2], BANK[4], BANK[0], BANK[3], BANK[1]];
        let first = bank(&BANK);
        assert_eq!(first.nets().unwrap(), bank(&reversed).nets().unwrap());
        assert_eq!(first.nets().unwrap(), bank(&shuffled).nets().unwrap());
        let (a, b) = (first.build().unwrap(), bank(&shuffled).build().unwrap());
        assert_eq!((a.name.as_str(), &a.ports, &a.devices, &a.shapes), (b.name.as_str(), &b.ports, &b.devices, &b.shapes));
    }

    #[test]
    fn the_lone_units_share_the_innermost_pair() {
        let nets = bank(&BANK).nets().unwrap();
        assert_eq!(nets[2][2], "b0");
        assert_eq!(nets[2][3], "vss");
        let rows: Vec<String> = nets.iter().rev().map(|row| row.join(" ")).collect();
        assert_eq!(
            rows,
            [
                "vss vss b3 b3 vss vss",
                "vss b3 b2 b1 b3 vss",
                "vss b2 b0 vss b2 vss",
                "vss b3 b1 b2 b3 vss",
                "vss vss b3 b3 vss vss",
            ]
        );
    }

    #[test]
    fn an_odd_array_gives_its_centre_to_the_smallest_odd_group() {
        let array = CapArray { unit: 5000, cols: 3, rows: 3, groups: vec![("a".into(), 1), ("b".into(), 3), ("c".into(), 5)] };
        let nets = array.nets().unwrap();
        assert_eq!(nets[1][1], "a");
        let count = |net: &str| nets.iter().flatten().filter(|n| *n == net).count();
        assert_eq!((count("a"), count("b"), count("c")), (1, 3, 5));
    }

    #[test]
    fn the_bank_has_its_units_dummies_and_ring() {
        let cell = bank(&BANK).build().unwrap();
        assert_eq!(cell.name, "cmim_u18805_6x5_1_2_4_8_15");
        let ports: Vec<_> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["top", "b0", "b1", "b2", "b3", "vss"]);
        let live: Vec<_> = cell.devices.iter().filter(|d| d.nets[0] == "top").collect();
        let dummies: Vec<_> = cell.devices.iter().filter(|d| d.nets == ["vss", "vss"]).collect();
        assert_eq!((live.len(), dummies.len()), (30, 26));
        assert!(cell.devices.iter().all(|d| d.size == Size::Cap { w: BANK_UNIT, l: BANK_UNIT }));
        assert_eq!(cell.flat_layer(MIM).len(), 56);
        let (px, py) = (BANK_UNIT + 1800, BANK_UNIT + 2250);
        let guarded = Guarded::Caps {
            group: cell.name.clone(),
            cols: 6,
            rows: 5,
            pitch: (px, py),
            unit: (BANK_UNIT, BANK_UNIT),
            live: Rect::new(px, py, 6 * px + BANK_UNIT, 5 * py + BANK_UNIT),
        };
        assert_eq!(cell.guarded, [guarded]);
        assert!(cell.shapes.iter().all(|s| s.rect.on_grid()));
    }

    #[test]
    fn each_track_meets_its_spine_where_a_parent_may_take_it() {
        let cell = bank(&BANK).build().unwrap();
        let nets = bank(&BANK).nets().unwrap();
        for (net, _) in BANK {
            let found: Vec<_> = cell.terminals.iter().filter(|t| t.port == net).collect();
            assert_eq!(found[0].layer, METAL4, "{net}: the spine must stay the first terminal");
            let rows = nets.iter().filter(|row| row.iter().any(|n| n == net)).count();
            let tracks: Vec<_> = found.iter().filter(|t| t.layer == METAL3).collect();
            assert_eq!(tracks.len(), rows, "{net}");
            assert!(tracks.iter().all(|t| found[0].rect.contains(&Rect::new(t.rect.x0, t.rect.y0, t.rect.x1, t.rect.y1)) || net == "vss"));
        }
    }

    #[test]
    fn every_mim_has_vmim_and_keeps_via4_away() {
        let cell = bank(&BANK).build().unwrap();
        let vmim = cell.flat_layer(VMIM);
        let via4 = cell.flat_layer(VIA4);
        for mim in cell.flat_layer(MIM) {
            let inside: Vec<_> = vmim.iter().filter(|v| mim.contains(v)).collect();
            assert_eq!(inside.len(), 225, "{mim}");
            assert!(inside.iter().all(|v| mim.grow(-MIM_OVER_TOPVIA).contains(v)));
            assert!(via4.iter().all(|v| !mim.grow(MIM_TO_VIA4).overlaps(v)), "a Via4 within 0.81 um of {mim}");
        }
        assert_eq!(vmim.len(), 56 * 225);
    }

    #[test]
    fn the_live_sheet_keeps_its_space_to_the_ring() {
        let cell = bank(&BANK).build().unwrap();
        let sheet = cell.terminals.iter().find(|t| t.port == "top").unwrap().rect;
        for ring in cell.flat_layer(TOPMETAL1).into_iter().filter(|r| *r != sheet) {
            assert!(!ring.overlaps(&sheet.grow(TM1_SPACE)), "{ring} within TM1.b of the sheet");
        }
    }

    #[test]
    fn bad_inputs_name_the_array_and_the_value() {
        let short = bank(&[("vss", 15), ("b0", 1), ("b1", 2), ("b2", 4), ("b3", 7)]).build().unwrap_err();
        assert_eq!(short, "cmim_u18805_6x5_1_2_4_7_15: the groups hold 29 units, not 6 x 5 = 30");
        let over = bank(&[("vss", 16), ("b0", 1), ("b1", 2), ("b2", 4), ("b3", 8)]).build().unwrap_err();
        assert!(over.contains("hold 31 units"), "{over}");
        let mut array = bank(&BANK);
        array.unit = 18_802;
        assert!(array.build().unwrap_err().contains("unit side 18802 nm must be on the grid"));
        array.unit = 0;
        assert!(array.build().unwrap_err().contains("unit side 0 nm"));
        let empty = CapArray { unit: BANK_UNIT, cols: 0, rows: 5, groups: vec![] }.build().unwrap_err();
        assert!(empty.contains("0 x 5 live units holds none"), "{empty}");
        let twice = bank(&[("vss", 15), ("b0", 1), ("b0", 2), ("b2", 4), ("b3", 8)]).build().unwrap_err();
        assert!(twice.contains("net b0 is given to two groups"), "{twice}");
        let none = bank(&[("vss", 15), ("b0", 0), ("b1", 3), ("b2", 4), ("b3", 8)]).build().unwrap_err();
        assert!(none.contains("group b0 holds no unit"), "{none}");
        let top = bank(&[("vss", 15), ("top", 1), ("b1", 2), ("b2", 4), ("b3", 8)]).build().unwrap_err();
        assert!(top.contains("net name 'top'"), "{top}");
    }

    #[test]
    fn sides_just_past_the_kit_limits_fail() {
        let one = |unit: Nm| CapArray { unit, cols: 1, rows: 1, groups: vec![("a".into(), 1)] }.build();
        assert_eq!(least_side(), 1520);
        let small = one(1515).unwrap_err();
        assert!(small.contains("unit side 1515 nm must be on the grid and at least 1520 nm"), "{small}");
        assert!(one(1520).is_ok());
        assert!(one(75_000).is_ok());
        assert!(one(75_005).unwrap_err().contains("more MIM than MIM.g allows"));
    }

    #[test]
    fn too_many_tracks_for_a_small_unit_fail() {
        let groups: Vec<(String, usize)> = (0..4).map(|k| (format!("n{k}"), 1)).collect();
        let crowded = CapArray { unit: 4395, cols: 2, rows: 2, groups: groups.clone() }.build().unwrap_err();
        assert!(crowded.contains("4 bottom-plate tracks do not fit under a unit of 4395 nm"), "{crowded}");
        assert!(CapArray { unit: 4400, cols: 2, rows: 2, groups }.build().is_ok());
    }
}
