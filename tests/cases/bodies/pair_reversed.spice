* two rppd with floating bodies, lines and ends reversed
.subckt pair A B C D N VSS
X2 c__p2 D VSS__p4 rppd l=5u w=2u b=0 postsim=1
X1 A__p1 B__p0 VSS__p3 rppd l=10u w=1u b=0 postsim=1
R1 A__p1 A__p5 2.5
X3 N__p7 A__p5 VSS VSS sg13_lv_nmos w=1u l=0.13u
Rfloat1 net_2 0 1e15
Cw11 net_2 D__p6 1.2e-16
Cw10 N__p7 A__p1 9e-16
Cw9 net_2 net_1 8e-16
Cw8 B__p0 net_2 4e-17
Cw7 N__p8 net_2 7e-17
Cw6 net_2 C__p2 5e-16
Cw5 VSS net_2 6e-15
Cw4 B__p9 net_1 2e-16
Cw3 net_1 N__p7 3e-15
Cw2 A__p1 net_1 1e-15
Cw1 net_1 VSS 4e-15
Rfloat0 net_1 0 1e15
.ends pair
