Nitvox idd: current from the 3.3 V rail after the search
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
.include bench/top_fixture.inc
.options gmin=1e-15
vsrc src 0 dc 0

.control
tran 1u 700u 0 2u
meas tran supply_a avg i(vdd) from=660u to=700u
let idd_ma = 1000 * abs(supply_a)
print idd_ma
.endc
