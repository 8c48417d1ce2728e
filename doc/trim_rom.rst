Trim ROM trim_rom
=================

trim_rom holds the eight trim words of xo_top in a via-programmed NOR ROM. Word w holds the load code
of word w of spec.toml in bits 3 to 0 and its complement in bits 7 to 4. A bit cell is an hv NMOS of
1 um by 0.45 um with its gate on the word line and its source on vss, and a Via1 from its drain to the
bit line stores a 1. A ninth column, the replica bit line rbl, holds a 1 in every row at the far end of
the word lines from their drivers. The document Primitives gives the ports, the parts and the
floorplan of the cell.

Read path
---------

A read is one-shot. While en is low, enb clears the q latches and the done latch, act is low, and the
precharge PMOS devices hold every bit line at vdd. When en rises, enb falls and act rises, the latches
open, actb falls, pre rises and turns the precharge off, and the word line of the selected word rises.
Each bit line that holds a 1 in that row falls, its sense inverter raises d, and the open latch passes
d to q. The replica line falls with them. Its edge passes r0 and the delay inverters to trig, which
sets the done latch. done closes the q latches through act, actb rises, the word line falls and the
precharge returns, so no bit line floats while the word is held. q and done hold until en falls.

The table follows one read of word 3 at tt on the extracted cell. Each time runs from en crossing half
the supply to the named edge crossing half the supply. The hand figures come from the stage
model of the section Hand sizing, with the wiring capacitance of each net taken from the extracted
netlist. The simulated times come from a copy of benches/rom_worst.sp with a fixed step of 10 ps,
run in /tmp/rombench/stages by ``PDK=ihp-sg13g2 ngspice -b x_tt.sp`` on the cells of
``signoff sim signoff/xo_trim.toml rom_read --corner tt``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Gate
     - Load, devices and wiring (fF)
     - Hand (ps)
     - Simulated (ps)
   * - enb falls
     - inv_x1
     - 71 and 89
     - 516
     - 459
   * - act rises
     - nor2
     - 127 and 80
     - 2188
     - 2263
   * - actb falls
     - inv_x2
     - 86 and 52
     - 2411
     - 2704
   * - wl3 rises
     - nor2
     - 26 and 22
     - 2799
     - 3224
   * - rbl falls through the threshold of inv_r0
     - bit cell
     - 13 and 34
     - 2964
     - 3442
   * - r0 to r3, then trig rises
     - 5 inv_x1
     - 8 to 15 and 3 to 5 each
     - 3216
     - 3835
   * - sn of the done latch falls
     - nand3
     - 10 and 3
     - 3345
     - 3943
   * - done rises
     - nand2
     - 26 and 19, with the 10 fF of the bench
     - 3529
     - 4172
   * - act falls, the strobe
     - nor2
     -
     -
     - 4694

The hand figures add up to 3.53 ns to done, against 4.17 ns simulated, a ratio of 1.18. The same
model without wiring gives 2.04 ns against 2.46 ns on the schematic (``signoff sim
signoff/xo_trim.toml rom_worst --corner tt --samples 0 --schematic``), a ratio of 1.21. The model
treats every input as a step, so it falls short most after the slow rise of act. Half of the access
time is spent in enb and act. act is pulled up through two PMOS devices in series and carries the
enable inputs of the eight q latches, and on the extracted cell enb and act share 36 fF of coupling.

Data bit q7 of word 3 reaches 90 % of vdd at 3.99 ns, before done. The access time is therefore set by
done, and the strobe closes the latches 0.70 ns after q7 has settled.

Hand sizing at ss_hot
---------------------

The cell is sized at ss_hot (slow MOS, 3.0 V, 125 C, wcs), where the read is slowest, and checked at
ff_hot (fast MOS, 3.0 V, 125 C, bcs), where the bit cells leak most.

Device figures
~~~~~~~~~~~~~~

