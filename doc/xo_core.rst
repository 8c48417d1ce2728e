Oscillator core xo_core
=======================

xo_core is the Pierce core whose rows the specification measures. It holds the amplifier xo_amp,
the bias that sets its current and a load bank cl_bank on each crystal pin. Both banks take the same
code, so C1 and C2 step together from 8.0 to 16.0 pF. The document Amplifier describes xo_amp. This
document describes the bias, the bank and the core as a whole.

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

A hand calculation places the current. In strong inversion the reference current of a
constant-gm pair is I_ref = 2 (1 - 1 / sqrt(K))^2 / (mu Cox (W/L) R_B^2), with (W/L) of MA. With an
effective electron mobility of 250 cm^2/Vs under the 7.5 nm hv gate oxide, mu Cox is about 115 uA/V^2,
and with W/L = 2, K = 4 and R_B = 21.6 kohm, I_ref is 4.7 uA. MNO sinks twice that, 9.3 uA, against
the 10.61 uA simulated at tt and 3.3 V. The pair runs in moderate inversion, where the weak-inversion
form n kT/q ln(K) / R_B gives the lower bound of 2.3 uA for I_ref.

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

Load bank cl_bank
-----------------

The bank was first built with 15 fixed units (8.0 to 16.0 pF), the header mirrored 12 times ibias and
the vss line of the bus was 5 um wide. The drive bench xo_drive then found the running trim range at
91.5 to 103.8 ppm at 3.6 V and the on bank switches at up to 3.637 V (the document Start-up growth
and crystal drive, section Design change). The fixed part was lowered to 13 units, the header to 10
times ibias and the vss line widened to 20 um at commit 7d4f23f, and the switch fingers widened from 6
to 7.5 um at commit 538e14f, for code 7. Figures below that name a run made before those commits
belong to the earlier design; the rows of the specification are judged on the present one in every
signoff run. The loss budget of section Switch loss against the budget scales the switches'
resistances by 6 / 7.5.

cl_bank is the load capacitance of one crystal node. xo_core holds two of them, one on XI and one
on XO, with their code pins joined. The bank steps from 6.93 to 14.93 pF in 15 steps of 0.533 pF.

The capacitors are the cap_cmim unit array of the document Primitives, built from the [bank] entry of
spec.toml as for the test cell tc_cap_bank. Thirteen fixed units have their bottom plates on vss. Four
binary groups of 1, 2, 4 and 8 units have the bottom plates b0 to b3. The 28 live units sit in
common-centroid order, 7 by 4, inside a ring of dummy units tied to vss. Every top plate faces ``top``.

Each bottom plate b0 to b3 reaches vss through an hv NMOS switch MSW0 to MSW3 whose gate is its code
bit. The switches are scaled 1, 2, 4 and 8 with the groups, so R_on C is the same in every group and
every on group dips alike. An off group's bottom plate would otherwise float, so each plate is held
at mid-rail by a divider of two equal rhigh serpentines, RU from the tap node vh and RD to vss. Seen
from the plate the divider is 1 Mohm to vdd/2. The PMOS MPT feeds vh from vdd while en is high. An
inverter of MPI and MNI makes its gate signal enb from en inside the cell.

Each plate has a divider of its own, because a tap shared by all four plates would be loaded by the
1 Mohm resistors of the on groups, whose plates sit at vss. With 1 Mohm from each on plate, a shared
tap stiff enough to hold an off plate within 10 % of vdd/2 at code 7 would draw about 24 uA for each
bank at 3.6 V. The separate dividers cost 16 Mohm of rhigh in place of 4 Mohm, and they hold every
off plate at vdd/2 at every code.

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
     - 1 feeds the mid-rail dividers, 0 is power-down
   * - code0 to code3
     - input
     - 1 connects the group of 1, 2, 4 or 8 units, code0 being the least significant bit
   * - top
     - inout
     - the oscillator node (XI or XO), on TopMetal2

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Function
   * - MSW0, MSW1, MSW2, MSW3
     - sg13_hv_nmos
     - 12, 24, 48, 96 / 0.45
     - 2, 4, 8, 16
     - switch from b0 to b3 to vss, gate on code0 to code3
   * - C (28 live units)
     - cap_cmim
     - 18.805 / 18.805
     -
     - 13 fixed units on vss, groups of 1, 2, 4 and 8 units on b0 to b3, 0.533 pF each at typical
   * - D (26 dummy units)
     - cap_cmim
     - 18.805 / 18.805
     -
     - both plates on vss
   * - RU0 to RU3, RD0 to RD3
     - rhigh
     - 21 bars of 0.5 / 29.3
     -
     - 2.0 Mohm each, from vh to the plate and from the plate to vss
   * - MPT
     - sg13_hv_pmos
     - 2 / 0.4
     - 2
     - feeds vh from vdd while enb is low
   * - MPI, MNI
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 / 0.4, 1 / 0.45
     - 2, 2
     - inverter from en to enb

Each switch is one row of 6 um fingers, hvnmos_w6000_l450_f2 to hvnmos_w6000_l450_f16, so the
finger count carries the binary scaling. All eight halves of the dividers are instances of one
serpentine cell, serp_rhigh_w500_l29300_n21, whose typical value the generator gives as 2.00 Mohm.

The bars are long so that the bank holds few rhigh devices (168), because every bar is an OSDI
r3_cmc instance that costs simulation time in each analysis of the extracted core. The rc-extracted
xo_core holds 353 rhigh devices and 7,007 capacitors, where halves of 151 bars of 4 um gave 2,433
and 39,162, and one ``op`` and one ``ac lin 1 16meg 16meg`` with ``.options klu`` take 1.1 s and
1.3 s in place of 1.8 s and 7.9 s. The times are the medians of eight runs of ``ngspice -b`` with
num_threads=1 on a deck that instantiates build/signoff/xo_trim/netlists/xo_core.spice at tt, 3.3 V
and code 7, with a 1 A AC current into xi.

Switch sizing
~~~~~~~~~~~~~

