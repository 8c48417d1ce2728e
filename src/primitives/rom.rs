//! The bit tile of the via-programmed NOR ROM, and the row that precharges its bit lines.
//!
//! The tile's origin lies on its source line, at the left edge. The word line is the horizontal gate
//! in GatPoly, the bit line runs vertically on Metal2 through the middle of the tile, and the vss strap
//! runs horizontally on Metal1 over the source contacts. A tile placed mirrored below the same source
//! line shares its source diffusion, contacts and strap, so the tiler pairs its rows that way.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Model, Size};
use crate::geometry::{bounds, on_grid, snap_down, snap_up, Nm, Rect, GRID};
use crate::primitives::mos::spread;
use crate::tiler::place;
use crate::tech::*;

// drawn distances, up from the source line, in the tile and in a precharge finger
const SOURCE_HALF: Nm = CONT_SIZE / 2 + ACTIV_CONT_TO_POLY; // 190, the source region and its strap
const SIDE: Nm = HV_GATE_SPACE / 2; // Activ to the tile's left and right edges
const BIT_LINE: Nm = 300;
const DRAIN_PAD_HEIGHT: Nm = CONT_SIZE + 2 * M1_ENDCAP_CONT;

/// Metal1 on the contact at the left end of a word line or a precharge gate, long enough for a via at
/// its far end.
pub const GATE_PAD: Nm = 580;
/// Metal1 of a vss or vdd line beyond the right edge of its row, where the parent feeds it.
pub const STRAP_END: Nm = 500;

/// One bit cell: an hv NMOS of one finger, `w` wide and `l` long.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Tile {
    pub w: Nm,
    pub l: Nm,
}

impl Tile {
    pub fn new(w: Nm, l: Nm) -> Result<Tile, String> {
        let tile = Tile { w, l };
        let who = tile.cell_name(true);
        if l < HV_NMOS_LMIN || !on_grid(l) {
            return Err(format!("{who}: gate length {l} nm is under the hv minimum or off the grid"));
        }
        // an even pitch puts the bit line and its via on the grid
        if w < 500 || w % (2 * GRID) != 0 {
            return Err(format!("{who}: width {w} nm is under 0.5 um or not a multiple of 10 nm"));
        }
        Ok(tile)
    }

    pub fn cell_name(&self, bit: bool) -> String {
        format!("rombit{}_w{}_l{}", u8::from(bit), self.w, self.l)
    }

    /// The tile's outline: columns abut at the first, rows at the second.
    pub fn pitch(&self) -> (Nm, Nm) {
        let (_, top) = self.drain_contacts();
        (self.w + HV_GATE_SPACE, top + CONT_IN_ACTIV + ACTIV_SPACE / 2)
    }

    /// The gate, which is the word line, from its lower to its upper edge.
    pub fn word_line(&self) -> (Nm, Nm) {
        (SOURCE_HALF, SOURCE_HALF + self.l)
    }

    /// The vss strap on Metal1, centred on the source line.
    pub fn strap(&self) -> (Nm, Nm) {
        (-SOURCE_HALF, SOURCE_HALF)
    }

    /// The bit line on Metal2, from its left to its right edge.
    pub fn bit_line(&self) -> (Nm, Nm) {
        let centre = self.pitch().0 / 2;
        (centre - BIT_LINE / 2, centre + BIT_LINE / 2)
    }

    /// The Activ, in x from its left edge to its right edge.
    pub fn activ_x(&self) -> (Nm, Nm) {
        (SIDE, SIDE + self.w)
    }

    fn drain_contacts(&self) -> (Nm, Nm) {
        let bottom = self.word_line().1 + ACTIV_CONT_TO_POLY;
        (bottom, bottom + CONT_SIZE)
    }

