Nitvox idd: current from the 3.3 V rail, clock stopped
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
.include bench/top_fixture.inc
.options gmin=1e-15
vsrc src 0 dc 0

* The clock and RST_N are held low, so the SAR stays in reset at code 32 and the comparator
* is never strobed. The DAC steers a fixed total to one side or the other, and the shifters
* and the comparator draw no static current in either latched state, so the rail current
* after a search is the same (within 14 nA over codes 0 to 63 and the half unit). IBIAS is
* drawn from the same rail.
vclock clock_host 0 0
vreset reset_host 0 0

* A latch left midway by the operating point draws about 120 uA, so the figure is printed
* only with Q and QN apart.
.control
tran 1u 100u 0 2u
meas tran supply_a avg i(vdd) from=60u to=100u
meas tran latch_q find v(xtop.q) at=100u
meas tran latch_qn find v(xtop.qn) at=100u
meas tran supply_v find v(vdd) at=100u
let latch_split = abs(latch_q - latch_qn)
let idd_ma = 1000 * abs(supply_a)
if latch_split > supply_v / 2
  print idd_ma
else
  echo "idd: comparator latch unsettled, Q - QN = $&latch_split V"
end
.endc
