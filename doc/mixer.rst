Gilbert up-conversion mixer
===========================

The mixer is a double-balanced Gilbert cell of npn13G2 transistors with resistive loads. It runs from 3.3 V (3.0 to 3.6 V) over -40 to 125 C and moves the baseband IF of the transmitter in Bluetooth Transmitter Design for IoT Nodes (sections 3.2 and 5.1) to the 2.400 to 2.485 GHz band. An IF pair of 64 units a side with rppd emitter degeneration drives a cross-coupled quad. The loads hang from a common node that a thick-oxide PMOS pass device and an error amplifier hold at the middle of the quad's collector window, following the quad emitter node. The LO is terminated on chip and reaches the quad bases through cap_cmim coupling capacitors. The tail current is proportional to T/R, from a V_T ln 8 core over an rppd resistor, so the gain holds across temperature. The bias levels are stated once, under Levels below. The specification is signoff/mixer.limits.toml.

The schematic is schematic/mixer.spice, written by schematic/mixer.tcl from the leaf cells and the kit devices of the bias. The layout is layout/cells/mixer.tcl (Layout below). Figures up to Hand checks are from the schematic unless a section says otherwise; from Layout on, each names the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VCC
     - supply
     - 3.0 to 3.6 V, rising from 0 V in 10 us or more
   * - VSS
     - ground
     - ground and substrate
   * - IFP, IFN
     - input
     - baseband IF, DC-coupled, common mode 1.2 V, rated up to -10 dBm (100 mV peak differential). The common mode rises with VCC at power-up and does not lead it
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
     - 20 units of 2 x 3.8 um in parallel a side
     - 26.3 ohm a side
   * - Tail mirror
     - nmos_mirror_tail
     - sg13_lv_nmos, 1 reference and 20 output units in one row, w=10u in 1 finger, l=0.3u, a dummy at each end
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
     - rppd_array_term4
     - two arrays a side, each of two resistors of four units (w 2, l 2.35) in parallel, 16 units in parallel a side, LOP and LON to VSS
     - 21.28 ohm a side by the hand value of Layout
   * - LO coupling
     - cmim_bank_lo
     - 2 x 18 um x 18 um a side, top plate on the base
     - 1 pF a side
   * - LO base bias
     - rppd_array_bias
     - 4 units in series a side
     - 4.7 kohm a side
   * - LO bias output
     - sg13_hv_pmos
     - 3 sources of w=10u, l=4u from VCC, and a follower of w=10u, l=0.5u to VSS
     - 3 core currents into LOBIAS

The bias circuits are drawn from kit devices: npn13G2, rppd, cap_cmim, sg13_hv_pmos and sg13_hv_nmos, and sg13_lv_nmos where no terminal can see more than 1.2 V.

- **Core.** Four npn13G2 units (CORE_A) and 32 units (CORE_C), both diode-connected, are held at equal emitter-side voltages by a pair of thick-oxide NMOS devices (w=40u, l=4u) under a PMOS mirror. The 8:1 density ratio puts V_T ln 8 across XRCORE (rppd, w=1u, l=8.8u, 2.33 kohm), so the core current is proportional to T/R (23.1 uA at 27 C by the levels below, with the earlier core of 2 and 16 units and NMOS of w=10u, l=1u). Every other bias current is a copy of it from a PMOS source of w=10u, l=4u on CORE_P. The sizes are those of core fix 6 of the IF transconductor study, where the V_T offset of the NMOS pair, added straight to the 42 mV of V_T ln 8 at -40 C, set most of the spread of the tail current and so of V_CE under mismatch.
- **Start-up.** Two weak PMOS devices in series (w=0.5u, l=20u each, gates on REF_D) pull START high, and XMSTART pulls the core's PMOS gates low until the core conducts. CORE_N then turns XMSTARTOFF on, which pulls START to VSS. Two devices in series with their gates on a V_BE node keep every gate and channel of the pull-up under the thick-oxide limit at 3.6 V; a single device with its gate on VSS had the whole supply across its gate.
- **Reference level.** One core current into XRREF (l=48u) and a diode-connected unit gives REF, 1.049 V at typical (Levels). The length sets the quad emitter node, which the LO bias amplifier holds 17 mV above REF at typical.
- **Tail.** Seven core currents feed the reference side of the tail mirror, so the tail is 140 core currents, 3.23 mA at typical by hand. Being proportional to T/R, it keeps r_e proportional to the resistors, so R_L / (R_E + r_e) does not move with temperature.
- **LO bias amplifier.** A thick-oxide NMOS pair compares REF with the mean of the two quad emitter nodes (QE_SENSE, through 5.2 kohm from each) and drives the gate of a thick-oxide PMOS source follower (XMLBF), whose source is LOBIAS. Three PMOS core-current sources (XMLBS) pull LOBIAS up, the follower sinks what the quad bases do not take. The quad emitter node is therefore held near REF on average over the LO period, and its lowest level is some 70 mV lower. An npn13G2 emitter follower stood here first. With its collector on the load node it needed the load node high to work (see below), and with its collector one V_BE below VCC it saw up to 1.69 V of V_CE during the supply ramp at cold_high, because LOBIAS comes up only once the amplifier is biased. LOBIAS now rises from the first core current, and no HBT of the LO bias is left.
- **Load node regulator.** A second thick-oxide pair compares a divided output common mode (OUT_SENSE, 78 kohm from each output and 38 kohm to VSS) with LOAD_TARGET, a divider between QE_SENSE and the V_BE of a diode-connected unit (VBE). It drives the gate of 40 sg13_hv_pmos units (w=20u, l=0.5u) from VCC to LOAD, with a 1 pF Miller capacitor from gate to drain and 3.9 pF of decoupling on LOAD. The dividers set the output common mode at 1.54 times the sensed quad emitter node plus half a V_BE, which is the quad emitter node plus half a quad V_BE plus a fixed part, the middle of the collector window.

The regulator takes its target from the sensed quad emitter node, as the plan's Revised bias section asks, so that the load node stays low while the LO bias is still coming up during a supply ramp. With the target taken from REF instead, the load node reached its level before the quad emitters did, and the quad saw 2.02 V of V_CE during the ramp at cold_high. A target from the quad emitter node needs LOBIAS to be independent of the load node. In an earlier version the LO bias follower's collector sat on the load node, and every mismatch sample of the feedthrough bench settled into a second operating point, with the load node at 0.55 V, the follower saturated and the quad off. With the load node low, all of those nodes are low too.

Levels
------

These are the bias levels of the block, stated here once; the other sections and the design review refer to this table. The operating points are the ``op`` of the conversion bench, with the LO and IF at rest, in the make check of commit e2cec75 on a clean clone (the same values to every printed digit as in that of 60638ed). The IF common mode is 1.2 V at every corner, set by the IF source.

.. list-table:: Rest levels on the schematic
   :header-rows: 1

   * - Level
     - typical
     - slow
     - fast
     - cold_high
   * - REF (V)
     - 1.049
     - 1.034
     - 1.064
     - 1.064
   * - Quad emitter node, mean of QEP and QEN (V)
     - 1.066
     - 1.050
     - 1.081
     - 1.081
   * - LOBIAS (V)
     - 1.887
     - 1.825
     - 1.945
     - 1.956
   * - Load node (V)
     - 2.428
     - 2.475
     - 2.412
     - 2.385
   * - Output common mode (V)
     - 2.002
     - 1.927
     - 2.059
     - 2.062
   * - Tail node (V)
     - 0.404
     - 0.488
     - 0.347
     - 0.345
   * - Tail current, from the start-up bench (mA)
     - 3.221
     - 3.762
     - 2.939
     - 2.231

The quad emitter node rides up by about 70 mV on average with the LO applied, so the lowest instantaneous level is its rest level. The largest IF pair V_BC, from the feedthrough bench at rated drive, is in the headroom table below.

Specification on the schematic
------------------------------

Every row is judged by signoff's ROW/schematic item on schematic/mixer.spice and its leaf schematics, in the make check of commit e2cec75 on a clean clone, with the 20 MHz short form (Long form, below), ngspice's KLU solver and the start values of bench/mixer/nodeset.spice. Conversion gain and flatness are at an IF of -30 dBm, feedthrough and V_CE at the rated -10 dBm, compression at 2.4425 GHz. lo_feedthrough_dbc is judged over 40 mismatch samples at typical as well as at the four corners.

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
     - 9.88
     - 9.19
     - 10.48
     - 9.66
   * - gain_flatness_db (dB)
     - at most 1
     - 0.075
     - 0.089
     - 0.062
     - 0.090
   * - supply_current_ma (mA)
     - at most 6
     - 3.61
     - 4.18
     - 3.31
     - 2.53
   * - lo_feedthrough_dbc (dBc), no mismatch, ideal IF drive
     - at most -30
     - -76.0
     - -70.2
     - -70.0
     - -72.7
   * - hbt_vce_max_v (V)
     - at most 1.4
     - 1.330
     - 1.263
     - 1.363
     - 1.349
   * - output_p1db_dbm (dBm)
     - at least -12
     - 1.93
     - 3.63
     - 0.68
     - -0.46
   * - hbt_vce_sweep_v (V), stretch
     - at most 1.4
     - 1.395
     - **1.412**
     - 1.382
     - 1.359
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
     - 9.76
     - 8.85
   * - 1-dB input (V peak differential)
     - 
     - 0.1410
     - 0.1859
     - 0.1139
     - 0.1101

The stretch row hbt_vce_sweep_v misses at slow by 12 mV: over the compression sweep the quad reaches 1.412 V in the confirming run at the 1-dB point. It gates nothing. The area row waits for the layout. The noise figure row has no bench yet (study:noise_figure in signoff/pending).

.. figure:: mixer_gain.png

   Conversion gain at the three band points, IF at -30 dBm, each corner (written by bench/mixer/plot.tcl from the make check of commit e2cec75 on a clean clone).

.. figure:: mixer_compression.png

   Conversion gain against output power at 2.4425 GHz, the four sweep runs and the confirming run at each corner, with the fitted 1-dB output power in the key (bench/mixer/plot.tcl, from the make check of commit e2cec75 on a clean clone).

Project rows
------------

signoff/mixer.toml adds rows of the project's own to the locked specification: the start-up bench's levels and stresses, the largest MOS terminal voltages, the V_BC of the quad and of the IF pair at rated drive, and the regulator's phase margin. They were stretch rows while the mixer had no layout, because signoff fails a gating row whose cell is not laid out and the locked open list takes no new row. Since the layout exists they gate, and every one of them is met after extraction (Rows after extraction, below). The MOS limits are the gate-source maxima of SG13G2 Process Specification Rev. 1.2 (sections 2.1, 2.2, 2.4 and 2.5): 1.65 V for the thin oxide (sg13_lv_nmos) and 3.3 V for the thick oxide (sg13_hv_nmos, sg13_hv_pmos). The same bounds are held here to V_GD and V_DS too; the specification itself gives only the gate-source maximum and a drain breakdown of at least 2.0 V (thin) and 5.3 V (thick). Figures are from the make check of commit e2cec75 on a clean clone. The start-up, stability and MOS figures are those of the 10 MHz benches to every printed digit, because the start-up and stability benches have no IF and the MOS maxima are set by the bias.

.. list-table:: Project rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - cold_high
   * - startup_tail_ma (mA)
     - 1.9 to 4.4
     - 3.221
     - 3.762
     - 2.939
     - 2.231
   * - startup_load_v (V)
     - 2.3 to 2.65
     - 2.428
     - 2.475
     - 2.412
     - 2.384
   * - startup_lobias_v (V)
     - 1.75 to 2.05
     - 1.887
     - 1.825
     - 1.945
     - 1.956
   * - startup_settle_v (V)
     - at most 0.01
     - 4e-8
     - 3e-8
     - 6e-7
     - 4e-7
   * - startup_vce_max_v (V)
     - at most 1.4
     - 0.946
     - 0.887
     - 0.987
     - 0.996
   * - startup_lv_vgs_v, _vgd_v, _vds_v (V)
     - at most 1.65
     - 0.501, 0.410, 0.501
     - 0.542, 0.331, 0.542
     - 0.464, 0.431, 0.464
     - 0.548, 0.515, 0.548
   * - startup_hv_vgs_v, _vgd_v, _vds_v (V)
     - at most 3.3
     - 2.550, 2.162, 2.910
     - 2.348, 1.999, 2.650
     - 2.784, 2.336, 3.244
     - 2.778, 2.363, 3.184
   * - conversion_lv_vgs_v, _vgd_v, _vds_v (V)
     - at most 1.65
     - 0.501, 0.097, 0.501
     - 0.542, 0.138, 0.542
     - 0.464, 0.117, 0.464
     - 0.548, 0.204, 0.548
   * - conversion_hv_vgs_v, _vgd_v, _vds_v (V)
     - at most 3.3
     - 2.550, 2.162, 2.911
     - 2.348, 1.999, 2.650
     - 2.784, 2.336, 3.244
     - 2.778, 2.363, 3.184
   * - quad_vbc_max_v (V)
     - at most 0.3
     - 0.269
     - 0.261
     - 0.264
     - 0.285
   * - pair_vbc_max_v (V)
     - at most 0.3
     - 0.251
     - 0.262
     - 0.241
     - 0.226
   * - regulator_phase_margin_deg (deg)
     - at least 45
     - 85.0
     - 85.9
     - 84.3
     - 85.8

Every project row is met at the four corners. The closest is the largest thick-oxide V_DS at fast, 3.244 V against 3.3 V: the amplifier bias source XMAMP, from VCC at 3.6 V to its diode at 0.36 V.

Headroom
--------

The table gives the largest instantaneous V_CE and V_BC of each HBT group over the whole feedthrough run at the rated -10 dBm drive, settling included, in the make check of commit e2cec75 on a clean clone. With the 20 MHz form the quad's largest V_BC comes at the first IF peak, about 12 ns into the run and inside the 20 ns of settling (0.269 V at typical, against 0.216 V over the rest of the run), and it is 0.02 to 0.03 V higher than with the 10 MHz form, whose first peak came at 25 ns. The bias group holds the core, reference and V_BE replica units. The breakdown row holds V_CE to 1.4 V, and the project rows hold V_BC of the quad and of the IF pair to 0.3 V, so that neither saturates.

.. list-table:: Largest instantaneous voltages at -10 dBm IF drive (V)
   :header-rows: 1

   * - Group
     - typical
     - slow
     - fast
     - cold_high
   * - Quad V_CE
     - 1.330
     - 1.263
     - 1.363
     - 1.349
   * - IF pair V_CE
     - 0.772
     - 0.657
     - 0.847
     - 0.869
   * - Bias units V_CE
     - 0.752
     - 0.655
     - 0.818
     - 0.824
   * - Quad V_BC
     - 0.269
     - 0.261
     - 0.264
     - 0.285
   * - IF pair V_BC
     - 0.251
     - 0.262
     - 0.241
     - 0.226

