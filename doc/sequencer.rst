Amplifier-current detector
--------------------------

The cell ``amp_detect`` tells the sequencer when xo_amp's inverter carries its operating current. It
senses the inverter itself. MR, one finger of MN1 (10 / 0.45 um), has its gate on xi and its source on
vss, so its current follows MN1's current for each XI. MREF mirrors a quarter of the current of xo_amp's
mirror input MPR from the net ibias. The header carries 12 times MPR's current and MN1's 24 fingers
share it, so each finger carries half of MPR's current at the operating point, and MREF carries half
of that. MR and MREF meet on the net ``compare``, which falls once MR carries more than MREF.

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
