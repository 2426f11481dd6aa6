Gilbert up-conversion mixer
===========================

The mixer is a double-balanced Gilbert cell of npn13G2 transistors with resistive loads. It runs from 3.3 V (3.0 to 3.6 V) over -40 to 125 C and moves the baseband IF of the transmitter in Bluetooth Transmitter Design for IoT Nodes (sections 3.2 and 5.1) to the 2.400 to 2.485 GHz band. An IF pair of 64 units a side with rppd emitter degeneration drives a cross-coupled quad. The loads hang from a common node that a thick-oxide PMOS pass device and an error amplifier hold at the middle of the quad's collector window. The LO is terminated on chip and reaches the quad bases through cap_cmim coupling capacitors. The tail current is proportional to T/R, from a V_T ln 8 core over an rppd resistor, so the gain holds across temperature. The specification is signoff/mixer.limits.toml.

The schematic is schematic/mixer.spice, written by schematic/mixer.tcl from the leaf cells and the kit devices of the bias. The layout is not drawn yet, so every figure on this page is from the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VCC
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - ground and substrate
   * - IFP, IFN
     - input
     - baseband IF, DC-coupled, common mode 1.2 V, rated up to -10 dBm (100 mV peak differential)
   * - LOP, LON
     - input
     - LO, 0 dBm available from a 100 ohm differential source, AC-coupled and terminated on chip
   * - OUTP, OUTN
     - output
     - RF output, DC level set by the load node regulator, 100 fF to VSS on each side in every testbench

The block has no bias pin. Every bias level is made inside it.

Circuit
-------

.. list-table:: Signal path
   :header-rows: 1

   * - Part
     - Cell or device
     - Size
     - Value at typical
   * - IF pair
     - hbt_pair
     - 2 x 64 npn13G2, Nx=1
     - 1.6 mA a side
   * - Degeneration
     - rppd_array_degen
     - 20 units in parallel a side
     - 27.6 ohm a side
   * - Tail mirror
     - nmos_mirror_tail
     - sg13_lv_nmos, 2 reference and 40 output units, w=5u in 2 fingers, l=0.3u, 38 dummies
     - ratio 20
   * - Switching quad
     - gilbert_quad
     - 4 x 2 npn13G2, Nx=2
     -
   * - Loads
     - rppd_array
     - 2 units in parallel a side
     - 263 ohm a side
   * - LO termination
     - rppd_array_term
     - 26 units in parallel a side, LOP and LON to VSS
     - 21.2 ohm a side
   * - LO coupling
     - cmim_bank_lo
     - 2 x 18 um x 18 um a side, top plate on the base
     - 1 pF a side
   * - LO base bias
     - rppd_array_bias
     - 4 units in series a side
     - 4.7 kohm a side

The bias circuits are drawn from kit devices: npn13G2, rppd, cap_cmim, sg13_hv_pmos and sg13_hv_nmos, and sg13_lv_nmos where no terminal can see more than 1.2 V.

- **Core.** Two npn13G2 units (CORE_A) and 16 units (CORE_C), both diode-connected, are held at equal emitter-side voltages by a pair of thick-oxide NMOS devices under a PMOS mirror. The 8:1 density ratio puts V_T ln 8 across XRCORE (rppd, w=1u, l=8.8u, 2.33 kohm), so the core current is 23.1 uA at 27 C and proportional to T/R. Every other bias current is a PMOS copy of it.
- **Start-up.** A weak PMOS (w=0.5u, l=20u) pulls START high and XMSTART pulls the core's PMOS gates low until the core conducts. CORE_N then turns XMSTARTOFF on, which pulls START to VSS.
- **Reference level.** One core current into XRREF (l=54u) and a diode-connected unit gives REF, 1.06 V at typical. The length of XRREF is chosen for the least drift of REF over temperature, because the V_BE of npn13G2 falls only about 1 mV/K at these currents.
- **Tail.** Seven core currents feed the reference side of the tail mirror, so the tail is 140 core currents, 3.23 mA at typical by hand. Being proportional to T/R, it keeps r_e proportional to the resistors, so R_L / (R_E + r_e) does not move with temperature.
- **LO bias amplifier.** A thick-oxide NMOS pair compares REF with the mean of the two quad emitter nodes (QE_SENSE, through 5.2 kohm from each) and drives LOBIAS through an npn13G2 emitter follower (XQLB). The follower's collector sits on the load node, so that its V_CE stays near 0.6 V. The quad emitter node is therefore held at REF on average over the LO period, and its lowest level is some 70 mV lower.
- **Load node regulator.** A second thick-oxide pair compares a divided output common mode (OUT_SENSE, 78 kohm from each output and 38 kohm to VSS) with LOAD_TARGET, a divider between REF and the V_BE of a diode-connected unit (VBE). It drives the gate of 40 sg13_hv_pmos units (w=20u, l=0.5u) from VCC to LOAD, with a 1 pF Miller capacitor from gate to drain and 3.9 pF of decoupling on LOAD. The dividers set the output common mode at 1.53 REF plus half a V_BE, which is the quad emitter node plus half a quad V_BE plus a fixed part, the middle of the collector window.

