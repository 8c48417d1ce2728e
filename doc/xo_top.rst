Top level xo_top
================

Supply ramp
-----------

When en is already high while vdd rises, the sequencer's power-on reset holds en_rom low until the
supply has settled (document Sequencer, section Power-on reset). The ROM then precharges its bit lines
and holds its q and done latches cleared, and the sequencer holds ready cleared, whatever state the
latches took as vdd came up. The first read after the release therefore starts from a precharged array
and ends in the code of the strapped word with trim_err low. A read that started from bit lines that
were never precharged would end in code 8 with trim_err high. The row ramp_load counts every read that
ends in neither.

The bench top_ramp raises vdd from 0 to the supply of the corner in 10 us with en tied to vdd, on the
extracted xo_top, with the crystal replaced by its shunt capacitance Cs = 3 pF between xi and xo. Each
case is a transient of its own.

.. list-table::
   :header-rows: 1

   * - Case
     - Strap
     - Purpose
   * - 1
     - word 1 (code 0)
     - the least code of spec.toml
   * - 2
     - word 7 (code 15)
     - the greatest code of spec.toml
   * - 3
     - word 1, latches forced to word 7
     - the power-up state that the reset exists for

In case 3, between 5.0 and 5.7 us, while vdd is near half its final value and the reset is holding,
switches of 1 kohm pull each q net of the ROM to the rail of word 7 (0x0F) and the inner node qb of the
same latch (xrom_xlatch_qN_qb in the extracted netlist) to the other rail. The ROM's done latch and the
sequencer's ready latch are set the same way. Word 7 passes the check with a wrong code for word 1, so
the block shows code 15 with trim_err low, done and ready high while the forcing lasts.

A case ends once ready is high after the reset's release, about 230 ns after ready rose, so that the code is
read while ready is high and clear of the edge that ready couples into its neighbours. A case in which
ready never rises ends at 60 us. The bench prints the release, the time from the release to ready, the
state held at the end of the forcing, and an ``outcome`` line with code0 to code3, trim_err and ready
as fractions of vdd. measure/seq_outcomes.py with ``--outcomes 3 --ready`` counts the outcomes as in
seq_ramp. ``--ready`` also asks every outcome for the level of ready, and an outcome whose ready is not
above 0.9 of vdd counts as bad, since its read has not ended.

The figures come from ``signoff sim signoff/xo_trim.toml top_ramp --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`` at commit 214ff15.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (us after vdd settled)
     - Ready, word 1 (us after the release)
     - Ready, word 7 (us after the release)
     - Cases 1, 2 and 3 end in
     - bad_outcomes
   * - tt, 3.3 V, 27 C
     - 16.76
     - 1.18
     - 5.67
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ss_hot, 3.0 V, 125 C
     - 16.46
     - 1.15
     - 3.43
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ss_cold, 3.0 V, -40 C
     - 20.84
     - 2.66
     - 11.42
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ff_cold, 3.6 V, -40 C
     - 14.80
     - 1.07
     - 5.97
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ff_hot, 3.0 V, 125 C
     - 9.96
     - 0.79
     - 1.39
     - code 0, code 15, code 0, trim_err low
     - 0

Every level at the end of a case is within 4e-5 of its rail, and ready ends high in every case. The
release comes within 0.01 us of the same figure in all three cases of a corner, and within 0.1 us of
the release of seq_ramp on trim_rom and the sequencer alone (document Sequencer, section Ramp runs).
ready takes longer at code 15 than at code 0 at every corner, up to 11.42 us at ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd at the end of the forcing (V)
     - Held then: code, trim_err, done, ready
     - Case 3 ends in
   * - tt
     - 1.88
     - 15, low, high, high
     - code 0, trim_err low, ready high
   * - ss_hot
     - 1.71
     - 15, low, high, high
     - code 0, trim_err low, ready high
   * - ss_cold
     - 1.71
     - 15, low, high, high
     - code 0, trim_err low, ready high
   * - ff_cold
     - 2.05
     - 15, low, high, high
     - code 0, trim_err low, ready high
   * - ff_hot
     - 1.71
     - 15, low, high, high
     - code 0, trim_err low, ready high

The levels held at the end of the forcing are within 4.3e-3 of vdd or 3.1e-5 of vss. The read after
the release ends in the strapped word's code at every corner. A reference case without the reset, as
the fourth case of seq_ramp, is not run on xo_top, because en_rom is an inner net of the block.

Power-down current
------------------

With en low the ROM holds its bit lines precharged and its latches cleared, the sequencer holds
en_rom, en_core and ready low, and xo_core turns off its bias, its amplifier and the mid-rail taps of
its banks and pulls xi and xo to vss. The cleared q latches hold the word 0x00, which fails the check,
so the banks see code 8 and trim_err is high. The reference and the load of amp_detect are mirrored
from the core's bias, so they carry no current either. Only leakage flows from vdd.

The bench top_pd holds xo_top with en low at 3.6 V, strapped on word 1, and takes the mean supply
current over two windows of 2 us of a transient that starts from the operating point with en low.
measure/pd_hold.py fails unless the later window lies within 1 % of the earlier, and prints the later
one as ``idd_na``. The row top_pd_current bounds it at 1000 nA at every corner.

