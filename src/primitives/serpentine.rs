//! A poly resistor serpentine is a set of straight bars side by side, joined end to end on Metal1.

use std::rc::Rc;

use crate::cell::{Cell, Direction, Model, Size};
use crate::geometry::{on_grid, Nm, Rect};
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Rhigh,
    Rppd,
}

impl Kind {
    pub fn model(&self) -> Model {
        match self {
            Kind::Rhigh => Model::Rhigh,
            Kind::Rppd => Model::Rppd,
        }
    }

    pub fn name(&self) -> &'static str {
        self.model().spice_name()
    }

    fn sheet(&self) -> (f64, Nm, f64) {
        match self {
            Kind::Rhigh => (RHIGH_SHEET, RHIGH_WIDTH_DELTA, RHIGH_CONTACT),
            Kind::Rppd => (RPPD_SHEET, RPPD_WIDTH_DELTA, RPPD_CONTACT),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Serpentine {
    pub kind: Kind,
    pub w: Nm,
    /// Body length of one bar, between its salicide blocks.
    pub l: Nm,
    pub bars: usize,
}

pub const BAR_PITCH: Nm = 1000;
const HEAD: Nm = RES_SALBLOCK_TO_CONT + CONT_SIZE + CONT_IN_POLY; // poly beyond the body at each end
const PAD_INSET: Nm = 20;

impl Serpentine {
    /// The fewest bars of length `l` that reach `ohms` at the typical sheet resistance.
    pub fn for_resistance(kind: Kind, w: Nm, l: Nm, ohms: f64) -> Serpentine {
        let one = Serpentine { kind, w, l, bars: 1 }.ohms();
        Serpentine { kind, w, l, bars: (ohms / one).round().max(1.0) as usize }
    }

    /// Typical resistance: the body over its electrical width, plus two contact heads a bar.
    pub fn ohms(&self) -> f64 {
        let (sheet, delta, contact) = self.kind.sheet();
        let width = self.w as f64 / 1000.0;
        let electrical = (self.w + delta) as f64 / 1000.0;
        self.bars as f64 * (sheet * self.l as f64 / 1000.0 / electrical + 2.0 * contact / width)
    }

    pub fn squares(&self) -> f64 {
        self.bars as f64 * self.l as f64 / self.w as f64
    }

    pub fn cell_name(&self) -> String {
        format!("serp_{}_w{}_l{}_n{}", self.kind.name(), self.w, self.l, self.bars)
    }

    pub fn build(&self) -> Result<Rc<Cell>, String> {
        let name = self.cell_name();
        if self.w < RES_POLY_WIDTH || !on_grid(self.w) || self.w > BAR_PITCH - 500 {
            return Err(format!("{name}: bar width {} nm must be on the grid, from 0.5 um to {} um", self.w, (BAR_PITCH - 500) / 1000));
        }
        if self.l < RES_SALBLOCK_LENGTH || !on_grid(self.l) {
            return Err(format!("{name}: bar length {} nm is under 0.5 um or off the grid", self.l));
        }
        if self.bars == 0 {
            return Err(format!("{name}: a serpentine needs at least one bar"));
        }
        let mut cell = Cell::new(name);
        cell.port("a", Direction::InOut);
        cell.port("b", Direction::InOut);
        cell.port("bn", Direction::Supply);
        let nodes: Vec<String> =
            (0..=self.bars).map(|k| if k == 0 { "a".into() } else if k == self.bars { "b".into() } else { format!("n{k}") }).collect();
        for k in 0..self.bars {
            cell.device(&format!("R{k}"), self.kind.model(), Size::Res { w: self.w, l: self.l }, &[&nodes[k], &nodes[k + 1], "bn"]);
        }

        let (w, l) = (self.w, self.l);
        let right = (self.bars as Nm - 1) * BAR_PITCH + w;
        let cont_x = w / 2 - CONT_SIZE / 2;
        let low_cont = -RES_SALBLOCK_TO_CONT - CONT_SIZE;
        let high_cont = l + RES_SALBLOCK_TO_CONT;
        for k in 0..self.bars as Nm {
            let x = k * BAR_PITCH;
            cell.add(GATPOLY, Rect::new(x, -HEAD, x + w, l + HEAD));
            cell.add(POLYRES, Rect::new(x, 0, x + w, l));
            for y in [low_cont, high_cont] {
                cell.add(CONT, Rect::new(x + cont_x, y, x + cont_x + CONT_SIZE, y + CONT_SIZE));
            }
        }
        // bar k is joined to bar k + 1 at the top for even k and at the bottom for odd k
        let pad = |cell: &mut Cell, from: Nm, to: Nm, high: bool| {
            let y = if high { high_cont } else { low_cont };
            let rect = Rect::new(from * BAR_PITCH + PAD_INSET, y - M1_ENDCAP_CONT, to * BAR_PITCH + w - PAD_INSET, y + CONT_SIZE + M1_ENDCAP_CONT);
            cell.add(METAL1, rect);
            rect
        };
        let first = pad(&mut cell, 0, 0, false);
        cell.terminal("a", METAL1, first);
        for k in 0..self.bars as Nm - 1 {
            pad(&mut cell, k, k + 1, k % 2 == 0);
        }
        let last = self.bars as Nm - 1;
        let end = pad(&mut cell, last, last, last % 2 == 0);
        cell.terminal("b", METAL1, end);

        let implant = Rect::new(-RES_IMPLANT_OVER_POLY, -HEAD - RES_IMPLANT_OVER_POLY, right + RES_IMPLANT_OVER_POLY, l + HEAD + RES_IMPLANT_OVER_POLY);
        cell.add(PSD, implant);
        if self.kind == Kind::Rhigh {
            cell.add(NSD, implant);
        }
        cell.add(EXTBLOCK, implant.grow(RES_EXTBLOCK_OVER_POLY - RES_IMPLANT_OVER_POLY));
        cell.add(SALBLOCK, Rect::new(-SALBLOCK_OVER_POLY, 0, right + SALBLOCK_OVER_POLY, l));
        Ok(Rc::new(cell))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_megohm_of_rhigh_has_the_expected_bars_and_squares() {
        let s = Serpentine::for_resistance(Kind::Rhigh, 500, 18_000, 1.0e6);
        assert_eq!(s.bars, 17);
        assert!((s.squares() - 612.0).abs() < 1e-9);
        let cell = s.build().unwrap();
        assert_eq!(cell.devices.len(), 17);
        assert_eq!(cell.flat_layer(POLYRES).len(), 17);
        // 17 bars of 58.3 kohm and two heads of 160 ohm each
        assert!((s.ohms() - 996_300.0).abs() < 500.0, "{}", s.ohms());
    }

    #[test]
    fn bars_chain_from_a_to_b() {
        let cell = Serpentine { kind: Kind::Rppd, w: 500, l: 2000, bars: 3 }.build().unwrap();
        let nets: Vec<_> = cell.devices.iter().map(|d| (d.nets[0].clone(), d.nets[1].clone())).collect();
        assert_eq!(nets, vec![("a".into(), "n1".into()), ("n1".into(), "n2".into()), ("n2".into(), "b".into())]);
        assert!(cell.flat_layer(NSD).is_empty(), "rppd takes no nSD");
    }
}
