//! The Pierce sizing of "The Crystal-Clear Truth About Critical Transconductance", in the project's
//! notation: C1 on XI, C2 on XO, C_L = C1·C2/(C1 + C2) the series load, and C0 the crystal's Cs plus
//! the amplifier's own capacitance between XI and XO. The article's eqs. 7 to 27 write C_L for the
//! series load and C_S for the shunt, so C_S becomes C0 here. Every figure is taken at ω = 2π·f_L.

use std::f64::consts::PI;

use crate::spec::{Crystal, Spec};

/// One load of the oscillator and the figures that follow from it, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub code: u32,
    pub c1: f64,
    pub c2: f64,
    pub c_l: f64,
    pub c0: f64,
    pub f_l: f64,
    pub gm_crit: f64,
    pub gm_crit_small: f64,
    pub gm_max: f64,
    pub gm_opt: f64,
    pub r_eq: f64,
}

fn require(value: f64, name: &str) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{name} must be above zero, not {value}"))
    }
}

pub fn series(c1: f64, c2: f64) -> Result<f64, String> {
    let (c1, c2) = (require(c1, "C1")?, require(c2, "C2")?);
    Ok(c1 * c2 / (c1 + c2))
}

/// Eq. 3. The article's C_L/2 there is the series load of its two equal capacitors, so the crystal
/// sees C0 + C_L in parallel with its motional branch.
pub fn load_frequency(fs: f64, cm: f64, c0: f64, c_l: f64) -> Result<f64, String> {
    let (fs, cm) = (require(fs, "fs")?, require(cm, "Cm")?);
    let (c0, c_l) = (require(c0, "C0")?, require(c_l, "C_L")?);
    Ok(fs * (1.0 + cm / (c0 + c_l)).sqrt())
}

/// Gm_crit and Gm_max, the two roots of eq. 12. The lower root is taken as the product of the roots
/// over the upper one, since eq. 14 loses about three digits to cancellation at these loads.
pub fn gm_bounds(rm: f64, omega: f64, c_l: f64, c0: f64) -> Result<(f64, f64), String> {
    let (rm, omega) = (require(rm, "Rm")?, require(omega, "omega")?);
    let (c_l, c0) = (require(c_l, "C_L")?, require(c0, "C0")?);
    let b = 4.0 / rm * (c_l / c0).powi(2);
    let product = gm_opt(omega, c_l, c0)?.powi(2);
    let discriminant = b * b - 4.0 * product;
    if discriminant < 0.0 {
        return Err(format!(
            "no Gm sustains oscillation: the discriminant of eq. 13 is {discriminant:e} S^2, below zero, with Rm = {rm} ohm, C_L = {c_l:e} F and C0 = {c0:e} F"
        ));
    }
    let upper = (b + discriminant.sqrt()) / 2.0;
    Ok((product / upper, upper))
}

/// The small-Gm form of eqs. 18 and 27.
pub fn gm_crit_small(rm: f64, omega: f64, c_l: f64, c0: f64) -> Result<f64, String> {
    let (rm, omega) = (require(rm, "Rm")?, require(omega, "omega")?);
    let (c_l, c0) = (require(c_l, "C_L")?, require(c0, "C0")?);
    Ok(4.0 * rm * omega * omega * (c_l + c0).powi(2))
}

/// The Gm at which the derivative of eq. 10 is zero. The printed eq. 16 squares the bracket, which
/// this form does not, and this one equals sqrt(Gm_crit·Gm_max).
pub fn gm_opt(omega: f64, c_l: f64, c0: f64) -> Result<f64, String> {
    let (omega, c_l, c0) = (require(omega, "omega")?, require(c_l, "C_L")?, require(c0, "C0")?);
    Ok(4.0 * omega * c_l * (1.0 + c_l / c0))
}

/// Eq. 25, with the shunt C0 across the crystal.
pub fn r_eq(rm: f64, c_l: f64, c0: f64) -> Result<f64, String> {
    let (rm, c_l, c0) = (require(rm, "Rm")?, require(c_l, "C_L")?, require(c0, "C0")?);
    Ok(rm * (1.0 + c0 / c_l).powi(2))
}

/// Every figure for one code, with node capacitances c1 and c2 and the cross capacitance `cross`.
pub fn size(crystal: &Crystal, code: u32, c1: f64, c2: f64, cross: f64) -> Result<Sizing, String> {
    if !(cross.is_finite() && cross >= 0.0) {
        return Err(format!("the cross capacitance must be zero or above, not {cross}"));
    }
    let rm = require(crystal.rm_ohm, "Rm")?;
    let cm = require(crystal.cm_ff, "Cm")? * 1e-15;
    let c0 = require(crystal.cs_pf, "Cs")? * 1e-12 + cross;
    let fs = require(crystal.fs_mhz, "fs")? * 1e6;
    let c_l = series(c1, c2)?;
    let f_l = load_frequency(fs, cm, c0, c_l)?;
    let omega = 2.0 * PI * f_l;
    let (gm_crit, gm_max) = gm_bounds(rm, omega, c_l, c0)?;
    Ok(Sizing {
        code,
        c1,
        c2,
        c_l,
        c0,
        f_l,
        gm_crit,
        gm_crit_small: gm_crit_small(rm, omega, c_l, c0)?,
        gm_max,
        gm_opt: gm_opt(omega, c_l, c0)?,
        r_eq: r_eq(rm, c_l, c0)?,
    })
}

