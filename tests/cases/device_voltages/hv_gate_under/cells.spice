* one thick-oxide device with a drain load
.subckt vcell IN OUT VDD VSS
XM1 x IN VSS VSS sg13_hv_nmos w=1u l=0.6u
RL OUT x 100
.ends vcell
