//! The bit tile of the via-programmed NOR ROM.
//!
//! The tile's origin lies on its source line, at the left edge. The word line is the horizontal gate
//! in GatPoly, the bit line runs vertically on Metal2 through the middle of the tile, and the vss strap
//! runs horizontally on Metal1 over the source contacts. A tile placed mirrored below the same source
//! line shares its source diffusion, contacts and strap, so the tiler pairs its rows that way.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Model, Size};
use crate::geometry::{on_grid, snap_down, snap_up, Nm, Rect, GRID};
use crate::tech::*;

// drawn distances, up from the source line
const SOURCE_HALF: Nm = CONT_SIZE / 2 + ACTIV_CONT_TO_POLY; // 190, the source region and its strap
const SIDE: Nm = HV_GATE_SPACE / 2; // Activ to the tile's left and right edges
const BIT_LINE: Nm = 300;
const DRAIN_PAD_HEIGHT: Nm = CONT_SIZE + 2 * M1_ENDCAP_CONT;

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
}