Bias across corners
-------------------

The design review of the revised bias plan (findings B1, B2 and S1) names three combinations outside the four locked corners. signoff/mixer_crossings.toml adds them as corners for ``signoff sim``; make check does not run them. Each figure below is from ``signoff sim signoff/mixer_crossings.toml BENCH --schematic --corner NAME --samples 0`` on the schematic of commit 60638ed, with the 10 MHz benches of that commit. They have not been rerun with the 20 MHz benches.

- **cross_b1**: MOS ss, HBT wcs, resistors and capacitors bcs, -40 C, 3.6 V (B1). Conversion gain 9.95 dB at its least and 0.065 dB flat, supply 3.02 mA; at rated drive the quad reaches V_CE 1.342 V and V_BC 0.236 V, the IF pair V_BC 0.245 V, LO feedthrough -72.5 dBc. Over the four corners and this crossing the least conversion gain runs from 9.19 dB (slow) to 10.49 dB (fast), a spread of 1.30 dB, and the gain at rated drive from 8.86 dB (cold_high) to 9.77 dB (fast). The collectors stay inside their window at all five: V_CE at most 1.358 V and V_BC at most 0.263 V.
- **cross_s1**: everything fast (ff, bcs), 125 C, 3.6 V (S1). supply_ma is 5.73 mA with every bias branch, under the 6 mA row; the tail is 5.14 mA. Conversion gain 10.01 dB at its least, quad V_CE 1.256 V at rated drive. With the tail mirror of commit 0b10057 the conversion bench there gives 5.78 mA and 10.03 dB (schematic of commit 87b7487).
- **cross_b2**: MOS ss, HBT wcs, resistors and capacitors bcs, -40 C, 3.0 V (B2), the pass device's case. The pass_device bench (bench/study/pass_device.cir) reads one of the 40 pass devices at the operating point: a V_DS of 0.707 V in magnitude against a saturation voltage of 0.216 V, 0.49 V of margin, at 2.39 mA through the 40. The amplifier device that pulls the pass gate down (XMLNY) has 1.74 V of V_DS against 0.088 V of saturation voltage, so its output reaches the 1.02 V of V_SG that the pass devices need. The load node sits at 2.29 V there, and rises 0.18 V per volt of supply over the last 0.3 V below 3.0 V. It follows the quad emitter node, and the core that sets that node has no cascode against the supply; how the 0.18 V/V divides between them was not measured. Since commit 0b10057 the pass device is 20 devices of 40 um in place of 40 of 20 um, and the same bench on that schematic (``signoff sim signoff/mixer_crossings.toml pass_device --schematic --corner cross_b2 --samples 0``) reads 0.703 V against 0.218 V, 0.485 V of margin, at 2.43 mA through the 20, with the amplifier device at 1.74 V against 0.088 V.

The start-up and stability benches were run at these three as well (same command form). The phase margin is 84.1 to 85.2 degrees at all three. Every start-up row holds at cross_b1. At cross_s1 the tail ends at 5.14 mA, above the 4.4 mA of the start-up window, which spans the four locked corners; the supply row holds there, and every other start-up row does too. At cross_b2 the load node ends at 2.29 V, under the 2.3 V of its window, and the largest V_CE during the ramp is 1.407 V, over 1.4 V, in the IF pair. Those runs are of the schematic of commit 60638ed. The extracted block of the present tree runs at these and the other crossings in Crossings below, where the start-up at cross_b2 ends with the load node at 2.336 V and puts 1.140 V across an HBT at most.

Start-up
--------

bench/mixer/startup.cir ramps VCC from 0 V to the corner's supply in 10 us, with the IF common mode coming up with it and the LO at rest, and holds it for 20 us. The transient starts from an operating point with VCC and the IF at 0 V, where every node is at 0 V; the post script (bench/mixer/startup.tcl) checks that the quad emitter node, the load node and LOBIAS are within 1 mV of 0 V at the first time point. The same deck first finds the settled operating point at the full supply, and the post script compares the mean of the last 1 us of the ramp with it (startup_settle_v). The tail current is the drop across the degeneration, V(EP) + V(EN) - 2 V(TAIL), over R_E, which the deck reads from a replica of the degeneration array carrying 1 mA at the same corner. The largest V_CE of every HBT and the largest magnitudes of V_GS, V_GD and V_DS of every MOS are read over the whole ramp, from the probe lists of bench/mixer/probes.spice. The deck uses gear integration; with the trapezoidal rule the ramp at cold_high stopped at 4.9 us with "timestep too small".

A supply ramp of 10 us or longer from 0 V, with the IF common mode rising with VCC, is the supported power-up of the block (Ports). Faster ramps, and an IF that leads the supply, are not supported: with a 1 us ramp, or with the IF at 1.2 V before a 10 us ramp, an HBT's V_CE exceeds 1.4 V while the bias comes up, because the load node follows VCC through the pass devices before the V_T ln 8 core has started (runs of this deck with the ramp or the IF source changed, outside make check).

The windows of the start-up rows are the spread of the four corners with room on each side: tail current 1.9 to 4.4 mA, load node 2.3 to 2.65 V, LOBIAS 1.75 to 2.05 V. The ramp reaches the operating point of its corner within 1 uV at all four (table above), so the reference leaves its zero-current state at every corner.

The tail figure is checked against a second simulation: bench/study/tail_current.cir sums the drain currents of the 40 output units of the tail mirror at the operating point (``signoff sim signoff/mixer.toml tail_current --schematic --samples 0``, schematic of commit ef2f490, which is that of 60638ed). It gives 3.2211, 3.7617, 2.9392 and 2.2306 mA at typical, slow, fast and cold_high, the start-up bench's figures to every printed digit. The same deck gives V_DS of XMAMP as 2.9099 V at typical and 3.2441 V at fast, against the start-up bench's largest thick-oxide V_DS of 2.910 and 3.244 V. With the tail mirror redrawn as 20 output units of one 10 um finger (commit 0b10057), the same deck gives 3.2678, 3.8112, 2.9817 and 2.2685 mA, 1.3 to 1.7 % more than with two 2.5 um fingers a unit. Both forms draw the ratio 20 exactly, so the difference is the unit's own, most likely its sensitivity to the 0.1 V between the reference's and the output's V_DS at l=0.3u, which was not separated. The start-up bench of that commit was not compared with it.

While the bias was being changed, design runs of this deck on the earlier schematics (not committed) showed why it is built as it is. With the load target taken from REF, the quad saw 2.02 V of V_CE at cold_high during the ramp. With the load target from the quad emitter node and an npn13G2 LO bias follower whose collector hung one V_BE below VCC, that follower saw 1.69 V. Both are gone in the schematic above.

Load-node regulator stability
-----------------------------

bench/mixer/stability.tcl is a signoff command bench. It writes a copy of the mixer in which the gate of the amplifier device that senses OUT_SENSE (XMLNX) is a port of its own, closes the loop at DC through 1 GH, drives that gate with a 1 V AC source through 1 F and reads the loop gain T = -V(OUT_SENSE) / V(gate) from 1 kHz to 10 GHz at 40 points a decade. The gate draws no current, so breaking the loop there leaves its impedances as they are. The figures are the loop gain at 1 kHz, the first 0 dB crossing and the least phase margin over every 0 dB crossing; tests/mixer_benches.test holds the measurement against the exact margin of a two-pole loop.

.. list-table:: Loop gain of the load-node regulator, with 3.9 pF on LOAD and the 1 pF Miller capacitor
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - cold_high
   * - Loop gain at 1 kHz (dB)
     - 69.9
     - 62.7
     - 72.0
     - 68.3
   * - Unity-gain frequency (MHz)
     - 3.53
     - 2.65
     - 4.41
     - 2.66
   * - Phase margin (degrees)
     - 85.0
     - 85.9
     - 84.3
     - 85.8

The loop has one 0 dB crossing at every corner. By hand, the Miller capacitor sets the unity-gain frequency at g_m k / (2 pi C_M): g_m of the sensing device is 51.9 uS at typical (its operating point in ngspice), k = 0.4915 is the OUT_SENSE divider (72.5 / (75 + 72.5) in squares), and C_M is the two 18 um x 18 um cap_cmim of the bank, 0.978 pF at the kit's 1.5 fF/um2 and 40 aF/um. That gives 4.15 MHz against 3.53 MHz simulated. The pass devices add their gate-drain overlap to C_M, 0.28 pF at the 0.35 fF/um of SG13G2 Process Specification Rev. 1.2 (section 2.5) over 800 um of width, and with it the hand value is 3.23 MHz.

LO feedthrough under mismatch
-----------------------------

The feedthrough bench runs at typical over the 40 fixed-seed mismatch samples of the sign-off. Every IF unit, quad unit, degeneration and load resistor and mirror unit is its own instance with no multiplier (tests/schematics.test counts them), so each draws its own mismatch. In the make check of commit e2cec75 on a clean clone the LO feedthrough of the 40 samples was -30.43 dBc at worst (sample 6), -55.96 dBc at best and -42.75 dBc on average, with a standard deviation of 5.45 dB. The worst sample meets the -30 dBc row with 0.43 dB to spare. That is less than the plan asks for, because the extracted devices draw again whenever the layout reorders them. Over the same samples the largest V_CE of any HBT was 1.381 V, and the largest V_BC was 0.289 V in the quad and 0.289 V in the IF pair.

.. figure:: mixer_feedthrough_hist.png

   LO feedthrough of the 40 samples at typical, in 2 dB bins (bench/study/mismatch.tcl).

.. figure:: mixer_offset_hist.png

   Input-referred IF offset of the same samples, in 0.2 mV bins (bench/study/mismatch.tcl).

The pair_offset bench (bench/study/pair_offset.cir) reads each sample's offset from its operating point. The collector currents of the 64 units of each IF pair side are summed at rest and with 1 mV of differential input, which gives the pair's rest imbalance and its transconductance, and their ratio is the input-referred offset. The same bench reads the quad's area imbalance from the mismatch draws of its eight units, as the area of Q1 and Q2 less that of Q3 and Q4 over the area of one transistor. The offsets have a standard deviation of 0.475 mV, inside the 0.49 mV that design review R6 sizes for.

bench/study/mismatch.tcl predicts each sample's LO feedthrough from both. From the offset it is the hand value of Hand checks below, 20 log10(2 V_os / V_IF) less the 0.454 dB of compression at rated drive. From the quad it is proportional to the imbalance, with the scale taken from the quad-area sweep at 0.75 and 1.25 of the area (Quad emitter fault below), -45.43 dBc at an imbalance of 0.25. The sweep grows much faster than that at larger errors, so only the small errors set the scale. A sample is led by one part where that part's prediction is at least 14 dB over the other's, because the other then moves the figure by less than 2 dB in any phase.

- The IF pair leads 19 samples, and 16 of them are within 2 dB of the prediction from the offset. Samples 4, 30 and 37 are 2.09 to 2.30 dB over it, which misses the 2 dB that this check allows. Over the 19 the figure lies 1.08 dB above the prediction on average, and in each of them the quad's prediction is at least 14 dB down, so the quad can add at most 1.6 dB. What adds the rest has not been traced to a part.
- The quad leads samples 5, 10, 13 and 27, where its prediction is 1.8, 0.4, 2.6 and 1.7 dB from the figure.
- The other 17 samples are mixed.
- The worst sample, 6, has the largest offset, 1.284 mV, and lies 1.83 dB over its prediction.

The table below is written by ``tclsh bench/study/mismatch.tcl feedthrough pair_offset quad_area conversion doc``, where the four folders are the bench folders of these runs: the feedthrough and conversion benches of the make check of commit e2cec75 on a clean clone, and ``signoff sim signoff/mixer.toml pair_offset --schematic --corner typical --samples 40`` and the quad-area sweep below, both on the tree of that commit. The script writes the histograms above from the same runs.

.. include:: mixer_mismatch_samples.rst

The same 40 seeds were run at slow and at cold_high outside make check, with ``signoff sim signoff/mixer.toml feedthrough --schematic --samples 40 --corner slow`` and then ``--corner cold_high`` on the tree of commit e2cec75. The row binds at both corners as well:

- At slow the LO feedthrough of the 40 samples runs from -54.37 to -27.35 dBc, -39.78 dBc on average, with a standard deviation of 5.45 dB. Samples 6 (-27.35 dBc) and 19 (-29.34 dBc) are over -30 dBc. The largest V_CE is 1.309 V, and the largest IF pair V_BC is 0.306 V, in sample 22.
- At cold_high it runs from -56.57 to -32.08 dBc (sample 6), -44.18 dBc on average, with a standard deviation of 5.36 dB. Samples 7, 14 and 20 exceed 1.4 V of V_CE, up to 1.419 V in sample 14, and the largest quad V_BC is 0.306 V, in sample 24.

Sample 6 is the worst at all three corners. With the 10 MHz benches of commit 60638ed the same seeds gave -27.44 dBc at slow and 1.423 V at cold_high, in the same samples.

LO feedthrough paths
--------------------

bench/study/paths.tcl runs the feedthrough deck on a copy of the extracted netlist with one numbered change (``signoff sim signoff/mixer.toml paths --corner slow --samples 0 --at case=N``): a capacitor from QEP or QEN to VSS, a DC source in series with the base of quad transistor Q1 (both units of collector OUTP, base LOBP and emitter QEP), or the LO sources scaled, by 1.1822 and 1.7733 to take the 0.2538 V peak at the quad bases that the conversion bench prints at slow to 0.3 and 0.45 V. The runs below are at slow, without mismatch, on the layout of commit 70d58d7 (the third floorplan of Area, before the trim below).

.. list-table:: LO feedthrough at slow without mismatch, extracted block of commit 70d58d7
   :header-rows: 1

   * - Change
     - LO feedthrough, dBc
     - Linear model, dBc
   * - none
     - -49.72
     - (reference)
   * - 2, 3, 4, 5, 6, 7 and 10 fF on QEP
     - -53.37, -55.99, -59.73, -66.27, -74.98, -63.48, -52.68
     - -53.35, -55.97, -59.73, -66.51, -81.27, -63.80, (fit)
   * - 2, 5 and 10 fF on QEN
     - -47.18, -44.39, -41.13
     - -47.16, -44.35, -41.05
   * - 1 and 2 mV in series with Q1's base
     - -49.81, -49.85
     -
   * - LO at 0.3 and 0.45 V at the bases
     - -48.32, -46.57
     -
   * - LO at 0.3 and 0.45 V, 6 fF on QEP (the null)
     - -68.82, -57.22
     -
   * - LO at 0.3 and 0.45 V, 1 fF on QEP (5 fF off the null)
     - -50.03, -48.50
     -

