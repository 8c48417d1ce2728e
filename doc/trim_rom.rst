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
run in /tmp/romdoc/stages by ``PDK=ihp-sg13g2 ngspice -b x_tt.sp`` on the cells.spice that
``signoff sim signoff/xo_trim.toml rom_read --corner tt`` leaves in build/x/spec/rom_read/tt. The
wiring capacitance of a net is the sum of the capacitors on it in that netlist.

.. list-table::
   :header-rows: 1

   * - Stage
     - Gate
     - Load, devices and wiring (fF)
     - Hand (ps)
     - Simulated (ps)
   * - enb falls
     - inv_x1
     - 71 and 83
     - 498
     - 442
   * - act rises
     - nor2
     - 127 and 82
     - 2189
     - 2242
   * - actb falls
     - inv_x2
     - 86 and 51
     - 2410
     - 2680
   * - wl3 rises
     - nor2
     - 26 and 26
     - 2828
     - 3229
   * - rbl falls through the threshold of inv_r0
     - bit cell
     - 13 and 4
     - 2888
     - 3262
   * - r0 and r1, then trig rises
     - 3 inv_x1
     - 8 to 15 and 3 to 28 each
     - 3159
     - 3590
   * - sn of the done latch falls
     - nand3
     - 10 and 3
     - 3287
     - 3698
   * - done rises
     - nand2
     - 26 and 18, with the 10 fF of the bench
     - 3468
     - 3917
   * - act falls, the strobe
     - nor2
     -
     -
     - 4441

The hand figures add up to 3.47 ns to done, against 3.92 ns simulated, a ratio of 1.13. The same
model without wiring gives 1.98 ns against 2.35 ns on the schematic (the same copy run in
/tmp/romdoc/schem on the cells of ``signoff sim signoff/xo_trim.toml rom_worst --corner tt --samples 0
--schematic``), a ratio of 1.19. The model treats every input as a step, so it falls short most
after the slow rise of act. More than half of the access time is spent in enb and act. act is pulled
up through two PMOS devices in series and carries the enable inputs of the eight q latches, and on
the extracted cell enb and act share 34 fF of coupling. r0 carries 28 fF of wiring, because it runs
from inv_r0 in the sense row below the array to the delay inverters in the gate rows.

Data bit q7 of word 3 reaches 90 % of vdd at 3.90 ns, 14 ps before done. With two delay inverters
done and the last q bit arrive together, and the strobe closes the latches 0.54 ns after q7 has
settled.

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
     - 4.26 to 4.73
     - 4.32

Each bit line runs on Metal2 only, from its precharge device through the array to its own sense
inverter in the row directly below the array. The wiring row comes from the cells.spice of the
section Read path, summed by /tmp/rom2/coupling.py.

A cell conducts 326 uA at ss_hot, the mean of its current at Vds = vdd and vdd / 2. A data line falls
from 3.0 V through the 1.40 V threshold of its sense inverter in 11.1 fF x 1.6 V / 326 uA = 54 ps, and
the replica line in 67 ps. With the extracted wiring in place of the Metal2 estimate the data lines
take 71 to 73 ps by hand and the replica line 84 ps. In the simulation of word 3 at ss_hot
(x_ss_hot.sp, the ss_hot copy of the run in the section Read path) the data lines cross half the
supply 69 and 87 ps after the word line, and the replica 6 ps after the last data line.

Word line
~~~~~~~~~

A word line is the gate poly of its row, 0.45 um wide and 1.25 um long in each column, contacted at
its left end. Salicided GatPoly has at most 7.8 ohm per square and 3100 ppm/K (SG13G2 Process
Specification, Rev. 1.2, section 2.7), about 10 ohm per square at 125 C, so each column adds 28 ohm
and a gate of 2.53 fF. The Elmore delay along the poly to column c is 28 ohm x 2.53 fF x (9 + 8 +
... + (9 - c)). It is 3.2 ps to the replica in column 8 and 3.1 ps to column 7, against 432 ps for the
nor2 that drives the line at ss_hot on the schematic (st_ss_hot.sp in /tmp/rombench/stages, on the
schematic before the delay inverters were cut to two). The word
line is therefore one node in time, and its driver sets its delay.

