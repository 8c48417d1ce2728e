Central block xo_top
====================

xo_top is the block that the user places. It holds the trim ROM trim_rom, the sequencer, the
amplifier-current detector amp_detect and the oscillator core xo_core, and it is laid out whole by
src/blocks/xo_top.rs from the same description as its netlist. Everything in it runs from en, so the
power-down state of the user's duty cycle is en low. On en rising the ROM reads the word that sel[2:0]
selects, the sequencer checks it and loads its code into both banks, the core starts once the code is
at the banks, and ready rises once the detector reports that the amplifier's inverter carries its
operating current. The documents Trim ROM, Sequencer, Amplifier and Oscillator core describe the parts.

Ports
-----

The ports are in the order of the table, which is the order of the subcircuit. Each pin lies on the
edge of the block that the table names, on the layer given.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Pin
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - Metal5, left edge, 5 um (vdd) and 20 um (vss) wide
   * - en
     - input
     - 1 starts the power-up sequence, 0 powers everything down. Hold en low until vdd has settled,
       unless vdd rises from 0 V in 10 us or less.
     - Metal4, lower edge
   * - sel0, sel1, sel2
     - input
     - word-select strap, tied at the level above, sel0 the least significant bit
     - Metal4, lower edge
   * - xi, xo
     - analog
     - crystal pins
     - TopMetal2, upper edge, 4 um wide
   * - ready
     - output
     - high once the code is loaded and the amplifier carries its operating current, until en falls
     - Metal4, lower edge
   * - trim_err
     - output
     - high when the check nibble of the word disagreed, so that code 8 was loaded
     - Metal4, lower edge
   * - code0 to code3
     - output
     - the code in use, valid while ready is high, code0 the least significant bit
     - Metal4, lower edge

