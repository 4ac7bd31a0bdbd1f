* chain testbench without the chain: host supplies, microphone, trim code and output load, for
* the decks that place nitvox_chain or the benches' probed copy of it as xchain

.include bench/host_supplies.inc
.include bench/host_mic.inc
.include bench/host_code.inc
.include bench/host_load.inc

* The DAC moves the gain stage's outputs and the filters with the code, so they get no
* generated guess; they sit near VCM = VREF/2 at every code, which the guess below gives.
* Without the guesses, at slow_cold the direct Newton solve needed more than ngspice's 100
* iterations (the poly resistors' inner nodes and the TOhm divider), and gmin and source
* stepping then failed for one code in three and fell back to a transient operating point
* with MIC still near 0.3 V, which is not a DC solution. 1000 iterations solved every code
* at every corner.
.options itl1=1000
.nodeset v(xchain.gainp)=1.2 v(xchain.gainn)=1.2 v(outp)=1.2 v(outn)=1.2

* Each up-shifter is a latch, so its state is guessed from the code; without this the
* operating point after a code change often fails to converge at slow_cold.
.nodeset v(xchain.xls0.node)={vdd*(floor(code/1)-2*floor(code/2))} v(xchain.xls0.nodeb)={vdd*(1-(floor(code/1)-2*floor(code/2)))}
.nodeset v(xchain.xls1.node)={vdd*(floor(code/2)-2*floor(code/4))} v(xchain.xls1.nodeb)={vdd*(1-(floor(code/2)-2*floor(code/4)))}
.nodeset v(xchain.xls2.node)={vdd*(floor(code/4)-2*floor(code/8))} v(xchain.xls2.nodeb)={vdd*(1-(floor(code/4)-2*floor(code/8)))}
.nodeset v(xchain.xls3.node)={vdd*(floor(code/8)-2*floor(code/16))} v(xchain.xls3.nodeb)={vdd*(1-(floor(code/8)-2*floor(code/16)))}
.nodeset v(xchain.xls4.node)={vdd*(floor(code/16)-2*floor(code/32))} v(xchain.xls4.nodeb)={vdd*(1-(floor(code/16)-2*floor(code/32)))}
.nodeset v(xchain.xls5.node)={vdd*(floor(code/32)-2*floor(code/64))} v(xchain.xls5.nodeb)={vdd*(1-(floor(code/32)-2*floor(code/64)))}
.nodeset v(xchain.xlsh.node)={vdd*half} v(xchain.xlsh.nodeb)={vdd*(1-half)}

* Some diagonal entries of the cold circuit fall below the default pivot floor of 1e-13, and
* the sparse solver's off-diagonal pivots then fill the factors in (2.5 times the operating
* point's time at slow_cold)
.options pivtol=1e-15