Gates, replica and fixed delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each gate stage is taken as its load charged through half the supply by the mean current of its
pulling devices, the load being its own drains, the inputs that it drives and its wiring. Devices in
series count as one device of their width divided by their number. At ss_hot the model gives 2.91 ns
to done without wiring and 5.19 ns with the extracted wiring. The simulated figures are 3.55 ns on the
schematic (x_ss_hot.sp in /tmp/romdoc/schem, and ``signoff sim signoff/xo_trim.toml rom_worst
--corner ss_hot --samples 0 --schematic`` gives an access time of 3.548 ns) and 6.06 ns on the
extracted cell (x_ss_hot.sp in /tmp/romdoc/stages), ratios of 1.22 and 1.17.

After the replica line crosses, the fixed delay is r0, the two delay inverters, the done latch and
act. At ss_hot on the extracted cell done rises 1.01 ns after rbl crosses, and the strobe follows
0.78 ns later. Data bit q7 settles to 90 % at 6.05 ns, 0.78 ns before the strobe at 6.84 ns. Under
mismatch the access time of word 3 spreads with a standard deviation of 32 ps at ss_hot (section
Results), so the replica margin is about 24 standard deviations.

Precharge
~~~~~~~~~

A 2 um precharge PMOS drives 237 uA at ss_hot and restores the replica line, 17 fF with its devices
and the largest on the extracted cell, from 0 to 3.0 V in about 0.2 ns, well inside the 20 ns for which
the benches hold en low. On the first layout the largest line was 61 fF and took about 0.8 ns. While a
word is held, a line that reads 0 leaks through its four off cells, 0.65 nA at ff_hot, and the
precharge holds it within about 10 uV of vdd. Without the precharge a data line of 15 fF would cross
half the supply in about 35 us. pre rises 0.49 ns before the word line at ss_hot, so the precharge is
off before a cell conducts.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Size
     - Chosen
     - Reason
   * - bit cell
     - 1 um by 0.45 um
     - The bit lines take under 2 % of the access time at ss_hot on the extracted cell. A 0.5 um cell
       gains 51 ps at ss_hot on the schematic, 1.4 %, and has twice the mismatch variance.
   * - precharge PMOS
     - 2 um by 0.45 um, two fingers
     - Restores the largest line in 0.2 ns at ss_hot and holds a read 0 at ff_hot. A smaller device
       saves nothing on the read path, since pre leads the word line.
   * - delay inverters after r0
     - 2
     - Least access with the strobe still well after the last q bit has settled. With two stages
       done rises about when the last q bit settles, so the access could not fall further.

The cell is built with two delay inverters (delay_stages = 2 in Sizes::default), and every other
figure of this document is for two. The count and the bit cell were chosen on copies of the schematic
of the first layout, which had four delay inverters, one copy with inv_r3 and inv_r4 removed and one
with 0.5 um bit cells, by ``signoff sim CONFIG rom_read --corner tt,ss_hot,ff_hot --schematic`` with a
configuration that holds the two benches of signoff/xo_trim.toml and takes its schematic from the
copy. With two stages rom_read gives 3.575 ns at ss_hot against 3.735 ns with four. Data bit q7 then
settles 0.49 ns before the strobe at ss_hot and 0.42 ns at ff_hot, and ten mismatch samples of a read
of word 4 at each of ss_hot and ff_hot (``--samples 10``) read back without error, with standard
deviations of 11 and 9 ps.

Bit-line coupling
-----------------

A bit line that reads 0 is not driven during a read, since the precharge is off and no cell conducts
on it. It holds its charge, and every falling line beside it pulls it down by the share of its
capacitance that lies between the two.

On the first layout of the cell the bit lines ran side by side through a channel from the band below
the array to sense inverters in the gate rows. Neighbouring lines shared 13 to 21 fF there (20.5 fF
between bl6 and bl7), and falling lines held up to 0.71 of a held line (bl6 of word 3). bl6 of word 3
and bl2 of word 5 fell under the threshold of their sense inverters before the strobe, so rom_read
counted two wrong bits at every corner. The sense inverters now sit in a row directly below the
array, and each bit line runs on Metal2 only from its precharge device to its own inverter. Its
wiring fell from 26 to 51 fF to 4.26 to 4.73 fF.