The device figures come from single devices at each corner, run in /tmp/rombench/devices by
``PDK=ihp-sg13g2 ngspice -b dev_ss_125.sp`` (and dev_tt_27.sp, dev_ff_125.sp), with the kit's
cornerMOShv.lib. Currents are drain currents with the gate at vdd. Capacitances are charges over the
full swing divided by vdd. The drain is the default of the kit's model for one finger, 0.34 um long,
as drawn in the bit tile.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V
     - ss_hot, 3.0 V
     - ff_hot, 3.0 V
   * - hv NMOS current at Vds = vdd and vdd / 2 (uA per um)
     - 533, 490
     - 344, 309
     - 442, 389
   * - hv PMOS current at Vds = vdd and vdd / 2 (uA per um)
     - 219, 188
     - 128, 109
     - 177, 152
   * - off bit cell, 1 um at Vds = vdd (pA)
     - 0.14
     - 8.7
     - 163
   * - NMOS drain capacitance, device off (fF per um)
     - 0.61
     - 0.64
     - 0.61
   * - PMOS drain capacitance, device off (fF per um)
     - 0.45
     - 0.48
     - 0.45
   * - inv_x1 input while it switches (fF)
     - 6.92
     - 6.60
     - 7.22
   * - bit cell gate while its drain falls (fF)
     - 2.65
     - 2.53
     - 2.74
   * - inv_x1 threshold (V)
     - 1.49
     - 1.40
     - 1.39

Bit line
~~~~~~~~

Every column holds four 1s, so every data bit line carries the same devices. The replica line
carries eight cells.

.. list-table::
   :header-rows: 1

   * - Part at ss_hot
     - Data line (fF)
     - Replica line (fF)
   * - drains of the cells that hold a 1, 0.64 fF each
     - 2.57
     - 5.14
   * - precharge drain, two fingers of 1 um
     - 0.96
     - 0.96
   * - sense inverter input
     - 6.60
     - 6.60
   * - Metal2 through the array, 8.7 um
     - about 1
     - about 1
   * - total by hand
     - 11.1
     - 13.7
   * - wiring on the extracted cell
     - 26 to 51
     - 34

A cell conducts 326 uA at ss_hot, the mean of its current at Vds = vdd and vdd / 2. A data line falls
from 3.0 V through the 1.40 V threshold of its sense inverter in 11.1 fF x 1.6 V / 326 uA = 54 ps, and
the replica line in 67 ps. With the extracted wiring in place of the Metal2 estimate the data lines
take 180 to 300 ps by hand. In the simulation of word 3 at ss_hot (x_ss_hot.sp, the ss_hot copy of the
run in the section Read path) the lines cross 300 to 360 ps after the word line, and the replica 43 ps
after the last data line.

Word line
~~~~~~~~~

A word line is the gate poly of its row, 0.45 um wide and 1.25 um long in each column, contacted at
its left end. Salicided GatPoly has at most 7.8 ohm per square and 3100 ppm/K (SG13G2 Process
Specification, Rev. 1.2, section 2.7), about 10 ohm per square at 125 C, so each column adds 28 ohm
and a gate of 2.53 fF. The Elmore delay along the poly to column c is 28 ohm x 2.53 fF x (9 + 8 +
... + (9 - c)). It is 3.2 ps to the replica in column 8 and 3.1 ps to column 7, against 432 ps for the
nor2 that drives the line at ss_hot on the schematic (st_ss_hot.sp in /tmp/rombench/stages). The word
line is therefore one node in time, and its driver sets its delay.

Gates, replica and fixed delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each gate stage is taken as its load charged through half the supply by the mean current of its
pulling devices, the load being its own drains, the inputs that it drives and its wiring. Devices in
series count as one device of their width divided by their number. At ss_hot the model gives 2.99 ns
to done without wiring and 5.25 ns with the extracted wiring. The simulated figures are 3.72 ns on the
schematic (``signoff sim signoff/xo_trim.toml rom_worst --corner ss_hot --samples 0 --schematic``)
and 6.42 ns on the extracted cell (x_ss_hot.sp), ratios of 1.24 and 1.22.