/// The first and last code of the bank, each node carrying its bank and `node` more, and `cross`
/// across the crystal.
pub fn table(spec: &Spec, node: f64, cross: f64) -> Result<Vec<Sizing>, String> {
    if !(node.is_finite() && node >= 0.0) {
        return Err(format!("the added node capacitance must be zero or above, not {node}"));
    }
    let top = (1u32 << spec.bank.bits) - 1;
    let step = (spec.bank.c_max_pf - spec.bank.c_min_pf) / f64::from(top);
    [0, top]
        .into_iter()
        .map(|code| {
            let bank = (spec.bank.c_min_pf + step * f64::from(code)) * 1e-12;
            size(&spec.crystal, code, bank + node, bank + node, cross)
        })
        .collect()
}

/// The code that needs the most Gm to start. Of two codes with equal Gm_crit the first is kept.
pub fn worst(rows: &[Sizing]) -> Result<&Sizing, String> {
    let mut rows = rows.iter();
    let first = rows.next().ok_or("no code to choose the worst from")?;
    Ok(rows.fold(first, |worst, row| if row.gm_crit > worst.gm_crit { row } else { worst }))
}

pub fn text(spec: &Spec, node: f64, cross: f64, rows: &[Sizing]) -> Result<String, String> {
    let c = &spec.crystal;
    let mut out = format!(
        "Rm = {} ohm, Cm = {} fF, Cs = {} pF, fs = {} MHz, {} pF more on each node, {} pF between XI and XO\n",
        c.rm_ohm,
        c.cm_ff,
        c.cs_pf,
        c.fs_mhz,
        node * 1e12,
        cross * 1e12
    );
    out += "code  C1 (pF)  C2 (pF)  C_L (pF)  C0 (pF)  Gm_crit (mS)  eq. 18 (mS)  Gm_max (mS)  Gm_opt (mS)  R_EQ (ohm)  f_L (MHz)     f_L - fs (ppm)\n";
    for r in rows {
        out += &format!(
            "{:>4}  {:>7.3}  {:>7.3}  {:>8.3}  {:>7.3}  {:>12.5}  {:>11.5}  {:>11.2}  {:>11.4}  {:>10.2}  {:>12.6}  {:>14.1}\n",
            r.code,
            r.c1 * 1e12,
            r.c2 * 1e12,
            r.c_l * 1e12,
            r.c0 * 1e12,
            r.gm_crit * 1e3,
            r.gm_crit_small * 1e3,
            r.gm_max * 1e3,
            r.gm_opt * 1e3,
            r.r_eq,
            r.f_l * 1e-6,
            (r.f_l / (c.fs_mhz * 1e6) - 1.0) * 1e6
        );
    }
    out += &format!("largest Gm_crit: code {}\n", worst(rows)?.code);
    Ok(out)
}

