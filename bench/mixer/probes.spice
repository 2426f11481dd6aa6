* Probe lists of the mixer benches. Each deck includes this file inside its
* .control section, as .include $ROOT/bench/mixer/probes.spice. The nets
* are those of schematic/mixer.spice; each list has one entry for each set
* of devices that share their nets.
*
* HBT pairs, collector then emitter: the quad first (4 pairs), then the IF
* pair (2 pairs), then the bias units (core, reference, V_BE replica)
set vce_pairs = ( outp xdut.qep outn xdut.qep outp xdut.qen outn xdut.qen xdut.qep xdut.ep xdut.qen xdut.en xdut.core_a vss xdut.core_c vss xdut.ref_d vss xdut.vbe vss )
* base then collector, of the quad and of the IF pair
set vbc_quad_pairs = ( xdut.lobp outp xdut.lobn outn xdut.lobn outp xdut.lobp outn )
set vbc_pair_pairs = ( ifp xdut.qep ifn xdut.qen )
* MOS triples, drain, gate and source: sg13_lv_nmos (amplifier bias diode,
* the two amplifier tails, the tail mirror's reference and output sides;
* its dummies have every terminal on VSS)
set mos_lv = ( xdut.amp_bias xdut.amp_bias vss xdut.lb_tail xdut.amp_bias vss xdut.ln_tail xdut.amp_bias vss xdut.tail_ref xdut.tail_ref vss xdut.tail xdut.tail_ref vss )
* thick oxide, sg13_hv_nmos and sg13_hv_pmos: amplifier bias source, core
* (XMCOREA, XMCOREB, XMCOREPA, XMCOREPB), start-up (XMSTART, XMSTARTUP,
* XMSTARTUPB, XMSTARTOFF), reference, V_BE replica and tail sources, LO bias
* amplifier (XMLBPX, XMLBPY, XMLBX, XMLBY), load regulator amplifier
* (XMLNPX, XMLNPY, XMLNX, XMLNY), pass devices, LOBIAS source and follower
set mos_hv = ( xdut.amp_bias xdut.core_p vcc xdut.core_n xdut.core_n xdut.core_a xdut.core_p xdut.core_n xdut.core_b xdut.core_n xdut.core_p vcc xdut.core_p xdut.core_p vcc xdut.core_p xdut.start vss xdut.start_m xdut.ref_d vcc xdut.start xdut.ref_d xdut.start_m xdut.start xdut.core_n vss xdut.ref xdut.core_p vcc xdut.vbe xdut.core_p vcc xdut.tail_ref xdut.core_p vcc xdut.lb_x xdut.lb_x vcc xdut.lb_out xdut.lb_x vcc xdut.lb_x xdut.ref xdut.lb_tail xdut.lb_out xdut.qe_sense xdut.lb_tail xdut.ln_x xdut.ln_x vcc xdut.pass_gate xdut.ln_x vcc xdut.ln_x xdut.out_sense xdut.ln_tail xdut.pass_gate xdut.load_target xdut.ln_tail xdut.load xdut.pass_gate vcc xdut.lobias xdut.core_p vcc vss xdut.lb_out xdut.lobias )
