use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: achxo build [--spec spec.toml] [--out build]";

fn run(args: &[String]) -> Result<(), String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    let mut spec = PathBuf::from("spec.toml");
    let mut out = PathBuf::from("build");
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        let value = words.next().ok_or_else(|| format!("{word} needs a value; {USAGE}"))?;
        match word.as_str() {
            "--spec" => spec = PathBuf::from(value),
            "--out" => out = PathBuf::from(value),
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
