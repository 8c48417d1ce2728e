Primitives
==========

Every primitive is a cell of the one description in src/cell.rs. It lists its ports, the kit devices
with their sizes and nets, its shapes and the terminals where a parent may connect. The GDS, the
SPICE subcircuit and the pin list are all written from that description. Geometry is held in
integer nanometres on the 5 nm grid, and the rule values come from the SG13G2 Layout Rules, Rev. 0.4,
into src/tech.rs.

MOS row
-------

A row is one strip of Activ with vertical gate fingers of sg13_hv_nmos or sg13_hv_pmos. Each gate is a
finger of a named device or a dummy. Each diffusion column between gates carries a net. Fingers of one
name form one device of the summed width, so the SPICE line gives the total W, the gate length and the
finger count ng, as the kit's models expect.

.. list-table::
   :header-rows: 1

   * - Net
     - Where it is strapped
   * - the row's strapped net (a source or a supply)
     - Metal1 below the strip
   * - the gate net
     - Metal1 above the strip, over one or more contacts on each gate head
   * - every other diffusion net
     - its own Metal2 strap across the strip, with a Via1 on each of its columns
   * - a dummy gate
     - contacted below the strip onto the strapped net

The row draws ThickGateOx over its Activ and gates and, for PMOS, pSD, each with the hv enclosures
of gate and Activ. It
draws no well. The guard ring around the row's group draws the n-well and ties it. Fingers must be at
least 0.5 um wide and gates at least the hv minimum, 0.45 um for NMOS and 0.40 um for PMOS.

A single device is a row whose columns alternate between its source and its drain. A mirror is a row
of finger pairs that share a drain between them, with the input pair in the middle, the output pairs
split on both sides and one shorted dummy at each end.

Resistor serpentine
-------------------

A serpentine is a set of straight poly bars side by side at a pitch of 1 um, joined end to end on
Metal1, so no body is bent. The type is rhigh or rppd. Each bar is a device of the drawn width and of
the body length between its salicide blocks. SalBlock, the implants and EXTBlock are drawn once over all
bars, and PolyRes marks each body. The typical resistance of a bar is the sheet resistance times the
length over the electrical width, plus a contact head of Rc / W at each end. The electrical width is
the drawn width less 80 nm for rhigh and plus 12 nm for rppd, as in the kit's models.

Guard rings
-----------

A substrate ring is a closed band of p+ Activ with contacts and Metal1 all round. An n-well ring is the
same band in n+ Activ, inside an n-well that covers the ring and all that it encloses, 0.62 um beyond
the band. A ring may carry tie bars across its inside, so that wide rows stay within 20 um of a tie.
The rings of hv groups lie under ThickGateOx with everything inside them. The ring of a poly resistor
does not.

Routing channel
---------------

Blocks join their rows and rings through a channel on the left. Each net has a vertical trunk on
Metal4. Each terminal is lifted by a via stack at its left end to a Metal3 stub, which runs left to the
trunk. The channel refuses two stubs of different nets that come closer than the wide Metal3 space.

MIM capacitor array
-------------------

The array is a grid of square cap_cmim units at one pitch. Each unit is a square of MIM on its own
Metal5 bottom plate, and its top plate is reached through an array of Vmim on TopMetal1. The SPICE line
of a unit gives the side of its MIM as w and l, with the top plate first
(``XC0 top b0 cap_cmim w=18.805u l=18.805u``). Magic extracts the same device from MIM over Metal5.

The bank unit is 18.805 um square. The kit's cmim_core card gives an area capacitance of 1.5 fF/um²
at cap_typ and a perimeter capacitance of 0.04 fF/um, so a square of side a (in um) holds
1.5·a² + 0.16·a fF. The side for 8/15 pF is 18.803 um, and 18.805 um is the nearest grid point. An
ngspice run on the kit's model at cap_typ gives 533.45 fF, against 533.33 fF for 8/15 pF.

The live units are placed in common-centroid order. Positions are ranked by their distance from the
centre of the array, and each group takes positions in pairs that are point-symmetric about the
centre, and the centroid of an even group lies exactly on the centre. Groups take their pairs in
order of size, smallest first, with ties broken by name. The order in which they are given therefore
changes nothing. An odd group ends on the nearest position whose partner is already taken, or on the centre of
an odd grid. If there is none, it breaks the nearest free pair, and the next odd group takes the other
half. In a bank the 1-unit group b0 and the fixed group share the innermost pair. The centroid of b0
then lies half a pitch from the centre, and that of the fixed group 1/30 of a pitch from it.

The grid of tc_cap_bank, top row first, with D for a dummy and the net of each live unit's bottom
plate:

