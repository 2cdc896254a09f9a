bocamp_driver power-sweep bench

* matched stage between 50 ohm ports, one tone at 1.95 GHz stepping up behind 50 ohm
.options klu
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
RL p2 0 50

* staircase of 50 carrier periods a step, each reached by a 0.5 ns ramp
* The first step warms up. The others give 0, 6, 10, 12, 13.5, 15, 16.5 and 18 dBm at the
* small-signal gain, as amplitudes relative to the 0 dBm drive.
.param step = 25.641026n ramp = 0.5n
VENV env 0 pwl(0 1 {2*step} 1 {2*step+ramp} 1.99526 {3*step} 1.99526 {3*step+ramp} 3.16228
+ {4*step} 3.16228 {4*step+ramp} 3.98107 {5*step} 3.98107 {5*step+ramp} 4.73151
+ {6*step} 4.73151 {6*step+ramp} 5.62341 {7*step} 5.62341 {7*step+ramp} 6.68344
+ {8*step} 6.68344 {8*step+ramp} 7.94328)
VSCALE scale 0 dc 0
BS s0 0 V = v(scale) * v(env) * sin(2 * pi * 1.95e9 * time)
VAC s s0 dc 0 ac 1
RS s p1 50

* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75

.control
* begin power-sweep measure
* set the 0 dBm drive from the small-signal gain
ac lin 1 1.95e9 1.95e9
let gain_ss_db = db(2 * v(p2) / v(s))
let amp = 10^((0 - gain_ss_db - 3.9794)/20)
echo "power sweep: small-signal gain $&gain_ss_db dB, 0 dBm drive $&amp V"
set amp = "$&amp"
set wr_singlescale
set wr_vecnames
wrdata p1db_ac.txt v(s) v(p2)

* run the staircase on a grid of 32 points a period, recording from the second step
alter vscale dc = $amp
tran 16.025641p 230.769231n 25.641026n 16.025641p
write p1db.raw
linearize v(s) v(p2)
wrdata p1db_tran.txt v(s) v(p2)
* end power-sweep measure
.endc
.end
