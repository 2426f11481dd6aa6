Layout library reference
========================

The library is the Tcl package ``sg13rf`` in layout/lib. It is loaded into a Magic 8.3 session started with the kit's ihp-sg13g2.magicrc::

    lappend auto_path layout/lib
    package require sg13rf
    sg13rf::generate hbt_pair my_pair -units 16 -nx 1 -ring 1

Each cell type has the three procedures of the kit's own device generators, ``TYPE_defaults``, ``TYPE_check`` and ``TYPE_draw``, so ``magic::gencell`` can also place a cell in an interactive session. ``sg13rf::generate`` checks every parameter before anything is drawn or written, so a bad parameter stops it with an error and leaves no file behind.

Device views
------------

The npn13G2 units are drawn by the kit's KLayout PCell (library SG13_dev, technology sg13g2) by layout/devices/npn13g2.py, one static cell a emitter count, named ``npn13g2_nxN``. ``make devices`` writes them to build/devices/npn13g2.gds for the emitter counts 1, 2 and 3. Magic reads them after ``gds readonly true``, so the GDS written for a leaf carries the PCell's layers unchanged. Magic's own npn generator is not used, because its GDS fails the kit's DRC deck.

An npn13G2 unit with one emitter is 6.70 um wide and 7.11 um high. Each further emitter adds 1.85 um of width. Units are placed on exactly this pitch, where the pSD regions of neighbours abut and merge. A gap of less than 0.31 um between them fails pSD.b, so any other pitch must leave at least that.

.. list-table:: npn13g2.py options (``klayout -zz -rd NAME=VALUE``)
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - output
     - build/devices/npn13g2.gds
     - GDS written
   * - nx
     - ``1 2``
     - emitter counts, whole numbers from 1 to 10
   * - kit
     - ihp-sg13g2
     - any other kit is refused

generate
--------

``sg13rf::generate TYPE NAME ?-option value ...?`` draws cell NAME of type TYPE into a fresh Magic cell, writes build/gds/NAME.gds and build/mag/NAME.mag (below ``$SG13RF_OUT`` when that is set) and returns the parameters. The device views are read from ``$SG13RF_DEVICES`` or build/devices/npn13g2.gds.

.. list-table:: generate errors
   :header-rows: 1

   * - Condition
     - Error
   * - unknown type
     - ``unknown cell type TYPE``
   * - name not a plain identifier
     - ``bad cell name 'NAME'``
   * - option not of the type, or without a dash
     - ``TYPE: unknown option OPTION (known: ...)``
   * - option without a value
     - ``TYPE: option OPTION has no value``
   * - Magic has another technology loaded
     - ``technology X is loaded, the library needs ihp-sg13g2``
   * - no device view file
     - ``no device views at PATH (make devices draws them)``
   * - the emitter count was not drawn
     - ``no device view npn13g2_nxN in PATH``
   * - a cell of that name exists in the session
     - ``cell NAME exists already in this session``

hbt_pair
--------

Two npn13G2 devices, A and B, of ``units`` units each, in a checkerboard common centroid. The array takes the factorisation of 2 x units whose outline is closest to a square. The mixer size, 64 units a side with one emitter, is 8 rows of 16 and 7755 um2 with its ring (figure from ``signoff run signoff/mixer.toml``).

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - units
     - 64
     - even, at least 2
     - units a side
   * - nx
     - 1
     - 1 to 10
     - emitters a unit
   * - ring
     - 1
     - 0 or 1
     - substrate ring around the array

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - CA, CB
     - Metal3
     - collectors of A and B
   * - BA, BB
     - Metal3
     - bases of A and B
   * - EA, EB
     - Metal4
     - emitters of A and B, kept apart for the degeneration resistors
   * - VSS
     - Metal1
     - ring and substrate (only with ring 1)

An odd ``units`` is refused, because two devices of an odd count cannot share one centre.

gilbert_quad
------------

Four npn13G2 devices of ``units`` units each. Q1 and Q2 switch the current of EA, Q3 and Q4 that of EB. With two or more units each, every device has its centroid on the array centre. With one unit each, the four units form a 2 x 2 cross in which Q1 and Q3 (OUTP) sit on one diagonal and Q2 and Q4 (OUTN) on the other.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - units
     - 2
     - 1 or even
     - units a transistor
   * - nx
     - 2
     - 1 to 10
     - emitters a unit
   * - ring
     - 1
     - 0 or 1
     - substrate ring around the array

