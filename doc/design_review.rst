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
     - In part by the design bench bank_dip on the extracted cl_bank, whose off plates stay between 0.34 and 3.24 V at code 0, ss_hot and 3.6 V (the document Oscillator core). In full by xo_drive, row device_voltage, held by ``unbuilt:bench:xo_drive`` and ``xo_trim:spec:device_voltage``.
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
     - measure/eq10.py in tests/test_eq10.py on the extracted xo_core at tt and 3.3 V. With Cs put back the probe lies 13.0 % below eq. 10 at code 0 and 7.9 % below at code 15, within 15 %, and the raw probe fails by a factor of 3.8 and 1.9 (the document Oscillator core).
   * - 4
     - Least margin at ss_hot and switch loss too low
     - At code 15 the margin falls to 3.74 at ss_hot, where the switch loss is 41 ohm instead of the 6 ohm budgeted.
     - medium
     - The margin budget is written at ss_hot with every loss listed, and negres_margin_mc includes ss_hot.
     - xo_ac, rows negres_margin and negres_margin_mc, least at ss_hot and code 15, 7.92 nominal and 7.44 in the worst of 40 mismatch samples. The bank's own switch loss at code 15 is 3.97 ohm at ss_hot on the extracted cl_bank, from bank_dip. The switch loss comparison in pytest, with the design bench xo_ac_shorted on the extracted xo_core, gives 6.48 ohm at ss_hot and code 15 against 5.89 ohm budgeted, within 20 % (the document Oscillator core).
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
     - For the ROM, the tiler's unit tests of the check nibble and rom_readback, whose script derives the words from spec.toml on its own. For the sequencer, its power-on reset holds en_rom low until vdd has settled, so en may be high through a ramp, and the design bench seq_ramp shows on the extracted trim_rom and sequencer at every corner that a ramp ends in the strapped word's code, also after the latches were forced to a wrong word (document Sequencer). The sequence of read, check and load on xo_top and trim_err belong to top_seq, row sequence_load, held by ``unbuilt:bench:top_seq`` and ``xo_trim:spec:sequence_load``.
   * - 8
     - Growth transient can report decay
     - At tt with 16 pF banks the true rate is 9,135 per second, but gear integration at the default step reports a decay of 15,875 per second.
     - medium
     - The growth deck sets method=trap and a maximum step of T/100 in its own lines.
     - xo_growth, row startup_time, and the growth rate comparison against the probe. Held by ``unbuilt:bench:xo_growth`` and ``unbuilt:check:growth_against_probe``.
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
     - xo_drive, rows crystal_drive and device_voltage. Held by ``unbuilt:bench:xo_drive`` and ``xo_trim:spec:device_voltage``.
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
     - The design bench bias_start shows the bias reaching 90 % of its current 13 to 40 ns after en rises, at every corner. top_seq is not built yet and is held by ``unbuilt:bench:top_seq``.
   * - B
     - xo_drive has no defined trim code
     - At code 15 no group is off, so an off switch with its plate at vdd/2 is never seen, although it exceeds 3.63 V once the plate swings more than 1.83 V peak. Code 0 gives the larger swing (1.53 V peak on 8 pF, 116 uW) and code 15 the larger drive (1.25 V peak on 16 pF, 190 uW).
     - xo_drive runs at codes 0, 7, 8 and 15 at least, in every corner, and reports the greatest device voltage and the greatest drive over them.
     - xo_drive, rows device_voltage and crystal_drive, not built yet. Held by ``unbuilt:bench:xo_drive``.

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
     - The design bench bank_dip on the extracted cl_bank alone, its node driven at the steady swing and slew, gives a dip of 18.4 mV and \|Vgd\| of 3.618 V at ss_hot and 3.6 V (the document Oscillator core). xo_drive will print the on-switch \|Vgd\| on its own line, and is held by ``unbuilt:bench:xo_drive`` and ``xo_trim:spec:device_voltage``.
   * - 11
     - Growth and drive benches over the CI budget
     - One growth transient of the amplifier alone took 4.5 CPU-minutes at T/100 over 1,000 cycles and 2.1 CPU-minutes at T/1000 over 50 cycles, so five corners and the comparison would take about 64 CPU-minutes against the 15 budgeted.
     - high
     - The growth rate is fitted to the cycle peaks over about 200 cycles at T/100, and the T/1000 comparison runs once, at tt, over 50 cycles. xo_drive finds the steady amplitude by replacing the motional branch with a sinusoidal current at f_L.
     - xo_growth and xo_drive, with each bench's two-core timing in the record CI timing when it lands. Held by ``unbuilt:bench:xo_growth`` and ``unbuilt:bench:xo_drive``.
