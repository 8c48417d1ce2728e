#!/usr/bin/env python3
import argparse
import hashlib
import json
import sys
import tomllib
from pathlib import Path

RUN = Path("build/signoff/xo_trim")
CONFIG = Path("signoff/xo_trim.toml")


class RunError(Exception):
    pass


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def run_inputs(root, run=RUN):
    """The hash of every file that the run read, by path, as signoff wrote them into its report."""
    path = root / run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise RunError(f"{run}: holds no finished signoff run ({error.strerror}), so run make signoff") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RunError(f"{run / 'report.json'}: cannot read it: {error}") from error
    inputs = report.get("inputs") if isinstance(report, dict) else None
    if not isinstance(inputs, dict) or not inputs or not all(isinstance(value, str) for value in inputs.values()):
        raise RunError(f"{run / 'report.json'}: lists no hashes of the run's inputs")
    return inputs


def library_views(root, config=CONFIG):
    """The layout and schematic of every cell that the configuration names."""
    try:
        library = tomllib.loads((root / config).read_text())["library"]
        cells, patterns = library["cells"], (library["layout"], library["schematic"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{config}: cannot read the cells and their views: {error!r}") from error
    return sorted(pattern.format(cell=cell) for cell in cells for pattern in patterns)


def check(root, run=RUN):
    """Fails unless the run finished and read every view and deck exactly as they are built now."""
    inputs = run_inputs(root, run)
    changed, removed = [], []
    for name, value in sorted(inputs.items()):
        try:
            if digest(root / name) != value:
                changed.append(name)
        except OSError:
            removed.append(name)
    added = [name for name in library_views(root) if name not in inputs]
    if changed or added or removed:
        parts = [f"{words} {', '.join(names[:3])}{' and more' if len(names) > 3 else ''}"
                 for words, names in (("changed", changed), ("new", added), ("gone", removed)) if names]
        raise RunError(f"{run} is stale, as its inputs differ from those built now ({'; '.join(parts)}), so run make signoff")
    return inputs


def main(argv):
    parser = argparse.ArgumentParser(description="fails when the signoff run is missing or was made from other views than those built now")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    try:
        inputs = check(Path(args.root))
    except RunError as error:
        print(f"signoff_run.py: FAIL {error}", file=sys.stderr)
        return 1
    print(f"signoff_run.py: {RUN} read its {len(inputs)} inputs as they are now")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
