Nitvox thd: 50 mV peak 1 kHz tone, started at its peak
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
.options gmin=1e-15

* The source sits at its peak in the operating point, so the high-pass starts settled.
vsrc src 0 sin(0 50m 1k 0 0 90)

.control
tran 1u 3.02m 0 1u
let vd = v(outp) - v(outn)
wrdata thd_out.txt vd
.endc