Inside the block the nets between the parts are en_rom (the sequencer to the ROM's en), done and
q0 to q7 (the ROM to the sequencer), en_core (the sequencer to the core's en), det (the detector to
the sequencer) and ibias (the core's mirror gate, which the detector's reference copies). In the
netlist that ``signoff extract signoff/xo_trim.toml xo_top`` writes, the inner nets of the instances
are flattened with their instance's name in front (xcore\_, xseq\_, xrom\_, xdetect\_), while the
nets that join the instances keep their own names.

Floor plan
----------

.. figure:: xo_top_floorplan.png

   The blocks of xo_top, with xo_core opened into its two banks, the amplifier and the bias. The
   outlined frames are the logic's substrate ring and n-well moat. The picture is drawn from the
   built GDS by ``make floorplan`` (measure/floorplan.py), and is committed with that generator.

The origin of xo_top is that of xo_core, the lower left corner of the bank on xi. The core keeps its
own layout, so its extracted figures and those of xo_top's core agree but for the wiring that xo_top
adds to its pins. The logic stands to the left of the core and below the core's Metal5 bus, with
trim_rom below the sequencer and both flush right. A substrate ring tied to vss and an n-well moat
tied to vdd enclose the two, so that the current that the logic injects into the substrate is taken
up before it reaches the core. The detector stands above the logic, left of the core's upper edge. A
channel of Metal4 trunks at the far left joins everything, one trunk for each net between the parts
and for each port. Each pin of the logic and the detector is a Metal4 trunk end on the left side of
its block, and a Metal5 line runs from it left to its trunk, so no line crosses the inside of a block.
The core's bus lines (vss, vdd, en, code0 to code3 and ibias) carry on left at their own widths to
their trunks, and vdd and vss go on to the left edge, where they are the supply pins. The core's
supply current therefore takes the 20 um Metal5 line of vss straight to its pin. det's trunk runs
between the vss and vdd trunks, and ibias has only the vdd trunk beside it. With det beside en_core, as
first drawn, the rise of en_core kicked det to a quarter of the supply at every start (section
Detector output).

The crystal wiring stays away from the logic. xi and xo rise on TopMetal2 from the crystal lines
of the core to the upper edge. A TopMetal2 branch of xi runs left above the core's bus to a via stack
under the detector's xi pin, which takes it down to Metal4. The build refuses a layout in which any
TopMetal1 or TopMetal2 shape of xo_top comes within 20 um of the logic's moat or of the channel, and
no logic line or trunk runs under the crystal wiring. Neither the ROM's bit lines nor any Metal5 line
of the logic lies near xi or xo.

Power-up sequence
-----------------

When en rises, the block goes through these steps. The times are those of read a7 (word 7, code 15)
of top_seq at tt (section Results), from en crossing half the supply.

1. en_rom follows en, the ROM reads the word of sel[2:0] and done rises (5.2 ns).
2. The check of the sequencer compares the two nibbles of the word. The code settles to the word's
   code with trim_err low (6.8 ns), or to 8 with trim_err high.
3. en_core rises six slow gates after done (17.1 ns), so the banks hold their code before the bias
   and the amplifier start.
4. XI climbs through R_F towards its self-bias point, MN1 takes the header current, and det rises
   (5.65 us). The sequencer latches ready on the first rise of det.

While en is low the ROM's latches are cleared, so q is 0, the check fails and the block shows code 8
with trim_err high. The amplifier pulls XI and XO to vss, and the plates of the off groups fall to vss
through their dividers.

Sequence bench top_seq
----------------------

benches/top_seq.sp holds the extracted xo_top with the crystal replaced by its shunt capacitance Cs of
3 pF between xi and xo, with no motional arm. ready, trim_err and the code pins carry 10 fF each. It
runs once at each corner, as one transient of 562 us that starts from the operating point of
power-down. It runs for the row sequence_load, which allows no code error at any corner.

Stimulus
~~~~~~~~

Edges of en and of the straps take 100 ps. The straps change only while en is low. Times are from the
start of the transient.

.. list-table::
   :header-rows: 1

   * - Case
     - Word
     - en
     - What is counted as a code error
   * - a0 to a7
     - strap value k
     - high from 30 + 50 k us for 20 us, after a full en-low of 30 us
     - code[3:0] not the code of word k in spec.toml, trim_err high, or no ready
   * - cut
     - 1
     - high from 430 us for 2 ns, then low for 20 ns
     - nothing, this read is cut short before done
   * - b
     - 7
     - high for 20 us after the 20 ns low of cut
     - as for a
   * - c
     - 3
     - a 1 ns pulse at 481 us, then low for 31 us
     - ready rising, or a wrong code with trim_err low
   * - d
     - 1
     - high from 512 us to the end at 562 us
     - as for a, and ready rising before MN1 carries 90 % of its current at the end

The times were chosen from the runs themselves.

* The full en-low of 30 us is long enough for XI, XO, det and the eight bottom plates of the banks to
  return to their operating point of power-down. The slowest are the plates of the off groups, which
  fall through their 2 Mohm halves. The deck prints, just before each rise of en that follows a full
  en-low, how far those nodes still are from the operating point. The most is pd_rest_mv, at most
  2.6 mV at any corner (ss_cold, section Results).
* en stays high for 20 us in a and b. ready rises at most 11.4 us after en, in a7 at ss_cold,
  where word 7 puts code 15 and the most capacitance on XI.
* cut and b use two complementary words, so that a bit left in a latch or a bit line still low from
  the cut read would add a bit to word 7 and fail the check. 20 ns is the least en-low, the time for
  which the ROM's benches hold en low. The block needs no more at any corner.
* c uses word 3, whose code is not 8, so that the right code and the code of a failed check differ.
* d uses word 1, code 0, where det_trip finds the least time between MN1's 90 % and det at every
  corner (document Sequencer, section Amplifier-current detector). It holds en for 50 us, three time
  constants R_F·C1 of XI, and MN1's current then moves by at most 0.024 % over the last 10 us.

Reading
~~~~~~~

The deck finds the reads from the rises of en. For each case it prints one line::

    case LABEL word W ready R code L0 L1 L2 L3 trim_err LE [t_ready_us T] [t_mn1_90_us U]

W is the strapped word, read from the strap sources where en rises. R is the greatest level of ready
while en is high (in c, until en rises for d). L0 to LE are the levels of code0 to code3 and trim_err
1 ns after ready crosses half the supply upwards. Without ready they are taken where en falls, and in
c where trim_err is least, so that a wrong code with trim_err low at any moment of the window is
read. All levels are fractions of vdd. t_ready_us runs from en crossing half the supply to ready
crossing it. t_mn1_90_us, printed for d only, runs from en to the last upward crossing of 90 % of
MN1's current, whose value at the end is its mean over the last 2 us of the run.

MN1's current is sensed as in det_trip. The deck calls measure/det_trip.py with the cell xo_top, which
finds MN1's 24 fingers in the flat netlist (gate on xi, one diffusion on xo and the other on vss, 10 /
0.45 um) and passes over the detector's replica MR, whose gate is on xi too but which has no diffusion
on xo. Each finger is fed from xo through a 0 V source and the currents are summed on xtop.mn1_sum.

