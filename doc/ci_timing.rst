CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME and CI=true, with a copy of shared/ beside it, at commit a9bf87b,
which added the trim ROM trim_rom with its hv logic gates, the read benches rom_read and rom_worst,
and the planted fault rom_via_missing. The commits after it up to this record change only documents, the title and comments of
benches/rom_worst.sp and one comment of a test.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on two cores (s)
     - Budget in the plan (CPU-minutes)
   * - install
     - 0
     - 8, with cargo build, unit tests and pytest
   * - cargo test, with the release build and the crate downloads
     - 84
     -
   * - venv, pytest, klayout, scipy and numpy from requirements.txt
     - 45
     -
   * - cargo build and views, achxo build
     - 1
     -
   * - pytest, with one run each of the serp_ohms and cap_bank benches, one of bank_dip on the
       schematic, and the eq. 10, switch-loss and f_L comparisons on the extracted xo_core
     - 237
     -
   * - check-layout, check-rules and check-sizing
     - 7
     -
   * - signoff run, whole: drc 63 s, lvs 65 s and pex 70 s on 27 cells, partly side by side, then the
       rows 1456 s and the seven planted faults 429 s
     - 1886
     - 15 for drc, lvs and pex, 10 for the benches of xo_core at the corners, 5 for rom_read, 15 for
       mismatch, 8 for the planted faults
   * - total
     - 2260
     - 89, at most 45 minutes on two cores

The whole run took 3,920 s of user time, about 65 CPU-minutes, and 38 minutes on two cores. Most of
it is still the rows of xo_core. xo_ac runs 16 codes at five corners and two supplies, and at 40
mismatch samples at each of tt, ss_hot and ss_cold, 130 runs of about 20 CPU-seconds each. xo_trim
runs 32 AC analyses at each corner. The rows of the trim ROM add rom_read at five corners, about 40
CPU-seconds each, and rom_worst at 40 mismatch samples at each of tt, ss_hot and ff_hot, about 8
CPU-seconds each, some 19 CPU-minutes together, by the single-core timings of the document Trim ROM. The planted faults inverter_narrow, cl_unit_shorted
and rom_via_missing simulate their rows again in their own copies. amp_probe, serp_ohms, cap_bank,
bias_start, bank_dip, xo_gm, xo_ac_shorted, xo_fl and latch_logic are design benches, so ``signoff
run`` does not run them. pytest runs xo_gm, xo_ac_shorted and xo_fl, with xo_ac and xo_trim at tt,
for the three comparisons.

During this run the machine's other six cores ran a second ``signoff run --only faults`` in the
project's own folder for about its first 20 minutes, and a document's stage runs after that, so
memory and cache were shared.

Profile of xo_ac
----------------

xo_ac runs 130 times in ``signoff run``: 16 codes at five corners and two supplies, and 40 mismatch
samples at each of tt, ss_hot and ss_cold. Each run parses the rc-extracted xo_core (5,744 equations)
and then, for each code, solves the operating point and one AC point. The profile below was taken at
tt on the decks of ``signoff sim signoff/xo_trim.toml xo_ac --corner tt --samples 2`` (the runs at 3.0
and 3.6 V and sample 1 at 3.3 V), each run by ``ngspice -b`` with one thread in its own folder and
``rusage all`` added at the end of its control section. The deck before the change is that of commit
7ffbe74, the deck after it that of commit 4127a68. The times are the medians of three runs, on a
machine whose other cores ran other jobs, and they varied by about 15 % between runs. The counts of
iterations do not vary.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Deck
     - Newton iterations (least and most for a code)
     - Codes with gmin stepping
     - Load, factor and solve (s)
     - Analysis (s)
     - CPU time (s)
   * - 3.0 V
     - before
     - 542 (31 to 38)
     - 0
     - 2.10
     - 3.76
     - 4.24
   * - 3.0 V
     - after
     - 316 (17 to 21)
     - 0
     - 0.99
     - 2.56
     - 3.03
   * - 3.6 V
     - before
     - 1,606 (38 to 169)
     - 6
     - 5.42
     - 7.19
     - 7.11
   * - 3.6 V
     - after
     - 358 (16 to 29)
     - 0
     - 1.42
     - 3.09
     - 3.76
   * - sample 1, 3.3 V
     - before
     - 874 (32 to 177)
     - 2
     - 2.53
     - 4.19
     - 4.90
   * - sample 1, 3.3 V
     - after
     - 542 (25 to 41)
     - 0
     - 1.92
     - 3.47
     - 3.89

