Start-up growth and crystal drive
=================================

Two transient benches run xo_core with the crystal. xo_growth measures how fast the oscillation grows
from a small seed, and xo_drive measures the drive at steady amplitude.

Start-up growth
---------------

benches/xo_growth.sp simulates the rc-extracted xo_core with the whole crystal of spec.toml between xi
and xo: Rm of 50 ohm, Cm of 5 fF, Lm of 19.79 mH from fs = 16 MHz, and Cs of 3 pF. Every code pin and
en are at vdd, so the code is 15, and ibias is left open. The bench runs for the stretch row
startup_time at every corner, at the corner's own supply.

Seed and transient
~~~~~~~~~~~~~~~~~~

The transient starts from the operating point with en high, without uic, from the nodesets and at the
reltol of 1e-5 of xo_ac. A voltage step of -36 V with an edge of 100 ps, in series with the motional
arm, seeds the oscillation. A step V in series with a series RLC of high Q rings at V sqrt(Cm / Lm),
so the seed is 18.1 uA, under the 20 uA that the method allows. The step is zero at time zero and
leaves the operating point alone. It falls, so that the first lobe of i(vseed), the current from xi
through the arm to xo, is positive.

The deck sets method=trap and a maximum step of T/100 in its own lines, with T = 1/f_L = 62.49 ns for
code 15. Gear integration reports too low a rate or a decay where the core grows (the document Design
review, finding 8). The transient runs 100 cycles from the step, saves only i(vseed) and writes it to
arm_current.txt. The fit starts at the first peak after the step. In the run at tt of the section
Results the first peak lies 1.2e-4 below the line fitted to the 100 peaks, and leaving it out moves
the rate over 100 cycles by 1e-4 and the rate over the first 20 cycles by 0.2 %. The parameters
``steps`` (per cycle) and ``cycles`` of the deck set the step and the length, and ``signoff sim ...
--at steps=1000 --at cycles=20`` sets them from the command line.

Predicted rate
~~~~~~~~~~~~~~

xo_ac runs at 3.0 and 3.6 V only, so at the 3.3 V of tt it has no figure for this point. The deck
therefore probes Zx itself, before the transient, at the same supply, corner, code and operating
point, by the method of xo_ac. The resistor of the motional arm is altered to 1e15 ohm, which opens
the arm, and 1 A of AC is injected from xo into xi at the f_L of code 15 by eq. 3 (16.0038 MHz, with
14.93 pF on each node and Cs). v(xi) - v(xo) is then Zx ∥ Cs, and Zx is that impedance with the
admittance of Cs taken off. The resistor is then set back to Rm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Form
   * - -Re{Zx}, the probe's negres_ohm
     - from Zx with the arm open and Cs taken off
   * - C_L
     - -1 / (ω Im{Zx})
   * - R_EQ
     - Rm (1 + Cs / C_L)²
   * - exact rate
     - -(Rm + Re{Zx ∥ Cs}) / (2 Lm)
   * - small-margin rate
     - (m - 1) Rm / (2 Lm), with m = -Re{Zx} / R_EQ

The small-margin form takes Re{Zx ∥ Cs} as -Re{Zx} / (1 + Cs / C_L)², which holds only while -Re{Zx}
is small against 1 / (ω C_L). It is printed and never compared. The deck prints these figures and the
supply current of the operating point on one line that starts with ``probe``, and the cycle count and
steps per cycle of the transient on one line that starts with ``run``.

Fit
~~~

measure/growth_fit.py runs after each run of the deck. It uses the standard library only, since CI
runs it with the system python3. It reads run.log and arm_current.txt in $SIGNOFF_DIR. Each positive
lobe of the arm current that ends inside the record gives one peak, the top of the parabola through
its largest sample and the samples on either side. ln(peak) is fitted against the time of the peak
by least squares over the deck's cycle count and over the first 20 cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - growth_per_ms
     - the fitted rate over the deck's cycles (100)
   * - growth20_per_ms
     - the fitted rate over the first 20 cycles
   * - exact_per_ms, small_margin_per_ms
     - the deck's predicted rates
   * - startup_ms
     - ln(1 V / 1 uV) over growth_per_ms, the figure of startup_time
   * - negres_ohm
     - the deck's -Re{Zx} at code 15
   * - cycles
     - the deck's cycle count

