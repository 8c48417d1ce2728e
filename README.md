# achxo-trimcells

achxo-trimcells is a Rust library that draws IHP SG13G2 3.3 V layout primitives and builds from them a
16 MHz Pierce crystal oscillator core whose load capacitance is trimmed from a via-programmed ROM. Each
cell is written from one description as GDS, a SPICE subcircuit and a pin list. The user is a
microcontroller team that duty-cycles its reference and needs a known start-up margin at every corner.

The first block is the amplifier xo_amp, with the primitives that it is drawn from. The bias, the load
banks, the oscillator core, the trim ROM and the sequencer follow. signoff/pending lists every row,
cell, bench, view and fault that is not built or not met yet.

## Commands

Two commands do all the set-up on a fresh machine of this kind (the chip machine, with the kit under
$PDK_ROOT and the EDA tools on the PATH):

    make        # builds every view and runs the sign-off (the main job)
    make test   # installs what the tests need, runs cargo test, pytest and the sign-off whole

`make probe` runs the amplifier's design bench on the extracted xo_amp. `make lock` copies the locked
specification from ../shared/lock.

`achxo build [--spec spec.toml] [--out build]` writes build/gds/CELL.gds, build/spice/CELL.spice and
build/pins/CELL.pins for every cell. A missing, misspelled or malformed entry of spec.toml stops it
with a message that names the entry.

## Sign-off

The project needs the `signoff` command of the machine. `signoff run signoff/xo_trim.toml` judges
the built views: DRC with the kit's KLayout decks, LVS and parasitic extraction with Magic and netgen,
and the specification rows on the extracted netlists over corners and mismatch. The rows are locked
in signoff/xo_trim.limits.toml, a copy of the locked specification. Only a last line of SIGNOFF PASS
is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

`make check-rules` measures two groups of the kit's rules on every built cell with the project's own
KLayout script, checks/rules.py, run from build/venv. The first is LU.b (SG13G2 Layout Rules, Rev. 0.4,
section 7.2.2), the greatest distance from N+ Activ outside NWell to a pSD substrate tie that carries
Cont. The second is the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR in sections 5.16,
5.17 and 5.25). The script prints one line per cell and rule with the places of each violation, and
exits with 0 only when every rule passed on every file. A file that cannot be checked (missing,
unreadable, or with other than one top cell) gives exit status 2 after the other files are checked.

## Tools and crates

| what | version |
|---|---|
| gds21 (GDS view) | 0.2.0, the version that crates.io served |
| lef21 (LEF view) | 0.2.0, the version that crates.io served; the LEF view is not built yet |
| toml (spec.toml) | 1.2 |
| pytest | 9.2.0, installed by `make test` into build/venv from requirements.txt |
| klayout (Python module) | 0.30.12, installed into build/venv from requirements.txt |
| kit | ihp-sg13g2 under $PDK_ROOT, read with PDK=ihp-sg13g2 |

The SPICE views are written by the project's own netlister in src/views/spice.rs.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the crate: tech, geometry, cell, views, primitives, tiler, blocks, spec |
| spec.toml | the crystal, the operating range, the banks and the eight trim codes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| benches/ | ngspice decks for `signoff sim` and `signoff run` |
| doc/ | the amplifier, the primitives, the design review and the CI timing |
| checks/ | the project's own layout rule script |
| tests/ | pytest cases; tests/cases holds the inputs that the project wrote, and the GDS rule cases that tests/rule_cases.py writes at the start of each pytest run |
