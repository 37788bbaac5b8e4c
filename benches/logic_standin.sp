* Bench stand-in for the gated logic's cells on their supply, until the flow's netlist exists.
* It pulls the logic's virtual ground to vdd, the worst case for the footer's leakage; Vlk
* reads the current that reaches the footer.
.subckt loisa_logic_cells vdd vssl vss
Vlk vdd vlk 0
XRLK vlk vssl vss rppd w=0.5u l=1000u b=0 ; ~500 kOhm: the off logic floats its ground up to vdd
.ends loisa_logic_cells