pub fn json(spec: &Spec, node: f64, cross: f64, rows: &[Sizing]) -> Result<String, String> {
    let c = &spec.crystal;
    let codes: Vec<String> = rows
        .iter()
        .map(|r| {
            format!(
                "    {{\"code\": {}, \"c1_f\": {:e}, \"c2_f\": {:e}, \"c_l_f\": {:e}, \"c0_f\": {:e}, \"f_l_hz\": {:e}, \"gm_crit_s\": {:e}, \"gm_crit_small_s\": {:e}, \"gm_max_s\": {:e}, \"gm_opt_s\": {:e}, \"r_eq_ohm\": {:e}}}",
                r.code, r.c1, r.c2, r.c_l, r.c0, r.f_l, r.gm_crit, r.gm_crit_small, r.gm_max, r.gm_opt, r.r_eq
            )
        })
        .collect();
    Ok(format!(
        "{{\n  \"rm_ohm\": {:e}, \"cm_f\": {:e}, \"cs_f\": {:e}, \"fs_hz\": {:e}, \"node_f\": {:e}, \"cross_f\": {:e},\n  \"worst_code\": {},\n  \"codes\": [\n{}\n  ]\n}}\n",
        c.rm_ohm,
        c.cm_ff * 1e-15,
        c.cs_pf * 1e-12,
        c.fs_mhz * 1e6,
        node,
        cross,
        worst(rows)?.code,
        codes.join(",\n")
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    const OMEGA: f64 = 2.0 * PI * 16e6;

    fn crystal(rm: f64) -> Crystal {
        Crystal { rm_ohm: rm, cm_ff: 5.0, cs_pf: 3.0, fs_mhz: 16.0 }
    }

    fn close(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    #[test]
    fn the_plan_hand_figures_come_out() {
        let low = size(&crystal(50.0), 0, 8e-12, 8e-12, 0.0).unwrap();
        let high = size(&crystal(50.0), 15, 16e-12, 16e-12, 0.0).unwrap();
        assert!(close(low.gm_crit_small, 0.099e-3, 0.01) && close(high.gm_crit_small, 0.245e-3, 0.01));
        assert!(close(low.r_eq, 153.0, 0.01) && close(high.r_eq, 94.5, 0.01));
        assert!(close((low.f_l / 16e6 - 1.0) * 1e6, 357.0, 0.01));
        assert!(close((high.f_l / 16e6 - 1.0) * 1e6, 227.0, 0.01));
        assert!(close(low.gm_opt, 3.8e-3, 0.02) && close(high.gm_max, 569e-3, 0.01));
    }

    #[test]
    fn the_optimum_is_the_geometric_mean_of_the_roots() {
        let s = size(&crystal(50.0), 15, 16e-12, 12e-12, 0.4e-12).unwrap();
        assert!(close(s.gm_opt, (s.gm_crit * s.gm_max).sqrt(), 1e-12));
        assert!(s.gm_crit < s.gm_opt && s.gm_opt < s.gm_max);
        assert!(close(s.gm_crit, s.gm_crit_small, 0.01));
    }

    #[test]
    fn each_root_solves_eq_12() {
        let (c_l, c0, rm): (f64, f64, f64) = (8e-12, 3e-12, 50.0);
        let (low, high) = gm_bounds(rm, OMEGA, c_l, c0).unwrap();
        let quadratic = |g: f64| g * g - 4.0 * g / rm * (c_l / c0).powi(2) + 16.0 * (c_l + c_l * c_l / c0).powi(2) * OMEGA * OMEGA;
        assert!(quadratic(low).abs() < 1e-12 * high * high);
        assert!(quadratic(high).abs() < 1e-12 * high * high);
    }

    #[test]
    fn one_over_rm_has_the_wrong_trend() {
        let mut last: Option<(f64, f64)> = None;
        for rm in [25.0, 50.0, 75.0, 100.0] {
            let exact = size(&crystal(rm), 15, 16e-12, 16e-12, 0.0).unwrap().gm_crit;
            if let Some((previous, thumb)) = last {
                assert!(exact > previous, "Gm_crit fell from {previous} to {exact} as Rm rose to {rm}");
                assert!(1.0 / rm < thumb);
            }
            last = Some((exact, 1.0 / rm));
        }
    }

    #[test]
    fn a_discriminant_just_below_zero_is_an_error_and_just_above_gives_two_roots() {
        let (c_l, c0): (f64, f64) = (8e-12, 3e-12);
        let edge = (c_l / c0).powi(2) / (2.0 * OMEGA * c_l * (1.0 + c_l / c0));
        let error = gm_bounds(edge * (1.0 + 1e-6), OMEGA, c_l, c0).unwrap_err();
        assert!(error.starts_with("no Gm sustains oscillation: the discriminant of eq. 13 is -"), "{error}");
        let (low, high) = gm_bounds(edge * (1.0 - 1e-6), OMEGA, c_l, c0).unwrap();
        assert!(low < high && close(low, high, 0.01));
    }

    #[test]
    fn a_zero_or_negative_input_is_named() {
        assert_eq!(gm_bounds(0.0, OMEGA, 8e-12, 3e-12).unwrap_err(), "Rm must be above zero, not 0");
        assert_eq!(series(8e-12, -1e-12).unwrap_err(), "C2 must be above zero, not -0.000000000001");
        assert!(size(&Crystal { cs_pf: 0.0, ..crystal(50.0) }, 0, 8e-12, 8e-12, 0.0).unwrap_err().starts_with("Cs must be above zero"));
        assert!(size(&crystal(50.0), 0, 8e-12, 8e-12, -1e-15).unwrap_err().starts_with("the cross capacitance must be zero or above"));
        assert!(r_eq(50.0, f64::NAN, 3e-12).unwrap_err().starts_with("C_L must be above zero"));
    }

    #[test]
    fn the_worst_code_is_the_same_in_either_order() {
        let low = size(&crystal(50.0), 0, 8e-12, 8e-12, 0.0).unwrap();
        let high = size(&crystal(50.0), 15, 16e-12, 16e-12, 0.0).unwrap();
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().code, 15);
        assert_eq!(worst(&[high, low]).unwrap().code, 15);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn the_table_spans_the_bank() {
        let spec = Spec::parse(include_str!("../spec.toml")).unwrap();
        let rows = table(&spec, 0.5e-12, 0.2e-12).unwrap();
        assert_eq!(rows.iter().map(|r| r.code).collect::<Vec<_>>(), [0, 15]);
        assert!(close(rows[0].c1, 7.433333e-12, 1e-12) && close(rows[1].c2, 15.433333e-12, 1e-12));
        assert!(close(rows[1].c0, 3.2e-12, 1e-12));
        assert!(table(&spec, -1e-12, 0.0).unwrap_err().contains("added node capacitance"));
    }
}