The capacitance path is linear. The LO of the block is a phasor that a capacitor on one quad emitter node moves along a line, so its size is proportional to the distance of the added capacitance from a null. paths::predict in bench/study/paths.tcl gives that model, and paths::null finds the null from the run with nothing added and one run past it; both have short tests in tests/studies.test against hand values. From the runs with 0 and 10 fF on QEP the null is 5.85 fF, and the model then meets every other run within 0.32 dB, on QEP and on QEN, except at the null itself, where a remainder of about -75 dBc lies across the line. The sensitivity is the reference over the null, 5.6e-4 of the wanted sideband a femtofarad, or -65.1 dBc a femtofarad, as the earlier runs on commit 395d1c1 found. The wiring's own imbalance is therefore worth 5.85 fF of capacitance missing on QEP.

The quad's own offset is not a path at this level: 1 and 2 mV in series with Q1's base move the LO by 0.09 and 0.13 dB, against the 12 dB a doubling that a second-order path would give only once it leads. More LO raises the capacitance path, by 1.4 and 3.1 dB at 0.3 and 0.45 V with the block as drawn and by 6.2 and 17.8 dB at the null, where the remainder across the line grows faster than the rest; 0.45 V also puts the quad's V_BC at 0.369 V, over 0.3 V. The LO at the bases stays as it is.

The layout now trims the two nodes: a Metal3 tab of QEP over a Metal2 plate on VSS, tied to the ring, stands left of QEP's strap under the pair (layout/cells/mixer.tcl). ``make mixer-caps`` gives QEP 66.18 fF to VSS against 60.30 fF without it, 5.89 fF more and 6.02 fF more in all; every other figure of the net tables moved by less than 0.08 fF (IFP's to VSS by the most), and the QEP to QEN difference to VSS in the table of Net budgets is now 8.29 fF, the trim's. Without mismatch the extracted block then gives -78.42, -75.35, -71.16 and -80.21 dBc at typical, slow, fast and cold_high (``signoff sim signoff/mixer.toml feedthrough --corner typical,slow,fast,cold_high --samples 0``), against -49.76 and -49.72 dBc at typical and slow without the tab, well inside the -45 dBc that the team aims for (fast and cold_high were not run without the tab on this floorplan; on commit 3a07ce1 they gave -50.3 and -51.1 dBc). At typical and slow the gain and the largest V_CE of those runs are those without the tab within 0.001 dB and 0.2 mV. Under mismatch the as-drawn figure was a phasor of about 3.3e-3 of the wanted sideband, so the trim moves a sample of -32 dBc (2.5e-2) by at most 1.2 dB either way; the worst samples are led by the pair's offset (LO feedthrough under mismatch), which the trim does not touch.

On the trimmed block, outside CI, the 40 fixed samples ran at slow and at cold_high (``signoff sim signoff/mixer.toml feedthrough --corner slow,cold_high --samples 40``) and samples 1 to 80 at typical (``--corner typical --samples 80``), on the tree committed with this section; every sample found its operating point.

