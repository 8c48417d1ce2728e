//! IHP SG13G2 3.3 V layout primitives and the 16 MHz Pierce crystal oscillator built from them. Every
//! cell is written from one description as GDS, a SPICE subcircuit, a pin list and a group list.

pub mod blocks;
pub mod cell;
pub mod geometry;
pub mod primitives;
pub mod sizing;
pub mod spec;
pub mod tech;
pub mod tiler;
pub mod views;

use std::path::Path;
use std::rc::Rc;

use cell::Cell;

/// Every cell that the build writes and the sign-off judges.
pub fn cells(spec: &spec::Spec) -> Result<Vec<Rc<Cell>>, String> {
    let mut found = blocks::testcells::all(spec)?;
    found.push(blocks::xo_amp::build(&blocks::xo_amp::Sizes::default())?);
    found.push(blocks::bias::build(&blocks::bias::Sizes::default())?);
    found.push(blocks::cl_bank::build(spec, &blocks::cl_bank::Sizes::default())?);
    found.push(blocks::xo_core::build(spec)?);
    found.push(blocks::trim_rom::build(spec, &blocks::trim_rom::Sizes::default())?);
    found.push(blocks::amp_detect::build(&blocks::amp_detect::Sizes::default())?);
    found.push(blocks::sequencer::build(&blocks::sequencer::Sizes::default())?);
    found.push(blocks::xo_top::build(spec)?);
    Ok(found)
}

/// Writes the GDS, SPICE and pin list of every cell under `out`.
pub fn build(spec: &spec::Spec, out: &Path) -> Result<Vec<String>, String> {
    let folders = ["gds", "spice", "pins", "groups"].map(|f| out.join(f));
    for folder in &folders {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
    }
    let mut names = Vec::new();
    for cell in cells(spec)? {
        views::gds::write(&cell, &folders[0].join(format!("{}.gds", cell.name)))?;
        let write = |path: std::path::PathBuf, text: String| std::fs::write(&path, text).map_err(|e| format!("cannot write {}: {e}", path.display()));
        write(folders[1].join(format!("{}.spice", cell.name)), views::spice::netlist(&cell)?)?;
        write(folders[2].join(format!("{}.pins", cell.name)), views::pins::list(&cell))?;
        write(folders[3].join(format!("{}.groups", cell.name)), views::groups::list(&cell))?;
        names.push(cell.name.clone());
    }
    Ok(names)
}