The switches are sized for the voltage on them, not for the loss. At the steady amplitude the falling
edge of the node drives C_i dV/dt through R_on,i, so the bottom plate of an on group dips below vss
while its gate sits at vdd, and |Vgd| of the switch exceeds vdd by the dip. The dip must stay under
25 mV at ss, 125 C, wcs and 3.6 V, so that |Vgd| stays under the 3.63 V of the row device_voltage.
With the node swinging 1.535 V about 1.145 V at 16 MHz, the 8-unit group carries about 0.72 mA at
the steepest point at wcs, so its whole path to vss must stay under about 34 ohm.

The switch alone at ss_hot and 3.6 V has R_on W of about 1,950 ohm um (20.3 ohm on the 96 um of
MSW3, from ``signoff sim signoff/xo_trim.toml bank_dip --corner ss_hot --at vdd=3.6 --schematic``),
so about 60 um would meet the dip with no wiring. The wiring of the drawn cell adds about a quarter to
the dip, and the unit switch is 12 um wide (96 um in the 8-unit group), which leaves 18 mV on the
extracted cell. That is 14.7 ohm on MSW3 at tt, less than the plan's 25 ohm, which left no room for
the wiring.

The drain and the source of every switch row are joined to their Metal4 trunks along the whole row,
by Metal2 over every drain column and over the source strap with a Via1 and a Via2 on every via
pitch, a Metal3 bar over the drains and a Metal4 plate over the row for the source. Every Metal3
track of a group in the array meets its trunk, so the current of the upper rows does not run along
the array's 2 um spine. With these joints the dips of the four groups lie within 6 % of each other
on the extracted cell.

R_on below is the switch alone at the corner's own supply. A DC test current into each plate of the
schematic, where the plate node is the switch's drain, gives it. The figures come from ``signoff sim
signoff/xo_trim.toml bank_dip --corner tt,ss_hot --schematic``.

.. list-table::
   :header-rows: 1

   * - Switch
     - Units
     - R_on at tt, 3.3 V (ohm)
     - R_on at ss_hot, 3.0 V (ohm)
   * - MSW0
     - 1
     - 117.4
     - 181.9
   * - MSW1
     - 2
     - 58.7
     - 91.0
   * - MSW2
     - 4
     - 29.3
     - 45.5
   * - MSW3
     - 8
     - 14.7
     - 22.7

R_on rises by 1.55 from tt to ss_hot, as the plan budgets. By hand, the triode resistance 1 / (mu Cox
(W/L) (V_gs - V_t)) of MSW3, with mu Cox of about 115 uA/V^2 as in the bias, W/L = 96 / 0.45 and 2.6 V
of overdrive at tt, is 15.7 ohm, 7 % above the simulated 14.7 ohm. With R_on C equal in every group, the
switch loss at code 15, the sum over the on groups of R_on,i (C_i / C_node)^2, is 15 R_on,0 C_u^2 /
C_node^2 for a unit of C_u. The bench measures it as Re{Z} of top at 16 MHz and code 15. On the
schematic at tt this equals the sum within 0.1 %, and the extracted cell adds the wiring of the
switches and of the fixed units.

.. list-table::
   :header-rows: 1

   * - Loss at code 15, one bank
     - tt, 3.3 V
     - ss_hot, 3.0 V
   * - C_node, the bank alone (pF)
     - 16.0
     - 17.6
   * - switches alone, schematic (ohm)
     - 1.96
     - 3.02
   * - extracted cell (ohm)
     - 2.91
     - 3.97

The first two rows come from the schematic command above, the last from ``signoff sim
signoff/xo_trim.toml bank_dip --corner tt,ss_hot``. In xo_core the amplifier adds its own capacitance
to C_node, which lowers the loss by the square of the ratio. Both banks together give about 8 ohm at
ss_hot against the 10 ohm of the margin budget. The wider switches add drain capacitance to the off
groups, which the trim bench on xo_core must still show to be harmless.

Mid-rail tap and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While en is high, MPT holds vh at vdd and each divider holds its plate at vdd/2. An off plate rests
there and swings with the node, inside the rails. A plate whose group is on sits at vss, so its RU
draws vdd / 2 Mohm, about 1.65 uA at 3.3 V, and its RD draws nothing. An off group draws vdd / 4 Mohm
through both halves. The tap current of one bank is therefore 6.6 uA at code 15 and 3.3 uA at code 0
at tt, 13 uA for both banks at code 15 against the 600 uA of core_current.

While en is low, enb is at vdd and MPT is off, so vh floats and the RD halves pull every plate to
vss. The switches may still be on, since the code bits may be high in power-down, but no device then
joins vdd to vss. Only the leakage of MPT and of the inverter remains. The plates are at vss in
power-down, as are XI and XO, which xo_amp pulls to vss, so no switch holds a voltage. When en rises,
each off plate settles to vdd/2 with the time constant of 1 Mohm and its group, 4.3 us for the
8-unit group.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd at code 15 (uA)
     - idd at code 0 (uA)
     - idd with en low (nA)
   * - tt, 3.3 V
     - 6.57
     - 3.29
     - 0.0005
   * - ss_hot, 3.0 V
     - 6.00
     - 3.01
     - 0.053
   * - ff_hot, 3.6 V
     - 11.98
     - 6.02
     - 0.78

The rows come from ``signoff sim signoff/xo_trim.toml bank_dip --corner tt,ss_hot`` and ``signoff
sim signoff/xo_trim.toml bank_dip --corner ff_hot --at vdd=3.6``, on the extracted cell. rhigh is
about 40 % lower at the bcs corner and 125 C, which raises the tap current at ff_hot. The current
with en low is the same at code 15 and at code 0.

Plate dip
~~~~~~~~~

