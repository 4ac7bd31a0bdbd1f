Nitvox operating point of the whole-circuit fixture, clock and RST_N low, read by scripts/nodeset.py
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
.include bench/top_fixture.inc

* ngspice's own start with the sparse solver, so that the guesses do not depend on the
* guesses before them
.nodeset v(mic)=1.2 v(xtop.xchain.vf)=1.2
.param search_delay=0
.include build/bench/clock.inc
.options gmin=1e-15
vsrc src 0 dc 0

* Every node voltage, in the run's folder
.control
set width=1000
op
print all > nodes.txt
rusage totiter
.endc