The script fails, with a message on stderr that names the file and no figure, on any of these:

- a missing run.log or arm_current.txt, or a waveform of fewer than three samples
- no probe line or no run line, a second one of either, or one that it cannot read
- a line of the waveform that is not two numbers, or a time that does not rise
- fewer positive peaks than the deck's cycle count, or fewer than 20
- a fit over either span that does not rise
- an operating point that draws no current or more than 10 mA from vdd

tests/test_growth_fit.py holds its tests. A synthetic growing sine, sampled at a phase that moves
from cycle to cycle, gives its rate back within 1e-4. Rates of +20 and -20 per second pass and fail,
and the tests cover too few cycles on either count, a lobe cut off at the end, each garbled line and
each missing file.

Comparisons
~~~~~~~~~~~

pytest compares the figures of the signoff run (build/signoff/xo_trim/spec/xo_growth/CORNER/post.log):

.. list-table::
   :header-rows: 1

   * - Comparison
     - Where
     - Limit
   * - growth_per_ms against exact_per_ms
     - every corner
     - 3 %
   * - growth20_per_ms at T/100 against the rate of a run at T/1000 over 20 cycles
     - tt
     - 2 %
   * - negres_ohm of the deck against xo_ac's code 15 at 3.0 V
     - ss_hot, where xo_ac runs at the corner's own supply
     - 0.1 %
   * - exact and small-margin rates against a hand calculation from the deck's -Re{Zx} and C_L
     - every corner
     - 1e-4

The run at T/1000 is made once in a pytest run by ``signoff sim signoff/xo_trim.toml xo_growth
--corner tt --at steps=1000 --at cycles=20``, and a test checks that its run line reads ``run cycles
20 steps 1000``.

Results
~~~~~~~

The rates come from the signoff run of ``.ci/run`` on a clean clone of commit 268a67d, after the
design change of section Design change below (build/signoff/xo_trim/spec/xo_growth/CORNER). The
difference is that of the measured rate from the exact form.

.. list-table::
   :header-rows: 1

   * - Corner
     - -Re{Zx} (ohm)
     - C_L (pF)
     - Measured (per ms)
     - Exact (per ms)
     - Difference
     - Small-margin (per ms)
     - Small-margin against exact
     - startup_ms
   * - tt, 3.3 V, 27 C
     - 1,050.4
     - 7.138
     - 11.144
     - 11.270
     - -1.12 %
     - 11.894
     - +5.5 %
     - 1.240
   * - ss_hot, 3.0 V, 125 C
     - 737.1
     - 7.975
     - 8.210
     - 8.320
     - -1.32 %
     - 8.570
     - +3.0 %
     - 1.683
   * - ss_cold, 3.0 V, -40 C
     - 816.6
     - 7.971
     - 9.162
     - 9.290
     - -1.38 %
     - 9.628
     - +3.6 %
     - 1.508
   * - ff_cold, 3.6 V, -40 C
     - 1,533.1
     - 6.228
     - 14.664
     - 14.813
     - -1.01 %
     - 16.380
     - +10.6 %
     - 0.942
   * - ff_hot, 3.0 V, 125 C
     - 1,334.1
     - 6.286
     - 12.993
     - 13.115
     - -0.93 %
     - 14.182
     - +8.1 %
     - 1.063

The measured rate lies 0.9 to 1.4 % below the exact form at every corner, within the 3 % of the
comparison. The small-margin form lies 3.0 to 10.6 % above the exact form. startup_ms is at most
1.683 ms, at ss_hot, against the 5 ms of startup_time.

In the pytest stage of the same run, the run at T/1000 over 20 cycles at tt gave 11.193 per ms against
11.181 per ms for growth20_per_ms at T/100, 0.10 % apart, and the deck's -Re{Zx} at ss_hot, 737.082
ohm, met xo_ac's 737.081 ohm at code 15 and 3.0 V. The first build of the bench, at commit 47b0b71 on
the earlier design, gave rates 0.9 to 1.3 % below the exact form and startup_ms of at most 1.649 ms.

