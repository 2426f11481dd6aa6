rppd_array and rppd_array_degen resistance at DC, typical corner, extracted

* run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerRES.lib res_typ
.include ../../build/extracted/rppd_array.spice
.include ../../build/extracted/rppd_array_degen.spice
.temp 27

* 0.1 V across each resistor, B returned through an ammeter
vload_a1 load_a1 0 0.1
vload_b1 load_b1 0 0
vload_a2 load_a2 0 0.1
vload_b2 load_b2 0 0
xload load_a1 load_b1 load_a2 load_b2 0 rppd_array

vdegen_a1 degen_a1 0 0.1
vdegen_b1 degen_b1 0 0
vdegen_a2 degen_a2 0 0.1
vdegen_b2 degen_b2 0 0
xdegen degen_a1 degen_b1 degen_a2 degen_b2 0 rppd_array_degen

.control
set num_threads=1
op
let load_r1 = 0.1 / i(vload_b1)
let load_r2 = 0.1 / i(vload_b2)
let degen_r1 = 0.1 / i(vdegen_b1)
let degen_r2 = 0.1 / i(vdegen_b2)

* hand value of one unit from the sheet resistance (260 ohm), the width
* offset (6 nm in the kit's rppd subcircuit and 6 nm more in res_rppd) and
* the end resistance of 35 ohm um at each contact
let unit_2u_3u8 = 260 * 3.8 / (2 + 0.012) + 2 * 35 / 2
let load_hand = unit_2u_3u8 / 2
let degen_hand = unit_2u_3u8 / 20
let load_ratio = load_r1 / load_hand
let degen_ratio = degen_r1 / degen_hand

echo "rppd_array.r1_ohm = $&load_r1"
echo "rppd_array.r2_ohm = $&load_r2"
echo "rppd_array_degen.r1_ohm = $&degen_r1"
echo "rppd_array_degen.r2_ohm = $&degen_r2"
echo "rppd_array.hand_ohm = $&load_hand"
echo "rppd_array_degen.hand_ohm = $&degen_hand"
echo "rppd_array.ratio = $&load_ratio"
echo "rppd_array_degen.ratio = $&degen_ratio"
.endc

.end
