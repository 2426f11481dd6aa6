Design review of the mixer
==========================

The mixer plan was read against its specification before design work began, and the findings below were folded into the plan. A finding stays open until the test or run named for it exists and passes. Findings S1 to S4 come from a second reading of the plan, and each of them held when checked against the plan's own numbers. The mixer is laid out, and signoff judges every row on the extracted block at the four corners (doc/mixer.rst, Rows after extraction); a finding that names extraction closes on the runs of the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The quad's largest V_CE plus largest V_BC is the collector swing plus the LO ride of the emitter node plus V_BE, whatever VCC and the LO bias are. With the first-cut values the quad reaches 1.55 V at the nominal drive at fast.
     - high
     - The breakdown row is judged at every instant at the rated -10 dBm IF drive, with about 0.3 V peak of LO at the bases, the load node held near 2.3 V and a small gain spread across corners. The plan's revised bias replaces the fixed 2.3 V with a load node that follows the quad emitter node.
     - hbt_vce_max_v at every corner, and a headroom table in the datasheet. On the schematic the largest V_CE of any HBT at rated drive is 1.363 V, at fast, in the make check of commit e2cec75 on a clean clone with the 20 MHz benches (doc/mixer.rst, Headroom).
     - met on the schematic; extraction open
   * - R2
     - With 280 ohm loads the gain at slow lands near 7.5 dB after extraction, under the 8 dB row.
     - high
     - Aim for 9 dB at slow and 2.485 GHz on the schematic, taken from lower degeneration and a tail bias that holds gm R_L steady.
     - conversion_gain_db at every corner, schematic then extracted. On the schematic the least gain is 9.19 dB at slow, which is also the least over the corners (make check of commit 60638ed on a clean clone) (doc/mixer.rst).
     - met on the schematic; extraction open
   * - R3
     - A DFT read at the nearest bin mistakes the neighbouring sideband for the LO, because the LO is off-bin in a 100 ns window.
     - medium
     - Tones are read by a DFT at their exact frequency.
     - synthetic waveforms with off-bin tones, a DC offset and a 2f_LO tone, each read within 0.1 % (tests/measure.test, which passes). The tones are read by a joint least-squares fit of the LO and both sidebands, because a plain DFT at the exact frequencies misreads the LO at the 2.4425 GHz band point and with a 20 MHz IF (doc/measure.rst).
     - met
   * - R4
     - If every HBT leaf keeps its own ring, removing the mixer's ring leaves each device ringed and the fault is never caught.
     - high
     - HBT leaves have a ring switch (done in hbt_pair and gilbert_quad). The mixer places ringless leaves in one core ring, and the guard-ring check proves that one closed VSS ring encloses every npn13G2.
     - guard_ring_missing fault, and check cases for a gap, a ring off VSS, a device one grid step too far and an unreadable GDS. The check (checks/ring_check.py with ``--within``) and those cases (tests/ring_check.test) exist and pass, and every HBT leaf and the mixer pass at 30 um. The mixer's HBT leaves are ringless and its resistor arrays and NMOS ties are open rings. The guard_ring_missing fault draws the mixer without its core ring, and ``make ring-check`` then fails on it (doc/mixer.rst, Layout).
     - met
   * - R5
     - Without mismatch the LO line is numerical noise, so comparing the short and long forms there compares noise.
     - medium
     - Both forms run with a known 1.6 mV differential IF offset, which is also the hand check of LO feedthrough.
     - long-form run at typical, recorded in the datasheet. With the 1.6 mV offset the long form at 320 kHz and the 20 MHz short form agree within 0.012 dB of gain and 0.065 dB of LO feedthrough (doc/mixer.rst, Long form), and the short form is within 0.02 dB of the hand value 2 V_os / V_IF less the compression at rated drive (doc/mixer.rst, Hand checks), both from signoff sim runs at typical on the schematic of commit c3b2446.
     - met
   * - R6
     - One instance with m=64 draws one mismatch sample for the whole side, about -22 dBc of LO.
     - high
     - About 64 Nx=1 units a side in a two-dimensional common centroid, each its own instance. The pair leaf and its schematic are built this way (tests/schematics.test counts the instances).
     - lo_feedthrough_dbc over 40 samples with margin, and an offset histogram. In the make check of commit e2cec75 on a clean clone the worst of the 40 samples is -30.43 dBc (sample 6), 0.43 dB inside the row, and the input-referred offsets read from the operating points have a standard deviation of 0.475 mV. The histograms and each sample's prediction from its offset are in doc/mixer.rst (LO feedthrough under mismatch), and tests/schematics.test finds no multiplied instance.
     - met on the schematic with little margin; extraction open
   * - R7
     - An emitter-area error leaves the pair currents equal and reaches f_LO only through capacitance and transit time, so it may not fail its row.
     - high
     - The fault changes Nx of one quad unit in both views and is simulated on the schematic at every corner first. If it cannot fail the row, the entry stays and the miss is listed. The design is not weakened to catch it.
     - quad_emitter_shrunk fault and the schematic sweep of one quad device's area. The sweep of Q1's area at the four corners is in doc/mixer.rst (Quad emitter fault). At half the area the row fails at slow without mismatch (-26.64 dBc), and signoff's faults check catches the fault in the make check of commit e2cec75 on a clean clone, where six of the 40 samples exceed -30 dBc. Capacitance alone gives about -52 dBc at half the area by hand, and the rest is put down to a difference of switching time between the quad halves, which was not read from the simulation.
     - met on the schematic; the layout half of the patch waits for the mixer layout
   * - R8
     - About 150 transients of the extracted mixer may take 56 to 190 minutes on two cores.
     - high
     - One transient of a flat netlist at the real unit count is timed first and the plan is budgeted from it. On the schematic-level netlist of doc/ci_budget.rst a 20 MHz, 10 ps transient took 22 to 40 CPU seconds, which puts 110 to 150 transients at 20 to 50 minutes on two cores before extraction.
     - timing of one extracted transient, and the CI time of every landing. The make check of commit e2cec75 runs 120 transients of the schematic at 20 MHz, the fault's rerun included, in 176 CPU minutes on this machine, and its whole .ci/run took 37 minutes on 8 cores (doc/ci_budget.rst).
     - open (schematic timing measured, extraction not yet)
   * - R9
     - The worst case for breakdown (ss, wcs, 3.6 V, -40 C) was neither a corner nor a crossing.
     - high
     - The locked specification has the corner cold_high.
     - every row at cold_high
     - open
   * - R10
     - A resistor reference moves the tail about 24 % at fast, leaving 5 % of room under the 6 mA row.
     - medium
     - A reference that follows neither VCC - V_GS nor the sheet resistance as strongly, with about 4.4 mA at typical.
     - supply_current_ma at every corner. The tail is proportional to T/R from a V_T ln 8 core, and the supply current on the schematic is 2.53 to 4.18 mA over the four corners with the LO applied (make check of commit 60638ed on a clean clone), and 5.73 mA at the hot, fast crossing of S1 (doc/mixer.rst, Bias across corners).
     - met on the schematic at the four corners and at the S1 crossing
   * - R11
     - Without an on-chip termination the LO doubles at the bases and so does the emitter-node ride of R1.
     - medium
     - The LO port is terminated on chip for about 0.3 V peak differential at the bases.
     - LO amplitude at the bases printed by the conversion bench. A 21.2 ohm termination on each LO pad (rppd_array_term) gives 0.237 to 0.272 V peak differential at the bases over the corners (make check of commit 60638ed on a clean clone).
     - met
   * - R12
     - The hand gain formula without the switching loss of a tanh pair is 2.2 dB above the simulation, so a 1.5 dB check fails on correct numbers.
     - medium
     - The hand formula includes the switching efficiency at the LO amplitude on the bases.
     - gain against the hand formula within 1.5 dB at typical. The hand gain with the switching efficiency at the measured LO amplitude and the output pole from the output_pole bench is 10.44 dB against 9.92 dB simulated at 2.4425 GHz (``make mixer-hand`` in the make check of commit e2cec75 on a clean clone; bench/mixer/hand_check.tcl, tests/mixer_hand.test).
     - met on the schematic
   * - S1
     - The crossings run only the feedthrough bench, so supply current and gain are never judged there. With a reference proportional to T/R the current at ff, bcs, 125 C is about 6.5 mA, over the 6 mA row, and that combination is neither a corner nor a crossing.
     - high
     - Every crossing runs the conversion, feedthrough and compression benches and judges every binding electrical row. The crossing ff, bcs, 3.6 V, 125 C is added, and every crossing names its temperature.
     - supply_ma at ff, bcs, 3.6 V, 125 C with every bias branch: 5.73 mA, with 10.0 dB of gain (``signoff sim signoff/mixer_crossings.toml conversion --schematic --corner cross_s1``, doc/mixer.rst, Bias across corners). The other crossings are listed under ``crossing:*`` in signoff/pending until they run and pass.
     - met on the schematic at the S1 crossing; other crossings open
   * - S2
     - Every bench starts from a settled operating point, so a self-biased reference stuck at zero current passes every row.
     - high
     - A reference with a zero-current state gets a start-up circuit. A bench ramps VCC from 0 V with every node discharged, at every corner, and checks the tail current, the load node and the LO bias at the end of the ramp.
     - the start-up bench (bench/mixer/startup.cir) at every corner, with the rows startup_tail_ma, startup_load_v, startup_lobias_v and startup_settle_v of signoff/mixer.toml. The ramp ends at the operating point of its corner within 1 uV at all four (make check of commit 60638ed on a clean clone). The rows are stretch rows until the mixer has a layout (doc/mixer.rst, Project rows).
     - met on the schematic; the rows gate once the layout exists
   * - S3
     - The only MOS leaf is the 1.2 V sg13_lv_nmos, while the block runs from up to 3.6 V. A mirror leg that sets a bias node from VCC can hold 2.35 V across a low-voltage device, and no row sees it.
     - high
     - Wherever a low-voltage limit could be exceeded a thick-oxide device or a cascode is used. The benches print the largest V_GS, V_GD and V_DS of every MOS, at power-up too, against the limits of SG13G2 Process Specification Rev. 1.2.
     - the largest magnitudes of V_GS, V_GD and V_DS of each oxide from the conversion and start-up benches, rows of signoff/mixer.toml against 1.65 V (thin oxide) and 3.3 V (thick). The largest are 0.548 V and 3.244 V (make check of commit 60638ed on a clean clone; doc/mixer.rst, Project rows). The start-up pull-up was split into two devices so that none sees the whole supply across its gate.
     - met on the schematic; the rows gate once the layout exists
   * - S4
     - With the quad emitters at 1.5 V and the load node at 2.3 V, the collectors fall below the emitters at rated drive and V_BC reaches about 0.9 V.
     - high
     - The quad emitters sit near 0.8 V with the LO bias lowered to match, and the load node stays near 2.3 V. The feedthrough bench prints the largest quad V_BC at rated drive, held to 0.3 V. Note that the timing netlist of doc/ci_budget.rst, built this way, puts the IF pair collectors 0.40 V below the 1.2 V IF common mode, so the pair's own base-collector junctions are forward biased at rest. The bench must print the IF pair's V_BC too, and the IF bias, the quad emitter level and the load node have to be chosen together.
     - largest quad and IF pair V_BC at every corner, the rows quad_vbc_max_v and pair_vbc_max_v of signoff/mixer.toml: at most 0.285 V and 0.262 V in the make check of commit e2cec75 on a clean clone, with the 20 MHz benches, whose first IF peak falls inside the settling time (doc/mixer.rst, Headroom). The levels are those of doc/mixer.rst (Levels): the quad emitter node 1.05 to 1.08 V, the collectors at the middle of their window. Over the 40 mismatch samples of the same run the quad and the IF pair both reach 0.289 V.
     - met on the schematic at the corners; the rows gate once the layout exists

