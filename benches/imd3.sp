bocamp_driver two-tone bench

* matched stage between 50 ohm ports, two tones of equal amplitude behind 50 ohm
* a 1e12 ohm shunt from every node to ground keeps the sparse solver's pivots away
* from zero: without it, some node orders of the extracted netlist made each time
* point about four times slower at fast_cold
.options rshunt=1e12
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
VT1 s1 0 dc 0 ac 1 sin(0 0 1.945e9)
VT2 s s1 dc 0 sin(0 0 1.955e9)
RS s p1 50
RL p2 0 50

* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75

.control
* check the operating point against the rails
op
write imd3_op.raw

* begin two-tone measure
* set the tone amplitudes for 1.5 dB below and above 0 dBm per tone at the small-signal gain
ac lin 1 1.95e9 1.95e9
let gain_ss_db = db(2 * v(p2) / v(s))
let amp_low = 10^((-1.5 - gain_ss_db - 3.9794)/20)
let amp_high = 10^((1.5 - gain_ss_db - 3.9794)/20)
echo "two-tone: small-signal gain $&gain_ss_db dB, tone amplitudes $&amp_low and $&amp_high V"
set amp_low = "$&amp_low"
set amp_high = "$&amp_high"
set wr_singlescale
set wr_vecnames

* Each record is resampled onto the 20 ps grid from 100 ns by a cubic through the
* nearest time points. linearize alone interpolates linearly, and a time point
* midway between grid points then takes 0.065 dB off a 1.95 GHz tone.
set polydegree = 3

* run each level for 100 ns of settling and a 200 ns record
alter @vt1[sin] = [ 0 $amp_low 1.945e9 ]
alter @vt2[sin] = [ 0 $amp_low 1.955e9 ]
tran 20p 300n 100n
set tranplot = $curplot
linearize v(p2)
let p2 = interpolate({$tranplot}.v(p2))
wrdata imd3_low.txt v(p2)

alter @vt1[sin] = [ 0 $amp_high 1.945e9 ]
alter @vt2[sin] = [ 0 $amp_high 1.955e9 ]
tran 20p 300n 100n
write imd3.raw
set tranplot = $curplot
linearize v(p2)
let p2 = interpolate({$tranplot}.v(p2))
wrdata imd3_high.txt v(p2)
* end two-tone measure
.endc
.end
