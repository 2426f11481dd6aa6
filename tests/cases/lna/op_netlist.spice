* lna: netlist for the operating-point runner tests
.subckt lna VCC VSS IN OUTP OUTN
XQCB CCB BCB IN VSS npn13G2 Nx=4 le=0.9u we=0.07u
XMCB_1 TCB CORE_P VCC VCC sg13_hv_pmos w=20u l=2u
XMCB_2 TCB CORE_P VCC VCC sg13_hv_pmos w=20u l=2u
XRSINK IN VSS VSS rppd w=2u l=5.9u b=0
XCTCB TCB VSS cap_cmim w=40u l=40u
.ends lna
