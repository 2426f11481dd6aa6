IF transconductor capacitance on one IF input and on one quad emitter node

* The candidate pair and its degeneration alone, biased as in the block at
* typical: bases at the IF common mode, collectors or drains held at the
* quad emitter level, and an ideal tail current. The capacitance is the
* quadrature part of the current that a 1 V AC drive pulls, at 40 MHz on
* the base or gate of side A and at 2.4425 GHz on the collector or drain
* of side B, each with the other side quiet.
.param vcm=1.2 vqe=1.065 itail=3.27m
xpair qea qeb ba bb ea eb 0 hbt_pair
xdegen ea tail eb tail 0 rppd_array_degen
itail tail 0 {itail}
vba ba 0 dc {vcm} ac 1
vbb bb 0 dc {vcm}
vqa qea 0 dc {vqe}
vqb qeb 0 dc {vqe}

.control
set num_threads=1
set numdgt=10

ac lin 1 40meg 40meg
let input_ff = 1e15 * abs(imag(i(vba))) / (2 * pi * 40e6)
set input = "$&input_ff"
destroy all

alter @vba[acmag] = 0
alter @vqb[acmag] = 1
ac lin 1 2.4425g 2.4425g
let output_ff = 1e15 * abs(imag(i(vqb))) / (2 * pi * 2.4425e9)
echo "pair_input_ff = $input"
echo "pair_output_ff = $&output_ff"
.endc

.end
