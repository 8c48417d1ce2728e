Design review
=============

The table holds the findings of the design review of the plan, with the case that fails, its severity, the fix and the bench or run that covers it. A bench or check that is not built yet is named together with the pending row that holds it until then.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - One-way keeper pumps an off plate
     - An NMOS keeper clamps only the troughs of the coupled swing, so an off plate moves from 2.45 to 4.45 V at tt and 3.3 V.
     - high
     - Each bottom plate is tied through about 1 Mohm of rhigh to a mid-rail tap that is off in power-down.
     - In part by the design bench bank_dip on the extracted cl_bank, whose off plates stay between 0.34 and 3.24 V at code 0, ss_hot and 3.6 V (the document Oscillator core). In full by xo_drive, row device_voltage, which every signoff run now judges (the document Start-up growth and crystal drive).
   * - 2
     - CI budget written for eight cores
     - The stage table comes to about 140 minutes on two cores, well over the 60 minutes allowed.
     - high
     - The budget is kept in CPU-minutes, 88 in all and at most 45 minutes on two cores.
     - The stage times that ``.ci/run`` prints, and the two-core timing in the record CI timing, renewed with each new bench.
   * - 3
     - Eq. 10 compared with a different impedance
     - The probe leaves Cs out while eq. 10 includes it, so at tt and code 15 the probe reads 686 ohm against 350 ohm and a correct design fails.
     - high
     - Cs is put back in parallel with the probed Zx before the comparison.
     - measure/eq10.py in tests/test_eq10.py, on the figures of the signoff run of the extracted xo_core at ss_hot and 3.0 V. With Cs put back the probe lies 11.3 % below eq. 10 at code 0 and 7.8 % below at code 15, within 15 %, and the raw probe fails by a factor of 3.1 and 1.7 (the document Oscillator core). At tt and 3.3 V, where the comparison first ran, the differences were 13.0 % and 7.9 %.
   * - 4
     - Least margin at ss_hot and switch loss too low
     - At code 15 the margin falls to 3.74 at ss_hot, where the switch loss is 41 ohm instead of the 6 ohm budgeted.
     - medium
     - The margin budget is written at ss_hot with every loss listed, and negres_margin_mc includes ss_hot.
     - xo_ac, rows negres_margin and negres_margin_mc, least at ss_hot and code 15, 7.92 nominal and 7.44 in the worst of 40 mismatch samples. The bank's own switch loss at code 15 is 3.97 ohm at ss_hot on the extracted cl_bank, from bank_dip. The switch loss comparison in pytest, with the design bench xo_ac_shorted on the extracted xo_core, gives 6.59 ohm at ss_hot and code 15 against 5.89 ohm budgeted, within 20 % (the document Oscillator core).
   * - 5
     - Bias start-up conducts in power-down
     - With en low the mirror gates sit at their rails, which is the state where the start-up device conducts, and current flows between bursts.
     - medium
     - A series switch on en cuts off the start-up device, and the mirror gates are clamped while en is low.
     - xo_pd, row pd_current, at most 5.05 nA at ff_hot and 3.6 V, and the design bench bias_start at ss_cold, where the bias leaves its clamped state in 20.8 ns on each of three rises of en.
   * - 6
     - ROM bit lines float after the strobe
     - A bit line holding a 0 leaks 121 pA through each off cell and crosses mid-supply in about 50 us at ff_hot.
     - medium
     - The read is one-shot and precharge returns after done, while the latches hold the word.
     - rom_read, rows rom_access and rom_readback. After the read of word 7 it holds en high for 100 us at every corner, reads q again, counts that word in rom_readback and prints the supply current at the end (``hold_idd_ua``, at most 25.2 nA, at ff_hot, on the extracted trim_rom, from ``signoff sim signoff/xo_trim.toml rom_read --corner tt,ss_hot,ss_cold,ff_cold,ff_hot``). The word after the hold reads back correctly at every corner, and rom_readback is met with no wrong bit.
   * - 7
     - Read, check and load sequence not covered
     - A word with a mistyped check nibble (0x5B) builds and reads back cleanly but raises trim_err on every start.
     - medium
     - The tiler writes the check nibble from the 4-bit code, and en must be low while vdd ramps.
     - For the ROM, the tiler's unit tests of the check nibble and rom_readback, whose script derives the words from spec.toml on its own. For the sequencer, its power-on reset holds en_rom low until vdd has settled, so en may be high through a ramp of 10 us or less; on a slower ramp the read can fail, so en must be held low until vdd has settled, and the design bench seq_ramp shows on the extracted trim_rom and sequencer at every corner that a ramp ends in the strapped word's code, also after the latches were forced to a wrong word (document Sequencer). On the extracted xo_top, top_seq (row sequence_load) reads every strap value after a full en-low, a read cut short 2 ns after en rose and followed by the least en-low of 20 ns, and a 1 ns en pulse, and counts no code error at any corner. top_ramp (row ramp_load) ramps vdd with en high, also with the latches forced to the greatest-code word, and ends every read in the right code with trim_err low (document xo_top).
   * - 8
     - Growth transient can report decay
     - At tt with 16 pF banks the true rate is 9,135 per second, but gear integration at the default step reports a decay of 15,875 per second.
     - medium
     - The growth deck sets method=trap and a maximum step of T/100 in its own lines.
     - xo_growth, row startup_time, and the growth rate comparison against the probe in pytest (the document Start-up growth and crystal drive).
   * - 9
     - cl_unit_shorted can miss or crash
     - A unit shorted in one bank only leaves the least step at 0.503 of the mean, which still passes the 0.5 row.
     - medium
     - The patch ties one unit's bottom plate to vss in the shared cl_bank description, and the step from code 7 to 8 falls to zero.
     - The planted fault cl_unit_shorted, which trim_monotonic catches at every corner with a least step of 0.005 to 0.043 of the mean.
   * - N1
     - Amplitude not limited
     - The drive reaches 110 to 190 uW against the 100 uW stretch row, and XI swings from -0.39 to 2.68 V at 3.6 V.
     - noted
     - The amplitude regulator is left to the next release, and device_voltage still binds.
     - xo_drive, rows crystal_drive and device_voltage, judged in every signoff run. crystal_drive, a stretch row, is over 100 uW at ff_hot.
   * - N2
     - PMOS gm needs a decoupled header
     - Without C_dec the PMOS current follows its gate, and about 30 pF is needed to keep 90 % of a 1 mS gm_p.
     - noted
     - The plan, section Circuit, now states the decoupling, and the circuit is otherwise unchanged.
     - In part by the amp_probe bench, which prints gm and -Re{Zx} at 16 MHz on the extracted xo_amp, and by the decoupling study in the amplifier's document. In full by xo_ac on the extracted xo_core.
   * - N3
     - Two faults depend on the design
     - inverter_narrow is caught only if the margin at ss lies near the row, and mirror_length_step only on a mirror gate under 0.5 µm.
     - noted
     - The design is never weakened to catch a fault, and a miss stays listed with its figures.
     - The planted faults. mirror_length_step is caught by lvs of xo_amp. inverter_narrow leaves a least margin of 6.27 at ss_hot and is a listed miss in signoff/pending.
   * - N4
     - Budgets that closed
     - No case fails, and an example sizing gives 294 uA of core current at tt and 106 to 141 ppm of trim range.
     - noted
     - No change is needed.
     - xo_supply and xo_trim, 162 uA at tt, a trim range of 107 to 110 ppm and a least step of 0.56 of the mean. rom_read, row rom_access, gives at most 6.29 ns at ss_hot on the extracted trim_rom (the document Trim ROM). The MIM area of about 50,000 µm² has no row. The two unit arrays with their dummy rings take about 48,600 µm² by their pitch, and the two built banks 100,020 µm² with their switches and dividers.

