CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The timings run ``.ci/run`` on a fresh clone with a copy
of shared/ beside it, CI=true, an empty HOME and no other environment but
PATH=/usr/local/bin:/usr/bin:/bin and PDK_ROOT, pinned to two cores (``taskset -c 0,1``) or on all
eight.

Runs after the central block
----------------------------

Two eight-core runs of ``.ci/run`` on clean clones followed issue 27, with no other job on the machine
during either. Their benches are those of 3947f37, but for xo_drive's reading, which runs one time step
(per/100) longer from c2bfcd1 on.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time (s)
     - User time (CPU-minutes)
     - Spec stage (s)
     - pytest (s)
     - Verdict
   * - 1cac085
     - 2,459
     - 224
     - 1,839
     - 426
     - SIGNOFF OPEN, only through signoff/pending, exit 0
   * - c2bfcd1
     - 3,327
     - not taken
     - 2,454
     - 570
     - SIGNOFF OPEN, only through signoff/pending, exit 0

The same benches took 184 CPU-minutes at 3947f37, so the machine ran them more slowly in these runs;
the cause was not found. At 3,327 s an eight-core run is 5 minutes inside the 60 allowed.

The central block xo_top
------------------------

Commit fca3c8d added xo_top to drc, lvs and pex and the benches top_seq, top_ramp and top_pd on its
extraction. Each bench was timed on the extracted xo_top before it went into CI, one ngspice thread
a corner, as the time from each corner's deck to the end of its log:

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Time a corner (s)
   * - top_seq, one transient of 562 us
     - ``signoff sim signoff/xo_trim.toml top_seq --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`` at
       4ac26ce
     - 384 to 422 (tt 400, 9,088 time points)
   * - top_ramp, three ramps of 60 us
     - ``signoff sim signoff/xo_trim.toml top_ramp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`` at
       2d17de4
     - 192 to 268 (tt 234)
   * - top_pd, an operating point at 3.6 V
     - ``signoff sim signoff/xo_trim.toml top_pd --at vdd=3.6 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
       -j 5`` at 2d17de4
     - 6 to 7

The five runs of each ran side by side on six cores beside other jobs, so the times are upper bounds
on the CPU time. top_seq first took 980 to 1,560 s a corner on the rc extraction of xo_top, 19,000 to
26,000 points with the tight tolerances that det's ringing needed. The extraction of xo_top with
wiring capacitance only (fca3c8d) and the default reltol once det no longer rang (7065a57 and 4ac26ce)
brought it to the figures above. The three benches add about 53 CPU-minutes to the run, against the 10
that the plan's budget gives seq_check, top_seq, top_ramp and top_pd together. drc, lvs and pex of
xo_top take about 40 s in all.

The two-core run of ``.ci/run`` was started on a clean clone of commit fca3c8d, pinned to cores 0 and 1,
while other runs shared the remaining cores. It was stopped after 4,333 s (72 minutes), still in the
spec stage, before xo_drive and top_ramp had finished and before xo_growth, the planted faults and
pytest had begun, because it could not have ended within the time left for the work. CI is therefore unmet on two cores, by more than 12 minutes. At the 184 CPU-minutes of the
eight-core run below, two cores would need about an hour and a half.

An eight-core run of ``.ci/run`` on a clean clone of commit 3947f37, which holds the three benches at
the settings above, took 2,144 s (36 minutes) of wall time and 11,020 s of user time (184
CPU-minutes), and ended SIGNOFF OPEN, open only through rows of signoff/pending, with 624 tests
passed, the one listed miss and exit 0. Other simulations shared the machine during part of it, so its
wall time is an upper bound.

.. list-table::
   :header-rows: 1

   * - Stage
     - Eight cores at 3947f37 (s)
   * - cargo test, venv, cargo build, views and the own checks
     - 39
   * - signoff run, whole: lock, drc, lvs and pex on 33 cells, the rows, the eight planted faults
     - 1,835 (drc 23, lvs 8, pex 15, rows 1,720, faults 114)
   * - pytest, after the signoff run, with the comparison of top_pd against its parts at ff_hot
     - 270
   * - total
     - 2,144