Timing
~~~~~~

In the signoff run above the five corners took 415 CPU-seconds. At commit 47b0b71,
``time signoff sim signoff/xo_trim.toml xo_growth --corner tt -j 1`` at commit 47b0b71 took 87.6 s of
wall time and 87.4 CPU-seconds, extraction included. The run of the deck took 70.9 s from the deck to
the end of its log for 10,029 time points, 7.1 ms a point with the parse and the probe included. A
copy of that deck with ``rusage all`` at the end of its control section, run by ``ngspice -b`` in its
own folder while two other runs shared the machine, gives 75.7 s for the transient: 20,060 Newton
iterations, 2.0 a point, with 34.8 s of device loading, 25.5 s of KLU factoring and 3.4 s of solving
on 5,741 equations, 7.5 ms a point. Two time points were rejected. Every step of the run at tt but
the 29 in the first 1.1 ns after the seed's edge and the last one is the maximum step of T/100.

The five corners (``signoff sim signoff/xo_trim.toml xo_growth -j 2``, above) took 404 CPU-seconds,
69 to 85 s each from deck to log. The run at T/1000 above took 159 s of wall time and 159
CPU-seconds, with 142 s from deck to log for 20,026 time points. The bench with its comparison
therefore costs about 9.4 CPU-minutes. That is under the plan's 185 s a corner, since a time point
costs about 7 ms against the plan's 18.5 ms, with the same two Newton iterations a point.

Steady drive
------------

benches/xo_drive.sp finds the steady amplitude of the rc-extracted xo_core without running the crystal
to its steady state, which its Q of about 40,000 would stretch to about 1.5 ms. Cs stays across xi and
xo, and the motional arm is replaced by a current of amplitude I_m at the code's f_L from xi to xo. The
source is zero at time zero, so the operating point is that of the core at rest, and it starts in
cosine phase, so the voltage across Cs takes no step. The in-phase fundamental of v(xo) - v(xi) over
I_m is the resistance that the arm would see, and the steady amplitude is the I_m at which it equals
-Rm. CI runs codes 0 and 15 at every corner at 3.6 V. ``make drive`` runs codes 0, 7, 8 and 15 at every
corner and the check transient below.

Search
~~~~~~

The mean of XI settles through R_F with a time constant of about 10 to 20 us, so a reading after a
few hundred cycles lands on the wrong amplitude (the document Design review, finding 13). The deck
therefore moves the mean itself. A charge into xi, one raised-cosine cycle long, shifts XI's mean,
and a change of I_m is spread over one whole cycle from a cycle boundary, so that it leaves no charge
on the nodes. A Broyden search on two figures drives both to zero: the resistance over 10 cycles less
-Rm, and the drift of XI's mean, the least-squares slope of the means of the same 10 cycles. Each
step takes one cycle for its change, 6 to settle and 10 to measure, and the search stops once the
resistance is within 0.15 ohm of -Rm and the drift under 1 mV/us, or after 10 steps. The first
Jacobian is the one measured at tt, code 15, and each step is kept under 0.15 mA and 1.5 pC.

The time step is T/100 throughout. The choice rests on trial decks at a fixed amplitude at tt that
are not among the committed benches, so their figures are not given here: at T/50 the drift of XI's
mean differed markedly from that at T/100 and T/200, which agreed closely, and at T/30 it drifted the
other way. The self-bias of XI is a balance of a DC current far smaller than the node's AC current, so
the error of a coarse step moves it. A T/50 against T/100 comparison of the committed bench was not
made.