After the replica line crosses, the fixed delay is r0, the four delay inverters, the done latch and
act. At ss_hot on the extracted cell done rises 1.11 ns after rbl crosses, and the strobe follows
0.77 ns later. Data bit q7 settles to 90 % at 6.16 ns, 1.03 ns before the strobe at 7.19 ns. Under
mismatch the access time of word 3 spreads with a standard deviation of 14 ps at ss_hot (section
Results), so the replica margin is about 70 standard deviations.

Precharge
~~~~~~~~~

A 2 um precharge PMOS drives 237 uA at ss_hot and restores a line of 61 fF, the largest on the
extracted cell with its devices, from 0 to 3.0 V in about 0.8 ns, well inside the 20 ns for which the
benches hold en low. While a word is held, a line that reads 0 leaks through its four off cells,
0.65 nA at ff_hot, and the precharge holds it within about 10 uV of vdd. Without the precharge the
same line would cross half the supply in 130 to 140 us. pre rises 0.46 ns before the word line at
ss_hot, so the precharge is off before a cell conducts.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Size
     - Chosen
     - Reason
   * - bit cell
     - 1 um by 0.45 um
     - The bit lines take about 5 % of the access time at ss_hot on the extracted cell. A 0.5 um cell
       gains 51 ps at ss_hot on the schematic, 1.4 %, and has twice the mismatch variance.
   * - precharge PMOS
     - 2 um by 0.45 um, two fingers
     - Restores the largest line in 0.8 ns at ss_hot and holds a read 0 at ff_hot. A smaller device
       saves nothing on the read path, since pre leads the word line.
   * - delay inverters after r0
     - 2
     - Least access with the strobe still well after the last q bit has settled. With two stages
       done rises about when the last q bit settles, so the access could not fall further.

The cell is built with four delay inverters, and the other figures of this document are for four.
The two variants were simulated on copies of the schematic, one with inv_r3 and inv_r4 removed and one
with 0.5 um bit cells, by ``signoff sim CONFIG rom_read --corner tt,ss_hot,ff_hot --schematic`` with a
configuration that holds the two benches of signoff/xo_trim.toml and takes its schematic from the
copy. With two stages rom_read gives 3.575 ns at ss_hot against 3.735 ns with four. Data bit q7 then
settles 0.49 ns before the strobe at ss_hot and 0.42 ns at ff_hot, and ten mismatch samples of a read
of word 4 at each of ss_hot and ff_hot (``--samples 10``) read back without error, with standard
deviations of 11 and 9 ps. On the extracted cell r2 and r3 take 0.19 ns at ss_hot, which two stages
would save.

Bit-line coupling
-----------------

A bit line that reads 0 is not driven during a read, since the precharge is off and no cell conducts
on it. It holds its charge, and every falling line beside it pulls it down by the share of its
capacitance that lies between the two. On the extracted cell the bit lines run side by side from the
band below the array to the sense rows, and neighbouring lines share 13 to 21 fF. A held line between
two falling lines then loses most of its charge before the strobe.

The table lists the held line of each word with the largest share. The share is the capacitance to
the falling lines and to rbl, which falls on every read, over the line's wiring from the extracted
netlist plus its devices by hand. The level is the simulated level of that line when act falls, at
tt, from a copy of rom_read run in /tmp/rombench/xtalk by ``PDK=ihp-sg13g2 ngspice -b x_tt.sp``
on the same extracted cells.

