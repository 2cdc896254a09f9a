* two thick-oxide devices of unequal stress
.subckt vcell IN OUT VDD VSS
XA xa IN VSS VSS sg13_hv_nmos w=1u l=0.6u
XB xb OUT VSS VSS sg13_hv_nmos w=1u l=0.8u
RA VDD xa 1k
RB VDD xb 1k
.ends vcell
