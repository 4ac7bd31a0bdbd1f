Nitvox response: differential gain from 10 mHz to 1 MHz at code 32, written for the datasheet
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

.control
op
alter vsrc acmag=1
ac dec 20 10m 1meg

let vd = v(outp) - v(outn)
let gain_db = db(vd)
meas ac gain_1k_db find gain_db at=1k
let edge_db = gain_1k_db - 3
meas ac f_low_hz when gain_db=edge_db rise=1
meas ac f_high_hz when gain_db=edge_db fall=1
let f_high_khz = f_high_hz / 1000
print gain_1k_db f_low_hz f_high_khz

* curve for scripts/plots.py, in the run folder
set wr_singlescale
set wr_vecnames
wrdata response.txt gain_db
.endc
