CI time budget
==============

The CI time of the mixer is set by its transient benches, because each of
them simulates about 150 HBT instances over thousands of time points. This
page gives the time of one such transient, measured on a flat schematic
netlist of the whole Gilbert cell at the unit count of the layout, and the CI
time of the planned benches that follows from it. The plan and its targets are
given in Gilbert up-conversion mixer and SG13G2 RF cell library (section
Budgets, CI time) and in Design review of the mixer plan (finding R8).

Timing netlist
--------------

``bench/timing/gilbert_flat.tcl`` writes ``gilbert_flat.spice`` into the
folder given on its command line (``build/timing`` by default). The netlist is
flat. Every HBT unit, resistor and MOS unit is its own instance of a kit
device and no instance carries a multiplier, so the simulator sees the device
count of the mixer schematic.

.. list-table:: Devices
   :header-rows: 1

   * - Part
     - Devices
     - Size
     - Value at typical
   * - IF pair
     - 2 x 64 npn13G2
     - Nx=1, le=0.9u, we=0.07u
     - 30 uA per unit
   * - Emitter degeneration
     - 2 x 4 rppd, each to a group of 16 units
     - w=4u, l=1.4u
     - 108 ohm each, 27 ohm per side
   * - Tail mirror
     - 11 sg13_lv_nmos, one reference and 10 output units
     - w=40u, l=1u, ng=8
     - 0.4 mA reference, 3.88 mA tail
   * - Switching quad
     - 4 npn13G2, one unit each
     - Nx=2, le=0.9u, we=0.07u
     - 0.97 mA per transistor at rest
   * - Loads
     - 2 rppd
     - w=4u, l=3.8u
     - 264 ohm per side
   * - LO termination
     - 2 rppd, each from an LO pad to VSS
     - w=10u, l=0.75u
     - 26.5 ohm each
   * - LO coupling
     - 2 cap_cmim
     - w=l=25.8u
     - 1.00 pF
   * - LO base bias
     - 2 rppd
     - w=1u, l=7.4u
     - 1.97 kohm
   * - Output load
     - 2 ideal capacitors
     -
     - 100 fF to VSS

The kit's typical sections are used (``hbt_typ``, ``mos_tt``, ``res_typ`` and
``cap_typ``) at 27 C with VCC at 3.3 V, loaded through the kit's ngspice
``.spiceinit``, which is copied into the run folder. The operating point below
is the initial transient solution of ``tran_if10m_tmax4p``, and the LO
amplitude is the ``lo_base_peak_v`` figure of the same run.

.. list-table:: Operating point
   :header-rows: 1

   * - Quantity
     - Value
   * - Quad emitter nodes (qep, qen)
     - 0.797 V
   * - LO bias node
     - 1.645 V
   * - Load common node
     - 2.300 V
   * - Outputs (outp, outn)
     - 1.788 V
   * - Tail node
     - 0.391 V
   * - Current through the loads
     - 3.88 mA
   * - LO at the quad bases
     - 0.300 V peak differential

The quad has 0.99 V of V_CE at rest. Note that the IF pair collectors are
0.40 V below the IF common mode, so the base-collector junctions of the pair
are forward biased by 0.40 V at rest. The pair draws 2.5 uA of base current
per side in the same solution, a current gain near 770, so it is not
saturated at typical.
The margin shrinks at the rated IF drive, with the LO ride of the emitter node
and at 125 C, which the schematic corners must cover.

Some parts are idealised:

- The load common node is held at 2.3 V by an ideal voltage source, because
  the circuit that holds it at every supply is not designed yet.
- The LO bias node is an ideal 1.645 V source.
- The tail reference is an ideal 0.4 mA current source from VCC in place of
  the MOS reference.
- The decoupling banks, the guard ring, the substrate network, the wiring and
  mismatch are left out.

This is acceptable for a timing figure. The time of a transient is its number
of time points times the cost of one point. In every run below the step stayed
at tmax from the first point to the last with no rejected point, so the number
of points is the simulated time over tmax and is not set by the circuit. The
cost of a point is dominated by the 132 HBTs, each a VBIC model with
self-heating and a substrate network, and by the 11 PSP transistors, which are
all present. The idealised parts stand for a few devices among 159 subcircuit
instances and about 300 nodes. The gain and feedthrough figures show that the netlist
works as a mixer at the planned operating point. They are not design results.

Benches
-------

The three decks in ``bench/timing`` differ only in the IF, the LO, the
simulated time and tmax. They share these settings:

- The IF is driven by ideal sources at the pair bases with a common mode of
  1.2 V and 10.0 mV peak differential, which is -30 dBm (1 uW into 50 ohm).
  A differential offset of 1.6 mV is added (0.8 mV on each base).
- The LO is two sources of 0.447 V peak in antiphase, each behind 50 ohm. This
  is 0.894 V peak open-circuit differential, or 0 dBm available from 100 ohm
  differential, and the 53 ohm differential termination brings 0.30 V peak
  differential to the bases.
