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
bar. A ring around a single part, such as the ROM array, the precharge row or a serpentine, takes the
part's bounding box grown by the ring clearance of 1 um and widened outwards to the grid.

An n-well moat is a frame of n-well, 1.6 um wide, with a band of n+ Activ ties along its middle. It
leaves its inside on the substrate, so it can enclose a substrate ring and the NMOS and PMOS groups
within it. Its tie Activ keeps a given space, at least 1.62 um, from what it encloses. xo_top puts one
around the substrate ring of its logic, tied to vdd (document xo_top).

Blocks stack rows inside a ring with ``stack``, which left-aligns them at x = 0 from a given height
upwards and records the rows that hold MOS devices as a group of one model. The group list of a cell
gives each such group with the bounding box of every row, in the top cell's coordinates.

ROM bit tile
------------

The bit tile of the trim ROM is one sg13_hv_nmos of a single finger. Its gate is the word line, its
source is on vss and its body is the substrate. A Via1 from the drain pad to the bit line stores a 1,
which pulls the bit line down when the word line rises. A tile that stores a 0 has no via. Its
transistor is still drawn, and its drain stays on a net of its own, so the two tiles differ in the
via alone, as in a via-programmed NOR ROM. The width is a parameter, a multiple of 10 nm from 0.5 um,
and the test cell uses 1 um at the hv minimum length of 0.45 um.

The drawing below shows the tile of 1 um by 0.45 um. Its origin lies at the left end of the source
line, and its outline runs from there to the pitch in x and y.

::

   y (um)
   1.085 +------------------------------+  outline, 1.25 um x 1.085 um
         |             | bl |           |  bit line, Metal2, x = 0.475 to 0.775 um
   0.98  |   +---------|----|---------+ |  drain Activ ends
         |   |  [c]  ##|[v] |##  [c]  | |  drain contacts, Metal1 pad, Via1 for a 1
   0.64  |===|=========|====|=========|=|  word line, GatPoly
   0.19  |===|=========|====|=========|=|
         |   |  [c]    |    |    [c]  | |  source contacts
   0     o---|---------|----|---------|-+  source line, vss strap on Metal1 from -0.19 to 0.19 um
             x = 0.125                x = 1.125 (Activ)

.. list-table::
   :header-rows: 1

   * - Terminal
     - Layer
     - Where it is reached
   * - word line (wl)
     - GatPoly
     - y = 0.19 um to 0.19 um + L, from edge to edge of the tile
   * - bit line (bl)
     - Metal2
     - 0.3 um wide in the middle of the tile, from its lower to its upper edge
   * - vss
     - Metal1
     - a strap 0.38 um wide centred on the source line, from edge to edge of the tile

The pitch is W + 0.25 um in x and L + 0.635 um in y. In x, Gat.b1 asks for 0.25 um between the gates
of two columns even though they lie on one poly line, which is more than Act.b. In y the tile holds
half a source contact, the gate with its contact spaces, a drain contact with its Activ enclosure and
half of Act.b. Rows are placed in pairs about a shared source line, the lower row mirrored, so the
two rows share the source diffusion, the source contacts and the vss strap. Drains are never shared,
because each drain carries the via that programs its own bit. Columns share nothing but the word
line, since neighbouring columns drive different bit lines. ThickGateOx covers the Activ and the
ends of the gate. The tile draws no substrate tie, so an array must lie in a substrate ring or
beside tie rows (LU.b).

Tiler
-----

