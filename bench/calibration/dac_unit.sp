Nitvox DAC unit spread: unit 0 against the mean unit of its own array

* supplies, and the bias mirror's 2 uA
vdd vdd 0 {vdd}
ibdac ib 0 2u

* summing nodes held at VCM
vsump sump 0 1.2
vsumn sumn 0 1.2

* bit 0 to SUMP, bits 1 to 5 to SUMN, the half unit off with both switches open
vt0 t0 0 {vdd}
vt0n t0n 0 0
vt1 t1 0 0
vt1n t1n 0 {vdd}
vt2 t2 0 0
vt2n t2n 0 {vdd}
vt3 t3 0 0
vt3n t3n 0 {vdd}
vt4 t4 0 0
vt4n t4n 0 {vdd}
vt5 t5 0 0
vt5n t5n 0 {vdd}
vh h 0 0
vhn hn 0 0

xdac vdd 0 ib sump sumn t0 t0n t1 t1n t2 t2n t3 t3n t4 t4n t5 t5n h hn nitvox_dac

.control
op
* the sources deliver the units' currents, so they read negative
let unit_a = -i(vsump)
let mean_a = -(i(vsump) + i(vsumn)) / 63
let dac_unit_na = 1e9 * mean_a
let dac_unit_err_pct = 100 * (unit_a / mean_a - 1)
print dac_unit_na dac_unit_err_pct
.endc