- The transient starts from the DC operating point with the IF at its offset
  and the LO at zero, settles for 20 ns and saves only the window after it.
  ``linearize`` puts the window on a uniform 10 ps grid, which is finer than
  1/(40 f_LO) (10.10 ps at 2.475 GHz and 10.14 ps at 2.465 GHz). ``wrdata``
  writes time, output, IF at the pair bases and LO at the quad bases, all
  differential, with 11 significant digits.
- Every run uses one thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``),
  ``.options seed=1`` and the ngspice default tolerances. No source is random.

ngspice prints one warning that its temperature limiting function received a
NaN during the first search for the operating point. It then falls back to
gmin stepping, which converges.

``tclsh bench/timing/tones.tcl FILE F_IF F_LO`` takes the last IF period of
the file and evaluates a DFT at exactly f_IF, f_LO and f_LO + f_IF, not at the
nearest bin. It prints these figures as ``name = number``:

.. list-table:: Figures of the post step
   :header-rows: 1

   * - Name
     - Meaning
   * - conversion_gain_db
     - wanted sideband (f_LO + f_IF) at the output over the IF at the pair
       bases, both differential
   * - lo_feedthrough_dbc
     - LO tone at the output over the wanted sideband
   * - if_peak_v
     - IF at the pair bases, peak differential
   * - lo_base_peak_v
     - LO at the quad bases, peak differential

The tones are read by the measurement package of bench/measure, which fits
the window mean and the LO and both sidebands together by least squares, so
DC and the images of the listed tones stay out of every reading. A
non-uniform time grid is resampled on a uniform one. It exits non-zero and
prints no figure on a missing, empty or garbled file and on a window shorter
than one IF period.
``tests/timing_tones.test`` covers these cases, a synthetic waveform with
off-bin tones, DC and a 2f_LO tone read within 0.1 %, and two tones of unequal
amplitude given in both orders. All 8 cases passed on this machine with
``make -f bench/timing/timing.mk timing-test``.

Runs
----

The runs were made on this machine (``nproc`` 8) with ngspice-45, which is
built with KLU but ran with its default Sparse 1.3 solver. Each set of runs
was made with ``make -f bench/timing/timing.mk timing PDK_ROOT=/opt/pdk`` from
the repository root, which runs the decks one at a time. For each deck it
runs::

   cd build/timing && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
       /usr/bin/time -v -o DECK.time ngspice -b REPOSITORY/bench/timing/DECK.cir
   tclsh bench/timing/tones.tcl build/timing/DECK.dat F_IF F_LO

