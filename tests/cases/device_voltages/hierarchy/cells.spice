* a stage placed inside the cell under check
.subckt vcell IN OUT VDD VSS
X1 IN mid 0 stage
XM0 OUT mid VSS VSS sg13_hv_nmos w=1u l=0.6u
RD VDD OUT 1k
.ends vcell

.subckt stage A B C
XM1 B A C C sg13_lv_nmos w=1u l=0.13u
XM2 n1 A C C sg13_lv_nmos w=1u
+ l=0.13u
RN n1 B 1k
.ends stage
