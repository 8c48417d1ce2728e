Amplifier xo_amp
================

xo_amp is the gain stage of the Pierce core. It is a complementary current-reuse inverter. MN1 and MP1
carry one current, which the PMOS header MP2 sets by mirroring the current drawn from ``ibias``. The
header node ``hdr`` is decoupled to vss by the MOS capacitor CDEC, so the transconductances of MN1 and
MP1 add at 16 MHz. R_F, about 1 Mohm of rhigh, sets XI and XO to the same DC level.

Ports
-----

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
     - 1 runs the amplifier, 0 powers it down
   * - ibias
     - inout
     - mirror input; 10 uA drawn out of it sets 120 uA in the inverter
   * - xi, xo
     - inout
     - crystal pins, inverter input and output

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Function
   * - MN1
     - sg13_hv_nmos
     - 240 / 0.45
     - 24
     - inverter, source on vss
   * - MP1
     - sg13_hv_pmos
     - 20 / 0.4
     - 2
     - inverter, source on hdr, body on vdd
   * - MPR
     - sg13_hv_pmos
     - 10 / 2
     - 2
     - mirror input, diode-connected on ibias
   * - MP2
     - sg13_hv_pmos
     - 100 / 2
     - 20
     - header, 10 times MPR (12 before commit 7d4f23f)
   * - CDEC
     - sg13_hv_nmos
     - 7 x 120 / 10
     - 7 x 6
     - header decoupling, gate on hdr, 8,400 um^2
   * - R_F
     - rhigh
     - 17 bars of 0.5 / 18
     -
     - feedback resistor between xi and xo
   * - MPE
     - sg13_hv_pmos
     - 1 / 0.4
     - 2
     - pulls the mirror gate to vdd while en is low
   * - MPI, MNI
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 / 0.4, 1 / 0.45
     - 2, 2
     - inverter from en to enb
   * - MNX, MNO
     - sg13_hv_nmos
     - 1 / 0.45
     - 2
     - pull xi and xo to vss while en is low

Each device is drawn in a row cell named from its sizes, and the table names it after its instance in
xo_amp, so MN1 is the instance mn1 of hvnmos_w10000_l450_f24. MNX, MNO and MNI are three instances of
one row cell, as are MPE and MPI. The header is the mirror row hvpmos_w5000_l2000_mirror12, whose input
MI is MPR and whose output MO is MP2. It carries one shorted dummy finger of 5 / 2 um at each end. MPR
sits in the middle of the row with six pairs of MP2 fingers on each side.

Power-down
----------

While en is low, MPE holds the mirror gate at vdd, so MP2 and MPR are off, and MNX and MNO hold xi and
xo at vss. No path from vdd to vss remains. When en rises, enb falls, the pulls release and the header
turns on. XI then settles through R_F with a time constant near R_F times C1, about 17 us with 16 pF.

Sizing at the least margin
--------------------------

The amplifier is sized at ss_hot (3.0 V, 125 C, slow MOS, wcs capacitors) and code 15, where the plan's
margin budget is tightest. The notation follows the plan and the document Sizing: C1 and C2 are the
loads on XI and XO, C_L = C1 C2 / (C1 + C2) is the series load, and C0 is the capacitance across the
crystal. The figures of the crystal come from the sizing module, through ``achxo sizing --node-pf 2.1``,
which adds the wcs bank's 1.6 pF and 0.5 pF of wiring to each node. The amplifier's own capacitance
between XI and XO is left at zero there, since the probe below keeps it inside Zx.

.. list-table::
   :header-rows: 1

   * - Term
     - Value at ss_hot, code 15
   * - C1 = C2
     - 17.6 pF of bank and 0.5 pF of wiring, 18.1 pF
   * - C_L, C0
     - 9.05 pF, 3.0 pF
   * - Gm_crit, exact root of eq. 12
     - 0.294 mS
   * - R_EQ, eq. 25
     - 88.6 ohm
   * - 4 R_EQ, the margin row
     - 354.6 ohm
   * - bank switches, both nodes
     - 10 ohm, with the switches sized for the plate dip
   * - R_F
     - 2 ohm
   * - target for -Re{Zx}
     - 1.15 x (354.6 + 10 + 2) = 421.6 ohm
   * - omega^2 C1 C2 at f_L
     - (2 pi 16.0033 MHz)^2 x (18.1 pF)^2 = 3.31e-6 S/ohm
   * - Gm needed
     - 421.6 ohm x 3.31e-6 S/ohm = 1.40 mS

With the crystal removed, -Re{Zx} = Gm / (omega^2 C1 C2) for a bare transconductance, so the inverter
needs Gm = gm_n + gm_p of at least 1.40 mS at ss_hot. The same figure follows from the margin as
Gm / Gm_crit in the small-Gm approximation, 1.15 x 0.294 mS x (4 + 12 ohm / R_EQ) = 1.40 mS. The
amplifier was first sized against 41 ohm of switch loss, the budget before the bank switches were
widened for the plate dip, which asked for 1.51 mS. Mismatch is not in this budget yet. It comes
with the mismatch rows on xo_core.

