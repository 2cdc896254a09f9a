* one device of each thick-oxide model
.subckt vcell IN OUT VDD VSS
XN1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6e-6
XP1 OUT IN VDD VDD sg13_hv_pmos w=1u l=500n
.ends vcell