The design bench benches/bank_dip.sp drives top of the extracted cl_bank from a voltage source at
16 MHz with the steady swing of the design review, 1.535 V about 1.145 V (XI from -0.39 to 2.68 V at
3.6 V). One copy runs at code 15, with every code bit and en at vdd, and another at code 0 with en at
vdd. The transient runs 12 cycles at 100 points a cycle from the operating point, in which every
plate already rests at its mean, and keeps the last 4 cycles. The bench first reads the extracted netlist with
benches/bank_dip.py, which lists every piece of the plate nets b0 to b3, so that the deepest point of
each plate is found wherever the extraction splits it.

dip_mv is the deepest excursion of any on bottom plate below vss, and vgd_max the largest |Vgd| of
an on switch, vdd plus the dip. off_lo_v and off_hi_v are the lowest and highest voltage of any off
plate at code 0. The off switch holds off_hi_v as |Vgd| and |Vds|. The figures come from ``signoff
sim signoff/xo_trim.toml bank_dip --corner ss_hot,tt,ff_cold --at vdd=3.6``.

.. list-table::
   :header-rows: 1

   * - Corner, at 3.6 V
     - dip_mv
     - vgd_max (V)
     - off_lo_v (V)
     - off_hi_v (V)
   * - ss_hot, 125 C, wcs
     - 18.4
     - 3.618
     - 0.343
     - 3.237
   * - tt, 27 C
     - 12.7
     - 3.613
     - 0.352
     - 3.231
   * - ff_cold, -40 C, bcs
     - 9.3
     - 3.609
     - 0.363
     - 3.221

The dip at ss_hot is 18.4 mV, under the 25 mV asked. The four groups dip 17.4, 17.6, 18.1 and
18.4 mV there, in the order of their size. The same command with ``--schematic`` gives 14.4 to
14.6 mV, so the wiring adds 21 to 26 %. The bank alone holds every device within the 3.63 V of device_voltage at
this swing. The row itself is judged by xo_drive on xo_core at the amplitude that the crystal reaches.

The bench takes under 20 CPU-seconds for each corner on the rc extraction of the bank, which holds
about 3,200 capacitors. It runs with the KLU solver, which finds the operating point of the
extracted bank in about a second, where SPARSE had not finished after five minutes. On the
schematic, where SPARSE is fast, both solvers give the same figures. The bench is a design bench, so ``signoff run`` does not run it. pytest runs it once on the
schematic at tt, and checks that R_on halves from group to group, that each dip equals R_on,i C_i
dV/dt within 5 %, and that the loss at code 15 equals the sum over the switches.

Layout
~~~~~~

The cell is 207 um wide and 242 um tall (50,009 um^2). Its origin lies at the left end of the device
rows, on the lower edge of the PMOS ring's Activ. From the bottom it holds MPT and MPI
in an n-well ring, the eight divider halves side by side in a thin-oxide substrate ring, MNI and the
four switch rows in a substrate ring, and the unit array with its dummy ring on top. Every MOS group lies under
ThickGateOx inside its guard ring, which ``make check-layout`` checks, as it checks the array's dummy
ring. A channel of Metal4 trunks on the left carries every net. The vss trunk and the trunk of the
8-unit group are the widest and lie nearest the devices.

The divider halves stand in the order RU0, RD0, RU1 and so on to RD3, from the channel outwards, each
1 um higher than its left neighbour, so that the Metal3 stubs from the channel to their ends pass over
the halves to their left 0.7 um apart. Both halves of a divider end on their plate at the top and on
vh or vss at the bottom. A plate's stub therefore runs beside the stubs of other plates, which swing
with it while their groups are off, and never beside vh or vss, where it would add tens of fF to
ground.

The pins of vdd, vss, en and code0 to code3 are the upper ends of their Metal4 trunks. The top plates
share a TopMetal1 sheet, which the TopMetal1 ring of the dummies closes in, so top rises through
TopVia2 to a TopMetal2 bar 4 um high across the sheet, which runs to the cell's right edge and
carries the pin. The bar stays under 5 um, so TM2.bR asks nothing of a TopMetal2 line beside it.

Core
----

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
     - 1 runs the bias, the amplifier and the mid-rail taps of the banks, 0 is power-down
   * - code0 to code3
     - input
     - the load code code[3:0], code0 the least significant bit, 0 = 6.93 pF and 15 = 14.93 pF on each node
   * - xi, xo
     - inout
     - crystal pins, the amplifier's input and output and the top plates of the two banks
   * - ibias
     - inout
     - the bias line, xo_amp's mirror input, for amp_detect to mirror (Bias line)

Instances
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Connections
   * - bank_xi
     - cl_bank
     - top on xi
   * - amp
     - xo_amp
     - ibias from the bias
   * - bias
     - bias
     - ibias to the amplifier
   * - bank_xo
     - cl_bank
     - top on xo

Every other port of an instance joins the core's port of the same name. ibias joins the amplifier and
the bias and is also a port of the core.

Bias line
~~~~~~~~~

The port ``ibias`` is the last of the core's ports. It brings out the net on which the bias sinks its
current from xo_amp's mirror input MPR, a diode-connected PMOS of two fingers of 5 / 2 um, so that
amp_detect can mirror the bias current next to the core. A PMOS with its source on vdd and its gate on
ibias carries the bias current times its width over 10 um, when its fingers are 2 um long as MPR's.
Only gates may be joined to ibias. A current drawn from the line or pushed into it changes the
header's current, which is 12 times MPR's. While en is low, xo_amp's MPE holds ibias at vdd, so every
mirror of it is off.

The pin lies on Metal5 at the left end of the ibias line of the bus, the topmost line, 1 um wide, as
the pins of en and the code. The benches on the core (xo_ac, xo_supply, xo_trim, xo_pd, xo_gm,
xo_ac_shorted and xo_fl) leave it open. Exporting the line lengthened its bus line to the core's left
edge and changed nothing else. ``signoff sim signoff/xo_trim.toml xo_ac --corner tt -j 1`` gives the
same least margins before the port (commit 7ffbe74) and with it (commit 6031542): 10.4435 at tt and
3.0 V over the codes, and 9.82885 against 9.82882 over the 40 mismatch samples at tt.

Layout
~~~~~~