The rows took 1,720 s against 1,135 s at 268a67d. The spec stage now waits for top_seq and top_ramp
beside the twenty runs of xo_drive and xo_growth.

Growth and drive
----------------

Commit 268a67d added the benches xo_growth and xo_drive and the design change that xo_drive asked for
(the document Start-up growth and crystal drive). Its eight-core run took 1,524 s of wall time and
7,864 s of user time (131 CPU-minutes). Its signoff run ended SIGNOFF OPEN, open only through rows
of signoff/pending, and four unit tests in pytest still held the bank of 8 to 16 pF; commit f382fd4
mended them, and changes no simulation.

.. list-table::
   :header-rows: 1

   * - Stage
     - Eight cores at 268a67d (s)
   * - cargo test, venv, cargo build, views and the own checks
     - 35
   * - signoff run, whole: lock, drc, lvs and pex on 32 cells, the rows, the eight planted faults
     - 1,266 (rows 1,135, faults 130)
   * - pytest, after the signoff run, with the design benches and the growth run at T/1000
     - 225
   * - total
     - 1,524

xo_drive takes 77 of the 131 CPU-minutes: ten runs, five at 3.6 V for its rows and five at the
corners' own supplies for the stretch row crystal_drive, 425 to 541 s each. xo_growth takes 7 and its
run at T/1000 in pytest about 3.

The two-core run was made on a clean clone of commit 7121fc7, which adds documents and the test
mends of f382fd4 to 268a67d. It took 4,274 s (71 minutes) of wall time and 7,846 s of user time, and
ended SIGNOFF OPEN, open only through rows of signoff/pending, with every test passing and exit 0.
That is over the 60 minutes allowed, so CI is unmet on two cores. An eight-core run on a clean
clone of commit 1eed086, which adds the wider bank switches and documents, took 1,455 s (24 minutes)
and 7,803 s of user time, with the signoff run at 1,238 s and pytest at 181 s, and ended the same way. The eight cores of the project's
machines run it in 25 minutes. The drive bench is the stage to make cheaper by method: its ten runs
hold 59 % of the CPU time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Two cores at 7121fc7 (s)
   * - cargo test, venv, cargo build, views and the own checks
     - 69
   * - signoff run, whole
     - 4,023 (drc 32, lvs 38, pex 38, rows 3,797, faults 225)
   * - pytest
     - 182
   * - total
     - 4,274

Earlier timing, commit 727b44c
------------------------------

Both timings below ran ``.ci/run`` on a fresh clone of commit 727b44c. Commit 727b44c added the
sequencer, amp_detect, the precharge test cells, the bench seq_check, the planted fault
rom_check_flipped, the supply guard and the faster operating points of xo_ac, and the comparisons in
pytest that read the figures of the signoff run. Both runs ended with SIGNOFF OPEN, open only through
rows of signoff/pending, and exit 0.

.. list-table::
   :header-rows: 1

   * - Stage
     - Two cores (s)
     - Eight cores (s)
   * - install
     - 0
     - 0
   * - cargo test, with the release build and the crate downloads
     - 46
     - 18
   * - venv, pytest, klayout, scipy, numpy and matplotlib from requirements.txt
     - 16
     - 18
   * - cargo build, views, check-layout, check-rules and check-sizing
     - 3
     - 3
   * - signoff run, whole: drc, lvs and pex on 32 cells, the rows, the eight planted faults
     - 1,261 (drc 24, lvs 31, pex 35, rows 1,042, faults 218)
     - 429 (drc 13, lvs 4, pex 16, rows 328, faults 100)
   * - pytest, after the signoff run, with xo_gm, xo_fl and xo_ac_shorted at ss_hot and 3.0 V
     - 42
     - 38
   * - total
     - 1,369
     - 506

The two-core run took 2,392 s of user time (about 40 CPU-minutes) and 23 minutes, the eight-core run
2,468 s (about 41 CPU-minutes) and 8.4 minutes. Eight cores give 2.7 times two, since the rows run
side by side and the serial stages are short.

