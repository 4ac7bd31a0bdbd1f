Nitvox model: the chain at code 32, gain, noise and distortion on transistors
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
.options gmin=1e-15

* 50 mV peak tone for the transient, unit AC for the sweep. vhold cancels the tone's peak
* in the operating point and steps away in 1 ns, so the tone starts at its peak with MIC
* settled for a zero-mean source.
vsrc srctone 0 dc 0 ac 1 sin(0 50m 1k 0 0 90)
vhold src srctone pulse(-50m 0 0 1n 1n 1 2)

.control
ac dec 20 1m 100k
let gdb = db(v(outp) - v(outn))
meas ac chain_gain_db find gdb at=1k
let edge_db = chain_gain_db - 3
meas ac chain_f_low_hz when gdb=edge_db rise=1
meas ac chain_f_high_hz when gdb=edge_db fall=1
print chain_gain_db chain_f_low_hz chain_f_high_hz

noise v(outp,outn) vsrc dec 5 10 20k
setplot previous
wrdata chain_noise.txt inoise_spectrum

tran 1u 3.02m 0 1u
let vd = v(outp) - v(outn)
wrdata chain_tran.txt vd
.endc