The blocks stand side by side on one baseline, from the left bank_xi, amp, bias and bank_xo, 5 um
apart. Each block brings its pins to the upper ends of the Metal4 trunks of its routing channel. Above
the blocks a bus of Metal5 lines runs across the core, from the bottom vss (20 um wide), vdd (5 um), en,
code0 to code3 and ibias (1 um wide), 0.6 um apart. Each block's trunk is carried up on Metal4 to the
line of its net and joined to it by an array of Via4. The core's pins of the supplies, en, the code
and ibias are labelled at the left ends of the bus lines.

xi and xo leave the amplifier on TopMetal2. Each of the amplifier's two trunks is carried up above the
bus, where a stack of Via4, TopVia1 and TopVia2 brings it to a TopMetal2 line 4 um wide, below the 5 um
at which TM2.bR asks for the wide space. The line runs to its bank and drops onto the bank's TopMetal2
top bar. The pins xi and xo are labelled at the outer ends of these lines.

The core is 558 um wide and 279 um tall. ``signoff run signoff/xo_trim.toml`` reports an area of
156,010 um^2. The two banks take 100,020 um^2 of it. The layout check finds every MOS group of the
four blocks in its closed ring, and both cap arrays inside their rings of dummy units.

Power-down
~~~~~~~~~~

With en low, the bias clamps its mirror gates, xo_amp turns its header off and pulls xi and xo to
vss, and each bank cuts the vdd end of its mid-rail dividers, so that its plates fall to vss. No path
from vdd to vss remains at any code. benches/xo_pd.sp holds en low on two copies of the extracted
core, one at code 0 and one at code 15, and prints the supply current of each as ``idd_na``. The row
pd_current bounds both at 1000 nA at every corner at 3.6 V. The deck solves the operating point with
KLU, because the default solver takes more than five minutes over the extracted core, and KLU about
six seconds.

The table comes from ``signoff run signoff/xo_trim.toml``, which runs xo_pd at every corner with vdd at
3.6 V.

.. list-table::
   :header-rows: 1

   * - Corner at 3.6 V
     - Code 0 (nA)
     - Code 15 (nA)
   * - tt, 27 C
     - 0.0042
     - 0.0042
   * - ss_hot, 125 C
     - 1.35
     - 1.35
   * - ss_cold, -40 C
     - 0.0002
     - 0.0002
   * - ff_cold, -40 C
     - 0.010
     - 0.010
   * - ff_hot, 125 C
     - 5.05
     - 5.05

The largest, 5.05 nA at ff_hot, is about a two-hundredth of the 1000 nA that pd_current allows. The
parts add up to it. bias_start gives 1.03 nA for the bias alone at ff, 125 C and 3.6 V, bank_dip 0.78
nA for each bank, and the rest, about 2.5 nA, is xo_amp, as the review of the built amplifier found
for xo_amp alone at the same corner.

Oscillator rows
---------------

The rows on the present design, after the change of commit 7d4f23f (section Load bank cl_bank), from
the signoff run of ``.ci/run`` on a clean clone of commit 268a67d. The tables further down that name
earlier runs describe the design before that change.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - negres_margin
     - 7.784
     - ss_hot, 3.0 V
   * - negres_margin_mc (40 samples at tt, ss_hot and ss_cold)
     - 7.372
     - ss_hot, sample 15
   * - core_current
     - 140.8 uA
     - tt
   * - pd_current
     - 4.74 nA
     - ff_hot, 3.6 V
   * - trim_range
     - 121.5 ppm
     - ss_hot
   * - trim_monotonic
     - 0.550 LSB
     - ss_hot


Four benches measure these locked rows on the rc-extracted xo_core; xo_growth and xo_drive, which
measure startup_time, device_voltage, trim_range_running and crystal_drive, have their own document,
Start-up growth and crystal drive. Each is a plain ngspice deck in
benches/, and ``signoff run`` runs it at every corner the row names. The trim codes are swept inside
one run, by altering the code sources and repeating the analysis. The decks solve with KLU, as xo_pd
does.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - What it prints
   * - xo_ac
     - negres_margin, negres_margin_mc
     - for each code, -Re{Zx} (``negres_ohm``), C_L read from Im{Zx} (``cl_pf``), R_EQ = Rm (1 + Cs /
       C_L)^2 (``r_eq_ohm``) and their ratio ``margin``, through its post script
       measure/probe_guard.py
   * - xo_supply
     - core_current
     - the supply current at code 15 (``idd_ua``)
   * - xo_trim
     - trim_range, trim_monotonic
     - for each code, C1, C2, the cross capacitance and f_L by eq. 3, then ``range_ppm`` and
       ``min_step_lsb``
   * - xo_pd
     - pd_current
     - the supply current with en low at codes 0 and 15

xo_ac removes the crystal and drives 1 A of AC current from xo into xi, so that v(xi) - v(xo) is Zx.
The amplifier's own capacitance between XI and XO stays inside Zx. Each code is probed at its own f_L,
taken from eq. 3 with the code's nominal bank on each node and Cs across the crystal. The probe
frequency moves -Re{Zx} by about twice its relative error, under 0.01 % for the 25 ppm or less by
which the nominal load misses the extracted one.

Each code's operating point starts from nodesets near the running state of the bias and the
amplifier (xi and xo at 0.65 V, the header at 1.25 V + vdd/4, the PMOS mirror gate at vdd - 1.25 V,
the NMOS gate at 0.8 V and the start-up node at 10 mV). ngspice holds these nodes only for the first
iterations, so they set where the iterations start and not the solution. From a start that near, the
Newton iterations stop at the first step that falls within tolerance, and at the default reltol of
1e-3 the self-bias of xi and xo, held only through R_F, then stopped up to 0.5 mV from the solution
and the margin up to 0.6 % from it at ff_cold. The deck therefore solves the operating point to a
reltol of 1e-5. The document CI timing gives the profile behind this and the time that it saves.

