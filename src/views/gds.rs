//! The GDS view is written through the gds21 crate, with one structure for each cell of the hierarchy.

use std::path::Path;
use std::rc::Rc;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::geometry::{Nm, Rect};
use crate::tech;

/// A fixed stamp, so that a rebuild writes the same bytes.
fn stamp() -> GdsDateTimes {
    let when = NaiveDate::from_ymd_opt(2026, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: when, accessed: when }
}

fn coord(value: Nm) -> i32 {
    i32::try_from(value).expect("coordinate beyond the range of GDS")
}

fn boundary(layer: tech::Layer, rect: &Rect) -> GdsElement {
    let xy = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)]
        .iter()
        .map(|&(x, y)| GdsPoint::new(coord(x), coord(y)))
        .collect();
    GdsElement::GdsBoundary(GdsBoundary { layer: layer.number, datatype: layer.datatype, xy, ..Default::default() })
}

fn structure(cell: &Cell) -> GdsStruct {
    let mut found = GdsStruct::new(cell.name.clone());
    found.dates = stamp();
    for shape in &cell.shapes {
        found.elems.push(boundary(shape.layer, &shape.rect));
    }
    for pin in &cell.pins {
        found.elems.push(boundary(tech::pin(pin.metal), &pin.rect));
        let at = pin.rect.centre();
        found.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.port.clone(),
            layer: pin.metal.number,
            texttype: tech::text(pin.metal).datatype,
            xy: GdsPoint::new(coord(at.x), coord(at.y)),
            ..Default::default()
        }));
    }
    for inst in &cell.instances {
        let strans = inst.place.mirror_x.then(|| GdsStrans { reflected: true, ..Default::default() });
        found.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.name.clone(),
            xy: GdsPoint::new(coord(inst.place.at.x), coord(inst.place.at.y)),
            strans,
            ..Default::default()
        }));
    }
    found
}

/// The library that holds a top cell and everything below it, in nm.
pub fn library(top: &Rc<Cell>) -> Result<GdsLibrary, String> {
    let mut lib = GdsLibrary::new(top.name.clone());
    lib.dates = stamp();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = top.hierarchy()?.iter().map(|c| structure(c)).collect();
    Ok(lib)
}

pub fn write(top: &Rc<Cell>, path: &Path) -> Result<(), String> {
    library(top)?.save(path).map_err(|e| format!("cannot write {}: {:?}", path.display(), e))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::mos::{Polarity, Row};
    use std::collections::BTreeSet;

    fn layers_and_points(lib: &GdsLibrary) -> (BTreeSet<(i16, i16)>, Vec<i32>) {
        let mut layers = BTreeSet::new();
        let mut coords = Vec::new();
        for s in &lib.structs {
            for e in &s.elems {
                if let GdsElement::GdsBoundary(b) = e {
                    layers.insert((b.layer, b.datatype));
                    coords.extend(b.xy.iter().flat_map(|p| [p.x, p.y]));
                }
            }
        }
        (layers, coords)
    }

    #[test]
    fn a_device_holds_its_layers_on_the_grid() {
        let row = Row::single(Polarity::P, 2000, 400, 2).build().unwrap();
        let path = std::env::temp_dir().join(format!("achxo_probe_{}.gds", std::process::id()));
        write(&row, &path).unwrap();
        let lib = GdsLibrary::load(&path).unwrap();
        std::fs::remove_file(&path).ok();
        let (layers, coords) = layers_and_points(&lib);
        for layer in [tech::ACTIV, tech::GATPOLY, tech::CONT, tech::METAL1, tech::VIA1, tech::METAL2, tech::THICKGATEOX, tech::PSD] {
            assert!(layers.contains(&(layer.number, layer.datatype)), "{layer:?} missing from {layers:?}");
        }
        assert!(!layers.contains(&(tech::NWELL.number, 0)), "the well belongs to the guard ring");
        assert!(coords.iter().all(|c| c % 5 == 0), "a coordinate is off the 5 nm grid");
        assert_eq!(lib.units, GdsUnits::new(1e-3, 1e-9));
    }

    #[test]
    fn pins_are_labelled_on_their_metal() {
        let cell = crate::blocks::testcells::device("tc_hvnmos", Polarity::N, 2).unwrap();
        let lib = library(&cell).unwrap();
        let top = lib.structs.iter().find(|s| s.name == "tc_hvnmos").unwrap();
        let texts: Vec<_> = top
            .elems
            .iter()
            .filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some((t.string.as_str(), t.layer, t.texttype)) } else { None })
            .collect();
        for port in ["d", "g", "s", "vss"] {
            assert!(texts.contains(&(port, 50, 25)), "{port} is not labelled on Metal4: {texts:?}");
        }
    }
}
