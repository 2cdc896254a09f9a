* a cell without MOS devices
.subckt vcell IN OUT VDD VSS
R1 IN OUT 1k
X1 OUT VSS VSS rppd w=1u l=5u b=0
.ends vcell