Besides the case lines the deck prints time_points, pd_rest_mv, imn1_ua and mn1_drift_pct (MN1's
current at the end of d and its change over the last 10 us), det_start_peak (det's greatest level in
the first 200 ns of any read, as a fraction of vdd), how far done and en_core rose during cut, and
en_core's greatest level after the pulse of c.

Post script
~~~~~~~~~~~

measure/top_seq.py reads run.log in $SIGNOFF_DIR, takes the code of each word from spec.toml through
measure/rom_readback.py's expected_words, and prints ``code_errors``, the number of cases a0 to a7, b,
c and d that count as an error under the table above, each case counting once. It passes
``t_ready_us`` and ``t_mn1_90_us`` of case d through. A level of 0.9 of vdd or more is high and 0.1
or less is low. The script fails, with a message on stderr and no figures, on a missing log, a case
line it cannot read, a missing or repeated case, a case ak on another word than k, a level between 0.1
and 0.9 of vdd or outside -0.25 to 1.25, a number it cannot read, a ready that rose without its time
or a time without a ready, d without t_mn1_90_us, and a spec.toml without eight codes.
tests/test_top_seq.py runs it on a hand-written log of a clean run in tests/cases and on changed
copies of it.

Simulator settings
~~~~~~~~~~~~~~~~~~

The deck uses gear integration, KLU and a pivot tolerance of 1e-18, as det_trip does, with trtol=1.
With the default trtol a trial copy of the deck stopped with a time step too small at the ROM's done
latch, at tt and ff_cold. While det still rang after its first rise (section Detector output), the
bench needed reltol=1e-4 and itl4=50 as well and took about twice as many time points.

Results
-------

The figures come from ``signoff sim signoff/xo_trim.toml top_seq --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/top_seq_final`` at commit 4ac26ce. Every read of
every corner shows the code of its word with trim_err low, and the pulse of c leaves code 8 with
trim_err high and ready low, so code_errors is 0 at all five corners and the row sequence_load is
met.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_errors
     - t_ready_us, case d
     - t_mn1_90_us, case d
     - ready after MN1's 90 % (us)
     - MN1 at the end of d (uA)
     - Slowest ready, a7 and b (us)
     - pd_rest_mv
   * - tt, 3.3 V, 27 C
     - 0
     - 1.048
     - 0.547
     - 0.501
     - 107.3
     - 5.654
     - 0.079
   * - ss_hot, 3.0 V, 125 C
     - 0
     - 1.025
     - 0.615
     - 0.410
     - 116.5
     - 3.422
     - 0.136
   * - ss_cold, 3.0 V, -40 C
     - 0
     - 2.666
     - 0.813
     - 1.852
     - 79.6
     - 11.412
     - 2.557
   * - ff_cold, 3.6 V, -40 C
     - 0
     - 0.935
     - 0.450
     - 0.485
     - 109.9
     - 5.886
     - 0.028
   * - ff_hot, 3.0 V, 125 C
     - 0
     - 0.684
     - 0.422
     - 0.263
     - 152.3
     - 1.276
     - 0.084