Second review of the plan
-------------------------

Two further cases were filed against the plan from reading alone, when the bias, the sequencer and the drive bench that they concern were not built. Each holds for the plan as written, so its rule is taken into the description of the bench that will cover it, and the pending row of that bench states the rule.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 26 22

   * - Case
     - Finding
     - Failing case
     - Rule taken into the plan
     - Covered by
   * - A
     - Bias start is never confirmed before ready
     - At ss_cold a weak start-up device can leave the constant-gm reference at zero current, yet xo_ac, xo_supply and xo_trim start from an operating point with en high, and xo_growth and xo_drive are seeded, so every row can pass on a dead oscillator. xo_core has no output that tells the sequencer its amplifier runs.
     - At every corner, on first power-up and after a short spell with en low, top_seq counts an error unless the amplifier current reaches its operating-point value before ready rises. ready is delayed to suit.
     - The design bench bias_start shows the bias reaching 90 % of its current 13 to 40 ns after en rises, at every corner. On the extracted xo_top, case d of top_seq holds en high for 50 us after a full en-low and counts an error if ready rises before MN1 carries 90 % of its final current. ready comes 0.26 to 1.85 us after that point at the five corners (document xo_top).
   * - B
     - xo_drive has no defined trim code
     - At code 15 no group is off, so an off switch with its plate at vdd/2 is never seen, although it exceeds 3.63 V once the plate swings more than 1.83 V peak. Code 0 gives the larger swing (1.53 V peak on 8 pF, 116 uW) and code 15 the larger drive (1.25 V peak on 16 pF, 190 uW).
     - xo_drive runs at codes 0, 7, 8 and 15 at least, in every corner, and reports the greatest device voltage and the greatest drive over them.
     - xo_drive, rows device_voltage and crystal_drive. CI runs codes 0 and 15 and ``make drive`` codes 0, 7, 8 and 15, not every code in CI as this case asked; codes 0 and 15 are where the off plates swing most and the on switches dip most.

