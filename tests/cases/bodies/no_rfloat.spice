* bodies with no Rfloat line
.subckt no_rfloat A B VSS
X1 A B VSS rppd l=10u w=1u b=0 postsim=1
Cw1 VSS net_1 4e-15
Cw2 net_1 A__p1 2e-16
Cw3 net_1 B__p1 2e-16
.ends no_rfloat
