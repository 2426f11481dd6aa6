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
   * - shield
     - 0
     - 0 or 1
     - VSS shields beside the collector and base buses, as in gilbert_quad
   * - interleave
     - 0
     - 0 or 1
     - every other row takes the two buses of each kind in the other order; not with shield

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
   * - shield
     - 1
     - 0 or 1
     - VSS tracks beside every collector and base bus, and VSS straps between the straps (HBT leaves)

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

gilbert_quad is drawn with ``shield 1`` by default. Every collector and base bus then has a 0.2 um Metal2 VSS track on both sides, 0.24 um away (M2.e), and the buses move closer to the units to make room, so the row pitch stays 7.11 um. A 1 um VSS strap stands between each two neighbouring straps at the left, each shield track joins a strap through a pad over the band of a bus that ends short of it, and a Metal4 bar under the straps joins them. With a ring the bar drops to the ring's Metal1 through a via stack, and without one it carries a VSS port. The shields take the coupling between the two collector nets of the default quad from 12.7 to 1.0 fF and between the two base nets from 15.8 to 0.9 fF, and balance its LO-to-output cross terms to 0.06 fF, at the cost of more capacitance to VSS (``signoff extract`` of gilbert_quad with each setting on the tree of commit f2ce367, doc/mixer.rst, Net budgets). hbt_pair is drawn without shields by default.

Drawn plainly, the pair's second collector bus (CB) lies next to the second base bus (BB) of the row above along every row, while the first collector bus (CA) lies next to its own units, so the leaf alone extracts 34.6 fF between CB and BB and about 10 fF between CA and BA (``signoff extract signoff/mixer.toml hbt_pair``). In the mixer the quad emitter nodes, which the collectors are, carry the quad's 2 f_LO, and the uneven coupling takes it to the IF bases. With ``interleave 1`` every other row takes the two collector buses, the two base buses and the two emitter buses in the other order, so each collector net faces each base net on half of the row boundaries. The mixer's pair is drawn so: with it the extracted block without mismatch shows -49.5 dBc of LO feedthrough at typical, against -42.8 dBc with ``shield 1``, which also adds about 330 fF to each quad emitter node, on the same layout otherwise, and -40.7 dBc with the plain pair on the layout before its last two wiring changes (``signoff sim signoff/mixer.toml feedthrough --samples 0`` on each layout, doc/mixer.rst, Layout). Shields and interleaving are not combined, because a shield track joins its strap over the band of a bus that the other order would put there.

A cell drawn with ``ring 0`` has no substrate contact, and no VSS port unless it is shielded. It is meant for placement inside the mixer's single core ring and cannot pass LVS alone, so no ringless cell is listed for sign-off by itself.

device_rows
-----------

Devices and finished cells placed in rows and wired by net, for bias circuits and for whole blocks. ``rows`` is a list of rows, row 0 at the bottom, and each row a list of members:

=====================================================  ==========================================================
Member                                                 Drawn as
=====================================================  ==========================================================
``mos TYPE W L NF DRAIN GATE SOURCE ?BULK?``           the kit's Magic generator for sg13_lv_nmos, sg13_hv_nmos or sg13_hv_pmos, W the total width in NF fingers, gate contacts at both ends; an sg13_hv_pmos gets the kit's n+ guard ring and needs BULK, an NMOS sits on the substrate and takes none
``rppd W L TOP BOTTOM ?FLIP?``                         the kit's rppd with ``bar 0`` and no guard, turned over when FLIP is 1
``npn COLLECTOR BASE EMITTER``                         one npn13g2_nx1 unit; neighbouring units abut as in the HBT leaves
``cell NAME {PORT NET up|down ?SHIFT? ?LIFT?} ...``    a cell generated earlier in the session, read back read-only from its GDS
``tie MEMBER``                                         the member inside a 1 um p+ substrate tie, 0.6 um off its box and open by 1 um at the top, tied to VSS
``space W``                                            an empty gap of W um
``over {cell NAME ...} ?SHIFT?``                       a capacitor bank over the members that follow it, from the left edge of the next member plus SHIFT um
=====================================================  ==========================================================

