//! Reads spec.toml. Every entry is required, and a missing, unknown or malformed one is named in the error.

use std::path::Path;

use toml::{Table, Value};

#[derive(Clone, Debug, PartialEq)]
pub struct Crystal {
    pub rm_ohm: f64,
    pub cm_ff: f64,
    pub cs_pf: f64,
    pub fs_mhz: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub vdd_min: f64,
    pub vdd_max: f64,
    pub temp_min: f64,
    pub temp_max: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bank {
    pub c_min_pf: f64,
    pub c_max_pf: f64,
    pub bits: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub crystal: Crystal,
    pub operating: Operating,
    pub bank: Bank,
    /// The load codes of the trim words, word 0 first.
    pub codes: Vec<u32>,
}

const TABLES: [(&str, &[&str]); 4] = [
    ("crystal", &["rm_ohm", "cm_ff", "cs_pf", "fs_mhz"]),
    ("operating", &["vdd_min", "vdd_max", "temp_min", "temp_max"]),
    ("bank", &["c_min_pf", "c_max_pf", "bits"]),
    ("trim", &["codes"]),
];

pub const WORDS: usize = 8;

fn table<'a>(top: &'a Table, name: &str) -> Result<&'a Table, String> {
    match top.get(name) {
        Some(Value::Table(t)) => Ok(t),
        Some(_) => Err(format!("{name} must be a table ([{name}])")),
        None => Err(format!("{name} is missing")),
    }
}

fn number(t: &Table, section: &str, key: &str) -> Result<f64, String> {
    let value = match t.get(key) {
        Some(Value::Float(f)) => *f,
        Some(Value::Integer(i)) => *i as f64,
        Some(other) => return Err(format!("{section}.{key} must be a number, not {other}")),
        None => return Err(format!("{section}.{key} is missing")),
    };
    if !value.is_finite() {
        return Err(format!("{section}.{key} must be finite"));
    }
    Ok(value)
}

fn positive(t: &Table, section: &str, key: &str) -> Result<f64, String> {
    let value = number(t, section, key)?;
    if value <= 0.0 {
        return Err(format!("{section}.{key} must be above zero, not {value}"));
    }
    Ok(value)
}

fn whole(t: &Table, section: &str, key: &str) -> Result<u32, String> {
    match t.get(key) {
        Some(Value::Integer(i)) if *i > 0 && *i <= 16 => Ok(*i as u32),
        Some(other) => Err(format!("{section}.{key} must be a whole number from 1 to 16, not {other}")),
        None => Err(format!("{section}.{key} is missing")),
    }
}

impl Spec {
    pub fn parse(text: &str) -> Result<Spec, String> {
        let top: Table = text.parse().map_err(|e: toml::de::Error| format!("not valid TOML: {}", e.message()))?;
        for key in top.keys() {
            if !TABLES.iter().any(|(name, _)| name == key) {
                return Err(format!("{key} is not a known entry"));
            }
        }
        for (name, keys) in TABLES {
            let t = table(&top, name)?;
            for key in t.keys() {
                if !keys.contains(&key.as_str()) {
                    return Err(format!("{name}.{key} is not a known entry"));
                }
            }
        }

        let t = table(&top, "crystal")?;
        let crystal = Crystal {
            rm_ohm: positive(t, "crystal", "rm_ohm")?,
            cm_ff: positive(t, "crystal", "cm_ff")?,
            cs_pf: positive(t, "crystal", "cs_pf")?,
            fs_mhz: positive(t, "crystal", "fs_mhz")?,
        };

        let t = table(&top, "operating")?;
        let operating = Operating {
            vdd_min: positive(t, "operating", "vdd_min")?,
            vdd_max: positive(t, "operating", "vdd_max")?,
            temp_min: number(t, "operating", "temp_min")?,
            temp_max: number(t, "operating", "temp_max")?,
        };
        if operating.vdd_min >= operating.vdd_max {
            return Err("operating.vdd_min must be below operating.vdd_max".into());
        }
        if operating.temp_min >= operating.temp_max {
            return Err("operating.temp_min must be below operating.temp_max".into());
        }

        let t = table(&top, "bank")?;
        let bank = Bank { c_min_pf: positive(t, "bank", "c_min_pf")?, c_max_pf: positive(t, "bank", "c_max_pf")?, bits: whole(t, "bank", "bits")? };
        if bank.c_min_pf >= bank.c_max_pf {
            return Err("bank.c_min_pf must be below bank.c_max_pf".into());
        }

        let t = table(&top, "trim")?;
        let list = match t.get("codes") {
            Some(Value::Array(a)) => a,
            Some(other) => return Err(format!("trim.codes must be a list of {WORDS} codes, not {other}")),
            None => return Err("trim.codes is missing".into()),
        };
        if list.len() != WORDS {
            return Err(format!("trim.codes must hold {WORDS} codes, not {}", list.len()));
        }
        let top_code = (1i64 << bank.bits) - 1;
        let mut codes = Vec::new();
        for (k, value) in list.iter().enumerate() {
            match value {
                Value::Integer(i) if (0..=top_code).contains(i) => codes.push(*i as u32),
                other => return Err(format!("trim.codes[{k}] must be a whole number from 0 to {top_code}, not {other}")),
            }
        }
        Ok(Spec { crystal, operating, bank, codes })
    }