.. list-table:: Ports and devices
   :header-rows: 1

   * - Device
     - Collector
     - Base
     - Emitter
   * - Q1
     - OUTP
     - LOP
     - EA
   * - Q2
     - OUTN
     - LON
     - EA
   * - Q3
     - OUTP
     - LON
     - EB
   * - Q4
     - OUTN
     - LOP
     - EB

OUTP, OUTN, LOP and LON are on Metal3, EA and EB on Metal4, VSS on the Metal1 ring. An odd ``units`` above 1 is refused.

Array wiring
------------

Both HBT leaves share one wiring scheme. Each row of units has two Metal2 collector buses above it and two Metal2 base buses below it, reached from each unit by a Metal1 stub and a via. Two Metal3 emitter buses cross the middle of the row and land on each unit's Metal2 emitter plate through Via2. Collector and base buses run to 2 um Metal3 straps at the left of the array, emitter buses to 2 um Metal4 straps at the right, and the port labels sit at the lower end of each strap. Every unit therefore sees the same wiring whichever device it belongs to.

A cell drawn with ``ring 0`` has no substrate contact and no VSS port. It is meant for placement inside the mixer's single core ring and cannot pass LVS alone, so no ringless cell is listed for sign-off by itself.

Ring
----

``sg13rf::Ring x0 y0 x1 y1 width net index`` draws a closed p+ substrate ring whose outer edge is the given box: psd of the given width, a 0.6 um psc contact strip with Metal1 down its middle, and a port label ``net`` on the Metal1. The width must be at least 1.0 um. A psc ring without psd around it fails Cnt.c and Cnt.g2, which is why the contact strip is inset.

Order procedures
----------------

The order procedures are plain Tcl in the namespace ``sg13rf::order`` and need no Magic. A grid is a list of rows, row 0 at the bottom, each a list of device indices (0 for the first device) or -1 for a dummy.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Returns
     - Refuses
   * - ``shape total pitch_x pitch_y``
     - ``{rows cols}`` with rows x cols = total and the outline closest to a square (a tie takes fewer rows)
     - a count below 1 or not whole, a pitch not positive
   * - ``centroid counts rows cols``
     - a grid in which every device's centroid is the array centre; units are handed out in mirror pairs about the centre, each pair to the device furthest behind its share, and dummies take the outermost pairs
     - more units than cells, more than one odd count (or one where the array has no centre cell), an odd number of dummies
   * - ``matched counts ?pitch_x pitch_y?``
     - ``centroid`` over the squarest array, for devices that must match
     - fewer than two counts, unequal counts, an odd count
   * - ``pair units ?pitch_x pitch_y?``
     - ``matched {units units}``
     - as ``matched``
   * - ``quad units ?pitch_x pitch_y?``
     - ``matched`` over four devices, or the 2 x 2 cross for one unit each
     - an odd count above 1
   * - ``centre_of grid device``
     - the device's mean position in pitches
     - a device with no unit
   * - ``units_of grid device``
     - the number of the device's units
     -

Cells
-----

Each cell has a build script in layout/cells and a schematic in schematic/, which schematic/leaves.tcl writes from the circuit alone, one instance a unit. The cells below are listed in signoff/mixer.toml, and each passes signoff's DRC, LVS and extraction in ``make check``. Areas and wiring capacitances are the figures of that run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Units
     - Emitters
     - Array
     - Area (um2)
     - Wiring (fF)
   * - hbt_pair
     - hbt_pair
     - 64 a side
     - 1
     - 8 x 16
     - 7755
     - 794
   * - hbt_pair_n4
     - hbt_pair
     - 4 a side
     - 1
     - 2 x 4
     - 857
     - 61
   * - hbt_pair_n16_nx2
     - hbt_pair
     - 16 a side
     - 2
     - 8 x 4
     - 3307
     - 298
   * - hbt_pair_n36
     - hbt_pair
     - 36 a side
     - 1
     - 8 x 9
     - 4897
     - 470
   * - gilbert_quad
     - gilbert_quad
     - 2 each
     - 2
     - 4 x 2
     - 1208
     - 87
   * - gilbert_quad_m1
     - gilbert_quad
     - 1 each
     - 2
     - 2 x 2
     - 679
     - 44
   * - gilbert_quad_m4
     - gilbert_quad
     - 4 each
     - 1
     - 4 x 4
     - 1523
     - 120
   * - gilbert_quad_m2_nx3
     - gilbert_quad
     - 2 each
     - 3
     - 4 x 2
     - 1328
     - 100