Review of the amplifier as built
--------------------------------

These two findings come from short runs on the rc-extracted xo_amp with modelled banks and ideal bias currents, made after the amplifier was signed off and set against the core plan. Both changed the plan. The bank that carries the fix of finding 10 is built, and the drive and growth benches are not yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - An on bank switch sees more than 3.63 V
     - At code 15 and 3.6 V the falling node edge drives C dV/dt through R_on, so the bottom plate of an on group dips below vss while its gate is at vdd. With 100 ohm on the 8-unit switch the dip is 67 mV at tt (\|Vgd\| of 3.667 V) and 102 mV at ss, 125 C.
     - high
     - The cl_bank switches are sized for a dip under 25 mV at ss, 125 C and 3.6 V, about four times the width, which also lowers the switch loss at ss_hot from about 41 to about 10 ohm.
     - The design bench bank_dip on the extracted cl_bank alone, its node driven at the steady swing and slew, gives a dip of 18.4 mV and \|Vgd\| of 3.618 V at ss_hot and 3.6 V (the document Oscillator core). xo_drive prints the on-switch \|Vgd\| on its own line, in every signoff run.
   * - 11
     - Growth and drive benches over the CI budget
     - One growth transient of the amplifier alone took 4.5 CPU-minutes at T/100 over 1,000 cycles and 2.1 CPU-minutes at T/1000 over 50 cycles, so five corners and the comparison would take about 64 CPU-minutes against the 15 budgeted.
     - high
     - The growth rate is fitted to the cycle peaks over about 200 cycles at T/100, and the T/1000 comparison runs once, at tt, over 50 cycles. xo_drive finds the steady amplitude by replacing the motional branch with a sinusoidal current at f_L.
     - xo_growth and xo_drive, with their timings in the record CI timing.

Review of the sequencer, xo_top and the drive and growth methods
----------------------------------------------------------------

