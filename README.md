# SG13G2 RF cell library

A Magic layout library for the IHP SG13G2 BiCMOS process and the RF blocks built from it. The leaf cells are drawn by Tcl generators from parameters: an npn13G2 differential pair, a cross-coupled Gilbert quad, an sg13_lv_nmos common-centroid mirror with dummies, an rppd resistor array, a cap_cmim bank and a substrate guard ring. A seventh generator, device_rows, places thick- and thin-oxide MOS, rppd, npn13G2 units and finished cells in rows and wires them by net, for bias circuits and whole blocks. Matched devices are placed in two-dimensional common-centroid orders, and every unit is its own instance in layout and schematic, so that the kit's mismatch models draw each unit separately.

The first block is the up-conversion Gilbert mixer of the Bluetooth transmitter described in Bluetooth Transmitter Design for IoT Nodes (sections 3.2 and 5.1). It moves the baseband IF to the 2.400 to 2.485 GHz band from a 3.3 V supply, and is checked over four corners and mismatch after extraction against the specification in signoff/mixer.limits.toml. It meets every row except LO feedthrough under mismatch at slow, which stands unmet in signoff/pending. An LNA and a class-E driver follow.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 | draws the leaf cells with the kit's ihp-sg13g2.magicrc |
| KLayout with the kit's decks | draws the npn13G2 device views from the kit's PCells, runs the kit's DRC and LVS decks |
| ngspice | simulates the benches with the kit's models |
| netgen | layout against schematic |
| tclsh with tcllib | generators, schematics, tests |
| signoff | the sign-off command |
| gnuplot (Debian package gnuplot-nox) | draws the mixer plots of doc/mixer.rst (`make mixer-plots` only) |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). Nothing from the kit is copied into the repository.

## Use

`make` builds the device views, every layout, the mixer's included (build/gds/ and build/mag/), and the schematics from source.

`make check` is the test command. It runs every test suite, the kit's KLayout LVS deck on every cell, the ring check (with a 30 um reach on every cell that holds HBTs, the mixer among them), the leaf benches against their hand values and the sign-off, `signoff run signoff/mixer.toml`. The sign-off runs DRC, LVS and extraction of every cell, the mixer testbenches on the extracted mixer at every corner, and the two faults of tests/faults: the feedthrough row rerun with one quad transistor at half its emitter area, and the ring check on the mixer drawn without its core ring. It then compares the mixer's typical figures with their hand values (gain, 1-dB point, supply current and the noise figure of bench/mixer/noise.cir, which freezes the LO at 16 phases), prints signoff/pending and a last line `check: N passed, N failed`. The last line of the sign-off decides what is signed off: only SIGNOFF PASS is. SIGNOFF OPEN means that everything that fails is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

`make mixer-plots` draws the gain and compression plots of doc/mixer.rst from the last sign-off run. It stops at once when gnuplot is not installed, since .ci/run does not install it.

`make mixer-caps` extracts the mixer and prints the capacitance of its differential nets, the coupling within each pair and the cross terms between the base, emitter and output pairs (doc/mixer.rst, Net budgets).

`tclsh bench/lna/feasibility.tcl [FOLDER]` runs the LNA's planned circuit before sizing at typical and slow, and `tclsh bench/lna/op.tcl [FOLDER]` the operating point of schematic/lna.spice at typical, slow, fast, cold_high and ff, bcs, 3.6 V, 125 C, both outside `make check` (doc/lna.rst).

`make timing` runs the three transients of the CI time study (doc/ci_budget.rst), one at a time with one ngspice thread. It takes a few minutes and is not part of `make check`.

The mixer's studies run one at a time with `signoff sim`, outside `make check`: `signoff sim signoff/mixer.toml BENCH --schematic` for the benches of bench/study, and `signoff sim signoff/mixer_crossings.toml BENCH --corner NAME` for the corners besides the four locked ones, on the extracted block or, with `--schematic`, on the schematic (doc/mixer.rst, Crossings). The quad-area sweep takes its emitter counts from `--at emitters=1,2,3,4,5,6`. The IF transconductor candidates run as candidate_offset, candidate_feedthrough, candidate_conversion and candidate_compression with `--at units=64,128,192,256` (npn13G2 pairs), `--at area=200,400,800` (sg13_lv_nmos pairs) or `--at cascode=L` (the 400 um2 sg13_lv_nmos pair with a cascode whose gate bias takes L um of rppd), and `tclsh bench/study/transconductor.tcl summary FOLDER...` tabulates the offset runs against their hand values. mismatch_group takes `--at group=N` and keeps the mismatch of one group of devices (bench/study/mismatch_groups.tcl lists them). core_fix takes `--at fix=N` and resizes the PTAT core's devices in a copy of the netlist (bench/study/core_fix.tcl lists the fixes). paths runs on the extracted block, without `--schematic`, and takes `--at case=N`: a capacitor on one quad emitter node, a source in series with one quad base or the LO scaled (bench/study/paths.tcl lists the cases; doc/mixer.rst, LO feedthrough paths). mismatch_kept also runs on the extracted block, with `--samples 0 --at sample=K`: for sample K it runs the feedthrough deck once for each group of bench/study/mismatch_kept.tcl with the mismatch of that group alone, every device keeping the draw it takes in the full sample, and `tclsh bench/study/mismatch_kept.tcl table FOLDER` tabulates those runs with the hand model of the two LO paths (doc/mixer.rst, Mismatch of one group at a time). `tclsh bench/study/mismatch.tcl` and `tclsh bench/study/offset_hand.tcl` read those runs for the mismatch study and the hand check of the LO feedthrough (doc/mixer.rst, LO feedthrough under mismatch). `tclsh bench/study/mismatch.tcl histogram build/signoff/mixer/spec/feedthrough FILE.png` draws the LO feedthrough histogram of the sign-off's own 40 samples.

## Layout

| Folder | Contents |
|---|---|
| layout/lib | the Tcl package sg13rf: order procs, drawing helpers and the generators |
| layout/cells | one build script per cell |
| layout/devices | the KLayout script that draws the npn13G2 units |
| layout/klayout.sh | runs klayout in a fresh temporary folder, so that KLayout runs started together do not break each other through the kit's PyCell library |
| layout/view.py | renders a cell of a GDS file to PNG for the docs (`klayout -zz -rd gds=... -rd cell=... -rd out=... -r layout/view.py`) |
| schematic | SPICE views of every cell and of the mixer, written apart from the layout |
| bench | ngspice decks and the Tcl measurement package (measure/): mixer testbenches, their post scripts and hand checks (mixer/), leaf values (leaf/), studies (study/), the LNA's planned circuit (lna/) and the CI time study (timing/) |
| checks | the kit LVS wrapper and its netlist converter, the ring check |
| signoff | the sign-off configuration, the locked limits and the open list |
| tests | tcltest suites, with cases/ for inputs written here and fixtures/ for files from elsewhere |
| doc | library reference, leaf characterisation, measurement package, mixer requirements, design review table, CI budget, LNA |
