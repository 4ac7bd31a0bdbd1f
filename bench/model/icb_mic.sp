Nitvox model: input block with the microphone, loaded by the S2D
.include bench/model/block_fixture.inc

* microphone as in the chain benches; the divider's own VREF pin goes through vstack
vsrc src 0 dc 0 ac 0
vimic src srcm dc 0
cmcm srcm mic 1p
cp1 mic 0 0.1p
cwell_mic mic 0 12f
cwell_pair xdut.cs 0 74f
vstack vref vrefstack dc 0
xdut vdd 0 vrefstack mic vf ibicb nitvox_icb
cwire_vf vf 0 0.3p

* load
xload vdd 0 vf vcm s2dp s2dn vcm ibs2d s2d_sp s2d_sp s2d_sn s2d_sn s2d_cm s2d_cm nitvox_s2d
cwire_s2dp s2dp 0 0.3p
cwire_s2dn s2dn 0 0.3p

.nodeset v(mic)=1.2 v(vf)=1.2 v(s2dp)=1.2 v(s2dn)=1.2

.control
op
let stack_na = 1e9 * i(vstack)
let mic_v = v(mic)
let vref_v = v(vref)
print stack_na mic_v vref_v

alter vsrc acmag=1
ac dec 10 1m 10k
let ymic = i(vimic) / v(mic)
let conductance = real(ymic)
let capacitance = imag(ymic) / (2 * pi * frequency)
meas ac g_mic find conductance at=1m
meas ac c_tot find capacitance at=1k
let front = mag(v(mic))
meas ac front_1k find front at=1k
let rds_gohm = 1e-9 / g_mic
let c_tot_ff = 1e15 * c_tot
print rds_gohm c_tot_ff front_1k

noise v(vf) vsrc dec 5 10 20k 1
setplot previous
set filetype=ascii
write icb_mic_noise.raw all
.endc
