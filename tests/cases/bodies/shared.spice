* two bodies that reach the same rppd only
.subckt shared A B C D VSS
X1 A B VSS rppd l=10u w=1u b=0 postsim=1
X2 C D VSS rppd l=1u w=10u b=0 postsim=1
Cw1 VSS net_1 4e-15
Cw2 net_1 A__p1 2e-16
Cw3 net_1 B__p1 2e-16
Cw4 VSS net_2 8e-16
Cw5 net_2 A__p2 1e-16
Cw6 net_2 B__p2 1e-16
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
.ends shared
