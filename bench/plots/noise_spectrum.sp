Nitvox noise_spectrum: input-referred noise from 10 Hz to 100 kHz at code 32, written for the datasheet
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

.control
noise v(outp,outn) vsrc dec 20 10 100k
setplot noise1
let noise_uv = 1e6 * inoise_spectrum
* meas does not take a noise plot; 1 kHz is a point of the sweep
let point = 0
while frequency[point] < 999
  let point = point + 1
end
let noise_1k_uv = noise_uv[point]
print noise_1k_uv

* curve for scripts/plots.py, in the run folder
set wr_singlescale
set wr_vecnames
wrdata noise.txt noise_uv
.endc
