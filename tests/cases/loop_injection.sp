Loop gain by voltage and current injection against the exact return ratio
* An inverting amplifier (3000, poles at 100 kHz from the output RC) with Rin = Rf = 100k and
* 6 pF on its input, probed as in bench/stab.sp. A copy with the amplifier's control taken
* from a test source gives the exact return ratio.
vin in 0 dc 0
rin in s 100k
rf o s 100k
vprobe s g dc 0 ac 0
iinj 0 s dc 0 ac 0
cg g 0 6p
eamp o1 0 g 0 -3000
r1 o1 o2 1k
c1 o2 0 1.59n
ebuf o 0 o2 0 1

vt t 0 dc 0 ac 1
eref p1 0 t 0 -3000
rref1 p1 p2 1k
cref p2 0 1.59n
ebufref p 0 p2 0 1
rinref 0 s2 100k
rfref p s2 100k
cgref s2 0 6p

.control
alter @vprobe[acmag]=1
ac dec 40 10 100meg
let tv = -v(s) / v(g)
let exact = -v(s2) / v(t)
set voltage_plot = $curplot
alter @vprobe[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 100meg
let i_gate = i(vprobe)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let exact = {$voltage_plot}.exact
let loop = (tv * ti - 1) / (tv + ti + 2)

let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_double_deg = 180 + phase_deg

let exact_db = db(exact)
let exact_deg = 180 / pi * ph(exact)
meas ac exact_hz when exact_db=0 fall=1
meas ac exact_phase find exact_deg at=exact_hz
let pm_exact_deg = 180 + exact_phase

let tv_db = db(tv)
let tv_deg = 180 / pi * ph(tv)
meas ac voltage_hz when tv_db=0 fall=1
meas ac voltage_phase find tv_deg at=voltage_hz
let pm_voltage_deg = 180 + voltage_phase
print pm_double_deg pm_exact_deg pm_voltage_deg
.endc
.end