The tiler builds a ROM array from a pattern of bits. Row r of the pattern is read by word line wlr,
and column c drives bit line blc. A pattern is written as one row a line of the characters 0 and 1,
column 0 first. An empty pattern, a row of another length than the first, a character other than 0
or 1 and a pattern wider than its straps allow are refused with a message that names the cell and
the value. Each tile is placed by its outline. Column c lies at x = c times the x pitch, and the
rows pair about source lines at odd multiples of the y pitch, the even row mirrored below its line
and the odd row above it. The array's outline runs from the origin to the pitch times the columns
and the rows. The array is named from its size, the tile and the pattern in hexadecimal, one row
after another with column 0 as the most significant bit (rom4x4_w1000_l450_a695), so two patterns
never share a name. The SPICE and the GDS follow the same pattern, because both are written from
the instances that the tiler places.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where it is reached
   * - wl0 and up
     - Metal1
     - a pad at the left end of each word line, from x = -0.80 um to -0.22 um, over one poly contact
   * - bl0 and up
     - Metal2
     - the bit line, along the whole height of the array
   * - vss
     - Metal1
     - the end of each vss strap, 0.5 um beyond the right edge, where the parent must feed it

The word lines end in a poly end cap at the right. The vss strap of a row is fed at its right end
only. With every cell of the row conducting the kit's greatest saturation current (IDSNHV045,
640 uA/um) and the greatest Metal1 sheet resistance (RSMET1, 135 mohm/sq), the drop to the far cell
is I r n (n + 1) / 2 for n columns, where I is the current of one cell and r the strap's resistance
over one pitch. The tiler refuses an array whose drop exceeds 0.1 V. With 1 um cells this allows
26 columns (99.8 mV) and refuses 27 (107 mV). Only one word line is raised at a time, so the
straps do not limit the number of rows.

LVS sees the drain of a stored 0 as a net with a single device terminal, in the layout and in the
schematic alike. netgen matches these nets and reports them as symmetries, since the zeros of one
word line are interchangeable when nothing else touches their drains. A via that the drawing code
adds to a 0 or leaves off a 1 changes the bit line's devices and fails LVS. A wrong bit in the
description reaches both views and is found only by the read bench.

The trim ROM's pattern is written from the codes of spec.toml, so no word is typed by hand. Row w holds
word w, with the code in bits 3 to 0 and its complement in bits 7 to 4, and column b holds bit b. A
ninth column of ones is the replica. The committed codes give the words 0x78, 0xF0, 0xC3, 0xA5, 0x87,
0x5A, 0x3C and 0x0F. A code over 15, or a list of other than eight codes, is refused with a message that
names the value.

ROM precharge row
-----------------

The precharge row holds one sg13_hv_pmos for each bit line of an array, with its drain on the bit
line, its gate on pre and its source and body on vdd. It is drawn for a given bit tile at the tile's
column pitch, so the bit lines of the array run straight into it. Each finger of a device is a row of
the same build as a row of bit cells, its gate running horizontally across all columns like a word
line and its Activ centred in its column. Rows are placed like the tiler's, in pairs mirrored about a
shared source line, which carries the vdd line. An odd finger count leaves the last row on a vdd line
of its own. The drain of every finger reaches the bit line through a Via1, because every device
precharges its line. The row draws pSD and ThickGateOx over its devices but no well, since the
n-well ring around it draws and ties the well.

A finger must lie between 0.5 um and the width of the bit cell in steps of 10 nm, and the total width
must be a whole number of fingers. The gate must be at least the hv PMOS minimum of 0.40 um. The row
pitch is L + 0.635 um, the bit tile's formula with the PMOS gate length, and the outline spans the
columns at the tile's pitch in x and the finger rows, rounded up to whole pairs, in y. The cell is
named from its columns, pitch and device, as precharge9_pitch1250_w2000_l450_f2 for the row of
trim_rom. Its origin is the lower left corner of its outline, so the vdd line of the first pair lies at
y = L + 0.635 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where it is reached
   * - bl0 and up
     - Metal2
     - the bit line, 0.3 um wide in the middle of its column, over the whole height of the outline
   * - pre
     - Metal1
     - a pad at the left end of each finger's gate, from x = -0.80 um to -0.22 um, over one poly
       contact, as at the tiler's word lines
   * - vdd
     - Metal1
     - the end of each vdd line, 0.5 um beyond the right edge, where the parent must feed it

Routing channel
---------------

