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

The table follows one read of word 3 on the extracted cell. Each time runs from en crossing half the
supply to the named edge crossing half the supply. The figures come from ``signoff sim
signoff/xo_trim.toml rom_stages --corner tt,ss_hot -j 1`` at commit 08d1bf5 (section Benches).

.. list-table::
   :header-rows: 1

   * - Edge
     - Gate
     - tt (ps)
     - ss_hot (ps)
   * - enb falls
     - inv_x1
     - 442
     - 614
   * - act rises
     - nor2
     - 2249
     - 3386
   * - actb falls
     - inv_x2
     - 2686
     - 4142
   * - pre rises, the precharge turns off
     - inv_x4
     - 2917
     - 4474
   * - wl3 rises
     - nor2
     - 3236
     - 4969
   * - rbl falls through half the supply
     - bit cells
     - 3269
     - 5061
   * - r0 rises
     - inv_x1
     - 3429
     - 5304
   * - trig rises, after r1
     - 2 inv_x1
     - 3596
     - 5563
   * - done rises
     - latch_clr
     - 3924
     - 6072
   * - last q bit settled within 10 % of its rail
     - latch_clr
     - 4001
     - 6208
   * - act falls, the strobe
     - nor2
     - 4446
     - 6846

The last q bit settles 4.001 ns after en at tt and 6.208 ns at ss_hot. rom_read, which times the same
read with its own step, gives 4.007 ns and 6.221 ns for read 3 (its run.log in the runs of section
Results), so the two benches agree within 13 ps.

More than half of the access time is spent in enb and act. act is pulled up through two PMOS devices
in series and carries the enable inputs of the eight q latches. On the extracted cell act carries
82 fF of wiring and enb 83 fF (``make rom-coupling``), and 34 fF of that lies between the two nets in
the extracted netlist that the same target writes (build/extracted/trim_rom.spice). r0 carries 28 fF
of wiring, because it runs from inv_r0 in the sense row below the array to the delay inverters in the
gate rows.

At tt the last q bit of word 3 settles 77 ps after done rises, and the strobe closes the latches
0.45 ns after it has settled.

Hand sizing at ss_hot
---------------------

The cell is sized at ss_hot (slow MOS, 3.0 V, 125 C, wcs), where the read is slowest, and checked at
ff_hot (fast MOS, 3.0 V, 125 C, bcs), where the bit cells leak most.

Device figures
~~~~~~~~~~~~~~

The device figures come from ``signoff sim signoff/xo_trim.toml rom_devices --corner tt,ss_hot,ff_hot
-j 1`` at commit 08d1bf5. Currents are drain currents of 1 um devices with the gate at its rail.
Capacitances are charges over the full swing divided by vdd. The kit devices carry the model's
default drain for one finger, 0.34 um long, as drawn in the bit tile. The inverter is the extracted
tc_inv_x1, whose devices leave their wiring to the extracted capacitors. On the schematic, where the
kit's model adds its own estimate of layout parasitics, the same input reads 6.93 fF at tt (the same
command with ``--corner tt --schematic``).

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
     - 5.73
     - 5.48
     - 5.96
   * - bit cell gate while its drain falls from 11 fF (fF)
     - 2.65
     - 2.53
     - 2.75
   * - inv_x1 threshold (V)
     - 1.49
     - 1.40
     - 1.39

Bit line
~~~~~~~~

Every column holds four 1s, so every data bit line carries the same devices. The replica line
carries eight cells. The wiring comes from ``make rom-coupling`` (section Benches).

.. list-table::
   :header-rows: 1

   * - Part at ss_hot
     - Data line (fF)
     - Replica line (fF)
   * - drains of the cells that hold a 1, 0.64 fF each
     - 2.57
     - 5.15
   * - precharge drain, two fingers of 1 um
     - 0.96
     - 0.96
   * - sense inverter input
     - 5.48
     - 5.48
   * - devices, hand sum
     - 9.01
     - 11.59
   * - wiring on the extracted cell
     - 4.26 to 4.73
     - 4.32
   * - total
     - 13.3 to 13.7
     - 15.9

Each bit line runs on Metal2 only, from its precharge device through the array to its own sense
inverter in the row directly below the array.

A cell conducts 326 uA at ss_hot, the mean of its current at Vds = vdd and vdd / 2. In a hand
calculation a data line falls from 3.0 V to half the supply in 13.5 fF x 1.5 V / 326 uA = 62 ps, and
the replica line in 73 ps. In rom_stages at ss_hot the replica line crosses half the supply 88 to 111 ps after the word
line over the eight reads. The hand figure takes the word line as a step, while the cells of the
simulation turn on as their word line rises. The bit lines take 1.5 % of the access time of word 3 at
ss_hot.

Word line
~~~~~~~~~