xo_ac keeps each code's operating point (``keepopinfo``) and prints the code's figures and the supply
current of that point (``idd_ua``) on one line that signoff does not judge. The post script
measure/probe_guard.py reads these lines after every run and prints ``code``, ``negres_ohm``,
``cl_pf``, ``r_eq_ohm`` and ``margin`` in the form that signoff judges, for each code whose supply
current lies above 0 and at most 10 mA, the bound of xo_trim. xo_core draws 150 to 170 uA. When any
code lies outside, or a line is missing, doubled or cannot be read, the script names the codes and
their currents and exits with 1, and signoff then takes no value from the run, so negres_margin or
negres_margin_mc fails as not measured. The guard sits in a post script and not in the deck, because
a deck that left out one code's margin would still print the other 15, and the row would pass on
them.

xo_trim reads both columns of the impedance matrix of XI and XO, one AC analysis with 1 A into XI
and one with 1 A into XO, and inverts it. The negative of the imaginary part of Y12 over omega is the
cross capacitance Cx, and the imaginary parts of Y11 and Y22 less Cx give C1 and C2. The
transconductance of the amplifier enters only Y21, so these are the passive loads. f_L = fs sqrt(1 +
Cm / (Cs + Cx + C_L)) with C_L = C1 C2 / (C1 + C2). range_ppm is f_L at code 0 less f_L at code 15,
in ppm of fs, and min_step_lsb the least step between adjacent codes over the mean step.

Note that at these loads the negative resistance is comparable to the reactance of the load, 3.4
kohm against 2.5 kohm at code 0 and tt. C_L read from Im{Zx} therefore lies below the passive C_L
(3.63 against 4.46 pF at code 0, tt), and R_EQ of the row, which takes the read value, is larger than
the passive load would give, so the margin is on the safe side.

Results
~~~~~~~

The tables come from ``signoff run signoff/xo_trim.toml`` on the rc-extracted xo_core. The margin is
largest at code 0 and least at code 15 at every corner, and least of all at ss_hot and 3.0 V, where the
amplifier was sized.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - margin, code 0
     - margin, code 15
     - -Re{Zx}, code 15 (ohm)
     - C_L read, code 15 (pF)
     - R_EQ, code 15 (ohm)
   * - tt
     - 3.0
     - 20.03
     - 10.44
     - 1020.6
     - 7.54
     - 97.7
   * - tt
     - 3.6
     - 20.44
     - 10.76
     - 1053.3
     - 7.51
     - 97.9
   * - ss_hot
     - 3.0
     - 16.67
     - 7.92
     - 728.0
     - 8.43
     - 91.9
   * - ss_hot
     - 3.6
     - 17.01
     - 8.14
     - 748.3
     - 8.42
     - 92.0
   * - ss_cold
     - 3.0
     - 18.20
     - 8.75
     - 804.7
     - 8.42
     - 92.0
   * - ss_cold
     - 3.6
     - 18.72
     - 9.07
     - 835.7
     - 8.39
     - 92.1
   * - ff_cold
     - 3.0
     - 23.12
     - 13.76
     - 1458.1
     - 6.58
     - 106.0
   * - ff_cold
     - 3.6
     - 23.47
     - 14.18
     - 1508.8
     - 6.54
     - 106.4
   * - ff_hot
     - 3.0
     - 21.33
     - 12.46
     - 1317.1
     - 6.61
     - 105.7
   * - ff_hot
     - 3.6
     - 21.59
     - 12.75
     - 1350.0
     - 6.59
     - 105.9

Under mismatch, 40 samples at each corner of negres_margin_mc, the least margin over all codes is
9.83 at tt, 7.44 at ss_hot and 7.94 at ss_cold, each at code 15. The worst sample at ss_hot lies 6 %
below the nominal 7.92, so mismatch of the bias pair, the mirrors and the inverter costs less than a
tenth of the margin.

The long mismatch run of ``make mc`` draws 1,000 samples at each of tt, ss_hot and ss_cold, with xo_ac
at the corner's own supply and every code. It runs one ``signoff sim`` for each corner, each with a
folder of its own (build/mc/tt, build/mc/ss_hot and build/mc/ss_cold), so that no corner's runs
replace another's. The table below names the run behind each corner. tt and ss_cold were run whole
again at commit 312a266, each with ``signoff sim signoff/xo_trim.toml xo_ac --corner CORNER --samples
1000 --out build/mc/CORNER -j 3``, the command that ``make mc`` now gives for one corner. The deck of
that commit has the shunt option but not yet the starting point, the reltol of 1e-5 or the supply
guard. Each corner took 6,846 and 6,862 CPU-seconds (tt and ss_cold), about 6.8 CPU-seconds a sample,
and no margin of any code of any sample lies below 4. ss_hot is the earlier run with the shunt
option, recorded at commit bc377a9 into one folder for all three corners, which was not run again.
The deck as committed now agrees with that of 312a266 within 1 in 10,000 on all 16 codes of the 130
runs of the sign-off rows (the profile of xo_ac in the record CI timing), so the draws were not
repeated with it.

The earlier run, made one corner at a time with ``signoff sim signoff/xo_trim.toml xo_ac --corner
CORNER --samples 1000 --out build/mc_CORNER`` on six cores, is described next, because it found the
spurious operating point.

Its first pass used xo_ac without a shunt option. 9 samples at tt and 6 at ss_hot, none at ss_cold,
gave a margin below zero at one code each, while their other 15 codes lay near the rest. Sample 430 at
tt is one of them. Run again alone at code 2, its operating point drew 0.65 A from vdd and put the
joints between rhigh bars of the bank dividers near 1e17 V, with the OSDI model warning that their
voltage exceeded its vmax. Such a point is a solution of the equations only through the models far
outside their range, and the circuit cannot reach it. The rhigh model is nonlinear in its voltage,
which is the likely way in, but this cause was not traced further. xo_ac now sets ``rshunt=1e12``,
1 Tohm from every node to ground, which leaves no such solution. The 15 samples were run again, each
with its own deck and extracted netlist from the first pass, the option added and ``ngspice -b`` in a
folder of its own. They give margins of 7.86 to 8.27 at ss_hot and 10.23 to 10.94 at tt, each least
at code 15, and the option changes sample 430's other codes by less than 1 in 10,000. ss_hot, the
corner with the least margin, was then run whole again with the option. tt and ss_cold were not then.
The figure for ss_hot in the table is the least that signoff sim printed for that second pass. The
first pass gave 9.63 at tt, over its run.log files with the 9 samples taken from their runs again,
and 7.73 at ss_cold, the same least figures as the whole runs at 312a266.

