* two rppd with floating bodies
.subckt pair A B C D N VSS
X1 A__p1 B__p0 VSS__p3 rppd l=10u w=1u b=0 postsim=1
X2 c__p2 D VSS__p4 rppd l=5u w=2u b=0 postsim=1
X3 N__p7 A__p5 VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 A__p1 A__p5 2.5
Cw1 VSS net_1 4e-15
Cw2 net_1 A__p1 1e-15
Cw3 N__p7 net_1 3e-15
Cw4 net_1 B__p9 2e-16
Cw5 net_2 VSS 6e-15
Cw6 C__p2 net_2 5e-16
Cw7 net_2 N__p8 7e-17
Cw8 net_2 B__p0 4e-17
Cw9 net_1 net_2 8e-16
Cw10 A__p1 N__p7 9e-16
Cw11 D__p6 net_2 1.2e-16
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
.ends pair
