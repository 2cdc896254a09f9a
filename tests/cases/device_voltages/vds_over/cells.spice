* one thick-oxide PMOS from the supply
.subckt vcell IN OUT VDD VSS
XM1 OUT IN VDD VDD sg13_hv_pmos w=1u l=0.5u
RL OUT VSS 1k
.ends vcell