Blocks join their rows and rings through a channel on the left. Each net has a vertical trunk on
Metal4. Each terminal is lifted by a via stack at its left end to a Metal3 stub, which runs left to the
trunk. The channel refuses two stubs of different nets that come closer than the wide Metal3 space.
Where a few ohms matter, a block may instead give a wide Metal3 bar of its own, which the channel runs
left to the trunk and joins to it with a full array of Via3. The trunks lie left of a given x, and each port's pin is the upper 1 um of its trunk, labelled on
Metal4.

MIM capacitor array
-------------------

The array is a grid of square cap_cmim units at one pitch. Each unit is a square of MIM on its own
Metal5 bottom plate, and its top plate is reached through an array of Vmim on TopMetal1. The SPICE line
of a unit gives the side of its MIM as w and l, with the top plate first
(``XC0 top b0 cap_cmim w=18.805u l=18.805u``). Magic extracts the same device from MIM over Metal5.

The bank unit is 18.805 um square. The kit's cmim_core card gives an area capacitance of 1.5 fF/um²
at cap_typ and a perimeter capacitance of 0.04 fF/um, so a square of side a (in um) holds
1.5·a² + 0.16·a fF. The side for 8/15 pF is 18.803 um, and 18.805 um is the nearest grid point. By the
same formula it holds 533.45 fF, against 533.33 fF for 8/15 pF. The cap_bank bench below reads each
group of the extracted bank within 1.1 % of that, the rest being wiring.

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
     - Metal4, and Metal3
     - its spine, left of the frame, and the left end of each of its tracks, over the spine, from where
       a parent may run Metal3 further left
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

Logic gates
-----------

The logic gates are static CMOS gates of sg13_hv_nmos and sg13_hv_pmos for the sense stage of the trim
ROM. Each gate has a vss rail along its lower edge and a vdd rail along its upper edge, both on Metal1
and 0.48 um wide. A substrate tie runs under the vss rail and an n-well tie under the vdd rail, each
0.36 um of Activ with contacts along its length, so every gate ties its own substrate and well (LU.a,
LU.b) and needs no guard ring. The NMOS lies above the vss rail and the PMOS below the vdd rail, the
PMOS inside an n-well that also holds the vdd tie. Every input is one vertical poly line across both
devices, contacted between them. The whole gate lies under ThickGateOx.

The outline runs from the lower edge of the vss rail to the upper edge of the vdd rail and across the
full length of both rails, and the origin is its lower left corner. The device Activ stays 0.105 um
inside the outline on both sides. Gates of one size share a height, so they abut side by side in a
row, where their rails and ties merge into one. The NWell, pSD and ThickGateOx reach past the outline
and merge with those of the neighbours. A size gives the finger width of the NMOS (wn) and of the PMOS
(wp) and the gate length (l) of both. Finger widths must lie between 0.5 um and 10 um and the length
between 0.45 um and 2 um, all on the grid. A gate is named from its kind and size, as
nand2_wn1000_wp2000_l450.

The table gives every gate at the default size of wn = 1 um, wp = 2 um and l = 0.45 um. The height is
then 5.94 um, and each further poly line adds 0.83 um to the width.

.. list-table::
   :header-rows: 1

   * - Gate
     - Ports
     - NMOS (W / L, fingers)
     - PMOS (W / L, fingers)
     - Width (um)
   * - inv_x1
     - a, y, vdd, vss
     - MNA 1 / 0.45, 1
     - MPA 2 / 0.45, 1
     - 1.34
   * - inv_x2
     - a, y, vdd, vss
     - MNA 2 / 0.45, 2
     - MPA 4 / 0.45, 2
     - 2.17
   * - inv_x4
     - a, y, vdd, vss
     - MNA 4 / 0.45, 4
     - MPA 8 / 0.45, 4
     - 3.83
   * - nand2
     - a, b, y, vdd, vss
     - MNA, MNB in series, each 1 / 0.45, 1
     - MPA, MPB in parallel, each 2 / 0.45, 1
     - 2.17
   * - nand3
     - a, b, c, y, vdd, vss
     - MNA, MNB, MNC in series, each 1 / 0.45, 1
     - MPA, MPB, MPC in parallel, each 2 / 0.45, 1
     - 3.00
   * - nor2
     - a, b, y, vdd, vss
     - MNA, MNB in parallel, each 1 / 0.45, 1
     - MPA, MPB in series, each 2 / 0.45, 1
     - 2.17
   * - latch_clr
     - d, en, clr, q, vdd, vss
     - the gates below
     - the gates below
     - 13.02