ready rises after MN1 carries 90 % of its final current at every corner, by 0.263 us or more (ff_hot),
and MN1 passes 90 % once. ready follows the code of the word: at tt it comes 1.05 us after en for code
0 and 5.65 us for code 15, since a larger bank slows the rise and the fall of XO, which set when the
replica trips. The slowest ready, 11.41 us at ss_cold, leaves 8.6 us of the 20 us for which a and b
hold en. At the cold corners b becomes ready earlier than a7, on the same word (11.25 against 11.41 us
at ss_cold, 5.13 against 5.89 us at ff_cold). The run does not show why, and both come after the
code has settled.

In the read cut short done rises to at most 0.11 of vdd (ff_hot) and en_core to at most 0.001
(ss_hot), so en falls well before done at every corner, and the read of b 20 ns later is right
everywhere. After the 1 ns pulse of c en_core rises to at most 0.001 of vdd and ready stays low.

The edges inside the block, in case a7 from en crossing half the supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - done (ns)
     - en_core (ns)
     - det (us)
     - ready (us)
   * - tt
     - 5.20
     - 17.07
     - 5.6533
     - 5.6534
   * - ss_hot
     - 8.05
     - 27.02
     - 3.4207
     - 3.4216
   * - ss_cold
     - 5.81
     - 17.22
     - 11.4151
     - 11.4118
   * - ff_cold
     - 3.65
     - 11.69
     - 6.0030
     - 5.8857
   * - ff_hot
     - 6.17
     - 22.67
     - 1.2757
     - 1.2763

These are the crossings of half the supply in the file top_seq_waves.txt that the deck writes into
each corner's run folder. At the cold corners det rises slowly through its last 10 % below half the
supply, and the sequencer's nand2 passes its own threshold first, so ready comes before det's crossing
of half the supply (by 0.12 us at ff_cold).

Time to ready
-------------

t_ready is the sum of the ROM's read, the sequencer's delay from done to en_core, and the detector's
trip time from en_core to det. The latch of ready adds under 1.1 ns at every corner (section
Results). The read and the delay are taken from the documents Trim ROM (rom_read at tt, section
Results) and Sequencer (seq_strobe at tt, section Strobe margin). The trip time comes from
``signoff sim signoff/xo_trim.toml det_trip --corner tt`` at commit 4ac26ce, which holds the
extracted xo_core and amp_detect with the same Cs.

.. list-table::
   :header-rows: 1

   * - At tt
     - Code 0 (case d)
     - Code 15 (case a7)
   * - read, en to done (rom_read access_ns)
     - 4.05 ns
     - 4.05 ns
   * - sequencer, done to en_core (seq_strobe)
     - 11.44 ns
     - 11.44 ns
   * - detector, en_core to det (det_trip t_det_us)
     - 1.049 us
     - 5.477 us
   * - sum
     - 1.064 us
     - 5.493 us
   * - top_seq, t_ready_us
     - 1.048 us
     - 5.654 us

The sum lies 1.5 % above top_seq at code 0 and 2.8 % below it at code 15. Inside top_seq at code 15,
done comes 5.20 ns after en rather than 4.05 ns, because en reaches the ROM through two gates of the
sequencer and the wiring of xo_top, and en_core follows done by 11.87 ns. The detector's part is
5.636 us against det_trip's 5.477 us. In xo_top det drives 83 fF of wiring, against the detector's
own 10 fF in det_trip, so it rises more slowly.

