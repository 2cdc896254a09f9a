* bocamp_driver test fixture

* full fixture: input and output match, bias inductor, op-amp stand-in
.subckt bocamp_fixture P1 P2 RFIN RFOUT VBO VREP VDD VSS
XIN P1 RFIN VSS bocamp_match_in
XOUT RFOUT P2 VDD VSS bocamp_match_out
XLB VBO RFIN bocamp_inductor l=10n
* ideal unity buffer standing in for the bias op-amp until it is built; it stays in the bench only
EBUF VBO VSS VREP VSS 1
.ends bocamp_fixture

* same without the input match, for the admittance at RFIN
.subckt bocamp_fixture_open P2 RFIN RFOUT VBO VREP VDD VSS
XOUT RFOUT P2 VDD VSS bocamp_match_out
XLB VBO RFIN bocamp_inductor l=10n
EBUF VBO VSS VREP VSS 1
.ends bocamp_fixture_open