The hold starts from the operating point because that is the state that every interval of power-down
converges to, and the operating point gives it directly. A hold that starts after a run converges to
the same state, but its slowest nodes take far longer than a transient bench can follow. When en falls,
the inner node of an NMOS stack (that of the sequencer's nand gate err) is pulled 0.33 to 0.45 V below
vss by coupling and recovers through leakage, and the decoupled header node of the amplifier falls from
about 2 V towards its operating point of about 1 V. The design bench top_pd_run shows this. It raises
en at 4 us, runs a read and the core at code 0 until 24 us, lowers en and holds for 40 us. It prints
the supply current over the last two windows of 10 us and both nodes.

.. list-table::
   :header-rows: 1

   * - Corner at 3.6 V
     - top_pd ``idd_na`` (nA)
     - top_pd_run, 20 to 30 us after en falls (nA)
     - top_pd_run, 30 to 40 us after en falls (nA)
     - Header node, operating point and end (V)
     - Stack node, operating point and end (V)
   * - tt, 27 C
     - 0.0518
     - 0.114
     - 0.092
     - 0.93, 1.18
     - 0.060, -0.035
   * - ss_hot, 125 C
     - 5.716
     - 5.648
     - 5.625
     - 1.03, 1.15
     - 0.055, 0.054
   * - ss_cold, -40 C
     - 0.0010
     - 0.088
     - 0.039
     - 1.05, 1.30
     - 1.750, -0.206
   * - ff_cold, -40 C
     - 0.110
     - 0.155
     - 0.140
     - 1.00, 1.17
     - 1.236, -0.095
   * - ff_hot, 125 C
     - 46.38
     - 46.18
     - 46.17
     - 0.91, 1.01
     - 0.056, 0.056

The top_pd column comes from ``signoff sim signoff/xo_trim.toml top_pd --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --at vdd=3.6 -j 2`` at commit 214ff15, and the top_pd_run columns
from ``signoff sim signoff/xo_trim.toml top_pd_run --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at
vdd=3.6 -j 1`` at commit 3d8aeae. After a run the current is still falling at tt, ss_cold and ff_cold,
and lies at most 0.04 nA above its operating point at the end of the hold. At the hot corners it lies
within 1.6 % of it, below it, while the header node is still above its operating point. The largest
figure, 46.4 nA at ff_hot, lies a factor of 21 under the limit.

Comparison with the parts
~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot, where leakage is largest, the current of the block equals the sum of the power-down currents
of its parts on their own benches. The parts' figures come from ``signoff sim signoff/xo_trim.toml xo_pd
det_trip seq_strobe rom_pd --corner ff_hot --at vdd=3.6 -j 2`` at commit 0a75eaf. rom_pd holds the
extracted trim_rom alone with en low, strapped on word 1, at its operating point.

.. list-table::
   :header-rows: 1

   * - Part at ff_hot, 3.6 V
     - Bench and figure
     - Current (nA)
   * - xo_core
     - xo_pd ``idd_na`` (codes 0 and 15 alike)
     - 4.737
   * - amp_detect
     - det_trip ``idd_pd_na``
     - 1.338
   * - sequencer
     - seq_strobe ``idd_en_low_na``
     - 12.835
   * - trim_rom
     - rom_pd ``idd_pd_na``
     - 27.467
   * - sum of the parts
     -
     - 46.377
   * - xo_top
     - top_pd ``idd_na``
     - 46.377

The ROM draws 59 % of the total. The test ``test_the_block_draws_what_its_parts_draw_on_their_own_benches``
in tests/test_top_pd.py makes the same comparison from the folder of the last ``signoff run`` (top_pd and
xo_pd) and a run of the other three benches, and fails unless the block draws between 0.8 and 1.25
times the sum.

Benches
-------

benches/top_ramp.sp and benches/top_pd_run.sp use gear integration, KLU, reltol = 1e-4, trtol = 1 and a
step limit of 20 ns. Without them Newton lost convergence (timestep too small) at three kinds of
event: while vdd passes the devices' thresholds in the ramp (at a 100 ns limit at tt, and at the
default reltol at ff_cold), as the ROM reads after a fast edge of en, and as ready rises. The forcing of top_ramp uses switches without hysteresis, because switches with
hysteresis stopped the transient as they closed at the tight reltol, and B sources, XSPICE switches or
kit devices on the same nets made the first nanoseconds of the ramp take minutes. A case ends at a stop
on ready delayed through a buffer and an RC of 100 ns. benches/top_pd.sp uses KLU and the same
integration at the default reltol, since its hold is quiet.

The extraction of xo_top is not the same from one run to the next. ``signoff extract
signoff/xo_trim.toml xo_top`` twice at commit 6023599 gave 8,582 and 8,596 resistors and 15,284 and
15,293 capacitors, with the same total capacitance. Each ``signoff sim`` extracts afresh, so a transient
that converges on one extraction is not certain to converge on the next. The settings above converged
at every corner on the extractions of the runs named here.

.. list-table::
   :header-rows: 1

   * - Bench at tt, one job
     - Wall (s)
     - CPU (s)
   * - top_ramp
     - 509
     - 496
   * - top_pd
     - 45
     - 44

The timings come from ``time signoff sim signoff/xo_trim.toml top_ramp --corner tt -j 1`` and ``time
signoff sim signoff/xo_trim.toml top_pd --corner tt --at vdd=3.6 -j 1`` at commit 0a75eaf, and include
about 30 s of extraction each. Over the five corners, top_ramp took 2,254 CPU-seconds with two jobs at
commit 214ff15, and top_pd_run 1,028 with one job at commit 3d8aeae.
