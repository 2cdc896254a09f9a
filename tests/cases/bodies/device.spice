* a body that also reaches a transistor
.subckt device A B VSS
X1 A B VSS rppd l=10u w=1u b=0 postsim=1
X2 A net_1 VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw1 VSS net_1 4e-15
Cw2 net_1 A__p1 2e-16
Cw3 net_1 B__p1 2e-16
Rfloat0 net_1 0 1e15
.ends device