.. list-table:: LO feedthrough under mismatch on the trimmed block, extracted
   :header-rows: 1

   * - Corner and samples
     - Worst, dBc (sample)
     - Mean, dBc
     - Standard deviation, dB
     - Over -30 dBc
     - Over -32 dBc
   * - typical, 1 to 40 (the sign-off's)
     - -31.85 (33)
     - -41.58
     - 6.55
     - 0
     - 1
   * - typical, 41 to 80
     - -30.97 (79)
     - -42.65
     - 6.97
     - 0
     - 2
   * - slow, 1 to 40
     - -28.69 (33)
     - -38.40
     - 6.42
     - 1
     - 5
   * - cold_high, 1 to 40
     - -33.86 (33)
     - -43.25
     - 6.49
     - 0
     - 0

Against the untrimmed block of commit 3a07ce1 (study:mismatch_extremes) the worst sample at slow is the same within 0.03 dB and one sample instead of two passes -30 dBc there; cold_high gains 0.85 dB and samples 41 to 80 at typical lose 0.31 dB. At cold_high the largest V_CE over the samples is 1.3407 V (sample 29), 59 mV inside 1.4 V, and the largest quad V_BC 0.284 V (sample 38), 16 mV inside 0.3 V against the 30 mV sought; at slow they are 1.2767 V and 0.237 V. The -32 dBc asked of the transconductor is met at cold_high only, as before the trim: the worst samples are led by the pair's offset, which the trim does not reach.

Mismatch of one group at a time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's models take their mismatch from agauss with a third argument of (mm_ok != 1 ? 0 : 1), so an instance can switch its mismatch off but cannot scale it, and ngspice then draws no number for it. bench/study/mismatch_kept.tcl therefore puts a twin in front of every device that it switches off, the same kit device with every terminal on VSS, which draws the numbers the device drew in the full sample, so that every later device keeps its own draw. For one sample the command runs the feedthrough deck once for each of twelve groups, each run with the mismatch of that group alone (``signoff sim signoff/mixer.toml mismatch_kept --corner slow --samples 0 --at sample=K``; signoff sim takes no single sample, so the command writes the sample's header itself, the kit's mismatch sections and seed K, as signoff does for sample K). The groups are found by connectivity in the extracted netlist: the IF pair (base on IFP or IFN), the degeneration, the quad, the loads, the LO termination, the tail mirror, and the rest of the bias by device type (npn13G2, thick-oxide MOS, rppd, sg13_lv_nmos). The cap_cmim instances set mm_ok inside their own body and keep their mismatch in every group. A sample whose operating point KLU does not find is run again with ngspice's own sparse solver.

Two checks hold the method. The run with every device's mismatch reproduces the feedthrough bench's own run of the same sample to the printed digit (sample 17: -29.05 dBc in both), and the command stops with an error unless the pair's area factors, read with ``show`` after the run, are the same in the run of the pair alone, where every device in front of the pair units has been switched off behind its twin, as in the full run.

The 8 worst of the 40 fixed samples at slow were run on the block with the shorter degeneration units of Rows after extraction. The table is ``tclsh bench/study/mismatch_kept.tcl table FOLDER`` over the runs' folder. Offset and capacitance difference are those of the pair's area factors, V_T ln of the IFP side's area over the IFN side's and 2.48 fF a unit (the kit's cbco, cjc and cjcp of an Nx=1 unit at zero bias) times the difference of the areas. The last two columns are the hand values of the two paths below.

.. list-table:: LO feedthrough at slow with the mismatch of one group, extracted block, dBc
   :header-rows: 1

   * - Sample
     - Offset, mV
     - C_QEP - C_QEN, fF
     - Every device
     - Pair
     - Quad
     - Degeneration
     - Bias rppd
     - No device
     - Offset path, hand
     - Capacitance path, hand
   * - 17
     - -1.41
     - -6.59
     - -29.05
     - -29.50
     - -53.12
     - -70.74
     - -71.99
     - -75.05
     - -31.42
     - -48.68
   * - 33
     - 1.23
     - 5.65
     - -29.52
     - -30.75
     - -42.15
     - -59.16
     - -76.64
     - -75.04
     - -32.65
     - -50.03
   * - 11
     - -0.90
     - -4.24
     - -29.62
     - -33.38
     - -37.08
     - -64.68
     - -76.39
     - -75.07
     - -35.31
     - -52.51
   * - 18
     - -1.05
     - -4.81
     - -30.93
     - -32.07
     - -45.69
     - -68.72
     - -71.96
     - -75.06
     - -33.98
     - -51.41
   * - 16
     - 1.11
     - 5.16
     - -31.54
     - -31.59
     - -50.02
     - -54.63
     - -72.64
     - -75.06
     - -33.49
     - -50.81
   * - 39
     - -0.98
     - -4.45
     - -32.21
     - -32.72
     - -57.81
     - -60.20
     - -73.90
     - -75.08
     - -34.63
     - -52.10
   * - 14
     - 0.91
     - 4.18
     - -32.78
     - -33.32
     - -57.79
     - -59.00
     - -72.74
     - -75.04
     - -35.22
     - -52.65
   * - 30
     - 0.36
     - 1.68
     - -33.06
     - -41.41
     - -36.63
     - -55.39
     - -74.86
     - -75.07
     - -43.31
     - -60.58

The loads, the LO termination, the tail mirror and the bias npn13G2, thick-oxide MOS and sg13_lv_nmos each stay between -72.77 and -76.13 dBc in every sample, at the level of the run with no device's mismatch (-75.04 to -75.08 dBc, the layout's own imbalance with the capacitors' mismatch), so they carry no path of their own. The IF pair leads in seven of the eight samples. The quad is a path of its own: alone it reaches -36.63 dBc in sample 30, where it leads, and -37.08 dBc in sample 11, where it adds to the pair's -33.38 dBc to give -29.62 dBc. Its mechanism has not been traced. It is not the quad's V_BE offset, which moved the LO by at most 0.13 dB in the paths study, and the kit's area factor also scales the quad's junction capacitances, resistances and transit charge, which the runs do not separate. The degeneration stays below -54.6 dBc.

The hand model of the LO is the sum of two paths of the pair: the offset path, 2 V_os / V_IF less the 0.454 dB of compression at the rated drive (Hand checks), and the capacitance path, 5.58e-4 of the wanted sideband a femtofarad of C_QEP - C_QEN (-49.72 dBc over the 5.85 fF null of the paths study at slow), times the pair's capacitance difference. Both paths grow with the same difference of the two sides' areas, so the capacitance path stays 17.2 to 17.5 dB under the offset path in every sample (4.6 fF a millivolt of offset at 125 C) and leads none. The offset path leads by the most in sample 39, where its hand value is -34.63 dBc against -32.72 dBc for the pair alone, 1.91 dB within the 3 dB that the model is held to. The pair alone lies 1.90 to 1.93 dB over the offset path's hand value in all eight samples. The capacitance path, coherent with the offset path because both come from the same area difference, can add up to 1.1 dB of that; the rest has not been traced to a part, as on the schematic (LO feedthrough under mismatch). The procedures (mismatchkept::predict, mismatchkept::model) have short tests in tests/studies.test against hand values.

Sample 22 found no operating point with KLU in the feedthrough bench at slow; its run of mismatch_kept tried the sparse solver for each group (LO feedthrough on the present block, below). The 8 samples above needed the sparse solver in 2 to 4 of their 12 group runs each.

Transconductor candidates after the group runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The group runs put the worst samples at slow on the pair's offset, with the quad second. The candidates of design review L3 were weighed against them.

- **The layout's imbalance trimmed.** Done in the layout (above); with no device's mismatch the block gives -75.06 dBc at slow. It does not touch the offset path, and the worst of the 40 samples at slow is -29.05 dBc (sample 17) in the draw of the present block.
- **npn13G2 pairs of 128 and 256 units a side, the collector window recentred.** Not rerun. The pair is eight rows of 16 units on a pitch of 6.7 by 7.11 um and sets the core's width, so 128 units a side take eight more rows, 56.9 um over the 127.26 um core, about 7,240 um2, which puts the block near 46,300 um2 against the 40,000 um2 of area_um2; 256 units a side take 24 more rows, about 21,700 um2. On the schematic they gave -27.82 (192 units) and -30.48 dBc (256 units) at slow, with the quad partly saturated (IF transconductor study).
- **An sg13_lv_nmos pair with its V_DS raised.** A longer channel at the same W/L puts more drain capacitance on the quad emitter nodes, already 833 fF for nmos400 at l=0.3 um, and the quad's V_BC rises by about 0.04 V for every 100 fF (IF transconductor study). A higher quad emitter node is bound by Revised bias of the plan (near 1.0 V, for the pass device's saturation at ss, -40 C and 3.0 V). A cascode was run instead: nmos400 with an sg13_lv_nmos cascode of w=330u, l=0.3u on each drain, the gates on CASC, one core current through an rppd of w=1u, l=100u above a diode-connected npn13G2, decoupled by a cap_cmim (``signoff sim signoff/mixer.toml candidate_offset --schematic --corner CORNER --samples 40 --at cascode=100``, bench/study/transconductor.tcl). Between the pair's sources, one V_GS under the 1.2 V IF common mode, and the quad emitter node there are only 0.26 to 0.35 V for both devices. CASC moves from 1.29 V at -40 C to 1.47 V at 125 C, and the pair sits at 0.045 to 0.14 V of V_DS, in triode, with 15.8 to 19.4 mS of G_m against 23 mS. The cascode's own threshold mismatch then reaches the current: the offset sigma over the 40 samples is 0.80, 0.74 and 0.96 mV at typical, slow and cold_high (0.28 mV by hand for the pair's threshold alone), against 0.47, 0.64 and 0.37 mV for the present pair, and the worst predicted LO is -29.93, -30.09 and -28.54 dBc. Its feedthrough, conversion and compression benches were not run, because its offsets alone are worse than those of the present pair.
- **Less emitter-node capacitance per unit of offset.** The pair's capacitance path stays 17 dB under its offset path in every sample, so it can move a worst sample by about 1 dB at most.
- **The quad.** Twice the quad units would lower the quad's own path by about 3 dB and add their junction capacitance to the emitter nodes. In sample 11, where both paths add, that moves the figure by about 0.5 dB. Not run.

.. list-table:: Transconductor candidates against the choice (-32 dBc at worst of 40 at typical, slow and cold_high)
   :header-rows: 1

   * - Candidate
     - Offset sigma, mV, typical / slow / cold_high
     - Worst LO at slow, dBc
     - Block area, um2
     - Run
   * - npn13G2, 64 units a side (present), trimmed
     - 0.474 / 0.640 / 0.369
     - -29.05 (extracted, sample 17)
     - 39,090
     - feedthrough --samples 40 on this block; offsets: candidate_offset on the schematic of commit 87b7487
   * - npn13G2, 256 units a side
     - 0.250 / 0.337 / 0.191
     - -30.48 (schematic)
     - about 60,800 (24 more rows of 16 units)
     - candidate_feedthrough on the schematic of commit 87b7487; area from the pair's pitch
   * - sg13_lv_nmos, 400 um2 a side
     - 0.558 / 0.545 / 0.641
     - -29.82 (predicted from the offsets)
     - not drawn
     - candidate_offset on the schematic of commit 87b7487
   * - sg13_lv_nmos, 400 um2 a side, cascoded
     - 0.802 / 0.741 / 0.955
     - -30.09 (predicted from the offsets)
     - not drawn
     - candidate_offset --at cascode=100 on the schematic of the tree committed with this section

No candidate inside the area row and the bias of the plan reaches -32 dBc at slow, so the present 64-unit pair stays. study:mismatch_extremes in signoff/pending keeps the figures, with three recorded attempts: the layout's imbalance trimmed (-29.05 dBc at slow, this block), the larger npn13G2 pairs (-30.48 dBc at slow for 256 units on the schematic, and out of the area row), and the sg13_lv_nmos pairs plain and cascoded (-29.82 and -30.09 dBc predicted from their offsets at slow).

LO feedthrough of the present block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pair unchanged, the block with the shorter degeneration units of Rows after extraction ran the 40 fixed samples at slow and at cold_high (``signoff sim signoff/mixer.toml feedthrough --corner slow --samples 40``, then ``--corner cold_high``) and samples 1 to 80 at typical (``--corner typical --samples 80``), on the tree committed with this section. Samples 1 to 40 at typical are those of the sign-off run of Rows after extraction.

.. list-table:: LO feedthrough under mismatch on the present block, extracted
   :header-rows: 1

   * - Corner and samples
     - Worst, dBc (sample)
     - Mean, dBc
     - Standard deviation, dB
     - Over -30 dBc
     - Over -32 dBc
   * - typical, 1 to 40 (the sign-off's)
     - -31.92 (17)
     - -42.04
     - 7.07
     - 0
     - 1
   * - typical, 41 to 80
     - -31.70 (66)
     - -44.20
     - 7.09
     - 0
     - 2
   * - slow, 1 to 40
     - -29.05 (17)
     - -38.95
     - 7.22
     - 3
     - 5
   * - cold_high, 1 to 40
     - -34.02 (17)
     - -43.61
     - 6.92
     - 0
     - 0

Sample 22 at slow found no operating point with KLU in the feedthrough bench, and found it with ngspice's own sparse solver in its run of mismatch_kept: -38.84 dBc with every device's mismatch, which the slow row of the table leaves out. Every other sample found its operating point with KLU. At cold_high the largest V_CE over the samples is 1.3358 V (sample 15), 64 mV inside 1.4 V, and the largest quad V_BC 0.2860 V, 14 mV inside 0.3 V against the 30 mV sought; at slow they are 1.2797 V and 0.2381 V, and at typical over samples 1 to 80 1.3406 V and 0.2630 V. The -32 dBc asked of the transconductor is met at cold_high only. lo_feedthrough_dbc holds at typical over all 80 samples and at cold_high, and misses at slow, where 3 of the 40 samples exceed -30 dBc.

IF transconductor study
-----------------------

Design review F1 asks for an IF transconductor whose worst sample of 40 stays at -32 dBc or less at typical, slow and cold_high. The candidates are the npn13G2 pair at 64, 128, 192 and 256 units a side and an sg13_lv_nmos pair of 200, 400 and 800 um2 a side. The study runs on copies of the schematic. bench/study/transconductor.tcl redraws the pair and its degeneration in a copy of the netlist that signoff sim gives it, with zero-volt sources in series with both collector or drain nodes, and runs a deck on the copy.

- Every npn13G2 pair keeps the 20 rppd units of 2 x 4 um a side, 27.6 ohm, because its gm follows its current and not its size. The resistors add 0.08 mV of offset sigma at 1.63 mA a side.
- The NMOS pairs are one device a side at l=0.3u in 10 um fingers, w=670, 1330 and 2670 um. Their gm at 1.63 mA and typical is 30.1, 35.9 and 41.1 mS (one device at a V_DS of 0.4 V), and each takes the degeneration that brings G_m to the npn13G2 pair's 23 mS: 54, 35 and 29 units a side (10.2, 15.8 and 19.0 ohm). The resistors then add 0.03 to 0.05 mV.

The offsets come from the operating-point deck bench/study/candidate_offset.cir, a DC sweep of 1 mV on IFP from rest, whose second point starts from the first. Its rest current over its transconductance is the input-referred offset, and the LO that this offset predicts is 20 log10(2 V_os / V_IF) less 0.454 dB of compression, the hand value of design review R5. With KLU the operating point was not found in 23 of the 840 runs, 9 at slow and 14 at cold_high and none at typical, so the command tries ngspice's own sparse solver second (sparse_retries), which found 22 of them. Sample 3 of the 64-unit pair at cold_high found none with either, and the table leaves it out. The runs were ``signoff sim signoff/mixer.toml candidate_offset --schematic --corner CORNER --samples 40 --at units=64,128,192,256`` and ``--at area=200,400,800``, on the schematic of commit 87b7487, and the table is ``tclsh bench/study/transconductor.tcl summary FOLDER...`` over their folders. The hand sigma is V_T x 0.1 x sqrt(2/N) for N npn13G2 units a side at the corner's temperature, and 3.9 mV um x sqrt(2/A) for an NMOS pair of A um2 a side, each with the resistors' share added.

.. list-table:: Input-referred offset of the 40 samples and the LO feedthrough it predicts
   :header-rows: 1

   * - Candidate
     - Corner
     - Sigma, mV
     - By hand, mV
     - Largest, mV (sample)
     - Worst predicted LO, dBc
     - Mean predicted LO, dBc
   * - npn64
     - typical / slow / cold_high
     - 0.474 / 0.640 / 0.369
     - 0.464 / 0.614 / 0.360
     - 1.281 / 1.730 / 0.984 (6)
     - -32.28 / -29.67 / -34.57
     - -46.12 / -43.51 / -48.36
   * - npn128
     - typical / slow / cold_high
     - 0.340 / 0.459 / 0.260
     - 0.334 / 0.439 / 0.258
     - 0.968 / 1.307 / 0.744 (31)
     - -34.71 / -32.11 / -37.00
     - -50.11 / -47.55 / -52.42
   * - npn192
     - typical / slow / cold_high
     - 0.312 / 0.420 / 0.240
     - 0.277 / 0.363 / 0.213
     - 0.938 / 1.261 / 0.721 (18)
     - -34.99 / -32.42 / -37.28
     - -51.07 / -47.91 / -53.33
   * - npn256
     - typical / slow / cold_high
     - 0.250 / 0.337 / 0.191
     - 0.243 / 0.318 / 0.187
     - 0.429 / 0.579 / 0.328 (11)
     - -41.79 / -39.19 / -44.12
     - -50.23 / -47.60 / -52.56
   * - nmos200
     - typical / slow / cold_high
     - 0.570 / 0.523 / 0.665
     - 0.390 / 0.390 / 0.389
     - 1.644 / 1.590 / 1.799 (19)
     - -30.12 / -30.40 / -29.33
     - -46.88 / -46.42 / -43.22
   * - nmos400
     - typical / slow / cold_high
     - 0.558 / 0.545 / 0.641
     - 0.279 / 0.280 / 0.278
     - 1.615 / 1.701 / 1.702 (19)
     - -30.27 / -29.82 / -29.81
     - -45.15 / -46.28 / -42.91
   * - nmos800
     - typical / slow / cold_high
     - 0.549 / 0.562 / 0.640
     - 0.203 / 0.204 / 0.199
     - 1.537 / 1.684 / 1.597 (19)
     - -30.70 / -29.91 / -30.37
     - -44.47 / -43.86 / -42.80

The npn13G2 pairs agree with their hand values within 2 to 16 % at every corner, and their offset grows with absolute temperature as V_T ln(A1/A2) does, by 1.33 from typical to slow. The hand check passes for them at typical and slow and fails for the three NMOS pairs, whose simulated sigma is 1.3 to 2.8 times the hand value and hardly falls with area. Sample 19 is the largest for all three, so the offset comes from outside the pair. The NMOS pair runs at a V_DS of only 0.27 V (nmos400 at typical, sample 1), because its source sits one V_GS of 0.40 V under the 1.2 V IF common mode while its drain is the quad emitter node at 1.07 V. At that V_DS its output conductance turns the difference of the two quad emitter nodes, which the quad's own V_BE mismatch sets (about 1.8 mV of sigma at typical), into a difference of drain current. The excess over the hand value, about 0.48 mV at typical for nmos400, corresponds to an intrinsic gain near 4. The hand value leaves that term out, and no NMOS pair of these sizes reaches -32 dBc from its offset alone.

The capacitance of each candidate on one IF input at 40 MHz and on one quad emitter node at 2.4425 GHz, from bench/study/candidate_caps.cir at typical with the pair's bias of the block, is 159, 315, 467 and 624 fF on the input and 196, 393, 583 and 781 fF on the emitter node for 64 to 256 npn13G2 units a side, and 785, 1345 and 2430 fF on the input and 428, 833 and 1634 fF on the emitter node for the three NMOS pairs. The NMOS pairs also move the tail: their sources sit 0.4 V higher, so the tail mirror's output runs at a larger V_DS and the pair current at typical is 3.82 mA against 3.26 mA (nmos400).

The two npn13G2 pairs with the best offsets, and the present 64 units for comparison, then ran the feedthrough bench over the 40 samples at the three corners (``signoff sim signoff/mixer.toml candidate_feedthrough --schematic --corner CORNER --samples 40 --at units=N``), and the conversion and compression benches at the four corners without mismatch (candidate_conversion and candidate_compression, ``--samples 0 --at units=64,192,256``), all on the schematic of commit 87b7487. The table is ``tclsh bench/study/transconductor.tcl feedthroughs candidate_feedthrough FOLDER...`` over those runs.

.. list-table:: npn13G2 pairs over the 40 samples on the schematic
   :header-rows: 1

   * - Units a side
     - Corner
     - Worst LO, dBc (sample)
     - Mean, dBc
     - Largest V_CE, V
     - Largest V_BC, quad and pair, V
   * - 64
     - typical / slow / cold_high
     - -30.44 / -27.36 / -32.11 (6)
     - -42.80 / -39.81 / -44.27
     - 1.3876 / 1.3152 / 1.4239
     - 0.293, 0.291 / 0.291, 0.306 / 0.309, 0.260
   * - 192
     - typical / slow / cold_high
     - -31.26 / -27.82 / -32.82 (34)
     - -42.98 / -39.61 / -44.08
     - 1.4124 / 1.3398 / 1.4264
     - 0.374, 0.302 / 0.390, 0.315 / 0.414, 0.263
   * - 256
     - typical / slow / cold_high
     - -33.89 / -30.48 / -35.67 (24)
     - -41.10 / -37.54 / -42.68
     - 1.4138 / 1.3419 / 1.4246
     - 0.418, 0.292 / 0.422, 0.302 / 0.464, 0.254

Sample 27 of the 192-unit pair at cold_high and sample 15 of the 256-unit pair at slow found no operating point, and the figures leave them out. The 64-unit pair is the block as drawn, and its worst samples equal those of the earlier schematic within 0.03 dB, because the pair is the first instance of the block and takes the first draws of each seed, which the redrawn tail mirror and pass device do not reach. It passes 1.4 V of V_CE at cold_high in sample 3 and 0.3 V of quad V_BC there.

.. list-table:: npn13G2 pairs without mismatch on the schematic, typical / slow / fast / cold_high
   :header-rows: 1

   * - Units a side
     - Least gain, dB
     - Output P1dB, dBm
     - Supply, mA
     - Pair area, um2
   * - 64
     - 9.93 / 9.23 / 10.53 / 9.71
     - 2.08 / 3.76 / 0.83 / -0.30
     - 3.66 / 4.23 / 3.36 / 2.57
     - 6,990
   * - 192
     - 9.87 / 9.29 / 10.41 / 10.21
     - 3.47 / over 5.2 / 2.00 / 1.55
     - 3.71 / 4.29 / 3.40 / 2.60
     - 20,088
   * - 256
     - 10.07 / 9.55 / 10.49 / 10.87
     - over 3.8 / over 5.4 / 2.53 / 1.60
     - 3.72 / 4.30 / 3.41 / 2.61
     - 26,178

The pair areas are the outlines of the ringless hbt_pair leaf that the generator draws for each count, without the degeneration array (2,138 um2 as drawn in the block). The NMOS pairs were not drawn, because the library has no generator for them yet; their gate areas alone are 400 to 1,600 um2 for the pair. Where a P1dB reads "over", the compression search, whose sweep is set for the 64-unit pair, ended 0.99 dB into compression at its largest drive and found no 1-dB point, and the figure is the output there.

No candidate meets the choice. The worst of 40 at slow is -30.48 dBc for 256 units and -27.82 dBc for 192, against -32 dBc, although their offsets alone predict -39.19 and -32.42 dBc. At 256 units the worst sample (24) is not the one with the largest offset (11), so mismatch outside the pair sets the LO there, within about 1.5 dB of the row at slow. The larger pairs also raise the gain at cold_high by 0.5 and 1.2 dB, and with it the swing: V_CE passes 1.4 V at typical and cold_high, and the quad's V_BC reaches 0.37 to 0.46 V at every corner, against 0.3 V. Their 20,000 to 26,000 um2 is twice the plan's RF core budget for the pair alone. The NMOS pairs fit the area but are held near -30 dBc by the quad's mismatch through their drain. The present 64-unit pair therefore stays, and study:mismatch_extremes in signoff/pending holds the figures. The mismatch outside the pair is the next lever: the group study below ranks it.

Without mismatch the quad's largest V_BC grows with the capacitance that the pair puts on the quad emitter nodes. The feedthrough bench at typical (``signoff sim signoff/mixer.toml candidate_feedthrough --schematic --corner typical --samples 0 --at units=64,128,192,256`` and ``--at area=200,400,800``, seven runs at once) gave:

.. list-table:: Candidates at typical without mismatch, rated IF drive
   :header-rows: 1

   * - Candidate
     - Emitter-node C, fF
     - LO feedthrough, dBc
     - Gain, dB
     - Largest V_CE, V
     - Largest quad V_BC, V
     - Analysis s
   * - npn64
     - 196
     - -75.86
     - 9.48
     - 1.332
     - 0.272
     - 23.5
   * - npn128
     - 393
     - -76.48
     - 9.47
     - 1.348
     - 0.313
     - 30.6
   * - npn192
     - 583
     - -70.32
     - 9.60
     - 1.351
     - 0.356
     - 46.7
   * - npn256
     - 781
     - -69.32
     - 9.87
     - 1.350
     - 0.395
     - 56.7
   * - nmos200
     - 428
     - -68.08
     - 9.69
     - 1.361
     - 0.336
     - 14.0
   * - nmos400
     - 833
     - -65.68
     - 9.67
     - 1.367
     - 0.405
     - 13.4
   * - nmos800
     - 1634
     - -58.56
     - 10.42
     - 1.363
     - 0.500
     - 13.0

The quad's V_BC rises by about 0.04 V for every 100 fF on the emitter nodes, and already passes 0.3 V at 128 units a side, so any larger or NMOS transconductor needs the collector window moved or its capacitance kept off the quad emitter nodes. The NMOS pairs are cheap to simulate here only because the schematic draws each side as one device; extracted, every 10 um finger is a device of its own (doc/ci_budget.rst, Device count).

V_CE under mismatch at cold_high (design review F3) was traced with ``signoff sim signoff/mixer.toml mismatch_group --schematic --corner cold_high --samples 20 --at group=0,1,...,11``. bench/study/mismatch_groups.tcl keeps the mismatch of one group of devices and sets mm_ok=0 on every other kit device. ngspice draws no number for an agauss of zero sigma, so the devices of a group take other draws than in the full sample of the same seed. Each group's 20 samples are therefore fresh draws of that group alone: they rank the groups by the spread they cause, and cannot say which group led a given sample of the full run, such as samples 7, 14 and 20 of the earlier schematic. The capacitors keep their mismatch in every group.

.. list-table:: V_CE and LO over 20 samples at cold_high with one group's mismatch, schematic of commit 87b7487
   :header-rows: 1

   * - Group
     - Largest V_CE, V
     - Mean V_CE, V
     - V_CE sigma, mV
     - Worst LO, dBc
   * - every device
     - 1.4239
     - 1.3559
     - 25.2
     - -32.11
   * - core: PTAT core, reference, the core-current PMOS sources and the start-up
     - 1.4031
     - 1.3594
     - 30.5
     - -71.70
   * - tail mirror
     - 1.3640
     - 1.3514
     - 5.4
     - -72.18
   * - load regulator's amplifier
     - 1.3606
     - 1.3528
     - 4.2
     - -72.80
   * - target and sense dividers
     - 1.3600
     - 1.3520
     - 3.0
     - -69.89
   * - LO bias amplifier and follower
     - 1.3560
     - 1.3529
     - 1.3
     - -72.77
   * - V_BE replica
     - 1.3548
     - 1.3527
     - 1.2
     - -72.82
   * - loads
     - 1.3547
     - 1.3531
     - 0.8
     - -72.79
   * - quad
     - 1.3541
     - 1.3530
     - 0.7
     - -48.45
   * - transconductor: IF pair and degeneration
     - 1.3532
     - 1.3527
     - 0.3
     - -33.97
   * - LO termination and base bias
     - 1.3529
     - 1.3527
     - 0.1
     - -72.81
   * - pass device
     - 1.3527
     - 1.3527
     - 0.0
     - -72.83

The core group alone spreads V_CE about as much as every device together (20 samples give each sigma to about 16 %), and the transconductor and the quad hardly move it. The core sets the tail current through the tail mirror's reference, and with it the gain and the swing at the collectors: over the core group's 20 samples the gain spreads from 8.45 to 9.45 dB, and V_CE follows the swing. The LO feedthrough at cold_high comes from the transconductor, with the quad some 14 dB lower.

The core group was then split into its parts, 20 fresh samples each at cold_high on the same schematic (``--at group=13,...,19``), and the table is ``tclsh bench/study/transconductor.tcl feedthroughs mismatch_group FOLDER...`` over the runs' folders.

.. list-table:: V_CE and gain over 20 samples at cold_high with the mismatch of one part of the core, schematic of commit 03302b4
   :header-rows: 1

   * - Part
     - Largest V_CE, V
     - V_CE sigma, mV
     - Gain, dB
   * - core NMOS: the two hv_nmos of 10/1 um that set the voltage across the core resistor
     - 1.3861
     - 19.6
     - 8.49 to 9.29
   * - core HBTs: 2 and 16 npn13G2 units
     - 1.3799
     - 13.5
     - 8.71 to 9.22
   * - PMOS sources on CORE_P: the core mirror, reference, replica, tail, amplifier bias and LO bias sources
     - 1.3632
     - 6.5
     - 8.81 to 9.05
   * - core resistor
     - 1.3568
     - 2.2
     - 8.89 to 8.98
   * - reference resistor and HBT
     - 1.3552
     - 1.3
     - 8.93
   * - amplifier-bias NMOS
     - 1.3536
     - 0.7
     - 8.93
   * - start-up
     - 1.3527
     - 0.0
     - 8.93

The root sum of squares of the parts, 24.8 mV, is 19 % below the core group's 30.5 mV, about the scatter of a sigma from 20 samples. A hand check of the first two parts: the core current is Delta V_BE / R with Delta V_BE = V_T ln 8 = 41.7 mV at -40 C. The kit draws 7 mV / sqrt(W L in um2) of V_T for each hv_nmos, so the two 10 um2 devices put 3.1 mV of sigma in series with Delta V_BE, 7.5 % of the core current. Each npn13G2 unit spreads by 10 % of its area, so the 2 units of one side move their V_BE by 1.4 mV of sigma and the 16 of the other by 0.5 mV, 3.6 % of the core current. The hand ratio of the two, 2.1, stands against 1.45 from the V_CE sigmas of the runs; each sigma holds about 16 % of sampling scatter, so the ratio about 23 %, and the hand values leave out the gain's own compression of the swing. Both say the NMOS lead and the HBTs follow.

bench/study/core_fix.tcl resizes the core in a copy of the netlist, every device keeping its mismatch (``signoff sim signoff/mixer.toml core_fix --schematic --corner cold_high --samples 40 --at fix=N``). A resized device takes other draws than before, so each fix's 40 samples are a draw of their own. The table is ``tclsh bench/study/transconductor.tcl feedthroughs core_fix FOLDER...``.

.. list-table:: Core fixes over 40 samples at cold_high, schematic of commit 03302b4
   :header-rows: 1

   * - Fix
     - Largest V_CE, V (sample)
     - V_CE mean, V
     - V_CE sigma, mV
     - Largest V_BC, quad, V
     - Worst LO, dBc
     - Samples without an operating point
   * - 0: present design
     - 1.4239 (3)
     - 1.3498
     - 30.1
     - 0.3086
     - -32.11
     - none
   * - 1: core NMOS 20/2 um
     - 1.4017 (3)
     - 1.3380
     - 23.3
     - 0.3105
     - -32.13
     - none
   * - 2: core NMOS 40/4 um
     - 1.3897 (3)
     - 1.3324
     - 21.2
     - 0.3111
     - -32.14
     - 4 and 18
   * - 3: core HBTs 8 and 64 units
     - 1.4157 (25)
     - 1.3524
     - 27.3
     - 0.3001
     - -32.09
     - none
   * - 4: fixes 2 and 3
     - 1.3635 (25)
     - 1.3348
     - 14.6
     - 0.3003
     - -32.19
     - none
   * - 5: fix 2 and every PMOS source on CORE_P at 10/4 um
     - 1.3822 (3)
     - 1.3311
     - 19.6
     - 0.3110
     - -32.12
     - none
   * - 6: fix 5 and core HBTs of 4 and 32 units
     - 1.3653 (27)
     - 1.3339
     - 13.5
     - 0.3042
     - -32.20
     - none

Two samples of fix 2 found no operating point (the transient's operating point failed with too small a step after gmin and source stepping); the same seeds converge in fixes 4 to 6. A fix that does not converge for every seed is not taken.

Without mismatch (``--samples 0 --corner typical,slow,fast,cold_high --at fix=0,4,6``) the larger core NMOS move the core current a little, because their V_GS differs and the core mirror's two PMOS then see different V_DS:

.. list-table:: Fixes 0, 4 and 6 without mismatch, schematic of commit 03302b4 (gain in dB / largest V_CE / largest V_BC of the quad, V)
   :header-rows: 1

   * - Fix
     - typical
     - slow
     - fast
     - cold_high
   * - 0
     - 9.48 / 1.332 / 0.272
     - 8.98 / 1.264 / 0.263
     - 9.83 / 1.366 / 0.267
     - 8.93 / 1.353 / 0.287
   * - 4
     - 9.45 / 1.329 / 0.272
     - 9.07 / 1.274 / 0.259
     - 9.54 / 1.345 / 0.268
     - 8.73 / 1.334 / 0.288
   * - 6
     - 9.44 / 1.328 / 0.272
     - 9.07 / 1.274 / 0.259
     - 9.52 / 1.343 / 0.268
     - 8.71 / 1.333 / 0.288

Fix 6 is the one recorded for the design: it halves the V_CE sigma at cold_high (13.5 against 30.1 mV) and keeps the largest V_CE of 40 samples 35 mV inside 1.4 V, with 18 more HBT units where fix 4 needs 54. Of the 59 mV it gains on the present design, 43 mV come from the narrower spread (its largest sample sits 31 mV above the mean, against 74 mV) and 16 mV from a lower mean V_CE, which comes with 0.22 dB less gain at cold_high and 0.31 dB less at fast (and 0.09 dB more at slow). If the core resistor were trimmed to give back the present gain, the largest V_CE would sit near 1.3498 + 0.0314 = 1.381 V, 19 mV inside; this is an estimate, not a run. It goes into the schematic and the layout with the floorplan.

The V_BC side of the target is not met by any fix: the quad's largest V_BC over 40 samples stays at 0.300 to 0.311 V, because its spread comes from the load regulator's amplifier, the target and sense dividers and the tail mirror (groups 4, 6 and 9, 3.0 to 4.1 mV of sigma each), not from the core. Without mismatch the quad sits at V_CE 1.353 V and V_BC 0.287 V at cold_high, whose sum, 1.640 V, already equals 1.37 + 0.27 V. No position of the collector window therefore keeps 30 mV to both limits, even with no mismatch at all; only less swing (gain) or less LO at the bases would, and both rows are short already after extraction. The target stays listed under study:mismatch_extremes with these figures.

The present design, with the tail mirror and pass device of commit 0b10057, was run over the mismatch samples on the extracted block of commit 87b7487 outside make check, with ``signoff sim signoff/mixer.toml feedthrough --corner slow --samples 40``, ``--corner cold_high --samples 40`` and ``--corner typical --samples 80``. The redrawn devices draw every sample anew, so these are not the draws of the runs above. The table is ``tclsh bench/study/transconductor.tcl feedthroughs feedthrough FOLDER`` over copies of the runs' folders, with samples 41 to 80 copied apart.

.. list-table:: LO feedthrough and HBT voltages over the mismatch samples, extracted block of commit 87b7487
   :header-rows: 1

   * - Corner and samples
     - Worst LO, dBc (sample)
     - Mean, dBc
     - Sigma, dB
     - Over -30 dBc
     - Largest V_CE, V (sample)
     - Largest V_BC, quad and pair, V
   * - typical, 1 to 40
     - -28.82 (18)
     - -39.17
     - 6.05
     - 1
     - 1.3547 (34)
     - 0.249, 0.302
   * - typical, 41 to 80
     - -30.26 (67)
     - -39.33
     - 5.69
     - 0
     - 1.3335 (62)
     - 0.230, 0.275
   * - slow, 1 to 40
     - -25.67 (18)
     - -34.20
     - 4.59
     - 10
     - 1.2756 (34)
     - 0.242, 0.322 (18)
   * - cold_high, 1 to 40 but 8
     - -28.90 (18)
     - -36.24
     - 3.43
     - 1
     - 1.3892 (34)
     - 0.270, 0.269 (18)

Every sample at typical and slow found its operating point. At cold_high sample 8 found none ("Transient op failed, timestep too small" with KLU from the start values of bench/mixer/nodeset.spice), so the row's 40 samples at the extremes are one short there. At slow the mean is 5 dB worse than on the schematic, because the layout's own asymmetry, -37 dBc at slow without mismatch, adds to the LO of every sample. The IF pair's V_BC passes 0.3 V in sample 18 at slow.

The present design, with the core fix, the shielded quad and the capacitor banks over the rows, was run the same way on the extracted block of commit f2ce367. The resized and added devices draw every sample anew once more.

.. list-table:: LO feedthrough and HBT voltages over the mismatch samples, extracted block of commit f2ce367
   :header-rows: 1

   * - Corner and samples
     - Worst LO, dBc (sample)
     - Mean, dBc
     - Sigma, dB
     - Over -30 dBc
     - Largest V_CE, V (sample)
     - Largest V_BC, quad and pair, V
   * - typical, 1 to 40 (sign-off run)
     - -30.74 (38)
     - -41.00
     - 5.39
     - 0
     - 1.3072 (34)
     - 0.231, 0.268
   * - typical, 41 to 80
     - -31.84 (74)
     - -40.13
     - 5.73
     - 0
     - 1.3040 (66)
     - 0.236, 0.268
   * - slow, 1 to 40
     - -27.14 (38)
     - -36.81
     - 5.64
     - 2
     - 1.2464 (34)
     - 0.212, 0.270
   * - cold_high, 1 to 40
     - -30.83 (38)
     - -38.21
     - 3.56
     - 0
     - 1.3159 (32)
     - 0.260, 0.246

Every sample found its operating point at every corner. At cold_high the largest V_CE is 84 mV inside 1.4 V and the quad's largest V_BC 40 mV inside 0.3 V, so the 30 mV target of the core fix holds on the extracted block, where the gain is some 1.5 dB lower than on the schematic. The LO feedthrough still misses -32 dBc at all three corners, and misses -30 dBc in two samples at slow. An intermediate layout, with the core fix and the banks over the rows but without the quad's shields (commit cd00a14), gave -29.36 dBc (sample 25) at slow with sample 30 finding no operating point, and -32.47 dBc (sample 17) at cold_high with V_CE at most 1.3334 V (the same commands).

The block with the RF core placed by position and the pair's buses interleaved (commit 3a07ce1, Layout) was run the same way at slow and cold_high (``signoff sim signoff/mixer.toml feedthrough --corner slow,cold_high --samples 40``); its typical samples 1 to 40 are those of the sign-off run. The new layout numbers the extracted devices afresh, so every sample is drawn anew; the layout's own LO feedthrough without mismatch is -49.5 dBc at slow, against -41.2 dBc on the row layout.

.. list-table:: LO feedthrough and HBT voltages over the mismatch samples, extracted block of commit 3a07ce1
   :header-rows: 1

   * - Corner and samples
     - Worst LO, dBc (sample)
     - Mean, dBc
     - Sigma, dB
     - Over -30 dBc
     - Largest V_CE, V (sample)
     - Largest V_BC, quad and pair, V
   * - typical, 1 to 40 (sign-off run)
     - -31.23 (13)
     - -40.48
     - 6.76
     - 0
     - 1.3369 (34)
     - 0.252, 0.277
   * - typical, 41 to 80
     - -31.28 (79)
     - -44.05
     - 7.83
     - 0
     - 1.3342 (61)
     - 0.252, 0.266
   * - slow, 1 to 40
     - -28.72 (13)
     - -37.28
     - 5.57
     - 2
     - 1.2802 (34)
     - 0.233, 0.278
   * - cold_high, 1 to 40
     - -33.01 (13)
     - -41.93
     - 6.57
     - 0
     - 1.3480 (5)
     - 0.283, 0.255

Every sample found its operating point. The LO feedthrough meets -32 dBc at cold_high now and misses it at typical and slow, and at slow two samples stay over -30 dBc. With the higher gain the outputs swing further: at cold_high the largest V_CE is 52 mV inside 1.4 V, but the quad's largest V_BC is 0.283 V, 17 mV inside 0.3 V, so the 30 mV target of the core fix no longer holds for V_BC. Samples 41 to 80 at typical come from ``signoff sim signoff/mixer.toml feedthrough --corner typical --samples 80`` on the same block, whose samples 1 to 40 repeat the sign-off run's to the printed digit; the table takes them from copies of the run's folders, 41 to 80 apart.

Quad emitter fault
------------------

One wrong emitter count in the quad is the layout error that the feedthrough row has to catch (design review R7). The quad_area bench (bench/study/quad_area.tcl) copies the netlist with quad transistor Q1 redrawn for a given number of emitters, where the design has four (two units of Nx=2), and runs the feedthrough deck on the copy. The table is from ``signoff sim signoff/mixer.toml quad_area --schematic --samples 0 --at emitters=1,2,3,4,5,6`` on the tree of commit e2cec75, with no mismatch. At one emitter the second unit is removed, and at three and five the units have one and two, or three and two, emitters.

.. list-table:: LO feedthrough against the emitter area of quad transistor Q1 (dBc)
   :header-rows: 1

   * - Area ratio
     - typical
     - slow
     - fast
     - cold_high
   * - 0.25
     - -20.45
     - -14.01
     - -25.77
     - -24.56
   * - 0.5 (the fault)
     - -32.21
     - **-26.64**
     - -36.76
     - -34.74
   * - 0.75
     - -42.86
     - -38.10
     - -46.80
     - -44.76
   * - 1 (the design)
     - -75.97
     - -70.20
     - -70.01
     - -72.69
   * - 1.25
     - -49.09
     - -44.69
     - -53.12
     - -49.85
   * - 1.5
     - -45.22
     - -41.55
     - -48.70
     - -46.21

At the design's area the bench gives the feedthrough bench's figures of the make check of commit e2cec75 to every printed digit. With the 10 MHz benches, on the tree of commit c3b2446, the bench at half the area and the feedthrough bench on the schematic patched with the fault below gave the same four figures, -32.193, -26.553, -36.855 and -34.591 dBc. A smaller transistor costs far more than a larger one, and the figure grows much faster than the area error. Capacitance alone does not explain it. Half the collector-base capacitance of Q1 is about 1.9 fF at the kit's model values, and at 0.127 V of LO on each base it puts 3.7 uA at 2.465 GHz into OUTP, against 1.43 mA in the wanted sideband (2/pi G_m V_IF with G_m = 22.4 mS), which is -52 dBc. The larger effect is a difference of switching time between the two halves of the quad, because Q1 then runs at twice the current density of the others. A difference dt between the mean switching times of the halves gives an LO tone of (4/pi) I_side omega dt against that sideband, 2 I_side omega dt / (G_m V_IF), so -32.2 dBc at typical corresponds to about 1.1 ps. That delay was not read from the simulation.

The fault itself is the quad_emitter_shrunk entry of signoff/mixer.toml. Its patch (tests/faults/quad_emitter_shrunk.patch) sets both units of Q1 to one emitter in the quad's schematic and draws them with one emitter in the layout, centred where the two-emitter unit has its middle, so that LVS of the patched copy still matches. The build step remakes build/gds/mixer.gds, and signoff's faults check reruns the lo_feedthrough_dbc row on the extracted copy, which simulates its 40 mismatch samples at typical. In the sign-off run of Rows after extraction the check caught it: 30 of the 40 samples exceed -30 dBc with the fault, the worst being -23.50 dBc in sample 30 and the mean -28.43 dBc, where the clean block's worst is -32.45 dBc and its mean -39.15 dBc. On the schematic, in the make check of commit e2cec75, six samples exceeded -30 dBc (samples 18, 19, 23, 26, 28 and 33), the worst -25.61 dBc in sample 19. The extracted block, whose wiring alone gives -43.4 dBc at typical without mismatch, catches the fault in more samples. How the layout's asymmetry and the area error combine was not studied.

Long form
---------

The benches run a short form of the transmitter's IF. The thesis moves a 320 kHz IF, the channel offset of Bluetooth Transmitter Design for IoT Nodes (section 5.1), and the long form (bench/study/long_form.cir) runs one whole 3.125 us period of it at typical. The short forms at 10 and 20 MHz are the same deck with one period of their own IF. All three carry a known 1.6 mV differential IF offset and no mismatch, so that the LO tone lies near -30 dBc and not at the level of numerical noise (design review R5), and bench/study/offset.tcl reads each over its last IF period with the measurement package. The runs are ``signoff sim signoff/mixer.toml BENCH --schematic --corner typical --samples 0`` for the benches long_form, short_form_10m and short_form_20m, on the schematic of commit c3b2446, which is that of 60638ed. The CPU times are the user time of each signoff sim, with other simulations on the same cores.

.. list-table:: Short forms against the long form, typical, 1.6 mV IF offset
   :header-rows: 1

   * - Form
     - Gain at -10 dBm (dB)
     - LO feedthrough (dBc)
     - CPU time
   * - long, 320 kHz
     - 9.4368
     - -30.416
     - 3802 s
   * - short, 10 MHz
     - 9.4326
     - -30.374
     - 148 s
   * - short, 20 MHz
     - 9.4252
     - -30.351
     - 101 s

The 20 MHz form differs from the long form by 0.012 dB of gain and 0.065 dB of LO feedthrough, inside the 0.2 dB and 1 dB that the plan allows (Gilbert up-conversion mixer and SG13G2 RF cell library, sections Benches and CI time), so the conversion, feedthrough and compression benches run at 20 MHz.

On the schematic of commit 0b10057, with the tail mirror and the pass device redrawn, the same runs gave 9.4954 dB and -30.402 dBc for the long form in 1,276 CPU s, 9.4836 dB and -30.338 dBc at 20 MHz, and 9.4859 dB and -30.468 dBc with the short form at 40 MHz (short_form_40m). The 40 MHz form agrees with the long form as well, but it reads the largest V_CE 13 mV lower on the extracted block, so the row benches stay at 20 MHz (CI time budget, Bench levers).

On the extracted block of the tree committed with the noise bench, ``signoff sim signoff/mixer.toml long_form --corner typical --samples 0`` gave 8.4955 dB of gain and -30.419 dBc of LO feedthrough in 1,403 s of user CPU time (1,395 s of ngspice analysis, 23 minutes 28 seconds on one core of its own), and short_form_20m 8.4822 dB and -30.330 dBc in 25.3 s of analysis. The short form lies 0.013 dB under the long form's gain and 0.089 dB over its LO feedthrough, inside the 0.2 dB and 1 dB held, so the 20 MHz benches stand after extraction as well.

Noise figure
------------

ngspice has no periodic noise analysis, so bench/mixer/noise.cir freezes the LO. A floating source between the quad bases (LOBP and LOBN) holds their difference at the LO's instantaneous value, V_b cos(phi), at 16 phases over half an LO period (the other half mirrors it), and at each phase the operating point is found and ``.noise`` gives the differential output noise density at 1 MHz, inside the IF band, with each device's share. V_b is the peak difference that the 0 dBm LO source puts on the bases, read at 2.4225 GHz by a small-signal run of the same deck before the source is closed. The source carries a 1e12 ohm resistor in series during that run and 1 mOhm after it. Averaged over the phases, a white noise source's output density is its time average, which by Parseval folds in every sideband of the LO, so the ratio of the total to the two 50 ohm IF source resistors' share is a double-sideband noise figure in which the source and every other device fold alike. The bench prints it as nf_db.

The method leaves three things out. The frozen circuit does not see the LO network's own noise, which the floating source shorts; in the block the 1 pF coupling capacitors and the 21 ohm terminations shunt it at the LO frequency. It has no memory, so the emitter-node capacitance's part in the switching is missed. And flicker noise at 1 MHz is counted but not that at the 320 kHz of the thesis's IF. The bench runs with ngspice's own sparse solver, because its noise analysis does not run with KLU.

.. list-table:: Noise figure of the extracted block, ``signoff sim signoff/mixer.toml noise --corner typical,slow,fast,cold_high --samples 0``
   :header-rows: 1

   * - Corner
     - nf_db (dB)
     - Output noise (nV/sqrt(Hz), differential)
     - LO peak difference at the bases, small signal (V)
   * - typical
     - 3.91
     - 10.82
     - 0.236
   * - slow
     - 4.72
     - 12.99
     - 0.253
   * - fast
     - 3.36
     - 9.26
     - 0.220
   * - cold_high
     - 3.86
     - 9.58
     - 0.252

The small-signal LO at the bases is within 0.4 % of the 0.237 V that the conversion bench reads at typical in its transient. On the schematic of the same tree the bench gives 3.84 dB at typical. The stretch row noise_figure_db (at most 10 dB) is met at every corner. The thesis's mixer reached 15.8 dB (Bluetooth Transmitter Design for IoT Nodes), a reference only, since its definition and source are not those of this bench.

The hand value (hand::noise in bench/mixer/hand.tcl) adds the parts below as differential output current densities, each over the source's. The IF side reaches the output through the pair's transconductance 1 / (R_E + r_e' + r_e) times the time average of tanh^2(v / 2 V_T) over the LO; the quad adds the partition noise of each switching pair, 2 q I_e sech^2(v / 2 V_T), and its base resistance through the pair's slope I_e / 2 V_T sech^2(v / 2 V_T), each averaged over the LO. The device values are the kit's VBIC parameters at typical: per npn13G2 unit of Nx=1, 108 ohm of base resistance (rbx + rbi), 28.5 ohm of emitter resistance and beta 253 (is over ibei), and 28 ohm of base resistance per quad transistor of two Nx=2 units. ``make mixer-hand`` compares it with the sign-off's typical run (Hand checks): 3.63 dB by hand against 3.91 dB simulated, within the 1.5 dB held.

.. list-table:: Noise budget by hand at typical, each part over the IF source's
   :header-rows: 1

   * - Part
     - Share
   * - IF source, 2 x 50 ohm
     - 1.000
   * - degeneration, 2 x 26.3 ohm
     - 0.526
   * - quad base resistance
     - 0.218
   * - IF pair: base and emitter resistance, shot noise of collector and base
     - 0.209
   * - quad partition noise
     - 0.190
   * - loads, 2 x 263 ohm
     - 0.162
   * - total, 3.63 dB
     - 2.306

The degeneration is the largest part after the source. It sets the gain's tracking over temperature and the 1-dB point, so it stays.

Hand checks
-----------

``make mixer-hand`` (bench/mixer/hand_check.tcl) compares four typical figures of the sign-off run with hand values taken from the schematic's sizes. The core current is V_T ln 8 over the rppd hand value of XRCORE (260 ohm per square, 12 nm of width offset and 35 ohm um at each end), the tail is 140 core currents, R_L and R_E are the hand values of the leaf arrays, and the output pole comes from the output_pole bench, which ``make mixer-hand`` runs with signoff sim on the extracted block, as the sign-off now runs the other benches. The procedures and their tests are bench/mixer/hand.tcl and tests/mixer_hand.test. The figures below are from ``make mixer-hand`` after the sign-off run of Rows after extraction (below), on the same tree. The schematic's figures of the make check of commit e2cec75, with the degeneration units of 2 x 4 um, were 9.917 dB against 10.443, 1.930 dBm against 2.405 and 3.6131 mA against 3.6032, with the pole at 4.58 GHz.

.. list-table:: Typical figures after extraction against hand values
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand
     - Difference
   * - gain_2442_db (dB)
     - 8.990
     - 9.804
     - -0.814 dB
   * - op1db_dbm (dBm)
     - 1.342
     - 1.435
     - -0.093 dB
   * - supply_ma (mA)
     - 3.6202
     - 3.6032
     - ratio 1.0047
   * - nf_db (dB)
     - 3.914
     - 3.628
     - +0.287 dB

- The gain is (2/pi) R_L / (R_E + r_e), with r_e = V_T / (I_tail / 2), times the fundamental of a tanh pair at the measured LO amplitude on the bases (0.237 V peak after extraction) over that of hard switching, times a single pole (3.231 GHz from the output_pole bench on the extracted block, 259.5 ohm and 189.8 fF). Its limit is 1.5 dB. The gain at 2.4425 GHz lost 1.19 dB on extraction (10.182 dB on the schematic of the same tree, Rows after extraction), and the hand value gives 0.90 dB of that from the lower pole and the smaller LO swing alone, with the schematic's pole of 4.58 GHz and its 0.254 V of LO.
- The 1-dB point is that of the degenerated pair alone, v = 2 V_T atanh(d / I_tail) + R_E d, where the fundamental of d falls 1 dB, taken to the output at the hand gain less 1 dB. Its limit is 1.5 dB.
- The noise figure is hand::noise of Noise figure above, at the LO amplitude that the noise bench reads itself. Its limit is 1.5 dB.
- The supply current is the core current times the PMOS mirror branches (among them the three LOBIAS sources), the tail and the two amplifier tails, plus the output sense divider at an output common mode of 2.0 V. Its limit is 5 %.

Three figures of the studies have hand checks of their own, outside ``make mixer-hand``.

- LO feedthrough (design review R5). A DC offset V_os reaches the LO frequency as the IF reaches each sideband but with twice the weight, so the LO tone is 2 V_os / V_IF against the sideband with no compression. At the rated drive the sideband's gain is compressed by C, the small-signal gain at 2.485 GHz less the gain at -10 dBm, while the offset sees the mean incremental gain over the IF swing, which a third-order compression lowers twice as much, so the ratio falls by C. ``tclsh bench/study/offset_hand.tcl`` reads the 20 MHz short form with its 1.6 mV offset (``signoff sim signoff/mixer.toml short_form_20m --schematic --corner typical --samples 0`` on the schematic of commit c3b2446) and the conversion bench at typical (make check of commit e2cec75 on a clean clone). The hand value is -30.351 dBc with C = 0.454 dB, and the short form gives -30.351 dBc, within 0.001 dB. Its limit is 1 dB. Without the compression term the hand value would be -29.90 dBc.
- The IF pair's transconductance, which the pair_offset bench uses to refer each sample's rest current to the input. The pair carries 3.229 mA at typical, so r_e = V_T / I_side = 16.01 ohm, and R_E is 26.30 ohm a side (20 rppd of 2 um by 3.8 um at their hand value of 526.1 ohm). 1 / (r_e + R_E) is 23.63 mS against 23.12 mS simulated (``signoff sim signoff/mixer.toml pair_offset --schematic --corner typical --samples 0`` on the tree committed with the shorter degeneration units of Rows after extraction).
- The quad area imbalance of the same bench is 0 with no mismatch. Over the 40 samples its standard deviation is 0.132 against 0.141 expected from eight units of 10 % area sigma, (sqrt(8) 0.1) / 2.

Testbenches
-----------

The testbenches are in bench/mixer. Each transient deck drives the IF from ideal sources with a common mode of 1.2 V and the LO from two 0.447 V sources in antiphase behind 50 ohm each, loads each output with 100 fF, starts from the operating point, settles for 20 ns and keeps one IF period of 50 ns at a 20 MHz IF with a largest step of 10 ps. The wanted outputs at 2.400, 2.4425 and 2.485 GHz come from LO frequencies 20 MHz below them. The long form at the 320 kHz IF of the thesis agrees with this short form (Long form, above). The decks that start from an operating point include the start values of bench/mixer/nodeset.spice, and every deck that reads device voltages includes the probe lists of bench/mixer/probes.spice. The post scripts read the waveforms with the measurement package (doc/measure.rst).

.. list-table:: Testbenches
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - conversion
     - IF 10 mV peak differential; LO at 2.390, 2.4325 and 2.475 GHz
     - gain at each band point, gain_min_db, gain_flatness_db, supply_ma (mean VCC current over the window at 2.4425 GHz), lo_base_peak_v, the rest levels of the table above, and the largest magnitudes of V_GS, V_GD and V_DS of each oxide over the three runs
   * - feedthrough
     - IF 100 mV peak differential; LO at 2.475 GHz
     - lo_feedthrough_dbc, gain_db, vce_max_v over every HBT and by group, vbc_quad_max_v, vbc_pair_max_v
   * - compression
     - four runs at -6, -4, -2 and +1 dB about the expected 1-dB input (2.75 V_T ln 8 from the core), a quadratic fit of gain against drive squared inside ngspice, and a confirming run at the fitted 1-dB input; LO at 2.4325 GHz
     - op1db_dbm, ip1db_v, small_signal_db, vce_max_v over the sweep up to the confirming run
   * - startup
     - VCC ramped from 0 V in 10 us and held 20 us, LO and IF at rest, gear integration
     - tail_ma, load_v, lobias_v, qe_v and supply_ma at the end of the ramp, tail_op_ma and settle_error_v against the operating point, vce_max_v by group, and the largest MOS terminal voltages of each oxide over the ramp
   * - stability
     - AC, loop broken at the gate of XMLNX (a command bench)
     - loop_gain_1k_db, unity_mhz, phase_margin_deg, crossings
   * - output_pole
     - AC, a differential current into the outputs at 2.4425 GHz, LO and IF at rest
     - r_ohm and c_ff of the output half circuit, pole_ghz

The studies in bench/study run only with ``signoff sim``: the long and short forms with a known IF offset, the feedthrough bench at a 40 MHz IF (feedthrough_40m, a CI-time lever that was measured and not taken, see the CI time budget), tail_current (the second simulation of the start-up bench's tail figure) and pass_device (the pass device's saturation margin, design review B2).

Layout
------

layout/cells/mixer.tcl draws every device of the schematic from the library's generators. The RF core is one cell, mixer_core, whose parts the script places by position; the bias band is placed and wired in rows by device_rows (see the library reference), with the core as its top row.

The core, from the bottom:

- the 38 bias npn13G2 units in one array of three rows of 13, 13 and 12 units on the pitch of the pair's units (cell mixer_hbt_bias, drawn in layout/cells/mixer.tcl), 21.3 um high: each row carries two of the nets CORE_C, CORE_A, REF_D and VBE, each on a collector track above the row and a base track below it, the four CORE_A units stand in the middle row mirrored about its centre, REF_D in the middle of the bottom row and VBE in the top row; a Metal3 strap of each net at the left goes down over the ring to Metal5 at the core's foot, and the emitters' tracks end on a VSS strap at the right that joins the ring;
- a Metal3 tab of QEP over a Metal2 plate on VSS, right of the bias HBTs and left of QEP's strap, which trims the wiring's imbalance of the two quad emitter nodes (LO feedthrough paths);
- a p+ bar on VSS across the ring;
- the IF pair, 64 units a side in 8 rows of 16 with its buses interleaved (library reference, hbt_pair), drawn mirrored, so that its collector and base straps stand at its right end and its emitter straps at its left end;
- a second p+ bar, with the two quad emitter nets above it on Metal4 runs of about 38 um from the pair's collector straps to the quad's emitter straps;
- the quad, centred on the core's axis, with the LO coupling banks beside it, LOP's at the left and LON's at the right, each over its side's termination of two arrays (rppd_array_term4);
- the top side of the ring, and above it the load, directly over the quad's output straps, the two output sense strings on either side of it (ten pieces of 15 um each), and the LO bias resistors at the left.

Two load decoupling banks stand over the pair, clear of the three risers that take LOAD, LOBIAS and OUT_SENSE on Metal5 from the top of the core straight down over the pair and the bias HBTs to its foot. The bias band below holds five rows, from the core down: the degeneration array with the two quad emitter sense resistors; the pass device as four devices of ten 20 um fingers, the tail reference and LO bias sources and the LO bias follower, under the LO bias amplifier's bank (one row of four capacitors of 20.9 by 15.5 um, 1,295.8 um2 against the 1,296 um2 of four 18 um squares, so that the bank is no higher than the pass devices; schematic/mixer.spice holds the same four units); the NMOS, each inside an open p+ tie, and the core resistor, under the Miller bank and the LO bias decoupling bank; the core, reference, replica and amplifier-bias sources, the error amplifiers' loads and the start-up pair; and the tail mirror with the reference, target and output divider strings.

The core ring with its two bars is one p+ piece with three holes, and the ring check (checks/ring_check.py, which measures each emitter from the box of its own hole) finds every emitter within 30 um of the ring or a bar. The HBT leaves are drawn without rings, so the core ring is the only loop round each npn13G2 (design review R4). The resistor arrays keep rings open by 1 um at the top, which tie their dummies to VSS but close no second loop, and the NMOS outside the ring sit in open ties of their own, because LU.b of the kit's deck asks for a p+ tie within 20 um of every n+ region.

What is not as the plan asks:

- The core is not a mirror image about one axis. The HBT leaves have all their collector and base straps at one end, so both LO straps of the quad lie at its left: LOBP reaches its strap from the left bank in about 10 um, and LOBN crosses over the quad on TopMetal1 from the right bank, about 44 um. The quad's emitter straps do not abut the pair's collector straps; they meet them through the two Metal4 runs over the pair's top edge.
- The LO bias resistors stand at the left of the load only. The two LO base nets leave them on Metal4 0.6 um apart for about 2.5 um, then LOBP turns away.
- IFP and IFN leave the pair's base straps on TopMetal2 and run over the bias band to the bottom edge, over no capacitor bank.
- OUTP and OUTN leave at the top edge 22 um apart on Metal4, with OUT_SENSE on Metal5 across both, not with VCC or LOAD between them. From the quad to the strings they run 2.2 um apart on Metal4 with a VSS shield between them, up from the quad's own shield strap.
- Two load decoupling banks stand over the IF pair, which the plan does not list among the places for them. Their bottom plates are on VSS and cover the pair's Metal2 buses, not its collector straps.

Long rppd resistors are drawn as strings of shorter ones: ROUTP and ROUTN as ten pieces of 15 um, ROUTB as five of 14.5 um, RTARGETR as eight of 11.75 um, RTARGETV as twenty of 14.5 um and RREF as four of 12 um. Both LVS decks merge a string into one resistor and compare its length, so the pieces add up to the schematic's length, each a whole multiple of 0.01 um, the step to which Magic reports lengths. Each joint adds 2 rz/w (140 ohm at w = 0.5 um, with the kit's rzspec of 35 ohm um) to the string, 1.5 to 2.0 % of each, and the two resistors of each divider gain within 0.3 % of each other.

The termination of each side is now two arrays of two resistors of four units of 2 x 2.35 um, 16 units in parallel, in place of 26 units of 2 x 4 um, so that it fits under its coupling bank; schematic/mixer.spice holds the same four arrays. By hand, with 260 ohm a square and 35 ohm um of head resistance at each end, a side is 21.28 ohm against 21.35 ohm before. The pass device's 20 fingers of 40 um are drawn as 40 fingers of 20 um, which both LVS decks merge to the schematic's total width.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Labelled on
   * - VCC
     - Metal5 strap of the bias band
   * - VSS
     - Metal5 strap of the bias band and Metal1 of the core ring
   * - IFP, IFN
     - TopMetal2 at the bottom edge
   * - LOP, LON
     - Metal5 at the left and right edges of the core
   * - OUTP, OUTN
     - Metal4 at the top edge, 22 um apart

The block has no bias pin. ``signoff run signoff/mixer.toml`` on the tree committed with this paragraph passed drc, lvs and pex of the mixer and both faults, the kit's KLayout LVS deck matched it (``make kit-lvs``), and the ring check (``make ring-check``) found one closed VSS ring in three holes with 182 emitters within 30 um of the ring or a bar (the farthest 25.59 um). The block is 127.26 um wide and 39,115.91 um2 (mixer.area_um2 of that run), inside the limit of 40,000 um2; it was 42,541.75 um2 with the bias HBTs in three rows of device_rows (commit 3a07ce1) and 61,228 um2 with the core in a row of device_rows (commit f2ce367). Area below gives the parts.

Net budgets
~~~~~~~~~~~

The plan's net budgets are checked on the netlist that ``signoff extract signoff/mixer.toml mixer`` writes from the layout committed with the trim of the quad emitter nodes (LO feedthrough paths), the third floorplan of Area; the LO and cross-term figures are those of commit 3a07ce1 to 0.01 fF and the output figures within 0.1 fF, because the floorplan above the pair did not change, the IF figures are 0.4 to 1.6 % lower, the pair's straps to the foot being 14.6 um shorter, and QEP carries the trim's 5.89 fF to VSS. ``make mixer-caps`` prints every figure below with bench/mixer/net_caps.tcl, whose sums, couplings and cross terms are checked against hand values in tests/net_caps.test. In all is every capacitor on the net, budget counts the coupling to the other net of the pair twice, as the differential signal sees it. The figures of the row layout of commit f2ce367 follow in brackets.

.. list-table:: Capacitance of the differential nets after extraction, fF
   :header-rows: 1

   * - Net
     - To VSS
     - In all
     - Budget figure
     - Coupling within the pair
     - Difference to VSS within the pair
     - Plan's budget
   * - OUTP / OUTN
     - 39.16 / 46.25
     - 53.27 / 58.53
     - 58.77 / 64.03 (99.91 / 116.64)
     - 5.50 (21.24)
     - 7.10
     - 20 each, coupling under 2
   * - LOBP / LOBN (quad bases)
     - 53.03 / 49.73
     - 69.67 / 67.82
     - 74.89 / 73.04 (131.56 / 101.61)
     - 5.22 (16.29)
     - 3.30
     - 60 each
   * - LOP / LON
     - 35.59 / 35.78
     - 46.42 / 44.53
     - 46.42 / 44.53 (150.83 / 161.19)
     - 0.00 (48.18)
     - 0.19
     - none (about 15 ohm source)
   * - QEP / QEN (quad emitters)
     - 66.18 / 57.89
     - 275.40 / 276.18
     - 436.56 / 437.34
     - 161.16
     - 8.29
     - pair within 1
   * - IFP / IFN
     - 50.20 / 56.75
     - 263.09 / 259.18
     - 420.59 / 416.68
     - 157.50
     - 6.55
     - pair within 1

.. list-table:: Cross terms after extraction, fF, and the difference of each term from its mirror
   :header-rows: 1

   * - Terms
     - Values
     - Difference
   * - LOBP-OUTP / LOBN-OUTN
     - 0.66 / 1.02
     - 0.37 (1.74)
   * - LOBP-OUTN / LOBN-OUTP
     - 0.64 / 0.95
     - 0.31 (18.89)
   * - LOBP-QEP / LOBN-QEN
     - 0.56 / 0.82
     - 0.26
   * - LOBP-QEN / LOBN-QEP
     - 0.81 / 0.94
     - 0.13
   * - QEP-OUTP / QEN-OUTN
     - 0.87 / 0.54
     - 0.33
   * - QEP-OUTN / QEN-OUTP
     - 0.65 / 0.57
     - 0.09

No net budget is met, and each is nearer than on the row layout. The outputs carry 59 and 64 fF against 20 fF, and the quad leaf sets nearly all of it: the shielded leaf alone has budget figures of 36.9 and 43.4 fF (its collector buses, shields and straps), and the 6.5 fF by which OUTN exceeds OUTP in the leaf is most of the 7.1 fF difference on the block, because the leaf's OUTN strap stands between two VSS shield straps and OUTP's next to one. The wiring above the quad adds about 21 fF a side, the first piece of each sense string included. The coupling between the outputs, 5.50 fF, is where they run 2.2 um apart through the load row; the VSS shield between them there took it from 6.16 fF. The quad bases carry 75 and 73 fF against 60 fF; the LO coupling banks' top plates and the quad leaf's base buses take most of it, and LOBP and LOBN differ by 1.9 fF in all despite LOBN's 44 um crossing over the quad. The LO-to-output and LO-to-emitter cross terms now agree with their mirrors within 0.37 fF; the 18.9 fF difference of the row layout came from device_rows' track order in the channel above the core row, which the core no longer uses.

The two differential pairs of the pair leaf miss the 1 fF asked of every pair as well. The quad emitter nodes differ by 8.29 fF to VSS, which is the trim's 5.89 fF on QEP and 2.45 fF of the wiring: the trim is placed by the LO feedthrough that it nulls (LO feedthrough paths), not by the capacitance to VSS, because the coupling of each node to the IF bases counts and the total does not. The IF nets differ by 6.55 fF to VSS and 3.91 fF in all; they leave the pair's base straps on TopMetal2 over the bias band to the bottom edge, IFN nearer the block's right edge than IFP, and which part of that run sets the difference was not traced.

The quad emitter and IF nets' coupling within the pair is the IF pair leaf's own (140.7 fF between CA and CB, 147.3 fF between BA and BB in the leaf alone). Their couplings to each other decide the layout's own LO feedthrough: drawn plainly, the pair leaf puts CB next to BB of the row above in every row (34.6 fF in the leaf against about 10 fF between CA and BA), and the extracted block without mismatch showed -40.7 dBc at typical and -40.4 dBc at slow (``signoff sim signoff/mixer.toml feedthrough --corner typical,slow --samples 0``). Copies of that run's typical folder, with every parasitic capacitor of QEP and QEN taken out of the extracted netlist, rerun with ngspice and measured with bench/mixer/feedthrough.tcl, gave -74.0 dBc; with those of LOBP and LOBN taken out instead, -40.5 dBc, and with those of OUTP and OUTN, -40.2 dBc. The quad emitter nodes set it: they carry the quad's 2 f_LO, which the uneven coupling puts on the IF bases, and the quad turns it back into LO. The pair is therefore drawn with its buses interleaved (library reference, hbt_pair): the extracted block without mismatch then shows -49.5, -49.5, -50.3 and -51.1 dBc at typical, slow, fast and cold_high, against -49.3 and -41.2 dBc at typical and slow on the row layout. The pair with VSS shields instead gave -42.8 dBc at typical and added about 330 fF to each quad emitter node.

The output pole after extraction, from ``signoff sim signoff/mixer.toml output_pole --corner typical,slow --samples 0`` on the layout of the Area section's third attempt, is 3.23 GHz at typical (259.47 ohm, 189.84 fF a side) and 2.86 GHz at slow (287.16 ohm, 193.47 fF), as on commit 3a07ce1 and against the plan's 3.8 and 3.4 GHz and 2.59 and 2.31 GHz on the row layout. By hand, 100 fF of load, about 32 fF of the quad collectors and sense resistors (the schematic's 4.58 GHz with 263 ohm) and the mean budget figure of the outputs, 61.4 fF, make 193.4 fF, and with 263 ohm a pole at 3.13 GHz, 3 % below the bench.

.. image:: mixer_layout.png
   :width: 100%

The view is written by layout/view.py from build/gds/mixer.gds.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

signoff judges every row on the netlist it extracts from build/gds/mixer.gds, with the capacitance of every wire; the schematic is no longer simulated by the sign-off. In the table the extracted figures are from ``signoff run signoff/mixer.toml`` on the tree committed with this paragraph, on this machine (8 cores), and the schematic's from ``signoff sim signoff/mixer.toml BENCH --schematic --corner typical,slow,fast,cold_high --samples 0`` for the conversion, feedthrough and compression benches on the same tree.

.. list-table:: Rows on the schematic and after extraction (schematic / extracted), degeneration units of 2 x 3.8 um
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - cold_high
   * - conversion_gain_db (dB)
     - at least 8
     - 10.15 / 8.93
     - 9.56 / 8.18
     - 10.58 / 9.51
     - 9.80 / 8.52
   * - gain_flatness_db (dB)
     - at most 1
     - 0.075 / 0.124
     - 0.088 / 0.139
     - 0.062 / 0.110
     - 0.090 / 0.122
   * - supply_current_ma (mA)
     - at most 6
     - 3.62 / 3.62
     - 4.35 / 4.35
     - 3.15 / 3.15
     - 2.45 / 2.45
   * - lo_feedthrough_dbc (dBc), no mismatch, ideal IF drive
     - at most -30
     - -75.2 / -79.3
     - -71.8 / -75.4
     - -69.7 / -71.1
     - -71.7 / -78.8
   * - hbt_vce_max_v (V)
     - at most 1.4
     - 1.333 / 1.314
     - 1.279 / 1.255
     - 1.348 / 1.332
     - 1.335 / 1.316
   * - output_p1db_dbm (dBm)
     - at least -12
     - 1.88 / 1.34
     - 3.93 / 3.25
     - 0.08 / -0.45
     - -0.80 / -0.57
   * - hbt_vce_sweep_v (V), stretch
     - at most 1.4
     - 1.392 / 1.381
     - **1.433** / **1.415**
     - 1.355 / 1.347
     - 1.340 / 1.338
   * - LO at the quad bases (V peak differential)
     - about 0.3
     - 0.254 / 0.237
     - 0.270 / 0.254
     - 0.238 / 0.220
     - 0.269 / 0.253

Every binding row is met after extraction at every corner except lo_feedthrough_dbc at slow, where 3 of the 40 samples exceed -30 dBc and the worst is -29.05 dBc (LO feedthrough of the present block). signoff runs the row's samples at typical only. There the LO feedthrough of the 40 samples is -31.92 dBc at worst (sample 17), -42.04 dBc on average with a standard deviation of 7.07 dB, so the row holds at typical by 1.92 dB, and both faults fail their rows. The extracted block loses 1.07 to 1.38 dB of gain against the schematic, most of it at slow. The output pole accounts for most of that: each output carries 59 to 64 fF of wiring besides the 100 fF load (Net budgets), and the output pole falls to 3.23 GHz at typical and 2.86 GHz at slow (3.13 GHz by hand from R_L and the extracted output capacitance, Hand checks); each LO port drives its wiring besides the quad bases, which lowers the LO there by 6 to 8 %. The stretch row hbt_vce_sweep_v misses at slow, by 15 mV after extraction and 33 mV on the schematic, because the compression sweep drives the outputs harder than the rated IF. With the benches' ideal IF drive, the LO feedthrough without mismatch is the layout's imbalance alone after the trim of LO feedthrough paths, -71.1 dBc at worst. A resistive IF source adds a path of its own: the quad emitter nodes carry 2 f_LO, the IF pins couple unequally to those nodes, and the source resistance lets the difference onto the IF pins, from where the quad mixes it back to f_LO.

conversion_gain_db was met at slow on the third attempt, each the least gain of the four corners' sign-off runs:

- the first extracted layout, every part in rows: 7.85, 6.87, 8.72 and 7.50 dB at typical, slow, fast and cold_high, the outputs carrying 67 to 76 fF of wiring, 35 fF of it between OUTP and OUTN;
- the RF core placed by position with the pair's buses interleaved (commit 3a07ce1), and after it the third floorplan of Area: 8.67, 7.92, 9.25 and 8.27 dB, 0.08 dB short at slow, the output pole at 3.23 GHz at typical;
- the degeneration units shortened from 2 x 4 um to 2 x 3.8 um, R_E from 27.6 to 26.3 ohm a side (the hand values of the leaf array, checked by ``make leaf-values``): 8.93, 8.18, 9.51 and 8.52 dB, the table above. The largest V_CE rises by 3 mV at fast, to 1.3323 V, and the supply current does not change. The resistors' own offset sigma rises from 0.181 % to 0.187 % (library reference, rppd_array), 0.10 mV at the pair's current.

Redrawing the degeneration array reordered the extracted netlist, so the 40 fixed samples drew anew, as after every layout edit (LO feedthrough under mismatch); in this draw the worst at typical is -31.92 dBc against -31.85 dBc before.

.. figure:: mixer_gain_extracted.png

   Conversion gain of the extracted block at the three band points, IF at -30 dBm, each corner (``tclsh bench/mixer/plot.tcl build/signoff/mixer/spec DIR`` on the sign-off run above).

.. figure:: mixer_compression_extracted.png

   Conversion gain of the extracted block against output power at 2.4425 GHz, with the fitted 1-dB output power in the key (the same run and script).

.. figure:: mixer_feedthrough_hist_extracted.png

   LO feedthrough of the extracted block over the 40 samples at typical, in 2 dB bins (``tclsh bench/study/mismatch.tcl histogram build/signoff/mixer/spec/feedthrough FILE`` on the same run).

Area
~~~~

The area row is met on the third attempt, each measured as mixer.area_um2 by ``signoff run signoff/mixer.toml``:

.. list-table:: Attempts at the area
   :header-rows: 1

   * - Placement
     - Area, um2
   * - every part in rows of device_rows, the core row with the quad beside the pair: 126,440, 96,377 and 72,575 um2 in its first three forms, then 77,261, 86,478, 60,095 and 61,228 um2 as the pass device, the core fix, the banks over the rows and the quad's shields changed it (commit f2ce367 for the last)
     - 61,228
   * - the RF core placed by position and the bias band in rows of the core's width below it (commit 3a07ce1)
     - 42,542
   * - the same floorplan with the bias HBTs in one array of three rows on the pair's pitch in place of three rows of device_rows (36 um high with their channels, now 21.3 um), device_rows' channels packed in one pass (library reference, device_rows), and the LO bias amplifier's bank drawn in units of 20.9 by 15.5 um so that the pass device row is no higher than its devices
     - 39,116

The three changes of the third attempt were measured one by one on build/gds/mixer.gds, with KLayout's box of the block: the channel packing alone took the block from 42,542 to 41,422 um2, the HBT array then to 39,699 um2, one micrometre less above the load row to 39,571 um2, and the lower bank to 39,116 um2. The bias band's other two banks were tried in units of 18 by 12 um as well, three a bank side by side over the NMOS row; device_rows then found no room for the straps of CORE_N and VSS between them, so they stay as they were.

The block is 127.26 um wide, the width of the core, which the IF pair sets (123.2 um with its straps, 8 rows of 16 units). Its height splits as follows, from KLayout's boxes of the rows of build/gds/mixer.gds; they add up to 307.37 um, the area over the width:

.. list-table:: Heights of the third attempt
   :header-rows: 1

   * - Part
     - Height, um
     - Area, um2
   * - core: ring and bars, bias HBTs (21.3), IF pair (56.9), quad and LO banks over the terminations (33.4), load, strings and LO bias resistors (19)
     - 142.6
     - 18,150
   * - bias band rows: degeneration (17.8), pass devices and sources (22.7), NMOS (25.2), PMOS sources and start-up (12.7), strings and tail mirror (15.7)
     - 94.1
     - 11,980
   * - channels of the bias band, six, the lowest below its bottom row (4.2, 16.5, 13.5, 18.7, 9.1 and 8.7 from the bottom)
     - 70.6
     - 8,990

Against the plan's area budget, the core with the loads, the LO coupling and the terminations takes 18,150 um2 against 16,000 um2 (10,000 for the RF core and 6,000 for the loads, LO coupling, terminations and bias resistors), and the bias band with its channels 20,960 um2 against 11,000 um2 (8,000 for the band with its routing and 3,000 for the channels to the ports). The channels still take 23 % of the block. The team's aim of 20,000 um2 and the plan's budget of 27,000 um2 are not reached: the bias band alone, rows and channels, takes 20,960 um2, against the plan's 8,000 um2 with its routing. The band's five rows cannot become four as they are (102 to 125 um of devices each, 569 um together, against four rows of at most 125 um), and its NMOS row is as high as the two 18 um banks over it.

Crossings
---------

Besides the four locked corners, the block runs at the crossings of the operating range that signoff/mixer_crossings.toml adds as corners: the transistors slow against the passives fast and the reverse, each at 3.0 and 3.6 V and at -40 and 125 C, everything fast and hot at both supplies, and everything slow and cold at 3.0 V. The figures are from ``signoff sim signoff/mixer_crossings.toml BENCH --corner CROSSINGS --samples 0`` for the conversion, feedthrough, start-up and compression benches on the extracted block, on the tree committed with this section, outside make check.

.. list-table:: The extracted block at the crossings
   :header-rows: 1

   * - Crossing
     - Conditions
     - Least gain, dB (at least 8)
     - Flatness, dB (at most 1)
     - Supply, mA (at most 6)
     - LO feedthrough without mismatch, ideal IF drive, dBc (at most -30)
     - V_CE at rated drive, V (at most 1.4)
     - Quad V_BC, V
     - Output P1dB, dBm (at least -12)
     - V_CE over the compression sweep, V (stretch, at most 1.4)
     - Tail after the ramp, mA (1.9 to 4.4)
     - V_CE during the ramp, V
   * - cross_b1
     - ss, wcs HBT, bcs R and C, 3.6 V, -40 C
     - 9.02
     - 0.110
     - 2.95
     - -75.2
     - 1.320
     - 0.245
     - -0.88
     - 1.333
     - 2.61
     - 1.004
   * - cross_b2
     - ss, wcs HBT, bcs R and C, 3.0 V, -40 C
     - 8.89
     - 0.110
     - 2.84
     - -75.0
     - 1.304
     - 0.249
     - -1.18
     - 1.315
     - 2.52
     - 1.140
   * - cross_b3
     - ss, wcs HBT, bcs R and C, 3.0 V, 125 C
     - 8.41
     - 0.113
     - 5.18
     - -80.5
     - 1.232
     - 0.199
     - 2.95
     - 1.385
     - **4.66**
     - 1.019
   * - cross_b4
     - ss, wcs HBT, bcs R and C, 3.6 V, 125 C
     - 8.49
     - 0.113
     - 5.32
     - -77.5
     - 1.245
     - 0.190
     - 3.18
     - *1.406*
     - **4.79**
     - 1.088
   * - cross_r1
     - ff, bcs HBT, wcs R and C, 3.0 V, -40 C
     - 8.84
     - 0.131
     - 2.54
     - -74.7
     - 1.320
     - 0.272
     - -0.42
     - 1.341
     - 2.26
     - 1.005
   * - cross_r2
     - ff, bcs HBT, wcs R and C, 3.6 V, -40 C
     - 8.95
     - 0.132
     - 2.62
     - -74.9
     - 1.335
     - 0.267
     - -0.19
     - 1.359
     - 2.33
     - 1.012
   * - cross_r3
     - ff, bcs HBT, wcs R and C, 3.0 V, 125 C
     - 8.71
     - 0.136
     - 4.61
     - -79.2
     - 1.261
     - 0.223
     - 3.86
     - *1.438*
     - 4.16
     - 1.031
   * - cross_r4
     - ff, bcs HBT, wcs R and C, 3.6 V, 125 C
     - 8.78
     - 0.136
     - 4.70
     - -78.3
     - 1.274
     - 0.216
     - 4.03
     - *1.459*
     - 4.24
     - 1.097
   * - cross_s1
     - ff, bcs, 3.6 V, 125 C
     - 9.10
     - 0.108
     - 5.62
     - -73.4
     - 1.249
     - 0.200
     - 4.00
     - *1.432*
     - **5.05**
     - 1.053
   * - cross_s2
     - ff, bcs, 3.0 V, 125 C
     - 9.03
     - 0.108
     - 5.50
     - -75.2
     - 1.238
     - 0.208
     - 3.80
     - *1.413*
     - **4.94**
     - 0.987
   * - cross_s3
     - ss, wcs, 3.0 V, -40 C
     - 8.41
     - 0.119
     - 2.37
     - -78.0
     - 1.299
     - 0.275
     - -0.85
     - 1.318
     - 2.09
     - 1.022

Every binding electrical row holds at every crossing: the least gain is 8.41 dB (cross_b3 and cross_s3), the supply current 5.62 mA at most (cross_s1), the LO feedthrough without mismatch -73.4 dBc at worst, the largest V_CE at rated drive 1.335 V (cross_r2) and the 1-dB output power -1.18 dBm at least (cross_b2). The quad's V_BC stays at 0.275 V or less, the IF pair's at 0.256 V or less, and every MOS voltage row of the conversion and start-up benches holds. Every start-up ramp ends at its operating point, within 4.6 uV.

Two rows that are not binding miss. The start-up bench's window for the tail current, 1.9 to 4.4 mA, spans the four locked corners; the tail follows T/R, and at the four hot crossings with fast resistors (cross_b3, cross_b4, cross_s1 and cross_s2) it ends at 4.66 to 5.05 mA, in bold above, with the supply row holding there. The stretch row hbt_vce_sweep_v, which misses at slow among the locked corners, misses at five hot crossings as well, up to 1.459 V at cross_r4 (in italics): the compression sweep drives the outputs to their 1-dB point, harder than the rated IF. signoff/pending lists the tail window's miss under crossing:startup_tail.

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