.. list-table::
   :header-rows: 1

   * - Word
     - Held line
     - To falling lines (fF)
     - Of the line (fF)
     - Share
     - Level at the strobe, fraction of vdd
   * - 0 (0x78)
     - bl7
     - 33.6
     - 59.6
     - 0.56
     - 0.48
   * - 1 (0xF0)
     - bl3
     - 16.3
     - 55.5
     - 0.29
     - 0.66
   * - 2 (0xC3)
     - bl5
     - 18.8
     - 61.5
     - 0.31
     - 0.62
   * - 3 (0xA5)
     - bl6
     - 39.3
     - 55.5
     - 0.71
     - 0.28
   * - 4 (0x87)
     - bl6
     - 20.6
     - 55.5
     - 0.37
     - 0.54
   * - 5 (0x5A)
     - bl2
     - 29.0
     - 44.7
     - 0.65
     - 0.34
   * - 6 (0x3C)
     - bl6
     - 18.8
     - 55.5
     - 0.34
     - 0.48
   * - 7 (0x0F)
     - bl4
     - 16.3
     - 50.1
     - 0.32
     - 0.59

The sense inverter switches at 0.44 to 0.47 of vdd over the corners. bl6 of word 3 and bl2 of word 5
fall under it, so rom_read counts two wrong bits at every corner, and other held lines of words 0, 3,
5 and 6 end at 0.45 to 0.50 of vdd, at the threshold. For every held line to stay above the threshold
with margin, the falling lines must hold less than about a quarter of its capacitance, which the
routing of the bit lines has to provide with spacing or with a supply line between neighbours. Until
then the rows rom_readback and rom_mc_fails fail.

Worst word
----------

The worst word is the one that leaves the least margin at the strobe. Two effects set it.

The first is the timing of the falling lines. With the committed codes every column holds four 1s, so
the bit-line loads are equal. The word line reaches the replica in column 8 last, so a word whose 1
lies in column 7 has its last data line cross closest to the replica. These are words 1 to 4, whose
codes are under 8. Among them, word 4 lies in the row farthest from the lower edge of the array,
where the bit lines leave for the sense rows. The rows pair about shared vss straps fed at the right
end, next to the replica, and only the selected row conducts, so the strap carries the current of one
word and drops less than 2 mV. By timing alone the worst word is word 4, but the differences between
words are a few picoseconds: 3 ps along the word line, well under 1 ps along a bit line, and nothing
that the schematic shows (after the first read, every read of rom_read at ss_hot lies within 0.5 ps
of the others).

The second is the charge of the held lines, from the section Bit-line coupling. It moves a held line
by up to 0.71 of vdd, and it decides whether the word reads correctly. Word 3 has the largest share,
0.71 on bl6, and the lowest level at the strobe. benches/rom_worst.sp therefore reads word 3, and
names it in its comment and in its figure ``worst_word``. The choice has to be made again from the
extracted coupling whenever the routing of the bit lines changes.

Benches
-------

benches/rom_read.sp reads every word once in one transient. Read k sets sel2 to sel0 to k while en is
low, raises en at k x 55 ns + 20 ns, holds it high for 35 ns and lowers it for 20 ns. After the read
of word 7, en stays high for 100 us and q is read again. Edges take 100 ps. q and done carry 10 fF
each. The transient has a step of 10 ps and a maximum step of 500 ns, so the step stays short at the
edges of the reads and grows through the hold. The deck uses gear integration, because trap rings on
the held nodes once the step is long, and a pivot tolerance of 1e-18, because at -40 C the leakage
conductances fall under the default and the run takes three times as long with the same figures.

For each read the deck prints ``read K word W access T ns`` and ``read K word W q L0 ... L7``. The
access time runs from en crossing half the supply to the later of done crossing half the supply and
the last q bit settling within 10 % of its rail. L0 to L7 are q0 to q7 as fractions of vdd at the end
of the window. The read after the hold is printed as ``read hold word 7 q ...``, and the supply
current at the end of the hold as ``hold_idd_ua``.

benches/rom_worst.sp reads word 3 once with the same timing and prints ``worst_word``. It runs for the
row rom_mc_fails, 40 mismatch samples at each of tt, ss_hot and ff_hot.

