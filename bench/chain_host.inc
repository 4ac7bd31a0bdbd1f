* chain testbench without the chain: host supplies, microphone, trim code and output load, for
* the decks that place nitvox_chain or the benches' probed copy of it as xchain

* supplies and references from the host
vdd vdd 0 {vdd} ac 0
vddl vddl 0 {vddl}
vrefhost vrefhost 0 2.4
rrefhost vrefhost vref 1k
* VREF pin: pad, ESD and bond capacitance, as on IBIAS
cpinref vref 0 1p
ibias vdd ibias 2u
* IBIAS pin: pad, ESD and bond capacitance
cpinbias ibias 0 1p

* microphone: the deck's source vsrc drives node src through C_MCM; Cp1 is pad and bond stray
vimic src srcm dc 0
cmcm srcm mic 1p
cp1 mic 0 0.1p

* n-wells of the divider device on MIC and of the follower pair, from the drawn wells and the
* kit's junction data at their bias, because the kit's extraction leaves wells out
cwell_mic mic 0 12f
cwell_pair xchain.xicb.cs 0 74f

* n-wells of the signal path on nodes that are not supplies, from the drawn wells and the kit's
* ddnwpsub junction data (area, sidewall and corner terms) at each node's typical bias
* S2D: input pair on tail 108.8 x 37.5 um at 1.95 V, CMFB wells 7.7 x 11.4 um at 2.1 V
cwell_s2d_tail xchain.xs2d.tail 0 232f
cwell_s2d_cm9 xchain.xs2d.cm9 0 18f
cwell_s2d_cm10 xchain.xs2d.cm10 0 18f
* gain stage: input pair on tail 85.0 x 25.6 um at 1.9 V, CMFB wells 9.9 x 15.0 um at 2.1 V
cwell_gain_tail xchain.xgain.tail 0 145f
cwell_gain_cm9 xchain.xgain.cm9 0 22f
cwell_gain_cm10 xchain.xgain.cm10 0 22f
* VCM buffer: input pair on its common source 46.0 x 55.0 um at 1.9 V
cwell_vcm_pair xchain.xbias.cs 0 153f
* filter buffers: input pair on tail 55.5 x 15.2 um at 2.0 V
cwell_lpfp_tail xchain.xlpfp.tail 0 76f
cwell_lpfn_tail xchain.xlpfn.tail 0 76f

* trim code at VDDL levels through the host's 1 kOhm
.param code=32 half=0
vcode0 code0 0 {vddl*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vddl*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vddl*(floor(code/32)-2*floor(code/64))}
vhalf half 0 {vddl*half}
rcode0 code0 t0 1k
rcode1 code1 t1 1k
rcode2 code2 t2 1k
rcode3 code3 t3 1k
rcode4 code4 t4 1k
rcode5 code5 t5 1k
rhalf half h 1k


* next stage, 2 pF a side
cloadp outp 0 2p
cloadn outn 0 2p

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