The AC analyses of all 16 codes take 0.11 to 0.14 s of a run, and the same decks with each ``ac``
replaced by ``op`` take as long as the originals within the spread of the times, so nearly all of the
time goes to the operating points. Parsing the netlist takes a further 0.7 to 1.0 s a run. A Newton
iteration costs about 3.4 ms in the model loads, the KLU factorisation and the solve. About 80 ms of
every operating point, 1.3 s a run, falls outside these in both decks, and the change leaves it alone.

Before the change each operating point started from every node at zero and took 31 to 38 Newton
iterations, up to 92 at 3.6 V, where the direct iteration converged. Where it did not, it gave up
after 100 iterations and dynamic gmin stepping took about 70 more. That happened at 6 of the 16 codes
at tt and 3.6 V, whose run also printed 1,752 warnings of rhigh joints driven past the model's vmax on
the way, and at 464 operating points of the 2,080 in the whole signoff run at commit eabe108, whose
views are those of 7ffbe74.

The change starts each operating point from nodesets near the running state of the bias and the
amplifier, and solves it to a reltol of 1e-5, as the document Oscillator core explains. That gives 16
to 41 iterations at each code of the profiled runs, and 4 of the 2,080 operating points of the signoff
run at commit 4127a68 used gmin stepping. The margins of all 16 codes in all 130 runs of that run
agree with those of the run at eabe108 within 1 in 10,000 (9.8e-5 at most, at ss_cold sample 39, code
8). At the ten corner and supply points, runs with a reltol of 1e-6 and a vntol of 1 nV, where both
decks give the same figures, put both within 3.4e-5 of the converged solution. The nodesets without
the tighter reltol had moved the margin by up to 0.6 % at ff_cold and 3.0 V, which is why the deck
tightens it.

``signoff sim signoff/xo_trim.toml xo_ac -j 1``, which makes the 130 runs of the rows, took 497
CPU-seconds of user time at commit 4127a68 and 824 with the deck of commit 7ffbe74 put in its place,
the extraction included in both. The change saves 40 % of xo_ac, about 5.5 CPU-minutes of each
signoff run. ``make mc`` runs the same deck and was not timed.

pytest no longer simulates xo_ac and xo_trim for the comparisons. It reads their figures from the
signoff run and simulates xo_gm, xo_fl and xo_ac_shorted once at ss_hot and 3.0 V. ``.ci/run`` has not
been timed again with these changes.

Earlier timings
---------------

A run at commit cbe952a, which added the f_L comparison and the shunt option of xo_ac, took 1,960 s
and about 58 CPU-minutes: 88 s for cargo test, 45 s for the venv, 262 s for pytest, 6 s for the three
checks and 1,558 s for signoff run, of which the rows took 1,284 s and the six planted faults 272 s.
The long mismatch run was using the other six cores.

Against the first timing with the oscillator benches, at commit 15002f7 (1,581 s), the run at
cbe952a spent 217 s more in pytest, for the three comparisons, and about 100 s more in the rows.

A second run of the same kind at commit b84ebd7, which changed only tests and documents, took 1,513 s
and 2,682 s of user time, about 45 CPU-minutes. Its stages took 65 s for cargo test, 26 s for the venv,
169 s for pytest, 4 s for the three checks and 1,248 s for signoff run, of which the rows took 941 s
and the planted faults 306 s. The long mismatch run had ended before it, and the layout runs of the
logic gates shared the other cores during its first 15 minutes. The two commits run the same
simulations, so the difference comes from the load on the machine's other cores.

A run at commit 1fde8fa, which added the hv logic gates and their test cells and the shunt option of
the other AC decks of xo_core, took 1,585 s: 90 s for cargo test, 33 s for the venv, 172 s for
pytest, 4 s for the three checks and 1,285 s for signoff run, of which the rows took 1,041 s and the
six planted faults 243 s. Against it, the run at a9bf87b spent about 415 s more in the rows and 186 s
more in the planted faults, for the rows and the fault of the trim ROM, while other runs shared the
machine.