The table of det_trip in the document Sequencer (section Amplifier-current detector) gives t_det_us of
0.961 and 3.456 us at tt. Summed with the read and the delay these fall 4.4 % and 36 % below top_seq.
That table was made before commit 7d4f23f, when the header carried 12 times the mirror's current
rather than 10. det_trip on the present design gives MN1 106.2 uA at tt instead of 127.5 uA, so XO
slews more slowly and det trips 5.477 us after en at code 15 instead of 3.456 us. At code 0 the trip
changes little, because XO's rise couples XI almost to its settled point.

Detector output
---------------

Start of a read
~~~~~~~~~~~~~~~

As first laid out, det's trunk in the channel of xo_top ran beside that of en_core, with 44 fF
between them of det's 82.6 fF of wiring (the netlist of ``signoff extract signoff/xo_trim.toml
xo_top`` at commit f5c1eec). The inverter that drives det has devices of 0.5 / 2 um, and each rise of
en_core kicked det to 0.22 to 0.28 of vdd, long before MN1 carried any current. That never set ready,
but it used half of the margin of the nand2 that reads det. Since commit 7065a57 det's trunk runs
between the vss and vdd trunks. det_start_peak, det's greatest level in the first 200 ns of any read,
is now 0.035 to 0.042 of vdd at the five corners (run of section Results).

Ringing at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

As first laid out, amp_detect's own trunk of det lay beside that of compare, with 3.65 fF between
them, and compare is a high-impedance node between two currents of a few microamperes. det is compare
inverted three times (MT, then the two inverters), so that coupling closed a ring around the
detector's three stages. When det rose it lifted compare, MT conducted more and det fell again. In
top_seq at commit f5c1eec det crossed half the supply up to 11 times at ss_cold and up to 17 times at
ff_cold after its first rise, in the reads of code 8 and above, ringing for some 0.3 to 0.4 us. ready
latched on the first rise, so no code and no time of ready was wrong, but the bench needed the tight
settings of section Simulator settings to run through it. Since commit 7065a57 det's trunk in
amp_detect lies beside those of tripb and of the pull-up's inner links. In the run of section Results
det crosses half the supply once in every read at every corner, counted in top_seq_waves.txt.

Waveforms
---------

.. image:: xo_top_sequence.png

The figure shows, at tt, the first 40 ns of read a7 (word 7, code 15), the same read up to ready, and
read d (word 1, code 0) with MN1's current. The dashed lines mark ready and, in d, the time at which
MN1 reaches 90 % of its final current. It was drawn by ``build/venv/bin/python
measure/plot_top_seq.py build/top_seq_final/spec/top_seq/tt doc`` from the tt folder of the run of
section Results. ``make
plots`` draws it from the last ``signoff run`` in the same way.

Run time
--------

One corner takes about 400 s of CPU and wall time at tt in one ngspice thread, with 9,088 time
points. In the run of section Results, five corners at a time on six cores beside other jobs, the
corners took 384 to 422 s each (8,550 to 9,479 points), about 33 CPU-minutes for the five. The times
are those from each corner's deck to the end of its log. Almost all of the time goes to the edges of
en: the read, the sequencer's delay and the start of the bias after each rise, and the power-down
after each fall. The quiet spans take few points, so a longer maximum step would save little.

Supply ramp
-----------

When en is already high while vdd rises from 0 V in 10 us or less, the sequencer's power-on reset holds
en_rom low until the supply has settled (document Sequencer, section Power-on reset). The ROM then
precharges its bit lines and holds its q and done latches cleared, and the sequencer holds ready
cleared, whatever state the latches took as vdd came up. The first read after the release therefore
starts from a precharged array and ends in the code of the strapped word with trim_err low. A read that
started from bit lines that were never precharged would end in code 8 with trim_err high. The row
ramp_load counts every read that ends in neither. On a slower ramp the reset lets the ROM go before vdd
has settled, and the read can fail: the block then ends in code 8 with trim_err high until en falls and
rises again.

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
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/ramp_final`` at commit 2d17de4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (us after vdd settled)
     - Ready, word 1 (us after the release)
     - Ready, word 7 (us after the release)
     - Cases 1, 2 and 3 end in
     - bad_outcomes
   * - tt, 3.3 V, 27 C
     - 16.82
     - 1.20
     - 5.89
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ss_hot, 3.0 V, 125 C
     - 16.52
     - 1.17
     - 3.61
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ss_cold, 3.0 V, -40 C
     - 20.93
     - 2.78
     - 11.73
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ff_cold, 3.6 V, -40 C
     - 14.85
     - 1.09
     - 6.27
     - code 0, code 15, code 0, trim_err low
     - 0
   * - ff_hot, 3.0 V, 125 C
     - 10.00
     - 0.79
     - 1.41
     - code 0, code 15, code 0, trim_err low
     - 0

