* one body beside both rppd, the other beside one
.subckt resolved A B C D VSS
X1 A B VSS rppd l=10u w=1u b=0 postsim=1
X2 C D VSS rppd l=1u w=10u b=0 postsim=1
Cw1 VSS net_1 4e-15
Cw2 net_1 A__p1 2e-16
Cw3 net_1 B__p1 2e-16
Cw4 net_1 C__p1 1e-17
Cw5 net_1 D__p1 1e-17
Cw6 VSS net_2 8e-16
Cw7 net_2 C__p2 1e-16
Cw8 net_2 D__p2 1e-16
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
.ends resolved