On the extracted cell of the section Read path the largest capacitance between two bit lines is
1.13 fF (bl7 and rbl), and every other pair of neighbours shares 1.10 to 1.12 fF. The table lists the
held line of each word with the largest share. The share is the capacitance to the falling lines and
to rbl, which falls on every read, over the line's wiring plus its devices at ss_hot by hand
(10.1 fF). Lines that are not neighbours share less than 0.05 fF.

.. list-table::
   :header-rows: 1

   * - Word
     - Held line
     - To falling lines (fF)
     - Of the line (fF)
     - Share
   * - 0 (0x78)
     - bl7
     - 2.23
     - 14.6
     - 0.153
   * - 1 (0xF0)
     - bl3
     - 1.12
     - 14.6
     - 0.077
   * - 2 (0xC3)
     - bl2
     - 1.10
     - 14.7
     - 0.075
   * - 3 (0xA5)
     - bl6
     - 2.21
     - 14.7
     - 0.150
   * - 4 (0x87)
     - bl3
     - 1.10
     - 14.6
     - 0.076
   * - 5 (0x5A)
     - bl7
     - 2.23
     - 14.6
     - 0.153
   * - 6 (0x3C)
     - bl7
     - 1.13
     - 14.6
     - 0.078
   * - 7 (0x0F)
     - bl7
     - 1.13
     - 14.6
     - 0.078

A held line between two falling lines therefore sags by about 0.15 of vdd, about 0.5 V, during a read.
Over the eight reads of rom_read at ss_hot the lowest held line stays at 2.48 V (bl7 of word 0,
section Worst word), against the 1.40 V threshold of inv_x1 there, so coupling no longer decides a
bit.

Worst word
----------

The worst word is the one that leaves the least margin at the strobe. The figures of this section
come from a copy of rom_read at ss_hot with a fixed step of 10 ps that also prints, for each read,
the lowest level of every bit line and the crossings of rbl, done and act, run in /tmp/romdoc/words
by ``PDK=ihp-sg13g2 ngspice -b w_ss_hot.sp`` on the cells of the section Read path.

.. list-table::
   :header-rows: 1

   * - Word
     - rbl crosses (ns)
     - done rises (ns)
     - Last q bit settled (ns)
     - Strobe (ns)
     - Settled to strobe (ns)
     - Lowest held line (V)
   * - 0 (0x78)
     - 5.07
     - 6.14
     - 6.14
     - 6.92
     - 0.78
     - 2.477 (bl7)
   * - 1 (0xF0)
     - 5.05
     - 6.04
     - 6.04
     - 6.82
     - 0.77
     - 2.765 (bl3)
   * - 2 (0xC3)
     - 5.08
     - 6.08
     - 6.08
     - 6.85
     - 0.78
     - 2.774 (bl5)
   * - 3 (0xA5)
     - 5.06
     - 6.07
     - 6.21
     - 6.85
     - 0.64
     - 2.486 (bl1)
   * - 4 (0x87)
     - 5.10
     - 6.12
     - 6.12
     - 6.89
     - 0.78
     - 2.775 (bl6)
   * - 5 (0x5A)
     - 5.14
     - 6.21
     - 6.27
     - 7.01
     - 0.74
     - 2.478 (bl7)
   * - 6 (0x3C)
     - 5.17
     - 6.26
     - 6.26
     - 7.05
     - 0.79
     - 2.740 (bl7)
   * - 7 (0x0F)
     - 4.90
     - 5.99
     - 5.99
     - 6.75
     - 0.76
     - 2.767 (bl4)

