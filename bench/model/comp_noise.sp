Nitvox model: comparator input noise while it integrates, an estimate from .noise
vdd vdd 0 {vdd}
vcm cm 0 1.2

* noise: strobe high with both drains held where the pair integrates, the drain currents'
* difference read as a voltage
vclk clk 0 dc {vdd}
vinp inp cm dc 0 ac 0
xhold vdd 0 inp cm clk q qn nitvox_comp
vhold_dp xhold.dp 0 dc 0.3
vhold_dn xhold.dn 0 dc 0.3
hdp half 0 vhold_dp 1
hdn diff half vhold_dn -1

* integration time: a strobe with equal inputs, until a drain reaches the latch's PMOS threshold
vstrobe strobe 0 pulse(0 {vdd} 10n 0.2n 0.2n 100n 200n)
xfree vdd 0 cm cm strobe qf qfn nitvox_comp

.control
* white region, well above the pair's flicker corner
noise v(diff) vinp lin 1 10meg 10meg
let input_nv = 1e9 * inoise_spectrum
print input_nv

tran 0.01n 60n
meas tran strobe_t when v(strobe)={vdd/2} rise=1
meas tran drain_t when v(xfree.dp)=0.65 rise=1
let integration_ns = 1e9 * (drain_t - strobe_t)
print integration_ns
.endc