After the search, 100 whole cycles are read at the amplitude found, 5 cycles after the last change.
measure/drive.py integrates the in-phase and quadrature parts over each cycle, with the cycle
boundaries interpolated, and prints the mean resistance and its drift, the least-squares slope over
the 100 cycles times 100 over the mean. A code gives no figure when the drift exceeds 1 % or when the
resistance lies more than 0.5 ohm (1 % of Rm) from -Rm, and the script then exits non-zero, so that
signoff fails the run rather than judge the other code alone.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - amplitude_ma
     - I_m found by the search
   * - r_inphase_ohm, drift_pct
     - the resistance across the source over the reading and its drift
   * - max_device_v
     - the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any MOS device over the reading (row device_voltage)
   * - switch_vgd_v
     - the largest \|Vgd\| of the bank switches that are on at the code
   * - power_uw
     - Rm I_m² / 2 (stretch row crystal_drive)
   * - load_pf
     - the capacitance that the quadrature part gives, -1 / (ω X)
   * - fl_ppm
     - the running frequency by eq. 3 with that capacitance
   * - range_ppm
     - fl_ppm at code 0 less fl_ppm at code 15 (row trim_range_running)

The device voltages need every MOS terminal of a netlist whose nets the extraction names anew each
time. The deck therefore writes, through ``drive.py saves``, a copy of itself that saves every drain,
gate and source net of the run's own netlist, and sources that copy before each code's transient.
The reading is written to drive_CODE.raw in the run's folder, about 70 MB a code.

tests/test_drive.py holds the script's tests: synthetic runs of known resistance, reactance and
device swings give their figures back, drifts of 0.49 and 0.51 ohm over the reading and resistances
0.49 and 0.51 ohm either side of -Rm land on either side of the limits, the largest device voltage is
found in either order, and a garbled log, a missing code, a cut or missing raw file and a reading past
the end of the run fail.

Results
~~~~~~~

The figures come from the signoff run of ``.ci/run`` on a clean clone of commit 268a67d
(build/signoff/xo_trim/spec/xo_drive/CORNER_vdd_3.6/post.log), before the switch fingers were widened
at commit 538e14f (section Codes 7 and 8). Every reading drifted by 0.14 % or less
over its 100 cycles, and its resistance lay within 0.13 ohm of -Rm.

.. list-table::
   :header-rows: 1

   * - Corner, 3.6 V
     - I_m code 0 (mA)
     - I_m code 15 (mA)
     - max_device_v (V)
     - switch_vgd_v (V)
     - power_uw, code 15
     - fl_ppm code 0
     - fl_ppm code 15
     - range_ppm
   * - tt
     - 1.740
     - 1.836
     - 3.6181
     - 3.6181
     - 84.3
     - 333.7
     - 222.3
     - 111.4
   * - ss_hot
     - 1.862
     - 1.867
     - 3.6218
     - 3.6218
     - 87.2
     - 318.4
     - 211.3
     - 107.2
   * - ss_cold
     - 1.699
     - 1.629
     - 3.6130
     - 3.6130
     - 66.3
     - 318.1
     - 213.8
     - 104.3
   * - ff_cold
     - 1.633
     - 1.853
     - 3.6165
     - 3.6165
     - 85.9
     - 351.2
     - 234.9
     - 116.2
   * - ff_hot
     - 1.705
     - 2.044
     - 3.6256
     - 3.6256
     - 104.4
     - 354.8
     - 234.0
     - 120.7

device_voltage holds with 4.4 mV to spare at ff_hot, and at every corner the largest voltage is that of
an on bank switch at code 15, between its gate at vdd and the plate or the source below vss. At code 0
the largest is 3.605 to 3.606 V, a PMOS of the bank's enable inverter with its gate at vss. The running
range is least at ss_cold, 104.3 ppm against the 100 of trim_range_running, where xo_trim's passive
range at the corner's 3.0 V is 121.8 ppm in the same run. The running f_L lies 19 to 23 ppm below
xo_trim's passive f_L at code 0 and 5 to 16 ppm below it at code 15, xo_trim being at each corner's own
supply (3.6 V only at ff_cold, where the two differ by 23.4 and 15.6 ppm).

The stretch row crystal_drive has no supply of its own, so signoff also runs the bench at each corner's
own supply. There the drive is 61 to 94 uW, the most at ff_hot, 3.0 V, code 15, and the row is met. At
3.6 V, ff_hot, code 15 draws 104.4 uW, over its 100 uW.

