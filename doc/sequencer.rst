Sequencer
=========

The sequencer sits between trim_rom and xo_core in xo_top. It checks the trim word that the ROM has
latched, chooses the load code, starts the core once the code is at the banks, and latches ready when
the amplifier-current detector reports the operating current. It also holds a power-on reset of its
own, which keeps the ROM cleared and precharged until the supply has settled, on a ramp from 0 V of
10 us or less. The check and the choice of code are static gates, so nothing in the cell samples q. The
cell is built by src/blocks/sequencer.rs from the hv logic gates of the document Primitives, one rhigh
serpentine, one hv NMOS capacitor and one hv PMOS. The sizes that a sizing study changes are held in
one struct at the top of that file.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - en
     - input
     - 1 runs the block, 0 powers it down and clears it
   * - done
     - input
     - from trim_rom, high once the word is latched
   * - q0 to q7
     - input
     - trim_rom's latched word, the code in q3 to q0 and its complement in q7 to q4
   * - det
     - input
     - from amp_detect, high while the amplifier's inverter carries its operating current
   * - en_rom
     - output
     - to trim_rom's en: en, held low by the power-on reset
   * - en_core
     - output
     - to xo_core's en: en_rom and done delayed by the delay chain
   * - code0 to code3
     - output
     - the load code to both banks and to the block's pins, code0 the least significant bit
   * - trim_err
     - output
     - high when the check nibble disagreed, so that code 8 was loaded
   * - ready
     - output
     - set while det and en_core are high, cleared only while en_rom is low

The ports are in the order above, which is the order of the subcircuit.

Logic
-----

The outputs follow the rule below. Every valid trim word has four ones, so a word with bits missing
or added in one direction fails the check. This includes the all-zero word that the cleared ROM
latches hold and every state of q while the read settles.

.. list-table::
   :header-rows: 1

   * - Condition
     - code[3:0]
     - trim_err
   * - q[7:4] equals the complement of q[3:0]
     - q[3:0]
     - 0
   * - any other word
     - 1000 (code 8)
     - 1

.. list-table::
   :header-rows: 1

   * - Part
     - Nets
   * - check
     - hik = nand2(qk, qk+4) and lok = nor2(qk, qk+4) for k = 0 to 3, so hik is low when the pair is
       high and lok is high when the pair is low. hi01 = nand2(hi0, hi1), hi23 = nand2(hi2, hi3),
       nohi = nor2(hi01, hi23), nolo01 = nor2(lo0, lo1), nolo23 = nor2(lo2, lo3), bad = nand3(nohi,
       nolo01, nolo23), ok = inv_x2(bad), trim_err = inv_x2(ok)
   * - code
     - codebk = nand2(qk, ok) and codek = inv_x4(codebk) for k = 0 to 2. codeb3 = nor2(q3, bad) and
       code3 = inv_x4(codeb3), so bit 3 is forced high when the check fails
   * - enables
     - enromb = nand2(en, rel), en_rom = inv_x2(enromb), coreb = nand2(dd, en_rom), en_core =
       inv_x4(coreb)
   * - delay
     - dly1 = nand2(done, en_rom), dly2 = nor2(dly1, enromb), and so on alternately to dd = nor2(dly5,
       enromb), six gates of the slow size
   * - ready
     - setb = nand2(det, en_core), set = inv_x1(setb), a latch_clr with d = vdd, en = set and clr =
       enromb drives rdy, and ready = inv_x2(inv_x1(rdy))
   * - reset
     - the serpentine from vdd to por, the NMOS capacitor from por to vss, rst = nand3(por, por, por),
       rel = inv_x1(rst), and the feedback PMOS from vdd to por with its gate on rst

The gates of the check, the code and the control row are of the default size (wn = 1 um, wp = 2 um,
l = 0.45 um). The code outputs are inv_x4, since each drives the switch gates of one group in both
banks, from about 60 fF for code0 to about 0.5 pF for code3. det counts only while en_core is high,
and the latch holds ready once set, so a detector that chatters on the growing swing can't clear it.

The unit tests of src/blocks/sequencer.rs evaluate the gates of the netlist as logic and check the
rule for all 256 words on q, en_core against en, the reset and done, and the port order. The locked row
sequencer_check does the same on the extracted cell with the bench seq_check.

Delay after done
----------------

done does not mark the moment at which q is final. On the extracted trim_rom at ss_hot the last q bit
of word 3 settles 0.14 ns after done rises and the ROM's strobe (act falling) closes its latches
0.64 ns after that (document Trim ROM, section Worst word). The code and trim_err follow q through the
static gates, so they settle a few gate delays after the last q bit, and seq_strobe reads them where
en_core rises, 7.3 ns or more after the strobe. en_core takes done through six
gates of a slow size (wn = 0.5 um, wp = 1 um, l = 2 um), so the banks hold their code well before the
amplifier starts.

Each gate of the delay takes en_rom or enromb as its second input, and en_rom low clears all six in one
gate delay. Without this, an en low shorter than the delay would leave dd high from the previous read,
and en_core would rise with the next en before the ROM had latched its word.

Hand calculation at tt
~~~~~~~~~~~~~~~~~~~~~~