The regulator takes its target from REF and VBE, not from the quad emitter node or LOBIAS. An earlier version took it from those nodes, and every mismatch sample of the feedthrough bench settled into a second operating point with the load node at 0.55 V, the follower saturated and the quad off, because with the load node low all of those nodes are low too.

Levels
------

These are the bias levels of the block, stated here once. The operating points are the ``op`` of the conversion bench, with the LO and IF at rest, in the make check of commit b37a762 on a clean clone.

.. list-table:: Rest levels on the schematic
   :header-rows: 1

   * - Level
     - typical
     - slow
     - fast
     - cold_high
   * - REF (V)
     - 1.062
     - 1.050
     - 1.075
     - 1.075
   * - Quad emitter node, mean of QEP and QEN (V)
     - 1.061
     - 1.046
     - 1.075
     - 1.074
   * - LOBIAS (V)
     - 1.882
     - 1.822
     - 1.939
     - 1.950
   * - Load node (V)
     - 2.456
     - 2.508
     - 2.434
     - 2.407
   * - Output common mode (V)
     - 2.029
     - 1.961
     - 2.081
     - 2.085
   * - Tail node (V)
     - 0.404
     - 0.488
     - 0.347
     - 0.345

The quad emitter node rides up by about 70 mV on average with the LO applied, so the lowest instantaneous level is its rest level. The largest IF pair V_BC, from the feedthrough bench at rated drive, is in the headroom table below.

Specification on the schematic
------------------------------

Every row is judged by signoff's ROW/schematic item on schematic/mixer.spice and its leaf schematics. The conversion figures are from the make check of commit b37a762 on a clean clone. The feedthrough and compression figures are from the make check of commit 31dc965 on a clean clone, whose schematic is the same. That run was stopped during the slow compression deck, because with the default solver one transient at slow took over 20 minutes, so the slow compression figures are not recorded here. The later run uses the KLU solver, which gave the same figures to every printed digit on the typical feedthrough run. Conversion gain and flatness are at an IF of -30 dBm, feedthrough and V_CE at the rated -10 dBm, compression at 2.4425 GHz. lo_feedthrough_dbc is judged over 40 mismatch samples at typical as well as at the four corners.

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - cold_high
   * - conversion_gain_db (dB)
     - at least 8
     - 9.89
     - 9.19
     - 10.49
     - 9.66
   * - gain_flatness_db (dB)
     - at most 1
     - 0.073
     - 0.087
     - 0.060
     - 0.087
   * - supply_current_ma (mA)
     - at most 6
     - 3.54
     - 4.11
     - 3.25
     - 2.47
   * - lo_feedthrough_dbc (dBc), no mismatch
     - at most -30
     - -73.8
     - -66.4
     - -80.7
     - -76.5
   * - hbt_vce_max_v (V)
     - at most 1.4
     - 1.330
     - 1.271
     - 1.331
     - 1.343
   * - output_p1db_dbm (dBm)
     - at least -12
     - 1.92
     - not recorded
     - 0.67
     - -0.46
   * - hbt_vce_sweep_v (V), stretch
     - at most 1.4
     - 1.397
     - not recorded
     - 1.350
     - 1.351
   * - LO at the quad bases (V peak differential)
     - about 0.3
     - 0.254
     - 0.272
     - 0.237
     - 0.270
   * - Gain at -10 dBm drive, 2.485 GHz (dB)
     - 
     - 9.43
     - 8.93
     - 9.77
     - 8.86
   * - 1-dB input (V peak differential)
     - 
     - 0.1408
     - not recorded
     - 0.1137
     - 0.1099