Hand checks, in pytest on the same run at tt, 3.6 V, code 15: power_uw, Rm I_m² / 2, meets R_EQ
times the square of the rms terminal current within 1 %, with R_EQ = Rm (1 + Cs / C_L)² from the load
that the quadrature part gives less Cs, and the terminal current the arm's plus that of Cs across
the voltage that the reading's R and X give. The largest \|Vds\| of MN1's fingers, read from the saved
nets of their drain and source, meets the top of xo's swing within 30 mV, and switch_vgd_v lies
between vdd and vdd + 0.1 V.

Timing
~~~~~~

The ten runs of the signoff run above (five corners at 3.6 V and five at their own supply) took 4,629
CPU-seconds while eight runs shared the machine, 425 to 541 s each: about 19,000 time points a code at
T/100, 3 to 6 steps of the search and the reading of 105 cycles. That is 77 CPU-minutes against the 40
of the plan's line, which counted five runs; the stretch row doubles them.

Codes 7 and 8
~~~~~~~~~~~~~

``make drive``, its first command, runs codes 0, 7, 8 and 15 at every corner at 3.6 V; the figures
below come from it at commit 7121fc7. Codes 0 and 15 repeat the CI run's figures to the last digit
printed, but for ff_cold code 0, whose search stopped unsettled after 10 steps here, with the same
amplitude and a reading that drifted 0.05 %. Every reading drifted by 0.81 % or less.

.. list-table::
   :header-rows: 1

   * - Corner, 3.6 V
     - max_device_v code 7 (V)
     - max_device_v code 8 (V)
     - fl_ppm code 7
     - fl_ppm code 8
   * - tt
     - 3.6235
     - 3.6224
     - 266.1
     - 258.9
   * - ss_hot
     - 3.6297
     - 3.6282
     - 253.2
     - 246.6
   * - ss_cold
     - 3.6176
     - 3.6169
     - 253.7
     - 247.4
   * - ff_cold
     - 3.6201
     - 3.6190
     - 280.9
     - 273.5
   * - ff_hot
     - 3.6309
     - 3.6297
     - 280.3
     - 272.8

Codes 7 and 8 stress the switches more than codes 0 and 15, against the plan's choice of the CI codes.
At code 7 the groups of 1, 2 and 4 units are on, on less node capacitance than at code 15, so the node
slews faster and their plates dip further. At ff_hot the on switch of code 7 reaches 3.6309 V, 0.9 mV
over the 3.63 V of device_voltage. CI runs codes 0 and 15 only, where the most was 3.6256 V, so the row
passed there and missed at code 7.

The second change, at commit 538e14f, widened every switch finger from 6 to 7.5 um, so R_on falls by a
fifth in every group and R_on C stays alike. ``signoff sim signoff/xo_trim.toml xo_drive --corner
ff_hot,ss_cold --at vdd=3.6 --at more=1 --samples 0 -j 2`` at that commit gives at most 3.6262 V at
ff_hot (code 7) and 3.6152 V at ss_cold, and a running range of 103.7 ppm at ss_cold, 0.6 ppm less
than before. ``signoff sim signoff/xo_trim.toml xo_trim xo_ac --corner ss_hot,ss_cold,ff_hot --samples 0
--at vdd=3.0`` at the same commit gives a least margin of 7.81, a passive range of 120.8 ppm and a least
step of 0.548 LSB. The other three corners were not run at codes 7 and 8 after the change; CI judges
codes 0 and 15 at every corner on it. The signoff run of ``.ci/run`` on a clean clone of commit 1eed086,
which carries the wider switches, gives max_device_v of at most 3.6221 V (ff_hot, code 15), a running
range of at least 103.7 ppm (ss_cold), a least margin of 7.81 (7.35 under mismatch), a passive range of
at least 120.8 ppm, a least step of 0.548 LSB, startup_ms of at most 1.68 ms and, at the corners' own
supplies, at most 95.2 uW of drive.

Check transient
~~~~~~~~~~~~~~~