Each stage is taken as its load charged through half the supply by the mean current of its pulling
devices at Vds = vdd and vdd / 2, with two devices in series counted as one of half the current. The
device figures come from the design bench seq_devices, single kit devices of the slow size, by
``signoff sim signoff/xo_trim.toml seq_devices --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` at commit
c8c490e.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - NMOS 0.5 um by 2 um at Vds = vdd and vdd / 2
     - 81.2 and 74.0 uA
   * - PMOS 1 um by 2 um at Vds = vdd and vdd / 2
     - 44.8 and 42.9 uA
   * - input of a slow nand2 or nor2, 3 um² of gate at 4.43 fF per um²
     - 13.3 fF
   * - load of dly1 to dly5: that input, about 1.5 fF of drains and 2.3 to 2.7 fF of extracted wiring
     - 17.3 fF
   * - load of dd: 29.6 fF of extracted wiring, 6.0 fF of nand_core's input and the drains
     - 37 fF
   * - a nand2 stage falling, 17.3 fF x 1.65 V / 38.8 uA
     - 0.74 ns
   * - a nor2 stage rising, 17.3 fF x 1.65 V / 21.9 uA
     - 1.30 ns
   * - the last nor2 rising onto dd, 37 fF x 1.65 V / 21.9 uA
     - 2.79 ns
   * - done to dd, three nand2, two nor2 and the last nor2
     - 7.6 ns

seq_strobe gives 10.97 ns from done to dd at tt, 1.44 times the hand figure. The model treats each
input as a step, and the slow gates see slow inputs: a long device near its threshold conducts little
until its gate is well past it, so each stage starts late. The wiring is the sum of the capacitors on
each net in the extracted netlist of ``signoff extract signoff/xo_trim.toml sequencer``.

Strobe margin
~~~~~~~~~~~~~

The bench seq_strobe reads each word of the extracted trim_rom through the extracted sequencer at
each corner. Times run from done crossing half the supply. The settled time is that of the last q bit
to come within 10 % of its rail, the strobe is act falling through half the supply, and the margin is
en_core rising less the later of the two. The table gives the least margin over the eight words and
the times of the word that has it.

The figures come from ``signoff sim signoff/xo_trim.toml seq_strobe --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`` at commit f1aba1d.

.. list-table::
   :header-rows: 1

   * - Corner
     - Word of the least margin
     - Last q bit settled (ns)
     - Strobe (ns)
     - dd rises (ns)
     - en_core rises (ns)
     - least_margin_ns
   * - tt, 3.3 V, 27 C
     - 5
     - 0.148
     - 0.555
     - 10.97
     - 11.44
     - 10.89
   * - ss_hot, 3.0 V, 125 C
     - 6
     - 0.090
     - 0.826
     - 17.42
     - 18.29
     - 17.46
   * - ss_cold, 3.0 V, -40 C
     - 6
     - 0.052
     - 0.601
     - 10.46
     - 10.94
     - 10.34
   * - ff_cold, 3.6 V, -40 C
     - 6
     - 0.036
     - 0.422
     - 7.44
     - 7.75
     - 7.33
   * - ff_hot, 3.0 V, 125 C
     - 5
     - 0.180
     - 0.658
     - 15.30
     - 15.97
     - 15.31

Over all eight words the last q bit settles at most 0.39 ns after done (ss_hot) and the strobe comes
at most 0.83 ns after it (ss_hot). dd rises at least 7.4 ns after done (ff_cold), so the margin is
positive by 7.3 ns or more at all five corners. The delay varies by under 0.04 ns between words at a
corner.

At en_core rising each read shows the code of its word in spec.toml with trim_err low
(right_codes = 8 and bad_outcomes = 0 at each corner).

Power-on reset
--------------

Design
~~~~~~

The reset node por is charged from vdd through an rhigh serpentine of 45 bars, each 0.5 um by 50 um,
onto an hv NMOS capacitor of four fingers of 20 um by 10 um, its gate on por and its source, drain and
body on vss. A nand3 of the slow size with its three inputs on por gives rst, and rel = inv_x1(rst).
While por is under the threshold of the nand3, rst is high and rel low, so en_rom stays low whatever
en does. The ROM then precharges its bit lines and holds its q and done latches cleared (its clr is en
low), and the sequencer's ready latch is cleared by enromb. Once por passes the threshold, rst falls and
the feedback PMOS (1 um by 2 um, source vdd, gate rst) pulls por to vdd. The loop snaps the
threshold crossing, so the slow rise of por passes through the nand3 only once, and afterwards por is
held at vdd by a device rather than by the megohms of the serpentine.

On such a ramp, the first read after power-up therefore starts from a precharged array and cleared
latches, whatever state the latches took as vdd rose. A read that starts without precharge would read
0xFF, which fails the check and gives code 8 with trim_err high. On a slower ramp por follows vdd and
passes the threshold of the nand3 as soon as the logic switches, so the latches are not held cleared
and the read can fail.

Once charged, the network carries no current: the serpentine and the capacitor are at vdd across
their ends and plates, and the nand3 and the feedback PMOS are static. The reset does not depend on
en.

Sizing by hand
~~~~~~~~~~~~~~

The release must come after vdd has settled at every corner when vdd rises from 0 in 10 us. The
figures are at tt, 3.3 V, with the device figures of the run of seq_devices named in the section
Hand calculation at tt.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - serpentine, 45 bars of 1360 ohm per square x 50 um / 0.42 um plus two heads of 160 ohm
       (seq_devices gives 162.2 kohm for one bar)
     - 7.30 Mohm
   * - capacitor, 800 um² at 4.43 fF per um² in inversion (seq_devices)
     - 3.54 pF
   * - time constant
     - 25.9 us
   * - threshold of the slow nand3 with its inputs tied (seq_devices, a DC sweep)
     - 2.01 V, 0.61 of vdd
   * - por at the end of the ramp, 0.33 V/us x (10 us - 25.9 us x (1 - e^(-10/25.9)))
     - 0.56 V
   * - release after vdd settled, 25.9 us x ln((3.3 - 0.56) / (3.3 - 2.01))
     - 19.5 us

seq_ramp gives a release 16.82 us after vdd settled at tt, 0.86 of the hand figure. The capacitor
holds a third to a half of its inversion value below 0.7 V (1.28 fF per um² at 0.2 V, 1.92 at 0.5 V,
printed by seq_devices), so por runs ahead of the hand figure during the ramp. The release comes soonest at ff_hot, where the
serpentine has 0.60 of its resistance at tt (bcs, 125 C, -2300 ppm/K) and the nand3's threshold is
0.63 of vdd, and latest at ss_cold, where it has 1.45 times the resistance.

Ramp runs
~~~~~~~~~

The bench seq_ramp raises vdd from 0 to the corner's supply in 10 us with en tied to vdd, on the
extracted trim_rom and the extracted sequencer. The straps select word 1 (code 0) and word 7
(code 15), the least and greatest codes of spec.toml.

The figures come from ``signoff sim signoff/xo_trim.toml seq_ramp --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`` at commit 007cda5. Each case ends 60 us after vdd starts to rise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (us after vdd settled)
     - Word 1 ends in
     - Word 7 ends in
     - bad_outcomes
   * - tt, 3.3 V, 27 C
     - 16.82
     - code 0, trim_err low
     - code 15, trim_err low
     - 0
   * - ss_hot, 3.0 V, 125 C
     - 16.52
     - code 0, trim_err low
     - code 15, trim_err low
     - 0
   * - ss_cold, 3.0 V, -40 C
     - 20.93
     - code 0, trim_err low
     - code 15, trim_err low
     - 0
   * - ff_cold, 3.6 V, -40 C
     - 14.85
     - code 0, trim_err low
     - code 15, trim_err low
     - 0
   * - ff_hot, 3.0 V, 125 C
     - 9.99
     - code 0, trim_err low
     - code 15, trim_err low
     - 0

Each level is within 2e-7 of its rail, and ready ends low in all cases, since det is held low. The
release comes 9.99 us after vdd has settled at ff_hot, the least, and 20.93 us after it at ss_cold,
the most. seq_rearm (section Re-arming when vdd falls) gives the first release of the same ramp on
the sequencer alone within 4 ns of these figures.

Latches forced to a wrong word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third case of seq_ramp reads word 1 after its latches have been forced into word 7 (0x0F), a word
that passes the check with a wrong code. Between 5.0 and 5.7 us, while vdd is near half its final
value and the reset is holding, B sources of the bench pull each q net of the ROM through 1 mS to the
rail of word 7 and the same latch's inner node qb (xrom.xlatch_qN_qb in the extracted netlist) to the
other rail, and set the ROM's done latch and the sequencer's ready latch the same way. At the end of
the forcing the block shows code 15 with trim_err low, done and ready high. The reset is still
holding, so the clear of the latches returns them to zero when the forcing ends, and the read
after the release ends in code 0 with trim_err low at all corners.

The fourth case forces the latches alike but feeds the ROM's en from vdd, as a ROM without the
sequencer's reset would be. Its done latch holds act low, so no read ever starts, and it ends in
code 15 with trim_err low, the outcome that ramp_load forbids. seq_ramp prints it as a reference, not
as an outcome, and counts it in reference_bad_outcomes.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd at the end of the forcing (V)
     - Held then: code, trim_err, done, ready
     - Case 3, guarded, ends in
     - Case 4, en from vdd, ends in
   * - tt
     - 1.88
     - 15, low, high, high
     - code 0, trim_err low, ready low
     - code 15, trim_err low
   * - ss_hot
     - 1.71
     - 15, low, high, high
     - code 0, trim_err low, ready low
     - code 15, trim_err low
   * - ss_cold
     - 1.71
     - 15, low, high, high
     - code 0, trim_err low, ready low
     - code 15, trim_err low
   * - ff_cold
     - 2.05
     - 15, low, high, high
     - code 0, trim_err low, ready low
     - code 15, trim_err low
   * - ff_hot
     - 1.71
     - 15, low, high, high
     - code 0, trim_err low, ready low
     - code 15, trim_err low

The levels held at the end of the forcing are within 1.4e-4 of vdd or 5.4e-6 of vss. The run is the
one of the section Ramp runs, so bad_outcomes = 0 and reference_bad_outcomes = 1 at each corner.

Re-arming when vdd falls
~~~~~~~~~~~~~~~~~~~~~~~~

When vdd falls, rst stays low, since the nand3 still sees por high, so the feedback PMOS conducts from
por into the falling vdd until por is within a threshold of its gate. The drain junction of that PMOS
in its n-well also clamps por to a diode drop over vdd. The rest of the charge leaves through the
serpentine into vdd, with the small capacitance that the NMOS capacitor has below its threshold. A
power cycle re-arms the reset once por is low enough that the nand3's NMOS stack is off at the next
ramp. A dip in which por stays above the threshold of the nand3 does not re-arm the reset, and
seq_rearm runs only falls to 0 V.

The bench seq_rearm runs the extracted sequencer alone through vdd rising in 10 us, 40 us at the
corner's supply, a fall to 0 in 1 us, an off time and a second rise in 10 us, with en tied to vdd. It
prints por at the start of the second rise and the release after each rise.

The figures come from ``signoff sim signoff/xo_trim.toml seq_rearm --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`` at commit dc41f2b, with off times of 0.1, 0.3, 1, 3, 10 and 30 us.
rearm_off_us is the shortest of them after which that and every longer off time give a release after
vdd has settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - First release after vdd settled (us)
     - rearm_off_us
     - por at the restart after 1 us and 3 us off (V)
     - Release after 3 us off (us after vdd settled)
   * - tt
     - 16.82
     - 1
     - 0.455, 0.307
     - 16.19
   * - ss_hot
     - 16.52
     - 0.3
     - 0.383, 0.259
     - 15.97
   * - ss_cold
     - 20.93
     - 3
     - 0.483, 0.365
     - 18.86
   * - ff_cold
     - 14.85
     - 1
     - 0.459, 0.311
     - 14.28
   * - ff_hot
     - 9.99
     - 1
     - 0.362, 0.216
     - 9.77

In these runs the reset re-armed whenever por was at 0.46 V or less at the restart, and released early
from 0.48 V up, but for ss_hot, where 0.50 V still re-armed. This needs vdd at 0 for 3 us at ss_cold
and for at most 1 us elsewhere. After a shorter off time the reset is already released when the
second rise starts, en_rom follows vdd up and crosses half the final supply with it, 5 us before vdd
settles, and the ROM would read at a low supply. A power cycle of the block must therefore hold vdd at 0 V for at least 3 us.

Supply current
--------------

seq_strobe feeds the sequencer from a separate supply source. The current with en low is read at the
operating point, and with en high at the end of the last read, 60 ns after en rose, with en_core high
and det low.

The figures come from the run of the section Strobe margin, at the supply of each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_en_low_na
     - idd_en_high_na
   * - tt, 3.3 V
     - 0.011
     - 1.03
   * - ss_hot, 3.0 V
     - 1.41
     - 3.13
   * - ss_cold, 3.0 V
     - 0.0002
     - 0.77
   * - ff_cold, 3.6 V
     - 0.041
     - 0.71
   * - ff_hot, 3.0 V
     - 11.2
     - 14.4

Both are leakage. The most, 14.4 nA at ff_hot with en high, is far under the few microamperes that the
block may add with en high, and 11.2 nA with en low leaves wide room under the 1,000 nA of
top_pd_current for the whole of xo_top. Below about 1 nA the figures depend on the simulator's
tolerances as much as on the cell: at tt with en high the run at commit dc41f2b, without the pivot
tolerance, gave 3.14 nA against 1.03 nA. seq_devices holds the sequencer alone with all inputs low at
its operating point and gives the same idd_en_low_na as seq_strobe at each corner, and the schematic
at ff_hot (``signoff sim signoff/xo_trim.toml seq_strobe --corner ff_hot --schematic`` at commit
007cda5) gives 11.6 nA with en low and 15.8 nA with en high.

Layout
------

The reset devices stand in three rings stacked upwards, 2 um apart: the capacitor in a substrate ring
under ThickGateOx, the serpentine in a thin-oxide substrate ring, and the feedback PMOS in an n-well
ring. Below them hang four rows of gates: the slow row with the reset's nand3 and inverter and the six
delay gates, the check, the code outputs, and the control row with the enables and the ready latch.
The rows are built and routed as in trim_rom, with the same functions of src/blocks/mod.rs: a band of
Metal3 tracks below each row, each pad or output taken down to its track by a Via1, a Metal2 line and a
Via2, and a channel of Metal4 trunks left of everything. Each net that leaves its row, each net of the
reset rings and each port has a trunk, vdd and vss 1 um wide and the others 0.3 um. The ring ties and
the terminals of the reset devices reach their trunks by Metal3 stubs. Every port is a pin on the upper
1 um of its Metal4 trunk.

Each gate ties its substrate and well, so the gate rows have no ring. The capacitor and the
feedback PMOS are recorded as guarded groups, and the layout check finds each in its ring. The
serpentine has an odd number of bars, so that its ends lie at its lower and upper edges and their stubs
keep apart.

The origin lies at the lower edge of the capacitor ring's Activ and at the left edge of the reset
devices, so the gate rows lie at negative y and the channel at negative x. The outline is the
bounding box of the drawing, from (-17.88, -46.96) to (46.29, 87.00) um, 64.2 um by 134.0 um. ``signoff
run signoff/xo_trim.toml --only drc,lvs,pex`` at commit c8c490e passes drc, lvs and pex on it and
gives an area of 8,596 um², and ``make check-layout`` and ``make check-rules`` pass on it.

The cell is extracted with capacitance only (parasitics = "c"). With the sequencer's entry set to
parasitics = "rc" in a copy of signoff/xo_trim.toml at commit dc41f2b, seq_strobe at tt moved en_core
by 16 ps of its 11.45 ns after done and the least margin from 10.889 to 10.908 ns, while the run took
200 s against 90 s on one core. Wire resistance does not matter on a cell whose longest path is a
delay of six slow gates.

Benches
-------

benches/seq_strobe.sp holds vdd steady, so the reset is released at the operating point. Read k selects
word k while en is low and raises en at k x 60 ns + 20 ns for 40 ns. The code outputs carry the gates of
both banks' switches (60, 125, 250 and 500 fF), en_core 50 fF, trim_err and ready 10 fF each. For each
read it prints a line with the times above and an ``outcome`` line with code0 to code3 and trim_err as
fractions of vdd at en_core rising, then ``least_margin_ns``, ``idd_en_low_na`` and ``idd_en_high_na``.

benches/seq_ramp.sp runs four transients to 60 us, one for each case above, on one ROM and one
sequencer, with the straps and the forcing set by the gains of controlled sources and the ROM's en by
two resistors, 1 ohm to en_rom and 1 Tohm to vdd, or the other way round for the fourth case. It
prints the release of each guarded case, the state at the end of the forcing, an ``outcome`` line for
each of the first three cases and a ``reference`` line for the fourth, with code0 to code3 and trim_err
as fractions of vdd 100 ns before the end. Two cases in one transient, each with a ROM and a
sequencer, released in the same step and left ngspice without convergence, so each case has a
transient of its own. The three transient benches use gear integration and a pivot tolerance of 1e-18, as the ROM's read
bench does, and seq_ramp and seq_rearm a reltol of 1e-4. With the default reltol the step after the
slow rise of por landed where Newton could not converge as en_rom switched (timestep too small at
tt). seq_ramp also sets trtol to 1, since at ff_cold, while vdd passes the devices' thresholds and
the latches sit near mid-rail, the longer default step failed the same way.

benches/seq_rearm.sp runs the power cycle of the section Re-arming when vdd falls once for each off
time, changed by alterparam, and prints a line for each with ``rearm_off_us`` at the end.
benches/seq_devices.sp holds single kit devices of the sequencer's sizes and the sequencer alone with
all inputs low, and prints the device figures of the hand calculations and ``idd_en_low_na``.

On one core seq_ramp takes 186 s at tt (``time signoff sim signoff/xo_trim.toml seq_ramp --corner
tt`` at commit 007cda5). Over the five corners with two jobs, seq_strobe took 410 CPU-seconds at
commit f1aba1d, seq_ramp 999 at 007cda5, seq_rearm 417 at dc41f2b and seq_devices 37 at c8c490e. They
are design benches, which ``signoff run`` does not run.

measure/seq_outcomes.py runs after seq_strobe and seq_ramp. It takes the code of each word from the
[trim] codes of spec.toml with tomllib, reads the outcome and reference lines of run.log in
$SIGNOFF_DIR, and prints ``right_codes`` (the word's code with trim_err low), ``flagged_codes`` (code 8
with trim_err high) and ``bad_outcomes`` (neither), and for references ``reference_bad_outcomes``. A
level between 10 % and 90 % of vdd is undecided and makes the outcome bad. The script fails, with a
message on stderr and no figures, on a missing run.log, an unreadable or repeated line, a level that is
not a number or lies outside -0.25 to 1.25 of vdd, a word past 7, a count of outcomes or references
other than the deck's, and a spec.toml without eight codes from 0 to 15.

Amplifier-current detector
--------------------------

The cell ``amp_detect`` tells the sequencer when xo_amp's inverter carries its operating current. It
senses the inverter itself. MR, one finger of MN1 (10 / 0.45 um), has its gate on xi and its source on
vss, so its current follows MN1's current for each XI. MREF mirrors a quarter of the current of xo_amp's
mirror input MPR from the net ibias. The header carries 10 times MPR's current and MN1's 24 fingers
share it, so each finger carries 10/24 of MPR's current at the operating point, and MREF carries 60 %
of that. The header carried 12 times, and MREF half of a finger's current, before commit 7d4f23f; the
figures of det_trip and det_points below come from that earlier design. On the present design
``signoff sim signoff/xo_trim.toml det_trip -j 5`` at commit 7121fc7 gives margins t_det - t_mn1_90
of 0.227 to 0.424 us at ff_hot, the least, and at least 0.36 us at every other corner, for codes 0
and 15. Commit 7065a57 moved det's trunk away from compare's, whose coupling made det ring after its
first rise at the cold corners (document xo_top, section Detector output), and at tt det_trip then
gives margins of 0.440 us (code 0) and 4.09 us (code 15) (``signoff sim signoff/xo_trim.toml det_trip
--corner tt`` at commit 4ac26ce). The other corners were not run again. MR and MREF meet on the net ``compare``, which falls once MR carries more than MREF.

A threshold stage follows. MT, a second finger of MN1's size, has its gate on compare and pulls
``trip`` down. MLOAD mirrors an eighth of MPR's current into trip, and the capacitor MC holds trip.
Once compare falls below about 0.57 V, MT lets go and MLOAD charges MC, so trip rises at a rate set by
the bias current. Two inverters of 0.5 / 2 um devices give det. det is high when the inverter carries
its current.

MWEAK, four PMOS fingers of 0.5 / 25 um in series with their gates on vss, pulls compare up at all
times. With a zero bias MREF and MLOAD carry nothing, and with XI held low MR carries nothing, and in
both cases MWEAK holds compare high, MT holds trip low and det reads low. MWEAK adds about 0.5 uA to
the 2.65 uA of MREF at tt (i_cmp_ua of det_points below, less a quarter of the bias current).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - xi
     - input
     - xo_core's xi, the gate of MR
   * - ibias
     - input
     - xo_core's ibias, the gate of MPR, which MREF and MLOAD mirror
   * - det
     - output
     - 1 once MR carries more than MREF and trip has risen, 0 otherwise

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Function
   * - MR
     - sg13_hv_nmos
     - 10 / 0.45
     - 1
     - replica of one finger of MN1, gate on xi, drain on compare
   * - MREF
     - sg13_hv_pmos
     - 2.5 / 2
     - 1
     - reference, a quarter of MPR's current into compare
   * - MWEAK
     - sg13_hv_pmos
     - 4 x 0.5 / 25 in series
     - 4
     - always-on pull-up of compare, gates on vss
   * - MT
     - sg13_hv_nmos
     - 10 / 0.45
     - 1
     - threshold stage, gate on compare, drain on trip
   * - MLOAD
     - sg13_hv_pmos
     - 1.25 / 2
     - 1
     - load of trip, an eighth of MPR's current
   * - MC
     - sg13_hv_nmos
     - 10 / 5
     - 1
     - delay capacitor, diffusion on trip, gate on vdd
   * - MNA, MPA
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.5 / 2, 0.5 / 2
     - 1, 1
     - inverter from trip to tripb
   * - MNB, MPB
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.5 / 2, 0.5 / 2
     - 1, 1
     - inverter from tripb to det

The generator builds MR from the size of MN1 in xo_amp, so the replica keeps MN1's finger whatever
size MN1 is given. It refuses a replica of more than an eighth of MN1's fingers, a reference or load
whose length differs from MPR's, a reference outside 0.3 to 0.7 of the replica's operating current, a
load no narrower than the reference, and a pull-up whose W/L is not under a two-hundredth of the
reference's. Each refusal names the cell and the value.

Why a threshold stage
~~~~~~~~~~~~~~~~~~~~~

While XO sits near the rail after en rises, MN1's drain is at about 3 V, and drain-induced barrier
lowering lets MN1 reach its current at an XI about 50 mV below the settled one (det_points below). A
replica whose drain is left high by a high compare sees the same lowering and would trip at half its current
while MN1 still climbs. MT holds the decision until compare has fallen to about 0.57 V, so MR is
compared at a drain voltage near MN1's settled 0.65 V, and the decision falls about 23 mV of XI below
the settled point. The charge of MC by MLOAD then delays det by about 0.3 us at tt. The delay scales
with the inverse of the bias current, as does XO's slew, which sets how fast MN1 takes its current at
code 0, where XO's rise couples XI almost to its settled value and MN1 takes its current within about
0.1 us.

Both inverters are 2 um long, which limits the crowbar current while trip passes the first inverter's
threshold slowly. The sequencer latches det into ready, so det may chatter once XI swings.

Power-down
~~~~~~~~~~

While en is low, xo_amp's MPE holds ibias at vdd and MNX holds xi at vss. MREF, MLOAD and MR are off,
MWEAK holds compare at vdd with no current, MT holds trip at vss, and det is low. Only leakage flows.

Hand calculation of the trip time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trip time at tt, 3.3 V and code 15 follows from the XI waveform after en rises and the XI at which
the replica's current equals its reference. The inputs are R_F = 1.0 Mohm, C1 = C2 = 16.3 pF and the
cross capacitance Cx = 0.075 pF (xo_trim at code 15, Eq. 10 against the probe in the document
Oscillator core xo_core), Cs = 3.0 pF, CDEC = 34.6 pF (the document Amplifier xo_amp), and the bias
current of 10.61 uA (Current over corners, Oscillator core xo_core), so that the header carries I_H =
127.3 uA. The device figures come from the design bench det_points, which holds kit devices at tt next
to the extracted amp_detect.

.. list-table::
   :header-rows: 1

   * - det_points figure at tt
     - Value
   * - ``v_inv_v``, threshold of the first inverter
     - 1.291 V
   * - ``v_cmp_v``, compare at which MT carries MLOAD's 1.33 uA with its drain at v_inv_v
     - 0.568 V
   * - ``i_cmp_ua``, MREF and MWEAK into compare at v_cmp_v
     - 3.19 uA
   * - ``xi_trip_v``, XI at which MR carries i_cmp_ua with its drain at v_cmp_v
     - 0.6205 V
   * - ``xi_share_v``, XI at which a finger carries I_H / 24 = 5.31 uA, drain at 0.646, 1.0 and 3.0 V
     - 0.6433, 0.6355, 0.5934 V
   * - ``xi_90_v``, the same at 90 % of it
     - 0.6380, 0.6303, 0.5883 V
   * - ``nvt_mv``, the finger's current over its gm at 5.31 uA
     - 49.5 to 50.6 mV
   * - ``c_delay_pf``, MC with trip at 0.6 V
     - 0.276 pF
   * - ``xi_det_v``, XI at which the extracted amp_detect's det crosses half the supply in DC
     - 0.6205 V

The XI at which det trips in DC on the extracted cell equals the hand figure xi_trip_v. From
xi_share_v, the XI at which MN1 carries I_H falls by 21.2 mV for each volt of its drain, so MN1 reaches
90 % of I_H with XO at 3.0 V when XI is 0.588 V, 32 mV below xi_trip_v.

The waveform has three parts.

1. en rises and the header pushes I_H into XO. XO carries C2 and, through Cs + Cx, C1 in series, 18.9 pF
   in all, so it rises to about 3.0 V, where the header and MP1 run out of headroom, in 3.0 V x 18.9 pF / 127.3 uA = 0.45 us. Cs + Cx couple a step of
   3.0 V x 3.075 / 19.375 = 0.48 V into XI.
2. With XO held near 3.0 V, XI climbs through R_F towards it with R_F (C1 + Cs + Cx) = 19.4 us. MN1
   takes 90 % of I_H at XI = 0.588 V, after 19.4 us x ln((3.0 - 0.48) / (3.0 - 0.588)) = 0.88 us, and
   all of it at 0.593 V, after 0.92 us. This puts MN1's 90 % point at 1.33 us and the moment that XO
   leaves the rail at 1.37 us after en.
3. XO then falls while MN1 carries more than I_H and discharges C2, Cs and CDEC (54.0 pF). The gain of
   the inverter holds XI almost still, so the current of R_F goes into Cs as into a Miller
   integrator, and XO falls towards the settled 0.643 V with R_F (Cs + Cx + (C1 + Cs + Cx) k), where
   k = 0.016 is the rise of XI for each volt that XO falls. That gives 3.39 us. Quasi-statically XI =
   0.643 V - 21.2 mV/V x (XO - 0.643 V) + nVt ln(1 + I_X / I_H) with nVt = 50 mV, where I_X = 54.0 pF
   x (XO - XI) / 3.39 us is the excess current of MN1. At XO = 3.0 V this curve lies at 0.606 V, which
   XI reaches 0.10 us after MN1 takes I_H. XI reaches xi_trip_v at XO = 2.11 V, where I_X is 24 uA.
   XO falls from 3.0 to 2.11 V in 3.39 us x ln((3.0 - 0.643) / (2.11 - 0.643)) = 1.62 us.

Compare therefore falls past v_cmp_v at 1.37 + 0.10 + 1.62 = 3.09 us. MLOAD then charges MC and the
wiring on trip, about 0.30 pF, to v_inv_v in 0.30 pF x 1.291 V / 1.33 uA = 0.29 us, so det rises at
3.38 us.

.. list-table::
   :header-rows: 1

   * - tt, 3.3 V, code 15
     - Hand calculation
     - det_trip
   * - MN1 at 90 % of its settled current
     - 1.33 us
     - 1.35 us
   * - det crossing half the supply
     - 3.38 us
     - 3.46 us
   * - MN1's largest current
     - 165 uA (I_H + I_X as XO leaves the rail)
     - 159.0 uA
   * - detector supply current with en high
     - 3.19 uA (i_cmp_ua)
     - 3.25 uA

The hand calculation places det 2 % early and MN1's 90 % point 2 % early. It takes XO's top as 3.0 V
and its fall in part 3 as exponential from the start, which overstates MN1's largest current by 4 %.
The reference and pull-up current agree within 2 %, with compare at 0.57 V in det_points and at about
0.05 V, where MR holds it once det is high, in det_trip.

The figures come from ``signoff sim signoff/xo_trim.toml det_points --corner tt`` and ``signoff sim
signoff/xo_trim.toml det_trip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2``, both at commit 7ca3140.

Design bench det_trip
~~~~~~~~~~~~~~~~~~~~~

benches/det_trip.sp holds the extracted xo_core and the extracted amp_detect, each on a supply of its
own, with amp_detect's xi and ibias on xo_core's. The crystal is replaced by Cs = 3 pF across xi and xo
with no motional arm. All four code pins are at vdd for code 15 and at vss for code 0. en is low at
the start, so the transient starts from the operating point of power-down, and rises at 1 us. Each
code runs to 40 us after en with a step of at most 20 ns.

The extraction numbers the devices anew on each run, so the deck calls measure/det_trip.py, which reads
the run's own deck and extracted netlist. It finds MN1's 24 fingers as the hv NMOS devices with their
gate on a piece of xi, one diffusion on a piece of xo, the other on a piece of vss and the size 10 /
0.45 um, and fails on any other count, size or wiring. It writes a copy of the deck in which each
finger reaches its piece of xo through a 0 V source, and current-controlled sources sum the 24 finger
currents into a resistor inside xo_core, so that v(xcore.mn1_sum) / 10 kohm is MN1's current. The deck
then loads that copy with ``source`` and runs the transients. tests/test_det_trip.py runs the script
on a cut-down netlist in tests/cases, with fingers in both orders of drain and source, and on a
missing finger, a finger of another size, wiring or unreadable size, a netlist without one whole
xo_core, and a deck without its cells or with an open control section.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``t_det_us``
     - time from en crossing half the supply to det crossing it upwards, the first time
   * - ``t_mn1_90_us``
     - time from en to the last upward crossing of 90 % of MN1's settled current
   * - ``t_mn1_90_first_us``
     - time from en to the first upward crossing of it, equal to t_mn1_90_us when MN1 never falls
       back below 90 %
   * - ``margin_us``
     - t_det_us less t_mn1_90_us, which must be positive
   * - ``imn1_ua``
     - MN1's settled current, its mean from 39 to 40 us after en
   * - ``imn1_peak_ua``
     - MN1's largest current after en rises
   * - ``mn1_drift_pct``
     - the change of MN1's current from 29 to 30 us to 39 to 40 us after en, in percent of the settled
       current
   * - ``idd_on_ua``
     - the detector's supply current with en high, its mean from 35 to 40 us after en
   * - ``idd_pd_na``
     - the detector's supply current with en low at 3.6 V, from an operating point before the transients

The mean of the supply current is taken because the trapezoidal rule rings on a supply's current from
step to step. MN1's current moves by under 0.05 % over the last 10 us at every corner and code, so the
figure at 40 us after en is its settled value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - t_det (us)
     - t_mn1_90 (us)
     - Margin (us)
     - MN1 settled (uA)
     - MN1 peak (uA)
     - idd, en high (uA)
     - idd, en low at 3.6 V (nA)
   * - tt, 3.3 V, 27 C
     - 15
     - 3.456
     - 1.355
     - 2.102
     - 127.5
     - 159.0
     - 3.25
     - 0.0012
   * - tt, 3.3 V, 27 C
     - 0
     - 0.961
     - 0.576
     - 0.384
     - 127.5
     - 137.3
     - 3.25
     - 0.0012
   * - ss_hot, 3.0 V, 125 C
     - 15
     - 2.945
     - 2.291
     - 0.654
     - 138.4
     - 162.6
     - 3.26
     - 0.096
   * - ss_hot, 3.0 V, 125 C
     - 0
     - 0.924
     - 0.604
     - 0.320
     - 138.4
     - 150.7
     - 3.26
     - 0.096
   * - ss_cold, 3.0 V, -40 C
     - 15
     - 8.949
     - 4.250
     - 4.699
     - 94.7
     - 113.4
     - 2.50
     - 0.00002
   * - ss_cold, 3.0 V, -40 C
     - 0
     - 2.127
     - 0.883
     - 1.243
     - 94.7
     - 113.1
     - 2.50
     - 0.00002
   * - ff_cold, 3.6 V, -40 C
     - 15
     - 4.063
     - 1.020
     - 3.042
     - 130.5
     - 164.6
     - 3.62
     - 0.0010
   * - ff_cold, 3.6 V, -40 C
     - 0
     - 0.848
     - 0.461
     - 0.388
     - 130.5
     - 142.4
     - 3.62
     - 0.0010
   * - ff_hot, 3.0 V, 125 C
     - 15
     - 1.094
     - 0.779
     - 0.314
     - 180.6
     - 217.6
     - 4.24
     - 1.34
   * - ff_hot, 3.0 V, 125 C
     - 0
     - 0.626
     - 0.405
     - 0.220
     - 180.6
     - 192.3
     - 4.24
     - 1.34

det rises after MN1 reaches 90 % at every corner and both codes. The least margin is 0.22 us, at
ff_hot and code 0, where XO's rise couples XI almost to its settled value and MN1 takes its current in
about 0.1 us. There the delay of MC carries most of the margin. MN1 passes 90 % once at every corner
and code (t_mn1_90_first_us equals t_mn1_90_us) and stays above it, overshooting by 7 to 26 % while XO
falls from the rail. The detector draws 2.50 to
4.24 uA with en high, the current of MREF and MWEAK, and at most 1.34 nA with en low, at ff_hot.

Under device mismatch, ``signoff sim signoff/xo_trim.toml det_trip --corner ff_hot --samples 10 -j 2``
on the files of commit 173f451 (the same detector and deck without t_mn1_90_first_us) gives margins of
0.194 to 0.244 us at code 0 and 0.279 to 0.405 us at code 15, and det rises in every sample. Ten
samples at the corner of the least margin show the spread and no more. Mismatch at the other corners
is not run.

One corner of det_trip (tt, both codes) takes 63 s of wall time and 59 s of CPU time in one ngspice
thread, by ``time signoff sim signoff/xo_trim.toml det_trip --corner tt -j 1`` at commit 7ca3140. det_trip and
det_points are design benches without a row, so ``signoff run`` does not run them.

Layout
~~~~~~

``signoff run signoff/xo_trim.toml --only drc,lvs,pex`` reports an area of 2,509 um^2. From the bottom
the cell holds the NMOS devices in a substrate ring and the PMOS devices in an n-well ring, both under
ThickGateOx, with the four fingers of MWEAK stacked at the top of the n-well ring. A channel of Metal4
trunks on the left carries each net, each terminal reaches its trunk on a Metal3 stub, and the pins
are labelled on the upper ends of the trunks, as in xo_amp and bias, and are reached on Metal4. The
origin lies at the left edge of the device rows, level with the lower edge of the substrate ring, and
the cell declares its bounding box as its outline.