Findings 12 to 14 come from a review of the plan for the parts not yet built, with short runs on the built GDS, the schematic xo_core and the kit's filler scripts. Findings 15 and 16 come from growth and drive runs on the rc-extracted xo_core made after that review. The plan was changed for each, and the locked specification gained the rows negres_margin_tile, trim_range_tile, trim_range_running, sequencer_check, top_pd_current and ramp_load. The last column names the test or run that will show each finding and the issue that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 12
     - No fill from the kit's scripts, and too little Metal1 around the MIM arrays
     - The kit's filler scripts fill only the inside of a seal ring (EdgeSeal, 39/0), and a tile has none, so they return xo_core unfilled. With the MIM arrays and resistors kept clear, the kit's Metal pattern reaches at most 31.6 % of Metal1 against the 35 % of M1.j.
     - high
     - The library draws its own fill. Activ, GatPoly and Metal1 to Metal4 fill may lie under the arrays, behind the Metal5 bottom plates. Metal5, the top metals and every layer near xi, xo, the resistors and the ROM bit lines keep out.
     - A test cell of xo_core with its fill and density = true, judged by signoff's drc, then xo_tile with density = true and the probe bench tile_ac on its extraction (rows negres_margin_tile and trim_range_tile). Issue 20, the finished tile. Held by ``unbuilt:cell:xo_tile`` and ``unbuilt:bench:tile_ac``.
   * - 13
     - The drive bench reads before the self-bias settles
     - With a current at f_L in place of the motional branch, the in-phase resistance drifted from -4.5 ohm at cycle 20 to -81.7 ohm at cycle 620, because XI's mean settles through R_F and C1 with a time constant near 16 us (about 1,200 cycles to 1 %). A sine started at zero phase also stepped the node difference and lifted XI's mean from 0.64 to 1.31 V.
     - high
     - xo_drive starts its current in cosine phase, removes the slow settling by method rather than by reading early, prints the drift of the in-phase resistance over its last 100 cycles and gives no figure when that drift exceeds 1 %.
     - xo_drive on the extracted xo_core at codes 0 and 15 at every corner at 3.6 V, with its drift line, and the seeded check transient of ``make drive`` at tt. Issue 18, growth and drive, built; the search that removes the settling is described in the document Start-up growth and crystal drive.
   * - 14
     - The CI budget leaves stages out and is already spent
     - The run at a9bf87b used 65 CPU-minutes. The unbuilt benches bring it over the budget, and the table left out drc with density, the layout checks of xo_top, the rebuild of a fault that changes xo_top and the rows simulated again on the filled tile.
     - medium, rising to high
     - The budget table lists every stage of the plan's section Build and CI in CPU-minutes, and each line is replaced by a measured figure when its bench lands. Comparisons in pytest read the figures of the signoff run instead of simulating again.
     - The budget table of the record CI timing, with a two-core and an eight-core timing of ``.ci/run`` renewed with each bench. Issue 16, with each later issue replacing its own lines.
   * - 15
     - The growth comparison used the small-margin form
     - (m - 1)·Rm/(2·Lm) takes Re{Zx ∥ Cs} as -Re{Zx}/(1 + Cs/C_L)², which holds only while -Re{Zx} is small against 1/(ωC_L). At ff_cold, 3.6 V and code 15 it lies 10.6 % above the exact rate, so a correct bench would fail a 10 % comparison. A time point on the extracted xo_core costs about 18.5 ms, twice the figure first budgeted.
     - high
     - The fitted rate is compared within 3 % with the exact -(Rm + Re{Zx ∥ Cs})/(2·Lm), Zx read by xo_ac at the same corner and code. The small-margin form is printed beside it and not compared. The fit runs over 100 cycles at T/100, and the T/1000 comparison over the first 20 cycles at tt.
     - xo_growth at code 15 at every corner and its comparisons in pytest against the probe and against T/1000. Issue 18, growth and drive, built.
   * - 16
     - The on bank switches reach 3.63 V near the steady amplitude
     - At 3.6 V and code 15, near 2.0 mA of motional current, the on switches of the 8-unit group in the xo bank see 3.628 V at tt and 3.632 V at ss_hot, since their gates sit at vdd while the bottom plate dips about 30 mV below ground. About half of the dip is the switch's own vss return. These runs had not settled, so the figures are estimates.
     - high
     - Not chosen yet. The causes are the dip and the swing, and the ways are a lower-resistance return, wider switches, a raised plate bias, a lower code-high level or an amplitude limit. Widening costs trim range, which has about 7 % of room.
     - xo_drive settled at the steady amplitude, row device_voltage with the on-switch \|Vgd\| on its own line. Issue 18, growth and drive. It missed at first, up to 3.637 V at ff_hot, and the design change of that document brought codes 0 and 15 to at most 3.626 V. ``make drive`` then found 3.6309 V at ff_hot, code 7, where the groups of 1, 2 and 4 units are on, and switch fingers widened from 6 to 7.5 um brought it to 3.6262 V.

Several cases of the same review held. At tt, MN1 reaches 90 % of its final current 1.31 us after en and a replica at half its operating current trips only at 1.77 us, so a detector on the inverter itself keeps the 90 % rule of top_seq (shown at every corner by the design bench det_trip of issue 17, and on xo_top by top_seq of issue 19). Every valid trim word holds exactly four ones, so an error in one direction fails the check, including the 0xFF of bit lines that were never precharged (seq_check, issue 17). A 1 ns en pulse leaves en_core low (top_seq on the extracted xo_top shows en_core at 0.001 of vdd at most), and xo_top draws little in power-down against 1,000 nA (top_pd, document xo_top). The review did not cover a supply ramp with latches powering up in any state, the detector at the other corners or under mismatch, the T/1000 agreement, the hand-over views, or en falling while the crystal still rings.
