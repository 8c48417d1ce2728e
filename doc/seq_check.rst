Check bench seq_check
=====================

benches/seq_check.sp drives the sequencer alone with each of the 256 words on q[7:0] in turn and
reads code[3:0] and trim_err after each. It runs for the row sequencer_check, which allows no wrong
word at any corner on the extracted cell.

Check rule
----------

When q[7:4] is the complement of q[3:0], the bank code is q[3:0] and trim_err is low. For every other
word the code is 8 and trim_err is high. Sixteen words pass the check, one for each code.

.. list-table::
   :header-rows: 1

   * - Word on q
     - code[3:0]
     - trim_err
   * - 0x0F
     - 15
     - low
   * - 0xF0
     - 0
     - low
   * - 0x5A
     - 10
     - low
   * - 0xB4
     - 4
     - low
   * - 0x78
     - 8
     - low
   * - 0xFF, 0x00
     - 8
     - high
   * - 0x4A, 0x5B (0x5A with one bit flipped)
     - 8
     - high

Stimulus
--------

The bench is one transient of 11.52 us. Word k stands on q from k x 45 ns. The q sources count in
binary, q0 toggling every 45 ns and q7 every 5.76 us. Times in the table run from the start of slot k.

.. list-table::
   :header-rows: 1

   * - Time in the slot (ns)
     - Event
   * - 0 to 0.1
     - q steps to word k while en and done are low
   * - 5 to 5.1
     - en rises
   * - 9 to 9.1
     - done rises
   * - 39.05
     - q, code[3:0] and trim_err are read, 30 ns after done crosses half the supply
   * - 40.1 to 40.2
     - en and done fall

det is held at 0 V. en_rom, en_core, code0 to code3, trim_err and ready each carry 10 fF. The step
is at most 5 ns, and the edges of the sources set it where they fall. The deck uses gear
integration. With trap, ``signoff sim signoff/xo_trim.toml seq_check --corner
ss_hot,ss_cold,ff_cold,ff_hot -j 1`` at commit ecc419b stopped on the extracted sequencer with a
time step too small at ff_cold and ff_hot, each time on an edge of q. The deck also sets a pivot
tolerance of 1e-18, because at ff_cold the leakage conductances fall under the default and the
matrix is then refactored at every step. A copy of the deck cut to its first 32 words, run on the
ff_cold cells that ``signoff sim signoff/xo_trim.toml seq_check --corner ff_cold -j 1`` leaves at
commit 3bfa62b, took 3.6 times as long without the option, with the same time steps.

For each slot the deck prints ``word W code L0 L1 L2 L3 trim_err LE``. W is the word that q holds at
the read, each q level above half the supply counting as 1, so a source that skips a word shows as a
missing word. L0 to LE are the levels of code0 to code3 and trim_err as fractions of vdd.

Post script
-----------

measure/seq_check.py runs after each run of the deck and reads run.log in $SIGNOFF_DIR. It works out
the expected code and trim_err of each word from the check rule alone, not from spec.toml, the tiler
or the netlister. A level of at most 0.1 of vdd is a 0 and a level of at least 0.9 is a 1. A level
between them is undecided, and its word counts as wrong. The script prints ``code_errors``, the words
whose code or trim_err differs from the rule, and ``undecided_words``, and names each wrong word on
stderr.

The script fails, with a message on stderr and no figure, on any of these:

- a missing run.log, or one without word lines
- any of the 256 words missing, a word read twice or a word past 255
- a word line that it cannot read, or a level that is not a number or lies outside -0.25 to 1.25 of
  vdd
- a line in which ngspice reports an error, a time step too small or an aborted simulation

The last case matters because an aborted transient leaves the deck printing a line for every word,
with levels from before the abort.

tests/test_seq_check.py holds the tests. They read two case logs in tests/cases/.
seq_check_ideal.txt is written by tests/seq_check_cases.py, which works out each word from the
nibbles in a form of its own, and a test checks that the committed file is what it writes.
seq_check_schematic_tt.txt is the log of the bench on the first schematic of the sequencer at tt, at
commit 0d8f345. The tests change one level of a word at a time, on either side of each limit, and
check the words of the table above. A log in which every word keeps its own code while trim_err is
right has 225 wrong words by hand (240 words fail the check, and the 15 of them with a low nibble of
8 still read right), and the script counts 225.

Results
-------

The extracted figures come from ``signoff sim signoff/xo_trim.toml seq_check --corner tt -j 1`` and
``signoff sim signoff/xo_trim.toml seq_check --corner ss_hot,ss_cold,ff_cold,ff_hot -j 1`` at commit
ad8f893, with the sequencer extracted by signoff with capacitance and no wire resistance. The
schematic figures come from ``signoff sim signoff/xo_trim.toml seq_check --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic -j 1`` at the same commit. At commit a8d67ac ``signoff
extract signoff/xo_trim.toml sequencer`` writes the same extracted sequencer as at ad8f893.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_errors, extracted
     - undecided_words, extracted
     - code_errors, schematic
     - undecided_words, schematic
   * - tt, 3.3 V, 27 C
     - 0
     - 0
     - 0
     - 0
   * - ss_hot, 3.0 V, 125 C
     - 0
     - 0
     - 0
     - 0
   * - ss_cold, 3.0 V, -40 C
     - 0
     - 0
     - 0
     - 0
   * - ff_cold, 3.6 V, -40 C
     - 0
     - 0
     - 0
     - 0
   * - ff_hot, 3.0 V, 125 C
     - 0
     - 0
     - 0
     - 0

Every word reads right at every corner, so the row sequencer_check is met. On the extracted cell
every level that reads 1 is printed as 1 of vdd to the six figures of the log, and every level that
reads 0 lies between -1.8e-8 and 1.7e-7 of vdd, so no level comes near the thresholds.

``time signoff sim signoff/xo_trim.toml seq_check --corner tt -j 1`` on the extracted cell took
172 s of wall time and 172 CPU-seconds, for 36,994 time points. The four other corners took
711 CPU-seconds together, so the five corners take about 15 CPU-minutes. The schematic takes 635
CPU-seconds for the five.

Planted fault
-------------

The planted fault rom_check_flipped makes the tiler write check bit 7 of word 6 flipped, so that
trim_rom stores 0xBC in place of 0x3C (the document Trim ROM gives its catch by rom_readback). 0xBC is
word 188 of this bench, and in the runs of the section Results the sequencer answers it with code 8
and trim_err high at every corner, on the extracted cell and on the schematic, as the check rule
asks.