A device's A, B or C names the input on its gate. In a series stack the device on input a lies next to
the supply. The inner nodes of a stack (n1 and n2 in the NMOS, p1 in the PMOS) have no contacts. The
fingers of one inverter input are joined by a poly bar at their contacts.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Layer and place
   * - each input
     - Metal1 pad of 0.21 um by 0.46 um over the poly contact, between the NMOS and the PMOS
   * - y
     - Metal1 bar across the output columns, above the input pads, and the first NMOS output column
       below the bar, where a Via1 can land
   * - vdd, vss
     - the Metal1 rails over the full width

latch_clr is a transparent D latch with an active-high enable (en) and an active-high clear (clr). It
is six abutted gates in this order: an inverter (d to db), a NAND3 (d, en and clrn to sn), a NAND2 (db
and en to rn), a NAND2 (sn and qb to q), a NAND3 (rn, q and clrn to qb) and an inverter (clr to clrn).
While en is high, q follows d. While en is low, the cross-coupled pair holds q. While clr is high, sn
and qb are high, so q is low whatever en and d do. The eight nets that join gates (d, en, db, sn, rn,
q, qb and clrn) each run on a Metal3 track 0.2 um wide across the cell, 0.42 um apart from y = 0.6 um
upwards. Each pad or output reaches its track through a Via1, a vertical Metal2 line 0.2 um wide and
a Via2. The terminals of d, en and q are their tracks, and the terminal of clr is the input pad of the
last inverter.

The design bench benches/latch_logic.sp drives the extracted tc_latch through a clear, a 1 and a 0
each taken and held, and a clear while en and d are high, and reads q at the end of each step.
``signoff sim signoff/xo_trim.toml latch_logic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`` finds q on
the expected side of half the supply at every step in all five corners (latch_errors = 0). The least
high level is 0.99996 of the supply (ss_hot) and the highest low level is 4.3e-6 of it (tt).

Test cells
----------

