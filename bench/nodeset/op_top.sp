Nitvox operating point of the whole circuit held at code 32, read by scripts/nodeset.py
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
* The host without the generated guesses, on the sparse solver from ngspice's own start, so
* that regenerating the guesses gives the same file.
.include bench/top_host.inc
.param search_delay=0
.include build/bench/clock.inc
vsrc src 0 dc 0
.options gmin=1e-15 itl1=1000 pivtol=1e-15

* Every node voltage at time zero, RST_N low and the clock low
.control
set width=1000
op
print all > nodes_top.txt
rusage totiter
.endc