Revised bias plan
-----------------

The findings B1 to B5 come from the review of the plan's revised bias (Design review of the mixer plan, section Revised bias plan). Their fixes are the plan's section Revised bias, and doc/mixer.rst gives the levels and runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - Gain spread against the collector window: a flat tail moves the gain 1.4 dB with r_e, a T/R tail walks the collectors 0.22 V unless the load node follows.
     - high
     - A T/R tail, and a load node set from the quad emitter node, half a replica V_BE, a fixed part and the load drop; a typical tail near 3.5 mA.
     - conversion and feedthrough at slow, cold_high and the crossing cross_b1 (ss MOS, wcs HBT, bcs R and C, -40 C, 3.6 V). The least gain spans 9.19 to 10.49 dB over the four corners and the crossing, and the quad stays at most 1.358 V V_CE and 0.263 V V_BC (make check of commit 60638ed on a clean clone with the 10 MHz benches of that commit, and signoff sim at cross_b1; doc/mixer.rst, Bias across corners). With the 20 MHz benches of commit e2cec75 the four corners give 9.19 to 10.48 dB, at most 1.363 V of V_CE and 0.285 V of quad V_BC. The tail is 3.22 mA at typical, proportional to T/R. The regulator senses the output common mode itself, so the load drop enters without a replica, and its target follows the sensed quad emitter node and a V_BE.
     - met on the schematic
   * - B2
     - A fixed 2.5 V load node saturates the quad at cold_high, and the level that centres the collectors leaves the pass device too little drop at ss, -40 C, 3.0 V.
     - high
     - The emitter node near 0.97 V, a tracking load node, and a pass device sized for saturation at the bcs current at ss, -40 C, 3.0 V.
     - feedthrough at cold_high (quad V_BC 0.263 V) and the pass_device study at cross_b2 (ss, wcs HBT, bcs R and C, -40 C, 3.0 V): 0.49 V of saturation margin at 2.39 mA, and 1.65 V of margin on the amplifier device that pulls the gate down. The emitter node rests at 1.05 to 1.08 V rather than 0.97 V.
     - met on the schematic
   * - B3
     - Two bias points in one set of requirements.
     - medium
     - One set of levels everywhere.
     - doc/mixer.rst states the levels once (Levels), and the opening, the bias description and S4 refer to it; the IF pair V_BC is a row of signoff/mixer.toml.
     - met in the datasheet
   * - B4
     - Bias HBTs outside the ring: the bias transistors sit at the sides of the block, outside the core ring.
     - medium
     - Every npn13G2 lies inside a closed VSS ring within the reach.
     - ring check on the mixer and the guard_ring_missing fault. The 20 bias npn13G2 units sit inside the core ring beside the IF pair, all 164 emitters of the block within 30 um of the ring (doc/mixer.rst, Layout).
     - met
   * - B5
     - Start-up stress not read: every node starts discharged, so the pass device starts on and the quad can see up to 1.97 V.
     - medium
     - The start-up bench prints the largest V_CE of every HBT and the largest MOS terminal voltages over the whole ramp.
     - startup_vce_max_v and the start-up MOS rows at every corner: 0.996 V at most (make check of commit 60638ed on a clean clone). On earlier schematics the same bench found 2.02 V on the quad and 1.69 V on an npn13G2 LO bias follower at cold_high, and the bias was changed until neither remained (doc/mixer.rst, Start-up). At cross_b2 the IF pair reaches 1.407 V during the ramp, listed under ``crossing:*``.
     - met on the schematic at the four corners; cross_b2 open

