//! Rows and columns of tiles placed by their outlines, with the straps that run through them.

use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::geometry::{bounds, snap_down, Nm, Place, Rect};
use crate::primitives::rom::{Tile, GATE_PAD, STRAP_END};
use crate::spec::WORDS;
use crate::tech::*;

/// Bits in rows and columns: row r is read by word line r, column c drives bit line c.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pattern {
    bits: Vec<Vec<bool>>,
}

impl Pattern {
    /// Reads one row a line, written as 0 and 1 from column 0 on. Blank lines and spaces around a
    /// row are skipped.
    pub fn parse(who: &str, text: &str) -> Result<Pattern, String> {
        let mut bits: Vec<Vec<bool>> = Vec::new();
        for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
            let r = bits.len();
            let row = line
                .chars()
                .enumerate()
                .map(|(c, bit)| match bit {
                    '0' => Ok(false),
                    '1' => Ok(true),
                    other => Err(format!("{who}: row {r} of the pattern holds {other:?} in column {c}, where only 0 or 1 may stand")),
                })
                .collect::<Result<Vec<bool>, String>>()?;
            bits.push(row);
        }
        Pattern::new(who, bits)
    }

    pub fn new(who: &str, bits: Vec<Vec<bool>>) -> Result<Pattern, String> {
        if bits.is_empty() || bits[0].is_empty() {
            return Err(format!("{who}: the pattern holds no bits"));
        }
        for (r, row) in bits.iter().enumerate() {
            if row.len() != bits[0].len() {
                return Err(format!("{who}: row {r} of the pattern has {} bits where row 0 has {}", row.len(), bits[0].len()));
            }
        }
        Ok(Pattern { bits })
    }

    pub fn rows(&self) -> usize {
        self.bits.len()
    }

    pub fn columns(&self) -> usize {
        self.bits[0].len()
    }

    pub fn bit(&self, row: usize, column: usize) -> bool {
        self.bits[row][column]
    }

    pub fn row(&self, row: usize) -> &[bool] {
        &self.bits[row]
    }

    pub fn ones(&self) -> usize {
        self.bits.iter().flatten().filter(|b| **b).count()
    }

    pub fn complement(&self) -> Pattern {
        Pattern { bits: self.bits.iter().map(|row| row.iter().map(|b| !b).collect()).collect() }
    }

    /// Each row in hexadecimal, column 0 the most significant bit, for the cell's name.
    pub fn code(&self) -> String {
        let digits = self.columns().div_ceil(4);
        self.bits
            .iter()
            .map(|row| {
                let value = row.iter().fold(0u128, |acc, b| acc << 1 | u128::from(*b));
                format!("{value:0digits$x}")
            })
            .collect()
    }
}

/// Bits of one trim word: the load code in the low half and its complement, the check nibble, in the
/// high half.
pub const CODE_BITS: usize = 4;

/// The trim ROM's pattern: row w holds word w, column b its bit b, from the codes of spec.toml. Each
/// code fills bits 3 to 0 and its complement bits 7 to 4. A last column of ones is the replica.
pub fn trim_words(who: &str, codes: &[u32]) -> Result<Pattern, String> {
    if codes.len() != WORDS {
        return Err(format!("{who}: {} codes given where the ROM holds {WORDS} words", codes.len()));
    }
    let top = (1u32 << CODE_BITS) - 1;
    let mut bits = Vec::new();
    for (w, &code) in codes.iter().enumerate() {
        if code > top {
            return Err(format!("{who}: code {code} of word {w} is over {top}"));
        }
        let word = (!code & top) << CODE_BITS | code;
        let mut row: Vec<bool> = (0..2 * CODE_BITS).map(|b| word >> b & 1 == 1).collect();
        row.push(true);
        bits.push(row);
    }
    Pattern::new(who, bits)
}

/// The most that a vss strap may drop, in volts, between its fed end and its far cell.
pub const STRAP_DROP_LIMIT: f64 = 0.1;