Every terminal leaves its member straight up or down into the channel between its row and the next: MOS source and drain strips on Metal3 through Via1 and Via2 at the strip's middle, gates on Metal2 from the kit's top gate contact, a PMOS body on Metal3 from the kit's vias on the left side of its guard ring, rppd heads on Metal2, npn13G2 collector and base on Metal2 and the emitter on Metal3. A strip shorter than 1.5 um lies between the Metal2 of both gate contacts, so its Via2 moves 0.45 um along a thin Metal2 pad, into the channel under a guard ring and outwards without one, and such a device can have no inner strip. A cell port on Metal3 goes on as Metal3, one on Metal4 drops to Metal3 at its end, one on Metal5 or TopMetal1 leaves from a 4 um piece of its rail, and one on Metal1 (a ring's label) gets Via1 and leaves on Metal2. SHIFT moves a port's exit along its track, and LIFT takes it up to Metal5 there, so a port can leave across a neighbouring Metal3 track.

Each net has a Metal4 track in each channel it reaches. The nets of a channel are given levels in one pass: a net reached from below is put under every net reached from above whose stub it would cross on a shared layer, and of two nets reached from the same side whose stubs meet, the one whose stub is on the layer of the other's pad lies nearer the row, so that the pad passes over its track and not through its stub. Of the nets whose lower neighbours all have their levels, the one whose span starts leftmost goes next, on the lowest level above them where no other net's span, 1 um apart, meets its own. Nets whose spans do not meet so share a level, whichever rows they are reached from. A net with tracks in more than one channel is joined by a vertical Metal5 strap near the mean position of its terminals, clear of capacitors, other straps and Metal5 stubs. A bank placed with ``over`` adds no width to its row (the row reaches to the bank's right edge only where the bank reaches past the other members), and its Metal5 plate keeps straps away as a bank in the row does. The members under it must leave Metal5 and TopMetal1 free, which the MOS and rppd members do, and a cell port lifted to Metal5 under it would join the bank's bottom plate. Two stubs of different nets that would still meet, or nets that would each have to lie under the other, stop the generator with an error. Two stubs of one net that land side by side on its track, one from each row, closer than 0.3 um, get the gap between them filled, as a notch that narrow breaks the layer's spacing rule. Neighbouring rppd members stand 1 um apart rather than the 2 um between other members, because their stubs and pads lie within the bodies' width. Nets in ``wide`` get 1 um tracks and 2 um straps. ``ring`` names a row that is enclosed by a closed 1 um VSS p+ ring, which carries the VSS port, and ``ports`` names the nets labelled as ports, on their strap or track. After the GDS is written, EXTBlock is added as for rppd_array when the cell holds an rppd.

A finished cell is read back from its GDS rather than placed from Magic's memory, because Magic leaves out the pSD of the rppd heads when it writes such a cell again inside another, and the resistors are then not extracted. The same holds for a kit rppd view shared by two cells drawn in one session: the second cell's GDS carries the view without pSD. layout/cells/mixer.tcl therefore deletes the first output sense string and its rppd view from the session before it draws the second. The parameters of a whole block exceed Magic's limit of 2048 characters a command, so a cell whose parameters are that long does not keep them as a property.

rows_bias is the signed-off variant: a thick-oxide PMOS mirror fed through a string of two rppd into two diode-connected npn13G2, with a thick-oxide and a thin-oxide NMOS output, the npn13G2 row inside the ring.

Ring
----

``sg13rf::Ring x0 y0 x1 y1 width net index ?gap?`` draws a closed p+ substrate ring whose outer edge is the given box: psd of the given width, a 0.6 um psc contact strip with Metal1 down its middle, and a port label ``net`` on the Metal1. A gap opens the top side by that much in its middle, so the ring is no loop. The width must be at least 1.0 um. A psc ring without psd around it fails Cnt.c and Cnt.g2, which is why the contact strip is inset.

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
   * - ``mirror counts ?pitch_x pitch_y?``
     - ``centroid`` over the squarest core inside one ring of dummies, or with a dummy at each end of a core one unit high or wide
     - fewer than two counts, and as ``centroid``
   * - ``centre_of grid device``
     - the device's mean position in pitches
     - a device with no unit
   * - ``units_of grid device``
     - the number of the device's units
     -

rppd_array
----------

Two or more matched rppd resistors of ``units`` units each. The units are drawn by the kit's Magic rppd generator with ``bar 0`` and no guard ring, and are flattened into the cell, so the saved .mag stands alone. They stand in one row on a pitch of w + 0.8 um, with a dummy unit at each end. The row is built from blocks of two units a resistor, each block a common centroid from ``sg13rf::order::centroid``, and the resistor indices rotate by one from block to block. Every resistor has its centroid on the row centre, and when units/2 is a multiple of the resistor count every resistor also has the same spread along the row. One centroid over the whole row puts one resistor's units further out, and through the track resistance the two resistors of rppd_array_degen then differ by 0.45 %, against 0.035 % with blocks (both from Magic's "rc" extraction of the two orders).

Each unit's ends come up on Metal2 stubs of one length that cross every track. Each resistor has one Metal3 track above the row and one below, as wide as a stub (w - 0.14 um), joined to its own units by Via2. With parallel grouping the units of a resistor join on its two tracks. With series grouping they are chained in row order, bottom and top ends in turn, on pieces of the same two tracks. Each piece fills its track up to a 0.6 um cut, so every resistor carries the same metal. The A port ends a top track at the left of the row, and the B port ends the bottom (parallel) or top (series) track at the right.

The dummies have both ends shorted by Metal2 over the unit. With the ring they are also tied to VSS on its Metal1, so all their terminals are on VSS. signoff's LVS drops such a dummy and the kit's deck purges it from the layout, so checks/kit_netlist.tcl leaves it out of the schematic it converts. Without the ring each dummy is shorted on a net of its own and is matched like any unit. The schematic lists both dummies in either case. With ring 0 the substrate carries no label and the schematic puts the bodies on an internal net. With ``open 1`` the ring is drawn open by 1 um in the middle of its top side, so the dummies are tied to VSS as with a closed ring while the cell adds no closed loop to a block whose core ring must be the only one. The ring check does not count such a ring, and ``open`` needs ``ring 1``.

Magic writes rppd without EXTBlock (111/0), which the kit's DRC deck (Rppd.d) needs around every resistor body. After the GDS is written, layout/devices/extblock.py is run through ``klayout -zz`` and draws EXTBlock over each body's SalBlock and pSD, as the kit's rppd PCell does. The GDS is then searched for a 111/0 layer record. If KLayout cannot be run, the script is missing or fails, or the layer is still absent, the GDS is deleted and generate stops with an error.

A unit at the typical corner measures

.. code-block:: none

    R = 260 ohm * l / (w + 0.012 um) + 2 * 35 ohm um / w

where 0.012 um is the width offset of the kit's rppd subcircuit and of its r3_cmc model together. Each unit is one instance in the schematic, in the kit's three-terminal form with the body node last, for example ``XR1_1 A1 B1 VSS rppd w=2u l=3.8u``.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - units
     - 2
     - even, at least 2
     - units a resistor
   * - w
     - 2.0
     - at least the kit's wmin (0.5 um), a multiple of 0.01 um
     - unit width in um
   * - l
     - 4.0
     - at least the kit's lmin (0.5 um), a multiple of 0.01 um
     - unit length in um
   * - grouping
     - parallel
     - series or parallel
     - how the units of one resistor are joined
   * - resistors
     - 2
     - at least 2
     - number of matched resistors
   * - ring
     - 1
     - 0 or 1
     - p+ substrate ring around the array, tied to VSS
   * - open
     - 0
     - 0 or 1
     - the ring left open by 1 um at the top (needs ring 1)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - A1, B1, A2, B2, ...
     - Metal3
     - ends of resistor k, A at the left end of the row and B at the right
   * - VSS
     - Metal1
     - ring, substrate and dummies (only with ring 1)

.. list-table:: rppd_array errors
   :header-rows: 1

   * - Condition
     - Error
   * - units or resistors not a whole number
     - ``rppd_array: units must be a whole number, got 'V'``
   * - units under 1
     - ``rppd_array: units must be at least 1, got V``
   * - resistors under 2
     - ``rppd_array: resistors must be at least 2, got V``
   * - units that no one-row centroid holds (odd)
     - ``rppd_array: U units a resistor have no one-row common centroid (...)``
   * - w or l not a plain number
     - ``rppd_array: w must be a length in um, got 'V'``
   * - w or l under the kit's minimum
     - ``rppd_array: w must be at least 0.5 um (the kit's minimum), got V``
   * - w or l off the 0.01 um step
     - ``rppd_array: w must be a multiple of 0.01 um, got V``
   * - unknown grouping
     - ``rppd_array: grouping must be series or parallel, got 'V'``
   * - ring not 0 or 1
     - ``rppd_array: ring must be 0 or 1, got 'V'``
   * - open not 0 or 1
     - ``rppd_array: open must be 0 or 1, got 'V'``
   * - open without a ring
     - ``rppd_array: open applies to a ring, and ring is 0``
   * - the kit's rppd generator not loaded
     - ``rppd_array: the kit's rppd generator is not loaded (start Magic with the ihp-sg13g2 magicrc)``
   * - no EXTBlock script
     - ``rppd_array: no EXTBlock script at PATH``
   * - KLayout cannot be run, or the script fails
     - ``rppd_array: cannot add EXTBlock to GDS: REASON``
   * - the script ran and added no EXTBlock
     - ``rppd_array: GDS has no EXTBlock (111/0) after SCRIPT ran``

The LO termination of the mixer was rppd_array_term, two resistors of 26 units in parallel (w 2, l 4), 21.2 ohm each by hand; it is now four rppd_array_term4, two resistors of four units (w 2, l 2.35) each, two arrays a side (doc/mixer.rst, Layout). The kit's mismatch model gives rppd_array_degen, with its units of 2 x 3.8 um, 0.187 % sigma between its two resistors, which is 0.10 mV of offset sigma at 2 mA a side (``tclsh bench/leaf/rppd_mismatch.tcl``, 200 copies, seed 1), against 0.186 % by hand: 0.181 % from the model's coefficients for the earlier unit of 2 x 4 um, times the root of the area ratio. The capacitance-only extraction of signoff leaves out the track resistance, which adds about 4 ohm to each degeneration resistor in Magic's "rc" extraction.

cmim_bank
---------

One capacitor of ``rows`` x ``columns`` cap_cmim units, drawn flat by the kit's Magic generator ``sg13g2::cap_cmim_draw`` with ``guard 0``, because ``guard 1`` turns every unit into a cap_rfcmim. Each unit is a MIM plate of w x l um over a Metal5 bottom plate that is 0.6 um larger on every side. The units sit on a pitch of w + 1.8 um across and l + 1.8 um up. Within a column the kit joins the top plates with a 1.64 um TopMetal1 strap and the bottom plates with a 1.0 um Metal5 tab. A 2 um TopMetal1 rail 1 um above the array joins the column straps into TOP, and a 2 um Metal5 rail 1 um below it joins the column tabs into BOT. In the schematic the top plate is the first terminal of every unit, as both LVS decks require.

The kit's model gives 1.5 fF/um2 of area and 0.04 fF/um of perimeter capacitance at the typical corner, so a bank is rows x columns x (1.5 w l + 0.08 (w + l)) fF plus a few fF of wiring between the rails.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - rows
     - 2
     - whole, at least 1
     - units in each column
   * - columns
     - 2
     - whole, at least 1
     - units in each row
   * - w
     - 18
     - 2 to 30, in steps of 0.01
     - unit width in um
   * - l
     - 18
     - 2 to 30, in steps of 0.01
     - unit length in um
   * - ring
     - 0
     - 0 or 1
     - p+ substrate ring tied to VSS around the bank

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - TOP
     - TopMetal1
     - top plates, rail above the array
   * - BOT
     - Metal5
     - bottom plates, rail below the array
   * - VSS
     - Metal1
     - ring and substrate (only with ring 1)

Neither LVS needs the ring, because cap_cmim has no substrate terminal. The cells used in the mixer are drawn with ``ring 0`` and rely on the block's substrate ties. BOT carries the larger substrate capacitance (16.1 fF against 6.9 fF on TOP in cmim_bank, from its extracted netlist), so a coupling capacitor should have BOT on its driven side.

.. list-table:: cmim_bank errors
   :header-rows: 1

   * - Condition
     - Error
   * - rows or columns not a whole number
     - ``cmim_bank: rows must be a whole number, got 'X'``
   * - rows or columns below 1
     - ``cmim_bank: rows must be at least 1, got X``
   * - w or l not a plain decimal number
     - ``cmim_bank: w must be a number in um, got 'X'``
   * - w or l below the kit's minimum
     - ``cmim_bank: w must be at least 2 um, got X``
   * - w or l above the kit's maximum
     - ``cmim_bank: w must be at most 30 um, got X``
   * - w or l not in 10 nm steps
     - ``cmim_bank: w must be a multiple of 0.01 um, got X``
   * - ring not 0 or 1
     - ``cmim_bank: ring must be 0 or 1, got 'X'``
   * - the kit's generator is not loaded
     - ``cmim_bank: the kit's cap_cmim generator is not loaded``
   * - the kit's generator drew another pitch
     - ``cmim_bank: the kit's cap_cmim array is X um wide, expected Y um``

nmos_mirror
-----------

A reference and one or more outputs of sg13_lv_nmos units. The units are drawn by the kit's Magic generator (``sg13g2::sg13_lv_nmos`` with one gate contact row on top and no guard ring) and placed by ``order::mirror``: every device has its centroid on the array centre, and one ring of dummy units surrounds the core. A core of one row has a dummy at each end only, because every unit of such a row already sees the same neighbours above and below it, and rows of dummies there would more than double the device count without evening out any unit. Each output has ``ratio`` times as many units as the reference, so the drawn current ratio is ``ratio`` exactly. The tail mirror of the mixer is nmos_mirror_tail, ``ref 1 ratio 20 w 10 l 0.3 nf 1``, one row of 21 single-finger units of 10 um with a dummy at each end. It replaced 42 units of two 2.5 um fingers inside 38 dummies, 160 transistors in the extracted block against 23, to cut the simulation time of the mixer (CI time budget, Device count). The array is one unit high, so every unit lies within the 20 um of the kit rule LU.b from the tie around it. nmos_mirror itself (``ref 2 ratio 10``) is the library's default size.

The wiring is the same for every unit. A Metal1 stub takes the gate row up to one of two Metal2 buses above the row (G, or S for a dummy), and a stub from each source and drain strip goes down to one of the buses below it (S, DREF, D1 and so on). A dummy has its gate, drain and source on S, so it is a shorted device that the sign-off LVS drops. The schematic lists every dummy. The buses run to 2 um Metal3 straps at the left, one a net, with the port labels at their lower ends.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - ref
     - 2
     - at least 1
     - reference units
   * - ratio
     - 10
     - at least 1
     - output units per reference unit
   * - outputs
     - 1
     - 1 to 8
     - output devices
   * - w
     - 2.5
     - at least 0.15, 5 nm grid
     - finger width in um
   * - l
     - 0.5
     - at least 0.13, 5 nm grid
     - gate length in um
   * - nf
     - 2
     - 1 to 20
     - fingers a unit
   * - ring
     - 1
     - 0 or 1
     - substrate ring around the array

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - G
     - Metal3
     - common gate; the reference is diode-connected outside the cell by joining DREF to G
   * - S
     - Metal3
     - common source, and every dummy terminal
   * - DREF
     - Metal3
     - reference drain
   * - D1 ... Dn
     - Metal3
     - output drains
   * - VSS
     - Metal1
     - ring and substrate (only with ring 1)

A set of counts that has no common centroid is refused before anything is drawn: two or more odd counts (``ref 3 ratio 3``, ``ref 1 ratio 1 outputs 2``), because only one device can take the centre cell. Lengths off the 5 nm grid, under the kit's minimum (w 0.15 um, l 0.13 um) or not numbers are refused, as are counts outside their ranges and unknown options.

The unit's strips are found from the kit generator's own labels in the saved unit cell (``NAME_unit``), so a change in the kit's unit geometry moves the wiring with it.

guard_ring
----------

A closed p+ substrate ring drawn by ``Ring`` as a cell of its own, centred on the origin. Its inner edge is ``width`` x ``height``.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - width
     - 20
     - at least 1.0, 5 nm grid
     - inner width in um
   * - height
     - 20
     - at least 1.0, 5 nm grid
     - inner height in um
   * - ring
     - 1.0
     - at least 1.0, 5 nm grid
     - ring width in um

The only port is VSS on Metal1. A ring has no devices, so neither signoff's LVS nor the kit's LVS deck can compare it (both are listed in signoff/pending). checks/ring_check.py stands in for them on every ringed cell in ``make check``. It finds the one Activ and pSD loop that carries contacts, and requires contacts and Metal1 on each of its four sides and the VSS label on that Metal1. With ``--within UM`` it also requires every npn13G2 emitter window (EmWind) to lie inside the ring's hole and within UM of the ring. ``make check`` holds every HBT leaf to 30 um, a distance chosen here so that no unit of the mixer's core sits further from a substrate tie than the middle of the 8-row pair does (25.7 um).

Cells
-----

Each cell has a build script in layout/cells and a schematic in schematic/, written by schematic/leaves.tcl, schematic/rppd_array.tcl or schematic/cmim_bank.tcl from the circuit alone, one instance a unit. Every cell is listed in signoff/mixer.toml and passes signoff's DRC and extraction in ``make check``. Every cell with devices passes signoff's LVS and the kit's KLayout LVS deck, and every ringed cell passes checks/ring_check.py. Outlines, areas, wiring capacitances and the typical values of the mixer's sizes are in doc/leaves.rst, which doc/leaf_table.py writes from that run.