Floorplan, mismatch at the extremes and CI time
-----------------------------------------------

The findings F1 to F5 come from the review of the first extracted block (Design review of the mixer plan, section Floorplan, mismatch at the extremes and CI time). Their fixes are the plan's sections Mixer layout and Budgets, and doc/mixer.rst and doc/ci_budget.rst give the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - About 100 npn13G2 units a side miss -30 dBc at slow, and about 235 are needed for 2 dB of margin, past the area limit.
     - high
     - The IF transconductor is chosen by a study of npn13G2 pairs of 64 to 256 units a side against sg13_lv_nmos pairs of 200 to 800 um2 a side, by the worst of 40 samples at typical, slow and cold_high.
     - the IF transconductor study (doc/mixer.rst): offsets of the seven candidates over the 40 samples at typical, slow and cold_high, and the feedthrough bench over the same samples for 64, 192 and 256 units a side, on the schematic of commit 87b7487. No candidate reaches -32 dBc at slow. 256 units give -30.48 dBc there and put V_CE over 1.4 V and the quad's V_BC over 0.3 V, and the NMOS pairs stay near -30 dBc through the quad's mismatch on their drains. After extraction the block of commit 3a07ce1, with the RF core placed by position and the pair's buses interleaved, misses -30 dBc in 2 of the 40 samples at slow (worst -28.72 dBc) and meets -32 dBc at cold_high only (study:mismatch_extremes).
     - open
   * - F2
     - The net budget left out the quad bases behind the coupling capacitors and the quad's own collector buses.
     - high
     - Budgets on LOBP, LOBN and the outputs in all, counting twice the mutual coupling, and every pair matched in all and in its cross terms.
     - the net capacitance and cross-term tables after extraction (``make mixer-caps``, with the budget figure and cross terms added to bench/mixer/net_caps.tcl and its tests) and the output pole at typical and slow, on the row placement of commit f2ce367, with the core fix, the shielded quad leaf and the capacitor banks over the rows (doc/mixer.rst, Net budgets). The quad leaf's collector and base buses now have VSS tracks between them, which takes the leaf's OUTP to OUTN coupling from 12.69 to 0.97 fF and LOP to LON from 15.81 to 0.93 fF. No budget of the block is met: the outputs carry 99.9 and 116.6 fF against 20, the bases 131.6 and 101.6 fF against 60, LOBP to OUTN in the block's wiring is 19.80 fF against 0.91 fF for its mirror, and the pole is 2.59 GHz at typical and 2.31 GHz at slow. With the RF core placed by position (commit 3a07ce1) the outputs carry 58.9 and 64.1 fF, most of it in the quad leaf, the bases 74.9 and 73.0 fF, every LO cross term agrees with its mirror within 0.37 fF, and the pole is 3.23 GHz at typical and 2.86 GHz at slow; no budget is met yet.
     - open
   * - F3
     - At cold_high three samples reach 1.419 V of V_CE with small pair offsets, so mismatch outside the pair sets them.
     - high
     - Mismatch switched on group by group at cold_high, then sizing or window until the 40 samples keep 30 mV to 1.4 V and 0.3 V.
     - mismatch of one group at a time over 20 fresh samples at cold_high on the schematic of commit 87b7487 (doc/mixer.rst, IF transconductor study). The core group (PTAT core, reference, core-current PMOS sources, start-up) spreads V_CE by 30.5 mV of sigma alone, against 25.2 mV with every device, and every other group by 5.4 mV or less. Split into its parts on the schematic of commit 03302b4, the core NMOS spread V_CE by 19.6 mV of sigma and the core HBTs by 13.5 mV. Of six core fixes over 40 samples at cold_high, fix 6 (core NMOS 40/4 um, PMOS sources on CORE_P 10/4 um, core HBTs of 4 and 32 units) keeps the largest V_CE at 1.3653 V, 35 mV inside 1.4 V, with 13.5 mV of sigma against 30.1 mV. It costs 0.22 dB of gain at cold_high, and it goes into the design with the floorplan. The quad's V_BC stays at 0.300 to 0.311 V in every fix, because the sum of V_CE and V_BC without mismatch, 1.640 V, leaves no window with 30 mV to both limits (doc/mixer.rst, IF transconductor study). With fix 6 in the design, the extracted block of commit f2ce367 keeps V_CE at most 1.3159 V and the quad's V_BC at most 0.2601 V over the 40 samples at cold_high, every sample converging, so the 30 mV target held after extraction (doc/mixer.rst, IF transconductor study). On the block of commit 3a07ce1, whose gain is about 0.9 dB higher, V_CE stays at most 1.3480 V but the quad's V_BC reaches 0.283 V at cold_high, 17 mV inside 0.3 V (doc/mixer.rst, LO feedthrough under mismatch).
     - met for V_CE, open for V_BC
   * - F4
     - The bench levers alone leave CI near 107 CPU minutes, and cutting the settling is unsafe for V_BC.
     - high
     - The device count first, the settling cut only with V_CE and V_BC within 5 mV of a run settled for five loop time constants.
     - clean clones of commit 0b10057: 56 min 49 s and 80.9 CPU minutes under taskset -c 0,1, and of commit 87b7487 23 min 26 s on 8 cores, with the tail mirror at 23 transistors for 160 and the pass device at 20 fingers for 40. The settling was not cut, and the 40 MHz IF was not taken because it read V_CE 13 mV lower (doc/ci_budget.rst, Device count, Bench levers and Two-core time).
     - met
   * - F5
     - A larger tail for gain costs supply current the block does not have.
     - medium
     - The lever is dropped, and the gain at slow comes from the output pole and the LO at the bases.
     - supply_current_ma at the S1 crossing and conversion_gain_db at slow. The tail was not enlarged. The redrawn tail mirror carries 1.3 to 1.7 % more current than before (doc/mixer.rst, Start-up), and the S1 crossing on the schematic of commit 87b7487 draws 5.78 mA against 5.73 mA before (``signoff sim signoff/mixer_crossings.toml conversion --schematic --corner cross_s1 --samples 0``). The gain at slow after extraction is 6.91 dB (clean-clone run of 0b10057), and 7.92 dB with the RF core placed by position (sign-off run of commit 3a07ce1), 0.08 dB short.
     - open
   * - L3
     - LO feedthrough at 125 C by the wrong mechanism: a quad V_BE offset adds only odd harmonics to the emitter node, so the path is the common 2 f_LO ripple times the difference of the quad emitter nodes' capacitances, which the kit's area factor spreads with the pair's size while the offset falls with it; more LO and more quad units raise that path.
     - high
     - Each path is measured on the extracted block before a transconductor lever is chosen; more LO is a cost; the wiring's own imbalance of the two nodes is trimmed.
     - bench/study/paths.tcl on the extracted block of commit 70d58d7 at slow without mismatch (doc/mixer.rst, LO feedthrough paths): 2 to 10 fF on QEP and on QEN follow a linear model within 0.32 dB, with the null at 5.85 fF on QEP and -65.1 dBc a femtofarad; 1 and 2 mV in series with one quad base move the LO by 0.13 dB at most; 0.3 and 0.45 V of LO at the bases raise it by 1.4 and 3.1 dB as drawn and by 6.2 and 17.8 dB at the null. The layout's trim of 5.89 fF on QEP gives -79.3, -75.4, -71.1 and -78.8 dBc without mismatch at the four corners on the present block. bench/study/mismatch_kept.tcl ran the 8 worst samples at slow with one group's mismatch at a time, every device keeping its draw behind twins (Mismatch of one group at a time): the pair leads seven of them (-29.50 dBc alone at worst), the quad's own mismatch is a second path (-36.63 dBc alone in sample 30, mechanism not traced), every other group stays at the -75 dBc of no mismatch, and the pair's capacitance path stays 17 dB under its offset path, whose hand value lies 1.9 dB under the pair's runs (within the 3 dB of the model). No transconductor candidate fits the area row and the bias: 128 to 256 npn13G2 units a side add about 7,240 to 21,700 um2 to a block of 39,090 um2 against the 40,000 um2 of the area row, and the cascoded sg13_lv_nmos pair has 0.74 to 0.96 mV of offset sigma against 0.37 to 0.64 mV for the present pair (Transconductor candidates after the group runs). The present block's worst of the 40 samples is -29.05 dBc at slow, -34.02 dBc at cold_high and -31.92 and -31.70 dBc over samples 1 to 40 and 41 to 80 at typical, so -32 dBc is met at cold_high only and the miss stands under study:mismatch_extremes with three recorded attempts.
     - open
   * - P1
     - A 1 us VCC ramp, or the IF ahead of VCC, puts over 1.4 V across an HBT at power-up.
     - high
     - Supported power-up stated (doc/mixer.rst, Ports, Start-up).
     - startup bench, supported ramp only
     - open
