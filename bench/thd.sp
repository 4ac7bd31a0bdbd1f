Nitvox thd: 50 mV peak 1 kHz tone, started at its peak
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
.options gmin=1e-15

* ngspice solves the operating point with a sine source at its value at time zero, so vhold
* cancels the tone's peak there and steps away in 1 ns. The tone then starts at its peak with
* MIC settled for a zero-mean source, and the high-pass is left with k A (f_L/f)^2 to decay
* instead of k A.
vsrc srctone 0 sin(0 50m 1k 0 0 90)
vhold src srctone pulse(-50m 0 0 1n 1n 1 2)

.control
tran 1u 3.02m 0 1u
let vd = v(outp) - v(outn)
wrdata thd_out.txt vd
.endc
