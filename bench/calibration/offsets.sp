Nitvox block offsets: each analog block's own offset in place in the chain at code 32

.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

* DAC bias cut, open for the first operating point. The second one pulls the DAC's input
* diode to VDD, which stops every unit and leaves the gain stage with its own offset alone.
rdacoff xchain.ibdac vdd 1e15

.control
op
let vref_half = v(vref) / 2
let s2d_in = v(xchain.vf) - v(xchain.vcm)
let s2d_out = v(xchain.s2dp) - v(xchain.s2dn)
let gain_out_dac = v(xchain.gainp) - v(xchain.gainn)

* Offsets are referred to each block's input. For the inverting S2D and gain stage that is
* the INP - INN which gives the same output at their nominal gains of 1 and 12.02, and a
* 0.5% gain error moves the figure by under 0.1 mV.
let tap_mv = 1000 * (v(mic) - vref_half)
let follower_mv = 1000 * (v(xchain.vf) - v(mic))
let vcm_mv = 1000 * (v(xchain.vcm) - vref_half)
let s2d_mv = 1000 * (-s2d_out - s2d_in)
let lpf_mv = 1000 * ((v(outp) - v(xchain.gainp)) - (v(outn) - v(xchain.gainn)))
let out_mv = 1000 * (v(outp) - v(outn))
print tap_mv follower_mv vcm_mv s2d_mv lpf_mv out_mv
set gain_out_dac = "$&gain_out_dac"

* DAC off
alter rdacoff = 1k
op
let gain_in = v(xchain.s2dp) - v(xchain.s2dn)
let gain_out = v(xchain.gainp) - v(xchain.gainn)
let gain_mv = 1000 * (-gain_out / 12.02 - gain_in)
let dac_mid_mv = 1000 * ($gain_out_dac - gain_out)

print gain_mv dac_mid_mv
.endc
