* The cells of bench case
* vcell, extracted
.subckt vcell IN OUT VDD VSS
X0 VSS__lab1 IN__lab2 x__a_10_20t1 VSS__lab3 sg13_lv_nmos ad=0.95p pd=5.4u as=0.95p ps=5.4u w=5.02u l=0.13u pre_layout=0
X1 OUT__lab4 g2__a_5_6t0 x__a_10_20t2 VSS__lab3 sg13_hv_nmos ad=1.3p pd=7.46u as=1.3p ps=7.46u w=7.08u l=0.6u pre_layout=0
X2 VDD__lab5 pb__a_1_2t0 OUT__lab4 VDD__lab5 sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 OUT__lab4 g2__a_5_6t0 VSS__lab3 rppd l=38.42u w=2u b=0 postsim=1
X4 g2__a_5_6t0 VSS__lab3 cap_cmim l=33.92u w=33.92u
R0 IN IN__lab2 12.5
R1 VSS VSS__lab1 0.8
R2 VSS VSS__lab3 0.8
R3 x__a_10_20t1 x__a_10_20t2 1.2
R4 OUT OUT__lab4 2.1
R5 VDD VDD__lab5 0.4
R6 pb__a_1_2t0 VSS 1k
C0 x__a_10_20t1 VSS 2.1f
C1 g2__a_5_6t0 VSS 1.4f
.ends vcell
