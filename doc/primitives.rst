Primitives
==========

Every primitive is a cell of the one description in src/cell.rs. It lists its ports, the kit devices
with their sizes and nets, its shapes, the terminals where a parent may connect, and the groups that
the layout check holds to their rings. The GDS, the SPICE subcircuit, the pin list and the group list
are all written from that description. Geometry is held in integer nanometres on the 5 nm grid, and
every rounding to the grid goes through one set of helpers in src/geometry.rs, which divide the
Euclidean way so that a coordinate left of or below the origin rounds like one to the right or above.
The rule values come from the SG13G2 Layout Rules, Rev. 0.4, into src/tech.rs.

A generated cell is named from its parameters, so two cells share a name only if they are drawn alike.
A clash of names between two different cells stops the build with an error that names the cell.

MOS row
-------

A row is a strip of Activ with vertical gate fingers of sg13_hv_nmos or sg13_hv_pmos. Each slot of the
row holds a finger of a named device, a shorted dummy or a break in the Activ. Each diffusion column
between slots carries a net. Fingers of one name form one device of the summed width, so the SPICE
line gives the total W, the gate length and the finger count ng, as the kit's models expect. A break
parts the strip into two islands 0.21 um apart (Act.b), so that two columns of different nets can
stand side by side.

The row draws ThickGateOx over its Activ and gates and, for PMOS, pSD, each with the hv enclosures of
gate and Activ. It draws no well. The guard ring around the row's group draws the n-well and ties it.
Fingers must be at least 0.5 um wide and gates at least the hv minimum, 0.45 um for NMOS and 0.40 um
for PMOS.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Devices
     - Ports
     - Cell name, for example
   * - single
     - M, its columns alternating between source and drain, so an odd row ends on its drain
     - d, g, s, b
     - hvnmos_w10000_l450_f24
   * - capacitor
     - M, every column on its source
     - s, g, b
     - hvnmos_w20000_l10000_cap6
   * - mirror
     - MI, one pair of fingers sharing a drain in the middle, and MO, the ratio's pairs split on both
       sides, with a shorted dummy at each end
     - d1 (MI's drain), d2 (MO's drain), g, s, b
     - hvpmos_w5000_l2000_mirror12
   * - common-centroid pair
     - MA, one pair of fingers, and MB, K pairs split evenly on both sides of MA, with a break on each
       side of MA and a shorted dummy at each end
     - da, db, g, sa, sb, b
     - hvnmos_w2000_l1000_cc1to4

In the common-centroid pair the centroids of MA and MB coincide, which a unit test checks on the
drawn finger positions. K must be even for that. MB's source is the strapped net, and MA's source runs
on a Metal2 strap, so the pair serves the constant-gm bias, where only MB has a source resistor.

The origin of a row is the lower left corner of its first Activ island. The gates run upwards from
0.18 um below the strip.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Layer and place
   * - the strapped net (s, or sb in the pair)
     - Metal1 below the strip, from y = -0.52 um to -0.22 um, over the whole row
   * - the gate net g
     - Metal1 above the strip, over one or more contacts on each finger's gate head, from the first
       finger to the last
   * - every other diffusion net
     - its own Metal2 strap, 0.3 um wide, across the strip, with a Via1 on each of its columns
   * - the body b
     - no shape, since the guard ring of the row's group ties it
   * - a dummy gate
     - contacted below the strip onto the strapped net

Resistor serpentine
-------------------

A serpentine is a set of straight poly bars side by side at a pitch of 1 um, joined end to end on
Metal1, so no body is bent. The type is rhigh or rppd. Each bar is a device of the drawn width and of
the body length between its salicide blocks. SalBlock, the implants and EXTBlock are drawn once over
all bars, and PolyRes marks each body. The typical resistance of a bar is the sheet resistance times
the length over the electrical width, plus a contact head of Rc / W at each end. The electrical width
is the drawn width less 80 nm for rhigh and plus 12 nm for rppd, as in the kit's models. The cell is
named from its type and sizes, as serp_rhigh_w500_l18000_n17.

The origin is the lower left corner of the first bar's body, at the lower edge of the salicide block.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Layer and place
   * - a
     - Metal1 pad over the lower contact head of the first bar
   * - b
     - Metal1 pad over the far contact head of the last bar, at the upper end for an odd number of bars
       and at the lower end for an even number
   * - bn
     - no shape, since the substrate under the bars is tied by the ring around the serpentine

Guard rings
-----------

A substrate ring is a closed band of p+ Activ with contacts and Metal1 all round. An n-well ring is the
same band in n+ Activ, inside an n-well that covers the ring and all that it encloses, 0.62 um beyond
the band. A ring may carry tie bars across its inside, so that wide rows stay within 20 um of a tie.
The rings of hv groups lie under ThickGateOx with everything inside them. The ring of a poly resistor
does not.

A ring is drawn around a clear rectangle given in its parent's coordinates and is placed at the
parent's origin, so its origin is the parent's. Its one terminal, tie, is the Metal1 of every band and
bar.

Blocks stack rows inside a ring with ``stack``, which left-aligns them at x = 0 from a given height
upwards and records the rows that hold MOS devices as a group of one model. The group list of a cell
gives each such group with the bounding box of every row, in the top cell's coordinates.

Routing channel
---------------

Blocks join their rows and rings through a channel on the left. Each net has a vertical trunk on
Metal4. Each terminal is lifted by a via stack at its left end to a Metal3 stub, which runs left to the
trunk. The channel refuses two stubs of different nets that come closer than the wide Metal3 space.
The trunks lie left of a given x, and each port's pin is the upper 1 um of its trunk, labelled on
Metal4.

Test cells
----------

Each primitive has test cells in the sign-off configuration, so that DRC, LVS and extraction judge it
alone. The sizes include the generators' edges, an odd finger count, an odd mirror ratio and a
serpentine of one bar. In every test cell the lower edge of the ring's Activ lies at y = 0 and the rows
start at x = 0, the channel lies left of the ring, and every port is a pin on Metal4 at the upper end of
its trunk.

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
   * - tc_hvnmos_f3
     - sg13_hv_nmos, 3 fingers of 2 um by 0.45 um, in a substrate ring
     - d, g, s, vss
   * - tc_mirror
     - PMOS mirror of 1 to 4, fingers of 1 um by 1 um, dummies at both ends, in an n-well ring
     - in, out, vdd
   * - tc_mirror3
     - PMOS mirror of 1 to 3, fingers of 1 um by 1 um, so one more output pair on the right than on the
       left, in an n-well ring
     - in, out, vdd
   * - tc_ccpair
     - NMOS common-centroid pair of 1 to 4, fingers of 2 um by 1 um, in a substrate ring
     - da, db, g, sa, sb, vss
   * - tc_serp_rhigh
     - rhigh serpentine of 5 bars of 0.5 um by 5 um, in a substrate ring
     - a, b, vss
   * - tc_serp_rppd
     - rppd serpentine of 5 bars of 0.5 um by 5 um, in a substrate ring
     - a, b, vss
   * - tc_serp_rppd_n1
     - rppd serpentine of one bar of 0.5 um by 5 um, in a substrate ring
     - a, b, vss

The design bench benches/serp_ohms.sp measures the two five-bar serpentines after extraction, and a
pytest compares them with a hand calculation from the process specification within 2 %. At tt,
``signoff sim signoff/xo_trim.toml serp_ohms --corner tt`` gives 82.55 kohm for rhigh and 13.40 kohm
for rppd, against 82.55 kohm and 13.40 kohm by hand.
