Nitvox operating points of the chain fixture at codes 0, 32 and 63 and the half unit, read by scripts/nodeset.py
.include spice/nitvox_chain.spice
* the host fixture without the generated guesses, so that a stale guess file never stops the run
.include bench/chain_host.inc
xchain vdd vddl 0 vref ibias mic outp outn t0 t1 t2 t3 t4 t5 h nitvox_chain
vsrc src 0 dc 0
.options gmin=1e-15

* Every node voltage, one file a code, in the run's folder
.control
set width=1000
foreach trim 0 32 63
  alterparam code=$trim
  reset
  op
  print all > nodes_{$trim}.txt
end
alterparam code=32
alterparam half=1
reset
op
print all > nodes_32h.txt
rusage totiter
.endc