The present layout reaches such a point too. xo_ac without the shunt option, the nodesets and the
reltol of 1e-5, as in the first pass, was run on tt samples 1 to 76 (547 CPU-seconds), each with
``ngspice -b`` in its own folder on the deck and extracted netlist of ``signoff sim
signoff/xo_trim.toml xo_ac --corner tt --samples 2`` at commit 4127a68, its seed set to the sample and
those three lines taken out. Sample 59 drew 0.66 A (662,547 uA) at code 9 and gave a margin of -1.07
there, with the rhigh model warning of voltages past its vmax, while its other codes drew 163 to 170
uA. Its log is the test case tests/cases/xo_ac_tt_sample59_no_shunt.txt, which measure/probe_guard.py
refuses in tests/test_probe_guard.py. Run the same way with the deck as committed, sample 59 draws
166.7 uA at code 9 and gives a margin of 13.94 there, and its least margin is 10.96. The shunt option
alone gives the same figures, as do the nodesets and the reltol alone.

xo_trim met its rows here but missed trim_monotonic once in the project's CI, on another machine,
with a least step of -3.65 LSB at tt and a cross capacitance of 0.0837 pF at one code, as the CI's
record of the eq. 10 test printed. Here ``signoff sim signoff/xo_trim.toml xo_trim --corner tt
--samples 0 --at vdd=3.3``, the run of that test then, gives 0.0748 to 0.0750 pF at every code. Its log was not kept, so the operating point of that run is not
known. xo_trim, xo_gm, xo_ac_shorted and xo_fl now set ``rshunt=1e12`` as xo_ac does. xo_trim also
sets ``keepopinfo`` and prints the supply current of each code's operating point as ``idd_ua`` (155
to 162 uA at tt, by the same command). When a code draws over 10 mA, it prints no range and no step, so that its rows fail
for want of a figure rather than judge a point that the circuit cannot reach. Run by the same command with
the bound lowered to 159 uA in a copy of the deck, the bench printed neither figure and signoff sim named both rows as not measured.
xo_pd and xo_supply measure the supply current and do not set the option, because a shunt at every
node adds to that current. A point that draws 0.65 A fails their rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Least margin
     - Sample, code
     - Run
   * - tt
     - 1,000
     - 9.63 (9.62863)
     - 470, 15
     - whole, with the shunt option, at 312a266 into build/mc/tt
   * - ss_hot
     - 1,000
     - 7.31
     - 470, 15
     - whole, with the shunt option, recorded at bc377a9 (second pass)
   * - ss_cold
     - 1,000
     - 7.73 (7.72742)
     - 470, 15
     - whole, with the shunt option, at 312a266 into build/mc/ss_cold

Every sample holds the row's 4 at every code. The least margin over 3,000 samples is 7.31 at
ss_hot, against 7.44 over the 40 samples of the row and 7.92 without mismatch. Sample 470 is the
least at every corner, as the seed draws the same mismatch at each. Sample 822 gives 8.0058 at ss_hot
both in the whole run and when run alone, so a sample run alone draws the same mismatch as in the
whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_L - fs, code 0 (ppm)
     - f_L - fs, code 15 (ppm)
     - range_ppm
     - min_step_lsb
     - cross capacitance, code 0 (pF)
   * - tt
     - 332.3
     - 223.1
     - 109.1
     - 0.566
     - 0.074
   * - ss_hot
     - 315.5
     - 208.3
     - 107.2
     - 0.565
     - 0.072
   * - ss_cold
     - 315.9
     - 208.5
     - 107.5
     - 0.567
     - 0.073
   * - ff_cold
     - 350.6
     - 240.1
     - 110.5
     - 0.566
     - 0.077
   * - ff_hot
     - 350.0
     - 239.9
     - 110.1
     - 0.564
     - 0.076

The trim range holds at least 107 ppm against the row's 100 ppm, and the least step is 0.56 of the
mean against 0.5. The least step is the same at every corner, so it comes from the layout and not from
the devices. The wider switches of finding 10 add drain capacitance to the off groups, and these
figures include it.

.. figure:: xo_core_margin.png

   The margin of every code at every corner and both supplies, from ``signoff run
   signoff/xo_trim.toml``, plotted by ``make plots``. The black line is the row's 4.

.. figure:: xo_core_fl.png

   f_L of every code at every corner, from the same run. ss_hot and ss_cold share the wcs
   capacitors and lie on one curve, as do ff_cold and ff_hot with bcs.

xo_supply gives 162.0 uA at tt, 3.3 V and code 15, against the 600 uA of core_current. The parts add
up to it: 12 x 10.6 uA in xo_amp's inverter and 10.6 uA in its mirror input, 10.8 uA for the bias's own
branches and 13.1 uA for the mid-rail taps of both banks.

Comparisons with the signoff run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three comparisons check figures of the probe that signoff judges by nothing else: eq. 10 against the
probe, the switch loss against its budget and f_L against the crystal in place. pytest reads the
figures of xo_ac and xo_trim from the folder of the last ``signoff run``, build/signoff/xo_trim, and
simulates only the design benches xo_gm, xo_ac_shorted and xo_fl, which the run does not run. They
run at the corner and supply of the signoff figures that they are compared with, by ``signoff sim
signoff/xo_trim.toml xo_gm xo_fl xo_ac_shorted --corner ss_hot --samples 0 --at vdd=3.0 -j 2 --out
build/compare``. ``make test`` therefore runs the sign-off before pytest.

