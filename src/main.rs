use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: achxo build [--spec spec.toml] [--out build]
       achxo sizing [--spec spec.toml] [--node-pf 0] [--cross-pf 0] [--json]";

fn picofarads(word: &str, value: &str) -> Result<f64, String> {
    match value.parse::<f64>() {
        Ok(pf) if pf.is_finite() && pf >= 0.0 => Ok(pf * 1e-12),
        _ => Err(format!("{word} needs a capacitance in pF of zero or above, not {value}")),
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    let sizing = command == "sizing";
    let mut spec = PathBuf::from("spec.toml");
    let mut out = PathBuf::from("build");
    let (mut node, mut cross, mut json) = (0.0, 0.0, false);
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        if sizing && word == "--json" {
            json = true;
            continue;
        }
        let value = words.next().ok_or_else(|| format!("{word} needs a value; {USAGE}"))?;
        match word.as_str() {
            "--spec" => spec = PathBuf::from(value),
            "--out" if !sizing => out = PathBuf::from(value),
            "--node-pf" if sizing => node = picofarads(word, value)?,
            "--cross-pf" if sizing => cross = picofarads(word, value)?,
            _ => return Err(format!("unknown option {word}; {USAGE}")),
        }
    }
    match command.as_str() {
        "build" => {
            let spec = achxo::spec::Spec::read(&spec)?;
            for name in achxo::build(&spec, &out)? {
                println!("wrote {name}");
            }
            Ok(())
        }
        "sizing" => {
            let spec = achxo::spec::Spec::read(&spec)?;
            let rows = achxo::sizing::table(&spec, node, cross)?;
            let write = if json { achxo::sizing::json } else { achxo::sizing::text };
            print!("{}", write(&spec, node, cross, &rows)?);
            Ok(())
        }
        _ => Err(format!("unknown command {command}; {USAGE}")),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("achxo: {message}");
            ExitCode::FAILURE
        }
    }
}
