Oscillator core xo_core
=======================

Bias
----

The cell ``bias`` is the constant-gm reference that sets the current of xo_amp. MA and MB form a
K = 4 NMOS pair in common-centroid order. MA is diode-connected on the NMOS gate net ``ng``, and the
source of MB reaches vss through R_B, an rppd serpentine. The 1 : 1 PMOS mirror of MI and MO closes
the loop. MI is diode-connected on the drain of MB, the PMOS gate net ``pg``, and MO feeds the drain of
MA. Both branches carry the reference current I_ref, at which the gate-source voltage of MA exceeds
that of MB by I_ref R_B. The gm of the pair is therefore set by R_B.

The output device MNO is two units of MA with its gate on ng. It sinks about twice I_ref from
``ibias``, a little more because its drain sits higher than the drain of MA. In xo_core, ibias is
xo_amp's mirror input, the diode-connected MPR, and xo_amp's inverter carries 12 times the current
that the bias sinks. R_B is rppd because its spread over corners and its temperature coefficient are
small, about ±10 % and +170 ppm/K against ±25 % and -2300 ppm/K for rhigh.

R_B is sized at ss_hot (3.0 V, 125 C, slow MOS, wcs resistor), where xo_amp has the least margin, so
that the current stays above 10 uA there under mismatch. The pair runs in moderate inversion, so the
current rises with temperature. It is least at ss_cold and largest at ff_hot.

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
   * - en
     - input
     - 1 runs the bias, 0 powers it down
   * - ibias
     - inout
     - output, sinks the bias current from xo_amp's mirror input

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Function
   * - MA
     - sg13_hv_nmos
     - 4 / 2
     - 2
     - pair, one unit, diode-connected on ng, source on vss
   * - MB
     - sg13_hv_nmos
     - 16 / 2
     - 8
     - pair, K = 4 units, drain on pg, source on R_B
   * - MI
     - sg13_hv_pmos
     - 4 / 4
     - 2
     - mirror input, diode-connected on pg
   * - MO
     - sg13_hv_pmos
     - 4 / 4
     - 2
     - mirror output, feeds MA
   * - R_B
     - rppd
     - 7 bars of 0.5 / 5.8
     -
     - from the source of MB to vss, 21.6 kohm typical
   * - MNO
     - sg13_hv_nmos
     - 8 / 2
     - 4
     - output, two units of MA, drain on ibias
   * - MND
     - sg13_hv_nmos
     - 8 / 2
     - 4
     - start-up detector, gate on ng, drain on su
   * - MPU
     - sg13_hv_pmos
     - 0.5 / 30
     - 1
     - weak pull-up of su, gate on ng
   * - MS
     - sg13_hv_nmos
     - 0.5 / 5
     - 1
     - start-up device, pulls pg down while su is high
   * - MSE
     - sg13_hv_nmos
     - 1 / 0.45
     - 2
     - series switch of MS, gate on en
   * - MNC
     - sg13_hv_nmos
     - 1 / 0.45
     - 2
     - clamps ng to vss while en is low
   * - MPC
     - sg13_hv_pmos
     - 1 / 0.4
     - 2
     - clamps pg to vdd while en is low
   * - MPI, MNI
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 / 0.4, 1 / 0.45
     - 2, 2
     - inverter from en to enb

MA and MB are the pair row hvnmos_w2000_l2000_cc1to4, with two fingers of MA in the middle, four
fingers of MB on each side and a dummy of 2 / 2 um at each end, shorted to the source of MB. MI and MO
are the mirror row hvpmos_w2000_l4000_mirror1, with a dummy of 2 / 4 um at each end. MNO and MND are
two instances of one row cell, as are MSE, MNC and MNI, and MPC and MPI. R_B is the serpentine
serp_rppd_w500_l5800_n7. Its typical value comes from the sheet and contact resistance of rppd.

Current over corners
~~~~~~~~~~~~~~~~~~~~

The design bench benches/bias_start.sp loads ibias with a diode-connected sg13_hv_pmos like MPR (two
fingers of 5 / 2 um) on a supply of its own. It prints the current into ibias (``ibias_ua``), the
bias's own supply current (``idd_own_ua``, both branches of the reference and the detector) and the
voltage on su (``su_mv``), each at the end of the third high phase of en. The table comes from
``signoff sim signoff/xo_trim.toml bias_start --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at
vdd=3.0,3.6``, on the bias extracted with wire and well resistance (``parasitics = "rc"``). The row
at tt and 3.3 V comes from ``signoff sim signoff/xo_trim.toml bias_start --corner tt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - ibias (uA)
     - Own supply current (uA)
     - su (mV)
   * - tt, 27 C
     - 3.0
     - 10.36
     - 10.44
     - 5.6
   * - tt, 27 C
     - 3.3
     - 10.61
     - 10.82
     - 7.7
   * - tt, 27 C
     - 3.6
     - 10.85
     - 11.19
     - 10.2
   * - ss_hot, 125 C
     - 3.0
     - 11.53
     - 11.52
     - 4.4
   * - ss_hot, 125 C
     - 3.6
     - 11.96
     - 12.12
     - 8.0
   * - ss_cold, -40 C
     - 3.0
     - 7.89
     - 8.07
     - 6.2
   * - ss_cold, -40 C
     - 3.6
     - 8.34
     - 8.82
     - 12.1
   * - ff_cold, -40 C
     - 3.0
     - 10.28
     - 10.48
     - 6.9
   * - ff_cold, -40 C
     - 3.6
     - 10.85
     - 11.42
     - 12.5
   * - ff_hot, 125 C
     - 3.0
     - 15.03
     - 14.99
     - 4.7
   * - ff_hot, 125 C
     - 3.6
     - 15.57
     - 15.69
     - 8.2