The sizing below is that of the first build, whose header mirrored 12 times the 10 uA on ibias. The
header now mirrors 10 times, 100 uA, to hold the bank switches under 3.63 V at steady amplitude (the
document Start-up growth and crystal drive, section Design change), and the margins of the document
Oscillator core are those of the present header. With 12 times, the inverter carries 120 uA. MN1 is wide, so at
0.5 uA per um it runs between weak and moderate inversion, where gm/I is near its largest. The
subthreshold slope of the hv NMOS, 84 mV per decade in the SG13G2 Process Specification, section on
the hv NMOS, gives a slope factor n of 1.41. At 125 C, where kT/q is 34.3 mV, gm/I reaches
1 / (n kT/q) = 20.7 per volt in weak inversion. Moderate inversion takes about a quarter of that away,
so gm_n is about 15.5 per volt x 120 uA = 1.86 mS. MP1 is narrow and runs in strong inversion with an
overdrive near 0.45 V, so gm_p = 2 I / V_ov is about 0.53 mS. Gm is then about 2.39 mS, 8.1 times
Gm_crit, which gives -Re{Zx} of about 720 ohm, 1.71 times the target.

MP1 is kept narrow on purpose. The PMOS contribution reaches the output only in proportion
1 / (1 + (gm_p / (omega C_dec))^2), and a wider MP1 gains less than it loses to the finite decoupling.
The minimum lengths of MN1 and MP1 give the most gm for the current. The mirror uses 2 um gates for
matching and output resistance.

MP2 needs headroom at 3.0 V. XI sits near 0.64 V and MP1 needs about 1.4 V from source to gate,
which leaves about 1.0 V across MP2 at ss_hot. The design bench below prints that voltage. The
least is 0.85 V at ss_cold, where the supply current still stays within 0.3 % of its value at tt, so
MP2 stays in saturation.

Decoupling
----------

The plan asks for about 30 pF on hdr. The hv gate oxide is 7.5 nm thick (SG13G2 Process
Specification, thickness of gate oxide, HV-MOS), which gives 3.9 eps0 / t = 4.6 fF/um^2. Inversion
charge and poly depletion take about 5 % of that at a gate voltage near 2 V, so about 4.35 fF/um^2 is
left at tt and 4.15 fF/um^2 at ss. 30 pF at ss therefore needs about 7,200 um^2, more than the plan's
6,500 um^2, and CDEC is drawn with 8,400 um^2 to keep at least 90 % of gm_p at every corner.

The design bench measures the capacitance on hdr, 34.6 pF at tt, and the cost of the finite
decoupling as the loss of -Re{Zx} against a copy with 1 nF more on hdr. The loss is 0.9 % at tt and
0.8 % at ss_hot. MP1 gives about a fifth of Gm, so about 95 % of its contribution is kept. The
capacitance read at 16 MHz lies about 8 % below the 37.5 pF that an extraction without wire and well
resistance gives (the same bench at tt with ``parasitics = "c"`` on xo_amp), because part of the gate
charge of CDEC reaches vss through the resistance of the p-well to the tie bars.

Layout
------

The cell is 85 um wide and 239 um tall. From the bottom it holds CDEC in seven rows with substrate tie
bars between them, R_F in its own substrate ring, the NMOS devices in a substrate ring and the PMOS
devices in an n-well ring. Every device group lies under ThickGateOx but R_F. A channel of Metal4
trunks on the left carries each net, and each terminal reaches its trunk on a Metal3 stub. The pins
are labelled on the upper ends of the trunks. The document Primitives describes each primitive.

Results on the extracted cell
-----------------------------

``make probe`` runs the design bench benches/amp_probe.sp with ``signoff sim`` on the extracted
xo_amp. xo_amp is extracted with wire and well resistance (``parasitics = "rc"``). The bench puts 16 pF on XI and XO and draws 10 uA from ibias. It prints gm, -Re{Zx} at
16 MHz, C_L read from Im{Zx}, the supply current, the capacitance on hdr and -Re{Zx} with 1 nF more on
hdr, XI and the voltage across MP2. The table below comes from ``signoff sim signoff/xo_trim.toml
amp_probe --corner tt,ss_hot,ss_cold``.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd (uA)
     - gm (mS)
     - -Re{Zx} (ohm)
     - C_L (pF)
     - -Re{Zx}, 1 nF more on hdr (ohm)
     - hdr (pF)
     - XI (V)
     - MP2 vds (V)
   * - tt, 3.3 V, 27 C
     - 130.3
     - 2.889
     - 1045
     - 7.61
     - 1054
     - 34.6
     - 0.642
     - 1.245
   * - ss_hot, 3.0 V, 125 C
     - 130.1
     - 2.311
     - 838
     - 7.75
     - 844
     - 33.3
     - 0.639
     - 0.984
   * - ss_cold, 3.0 V, -40 C
     - 130.0
     - 3.289
     - 1189
     - 7.51
     - 1202
     - 33.6
     - 0.750
     - 0.854

At the budget's load, ``signoff sim signoff/xo_trim.toml amp_probe --corner ss_hot --at cload=18.1p``
gives -Re{Zx} = 658 ohm with C_L = 8.82 pF, 1.56 times the target of 421.6 ohm. With R_EQ = Rm (1 +
Cs / C_L)^2 = 89.8 ohm from that C_L, the bare amplifier has a margin of 7.3 before the bank losses.

The measured gm at ss_hot, 2.31 mS, lies 3 % below the hand estimate of 2.39 mS. At tt the measured
-Re{Zx} of 1045 ohm lies 6 % below gm / (omega^2 C1 C2) = 1117 ohm, because the amplifier's own
capacitance between XI and XO and on each node is not in that formula. The same command with
``parasitics = "c"`` on xo_amp, an extraction without resistance, gives gm = 2.975 mS and -Re{Zx} =
1076 ohm at tt, so the wiring and the vias cost about 3 % of both. These rows are not locked,
because the locked rows are measured on xo_core.
