bocamp_driver power-sweep bench

* matched stage between 50 ohm ports, one tone at 1.95 GHz stepping up behind 50 ohm
* a 1e12 ohm shunt from every node to ground keeps the sparse solver's pivots away
* from zero: without it, some node orders of the extracted netlist made each time
* point about four times slower at fast_cold
.options rshunt=1e12
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
RL p2 0 50

* staircase of 50 carrier periods a step: a warm-up, then 0 to 18 dBm at the small-signal gain
* Each later step adds one in-phase sine for its rise, and ESCALE scales the sum to the 0 dBm
* drive. An envelope times the carrier in one behavioural source ran three times slower at fast_cold.
.param step = 25.641026n
VST0 t0 0 dc 0 sin(0 1 1.95e9 0)
VST2 t2 t0 dc 0 sin(0 {pow(10, 6/20) - 1} 1.95e9 {2*step})
VST3 t3 t2 dc 0 sin(0 {pow(10, 10/20) - pow(10, 6/20)} 1.95e9 {3*step})
VST4 t4 t3 dc 0 sin(0 {pow(10, 12/20) - pow(10, 10/20)} 1.95e9 {4*step})
VST5 t5 t4 dc 0 sin(0 {pow(10, 13.5/20) - pow(10, 12/20)} 1.95e9 {5*step})
VST6 t6 t5 dc 0 sin(0 {pow(10, 15/20) - pow(10, 13.5/20)} 1.95e9 {6*step})
VST7 t7 t6 dc 0 sin(0 {pow(10, 16.5/20) - pow(10, 15/20)} 1.95e9 {7*step})
VST8 t8 t7 dc 0 sin(0 {pow(10, 18/20) - pow(10, 16.5/20)} 1.95e9 {8*step})
ESCALE s0 0 t8 0 0
VAC s s0 dc 0 ac 1
RS s p1 50

* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75

.control
* check the operating point against the rails
op
write p1db_op.raw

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
* Each record is resampled onto that grid by a cubic through the nearest time points,
* since linearize alone interpolates linearly and takes up to 0.04 dB off the carrier.
set polydegree = 3
alter @escale[gain] = $amp
tran 16.025641p 230.769231n 25.641026n 16.025641p
write p1db.raw
set tranplot = $curplot
linearize v(s) v(p2)
let s = interpolate({$tranplot}.v(s))
let p2 = interpolate({$tranplot}.v(p2))
wrdata p1db_tran.txt v(s) v(p2)
* end power-sweep measure
.endc
.end