With check = 1 (``make drive``, its second command) the deck also runs the whole crystal from the
amplitude found at code 15. Two integrator nodes carry the arm current and the Cm voltage. Until tsw
they are held at the source's state at a cycle boundary, I_m and no Cm voltage, and at tsw, a boundary
300 cycles of code 15 in that a pulse source puts a time point on, the arm takes the source's place.
The arm is integrated whole, with Lm from fs and Cm, so that the trapezoidal rule warps the whole
oscillation alike. A split into the source's exact sine and a small remainder integrated alone would
warp the remainder and not the sine, and the two would drift apart at T/100.

measure/drive.py fits ln(peak) of the arm current over the 200 cycles after tsw, as growth_fit.py does,
and prints check_rate_per_ms beside check_bound_per_ms, the rate that a resistance 1 % of Rm off -Rm
gives, 0.5 ohm / (2 Lm) = 12.6 per second. A rate beyond the bound fails the run.

``signoff sim signoff/xo_trim.toml xo_drive --corner tt --at vdd=3.6 --at check=1 --samples 0`` at
commit 7d4f23f found 1.8362 mA at code 15, and the whole crystal then moved at -0.00324 per ms
(-3.2 per second), inside the 0.0126 per ms of the bound.

Design change
~~~~~~~~~~~~~

The first runs of the bench, ``signoff sim signoff/xo_trim.toml xo_drive --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --at vdd=3.6 --samples 0 -j 5`` at commit 91716ed with the deck of
commit 32aab04, found both binding rows of the bench unmet on the design as it stood then (15 fixed
bank units, a header of 12 times ibias, a vss line of 5 um).

.. list-table::
   :header-rows: 1

   * - Corner, 3.6 V
     - max_device_v (V), code 15
     - Device
     - range_ppm
     - power_uw, code 15
   * - tt
     - 3.6278
     - \|Vgd\| of an on switch
     - 98.9
     - 97.8
   * - ss_hot
     - 3.6318
     - \|Vgd\| of an on switch
     - 94.7
     - 100.9
   * - ss_cold
     - 3.6209
     - \|Vgd\| of an on switch
     - 91.5
     - 77.6
   * - ff_cold
     - 3.6268
     - \|Vgd\| of an on switch
     - 103.8
     - 99.1
   * - ff_hot
     - 3.6372
     - \|Vgs\| of an on switch
     - no figure (code 0 unsettled)
     - 120.2

The on switches of the 8-unit groups carry the largest voltages. Their gate sits at vdd and their
source or drain dips below the port's vss on the falling node edge. At ff_hot the source piece of the
worst switch fell to -37 mV. That return runs through the vss trunk of cl_bank and then along the
5 um Metal5 vss line of the bus, from bank_xo at the core's right end to the vss pin at its left end.

The running frequency lies below the passive f_L of xo_trim at both codes, since the swing adds
capacitance; which devices add it was not measured. At ss_cold the load read from the quadrature part
was 0.55 pF above the passive one at code 0 and 0.26 pF at code 15, the passive one being that of
xo_trim in the signoff run of ``.ci/run`` at commit fcd84a6, at the corner's own 3.0 V. The same extra
capacitance moves code 0 further, where the pulling is steeper, so the running range fell 10 to 16 ppm
below that run's passive range of 107 to 110 ppm.

One change was made for each cause, at commit 7d4f23f:

- the vss line of xo_core's bus widened from 5 to 20 um, for the return of the switch current;
- the fixed part of each bank lowered from 15 to 13 units (8.0 to 6.93 pF), so the pulling is steeper
  over the whole code range and the passive range rises to about 121 ppm;
- the header lowered from 12 to 10 times ibias, which lowered the steady amplitude at code 15 by about
  7 %, and with it the plate dip and the drive.

The same command at commit 7d4f23f met both rows: max_device_v at most 3.6256 V (ff_hot, code 15) and
range_ppm at least 104.3 ppm (ss_cold). The drive at ff_hot, code 15 fell from 120.2 to 104.4 uW,
still over the 100 uW of the stretch row crystal_drive. The margin fell from 7.92 to 7.78 at ss_hot,
3.0 V, and the least step of trim_monotonic from 0.563 to 0.550 LSB (``signoff sim
signoff/xo_trim.toml xo_trim xo_ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --at vdd=3.0``
at commit 7d4f23f, xo_trim there at 3.0 V).