Under device mismatch, ``signoff sim signoff/xo_trim.toml bias_start --corner ss_hot --samples 40``
gives ibias from 10.61 to 12.76 uA at ss_hot, with a standard deviation of 0.43 uA. The least sample
keeps the 10 uA for which xo_amp was sized.

At tt and 3.3 V, xo_amp carries about 12 x 10.6 uA in its inverter and 10.6 uA in MPR, and the bias
draws 10.8 uA of its own, about 150 uA in all before the taps of the banks.

Start-up
~~~~~~~~

A constant-gm reference also holds with no current at all, and needs a start-up circuit. MPU is a
weak PMOS with its gate on ng. While the reference carries no current, ng is low, MPU pulls su to vdd,
and MS pulls pg towards vss through MSE. The PMOS mirror then turns on and feeds MA, and the loop
leaves its zero-current state. Once the reference runs, MND sinks far more than MPU can supply, so su
falls to a few millivolts (4.4 to 12.5 mV in the table above). MS is then off, carries no current and
does not disturb the reference. MPU and MND carry a small standing current, which is part of the
bias's own supply current. Because the detector is static, the zero-current state is not a DC
solution while en is high, and an operating-point analysis of xo_core finds the running state.

MS is 5 um long, which limits the overshoot of the current while the loop starts. The PMOS mirror
gates and ng are pulled beyond their running values for a few tens of nanoseconds.

Power-down
~~~~~~~~~~

While en is low, MPC holds pg at vdd and MNC holds ng at vss, so MA, MB, MI, MO, MNO and MND are off.
MPU then holds su at vdd, which turns MS on, but MSE is off and leaves MS no path to vss. The inverter
MPI and MNI makes enb for MNC. In xo_core, xo_amp's MPE holds ibias at vdd while en is low, and MNO is
off. Only leakage flows.

The bench prints the supply current with en low (``idd_pd_na``), at the operating point before the
transient. It is the sum of the current from vdd and the current into ibias, and includes the
leakage of MNO. The figures at 3.6 V come from the first command above.

.. list-table::
   :header-rows: 1

   * - Corner at 3.6 V
     - Supply current with en low (nA)
   * - tt, 27 C
     - 0.0011
   * - ss_hot, 125 C
     - 0.14
   * - ss_cold, -40 C
     - 0.0001
   * - ff_cold, -40 C
     - 0.0023
   * - ff, 125 C (ff_hot at 3.6 V)
     - 1.03

The leakage at ff, 125 C and 3.6 V is about a thousandth of the 1000 nA that the row pd_current allows
for the whole xo_core.

Start-up bench
~~~~~~~~~~~~~~

benches/bias_start.sp holds en low for 5 us, so that the bias starts from the clamped state, then
raises it for 10 us, three times. For each rise it prints the time from en crossing half of vdd to the
moment the current into ibias reaches 90 % of its final value, as ``t90_1_ns``, ``t90_2_ns`` and
``t90_3_ns`` in ns. The final value is the current at the end of the third high phase. The bench also
prints the largest current during the third high phase (``ibias_peak_ua``), and ng and vdd less pg at
the end of the last low phase (``ng_low_mv``, ``pg_low_mv``), which show that the clamps hold. The
deck sets reltol to 1e-5, because at the default the current creeps by about 2 % for microseconds
after each edge.

The table comes from ``signoff sim signoff/xo_trim.toml bias_start --corner ss_cold``, at 3.0 V and
-40 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - t90_1_ns
     - 20.84 ns
   * - t90_2_ns
     - 20.81 ns
   * - t90_3_ns
     - 20.81 ns
   * - ibias_ua, the final current
     - 7.89 uA
   * - ibias_peak_ua
     - 33.7 uA
   * - ng_low_mv, pg_low_mv
     - within 0.001 mV of the rails

The three rises agree, which shows that each low phase returns the bias to the same clamped state.
Over the corners and both supplies of the first command, t90 lies between 13 and 40 ns. The peak
current is at most 59.3 uA, at ff_cold and 3.6 V, and lasts a few tens of nanoseconds, short against
the start-up of the crystal.

Layout
~~~~~~

The cell is 42.4 um wide and 48.5 um tall. ``signoff run signoff/xo_trim.toml --only drc,lvs,pex``
reports an area of 2,060 um^2. From the bottom it holds R_B in a thin-oxide substrate
ring, the NMOS devices in a substrate ring and the PMOS devices in an n-well ring, both under
ThickGateOx. A channel of Metal4 trunks on the left carries each net, each terminal reaches its trunk
on a Metal3 stub, and the pins are labelled on the upper ends of the trunks, as in xo_amp.