A word line is the gate poly of its row, 0.45 um wide and 1.25 um long in each column, contacted at
its left end. Salicided GatPoly has at most 7.8 ohm per square and 3100 ppm/K (SG13G2 Process
Specification, Rev. 1.2, section 2.7), about 10 ohm per square at 125 C, so each column adds 28 ohm
and a gate of 2.53 fF. The Elmore delay along the poly to column c is 28 ohm x 2.53 fF x (9 + 8 +
... + (9 - c)). It is 3.2 ps to the replica in column 8 and 3.1 ps to column 7. The nor2 that drives
the line takes 0.83 ns from actb to wl3 at ss_hot in rom_stages, so the word line is one node in
time, and its driver sets its delay. The word lines carry 22.9 to 34.6 fF of wiring (``make
rom-coupling``). At ss_hot wl5 and wl6, with 31.3 and 34.6 fF, cross half the supply 0.07 and
0.11 ns later in their reads than wl3 in its own.

Replica and fixed delay
~~~~~~~~~~~~~~~~~~~~~~~

After the replica line crosses, the fixed delay is r0, the two delay inverters, the done latch and
act. At ss_hot in rom_stages done rises 0.99 to 1.10 ns after rbl crosses, and the strobe follows
0.76 to 0.79 ns after done. The last q bit of word 3 settles at 6.21 ns, 0.64 ns before the strobe
at 6.85 ns. Under mismatch the access time of word 3 spreads with a standard deviation of 32 ps at
ss_hot (section Results), so the replica margin is about 20 standard deviations.

Precharge
~~~~~~~~~

A 2 um precharge PMOS drives 236 uA at ss_hot, the mean of its current at Vds = vdd and vdd / 2. It
restores the replica line, 15.9 fF with its devices, from 0 to 3.0 V in about 15.9 fF x 3.0 V /
236 uA = 0.2 ns, well inside the 20 ns for which the benches hold en low. While a word is held, a line
that reads 0 leaks through its four off cells, 4 x 163 pA = 0.65 nA at ff_hot. The precharge device
carries 305 uA at half the supply there, so it holds the line within 0.65 nA x 1.5 V / 305 uA, about
3 uV, of vdd. Without the precharge a data line of 13.8 fF (its devices at ff_hot and its wiring)
would cross half the supply in about 32 us. In rom_stages at ss_hot pre rises 0.33 to 0.60 ns before
the word line, so the precharge is off before a cell conducts.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Size
     - Chosen
     - Reason
   * - bit cell
     - 1 um by 0.45 um
     - The bit lines take 1.5 % of the access time at ss_hot, so a wider cell gains little. A
       narrower cell loads the word lines less but conducts less and has more mismatch.
   * - precharge PMOS
     - 2 um by 0.45 um, two fingers
     - Restores the largest line in 0.2 ns at ss_hot and holds a read 0 at ff_hot. A smaller device
       saves nothing on the read path, since pre leads the word line.
   * - delay inverters after r0
     - 2
     - The least even count that the generator accepts. done rises within 0.14 ns of the last q bit
       at ss_hot, and the strobe still follows the last q bit of every word by 0.64 ns or more.

The cell is built with two delay inverters (delay_stages = 2 in Sizes::default), and every figure of
this document is for two.

Bit-line coupling
-----------------

A bit line that reads 0 is not driven during a read, since the precharge is off and no cell conducts
on it. It holds its charge, and every falling line beside it pulls it down by the share of its
capacitance that lies between the two.

On the first layout of the cell the bit lines ran side by side through a channel from the band below
the array to sense inverters in the gate rows, and held lines between two falling neighbours fell
through the threshold of their sense inverters before the strobe. The sense inverters now sit in a
row directly below the array, and each bit line runs on Metal2 only from its precharge device to its
own inverter, beside no other bit line outside the array.

The figures of this section come from ``make rom-coupling`` at commit 55f6f05. On the extracted cell
the largest capacitance between two bit lines is 1.13 fF (bl7 and rbl), and every pair of
neighbours shares 1.10 to 1.13 fF. No capacitance is extracted between lines that are not
neighbours. Two neighbours run 0.95 um apart for 16.0 um through the precharge row and the array,
and 1.05 to 1.14 um apart for about 8 um below it. Magic's extraction rules for the kit give Metal2
edges 1 um apart a sidewall coupling of 41 aF per um of run. Taken as inversely proportional to the
spacing, that makes a hand calculation of about 1.0 fF.

The table lists, for each word, the held line with the most capacitance to the falling lines, rbl
among them. The sag of the hand calculation is 3.0 V times that capacitance over the line's wiring
and its 9.01 fF of devices at ss_hot (section Bit line).