    /// Contacts across the Activ, centred, at least one.
    fn contacts_x(&self) -> Vec<Nm> {
        let (from, to) = (SIDE + CONT_IN_ACTIV, SIDE + self.w - CONT_IN_ACTIV);
        let pitch = CONT_SIZE + CONT_SPACE;
        let count = ((to - from - CONT_SIZE) / pitch + 1).max(1);
        let used = CONT_SIZE + (count - 1) * pitch;
        let start = from + snap_down((to - from - used).div_euclid(2));
        (0..count).map(|k| start + k * pitch).collect()
    }

    /// A tile that stores `bit`. A 1 joins the drain to the bit line through a Via1. A 0 leaves the
    /// via out, and the drain stays on a net of its own. Ports bl, wl, vss.
    pub fn build(&self, bit: bool) -> Result<Rc<Cell>, String> {
        let mut cell = Cell::new(self.cell_name(bit));
        for port in ["bl", "wl", "vss"] {
            cell.port(port, Direction::InOut);
        }
        let drain = if bit { "bl" } else { "drain" };
        cell.device("M", Model::HvNmos, Size::Mos { w: self.w, l: self.l, fingers: 1 }, &[drain, "wl", "vss", "vss"]);

        let (px, py) = self.pitch();
        let (ax0, ax1) = self.activ_x();
        let (g0, g1) = self.word_line();
        let (d0, d1) = self.drain_contacts();
        let source = (-CONT_SIZE / 2, CONT_SIZE / 2);
        let activ = Rect::new(ax0, source.0 - CONT_IN_ACTIV, ax1, d1 + CONT_IN_ACTIV);
        cell.add(ACTIV, activ);
        let gate = Rect::new(0, g0, px, g1);
        cell.add(GATPOLY, gate);
        cell.terminal("wl", GATPOLY, gate);
        let xs = self.contacts_x();
        for &x in &xs {
            cell.add(CONT, Rect::new(x, source.0, x + CONT_SIZE, source.1));
            cell.add(CONT, Rect::new(x, d0, x + CONT_SIZE, d1));
        }

        // source strap, drain pad and bit line
        let (s0, s1) = self.strap();
        let strap = Rect::new(0, s0, px, s1);
        cell.add(METAL1, strap);
        cell.terminal("vss", METAL1, strap);
        let centre = px / 2;
        let via_y = (d0 + d1) / 2 - VIA_SIZE / 2;
        let pad_x0 = (xs[0] - M1_ENDCAP_CONT).min(centre - VIA_SIZE / 2 - VIA_ENDCAP);
        let pad_x1 = (xs[xs.len() - 1] + CONT_SIZE + M1_ENDCAP_CONT).max(centre + VIA_SIZE / 2 + VIA_ENDCAP);
        let pad_top = d1 + M1_ENDCAP_CONT;
        let height = DRAIN_PAD_HEIGHT.max(snap_up((M1_AREA / (pad_x1 - pad_x0) as i128) as Nm + 1));
        let pad = Rect::new(pad_x0, pad_top - height, pad_x1, pad_top);
        if pad.y0 - s1 < M1_WIDE_SPACE || 2 * (py - pad.y1) < M1_SPACE {
            return Err(format!("{}: the drain pad {} leaves too little Metal1 space", cell.name, pad));
        }
        cell.add(METAL1, pad);
        let (b0, b1) = self.bit_line();
        let bit_line = Rect::new(b0, 0, b1, py);
        cell.add(METAL2, bit_line);
        cell.terminal("bl", METAL2, bit_line);
        if bit {
            cell.add(VIA1, Rect::new(centre - VIA_SIZE / 2, via_y, centre + VIA_SIZE / 2, via_y + VIA_SIZE));
        }

        // the gate's ends lie on the tile's sides, so the oxide covers them by its gate rule
        cell.add(THICKGATEOX, Rect::new(ax0 - TGO_OVER_GATE, activ.y0 - TGO_OVER_ACTIV, ax1 + TGO_OVER_GATE, activ.y1 + TGO_OVER_ACTIV));
        cell.outline = Some(Rect::new(0, 0, px, py));
        Ok(Rc::new(cell))
    }
}