The area row waits for the layout. The noise figure row has no bench yet (study:noise_figure in signoff/pending).

.. figure:: mixer_gain.png

   Conversion gain at the three band points, IF at -30 dBm, each corner (written by bench/mixer/plot.tcl from the make check of commit b37a762 on a clean clone).

.. figure:: mixer_compression.png

   Conversion gain against output power at 2.4425 GHz, the four sweep runs and the confirming run at each corner, with the fitted 1-dB output power in the key (bench/mixer/plot.tcl, from the make check of commit 31dc965 on a clean clone, slow not recorded).

Headroom
--------

The table gives the largest instantaneous V_CE and V_BC of each HBT group over the whole feedthrough run at the rated -10 dBm drive, settling included, in the make check of commit 31dc965 on a clean clone. The bias group holds the core, reference, V_BE replica and LO bias follower units. The breakdown row holds V_CE to 1.4 V. V_BC of the quad and of the IF pair is held to 0.3 V here, so that neither saturates.

.. list-table:: Largest instantaneous voltages at -10 dBm IF drive (V)
   :header-rows: 1

   * - Group
     - typical
     - slow
     - fast
     - cold_high
   * - Quad V_CE
     - 1.330
     - 1.271
     - 1.331
     - 1.343
   * - IF pair V_CE
     - 0.761
     - 0.645
     - 0.841
     - 0.860
   * - Bias units V_CE
     - 0.752
     - 0.746
     - 0.817
     - 0.824
   * - Quad V_BC
     - 0.242
     - 0.221
     - 0.250
     - 0.260
   * - IF pair V_BC
     - 0.274
     - 0.277
     - 0.230
     - 0.252

LO feedthrough under mismatch
-----------------------------

The feedthrough bench runs at typical over the 40 fixed-seed mismatch samples of the sign-off, with every IF unit, quad unit, degeneration and load resistor and mirror unit its own instance. In the make check of commit 31dc965 on a clean clone the LO feedthrough of the 40 samples was -30.45 dBc at worst (sample 6), -55.76 dBc at best, -42.77 dBc on average, with a standard deviation of 5.47 dB. The worst sample meets the -30 dBc row with 0.45 dB to spare, which is less than the plan asks for, because the extracted devices draw again whenever the layout reorders them. Over the same samples the largest V_CE of any HBT was 1.394 V, and the largest IF pair V_BC 0.310 V, over the 0.3 V held here. The samples' rest levels are not printed, so how much of this comes from the reference level REF, which sets the quad emitter node and moves with mismatch, has not been separated.

With no mismatch and a known 1.6 mV differential IF offset at typical, the short form gives -30.35 dBc at 20 MHz and -30.37 dBc at 10 MHz (``signoff sim signoff/mixer.toml short_form_20m`` and ``short_form_10m``, ``--schematic --corner typical --samples 0``), against 2 V_os / V_IF = 0.032, -29.9 dBc, by hand.

Hand checks
-----------

``make mixer-hand`` (bench/mixer/hand_check.tcl) compares three typical figures of the sign-off run with hand values taken from the schematic's sizes. The core current is V_T ln 8 over the rppd hand value of XRCORE (260 ohm per square, 12 nm of width offset and 35 ohm um at each end), the tail is 140 core currents, R_L and R_E are the hand values of the leaf arrays, and the output pole comes from the output_pole bench, which ``make mixer-hand`` runs with signoff sim. The procedures and their tests are bench/mixer/hand.tcl and tests/mixer_hand.test.

.. list-table:: Typical figures against hand values
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand
     - Difference
   * - gain_2442_db (dB)
     - 9.922
     - 10.444
     - -0.522 dB
   * - op1db_dbm (dBm)
     - 1.920
     - 2.406
     - -0.486 dB
   * - supply_ma (mA)
     - 3.5424
     - 3.5343
     - ratio 1.0023

The simulated gain and supply current are from the make check of commit b37a762 on a clean clone, the 1-dB point from the make check of commit 31dc965 on a clean clone, and the pole (4.58 GHz) from ``signoff sim signoff/mixer.toml output_pole --schematic --corner typical --samples 0`` on the same schematic.