Budget
------

The table lists every stage of the plan's section Build and CI with its budget and, where its bench
has landed, the figure measured in the two-core run above. The simulation figures are the CPU time of
each run, taken as the time from its deck to the end of its log in build/signoff/xo_trim/spec, since
each ngspice run holds one thread. A stage measured only as wall time on two cores is given as that
time doubled, an upper bound.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU-minutes)
     - Measured at 727b44c (CPU-minutes)
   * - install, cargo build, unit tests and pytest, whose comparisons read the figures of the signoff
       run
     - 6
     - at most 3.6 (107 s of wall time on two cores)
   * - drc, lvs and pex of every cell, with sequencer, amp_detect, xo_top, and xo_tile with density
     - 15
     - at most 3.0 for the 32 cells built (90 s of wall time). xo_top adds about 0.7 at fca3c8d.
       xo_tile is not built.
   * - xo_ac, xo_supply, xo_pd, xo_trim at 5 corners and 2 supplies, codes swept inside one run
     - 12
     - 1.5 (xo_ac 10 runs 35 s, xo_trim 44 s, xo_pd 7 s, xo_supply 1 s)
   * - mismatch: 120 probe runs and 120 worst-word reads
     - 56
     - 12.9 (xo_ac 435 s, rom_worst 337 s)
   * - rom_read, all words, 5 corners
     - 4
     - 1.2 (72 s)
   * - seq_check, top_seq, top_ramp and top_pd at 5 corners
     - 10
     - 14.9 for seq_check alone (895 s); at 4ac26ce and 2d17de4 top_seq about 33, top_ramp about 19
       and top_pd about 0.6 (section The central block xo_top)
   * - tile_ac on xo_tile, two words, 5 corners
     - 4
     - not built
   * - xo_drive at codes 0 and 15, 5 corners at 3.6 V
     - 40
     - 77.2 at 268a67d (4,629 s), with the five runs at the corners' own supplies that the stretch row
       crystal_drive adds
   * - xo_growth over 100 cycles at T/100, 5 corners, and its T/1000 comparison at tt over 20 cycles
     - 22
     - 6.9 at 268a67d (415 s) and about 3 for the T/1000 run in pytest; 9.4 at 47b0b71 by signoff sim
   * - planted faults, each running only its own check
     - 10
     - at most 7.3 (218 s of wall time), of which about 5.3 are their simulations
   * - total
     - 179
     - 40 by the user time of the run at 727b44c, for the stages built then; 131 at 268a67d

seq_check takes more than its share. It was timed on the extracted sequencer before it went into CI
(``time signoff sim signoff/xo_trim.toml seq_check --corner tt -j 1`` at commit ad8f893): 172 s of wall
and CPU time at tt for 36,994 time points of one transient through all 256 words, with gear
integration, which the fast corners need on this cell, at about 1.6 times the cost of trap. The
other four corners took 711 CPU-seconds. The benches still to come (xo_drive, xo_growth, top_seq,
top_ramp, top_pd and tile_ac) are budgeted at about 76 CPU-minutes more. At the measured rate of 23 minutes for 40 CPU-minutes on two
cores, that would bring the two-core run to about 67 minutes, over the 60 allowed, so each is to be
timed at one corner before it goes into CI and made cheaper by method where it runs over its line.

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

The run at commit a9bf87b, which added the trim ROM with its hv logic gates, the read benches rom_read
and rom_worst and the planted fault rom_via_missing, took 2,260 s on two cores and 3,920 s of user
time, about 65 CPU-minutes: 84 s for cargo test, 45 s for the venv, 237 s for pytest (which then ran
xo_ac, xo_trim, xo_gm, xo_ac_shorted and xo_fl again for its comparisons), 7 s for the three checks
and 1,886 s for signoff run, of which drc, lvs and pex took about 200 s on 27 cells, the rows 1,456 s
and the seven planted faults 429 s. A second ``signoff run --only faults`` shared the machine's other
six cores for about its first 20 minutes.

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
