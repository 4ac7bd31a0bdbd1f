* whole-circuit host: supplies, microphone, clock and reset pins and output load

* supplies and references from the host
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefhost vrefhost 0 2.4
rrefhost vrefhost vref 1k
* VREF pin: pad, ESD and bond capacitance, as on IBIAS
cpinref vref 0 1p
ibias vdd ibias 2u
* IBIAS pin: pad, ESD and bond capacitance. The ideal current source alone leaves the
* bias input with only gate capacitance, and whole-circuit runs then stopped with "timestep
* too small" 11 ns into a strobe.
cpinbias ibias 0 1p

* microphone: acoustic source through C_MCM, pad and bond stray Cp1
vimic src srcm dc 0
cmcm srcm mic 1p
cp1 mic 0 0.1p

* n-wells of the divider device on MIC and of the follower pair, from the drawn wells and the
* kit's junction data at their bias, because the kit's extraction leaves wells out
cwell_mic mic 0 12f
cwell_pair xtop.xchain.xicb.cs 0 74f

* n-wells of the signal path on nodes that are not supplies, from the drawn wells and the kit's
* ddnwpsub junction data (area, sidewall and corner terms) at each node's typical bias
* S2D: input pair on tail 108.8 x 37.5 um at 1.95 V, CMFB wells 7.7 x 11.4 um at 2.1 V
cwell_s2d_tail xtop.xchain.xs2d.tail 0 232f
cwell_s2d_cm9 xtop.xchain.xs2d.cm9 0 18f
cwell_s2d_cm10 xtop.xchain.xs2d.cm10 0 18f
* gain stage: input pair on tail 85.0 x 25.6 um at 1.9 V, CMFB wells 9.9 x 15.0 um at 2.1 V
cwell_gain_tail xtop.xchain.xgain.tail 0 145f
cwell_gain_cm9 xtop.xchain.xgain.cm9 0 22f
cwell_gain_cm10 xtop.xchain.xgain.cm10 0 22f
* VCM buffer: input pair on its common source 46.0 x 55.0 um at 1.9 V
cwell_vcm_pair xtop.xchain.xbias.cs 0 153f
* filter buffers: input pair on tail 55.5 x 15.2 um at 2.0 V
cwell_lpfp_tail xtop.xchain.xlpfp.tail 0 76f
cwell_lpfn_tail xtop.xchain.xlpfn.tail 0 76f

* clock and reset from 1.2 V host pins through 50 Ohm; the deck drives clock_host and reset_host
rclock clock_host clk 50
rreset reset_host rst_n 50
cpinclk clk 0 0.5p
cpinrst rst_n 0 0.5p

xtop vdd vddl 0 vref ibias mic outp outn clk rst_n done trim0 trim1 trim2 trim3 trim4 trim5 nitvox_top

* next stage, 2 pF a side; host pins on the logic outputs
cloadp outp 0 2p
cloadn outn 0 2p
cdone done 0 1p
ctrim0 trim0 0 1p
ctrim1 trim1 0 1p
ctrim2 trim2 0 1p
ctrim3 trim3 0 1p
ctrim4 trim4 0 1p
ctrim5 trim5 0 1p