Each primitive has test cells in the sign-off configuration, so that DRC, LVS and extraction judge it
alone. The sizes include the generators' edges, an odd finger count, an odd mirror ratio and a
serpentine of one bar. In the MOS test cells the lower edge of the ring's Activ lies at y = 0 and the
rows start at x = 0. In the serpentine, ROM and precharge cells the primitive's own origin is the
cell's origin, with the ring drawn around it. Each of these cells brings its ports to a channel left of its ring, and
every port is a pin on Metal4 at the upper end of its trunk. tc_cap_bank has no ring, since no rule asks
for a tie under a MIM array. Its top pin lies on the TopMetal1 sheet and the others on the upper ends of
the array's Metal4 spines. The logic test cells have no ring and no channel, because each gate ties
its own substrate and well and its inputs share one height, so their stubs would meet in a channel.
Their pins lie on the gates' own terminals, on Metal1 for the pads, outputs and rails and on Metal3 for
the latch's tracks.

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
   * - tc_rom4x4
     - ROM array of 4 by 4 bit cells of 1 um by 0.45 um holding tests/cases/rom_pattern_4x4.txt
       (1010, 0110, 1001, 0101), in a substrate ring
     - wl0 to wl3, bl0 to bl3, vss
   * - tc_rom3x2_w500
     - ROM array of 3 by 2 bit cells of 0.5 um by 0.45 um, the narrowest tile, holding
       tests/cases/rom_pattern_3x2.txt (10, 01, 10), so one pair of mirrored rows and a row alone, in a
       substrate ring
     - wl0 to wl2, bl0 and bl1, vss
   * - tc_precharge2_pitch750_w500_l400_f1
     - precharge row for 2 bit lines of the 0.5 um tile, at its pitch of 0.75 um, one finger of
       0.5 um by 0.40 um on each line, the narrowest finger and the shortest gate, in an n-well ring
     - bl0, bl1, pre, vdd
   * - tc_precharge4_pitch1250_w3000_l450_f3
     - precharge row for 4 bit lines of the 1 um tile, three fingers of 1 um by 0.45 um on each line,
       so one pair of rows and a row alone on its own vdd line, in an n-well ring
     - bl0 to bl3, pre, vdd
   * - tc_precharge9_pitch1250_w2000_l450_f2
     - the precharge row of trim_rom, 9 bit lines of the 1 um tile, two fingers of 1 um by 0.45 um on
       each line, in an n-well ring
     - bl0 to bl8, pre, vdd
   * - tc_inv_x1, tc_inv_x2, tc_inv_x4, tc_nand2, tc_nand3, tc_nor2
     - one gate of the default size
     - the gate's ports
   * - tc_inv_x1_wide
     - inv_x1 of wn = 4 um, wp = 8 um and l = 1 um
     - a, y, vdd, vss
   * - tc_gate_row
     - inv_x1, nand2, nor2, nand3, inv_x4 and inv_x2 abutted in that order, each gate's inputs and output
       on ports of their own, named from its place in the row (g0a to g5y)
     - g0a, g0y, g1a, g1b, g1y, g2a, g2b, g2y, g3a, g3b, g3c, g3y, g4a, g4y, g5a, g5y, vdd, vss
   * - tc_latch
     - latch_clr of the default size
     - d, en, clr, q, vdd, vss
   * - tc_latch_small
     - latch_clr of wn = wp = 0.5 um, the narrowest fingers
     - d, en, clr, q, vdd, vss
   * - tc_cap_bank
     - one load bank from spec.toml's [bank], 6 by 5 live cap_cmim units of 18.805 um (15 on vss and
       groups of 1, 2, 4 and 8) in a ring of 26 dummies, 179.3 um by 153.1 um with its spines
     - top, b0, b1, b2, b3, vss

In both ROM cells every row and every column of the pattern holds both values. Their vss straps run on
Metal1 into the right side of the ring. Their bit lines run up on Metal2 past the ring to stubs at
staggered heights, so every port ends on a Metal4 trunk of the channel, as in the other test cells.

The precharge cells cover the columns of the ROMs here, from the 2 of tc_rom3x2_w500 through the 4 of
tc_rom4x4 to the 9 of trim_rom, which holds its replica line. They also cover both tile pitches, the
smallest finger and gate length, and an odd finger count. Their vdd lines run on Metal1 into the
right side of the ring, and their bit lines run up to staggered stubs as in the ROM cells.

The design bench benches/serp_ohms.sp measures the two five-bar serpentines after extraction, and a
pytest compares them with a hand calculation from the process specification within 2 %. At tt,
``signoff sim signoff/xo_trim.toml serp_ohms --corner tt`` gives 82.55 kohm for rhigh and 13.40 kohm
for rppd, against 82.55 kohm and 13.40 kohm by hand.

trim_rom
--------

trim_rom is the trim store of xo_top, a NOR ROM of eight words of eight bits with a replica column. It
is built by src/blocks/trim_rom.rs from the tiler's array, a precharge row and the hv logic gates. The
sizes that a sizing study changes (bit cell, precharge PMOS, delay stages, gate size) are held in one
struct at the top of that file.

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
     - a rising edge starts a read, and low clears the latches and precharges the bit lines
   * - sel0, sel1, sel2
     - input
     - the word to read
   * - q0 to q7
     - output
     - the latched word, q0 the least significant bit
   * - done
     - output
     - high once the word is latched

The ports are in the order above, which is the order of the subcircuit. Every port is a pin on the
upper 1 um of its Metal4 trunk.