- The gain is (2/pi) R_L / (R_E + r_e), with r_e = V_T / (I_tail / 2), times the fundamental of a tanh pair at the measured LO amplitude on the bases over that of hard switching, times a single pole. Its limit is 1.5 dB.
- The 1-dB point is that of the degenerated pair alone, v = 2 V_T atanh(d / I_tail) + R_E d, where the fundamental of d falls 1 dB, taken to the output at the hand gain less 1 dB. Its limit is 1.5 dB.
- The supply current is the core current times the PMOS mirror branches, the tail and the two amplifier tails, plus the output sense divider at an output common mode of 2.0 V. Its limit is 5 %.

Testbenches
-----------

The testbenches are in bench/mixer. Each deck drives the IF from ideal sources with a common mode of 1.2 V and the LO from two 0.447 V sources in antiphase behind 50 ohm each, loads each output with 100 fF, starts from the operating point, settles for 20 ns and keeps one IF period of 100 ns with a largest step of 10 ps. The post scripts read the waveforms with the measurement package (doc/measure.rst).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - conversion
     - IF 10 mV peak differential; LO at 2.390, 2.4325 and 2.475 GHz
     - gain at each band point, gain_min_db, gain_flatness_db, supply_ma (mean VCC current over the window at 2.4425 GHz), lo_base_peak_v, and the rest levels of the table above
   * - feedthrough
     - IF 100 mV peak differential; LO at 2.475 GHz
     - lo_feedthrough_dbc, gain_db, vce_max_v over every HBT and by group, vbc_quad_max_v, vbc_pair_max_v
   * - compression
     - four runs at -6, -4, -2 and +1 dB about the expected 1-dB input (0.15 V peak differential), a quadratic fit of gain against drive squared inside ngspice, and a confirming run at the fitted 1-dB input; LO at 2.4325 GHz
     - op1db_dbm, ip1db_v, small_signal_db, vce_max_v over the sweep up to the confirming run
   * - output_pole
     - AC, a differential current into the outputs at 2.4425 GHz, LO and IF at rest
     - r_ohm and c_ff of the output half circuit, pole_ghz

The V_CE and V_BC probe pairs are listed in one ``set`` line of each deck, the quad first, then the IF pair, then the bias units.

Crossings
---------

Besides the four locked corners, the block is run at the crossings of the operating range: slow and cold (ss, wcs, 3.0 V, -40 C), fast and hot at both supplies (ff, bcs, 3.0 V and 3.6 V, 125 C), and resistors and capacitors at wcs against HBT and MOS at bcs and ff, and the reverse, each at 3.0 V and 3.6 V and at both -40 C and 125 C. Every crossing runs the conversion, feedthrough and compression benches and is held to every binding electrical row. A crossing that fails is mended and kept as a corner, or listed in signoff/pending. None has been run.

Start-up and MOS voltages
-------------------------

The core has a zero-current state, and it has the start-up circuit above. A start-up bench that ramps VCC from 0 V with every node discharged at every corner, and checks the tail current, the load node and LOBIAS at the end of the ramp and the largest V_CE of every HBT during it, does not exist yet. Nor does the table of the largest V_GS, V_GD and V_DS of every MOS device against the limits of SG13G2 Process Specification Rev. 1.2. Both stay under cell:mixer in signoff/pending. Every MOS device whose terminals can reach VCC is thick-oxide by construction. The sg13_lv_nmos devices are the tail mirror and the amplifier tails, whose drains sit below 0.6 V at every corner in the operating points above, and the amplifier bias diode.

Headroom at rest
----------------

The bias plan was sized from the V_BE of the units at their planned currents. The table gives the operating points of ``tclsh bench/study/vbe.tcl``, one diode-connected unit of each kind at each locked corner.

.. list-table:: V_BE at the planned currents
   :header-rows: 1

   * - Corner
     - Quad unit, Nx=2 at 1 mA (V)
     - IF unit, Nx=1 at 31.25 uA (V)
   * - typical
     - 0.844
     - 0.757
   * - slow
     - 0.773
     - 0.657
   * - fast
     - 0.889
     - 0.823
   * - cold_high
     - 0.909
     - 0.834

The quad collectors must stay within a window at every instant. Its floor is set by V_BC of 0.3 V at the LO peak and its ceiling by V_CE of 1.4 V from the lowest emitter level. Both edges move with the quad emitter node, so the window is about 1.55 V less the quad V_BE and half the LO at the bases, whatever the bias levels. The per-side collector swing at the rated drive is about 0.2 V times the gain in volts per volt, peak to peak. The gain spread across corners therefore has to stay small, and the collectors have to rest at the middle of the window at every corner, which is what the load node regulator does.