.. list-table::
   :header-rows: 1

   * - Word
     - Held line
     - To falling lines (fF)
     - Sag, hand calculation at ss_hot (V)
   * - 0 (0x78)
     - bl7
     - 2.23
     - 0.50
   * - 1 (0xF0)
     - bl3
     - 1.12
     - 0.25
   * - 2 (0xC3)
     - bl5
     - 1.10
     - 0.24
   * - 3 (0xA5)
     - bl1
     - 2.21
     - 0.48
   * - 4 (0x87)
     - bl3
     - 1.10
     - 0.25
   * - 5 (0x5A)
     - bl7
     - 2.23
     - 0.50
   * - 6 (0x3C)
     - bl7
     - 1.13
     - 0.25
   * - 7 (0x0F)
     - bl7
     - 1.13
     - 0.25

In rom_stages at ss_hot the lowest held lines sag by 0.52 V (bl7 of words 0 and 5) and 0.51 V (bl1
of word 3), and by 0.23 to 0.26 V in the other words (section Worst word), within 10 % of the hand
figures.
The lowest held line stays at 2.48 V against the 1.40 V threshold of inv_x1 at ss_hot, so coupling no
longer decides a bit.

Worst word
----------

The worst word is the one that leaves the least margin at the strobe. The figures of this section come
from the ss_hot runs of ``signoff sim signoff/xo_trim.toml rom_stages --corner tt,ss_hot -j 1`` at
commit 08d1bf5 on the extracted cell.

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
     - 7.00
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
     - 2.767 (bl7)

Times run from en crossing half the supply, and the settled time is the access time of the bench.
The lowest held lines of words 0, 3 and 5 each lie between two falling neighbours and end between
2.477 and 2.486 V, so the coupling does not separate the words. The timing does, through the word
lines. Words 5 and 6, whose word lines carry 31.3 and 34.6 fF of wiring, are the slowest. The access time
is greatest for word 5, but the strobe follows its own done, so it moves with it. In word 3 the last q
bit settles 0.14 ns after done, and word 3 leaves the least time from the last q bit to the strobe,
0.64 ns against 0.74 ns or more for every other word.

benches/rom_worst.sp therefore reads word 3, and names it in its comment and in its figure
``worst_word``. The choice has to be made again from rom_stages whenever the routing of the word lines
or the bit lines changes.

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

benches/rom_stages.sp is a design bench, which ``signoff run`` does not run. It makes the eight reads
of rom_read without the hold, at a fixed step of 10 ps, and prints for read k the crossings of the
edges in the table of section Read path as ``wK_enb_ns`` to ``wK_strobe_ns``, the access time as
``wK_settled_ns``, and the lowest level of the data lines that are still high when done rises, with
the line's number, as ``wK_held_min_v`` and ``wK_held_line``. A run takes about 220 CPU-seconds at
one corner.

benches/rom_devices.sp is a design bench of single 1 um hv devices and the extracted tc_inv_x1. It
prints the figures of section Device figures in about one CPU-second a corner.

measure/rom_coupling.py reads a netlist extracted by ``signoff extract``, sums every capacitor of the
subcircuit trim_rom on each bit line, on each word line and on the nets of the timing path, and sums
the capacitors between each pair of bit lines. For each word of spec.toml it then names the held line
with the most capacitance to the falling lines, rbl among them. ``make rom-coupling`` builds the
views, extracts trim_rom and runs it. The script fails on a missing netlist, a netlist without
trim_rom, a capacitor it cannot read and a bit line or net without capacitance.

Results
-------

The extracted figures come from ``signoff sim signoff/xo_trim.toml rom_read --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out build/rr`` at commit 0fdcadb on the cell as extracted by
signoff, with capacitance and no wire resistance, and the schematic figures from the same command
with ``--schematic``.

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

``signoff sim signoff/xo_trim.toml rom_worst --corner tt,ss_hot,ff_hot --samples 40 -j 1 --out
build/rw`` at commit 0fdcadb reads word 3 in 40 mismatch samples at each corner. All 120 samples read
back without error, so the row rom_mc_fails is met.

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

Measured with ``time`` around the commands above while other jobs shared the machine, one run of
rom_read at tt on the extracted cell takes 20 CPU-seconds, the extraction included, and the five
corners 84 CPU-seconds. The 120 samples of rom_worst take 397 CPU-seconds, about 3.3 each.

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
tests), and by rom_readback, whose script derives the words from spec.toml on its own. The check of
the word and trim_err belong to the sequencer, which seq_check covers over all 256 words. en high
through a vdd ramp from 0 V of 10 us or less is covered by the sequencer's power-on reset, shown with
this cell by the design bench seq_ramp (the document Sequencer). The whole sequence of read, check and
load on xo_top is shown by top_seq and top_ramp (the document xo_top).
