Nitvox startup: power-up from zero supplies, the chain at code 32 with no clock
.include spice/nitvox_chain.spice
.include bench/host_mic.inc
.include bench/host_load.inc
xchain vdd vddl 0 vref ibias mic outp outn t0 t1 t2 t3 t4 t5 h nitvox_chain
vsrc src 0 dc 0
.options gmin=1e-15 itl1=1000

* supplies, references and the host's code ramp up together; supply-valid at the ramp's end
.param ramp=100u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 0 {ramp} {vddl})
vrefhost vrefhost 0 pwl(0 0 {ramp} 2.4)
rrefhost vrefhost vref 1k
cpinref vref 0 1p
ibias vdd ibias pwl(0 0 {ramp} 2u)
cpinbias ibias 0 1p

* code 32 from the host's VDDL logic: TRIM5 high, the other bits and the half unit low
vcode5 code5 0 pwl(0 0 {ramp} {vddl})
rcode5 code5 t5 1k
rcode0 0 t0 1k
rcode1 0 t1 1k
rcode2 0 t2 1k
rcode3 0 t3 1k
rcode4 0 t4 1k
rhalf 0 h 1k

* The run is sixteen of fast_hot's tau (3.7 ms), so the output's last 0.5 ms is its final
* value to about a microvolt; at twelve tau the residual of 27 uV had moved the settling time
* by 0.07 ms. The tolerance is a tenth of the model's LSB at fast_hot (14.34 mV, model
* bench). The settling time counts from supply-valid.
.control
tran 10u 60m 0 50u
let tolerance = 1.434m
let vd = v(outp) - v(outn)
meas tran final_v avg vd from=59.5m to=60m
meas tran mic_valid find v(mic) at=100u
meas tran mic_final avg v(mic) from=59.5m to=60m
let error = abs(vd - final_v)
meas tran t_settled when error=$&tolerance fall=last
let startup_ms = 1e3 * (t_settled - 100u)
let mic_at_valid_v = mic_valid
print startup_ms mic_at_valid_v mic_final final_v
let mic = v(mic)
set wr_singlescale
set wr_vecnames
wrdata startup_out.txt vd mic
.endc