Times run from en crossing half the supply, and the settled time is the access time of the bench.
The held lines between two falling neighbours (bl7 of word 0 beside rbl, bl1 and bl6 of word 3, bl2,
bl5 and bl7 of word 5) all end between 2.477 and 2.489 V, so the coupling no longer separates the
words. The timing does, and by more than the position of a bit along the word line (3 ps) would
give. The word lines carry 22.9 to 34.6 fF of wiring on the extracted cell, and the slowest words, 5
and 6, have long word lines (31.3 and 34.6 fF). The access time is greatest for word 5, but the
strobe follows its own done, so it moves with it. In word 3 the last q bit settles 0.14 ns after done,
and word 3 leaves the least time from the last q bit to the strobe, 0.64 ns against 0.74 ns or more
for every other word.

benches/rom_worst.sp therefore still reads word 3, and names it in its comment and in its figure
``worst_word``. The choice has to be made again from the extracted cell whenever the routing of the
word lines or the bit lines changes.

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
tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/rr`` on the cell as extracted by signoff, with
capacitance and no wire resistance, and the schematic figures from the same command with
``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns, extracted
     - bit_errors, extracted
     - Supply current after the hold, extracted (nA)
     - access_ns, schematic
     - bit_errors, schematic
   * - tt, 3.3 V, 27 C
     - 4.05
     - 0
     - 0.026
     - 2.36
     - 0
   * - ss_hot, 3.0 V, 125 C
     - 6.29
     - 0
     - 2.5
     - 3.57
     - 0
   * - ss_cold, 3.0 V, -40 C
     - 4.61
     - 0
     - 0.0022
     - 2.60
     - 0
   * - ff_cold, 3.6 V, -40 C
     - 2.83
     - 0
     - 0.062
     - 1.70
     - 0
   * - ff_hot, 3.0 V, 125 C
     - 4.75
     - 0
     - 25.2
     - 2.82
     - 0

No level is undecided at any corner, so the row rom_readback is met, and the access time stays under
the 10 ns of rom_access at every corner, 6.29 ns at ss_hot. The word read after the 100 us hold agrees
with word 7 at every corner, and the supply current at its end is at most 25.2 nA, at ff_hot, which
is the leakage of the cell. A sense inverter held at mid-rail would draw tens of uA. Below about
10 nA the figure depends on the simulator's conductances as much as on the cell (0.062 nA extracted
and 0.195 nA on the schematic at ff_cold).

``signoff sim signoff/xo_trim.toml rom_worst --corner tt,ss_hot,ff_hot --samples 40 --out build/rw``
reads word 3 in 40 mismatch samples at each corner. All 120 samples read back without error, so the
row rom_mc_fails is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns over 40 samples
     - Standard deviation (ns)
     - bit_errors
   * - tt
     - 3.959 to 4.054
     - 0.022
     - 0
   * - ss_hot
     - 6.156 to 6.283
     - 0.032
     - 0
   * - ff_hot
     - 4.653 to 4.757
     - 0.027
     - 0

On one core of the machine (``time taskset -c 2 signoff sim signoff/xo_trim.toml rom_read --corner
tt``), one run of rom_read on the extracted cell takes 38 CPU-seconds. Three mismatch samples of
rom_worst at tt take 32 CPU-seconds through signoff, and the ngspice run of one sample alone
7.7 CPU-seconds, so the 120 samples of rom_mc_fails take about 16 CPU-minutes.

Planted fault
-------------

The planted fault rom_via_missing (tests/faults/rom_via_missing.patch) leaves out the Via1 of bit 1
in word 5 (code 10, word 0x5A) in the tiler's pattern, so that both the layout and the schematic lose
it and LVS still matches. ``signoff run signoff/xo_trim.toml --only faults`` at commit daf5b27 built
the copy, extracted it and ran rom_readback alone. It counted one wrong bit at each of the five
corners, where the clean cell reads none, so the fault is caught.

The planted fault rom_check_flipped (tests/faults/rom_check_flipped.patch) makes the tiler write
check bit 7 of word 6 (code 12, word 0x3C) flipped. That bit cell gains its Via1 in both views, so
the cell stores 0xBC and LVS still matches (415 devices and 15 ports). ``signoff sim
signoff/xo_trim.toml rom_read --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1`` on a copy of commit
ff12a26 with the patch applied read q7 of word 6 as 1 at every corner and counted one wrong bit at
each, so rom_readback catches the fault. The document Check bench seq_check gives the sequencer's
answer to 0xBC.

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