.. list-table::
   :header-rows: 1

   * - Part
     - Nets
   * - array
     - word lines wl0 to wl7 (row w is word w), bit lines bl0 to bl7 (blb holds bit b), replica bit line
       rbl in the last column, programmed in every row
   * - precharge
     - one hv PMOS on each bit line and on rbl, source and body vdd, gate pre, 2 um by 0.45 um in two
       fingers
   * - control
     - enb = inv_x1(en), act = nor2(enb, done), actb = inv_x2(act), pre = inv_x4(actb)
   * - decoder
     - selbk = inv_x1(selk) for k = 0 to 2, decw = nand3 of sel2 or selb2, sel1 or selb1 and sel0 or
       selb0 as the bits of w choose, wlw = nor2(decw, actb)
   * - sense
     - db = inv_x1(blb) for b = 0 to 7, and a latch_clr with d = db, en = act and clr = enb drives qb
   * - replica
     - r0 = inv_x1(rbl), two more inv_x1 from r0 (r1) to trig, and a latch_clr with d = vdd, en = trig and
       clr = enb drives done

The precharge row is the primitive of the section ROM precharge row, drawn for the nine columns of the
array with two fingers of 1 um by 0.45 um on each bit line.

The array lies in a substrate ring and the precharge row above it in an n-well ring, 2 um apart. The
word lines are driven from their left ends, so the replica column, the last, lies at their far end.
Below the array the gates stand in eight rows. From the top they hold the nine sense inverters, the
decoder of words 0 to 3 with the three select inverters, the decoder of words 4 to 7, the control gates
with the replica's delay inverters and its latch, and four rows of two sense latches each. Every gate
ties its own substrate and well, so the rows need no ring. Each row has a band of Metal3 tracks below
it. Every input pad and output of a gate is taken down to the track of its net by a Via1, a vertical
Metal2 line 0.2 um wide and a Via2, and a latch's d, en and q tracks are reached by extending downwards
the Metal2 line of their leftmost point. Nets that stay within one row share tracks where their spans
keep apart.

Each bit line runs on Metal2 alone, from its precharge device through the array to the input pad of its
own sense inverter. It has no track, stub or trunk, and outside the array it runs beside no other bit
line. This matters because a bit line that holds a 0 floats during a read, and wiring shared with two
falling neighbours can pull it through the inverter's threshold. The row of sense inverters holds
inv_bl0 to inv_bl7 and inv_r0, abutted in the order of the columns, with the middle inverter's input on
its own bit line. An inv_x1 is 1.34 um wide against the array's pitch of 1.25 um, so the other lines
step sideways by up to 0.36 um above the row. Below the array the lines are 0.2 um wide. A line that
moves outwards steps 0.85 um higher than its inner neighbour, so it has moved away before the
neighbour follows, and neighbours stay at least 1 um apart even at the corners of their steps. The row
lies 2.7 um below the array ring to make room for the four heights of steps. At other gate or bit
sizes the lines may fan in rather than out, or the row may have to start 1.5 um right of the channel
instead of on the middle line. The steps then follow the same rule, and the row moves down to make
room for them. The sense inverters' outputs d0 to d7 and r0 are driven nets, and they travel through
the channel to the latches and to the delay chain.

A channel of Metal4 trunks left of everything joins the rows, the array and the precharge row. Each
net other than a bit line that leaves its row or block, and each port, has a trunk. The tracks of such
a net run left to it, and the word-line pads, the precharge gate pads, the rails at each row's left end
and the ring ties reach their trunks by Metal3 stubs. The vdd and vss trunks are 1 um wide and the
others 0.3 um.

The origin of trim_rom is the lower left corner of the array's outline, so the rows of gates lie at
negative y and the channel at negative x. The cell is 50.1 um by 107.7 um. ``signoff run
signoff/xo_trim.toml --only drc,lvs,pex`` at commit 0fdcadb passes drc, lvs and pex on it and gives an
area of 5,392 um². The array and the precharge row are recorded as guarded
groups, so the layout check finds each in its ring.
