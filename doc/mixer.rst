Gilbert up-conversion mixer
===========================

The mixer is a double-balanced Gilbert cell of npn13G2 transistors with resistive loads, running from 3.3 V (3.0 to 3.6 V) over -40 to 125 C. It moves the baseband IF of the transmitter in Bluetooth Transmitter Design for IoT Nodes (sections 3.2 and 5.1) to the 2.400 to 2.485 GHz band. The IF pair of about 64 units a side, with rppd emitter degeneration, drives a cross-coupled quad. The loads hang from a common node held near 2.3 V. The LO is terminated on chip and reaches the quad bases through cap_cmim coupling at about 0.3 V peak differential. The tail is an sg13_lv_nmos mirror from a MOS reference. The specification is signoff/mixer.limits.toml.

The schematic, benches and layout are not built yet. The requirements below bind them in addition to the specification.

Bias and start-up
-----------------

The quad emitter node sits near 0.8 V, with the LO bias lowered to match, and the load common node stays near 2.3 V at every supply. The largest V_BC of any quad transistor at the rated -10 dBm IF drive must stay at or below 0.3 V at every corner, and the feedthrough bench prints it.

The quad emitter node is also the collector node of the IF pair. With the emitters at 0.8 V and the IF common mode at 1.2 V, the pair's base-collector junctions are forward biased by 0.40 V at rest (operating point of tran_if10m_tmax4p in doc/ci_budget.rst). The feedthrough bench therefore prints the largest V_BC of the IF pair as well, held to the same 0.3 V, and the IF common mode seen by the pair, the quad emitter level and the load node are chosen together in the schematic step.

A bias reference that has a stable zero-current state must have a start-up circuit. A start-up bench ramps VCC from 0 V with every node discharged, at every corner, and checks the tail current, the load common node and the LO bias at the end of the ramp.

MOS voltages
------------

A low-voltage MOS device must never see more than the limits of SG13G2 Process Specification Rev. 1.2 between any two terminals, in operation or during the supply ramp. Where a node would put more across an sg13_lv_nmos, a thick-oxide device or a cascode is used. The conversion and start-up benches print the largest V_GS, V_GD and V_DS of every MOS device.

Crossings
---------

Besides the four locked corners, the block is run at the crossings of the operating range: slow and cold (ss, wcs, 3.0 V, -40 C), fast and hot at both supplies (ff, bcs, 3.0 V and 3.6 V, 125 C), and resistors and capacitors at wcs against HBT and MOS at bcs and ff, and the reverse, each at 3.0 V and 3.6 V and at both -40 C and 125 C. Every crossing runs the conversion, feedthrough and compression benches and is held to every binding electrical row. A crossing that fails is mended and kept as a corner, or listed in signoff/pending.

Headroom at rest
----------------

The bias plan is bounded by the V_BE of the units at their planned currents. The table gives the operating points of ``tclsh bench/study/vbe.tcl``, one diode-connected unit of each kind at each locked corner.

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

With the IF common mode at 1.2 V, the IF pair emitters rest at 1.2 V less the unit V_BE, and the tail node 55 mV lower again across 27.6 ohm of degeneration at 2 mA. That is 0.31 V at cold_high, which the tail mirror output must work across.

The quad collectors must stay within a window at every instant. Its floor is set by V_BC of 0.3 V at the LO peak (the quad bases plus 0.15 V less 0.3 V) and its ceiling by V_CE of 1.4 V from the lowest emitter node (about 0.1 V of LO ride below rest). Both edges move with the quad emitter node, so the window is 1.45 V less the quad V_BE, whatever the bias levels: 0.61 V at typical and 0.54 V at cold_high. The per-side collector swing at the rated drive is about 0.2 V times the gain in volts per volt, peak-to-peak, so 0.63 V at 10 dB does not fit at cold_high. With 0.3 V peak differential of LO at the bases and 0.1 V of ride, the gain at cold_high must stay at or below about 8.6 dB while the 8 dB row holds at every corner, so the gain spread across corners must be under about 0.6 dB. Less LO ride or LO amplitude widens the window one for one. The emitter node itself must rest at 1.05 V or more, so that the IF pair's V_BC stays within 0.3 V with 50 mV of IF peak on each base and the LO ride.

The collectors rest best in the middle of the window, about V_QE + (V_BE + 1.15 V) / 2 with V_QE the emitter node. With the emitter node at 1.05 to 1.2 V and 2 mA through about 230 ohm, the load common node then sits near 2.5 V, higher than the first cut's 2.3 V. That level cannot come from a follower on VCC at 3.0 V, because an NPN or NMOS follower needs its control node near 3.3 V. The load node therefore needs a PMOS pass device from VCC driven by an error amplifier, and a thick-oxide one, because its gate can swing over the whole 3.6 V supply. These are hand estimates from the V_BE table above and have not been simulated.

The emitter node must also stay nearly flat over temperature. Its floor of about 1.05 V is fixed by the IF common mode, while the V_BE of the IF units falls by 0.18 V from cold_high to slow. A V_BE multiplier for the LO bias alone would move the emitter node by roughly -2.8 mV/K, about 0.46 V over the range. That movement would push the IF pair towards saturation at 125 C. The LO bias is therefore a temperature-stable level plus one quad V_BE. The stable level comes from a bandgap-type reference, which can also set the load node. This too is a hand estimate that has not been simulated.