/// The drop along a vss strap, in volts, with every cell of a row conducting the greatest saturation
/// current of the kit and the strap fed at its right end only.
pub fn strap_drop(tile: &Tile, columns: usize) -> f64 {
    let (pitch, _) = tile.pitch();
    let (s0, s1) = tile.strap();
    let ohms = METAL1_SHEET_MAX * pitch as f64 / (s1 - s0) as f64;
    let amps = HV_NMOS_IDSAT_MAX * 1e-6 * tile.w as f64 / 1000.0;
    let n = columns as f64;
    amps * ohms * n * (n + 1.0) / 2.0
}

/// Where a tile of the grid lies. Rows pair about a shared source line, the even row mirrored below
/// it and the odd row above it.
pub fn place(pitch: (Nm, Nm), row: usize, column: usize) -> Place {
    let x = column as Nm * pitch.0;
    let y = (2 * (row / 2) + 1) as Nm * pitch.1;
    if row % 2 == 0 {
        Place::mirrored(x, y)
    } else {
        Place::at(x, y)
    }
}

/// A ROM array and the bounding box of each row of its tiles.
pub struct Array {
    pub cell: Rc<Cell>,
    pub rows: Vec<Rect>,
}

/// The array of a pattern, a tile of `tile` in every place. Ports wl0.., bl0.., vss.
///
/// Word lines are contacted at the left end and reached on Metal1 there. Bit lines are reached
/// anywhere along their Metal2. Each vss strap runs out to the right on Metal1, where it must be fed.
pub fn rom(tile: &Tile, pattern: &Pattern) -> Result<Array, String> {
    let (rows, columns) = (pattern.rows(), pattern.columns());
    let name = format!("rom{rows}x{columns}_w{}_l{}_{}", tile.w, tile.l, pattern.code());
    let drop = strap_drop(tile, columns);
    if drop > STRAP_DROP_LIMIT {
        return Err(format!(
            "{name}: {columns} columns drop {:.0} mV along a vss strap, over the {:.0} mV that the straps allow",
            drop * 1e3,
            STRAP_DROP_LIMIT * 1e3
        ));
    }
    let tiles = [tile.build(false)?, tile.build(true)?];
    let pitch = tiles[0].outline.ok_or_else(|| format!("{}: the tile has no outline", tiles[0].name))?;
    let pitch = (pitch.width(), pitch.height());

    let mut cell = Cell::new(name);
    for r in 0..rows {
        cell.port(&format!("wl{r}"), Direction::Input);
    }
    for c in 0..columns {
        cell.port(&format!("bl{c}"), Direction::InOut);
    }
    cell.port("vss", Direction::Supply);

    // tiles
    let mut row_bounds = Vec::new();
    for r in 0..rows {
        for c in 0..columns {
            let tile_cell = &tiles[usize::from(pattern.bit(r, c))];
            let (bl, wl) = (format!("bl{c}"), format!("wl{r}"));
            cell.place(&format!("b{r}_{c}"), tile_cell, place(pitch, r, c), &[&bl, &wl, "vss"]);
        }
        let ends = [place(pitch, r, 0).rect(&tiles[0].bbox()), place(pitch, r, columns - 1).rect(&tiles[0].bbox())];
        row_bounds.push(bounds(&ends).expect("two ends"));
    }

    // word line contacts at the left, poly end caps at the right
    let (g0, g1) = tile.word_line();
    let gate_y = snap_down((g0 + g1) / 2);
    let pad = Rect::new(-M1_WIDE_SPACE - GATE_PAD, gate_y - 150, -M1_WIDE_SPACE, gate_y + 150);
    let cont_x1 = (pad.x1 - M1_ENDCAP_CONT).min(tile.activ_x().0 - POLY_CONT_TO_ACTIV);
    let cont = Rect::new(cont_x1 - CONT_SIZE, gate_y - CONT_SIZE / 2, cont_x1, gate_y + CONT_SIZE / 2);
    let head = Rect::new(cont.x0 - CONT_IN_POLY, g0, 0, g1);
    let (s0, s1) = tile.strap();
    let right = columns as Nm * pitch.0;
    let cap = Rect::new(0, g0, tile.activ_x().1 - pitch.0 + POLY_ENDCAP, g1);
    for r in 0..rows {
        let left = place(pitch, r, 0);
        cell.add(GATPOLY, left.rect(&head));
        cell.add(CONT, left.rect(&cont));
        cell.add(METAL1, left.rect(&pad));
        cell.terminal(&format!("wl{r}"), METAL1, left.rect(&pad));
        let far = place(pitch, r, columns);
        cell.add(GATPOLY, far.rect(&cap));
        if r % 2 == 1 || r + 1 == rows {
            let strap = far.rect(&Rect::new(0, s0, STRAP_END, s1));
            cell.add(METAL1, strap);
            cell.terminal("vss", METAL1, strap);
        }
    }
    let (b0, b1) = tile.bit_line();
    for c in 0..columns {
        let x = c as Nm * pitch.0;
        cell.terminal(&format!("bl{c}"), METAL2, Rect::new(x + b0, 0, x + b1, rows as Nm * pitch.1));
    }
    cell.outline = Some(Rect::new(0, 0, right, rows as Nm * pitch.1));
    Ok(Array { cell: Rc::new(cell), rows: row_bounds })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeSet;

    fn tile() -> Tile {
        Tile::new(1000, 450).unwrap()
    }

    fn vias(array: &Array) -> BTreeSet<(Nm, Nm)> {
        array.cell.flat_layer(VIA1).iter().map(|r| (r.x0, r.y0)).collect()
    }

    #[test]
    fn a_pattern_reads_rows_of_bits() {
        let pattern = Pattern::parse("t", "1010\n 0110 \n\n1001\r\n0101\n").unwrap();
        assert_eq!((pattern.rows(), pattern.columns(), pattern.ones()), (4, 4, 8));
        assert!(pattern.bit(0, 0) && !pattern.bit(0, 1));
        assert_eq!(pattern.code(), "a695");
        assert_eq!(Pattern::parse("t", "101\n010").unwrap().code(), "52");
        assert_eq!(Pattern::parse("t", "10000").unwrap().code(), "10");
    }

    #[test]
    fn a_ragged_pattern_fails() {
        let error = Pattern::parse("tc", "1010\n011\n").unwrap_err();
        assert_eq!(error, "tc: row 1 of the pattern has 3 bits where row 0 has 4");
        let error = Pattern::parse("tc", "101\n0110\n").unwrap_err();
        assert_eq!(error, "tc: row 1 of the pattern has 4 bits where row 0 has 3");
    }

    #[test]
    fn a_character_other_than_a_bit_fails() {
        let error = Pattern::parse("tc", "1010\n01x0\n").unwrap_err();
        assert_eq!(error, "tc: row 1 of the pattern holds 'x' in column 2, where only 0 or 1 may stand");
        assert!(Pattern::parse("tc", "10 10").unwrap_err().contains("holds ' ' in column 2"));
    }

    #[test]
    fn an_empty_pattern_fails() {
        assert_eq!(Pattern::parse("tc", "").unwrap_err(), "tc: the pattern holds no bits");
        assert_eq!(Pattern::parse("tc", " \n\n").unwrap_err(), "tc: the pattern holds no bits");
        assert!(Pattern::new("tc", vec![vec![]]).is_err());
    }

    #[test]
    fn the_via_count_equals_the_ones() {
        for text in ["1010\n0110\n1001\n0101", "111\n111", "0000", "1", "0\n1\n1"] {
            let pattern = Pattern::parse("t", text).unwrap();
            let array = rom(&tile(), &pattern).unwrap();
            assert_eq!(vias(&array).len(), pattern.ones(), "{text}");
            assert_eq!(array.cell.flat_layer(VIA1).len(), pattern.ones(), "{text}");
        }
    }

    #[test]
    fn a_complement_gives_the_complementary_vias() {
        let pattern = Pattern::parse("t", "1100\n0110\n1011").unwrap();
        let straight = vias(&rom(&tile(), &pattern).unwrap());
        let inverse = vias(&rom(&tile(), &pattern.complement()).unwrap());
        assert!(straight.is_disjoint(&inverse));
        assert_eq!(straight.len() + inverse.len(), 12);
        let all = vias(&rom(&tile(), &Pattern::parse("t", "1111\n1111\n1111").unwrap()).unwrap());
        assert_eq!(straight.union(&inverse).cloned().collect::<BTreeSet<_>>(), all);
    }

    #[test]
    fn the_netlist_follows_the_pattern() {
        let array = rom(&tile(), &Pattern::parse("t", "10\n01\n").unwrap()).unwrap();
        assert_eq!(array.cell.name, "rom2x2_w1000_l450_21");
        let text = crate::views::spice::netlist(&array.cell).unwrap();
        for line in ["Xb0_0 bl0 wl0 vss rombit1_w1000_l450", "Xb0_1 bl1 wl0 vss rombit0_w1000_l450", "Xb1_1 bl1 wl1 vss rombit1_w1000_l450"] {
            assert!(text.contains(line), "{line} missing from {text}");
        }
        assert!(text.contains("XM drain wl vss vss sg13_hv_nmos w=1u l=0.45u ng=1"), "{text}");
    }

    #[test]
    fn rows_pair_about_their_source_lines() {
        let (px, py) = tile().pitch();
        assert_eq!(place((px, py), 0, 2), Place::mirrored(2 * px, py));
        assert_eq!(place((px, py), 1, 0), Place::at(0, py));
        assert_eq!(place((px, py), 2, 0), Place::mirrored(0, 3 * py));
        let array = rom(&tile(), &Pattern::parse("t", "11\n11\n11").unwrap()).unwrap();
        assert_eq!(array.cell.outline, Some(Rect::new(0, 0, 2 * px, 3 * py)));
        assert_eq!(array.cell.terminals.iter().filter(|t| t.port == "vss").count(), 2);
        for pair in array.rows.windows(2) {
            assert!(pair[0].y0 < pair[1].y0);
        }
    }

    #[test]
    fn an_array_past_its_straps_fails() {
        assert!(strap_drop(&tile(), 26) <= STRAP_DROP_LIMIT);
        assert!(rom(&tile(), &Pattern::new("t", vec![vec![true; 26]]).unwrap()).is_ok());
        let error = rom(&tile(), &Pattern::new("t", vec![vec![true; 27]]).unwrap()).err().unwrap();
        assert!(error.contains(": 27 columns drop 107 mV along a vss strap, over the 100 mV"), "{error}");
        let wide = Tile::new(2000, 450).unwrap();
        assert!(rom(&wide, &Pattern::new("t", vec![vec![true; 20]]).unwrap()).err().unwrap().contains("20 columns drop"));
    }

    const CODES: [u32; 8] = [8, 0, 3, 5, 7, 10, 12, 15];

    fn word(pattern: &Pattern, row: usize) -> u32 {
        (0..8).filter(|&b| pattern.bit(row, b)).map(|b| 1 << b).sum()
    }

    #[test]
    fn the_trim_words_hold_each_code_and_its_complement() {
        let pattern = trim_words("trim_rom", &CODES).unwrap();
        assert_eq!((pattern.rows(), pattern.columns()), (8, 9));
        let words: Vec<u32> = (0..8).map(|w| word(&pattern, w)).collect();
        assert_eq!(words, [0x78, 0xF0, 0xC3, 0xA5, 0x87, 0x5A, 0x3C, 0x0F]);
        assert!((0..8).all(|w| pattern.bit(w, 8)), "the replica column holds a 1 in every row");
    }

    #[test]
    fn the_committed_codes_make_the_committed_words() {
        let spec = crate::spec::Spec::parse(include_str!("../spec.toml")).unwrap();
        assert_eq!(trim_words("trim_rom", &spec.codes).unwrap(), trim_words("trim_rom", &CODES).unwrap());
    }

    #[test]
    fn a_code_over_fifteen_fails_with_its_value() {
        let mut codes = CODES;
        codes[3] = 15;
        assert_eq!(word(&trim_words("trim_rom", &codes).unwrap(), 3), 0x0F);
        codes[3] = 16;
        assert_eq!(trim_words("trim_rom", &codes).unwrap_err(), "trim_rom: code 16 of word 3 is over 15");
    }

    #[test]
    fn a_list_not_of_eight_codes_fails() {
        assert_eq!(trim_words("trim_rom", &CODES[..7]).unwrap_err(), "trim_rom: 7 codes given where the ROM holds 8 words");
        let nine = [CODES.as_slice(), &[1]].concat();
        assert_eq!(trim_words("trim_rom", &nine).unwrap_err(), "trim_rom: 9 codes given where the ROM holds 8 words");
        assert!(trim_words("trim_rom", &[]).unwrap_err().contains("0 codes given"));
    }
}
