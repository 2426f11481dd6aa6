cmim_bank and cmim_bank_lo capacitance at 1 MHz, typical corner, extracted

* run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerCAP.lib cap_typ
.include ../../build/extracted/cmim_bank.spice
.include ../../build/extracted/cmim_bank_lo.spice
.temp 27

* 1 V AC on each top plate, bottom plate returned through an ammeter
vbank_top bank_top 0 dc 0 ac 1
xbank bank_top bank_bot cmim_bank
vbank_bot bank_bot 0 0

vlo_top lo_top 0 dc 0 ac 1
xlo lo_top lo_bot cmim_bank_lo
vlo_bot lo_bot 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let bank_ff = imag(i(vbank_bot)) / omega * 1e15
let lo_ff = imag(i(vlo_bot)) / omega * 1e15

* hand value of the four 18 um units alone, from cap_carea (1.5 fF/um2) and
* the CJSW of cmim_core (0.04 fF/um); the extracted wiring adds the rest
let hand_ff = 4 * (1.5 * 18 * 18 + 0.04 * 2 * (18 + 18))
let ratio = bank_ff / hand_ff

echo "cmim_bank.c_ff = $&bank_ff"
echo "cmim_bank_lo.c_ff = $&lo_ff"
echo "cmim_bank.hand_ff = $&hand_ff"
echo "cmim_bank.ratio = $&ratio"
.endc

.end
