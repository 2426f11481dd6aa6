* lna: netlist without a kit device
.subckt lna VCC VSS IN OUTP OUTN
XRSINK IN VSS VSS rppd w=2u l=5.9u b=0
.ends lna
