* one rppd with a floating body
.subckt head A B N VSS
X1 A B VSS rppd l=10u w=1u b=0 postsim=1
Cw1 VSS net_1 4e-15
Cw2 net_1 A 1e-15
Cw3 N net_1 3e-15
Cw4 B net_1 2e-15
Rfloat0 net_1 0 1e15
.ends head
