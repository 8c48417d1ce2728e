Sizing
======

The sizing module turns the crystal of spec.toml and the load on each node into the transconductance
that the amplifier must reach. It follows "The Crystal-Clear Truth About Critical Transconductance"
and gives the loaded frequency f_L (eq. 3), the two roots Gm_crit and Gm_max of eq. 12, Gm_crit in
the small-Gm form of eqs. 18 and 27, the optimum Gm_opt and the equivalent resistance R_EQ (eq. 25).
``achxo sizing`` prints them for the first and last code of the bank.

Notation
--------

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
   * - C1, C2
     - capacitance from XI and from XO to vss, bank and wiring
   * - C_L
     - the series load C1 C2 / (C1 + C2)
   * - C0
     - Cs of the crystal plus the amplifier's own capacitance between XI and XO
   * - Rm, Cm, Cs, fs
     - the crystal's motional resistance and capacitance, shunt capacitance and series resonance
   * - omega
     - 2 pi f_L, at which every figure is taken

The article writes C_L in two senses. In eq. 3 it is each of the two load capacitors, so its C_L/2 is
the series load. From eq. 7 on it is the series load, each physical capacitor being 2 C_L, and its C_S
is the whole capacitance across the crystal. The module therefore reads eq. 3 as f_L = fs sqrt(1 + Cm
/ (C0 + C_L)) and puts C0 in place of C_S in eqs. 10 to 27. Taking the bank capacitance of one node as
the article's C_L in eqs. 7 to 27 would make Gm_crit up to four times too large.

Eq. 18 writes fs and eq. 27 writes f. The module takes both at f_L, the frequency at which the probe
benches read Zx, so that the exact and the approximate Gm_crit differ only by the approximation. At
these loads fs and f_L differ by 200 to 360 ppm, which moves Gm_crit by twice as much.

Equations
---------

Eq. 12 is a quadratic in Gm whose roots bound the range in which the oscillator can start. Gm_max is
taken from eq. 14 directly. Gm_crit is taken as the product of the roots, 16 (C_L + C_L^2 / C0)^2
omega^2, over Gm_max, because the difference in eq. 14 cancels about three of the sixteen digits at
these loads. A discriminant (eq. 13) below zero means that no Gm sustains oscillation, and the module
returns an error that says so and gives the discriminant, Rm, C_L and C0. A zero, negative or non-finite
input is refused with its name.

The optimum follows from setting the derivative of eq. 10 with respect to Gm to zero:

   Gm_opt = 4 omega C_L (1 + C_L / C0)

It equals sqrt(Gm_crit Gm_max), since the product of the roots of eq. 12 is Gm_opt squared. The
printed eq. 16 squares the bracket, which overstates Gm_opt by (1 + C_L / C0), a factor of 2.3 to 3.7
here. Eq. 17 likewise lacks the square on its bracket, which eq. 18 restores.

R_EQ is eq. 25 with C0 as the shunt, Rm (1 + C0 / C_L)^2. With this R_EQ, eq. 26 gives exactly the
small-Gm Gm_crit, so the margin of the locked row, -Re{Zx} / R_EQ, is Gm / Gm_crit in that
approximation. The row itself reads C_L from the probe, which keeps the amplifier's own capacitance
inside Zx, and so uses the crystal's Cs alone.

The rule of thumb Gm_crit = 1 / Rm (eq. 6) gives 20 mS for this crystal, about a hundred times too
much, and it falls as Rm rises while the true Gm_crit rises. A unit test of the module steps Rm from
25 to 100 ohm and shows both trends.

Results
-------

The table comes from ``achxo sizing`` with the committed spec.toml and no added capacitance, so C0 is
Cs alone.

.. list-table::
   :header-rows: 1

   * - Code
     - C1 = C2 (pF)
     - C_L (pF)
     - C0 (pF)
     - Gm_crit (mS)
     - eq. 18 (mS)
     - Gm_max (mS)
     - Gm_opt (mS)
     - R_EQ (ohm)
     - f_L - fs (ppm)
   * - 0
     - 8.0
     - 4.0
     - 3.0
     - 0.09918
     - 0.09911
     - 142.12
     - 3.7545
     - 153.12
     - 357.1
   * - 15
     - 16.0
     - 8.0
     - 3.0
     - 0.24479
     - 0.24469
     - 568.64
     - 11.7983
     - 94.53
     - 227.2

Code 15 needs the most Gm, and the table's last line names it. ``--node-pf`` adds capacitance to each
node and ``--cross-pf`` between XI and XO, and ``--json`` prints the same figures in SI units for
scripts. The document Amplifier takes its figures at ss_hot from ``achxo sizing --node-pf 2.1``.

Independent check
-----------------

``make check-sizing`` runs checks/sizing.py, which solves eq. 11 with scipy and shares no code with the
module. It computes f_L from eq. 3 itself, finds Gm_opt by a bounded maximisation of -Re{Zx} from
eq. 10 over the logarithm of Gm, and finds one root of eq. 11 on each side of it by bracketing. It
compares f_L, Gm_crit, Gm_max and Gm_opt with ``achxo sizing --json`` at codes 0 and 15 within 1e-6,
relative, and checks that both name the same code as needing the most Gm. The roots agree to about
2e-16 and Gm_opt to about 2e-8, the flatness of the peak limiting the latter. A factor of two, a pair
of swapped roots, the printed eq. 16 or figures taken at fs all fail it, as its tests show. The planted
fault sizing_one_over_rm returns 1/Rm as Gm_crit, and this check catches it.
