* chain testbench: host supplies, microphone, trim code and output load
.include bench/chain_host.inc
xchain vdd vddl 0 vref ibias mic outp outn t0 t1 t2 t3 t4 t5 h nitvox_chain