measure/rom_readback.py runs after each run of either deck. It derives the expected words from the
[trim] codes of spec.toml with tomllib, reads the q and access lines of run.log in $SIGNOFF_DIR and
prints ``bit_errors``, ``undecided_bits`` and ``access_ns``. A level between 10 % and 90 % of vdd is
undecided and counts as a wrong bit. access_ns is the greatest access time over the reads, in
whatever order they come. The script fails, with a message on stderr and no figures, on a missing
run.log, a missing, repeated or unreadable q or access line, a level outside -0.25 to 1.25 of vdd, a
word past 7, a count of reads other than the deck's (``--reads 8 --holds 1`` for rom_read, ``--reads
1`` for rom_worst), and a spec.toml without eight codes from 0 to 15.

Results
-------

The extracted figures come from ``signoff sim signoff/xo_trim.toml rom_read --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`` on the cell as extracted by signoff, with capacitance and no wire
resistance, and the schematic figures from the same command with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns, extracted
     - bit_errors, extracted
     - Supply current after the hold, extracted (nA)
     - access_ns, schematic
     - bit_errors, schematic
   * - tt, 3.3 V, 27 C
     - 4.35
     - 2
     - 0.026
     - 2.47
     - 0
   * - ss_hot, 3.0 V, 125 C
     - 7.35
     - 2
     - 2.6
     - 3.74
     - 0
   * - ss_cold, 3.0 V, -40 C
     - 4.92
     - 2
     - 0.0025
     - 2.72
     - 0
   * - ff_cold, 3.6 V, -40 C
     - 3.07
     - 2
     - 0.063
     - 1.78
     - 0
   * - ff_hot, 3.0 V, 125 C
     - 5.09
     - 2
     - 25.6
     - 2.96
     - 0

The two wrong bits are q6 of word 3 and q2 of word 5 at every corner. The access time stays under the
10 ns of rom_access at every corner. At ss_hot it is 6.43 to 6.70 ns for the words that read
correctly and 7.35 ns for word 5, whose wrong bit settles late as bl2 droops slowly through the
threshold. The word read after the 100 us hold agrees with word 7 at every corner, and the supply
current at its end is at most 25.6 nA, at ff_hot, which is the leakage of the cell. A sense inverter
held at mid-rail would draw tens of uA. Below about 10 nA the figure depends on the simulator's
conductances as much as on the cell: the schematic gives 3.7 nA at ff_cold with the pivot tolerance of
the deck and 0.2 nA with the default.

``signoff sim signoff/xo_trim.toml rom_worst --corner tt,ss_hot,ff_hot --samples 0`` gives one wrong
bit at each corner and access times of 4.18, 6.43 and 4.90 ns. ``signoff sim signoff/xo_trim.toml
rom_worst --corner ss_hot --samples 3`` gives one wrong bit in each sample and access times of 6.41
to 6.44 ns, with a standard deviation of 14 ps.

On two or three cores of the machine, one run of rom_read on the extracted cell takes 41 CPU-seconds
(207 CPU-seconds for the five corners), and one mismatch sample of rom_worst about 9.3 CPU-seconds,
so the 120 samples of rom_mc_fails take about 19 CPU-minutes. On the schematic a sample takes
5 CPU-seconds.

Design review
-------------

Finding 6 of the design review found the bit lines floating after the strobe. The one-shot read
restores the precharge after done, and rom_read covers it: it holds en high for 100 us after the read
of word 7 at every corner, counts the word read at the end in rom_readback, and prints the supply
current at that moment, where crowbar current in a sense inverter would show. The parts of finding 7
that concern the ROM are covered by the tiler, which writes the check nibble from the code (its unit
tests), and by rom_readback, whose script derives the words from spec.toml on its own. The sequence
of read, check and load, en high through a vdd ramp and trim_err belong to the sequencer, which is not
built, and stay with top_seq.
