//! SG13G2 layers and the rule values that the generators draw to, in nm.
//! Rule names follow the kit's layout rules (SG13G2 Layout Rules, Rev. 0.4).

use crate::geometry::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const ACTIV: Layer = layer(1, 0);
pub const GATPOLY: Layer = layer(5, 0);
pub const CONT: Layer = layer(6, 0);
pub const NSD: Layer = layer(7, 0);
pub const METAL1: Layer = layer(8, 0);
pub const METAL2: Layer = layer(10, 0);
pub const PSD: Layer = layer(14, 0);
pub const VIA1: Layer = layer(19, 0);
pub const SALBLOCK: Layer = layer(28, 0);
pub const VIA2: Layer = layer(29, 0);
pub const METAL3: Layer = layer(30, 0);
pub const NWELL: Layer = layer(31, 0);
pub const MIM: Layer = layer(36, 0);
pub const THICKGATEOX: Layer = layer(44, 0);
pub const VIA3: Layer = layer(49, 0);
pub const METAL4: Layer = layer(50, 0);
pub const VIA4: Layer = layer(66, 0);
pub const METAL5: Layer = layer(67, 0);
pub const EXTBLOCK: Layer = layer(111, 0);
pub const TOPVIA1: Layer = layer(125, 0);
pub const TOPMETAL1: Layer = layer(126, 0);
pub const POLYRES: Layer = layer(128, 0);
pub const TOPVIA2: Layer = layer(133, 0);
pub const TOPMETAL2: Layer = layer(134, 0);
pub const VMIM: Layer = layer(129, 0);

/// Pin purpose of a metal (datatype 2), which must lie inside its drawing.
pub const fn pin(metal: Layer) -> Layer {
    layer(metal.number, 2)
}

/// Text purpose of a metal (datatype 25), which names a net for LVS.
pub const fn text(metal: Layer) -> Layer {
    layer(metal.number, 25)
}

// metals and vias
pub const M1_WIDE_SPACE: Nm = 220; // M1.e, beside a line wider than 0.3 um over a run above 1 um
pub const M1_SPACE: Nm = 180; // M1.b
pub const M1_ENDCAP_CONT: Nm = 50; // M1.c1
pub const M1_AREA: i128 = 90_000; // M1.d, in nm^2
pub const MN_WIDE_SPACE: Nm = 240; // Mn.e
pub const MN_WIDEST_SPACE: Nm = 600; // Mn.f, beside a line wider than 10 um
pub const VIA_SIZE: Nm = 190; // V1.a, Vn.a
pub const VIA_SPACE: Nm = 220; // V1.b, Vn.b
pub const VIA_ARRAY_SPACE: Nm = 290; // Vn.b1, in an array of more than 3 by 3
pub const VIA_ENDCAP: Nm = 50; // V1.c1, Vn.c1
pub const TOPVIA_SIZE: Nm = 420; // TV1.a
pub const TOPVIA_SPACE: Nm = 420; // TV1.b
pub const TM1_OVER_TOPVIA: Nm = 420; // TV1.d
pub const TM1_WIDTH: Nm = 1640; // TM1.a
pub const TM1_SPACE: Nm = 1640; // TM1.b
pub const TOPVIA2_SIZE: Nm = 900; // TV2.a
pub const TOPVIA2_SPACE: Nm = 1060; // TV2.b
pub const TM1_OVER_TOPVIA2: Nm = 500; // TV2.c
pub const TM2_OVER_TOPVIA2: Nm = 500; // TV2.d
pub const TM2_WIDTH: Nm = 2000; // TM2.a
pub const TM2_WIDE: Nm = 5000; // TM2.bR, the width above which a line needs the wide space

// MIM capacitor
pub const MIM_WIDTH: Nm = 1140; // MIM.a
pub const M5_OVER_MIM: Nm = 600; // MIM.c
pub const MIM_OVER_TOPVIA: Nm = 360; // MIM.d, which holds for Vmim too
pub const TM1_TO_MIM: Nm = 600; // MIM.e
pub const MIM_AREA_MIN: i128 = 1_300_000; // MIM.f, in nm^2
pub const MIM_AREA_MAX: i128 = 5_625_000_000; // MIM.g, in nm^2
/// Via4 is kept this far from MIM, as Magic's rule deck still asks (MIM.i, dropped in Rev. 0.4).
pub const MIM_TO_VIA4: Nm = 810;