Every level at the end of a case is within 4e-5 of its rail, and ready ends high in every case. The
release comes within 0.01 us of the same figure in all three cases of a corner, and within 0.1 us of
the release of seq_ramp on trim_rom and the sequencer alone (document Sequencer, section Ramp runs).
ready takes longer at code 15 than at code 0 at every corner, up to 11.73 us at ss_cold.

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
tt,ss_hot,ss_cold,ff_cold,ff_hot --at vdd=3.6 -j 2`` at commit 214ff15, on the extraction of xo_top
with wire resistance that it had then. The run at commit 2d17de4 (``--out build/pd_final``, with
capacitance only) gives the same figures within 0.01 nA at every corner. The top_pd_run columns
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

Settings of the ramp and power-down benches
-------------------------------------------

benches/top_ramp.sp and benches/top_pd_run.sp use gear integration, KLU, reltol = 1e-4, trtol = 1 and a
step limit of 20 ns. Without them Newton lost convergence (timestep too small) at three kinds of
event: while vdd passes the devices' thresholds in the ramp (at a 100 ns limit at tt, and at the
default reltol at ff_cold), as the ROM reads after a fast edge of en, and as ready rises. The forcing of top_ramp uses switches without hysteresis, because switches with
hysteresis stopped the transient as they closed at the tight reltol, and B sources, XSPICE switches or
kit devices on the same nets made the first nanoseconds of the ramp take minutes. A case ends at a stop
on ready delayed through a buffer and an RC of 100 ns. benches/top_pd.sp uses KLU and the same
integration at the default reltol, since its hold is quiet.

The extraction of xo_top with wire resistance was not the same from one run to the next. ``signoff extract
signoff/xo_trim.toml xo_top`` twice on the branch of commit 6023599, where xo_top still had rc parasitics, gave 8,582 and 8,596 resistors and 15,284 and
15,293 capacitors, with the same total capacitance. Each ``signoff sim`` extracts afresh, so a transient
that converges on one extraction is not certain to converge on the next. The settings above converged
at every corner on the extractions of the runs named here. Since commit fca3c8d xo_top is extracted
with capacitance only.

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
signoff sim signoff/xo_trim.toml top_pd --corner tt --at vdd=3.6 -j 1`` at commit 0a75eaf, on the rc
extraction, and include about 30 s of extraction each. On the extraction with capacitance only, the
figures of the document CI timing apply. Over the five corners, top_ramp took 2,254 CPU-seconds with two jobs at
commit 214ff15, and top_pd_run 1,028 with one job at commit 3d8aeae.

Area
----

xo_top measures 701.2 um by 378.2 um, 265,223 um² (signoff's figure xo_top.area_um2, 2.6522e+05 in
the run of ``signoff run signoff/xo_trim.toml`` at commit 3947f37). xo_core takes
594.8 um by 290.6 um of it. The logic with its ring and moat takes 72.9 um by 253.3 um, and the
channel and the supply pins about 24 um along the left edge. The detector adds a strip of about 66 um
above the core's top edge, because its xi must arrive from above the core's bus without crossing it,
and that strip is empty right of the detector, about 40,000 um². The fill of the finished tile
xo_tile, which is not built yet, is to cover it.