signoff runs xo_ac at 3.0 and 3.6 V at every corner, for the ``at`` of negres_margin, and xo_trim at
the corner's own supply. Like is compared with like only at a corner whose own supply is one of
xo_ac's, and the comparisons take ss_hot at 3.0 V, where the margin is least. Each script also reads
the title line that signoff gives each deck (for example ``run at ss, 3 v, 125 c, res wcs, cap wcs``)
from every log that it uses, and fails unless all of them name one process, supply, temperature and
pair of passives.

A missing or stale run fails the comparisons, never skips them. measure/signoff_run.py takes the
hash that signoff's report.json lists for every file the run read (the GDS and SPICE views of every
cell, the decks of the rows and the patches of the planted faults) and fails when a file now differs
or is gone, when a cell of the configuration has views that the run did not read, and when the folder
holds no finished run. Contents are compared, not times, because ``make views`` writes every view
again, and not the commit, because views are often built from sources that are not committed yet. The
extracted netlists can't serve, because the extraction names the pieces of a net anew on each run.
tests/test_signoff_run.py holds the cases of a changed view, deck and patch, a new cell, a removed
file, a missing and a garbled report, and views written again alike, which pass.

The figures below come from ``signoff run signoff/xo_trim.toml -j 1`` at commit 4127a68 and the
``signoff sim`` command above on the same commit.

Eq. 10 against the probe
~~~~~~~~~~~~~~~~~~~~~~~~

measure/eq10.py compares -Re{Zx} of xo_ac with eq. 10 of the reference article at ss_hot, 3.0 V
and codes 0 and 15. xo_ac removes the whole crystal, while eq. 10 includes its shunt capacitance. The
script therefore rebuilds the probed Zx as -negres_ohm + 1/(j omega C_L), with C_L the cl_pf of
xo_ac, and puts Cs from spec.toml back in parallel with it. Eq. 10 is taken with C_L = C1 C2 / (C1 +
C2) and C0 = Cs + Cx from xo_trim, the Gm of xo_gm, and omega = 2 pi f_L at the frequency at which
the benches probe each code. The difference is the probe over eq. 10, less one. The check fails when
it exceeds 15 % either way, and also when a log, a code or a figure is missing or a line cannot be
read.

The design bench benches/xo_gm.sp drives xi with an AC voltage through 1 uF and holds xo at AC
ground through a 0 V source in series with 1 uF, so that the core keeps its own DC point. For codes
0 and 15 it prints ``gm_ms``, the real part of the current that the source delivers into xo over
v(xi), at the code's f_L.

The table comes from ``python3 measure/eq10.py build/signoff/xo_trim build/compare``, which
tests/test_eq10.py runs in turn. The last column gives the difference of the earlier comparison at
tt and 3.3 V, where xo_ac and xo_trim were simulated again for it (``signoff sim signoff/xo_trim.toml
xo_ac xo_trim xo_gm --corner tt --samples 0 --at vdd=3.3`` at commit 7ffbe74).

.. list-table::
   :header-rows: 1

   * - Code
     - -Re{Zx}, raw probe (ohm)
     - -Re{Zx} with Cs (ohm)
     - Gm (mS)
     - C_L (pF)
     - C0 (pF)
     - eq. 10 (ohm)
     - Difference
     - Difference at tt, 3.3 V
   * - 0
     - 2447.0
     - 702.9
     - 2.515
     - 4.851
     - 3.072
     - 792.5
     - -11.3 %
     - -13.0 %
   * - 15
     - 728.0
     - 385.9
     - 2.516
     - 8.926
     - 3.073
     - 418.7
     - -7.8 %
     - -7.9 %

Both codes lie within 15 %, code 0 with the least room. The probe lies below eq. 10 at both codes.
Eq. 10 models the amplifier as a transconductance alone, while the probe also holds R_F, the output
conductance of the amplifier and the losses of the banks. The raw probe, without Cs, exceeds eq. 10
by a factor of 3.1 at code 0 and 1.7 at code 15, and the check fails on it, as a test shows.

Margin budget, measured
~~~~~~~~~~~~~~~~~~~~~~~

The plan's budget at ss_hot, code 15 and wcs capacitors set the amplifier's size. xo_ac measures the
whole core there, with the bank switches, R_F and the mid-rail resistors in place, so their losses are
inside its -Re{Zx}.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Measured at ss_hot, 3.0 V, code 15
   * - C_L
     - 9.05 pF (18.1 pF on each node)
     - 8.43 pF read from Im{Zx}
   * - R_EQ
     - 88.6 ohm
     - 91.9 ohm
   * - -Re{Zx} needed for the row, 4 R_EQ plus the losses
     - 366.6 ohm
     - 367.6 ohm for 4 R_EQ, the losses being inside the measured -Re{Zx}
   * - bank switches, both nodes
     - 10 ohm
     - 6.6 ohm, from xo_ac_shorted on the extracted core (Switch loss against the budget)
   * - -Re{Zx}
     - 421.6 ohm with 15 % in hand
     - 728.0 ohm
   * - margin
     - 4.6
     - 7.92 nominal, 7.44 in the worst of 40 mismatch samples

Planted faults
~~~~~~~~~~~~~~

cl_unit_shorted ties one unit of the 8-unit group to vss in the shared description of cl_bank, so both
banks keep it at every code. The step from code 7 to code 8 then falls to almost nothing, and
trim_monotonic catches it at every corner, with a least step of 0.005 to 0.043 of the mean.

inverter_narrow draws MN1 and MP1 at 40 % of their width. The least margin falls from 7.92 to 6.27, at
ss_hot, 3.0 V and code 15, which is still above the row's 4. On the present design (the fault's run in
``.ci/run`` at commit 268a67d) it falls from 7.78 to 6.25 at ss_hot and 3.0 V. The fault is therefore a listed miss in
signoff/pending. MN1 runs between weak and moderate inversion, where gm depends little on width, so a
40 % width keeps about 80 % of the margin. The design is not weakened to expose it.