/// One precharge PMOS for each bit line of an array of `tile`, drawn at the array's column pitch so
/// that the bit lines run straight through. Each finger is a row of the same kind as the array's, its
/// gate horizontal, and rows pair about a shared vdd line. Ports bl0.., pre, vdd.
pub fn precharge(tile: &Tile, columns: usize, (w, l, fingers): (Nm, Nm, usize)) -> Result<Rc<Cell>, String> {
    let name = format!("precharge{columns}_pitch{}_w{w}_l{l}_f{fingers}", tile.pitch().0);
    let finger = if fingers == 0 { 0 } else { w / fingers as Nm };
    if fingers == 0 || finger * fingers as Nm != w || finger % 10 != 0 || finger < 500 || finger > tile.w {
        return Err(format!("{name}: {fingers} fingers of {w} nm make no finger from 0.5 um to the bit width of {} nm in steps of 10 nm", tile.w));
    }
    if l < HV_PMOS_LMIN || !on_grid(l) {
        return Err(format!("{name}: gate length {l} nm is under the hv minimum or off the grid"));
    }
    if columns == 0 {
        return Err(format!("{name}: no bit lines to precharge"));
    }
    let (px, _) = tile.pitch();
    let (g0, g1) = (SOURCE_HALF, SOURCE_HALF + l);
    let (d0, d1) = (g1 + ACTIV_CONT_TO_POLY, g1 + ACTIV_CONT_TO_POLY + CONT_SIZE);
    let py = d1 + CONT_IN_ACTIV + ACTIV_SPACE / 2;
    let (ax0, ax1) = ((px - finger) / 2, (px + finger) / 2);

    let mut cell = Cell::new(name);
    for c in 0..columns {
        cell.port(&format!("bl{c}"), Direction::InOut);
    }
    cell.port("pre", Direction::Input);
    cell.port("vdd", Direction::Supply);
    for c in 0..columns {
        let bl = format!("bl{c}");
        cell.device(&format!("MP{c}"), Model::HvPmos, Size::Mos { w, l, fingers: fingers as u32 }, &[&bl, "pre", "vdd", "vdd"]);
    }

    // one finger in each column of each row
    let activ = Rect::new(ax0, -CONT_SIZE / 2 - CONT_IN_ACTIV, ax1, d1 + CONT_IN_ACTIV);
    let xs = spread(ax0 + CONT_IN_ACTIV, ax1 - CONT_IN_ACTIV);
    let centre = px / 2;
    let pad_x0 = (xs[0] - M1_ENDCAP_CONT).min(centre - VIA_SIZE / 2 - VIA_ENDCAP);
    let pad_x1 = (xs[xs.len() - 1] + CONT_SIZE + M1_ENDCAP_CONT).max(centre + VIA_SIZE / 2 + VIA_ENDCAP);
    let height = (CONT_SIZE + 2 * M1_ENDCAP_CONT).max(snap_up((M1_AREA / (pad_x1 - pad_x0) as i128) as Nm + 1));
    let drain_pad = Rect::new(pad_x0, d1 + M1_ENDCAP_CONT - height, pad_x1, d1 + M1_ENDCAP_CONT);
    let via_y = (d0 + d1) / 2 - VIA_SIZE / 2;
    let via = Rect::new(centre - VIA_SIZE / 2, via_y, centre + VIA_SIZE / 2, via_y + VIA_SIZE);
    let (b0, b1) = tile.bit_line();
    let mut activs = Vec::new();
    for r in 0..fingers {
        for c in 0..columns {
            let at = place((px, py), r, c);
            cell.add(ACTIV, at.rect(&activ));
            activs.push(at.rect(&activ));
            for &x in &xs {
                cell.add(CONT, at.rect(&Rect::new(x, -CONT_SIZE / 2, x + CONT_SIZE, CONT_SIZE / 2)));
                cell.add(CONT, at.rect(&Rect::new(x, d0, x + CONT_SIZE, d1)));
            }
            cell.add(METAL1, at.rect(&drain_pad));
            cell.add(VIA1, at.rect(&via));
        }
    }

    // gates with their contacts at the left, vdd lines fed at the right
    let gate_y = snap_down((g0 + g1) / 2);
    let pad = Rect::new(-M1_WIDE_SPACE - GATE_PAD, gate_y - 150, -M1_WIDE_SPACE, gate_y + 150);
    let cont_x1 = (pad.x1 - M1_ENDCAP_CONT).min(ax0 - POLY_CONT_TO_ACTIV);
    let cont = Rect::new(cont_x1 - CONT_SIZE, gate_y - CONT_SIZE / 2, cont_x1, gate_y + CONT_SIZE / 2);
    let right = columns as Nm * px;
    let gate = Rect::new(cont.x0 - CONT_IN_POLY, g0, right - px + ax1 + POLY_ENDCAP, g1);
    for r in 0..fingers {
        let at = place((px, py), r, 0);
        cell.add(GATPOLY, at.rect(&gate));
        cell.add(CONT, at.rect(&cont));
        cell.add(METAL1, at.rect(&pad));
        cell.terminal("pre", METAL1, at.rect(&pad));
        if r % 2 == 1 || r + 1 == fingers {
            cell.add(METAL1, at.rect(&Rect::new(0, -SOURCE_HALF, right, SOURCE_HALF)));
            let end = at.rect(&Rect::new(right, -SOURCE_HALF, right + STRAP_END, SOURCE_HALF));
            cell.add(METAL1, end);
            cell.terminal("vdd", METAL1, end);
        }
    }
    let top = (2 * fingers.div_ceil(2)) as Nm * py;
    for c in 0..columns {
        let line = Rect::new(c as Nm * px + b0, 0, c as Nm * px + b1, top);
        cell.add(METAL2, line);
        cell.terminal(&format!("bl{c}"), METAL2, line);
    }

    // implant and oxide
    let devices = bounds(&activs).expect("at least one finger");
    cell.add(PSD, devices.grow(PSD_OVER_HV_PGATE));
    cell.add(THICKGATEOX, devices.grow(TGO_OVER_GATE));
    cell.outline = Some(Rect::new(0, 0, right, top));
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_pitch_of_a_one_micron_tile() {
        let tile = Tile::new(1000, 450).unwrap();
        assert_eq!(tile.pitch(), (1250, 1085));
        let cell = tile.build(true).unwrap();
        assert_eq!(cell.outline, Some(Rect::new(0, 0, 1250, 1085)));
        assert!(cell.flat_shapes().iter().all(|s| s.rect.on_grid()));
    }

    #[test]
    fn a_one_joins_the_drain_to_the_bit_line() {
        let tile = Tile::new(1000, 450).unwrap();
        let one = tile.build(true).unwrap();
        assert_eq!(one.name, "rombit1_w1000_l450");
        assert_eq!(one.devices[0].nets, ["bl", "wl", "vss", "vss"]);
        assert_eq!(one.flat_layer(VIA1).len(), 1);
        let zero = tile.build(false).unwrap();
        assert_eq!(zero.name, "rombit0_w1000_l450");
        assert_eq!(zero.devices[0].nets, ["drain", "wl", "vss", "vss"]);
        assert!(zero.flat_layer(VIA1).is_empty());
    }

    #[test]
    fn only_the_via_tells_the_bits_apart() {
        let tile = Tile::new(1000, 450).unwrap();
        let without = |cell: Rc<Cell>| cell.flat_shapes().into_iter().filter(|s| s.layer != VIA1).collect::<Vec<_>>();
        assert_eq!(without(tile.build(true).unwrap()), without(tile.build(false).unwrap()));
    }

    #[test]
    fn the_drain_pad_meets_the_metal1_area_on_a_narrow_tile() {
        let cell = Tile::new(500, 450).unwrap().build(true).unwrap();
        let area: i128 = cell.flat_layer(METAL1).iter().map(|r| r.width() as i128 * r.height() as i128).min().unwrap();
        assert!(area >= M1_AREA, "{area}");
    }

    #[test]
    fn sizes_outside_the_rules_are_refused() {
        assert!(Tile::new(1000, 445).unwrap_err().contains("gate length 445 nm"));
        assert!(Tile::new(495, 450).unwrap_err().contains("width 495 nm"));
        assert!(Tile::new(1005, 450).unwrap_err().contains("width 1005 nm"));
        assert!(Tile::new(500, 450).is_ok());
    }

    #[test]
    fn each_bit_line_has_one_precharge_device() {
        let tile = Tile::new(1000, 450).unwrap();
        let cell = precharge(&tile, 9, (2000, 450, 2)).unwrap();
        assert_eq!(cell.name, "precharge9_pitch1250_w2000_l450_f2");
        assert_eq!(cell.devices.len(), 9);
        assert_eq!(cell.devices[8].nets, ["bl8", "pre", "vdd", "vdd"]);
        assert_eq!(cell.devices[0].size, Size::Mos { w: 2000, l: 450, fingers: 2 });
        assert_eq!(cell.flat_layer(VIA1).len(), 18);
        assert_eq!(cell.outline.unwrap().width(), 9 * tile.pitch().0);
    }

    #[test]
    fn a_precharge_finger_wider_than_the_bit_fails() {
        let tile = Tile::new(1000, 450).unwrap();
        assert!(precharge(&tile, 9, (1000, 450, 1)).is_ok());
        let wide = precharge(&tile, 9, (2010, 450, 2)).unwrap_err();
        assert_eq!(wide, "precharge9_pitch1250_w2010_l450_f2: 2 fingers of 2010 nm make no finger from 0.5 um to the bit width of 1000 nm in steps of 10 nm");
        assert!(precharge(&tile, 9, (2000, 450, 0)).is_err());
        assert!(precharge(&tile, 9, (2000, 395, 2)).unwrap_err().contains("gate length 395 nm"));
    }

    #[test]
    fn an_odd_finger_count_feeds_its_last_row_on_a_vdd_line_of_its_own() {
        let tile = Tile::new(1000, 450).unwrap();
        let vdd_lines = |fingers: usize| {
            let cell = precharge(&tile, 4, (1000 * fingers as Nm, 450, fingers)).unwrap();
            (cell.terminals.iter().filter(|t| t.port == "vdd").count(), cell.terminals.iter().filter(|t| t.port == "pre").count())
        };
        assert_eq!(vdd_lines(1), (1, 1));
        assert_eq!(vdd_lines(2), (1, 2));
        assert_eq!(vdd_lines(3), (2, 3));
    }

    #[test]
    fn the_precharge_row_is_named_from_its_pitch_and_spans_it() {
        let narrow = Tile::new(500, 450).unwrap();
        let cell = precharge(&narrow, 2, (500, 400, 1)).unwrap();
        assert_eq!(cell.name, "precharge2_pitch750_w500_l400_f1");
        let outline = cell.outline.unwrap();
        assert_eq!((outline.x0, outline.y0, outline.x1), (0, 0, 1500));
        let lines: Vec<Rect> = cell.terminals.iter().filter(|t| t.port.starts_with("bl")).map(|t| t.rect).collect();
        assert_eq!(lines.iter().map(|r| (r.x0, r.x1)).collect::<Vec<_>>(), [(225, 525), (975, 1275)]);
        assert!(lines.iter().all(|r| r.y0 == 0 && r.y1 == outline.y1));
        assert!(cell.flat_shapes().iter().all(|s| s.rect.on_grid()));
        assert_eq!(precharge(&narrow, 0, (500, 450, 1)).unwrap_err(), "precharge0_pitch750_w500_l450_f1: no bit lines to precharge");
    }
}
