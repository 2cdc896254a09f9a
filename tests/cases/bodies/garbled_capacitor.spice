* a body capacitor with a broken value
.subckt garbled_capacitor A B VSS
X1 A B VSS rppd l=10u w=1u b=0 postsim=1
Cw1 VSS net_1 4e-15
Cw2 net_1 A__p1 2e-1.6
Cw3 net_1 B__p1 2e-16
Rfloat0 net_1 0 1e15
.ends garbled_capacitor