The wall time is the elapsed time of ``/usr/bin/time -v`` and the CPU time is
its user plus system time. The table gives the last of four sets. Its figures were
read again with the final post step (``tclsh bench/timing/tones.tcl`` on the
set's waveform files), which changed only the 20 MHz run.

.. list-table:: Runs at typical, set 4
   :header-rows: 1

   * - Deck
     - tmax
     - IF
     - LO
     - Window
     - Time points
     - Wall s
     - CPU s
     - Gain dB
     - LO feedthrough dBc
   * - tran_if10m_tmax4p
     - 4 ps
     - 10 MHz
     - 2.475 GHz
     - 100 ns
     - 30007
     - 80.6
     - 80.6
     - 10.850
     - -9.887
   * - tran_if10m_tmax10p
     - 10 ps
     - 10 MHz
     - 2.475 GHz
     - 100 ns
     - 12008
     - 36.9
     - 36.9
     - 10.827
     - -9.887
   * - tran_if20m_tmax10p
     - 10 ps
     - 20 MHz
     - 2.465 GHz
     - 50 ns
     - 7008
     - 22.2
     - 22.2
     - 10.821
     - -9.874

The wanted output is at 2.485 GHz in every run, and every run settles for
20 ns before its window. The time points are the accepted points of the whole
transient as reported by ``rusage``, and no point was rejected.

Other designers share the machine, and their jobs changed the run time more
than the step did. Every set is therefore given with what else ran during it.
The figures were the same in every set to every printed digit. Set 1 used an
earlier output of the generator that also wrote ``m=1``, the default, on every
instance.

.. list-table:: Wall and CPU seconds of every set
   :header-rows: 1

   * - Set
     - Other jobs on the machine
     - tran_if10m_tmax4p
     - tran_if10m_tmax10p
     - tran_if20m_tmax10p
   * - 1
     - none busy at two checks
     - 99.2 / 99.1
     - 43.6 / 43.6
     - 23.0 / 23.0
   * - 2
     - KLayout LVS at two checks
     - 133.6 / 132.9
     - 67.0 / 65.9
     - 39.9 / 39.6
   * - 3
     - KLayout LVS throughout, sampled every 5 s
     - 137.0 / 136.3
     - 63.7 / 63.5
     - 35.2 / 35.1
   * - 4
     - Magic and KLayout jobs in the first 2 minutes and none after, sampled
       every 5 s
     - 80.6 / 80.6
     - 36.9 / 36.9
     - 22.2 / 22.2

The figures of the three decks agree as follows:

- With tmax at 10 ps (``tran_if10m_tmax10p``) the gain is 0.023 dB lower than
  with 4 ps (``tran_if10m_tmax4p``), within 0.05 dB, and the LO feedthrough is
  equal within 0.001 dB, within 1 dB. A largest step of 10 ps meets the
  condition of the plan on this netlist.
- With the IF at 20 MHz (``tran_if20m_tmax10p``) the gain is 0.006 dB lower
  and the LO feedthrough 0.013 dB higher than at 10 MHz
  (``tran_if10m_tmax10p``), both at 10 ps. In 50 ns the LO makes 123.25
  cycles, so the images of the sidebands are not orthogonal to the LO and
  wanted readings. A plain DFT at the exact frequencies gave 10.809 dB and
  -9.854 dBc for this run; the joint fit of the post step keeps those images
  out. Note that this is not the condition of the plan for the 20 MHz short
  form, which is agreement with the 320 kHz long form within 0.2 dB on gain
  and 1 dB on LO feedthrough. The long form was not run.
- The LO feedthrough of every run is within 0.05 dB of 2 V_os / V_IF = 0.32
  (-9.90 dBc).

CI time
-------

The planned run holds these transients:

.. list-table:: Transients of one CI run
   :header-rows: 1

   * - Bench
     - Transients
   * - Conversion gain, 3 band points at 4 corners
     - 12
   * - LO feedthrough, 4 corners and 40 mismatch samples
     - 44
   * - Compression, 4 to 5 per corner
     - 16 to 20
   * - quad_emitter_shrunk, rerun of the feedthrough row
     - 44
   * - Noise
     - not defined yet
   * - Total
     - 116 to 120, and up to 150 with noise and reruns

The time on two cores is the number of transients times the CPU time of one
run, over two. This assumes two single-thread runs side by side with nothing
else on the machine, and a CI core as fast as a core here. Neither was
measured.

.. list-table:: Simulation time on two cores, in minutes
   :header-rows: 1

   * - Basis
     - CPU s per run (fastest / slowest set)
     - 110 runs
     - 150 runs
   * - IF 20 MHz, tmax 10 ps (tran_if20m_tmax10p)
     - 22.2 / 39.6
     - 20.4 / 36.3
     - 27.8 / 49.5
   * - IF 10 MHz, tmax 10 ps (tran_if10m_tmax10p)
     - 36.9 / 65.9
     - 33.8 / 60.4
     - 46.1 / 82.4
   * - IF 10 MHz, tmax 4 ps (tran_if10m_tmax4p)
     - 80.6 / 136.3
     - 73.9 / 124.9
     - 100.8 / 170.4

Only the 20 MHz, 10 ps basis meets the 40-minute simulation target on two
cores. At the fastest time it needs 20 to 28 minutes, which leaves a factor of
1.96 (110 runs) to 1.44 (150 runs) for extraction. At the slowest time it
needs 36 to 50 minutes, so 110 runs leave a factor of 1.1 and 150 runs miss
the target before extraction. The 10 MHz, 10 ps basis fits only with 110 runs
at the fastest time, and the 4 ps basis needs about two to four times the
target. The spread between sets of the same deck is as large as the factor
left for extraction, so the budget must be checked against the CI wall time
of every landing.

Extraction will make every run slower, because it adds parasitic resistors,
capacitors and nodes to the matrix solved at every time point. By how much is
not measured yet. It must be measured on the first extracted mixer, and until
then the budget holds only if extraction costs less than the factor above.
Whether two runs side by side on a two-core CI machine slow each other as the
layout jobs slowed sets 2 and 3 is also not measured.

Schematic testbenches
---------------------

``make check`` now runs the mixer's testbenches on schematic/mixer.spice through ``signoff run``, with the whole bias circuit in place of the ideal sources above. Each transient is the short form at 10 MHz with a largest step of 10 ps. The table gives the ngspice analysis time of every transient in the ``make check`` of commit 58cce06 on a clean clone on this machine (8 cores), where signoff ran up to eight simulations side by side. That run used the default solver of ngspice, and later runs use KLU (below).

.. list-table:: Transients of one make check, commit 58cce06
   :header-rows: 1

   * - Bench
     - Transients
     - Mean CPU s per transient
     - CPU minutes
   * - conversion, 3 band points at 4 corners
     - 12
     - 169
     - 34
   * - feedthrough, 4 corners and 40 mismatch samples
     - 44
     - 183
     - 134
   * - compression, 4 sweep runs and a confirming run at 4 corners
     - 20
     - 137
     - 46
   * - Total
     - 76
     -
     - 214

The sign-off step of that run reported 1967 s for its spec check, and the whole ``.ci/run`` took 41 minutes 37 seconds of wall time and 227 minutes of user CPU time (``/usr/bin/time -v``). During design a transient took 110 to 133 CPU seconds with two to four runs side by side, against 37 to 66 seconds for the timing netlist, because the schematic adds the bias devices, 121 rppd instances, each with its own thermal node, and the decoupling and coupling banks.

At the CPU times of this machine, two cores would need about half of the CPU minutes above, well over the 40 minutes of simulation in the plan. The project's 2-core CI took less than that: with KLU it ran the spec check of commit b37a762 in 2062 s (34 minutes) and the whole run in 2654 s, inside the 60 minutes of the plan but with little room for the benches of the extracted block. Why its transients ran faster than the ones here was not measured. The long form was run later, on the schematic and on the extracted block (Gilbert up-conversion mixer, Long form). Two changes cut the time:

- The 20 MHz short form halves the window. With the known 1.6 mV IF offset at typical it agrees with the long form at 320 kHz within 0.012 dB of gain and 0.065 dB of LO feedthrough (doc/mixer.rst, Long form), and the conversion, feedthrough and compression benches use it since that comparison. A 20 MHz short-form run took 101 CPU seconds against 148 for the 10 MHz one, a ratio of 0.69 and not 0.58, because the 20 ns of settling and the operating point do not shrink.
- ngspice's KLU solver took 112 CPU seconds against 133 for its default solver on the typical feedthrough run, with every printed figure equal, on the schematic of commit 58cce06. The kit's own ngspice settings warn that KLU does not work for every simulation. It is used since commit 9d6e492, with the start values described above.

Since commit 9d6e492 the benches run with ngspice's KLU solver (signoff/mixer.toml, ``[spice] options``), because with the default solver the slow corner's matrix factored about ten times slower than the others: in the make check of commit 31dc965 one transient at slow ran for more than 20 minutes and the run was stopped. With KLU alone, mismatch sample 38 of the feedthrough bench found no operating point in the project's CI run of commit b37a762 (2 cores), which ended after 2654 s with its spec check at 2062 s. The decks now start from the values of bench/mixer/nodeset.spice, which solve every corner and sample (the file says how that was checked).

.. list-table:: Transients of one make check with KLU, commit 60638ed
   :header-rows: 1

   * - Bench
     - Analyses
     - Mean CPU s per analysis
     - CPU minutes
   * - conversion, 3 band points at 4 corners
     - 12
     - 185
     - 37
   * - feedthrough, 4 corners and 40 mismatch samples
     - 44
     - 159
     - 116
   * - compression, 4 sweep runs and a confirming run at 4 corners
     - 20
     - 152
     - 51
   * - startup, a 30 us ramp at 4 corners
     - 4
     - 18
     - 1.2
   * - Total
     - 80
     -
     - 205

These are the ngspice analysis times of the make check of commit 60638ed on a clean clone on this machine (8 cores), whose spec check took 1926 s and whose whole ``.ci/run`` took 47 minutes of wall time. Other simulations of the design ran on the same cores during most of it, so the times per analysis are high by an amount that was not measured. The stability bench (a few seconds of AC analysis a corner) came after that run. On the project's 2-core CI the spec check of commit b37a762, with the same benches less the start-up bench, took 2062 s.

Since commit e2cec75 the conversion, feedthrough and compression benches run the 20 MHz short form, and the sign-off's faults check reruns the feedthrough row with the quad emitter fault planted (doc/mixer.rst, Quad emitter fault). That rerun simulates the row's 40 mismatch samples at typical. The table gives the analysis times of the make check of commit e2cec75 on a clean clone on this machine (8 cores), where nothing else ran.

.. list-table:: Transients of one make check at 20 MHz with the fault, commit e2cec75
   :header-rows: 1

   * - Bench
     - Analyses
     - Mean CPU s per analysis
     - CPU minutes
   * - conversion, 3 band points at 4 corners
     - 12
     - 98.9
     - 19.8
   * - feedthrough, 4 corners and 40 mismatch samples
     - 44
     - 87.8
     - 64.4
   * - compression, 4 sweep runs and a confirming run at 4 corners
     - 20
     - 93.7
     - 31.2
   * - startup, a 30 us ramp at 4 corners
     - 4
     - 19.3
     - 1.3
   * - quad_emitter_shrunk, the feedthrough row's 40 samples
     - 40
     - 89.2
     - 59.5
   * - Total
     - 120
     -
     - 176

signoff reported 1126 s for the spec check and 475 s for the faults check, and the whole ``.ci/run`` took 36 minutes 57 seconds of wall time and 193 minutes of user CPU time (``/usr/bin/time -v``), against 47 minutes for commit 60638ed. The fault's rerun costs about half as much as the spec check, and the 20 MHz form saves more than that. The project's 2-core CI took 2838 s for commit c3b2446. If its time scales with the CPU minutes of the simulations, 176 against 205, the whole run of commit e2cec75 there takes about 2500 s, but the 205 of commit 60638ed were inflated by other simulations by an amount that was not measured, so this estimate is uncertain in the direction of a longer run. The 2-core time is not measured here.

A half-step run of the feedthrough bench on mismatch sample 4 at typical (schematic of commit 58cce06, largest step 5 ps against 10 ps) gave 9.349 against 9.333 dB of gain and -38.872 against -38.854 dBc of LO feedthrough, within the 0.05 dB and 1 dB that allow the 10 ps step.

Extracted testbenches
---------------------

Since the mixer is laid out, signoff simulates every bench on the netlist it extracts from the layout, with the capacitance of every wire (1,236 capacitors), and no longer on the schematic. The table gives the ngspice analysis time of every transient of ``signoff run signoff/mixer.toml`` on the tree committed with doc/mixer.rst, Rows after extraction, on this machine (8 cores). During its first minutes the CI run of the previous commit was ending, and during its spec check the kit LVS tests and three short benches of this work ran beside it on one or two cores.

.. list-table:: Transients of one sign-off run on the extracted mixer
   :header-rows: 1

   * - Bench
     - Transients
     - Mean CPU s per transient
     - CPU minutes
   * - conversion, 3 band points at 4 corners
     - 12
     - 173.2
     - 34.6
   * - feedthrough, 4 corners and 40 mismatch samples
     - 44
     - 158.4
     - 116.1
   * - compression, 4 sweep runs and a confirming run at 4 corners
     - 20
     - 127.2
     - 42.4
   * - startup, a 30 us ramp at 4 corners
     - 4
     - 24.8
     - 1.7
   * - quad_emitter_shrunk, the feedthrough row's 40 samples on the patched and extracted copy
     - 40
     - 137.9
     - 91.9
   * - Total
     - 120
     -
     - 287

.. list-table:: Checks of that run, seconds from report.json
   :header-rows: 1

   * - Check
     - Seconds
   * - drc, 28 cells
     - 55
   * - lvs, 28 cells
     - 14
   * - pex, 28 cells
     - 14
   * - spec
     - 1786
   * - faults, both
     - 1472

A transient on the extracted block costs about 1.5 times as much as on the schematic (287 CPU minutes against 176 for the same 120 runs in the make check of commit e2cec75). The spec check ran about eight transients side by side, the faults check about four, so the faults check now takes nearly as long as the spec check. The clean-clone CI run of commit 3b1fe92, the last on the schematic, took 2,434 s in all, of which 662 s were outside the spec and faults checks. The clean-clone CI run of commit 2b05ae3, the first on the extracted block, took 65 minutes 35 seconds of wall time and 290 minutes of user CPU time (``/usr/bin/time -v``), with 1739 s for the spec check and 1430 s for the faults check. That is over the 60 minutes of the plan on this machine, and a two-core machine would need several times as long. The two-core time was not measured.

A larger time step was tried to win the time back, on the feedthrough bench at typical without mismatch, run with signoff sim on the extracted block. With a largest step of 15 ps the gain at -10 dBm fell by 0.077 dB and the LO feedthrough rose by 0.17 dB, and with 20 ps by 0.16 and 0.53 dB, against 0.05 dB that the 10 ps step was held to, while the run took 86 and 72 CPU s against 128. The step stays at 10 ps.

Device count
------------

The extracted block of commit 38414bf held 155 npn13G2, 163 sg13_lv_nmos, 62 thick-oxide PMOS, 8 thick-oxide NMOS, 149 rppd and 20 cap_cmim, with 1,322 wiring capacitors. Magic extracts every gate finger as a device of its own, so the tail mirror alone, 42 units of two 2.5 um fingers inside 38 dummy units, gave 160 of the sg13_lv_nmos, 76 of them dummies with every terminal on VSS. One feedthrough transient at typical without mismatch (``signoff sim signoff/mixer.toml feedthrough --corner typical --samples 0``, nothing else running) took 67.9 s of ngspice analysis time and 76.3 s of user time.

Where the time goes was measured on copies of that run's extracted netlist, each run with ngspice on a core of its own, six at once, with its parallel devices merged into one instance carrying m or dropped. These copies served only to rank the levers and are not committed.

.. list-table:: Feedthrough transient at typical on copies of the extracted netlist of 38414bf
   :header-rows: 1

   * - Copy
     - Analysis s
   * - as extracted (two runs)
     - 64.6, 56.6
   * - the 76 dummies dropped
     - 44.2
   * - the dummies dropped and the tail mirror's 84 devices merged (two runs)
     - 35.8, 37.9
   * - the same and the 149 rppd units merged
     - 35.3
   * - the same but the 62 thick-oxide PMOS merged in place of the rppd
     - 24.6
   * - every parallel MOS and rppd merged, the dummies into one instance
     - 29.1
   * - the same with every wiring capacitor dropped
     - 24.1

Two runs of one copy differed by up to 14 %, so only the larger steps count. The cost is in the MOS: the dummies and the tail mirror's devices took 20 to 30 s off, about 0.2 s a device, and the thick-oxide PMOS another 11 s. Merging the rppd units or dropping the wiring capacitors moved the time by less than the scatter. The drawn changes therefore go to the MOS:

- **Tail mirror.** nmos_mirror_tail is one row of 21 single-finger units of 10 um (``ref 1 ratio 20 w 10 l 0.3 nf 1``), with a dummy at each end, 23 transistors in place of 160. The unit is the same for the reference and the outputs, so the drawn ratio is 20 exactly as before, and the total gate area of each side is unchanged (3 um2 and 60 um2), so is the mismatch of the ratio. The mirror's order procedure puts a dummy at each end of a core one row high and no rows of dummies above and below it (library reference, nmos_mirror). The tail moved by 1.3 to 1.7 % at the four corners with the wider finger (doc/mixer.rst, Start-up), which puts the supply at typical at 3.66 mA.
- **Pass device.** 20 fingers of 40 um in place of 40 of 20 um, the same 800 um at l=0.5u. Its saturation margin at the B2 crossing is 0.485 V against 0.49 V (doc/mixer.rst, Bias across corners). The PMOS row grew with the fingers and the block with it, from 72,575 to 77,261 um2.
- **Resistors.** Wider units were tried for the degeneration (4 units of 10 um a side) and the termination (4 of 13 um). The generator then drew each array 46 um high, 5,515 and 8,698 um2, and both failed rule V2.c1, for a saving within the scatter above. The arrays stay as they are, and so do the loads and the resistor strings.

Both LVS decks match the redrawn block. The extracted block of commit 0b10057 holds 155 npn13G2, 26 sg13_lv_nmos, 42 thick-oxide PMOS, 8 thick-oxide NMOS and 149 rppd. The same feedthrough transient there took 41.7 s of analysis time and 49.2 s of user time, with signoff's DRC of the library running on six other cores, and 36.1 s of analysis time in a copy of that run started on its own core beside other simulations. Its figures moved by the layout change alone: -43.364 against -43.432 dBc of LO feedthrough, 7.4935 against 7.4421 dB of gain at -10 dBm, 1.2946 against 1.2938 V of V_CE and 0.2131 against 0.2124 V of quad V_BC.

The redrawn devices renumber the extracted netlist, so each of the 40 fixed mismatch samples draws every device anew. Sample 18 now reaches -28.82 dBc of LO feedthrough at typical, against -32.45 dBc before, as the fresh draw of 40 at review had reached -28.88 dBc on the block of 38414bf. The row lo_feedthrough_dbc and with it the quad emitter fault are listed in signoff/pending until the IF transconductor study (doc/mixer.rst, LO feedthrough under mismatch) gives the pair the margin it lacks.

The core fix of the IF transconductor study (commit d1fcf11) adds 18 bias npn13G2 units and six thick-oxide NMOS fingers (the two core NMOS in four fingers each), and the quad gained its shields and the capacitor banks moved over the rows. Its extracted block holds 174 npn13G2 (128 in the IF pair, 8 in the quad and 38 bias units), 26 sg13_lv_nmos, 42 thick-oxide PMOS, 14 thick-oxide NMOS, 149 rppd and 20 cap_cmim, with 1,265 wiring capacitors. The same feedthrough transient took 24.95 s of analysis time on a core of its own (``taskset -c 4``), with the two-core run below on cores 0 and 1.

Bench levers
------------

**IF at 40 MHz, not taken.** The short form at a 40 MHz IF keeps a 25 ns window after the same 20 ns of settling. With the known 1.6 mV IF offset at typical on the schematic of commit 0b10057 the three forms agree within the plan's 0.2 dB of gain and 1 dB of LO feedthrough:

.. list-table:: Forms with the 1.6 mV offset, schematic of commit 0b10057, ``signoff sim signoff/mixer.toml BENCH --schematic --corner typical --samples 0``
   :header-rows: 1

   * - BENCH
     - Gain dB
     - LO feedthrough dBc
     - User s
   * - long_form, 320 kHz
     - 9.4954
     - -30.402
     - 1275.7
   * - short_form_20m
     - 9.4836
     - -30.338
     - 24.8
   * - short_form_40m
     - 9.4859
     - -30.468
     - 20.7

The breakdown row reads the largest V_CE over the run, which the 40 MHz form gives lower. Over the 40 fixed samples at typical on the extracted block (``signoff sim signoff/mixer.toml feedthrough_40m --corner typical --samples 40`` on commit 87b7487, against the feedthrough bench's samples in the clean-clone runs of 0b10057, whose layout is the same) the 40 MHz form gave 1.3417 V of V_CE at most against 1.3547 V, 1.2762 against 1.2921 V on average over the samples, and 1.2814 against 1.2946 V without mismatch, 13 to 16 mV lower, while its worst LO feedthrough was -28.863 against -28.815 dBc. The largest V_BC of the IF pair over the samples was 0.2915 V against 0.3021 V. A peak of the IF lasts half as long at 40 MHz, so fewer LO cycles fall near it and the largest instant is missed by more. That is outside the 5 mV that the plan holds V_CE and V_BC to when the settling is cut, so the row benches stay at 20 MHz. In a first pair of runs of the same 40 samples on six cores, each from copies of the two decks under other names, the 40 MHz form took 17.5 CPU minutes against 24.6 at 20 MHz, a ratio of 0.71.

**Settling, not cut.** The largest V_BC of the quad comes at the first IF peak, inside the 20 ns of settling (design review F4), and the 40 MHz runs above show how much the largest instant moves with the run's length. The settling stays at 20 ns.

**Compression runs, unchanged.** The search stays at four sweep runs and a confirming run a corner.

Two-core time
-------------

.. list-table:: Clean clones with an empty HOME and a copy of shared/ beside them, commit 0b10057 unless named
   :header-rows: 1

   * - Cores
     - Wall
     - CPU minutes (user and system)
     - spec check s
     - faults check s
     - make check
   * - ``taskset -c 2-7`` (6), with the run below on cores 0 and 1 and one long-form run on core 6 for its first minutes
     - 24 min 10 s
     - 76.7
     - 508
     - 513
     - 664 passed, 0 failed, SIGNOFF OPEN
   * - ``taskset -c 0,1`` (2), with the run above and then other simulations of the IF transconductor study on cores 2 to 7
     - 56 min 49 s
     - 80.9
     - 1431
     - 1553
     - 664 passed, 0 failed, SIGNOFF OPEN
   * - 8, nothing else on the machine (commit 87b7487, which adds only study benches, their tests and docs to 0b10057)
     - 23 min 26 s
     - 91.6
     - 529
     - 407
     - 705 passed, 0 failed, SIGNOFF OPEN
   * - 8, nothing else on the machine (commit d1fcf11: the core fix, the shielded quad and the banks over the rows)
     - 14 min 49 s
     - 58.2
     - 318
     - 281
     - 733 passed, 0 failed, SIGNOFF OPEN
   * - ``taskset -c 0,1`` (2), commit d1fcf11, with one 25 s transient on core 4 and no other simulation
     - 40 min 50 s
     - 59.0
     - 1066
     - 1087
     - 733 passed, 0 failed, SIGNOFF OPEN

.. list-table:: ngspice analysis time of both runs, from each run's log (report.json gives the checks' wall seconds only)
   :header-rows: 1

   * - Bench
     - Transients
     - Mean analysis s, 6 cores
     - CPU minutes, 6 cores
     - Mean analysis s, 2 cores
     - CPU minutes, 2 cores
   * - conversion, 3 band points at 4 corners
     - 12
     - 32.8
     - 6.6
     - 31.3
     - 6.3
   * - feedthrough, 4 corners and 40 samples
     - 44
     - 31.2
     - 22.8
     - 32.9
     - 24.1
   * - compression, 4 sweep runs and a confirming run at 4 corners
     - 20
     - 38.2
     - 12.7
     - 40.6
     - 13.5
   * - startup, a 30 us ramp at 4 corners
     - 4
     - 7.4
     - 0.5
     - 5.9
     - 0.4
   * - quad_emitter_shrunk, the feedthrough row's 40 samples on the patched copy
     - 40
     - 32.9
     - 21.9
     - 36.4
     - 24.3
   * - Total
     - 120
     -
     - 64.5
     -
     - 68.6

On 8 cores the 120 transients took 48.0, 38.4, 44.2 and 9.8 s each on average for the conversion, feedthrough, compression and start-up benches and 35.8 s for the fault's samples, 77.1 CPU minutes in all, because eight simulations at once run each one slower than two do. Every figure of the sign-off was the same in both runs to the printed digit.

The whole run of commit 0b10057 took 80.9 CPU minutes and 56 minutes 49 seconds on two cores, inside the targets of 100 CPU minutes and 60 minutes, against 215 CPU minutes and about 110 minutes for commit 38414bf. Its 120 transients cost 68.6 of those minutes, and the rest went to the test suites, the kit's LVS deck on every cell, the ring check, the leaf values and signoff's DRC, LVS and extraction. The margin to 60 minutes is about 3 minutes, so the next devices of the IF transconductor study must be paid for. The levers left are the 42 thick-oxide PMOS, a compression search of fewer runs, and the rppd units and wiring capacitors, whose share was within the scatter of the runs above, each with its agreement check. On 8 cores with nothing else running the whole check took 23 minutes 26 seconds and 91.6 CPU minutes, inside the 25 minutes of the target. Commit d1fcf11, with 18 more bias HBT units, six more NMOS fingers and the shielded quad, took 40 minutes 50 seconds and 59.0 CPU minutes on two cores with the rest of the machine idle, and 14 minutes 49 seconds on 8. The two-core run of 0b10057 shared the machine with other simulations, so the two do not compare directly. Commit 554c7ca, with the RF core placed by position (doc/mixer.rst, Layout), took 42 minutes 14 seconds on two cores (``taskset -c 0,1``, the rest of the machine idle), 60.0 minutes of user and 1.1 of system CPU time, with 1105 s for the spec check and 1132 s for the faults check, and 15 minutes 43 seconds on 8 cores with 61.6 minutes of user CPU time, while a layout search in Magic ran at low priority on one core for part of it. Both clean-clone runs (``HOME`` empty) exited 0 with 751 checks passed and SIGNOFF OPEN.

Commit 70d58d7, the third floorplan of the mixer (doc/mixer.rst, Area), took 18 minutes 1 second on 8 cores on a clean clone with ``HOME`` empty, 69.1 minutes of user and 1.4 of system CPU time, with 371 s for the spec check and 350 s for the faults check; it exited 0 with 751 checks passed and SIGNOFF OPEN. For part of it nine transients of the LO feedthrough path study (doc/mixer.rst, LO feedthrough paths) ran beside it at low priority, which lengthened its wall time but not its own CPU time. One typical feedthrough transient of the extracted mixer, run alone on the same machine right after (``signoff sim signoff/mixer.toml feedthrough --corner typical --samples 0``), took 34.0 CPU seconds, 27.7 s of them ngspice's analysis, so the whole run cost about 124 such transients, as 395d1c1 did, against the budget of 80 (Gilbert up-conversion mixer and SG13G2 RF cell library, section Budgets, CI time). The floorplan moved no device in or out of the benches, so the count of 120 transients is unchanged. The two-core time of this tree was not measured. A clean clone of commit dbfba0c, which adds the trim of the quad emitter nodes and a study bench that CI does not run, exited 0 with 785 checks passed and SIGNOFF OPEN in 25 minutes 29 seconds and 79.2 minutes of user CPU time on 8 cores, while 120 feedthrough transients of the mismatch study ran beside it for most of its length; that run's times are the machine's load and not the tree's.

Commit ea9c545, with the degeneration units of 2 x 3.8 um and the study benches of the LO feedthrough paths (doc/mixer.rst, Rows after extraction and Mismatch of one group at a time), ran on a clean clone with ``HOME`` empty under ``taskset -c 0,1``: 53 minutes 18 seconds of wall time, 75.9 minutes of user and 1.4 of system CPU time (``/usr/bin/time -v``), with 1410 s for the spec check and 1387 s for the faults check; it exited 0 with 831 checks passed and SIGNOFF OPEN. Simulations of the crossings, the long form and a second sign-off ran on cores 2 to 7 during it. One typical feedthrough transient of the extracted mixer, run alone right after on one core (``taskset -c 3 signoff sim signoff/mixer.toml feedthrough --corner typical --samples 0``), took 33.6 CPU seconds, 28.4 s of them ngspice's analysis, so the whole run cost about 138 such transients against the budget of 80. The count of transients is still 120.

.. list-table:: ngspice analysis time of the two-core run of ea9c545, from each run's log
   :header-rows: 1

   * - Bench
     - Transients
     - Mean analysis s
     - CPU minutes
   * - conversion, 3 band points at 4 corners
     - 12
     - 33.2
     - 6.6
   * - feedthrough, 4 corners and 40 samples
     - 44
     - 33.7
     - 24.7
   * - compression, 4 sweep runs and a confirming run at 4 corners
     - 20
     - 35.9
     - 12.0
   * - startup, a 30 us ramp at 4 corners
     - 4
     - 6.6
     - 0.4
   * - quad_emitter_shrunk, the feedthrough row's 40 samples on the patched copy
     - 40
     - 32.5
     - 21.7
   * - Total
     - 120
     -
     - 65.5

The transients take 65.5 of the 77.3 CPU minutes, and the rest goes to the test suites, the kit's LVS deck on every cell, the ring check, the leaf values and signoff's DRC, LVS and extraction. The run meets the 60 minutes of CI on two cores of this machine, by 6.7 minutes, and misses the budget of 80 transients, which keeps 60 minutes on two cores of the slower machine. The noise bench of the next commit adds 16 operating points and noise analyses a corner, about 10 s a corner.

Scope
-----

The three decks of bench/timing were run at typical on the flat schematic netlist in four
sets, and the post step and its tests were run on this machine. The mixer
testbenches were run on the schematic at the four corners and over 40
mismatch samples in ``make check`` up to commit 3c9daa0, and on the extracted
mixer since. The noise bench (Gilbert up-conversion mixer, Noise figure) joined the sign-off after these runs; its 16 operating points and noise analyses took about 10 s a corner on the extracted block, so it is left out of the transient count. The two-core figures are those that the project's CI
printed for commits b37a762 and c3b2446, and the runs of commits 0b10057, d1fcf11, 554c7ca and ea9c545 under ``taskset -c 0,1`` above.
