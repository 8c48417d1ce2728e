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

The design bench benches/serp_ohms.sp measures the two serpentines after extraction, and a pytest
compares them with a hand calculation from the process specification within 2 %. At tt,
``signoff sim signoff/xo_trim.toml serp_ohms --corner tt`` gives 82.55 kohm for rhigh and 13.40 kohm
for rppd, against 82.55 kohm and 13.40 kohm by hand.
