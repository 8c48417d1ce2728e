# achxo-trimcells

achxo-trimcells is a Rust library that draws IHP SG13G2 3.3 V layout primitives and builds from them a
16 MHz Pierce crystal oscillator core whose load capacitance is trimmed from a via-programmed ROM. Each
cell is written from one description as GDS, a SPICE subcircuit, a pin list and a group list. The user
is a microcontroller team that duty-cycles its reference and needs a known start-up margin at every
corner.

The blocks built so far are the amplifier xo_amp, bias, the constant-gm reference that sets its
current and starts on every rise of en, the load bank cl_bank and the oscillator core xo_core, which
holds them all. The trim ROM trim_rom holds the load codes, the sequencer checks the word it reads,
loads the code and starts the core after its own power-on reset, and the amplifier-current detector
amp_detect tells when the inverter carries its operating current. xo_top, the block that the user
places, holds all four, laid out whole. The primitives are the hv MOS row
with its single, mirror, capacitor and common-centroid patterns, the resistor serpentine, the guard
rings and the n-well moat, the cap_cmim unit array with its ring of dummy units, the via-programmed ROM bit tile with its
tiler and precharge row, and the hv logic gates. signoff/pending lists every
row, cell, bench, view and fault that is not built or not met yet.

## Commands

Two commands do all the set-up on a fresh machine of this kind (the chip machine, with the kit under
$PDK_ROOT and the EDA tools on the PATH):

    make        # builds every view and runs the sign-off (the main job)
    make test   # installs what the tests need, runs cargo test, the own checks, the sign-off whole, then pytest

`make probe` runs the amplifier's design bench on the extracted xo_amp. `make mc` runs the probe
bench xo_ac on 1,000 mismatch samples at tt, ss_hot and ss_cold, each corner into its own folder
build/mc/CORNER, outside CI, since it takes many CPU-hours. `signoff sim signoff/xo_trim.toml det_trip
--corner tt` runs the detector's design bench on the extracted xo_core and amp_detect, outside CI.
`make drive` runs the drive bench at codes 0, 7, 8 and 15 at every corner at 3.6 V, and at tt the check
transient with the whole crystal started at the amplitude found, outside CI.
`make plots` draws the margin and f_L of every code and the waveforms of top_seq at tt from the last
`signoff run` into doc/. `make floorplan` draws the floor plan of xo_top from its GDS into
doc/xo_top_floorplan.png. `make lock` copies the locked specification from ../shared/lock.

`achxo build [--spec spec.toml] [--out build]` writes build/gds/CELL.gds, build/spice/CELL.spice,
build/pins/CELL.pins and build/groups/CELL.groups for every cell. A missing, misspelled or malformed
entry of spec.toml stops it with a message that names the entry.

`achxo sizing [--spec spec.toml] [--node-pf 0] [--cross-pf 0] [--json]` prints the load frequency,
Gm_crit, Gm_max, Gm_opt and R_EQ of the crystal for codes 0 and 15 of the bank, with the given
capacitance added to each node and between XI and XO. The document Sizing gives the equations.
`make check-sizing` compares these figures with an own scipy solve of eq. 11 of "The Crystal-Clear
Truth About Critical Transconductance".
pytest also runs three cross-checks of the probe on the extracted xo_core, measure/eq10.py against eq.
10 of that article, measure/switch_loss.py against the bank's switch-loss budget and
measure/fl_check.py, f_L by eq. 3 against an AC run with the crystal in place. They read the figures
of xo_ac and xo_trim from the last `signoff run` in build/signoff/xo_trim, and fail when
measure/signoff_run.py finds no finished run there or one made from other views or decks than those
built now. The document Oscillator core gives all three.

## Sign-off

The project needs the `signoff` command of the machine. `signoff run signoff/xo_trim.toml` judges
the built views: DRC with the kit's KLayout decks, LVS and parasitic extraction with Magic and netgen,
the specification rows on the extracted netlists over corners and mismatch, and the planted faults.
The rows are locked in signoff/xo_trim.limits.toml, a copy of the locked specification. Only a last
line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## The project's own layout checks

Two KLayout Python scripts of the project's own run on every built cell, from build/venv.

`make check-layout` runs checks/layout.py. It reads each cell's GDS and its group list and fails when a
MOS group named in the description is not enclosed by one closed guard ring of the right kind (a
substrate ring around NMOS, an n-well ring around PMOS, each with Metal1 and contacts all round), when
a group's box holds no gate of its model, or when a cap array lacks a unit at any position of its ring
of dummy units.

`make check-rules` runs checks/rules.py, which measures LU.b (SG13G2 Layout Rules, Rev. 0.4, section
7.2.2), the greatest distance from N+ Activ outside NWell to a pSD substrate tie that carries Cont, and
the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR in sections 5.16, 5.17 and 5.25).

Both print one line for each cell and group or rule, with the places of each violation, and exit with
0 only when everything passed. A file that cannot be checked (missing, unreadable, without its group
list or with other than one top cell) fails the run.

## Tools and crates

| what | version |
|---|---|
| gds21 (GDS view) | 0.2.0, the version that crates.io served |
| chrono (the fixed date stamp of the GDS view) | 0.4.46 |
| toml (spec.toml) | 1.2.3 |
| pytest | 9.2.0, installed by `make test` into build/venv from requirements.txt |
| klayout (Python module) | 0.30.12, installed into build/venv from requirements.txt |
| scipy, numpy | 1.17.1 and 2.4.6, installed into build/venv from requirements.txt, for the sizing check |
| matplotlib | 3.11.2, installed into build/venv from requirements.txt, for `make plots` |
| kit | ihp-sg13g2 under $PDK_ROOT, read with PDK=ihp-sg13g2 |

The SPICE views are written by the project's own netlister in src/views/spice.rs. The LEF view, and
the lef21 crate that will write it, come with the hand-over views, so Cargo.toml does not depend on
lef21 yet.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the crate: tech, geometry, cell, views, primitives, tiler, blocks, sizing, spec |
| spec.toml | the crystal, the operating range, the banks and the eight trim codes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| benches/ | ngspice decks for `signoff sim` and `signoff run` |
| checks/ | the project's own layout checks and the scipy check of the sizing |
| measure/ | scripts that read the benches' results, such as the plots of the core's document |
| doc/ | the amplifier, the oscillator core with its bias and load bank, the trim ROM, the sequencer, the primitives, the sizing, the design review and the CI timing |
| tests/ | pytest cases and the planted faults (tests/faults) |
| tests/cases/ | the inputs that the project wrote. The GDS cases of the layout checks are written there by tests/rule_cases.py and tests/layout_cases.py at the start of each pytest run and are not committed. The group lists in tests/cases/layout are written by tests/layout_cases.py and committed. |