    pub fn read(path: &Path) -> Result<Spec, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read it: {e}", path.display()))?;
        Spec::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = include_str!("../spec.toml");

    fn with(from: &str, to: &str) -> Result<Spec, String> {
        assert!(GOOD.contains(from), "the committed spec.toml has no {from}");
        Spec::parse(&GOOD.replacen(from, to, 1))
    }

    #[test]
    fn the_committed_spec_reads() {
        let spec = Spec::parse(GOOD).unwrap();
        assert_eq!(spec.crystal.rm_ohm, 50.0);
        assert_eq!(spec.codes.len(), WORDS);
    }

    #[test]
    fn a_missing_entry_is_named() {
        assert_eq!(with("rm_ohm = 50.0\n", "").unwrap_err(), "crystal.rm_ohm is missing");
        assert_eq!(with("[trim]\ncodes = [8, 0, 3, 5, 7, 10, 12, 15]\n", "").unwrap_err(), "trim is missing");
    }

    #[test]
    fn a_misspelled_entry_is_named() {
        assert_eq!(with("cm_ff = 5.0", "cm_fF = 5.0").unwrap_err(), "crystal.cm_fF is not a known entry");
        assert_eq!(with("[bank]", "[banks]").unwrap_err(), "banks is not a known entry");
    }

    #[test]
    fn a_garbled_number_is_named() {
        assert!(with("cs_pf = 3.0", "cs_pf = \"3p\"").unwrap_err().starts_with("crystal.cs_pf must be a number"));
        assert!(with("fs_mhz = 16.0", "fs_mhz = 16.O").unwrap_err().starts_with("not valid TOML"));
        assert!(with("codes = [8, 0,", "codes = [8.5, 0,").unwrap_err().starts_with("trim.codes[0] must be a whole number"));
    }

    #[test]
    fn values_just_past_their_limits_fail() {
        assert!(with("rm_ohm = 50.0", "rm_ohm = 0.0").unwrap_err().contains("above zero"));
        assert!(with("codes = [8, 0,", "codes = [16, 0,").unwrap_err().contains("from 0 to 15"));
        assert!(with("codes = [8, 0,", "codes = [-1, 0,").unwrap_err().contains("from 0 to 15"));
        assert!(with("codes = [8, 0,", "codes = [15, 0,").is_ok());
        assert!(with("vdd_max = 3.6", "vdd_max = 3.0").unwrap_err().contains("vdd_min must be below"));
        assert!(with("c_max_pf = 14.933333", "c_max_pf = 6.933333").unwrap_err().contains("c_min_pf must be below"));
        assert!(with(", 15]", "]").unwrap_err().contains("must hold 8 codes, not 7"));
        assert!(with(", 15]", ", 15, 15]").unwrap_err().contains("must hold 8 codes, not 9"));
    }
}