Switch loss against the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design bench benches/xo_ac_shorted.sp probes the extracted core at code 15 and f_L as xo_ac does,
then probes it again with every bank switch shorted, and prints ``negres_ohm``,
``negres_shorted_ohm`` and their difference ``loss_ohm``. The extraction names the pieces of a plate
net anew on each run, so the shorted copy cannot be written into the deck. The deck instead calls
measure/switch_loss.py, which reads the run's own deck and extracted netlist, finds every finger of
the switches MSW0 to MSW3 of both banks by its gate on a code pin and its drain on a plate, and writes
the deck again with a 0 V source from each finger's drain to its own source. The deck then loads that
copy with ``source`` and repeats the probe. The shorted copy keeps every wire of the core, so only the
switch channels leave the loop.

measure/switch_loss.py also compares ``loss_ohm`` with the budgeted loss, the sum over the on groups
and both nodes of R_on,i (C_i / C_node)^2. R_on,i is the switch alone at ss_hot and 3.0 V from the table
in Switch sizing, C_i the group's units at 0.5865 pF each (cap_wcs), and C_node the C1 and C2 that
xo_trim of the signoff run reads at code 15 and ss_hot, 18.03 and 17.68 pF. The check passes when the
two agree within 20 %. pytest runs the bench at ss_hot and 3.0 V and checks the comparison, that every
finger of the run's netlist is shorted to its own source, and the script's cases of bad input. It
also sets the probe of the copy as built, a second simulation, against -Re{Zx} of xo_ac at the same
point in the signoff run, within 0.1 %. The two give 728.05 and 728.05 ohm.

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot, 3.0 V, code 15
     - Value
   * - -Re{Zx}, as built
     - 728.0 ohm
   * - -Re{Zx}, switches shorted
     - 734.6 ohm
   * - loss_ohm
     - 6.59 ohm
   * - budgeted loss
     - 5.89 ohm
   * - loss_ohm over the budget
     - 1.12
   * - loss_ohm over the plan's 10 ohm
     - 0.66

The figures come from the runs named in Comparisons with the signoff run and ``python3
measure/switch_loss.py build/compare/spec/xo_ac_shorted/ss_hot_vdd_3.0/run.log
build/signoff/xo_trim/spec/xo_trim/ss_hot/run.log``. The measured loss lies 12 % above the budget,
and below the plan's 10 ohm, because the switches are wider than the plan's for the plate dip. An
earlier run of the bench alone (commit 7ffbe74) gave 734.5 ohm shorted and 6.48 ohm of loss.

f_L with the crystal in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design bench benches/xo_fl.sp puts the crystal of spec.toml back between xi and xo of the
extracted core at code 15, Cs across the pins and the motional branch Rm, Lm and Cm in series, with
Lm = 1 / ((2 pi fs)^2 Cm). A 1 V AC source in the motional branch reads the loop impedance, the branch
in series with everything else that it sees. The AC run steps 1 ppm from 100 to 400 ppm above fs and
prints ``fl_ppm``, the frequency at which the loop reactance crosses zero, and ``loop_ohm``, the loop's
resistance there.

measure/fl_check.py compares it with f_L by eq. 3 fed with the probed load. The load that the motional
branch sees is Cs in parallel with the Zx of xo_ac at code 15, and the script takes its capacitance
from the imaginary part of that parallel impedance. The check fails when the two differ by more than
1 ppm either way, and when a log, the code or a figure is missing or a line cannot be read.
tests/test_fl_check.py runs the check on xo_ac of the signoff run and xo_fl at ss_hot and 3.0 V, and
holds the cases of the limit, of a doubled pull, of a swapped sense and of logs at two supplies.

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot, 3.0 V, code 15
     - Value
     - At tt, 3.3 V
   * - load across the motional branch, Cs in parallel with Zx
     - 10.665 pF
     - 9.401 pF
   * - f_L - fs by eq. 3 with that load
     - 234.376 ppm
     - 265.899 ppm
   * - f_L - fs where the loop reactance crosses zero
     - 234.375 ppm
     - 265.625 ppm
   * - difference
     - +0.001 ppm
     - +0.274 ppm
   * - loop resistance at the crossing
     - -335.9 ohm
     - -454.8 ohm
   * - f_L - fs by eq. 3 with Cs and the probe's C_L added, not in parallel
     - 218.7 ppm
     - 237.5 ppm
   * - f_L - fs of xo_trim, from the passive loads
     - 208.3 ppm
     - 223.1 ppm

The figures at ss_hot come from the runs named in Comparisons with the signoff run and ``python3
measure/fl_check.py build/signoff/xo_trim build/compare``. Those at tt come from the earlier
comparison, which simulated xo_ac again (``signoff sim signoff/xo_trim.toml xo_ac xo_fl --corner tt
--samples 0 --at vdd=3.3`` at commit 7ffbe74). At ss_hot the loop resistance, Rm less 385.9 ohm, agrees
with the -Re{Zx} with Cs of Eq. 10 against the probe.

The small-signal frequency lies 26.0 ppm above the f_L of xo_trim at ss_hot, and 42.5 ppm at tt.
xo_trim reads C1, C2 and the
cross capacitance from the imaginary parts of the admittance matrix, where the amplifier's
transconductance does not enter, so its f_L is that of the passive load. With the amplifier running at
its bias, -Re{Zx} is comparable to the reactance of the load, and Cs in parallel with Zx has less
capacitance than Cs plus C_L. The plain sum gives 218.7 ppm, 15.7 ppm from the crossing, and the
check fails on it, as a test shows. At steady amplitude the amplifier's large-signal transconductance
falls until the loop just sustains the oscillation, to about one over the margin of its small-signal
value (a tenth at tt, code 15). The running frequency was therefore expected to lie between the two
figures and near the passive one. xo_drive measured it at steady amplitude and found it below the
passive one, since the swing adds capacitance: the running f_L lies 19 to 23 ppm below the passive one
at code 0 and 5 to 16 ppm below it at code 15 (the document Start-up growth and crystal drive). trim_range and
trim_monotonic are taken from the passive f_L of each code, and trim_range_running from the running
one.