// front end
pub const ACTIV_SPACE: Nm = 210; // Act.b
pub const CONT_SIZE: Nm = 160; // Cnt.a
pub const CONT_SPACE: Nm = 200; // Cnt.b1, the larger array value, used everywhere
pub const CONT_IN_ACTIV: Nm = 70; // Cnt.c
pub const CONT_IN_POLY: Nm = 70; // Cnt.d
pub const POLY_CONT_TO_ACTIV: Nm = 140; // Cnt.e
pub const ACTIV_CONT_TO_POLY: Nm = 110; // Cnt.f
pub const POLY_ENDCAP: Nm = 180; // Gat.c
pub const HV_GATE_SPACE: Nm = 250; // Gat.b1, between the gates of one poly line too
pub const HV_NMOS_LMIN: Nm = 450; // Gat.a3
pub const HV_PMOS_LMIN: Nm = 400; // Gat.a4
pub const TGO_OVER_ACTIV: Nm = 270; // TGO.a
pub const TGO_OVER_GATE: Nm = 340; // TGO.c
pub const NWELL_OVER_HV_TIE: Nm = 620; // NW.e1
pub const PSD_OVER_PACTIV_NWELL: Nm = 180; // pSD.c
pub const PSD_OVER_PACTIV_PWELL: Nm = 30; // pSD.c1
pub const PSD_OVER_HV_PGATE: Nm = 400; // pSD.i1

// poly resistors
pub const RES_POLY_WIDTH: Nm = 500; // Rhi.a, Rppd.a
pub const RES_IMPLANT_OVER_POLY: Nm = 180; // Rhi.c, Rppd.b
pub const RES_EXTBLOCK_OVER_POLY: Nm = 180; // Rhi.e, Rppd.d
pub const RES_SALBLOCK_TO_CONT: Nm = 200; // Rhi.d, Rppd.c: both least and most
pub const SALBLOCK_OVER_POLY: Nm = 200; // Sal.c
pub const RES_SALBLOCK_LENGTH: Nm = 500; // Rhi.f, Rppd.e

/// Typical sheet resistance (ohm per square) and contact resistance (ohm um) of the poly resistors, from the
/// SG13G2 Process Specification, Rev. 1.2, sections 2.8 and 2.9. They size a serpentine, and the kit's
/// models give the simulated value.
pub const RHIGH_SHEET: f64 = 1360.0;
pub const RHIGH_CONTACT: f64 = 80.0;
pub const RPPD_SHEET: f64 = 260.0;
pub const RPPD_CONTACT: f64 = 35.0;

/// The greatest saturation current of a short hv NMOS (uA per um of width) and the greatest Metal1 sheet
/// resistance (ohm per square), from the SG13G2 Process Specification, Rev. 1.2, sections 2.4 (IDSNHV045)
/// and 2.13 (RSMET1). They bound the drop along the ROM's vss straps.
pub const HV_NMOS_IDSAT_MAX: f64 = 640.0;
pub const METAL1_SHEET_MAX: f64 = 0.135;

/// Typical area (fF/um^2) and perimeter (fF/um) capacitance of cap_cmim: cap_carea of the cap_typ
/// section of the kit's cornerCAP.lib and CJSW of its cmim_core card.
pub const CMIM_AREA_CAP: f64 = 1.5;
pub const CMIM_PERIMETER_CAP: f64 = 0.04;

/// Electrical width less drawn width in the kit's ngspice models. They apply the specification's line
/// width delta twice, once in weff and once as the model's xw.
pub const RHIGH_WIDTH_DELTA: Nm = -80;
pub const RPPD_WIDTH_DELTA: Nm = 12;

// hv logic gates
pub const POLY_TO_ACTIV: Nm = 70; // Gat.d
pub const NWELL_OVER_HV_PACTIV: Nm = 620; // NW.c1
pub const NWELL_TO_HV_NACTIV: Nm = 620; // NW.d1
pub const PSD_TO_NACTIV: Nm = 180; // pSD.d
pub const PSD_TO_NACTIV_NWELL: Nm = 30; // pSD.d1
pub const PSD_TO_HV_NGATE: Nm = 400; // pSD.j1
