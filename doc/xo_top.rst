Central block xo_top
====================

xo_top is the block that the user places. It holds the trim ROM trim_rom, the sequencer, the
amplifier-current detector amp_detect and the oscillator core xo_core, and it is laid out whole by
src/blocks/xo_top.rs from the same description as its netlist. Everything in it runs from en, so the
power-down state of the user's duty cycle is en low. On en rising the ROM reads the word that sel[2:0]
selects, the sequencer checks it and loads its code into both banks, the core starts once the code is
at the banks, and ready rises once the detector reports that the amplifier's inverter carries its
operating current. The documents Trim ROM, Sequencer, Amplifier and Oscillator core describe the parts.

Ports
-----

The ports are in the order of the table, which is the order of the subcircuit. Each pin lies on the
edge of the block that the table names, on the layer given.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Pin
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - Metal5, left edge, 5 um (vdd) and 20 um (vss) wide
   * - en
     - input
     - 1 starts the power-up sequence, 0 powers everything down
     - Metal4, lower edge
   * - sel0, sel1, sel2
     - input
     - word-select strap, tied at the level above, sel0 the least significant bit
     - Metal4, lower edge
   * - xi, xo
     - analog
     - crystal pins
     - TopMetal2, upper edge, 4 um wide
   * - ready
     - output
     - high once the code is loaded and the amplifier carries its operating current, until en falls
     - Metal4, lower edge
   * - trim_err
     - output
     - high when the check nibble of the word disagreed, so that code 8 was loaded
     - Metal4, lower edge
   * - code0 to code3
     - output
     - the code in use, valid while ready is high, code0 the least significant bit
     - Metal4, lower edge

Inside the block the nets between the parts are en_rom (the sequencer to the ROM's en), done and
q0 to q7 (the ROM to the sequencer), en_core (the sequencer to the core's en), det (the detector to
the sequencer) and ibias (the core's mirror gate, which the detector's reference copies).

Floor plan
----------

.. figure:: xo_top_floorplan.png

   The blocks of xo_top, with xo_core opened into its two banks, the amplifier and the bias. The
   outlined frames are the logic's substrate ring and n-well moat. The picture is drawn from the
   built GDS by ``make floorplan`` (measure/floorplan.py), and is committed with that generator.

The origin of xo_top is that of xo_core, the lower left corner of the bank on xi. The core keeps its
own layout, so its extracted figures and those of xo_top's core agree but for the wiring that xo_top
adds to its pins. The logic stands to the left of the core and below the core's Metal5 bus, with
trim_rom below the sequencer and both flush right. A substrate ring tied to vss and an n-well moat
tied to vdd enclose the two, so that the current that the logic injects into the substrate is taken
up before it reaches the core. The detector stands above the logic, left of the core's upper edge. A
channel of Metal4 trunks at the far left joins everything, one trunk for each net between the parts
and for each port. Each pin of the logic and the detector is a Metal4 trunk end on the left side of
its block, and a Metal5 line runs from it left to its trunk, so no line crosses the inside of a block.
The core's bus lines (vss, vdd, en, code0 to code3 and ibias) carry on left at their own widths to
their trunks, and vdd and vss go on to the left edge, where they are the supply pins. The core's
supply current therefore takes the 20 um Metal5 line of vss straight to its pin. ibias runs on its
trunk between the vss and vdd trunks, so no logic trunk lies beside the mirror gate.

The crystal wiring stays away from the logic. xi and xo rise on TopMetal2 from the crystal lines
of the core to the upper edge. A TopMetal2 branch of xi runs left above the core's bus to a via stack
under the detector's xi pin, which takes it down to Metal4. The build refuses a layout in which any
TopMetal1 or TopMetal2 shape of xo_top comes within 20 um of the logic's moat or of the channel, and
no logic line or trunk runs under the crystal wiring. Neither the ROM's bit lines nor any Metal5 line
of the logic lies near xi or xo.

Area
----

xo_top measures 701.2 um by 378.2 um, 265,223 um² (signoff's figure xo_top.area_um2). xo_core takes
594.8 um by 290.6 um of it. The logic with its ring and moat takes 72.9 um by 253.3 um, and the
channel and the supply pins about 24 um along the left edge. The detector adds a strip of about 66 um
above the core's top edge, because its xi must arrive from above the core's bus without crossing it,
and that strip is empty right of the detector. It is the place of the fill of the finished tile
xo_tile.
