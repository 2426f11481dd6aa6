Inductorless balun LNA
======================

The LNA takes the 2.400 to 2.485 GHz band single-ended from the antenna and drives the down-conversion mixer differentially, so it is also the balun, in the role of the LNA and preamplifier of Bluetooth Receiver (section IV). The kit has no inductor model, so the stage is a noise-cancelling balun of npn13G2 devices (SG13G2 RF cell library plan, section LNA). A common-base stage whose emitter is the input pin sets the 50 ohm match and drives OUTP. A common-emitter stage, AC-coupled from the pin through a cap_cmim, drives OUTN. With g_m,CE R_CE equal to R_CB / R_S (effective transconductances, with the kit's emitter and base resistances) the two outputs are balanced and the input stage's own noise cancels in the differential output. The common-emitter output is padded with a cap_cmim so that R_CB C_OUTP equals R_CE C_OUTN. Each branch has an npn13G2 cascode and an rppd load, and both bias currents are proportional to T/R. The specification is signoff/lna.limits.toml.

Planned circuit before sizing
-----------------------------

bench/lna/feasibility.cir is the planned circuit at its first operating point, before any sizing. The common-base stage (one npn13G2, Nx=4) carries its emitter current into a 1.2 kohm rppd sink at the pin, and its base is held by a diode-connected Nx=1 replica over a 4.8 kohm rppd, carrying a quarter of that current, with a cap_cmim of 40 x 40 um on the base. The common-emitter stage is 16 npn13G2 units of Nx=1, mirrored 4:1 from a diode-connected replica of 4 units through a 5 kohm rppd. The replica's base sits behind four times that resistance, so that the base current drops cancel. The coupling capacitor is a cap_cmim of 50 x 50 um. The cascodes (Nx=4 each) take their bases from one rppd divider from VCC, decoupled by cap_cmim, with the taps at 0.844 and 0.735 of VCC to split the collector voltage evenly between each cascode and its stage. The loads are rppd from VCC. The bench is that of the specification: a 50 ohm source, AC-coupled by the bench, 100 fF at the pin and 100 fF on each output.

The design values are .param expressions of the deck, from the chosen currents at 27 C (V_T = 25.865 mV). Each g_m,eff is 1 / (V_T / I_C + r_e + (r_bx + r_bi) / (beta + 1)), with r_e = 7.13 ohm x 4 / Nx and r_bx + r_bi = 28.93 ohm x (4 / Nx)^0.95 per unit, and beta taken as 780. R_CE follows from the balance condition with R_S = 50 ohm, and the padding capacitor is 100 fF x (R_CB / R_CE - 1).

.. list-table:: Operating point
   :header-rows: 1

   * - Quantity
     - Design value
     - Typical
     - Slow
   * - Common-base emitter current (mA)
     - 0.600
     - 0.601
     - 0.706
   * - Common-emitter collector current (mA)
     - 2.440
     - 2.856
     - 2.897
   * - R_CB, rppd (ohm)
     - 250
     - 249.4
     - 272.4
   * - R_CE, rppd (ohm)
     - 61.96
     - 61.92
     - 67.62
   * - g_m,eff of the common-base stage (mS)
     - 19.89
     -
     -
   * - g_m,eff of the common-emitter stage (mS)
     - 80.70
     -
     -
   * - Padding capacitor on OUTN, cap_cmim 14.2 x 14.2 um (fF)
     - 303.5
     -
     -
   * - Beta of the common-emitter stage, and of its replica
     -
     - 1210, 796
     - 266, 263
   * - Supply current at rest (mA)
     -
     - 4.321
     - 4.589

The corners are typical (MOS tt, HBT, resistors and capacitors typ, 3.3 V, 27 C) and slow (MOS ss, HBT, resistors and capacitors wcs, 3.0 V, 125 C). The deck holds no MOS device, so the MOS sections have no effect on these figures.

.. list-table:: Figures against the rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
   * - voltage_gain_db
     - at least 14 dB
     - 18.99
     - 17.77
   * - gain_flatness_db
     - at most 1 dB
     - 0.043
     - 0.054
   * - input_match_db
     - at most -10 dB
     - -20.37
     - -17.64
   * - noise_figure_db
     - at most 4 dB
     - 2.33
     - 3.18
   * - noise_figure_stretch_db
     - at most 2.5 dB, stretch
     - 2.33
     - 3.18, missed
   * - reverse_isolation_db
     - at least 30 dB
     - 88.6
     - 86.1
   * - amplitude_imbalance_db, no mismatch
     - at most 1 dB
     - 0.992
     - 0.135
   * - phase_error_deg, no mismatch
     - at most 10 degrees
     - 1.35
     - 0.03
   * - supply_current_ma, at rest
     - at most 6 mA
     - 4.32
     - 4.59
   * - hbt_vce_max_v, at rest only
     - at most 1.4 V
     - 1.600, missed
     - 1.580, missed

The figures were made with ``tclsh bench/lna/feasibility.tcl FOLDER`` on the tree committed with this page, which writes one deck a corner, runs ngspice on it and prints one line a corner. Gains are the differential output over the pin voltage at 2.400, 2.4425 and 2.485 GHz. S11 is taken at the pin against 50 ohm. The isolation drives each output in turn from 50 ohm through 100 pF, with the input terminated by the source, and is -20 log10 of twice the pin voltage. The noise figure uses a noiseless 50 ohm source and refers the input noise to 4 k (290 K) 50 ohm at every corner. The supply current counts every branch of the deck, the 50 uA of the sense resistor included.

Three results need attention in the sizing step:

- **V_CE at rest.** With the loads hanging from VCC, the common-emitter stack holds 3.12 V at typical, and no split of it keeps both devices under 1.4 V. The largest V_CE is in the common-emitter cascode (1.600 V at typical, with 1.523 V on the stage below it, and 1.580 V at slow). The regulated load node of the plan must take at least 0.33 V off this stack at typical before any signal swing is added.
- **Common-emitter current at typical.** The stage runs 17 % over its mirror ratio at typical and on it at slow. Its beta at typical is about 1.5 times the replica's, so the replica's larger base resistor overcorrects. The extra current raises g_m,CE and puts the imbalance at 0.99 dB, with nothing left for mismatch. At slow, where both have the same beta, the imbalance is 0.13 dB. The 5 kohm base resistor cannot simply be lowered, because its noise reaches the input. With base_r set to 1 kohm in the same deck, the noise figure was 2.92 dB at typical and 3.73 dB at slow.
- **Noise figure at slow.** It meets the 4 dB row but not the 2.5 dB stretch limit.

By hand, g_m,CB R_CB + g_m,CE R_CE at the typical currents of the deck, with the 100 fF pole on each output, gives 20.0 dB against 19.0 dB from the deck.

The following elements of the deck are ideal:

- the two PTAT currents, B-sources from VCC with I = I_0 (T / 300.15 K) x 20 kohm x I_sense, where I_sense is the current of an ideal 1 V source across a 20 kohm rppd (these sources are noiseless, and a third one draws I_sense from VCC in place of the PTAT core's own current)
- the supply, with no impedance, which flatters the reverse isolation
- the bench's source, coupling and load capacitors, and the output drivers of the isolation runs

The loads, sink, divider, replicas, coupling, padding and decoupling capacitors are kit devices (rppd, cap_cmim, npn13G2).

The following were not run in this step: compression (input_p1db_dbm, and hbt_vce_max_v under drive), start-up (hbt_vce_startup_v), the 40 mismatch samples of the imbalance and phase rows, the fast and cold_high corners, the layout, and with it area_um2 and the extracted nets. The regulated load node, the PTAT core, start-up and decoupling of the plan are not in the deck.

Schematic
---------

schematic/lna.spice is written by ``tclsh schematic/lna.tcl`` and holds ``.subckt lna VCC VSS IN OUTP OUTN``, drawn from kit devices alone (npn13G2, rppd, cap_cmim, sg13_hv_nmos and sg13_hv_pmos), with one instance a unit and no multiplier. It holds no sg13_lv_nmos, because the amplifier's tail node follows inputs near 2 V. The currents below are those of the typical operating point.

.. list-table:: Circuit
   :header-rows: 1

   * - Part
     - Devices
     - Size
     - Value at typical
   * - Common-base stage (XQCB)
     - npn13G2
     - 1 x Nx=4
     - 0.617 mA
   * - Sink (XRSINK)
     - rppd
     - w=2u, l=5.9u
     - 800 ohm
   * - Common-base replica and cascode-base diode
     - npn13G2, rppd, sg13_hv_pmos
     - 2 x Nx=1, emitter rppd of 3.2 kohm, base rppd of 20 kohm, 3 core-current sources
     - 0.156 mA
   * - Common-base base feed and decoupling
     - rppd, cap_cmim
     - 5 kohm, 40 x 40 um
     - 2.4 pF
   * - Common-emitter stage (XQCE)
     - npn13G2
     - 32 x Nx=1
     - 2.288 mA
   * - Coupling capacitor (XCC)
     - cap_cmim
     - 50 x 50 um
     - 3.8 pF
   * - Common-emitter mirror reference
     - npn13G2, rppd, sg13_hv_pmos
     - 8 x Nx=1, base rppd of 20 kohm, 11 core-current sources, stage base fed through 5 kohm
     - 0.576 mA, ratio 3.97
   * - Common-emitter cascode base
     - npn13G2, rppd, sg13_hv_pmos, cap_cmim
     - 2 x Nx=1 with 1.41 kohm between them, 1 core-current source, 40 x 40 um
     - 52 uA, TCE at 1.61 V
   * - Cascodes (XQCBC, XQCEC)
     - npn13G2
     - 1 x Nx=4 each
     -
   * - Loads (XRLCB, XRLCE)
     - rppd
     - w=2u, l=1.66u and w=8u, l=1.68u
     - 250 ohm and 63.3 ohm
   * - Padding on OUTN (XCPAD)
     - cap_cmim
     - 14 x 14 um
     - 296 fF
   * - PTAT core
     - npn13G2, rppd, sg13_hv_nmos, sg13_hv_pmos
     - 4 and 32 x Nx=1, XRCORE w=1u, l=3.9u, NMOS w=40u, l=4u, PMOS w=20u, l=2u, 20 x 20 um from CORE_P to VCC
     - 52 uA a leg, 1.08 kohm
   * - Start-up
     - sg13_hv_nmos, sg13_hv_pmos
     - as the mixer's, pull-up gates on CE_D
     - 1 uA
   * - Load node target
     - npn13G2, rppd, sg13_hv_pmos
     - 2 x Nx=1 over 8.6 kohm, 1 core-current source
     - 52 uA, 1.989 V
   * - Load node regulator
     - sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim
     - pair w=20u, l=1u, tail w=4u, l=2u, mirror w=5u, l=2u, 77.6 kohm from each output to OUT_SENSE, 6 pass units of w=40u, l=0.5u, 20 x 20 um gate to LOAD
     - 78 uA with its bias, LOAD at 2.139 V
   * - Load node decoupling
     - cap_cmim
     - 4 x 40 x 40 um
     - 9.6 pF

Every bias current is a copy of the core current from a PMOS source on CORE_P, so it is proportional to T/R. The common-base stage carries four times its replica's current, because the replica has a quarter of the stage's emitter area, four times its sink and four times its base resistance. The diode above the replica runs at the cascode's density, so the stage sits at the replica's V_CE (0.807 V at typical).

The common-emitter stage is mirrored from 8 units of the same size, so the ratio has a sigma of 0.1 sqrt(1/32 + 1/8), 3.95 %. In the study the stage ran 17 % over its mirror ratio because it sat at 1.52 V of V_CE against the replica's V_BE, and the npn13G2 current rises with V_CE through the Early effect and avalanche. Here the cascode base is one unit at the stage's density plus one V_BE at the cascode's density (an Nx=1 diode and 1.41 kohm, whose drop of 73 mV at typical is proportional to T, as is the V_BE difference that it stands for), so the stage rests within 35 mV of the reference's V_CE at typical and 108 mV at slow. The ratio stays between 3.93 and 3.99 at every corner.

The regulator holds the mean of OUTP and OUTN at TARGET, a replica of the sink's drop and two V_BE at a third of the common-base density. The output common mode is then 0.11 V under the common-base cascode's base at typical, so that cascode rests with about 0.1 V of forward V_BC, and the largest V_CE, which is in the common-emitter cascode, stays under 1.4 V from -40 to 125 C.

Operating point
~~~~~~~~~~~~~~~

The operating points are the ``op`` of bench/lna/op.cir, made with ``tclsh bench/lna/op.tcl FOLDER``, which writes one deck a corner with the specification's source and loads, runs ngspice on it and prints one line a corner. The corner hot_fast is MOS ff, HBT, resistors and capacitors bcs, 3.6 V and 125 C, where the supply current is at its highest. The branches from VCC add up to the supply current, with 1 uA in the start-up pull-up.

.. list-table:: Operating point at rest
   :header-rows: 1

   * - Quantity
     - typical
     - slow
     - fast
     - cold_high
     - hot_fast
   * - Supply current (mA)
     - 3.922
     - 4.618
     - 3.438
     - 2.816
     - 5.836
   * - Load node current, through the pass device (mA)
     - 2.901
     - 3.402
     - 2.546
     - 2.083
     - 4.319
   * - Common-base stage (mA)
     - 0.617
     - 0.721
     - 0.541
     - 0.443
     - 0.919
   * - Common-emitter stage (mA)
     - 2.288
     - 2.697
     - 2.006
     - 1.642
     - 3.405
   * - Common-base replica (mA)
     - 0.156
     - 0.186
     - 0.137
     - 0.112
     - 0.233
   * - Common-emitter reference (mA)
     - 0.576
     - 0.687
     - 0.503
     - 0.413
     - 0.857
   * - Core, both legs (mA)
     - 0.104
     - 0.125
     - 0.091
     - 0.075
     - 0.155
   * - Cascode base, target and amplifier (mA)
     - 0.182
     - 0.217
     - 0.161
     - 0.130
     - 0.272
   * - Load node (V)
     - 2.139
     - 2.151
     - 2.129
     - 2.141
     - 2.156
   * - OUTP, OUTN (V)
     - 1.985, 1.994
     - 1.956, 1.966
     - 2.006, 2.013
     - 2.021, 2.029
     - 1.946, 1.959
   * - Largest V_CE, in XQCEC (V)
     - 1.233
     - 1.324
     - 1.183
     - 1.200
     - 1.295
   * - Largest abs(V_GS), abs(V_DS) of a MOS device (V)
     - 2.53, 2.91
     - 2.33, 2.65
     - 2.77, 3.15
     - 2.76, 3.19
     - 2.93, 3.09

At rest every HBT stays under 1.4 V of V_CE, and the supply current stays under 6 mA at hot_fast, with 0.16 mA to spare. The largest MOS voltages are in the start-up pull-up, as in the mixer.

From the start values of bench/lna/nodeset.spice the typical and cold_high points are found directly, and the other three by gmin stepping.

The AC, noise, compression, start-up and mismatch benches of the LNA are not built yet, so the gain, match, noise figure, isolation, balance, compression and start-up rows have not been run on this schematic, nor has the stability of the load node regulator. The padding capacitor is sized from the design values of the study (R_CB / R_CE = 250 / 63.3) and has not been checked against the balance. The layout does not exist yet.