.. code-block:: text

   D  D    D    D    D    D    D    D
   D  vss  vss  b3   b3   vss  vss  D
   D  vss  b3   b2   b1   b3   vss  D
   D  vss  b2   b0   vss  b2   vss  D
   D  vss  b3   b1   b2   b3   vss  D
   D  vss  vss  b3   b3   vss  vss  D
   D  D    D    D    D    D    D    D

A ring of dummy units one unit wide surrounds the live units at the same pitch, and both plates of
every dummy are tied to vss. The dummies share one Metal5 ring and one TopMetal1 ring, which reach
3 um beyond the outer MIM edges. TopVia1 in that outer frame joins the two rings. The cell records the
live grid, its pitch and its unit as a guarded group, which the layout check reads to find the ring.

All live top plates lie under one TopMetal1 sheet, which carries the net top and nothing else. The
sheet keeps TM1.b to the dummies' ring. Each live bottom plate reaches 1.05 um below its MIM, where a
row of Via4 drops to a Metal4 bar. Via4 is kept 0.81 um from any MIM, as Magic's rule deck still asks.
A Metal4 finger runs from the bar up under the unit to the Metal3 track of its group's net. Each live
row holds a track for every net used in it, at a height fixed for each net, and the tracks run left to
a Metal4 spine for each net. The vss spine lies under the left side of the frame and is tied to the
dummies' Metal5 ring by Via4 along its length.

The pitch is the side of the unit plus 1.8 um across (MIM.c on both plates and Mn.f between them)
and plus 2.25 um upwards, because of the deeper lower margin. The origin lies at the lower left corner
of the MIM of the lower left dummy. The spines lie left of the frame and end 2 um above it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where it is reached
   * - top
     - TopMetal1
     - the sheet over the live units
   * - each group's net
     - Metal4
     - its spine, left of the frame
   * - vss
     - Metal4
     - its spine, under the left side of the frame (the dummies' Metal5 ring is vss too)

The array draws no well, implant or substrate tie. The latch-up rules concern diffusion, and no MIM
rule asks for a tie under the capacitor. No slit is needed, because no Metal5 or TopMetal1 outside the
MIM is wider than 30 um (Slt.c). The side must be on the grid, at least 1.52 um and at most 75 um. The
least side is set by TM1.a for the sheet over a single column, since MIM.a and MIM.f alone allow
1.145 um, and the most by MIM.g. The tracks of all nets must fit under one unit, each at least 0.5 um
wide.

The design bench benches/cap_bank.sp measures the capacitance from top to each bottom-plate net of
tc_cap_bank after extraction, with every other net grounded. At tt,
``signoff sim signoff/xo_trim.toml cap_bank --corner tt`` gives the figures below. The wiring is the
part that Magic extracts between top and the net. It is about 3.4 fF for each unit of a switched
group and 5.4 fF for each fixed unit, because the edge of the sheet faces the dummy ring, which is
vss.

.. list-table::
   :header-rows: 1

   * - Net
     - Units
     - Capacitance (fF)
     - Of which wiring (fF)
   * - b0
     - 1
     - 536.9
     - 3.4
   * - b1
     - 2
     - 1073.7
     - 6.8
   * - b2
     - 4
     - 2147.5
     - 13.7
   * - b3
     - 8
     - 4293.4
     - 25.8
   * - vss
     - 15
     - 8082.9
     - 81.1

Test cells
----------

Each primitive has a test cell in the sign-off configuration, so that DRC, LVS and extraction judge it
alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - tc_hvnmos
     - sg13_hv_nmos, 2 fingers of 2 um by 0.45 um, in a substrate ring
     - d, g, s, vss
   * - tc_hvpmos
     - sg13_hv_pmos, 2 fingers of 2 um by 0.40 um, in an n-well ring
     - d, g, s, vdd
   * - tc_mirror
     - PMOS mirror of 1 to 4, fingers of 1 um by 1 um, dummies at both ends, in an n-well ring
     - in, out, vdd
   * - tc_serp_rhigh
     - rhigh serpentine of 5 bars of 0.5 um by 5 um, in a substrate ring
     - a, b, vss
   * - tc_serp_rppd
     - rppd serpentine of 5 bars of 0.5 um by 5 um, in a substrate ring
     - a, b, vss
   * - tc_cap_bank
     - one load bank from spec.toml's [bank], 6 by 5 live cap_cmim units of 18.805 um (15 on vss and
       groups of 1, 2, 4 and 8) in a ring of 26 dummies, 179.3 um by 153.1 um with its spines
     - top, b0, b1, b2, b3, vss

The design bench benches/serp_ohms.sp measures the two serpentines after extraction, and a pytest
compares them with a hand calculation from the process specification within 2 %. At tt,
``signoff sim signoff/xo_trim.toml serp_ohms --corner tt`` gives 82.55 kohm for rhigh and 13.40 kohm
for rppd, against 82.55 kohm and 13.40 kohm by hand.
