Nitvox s2d: loop gains of the S2D converter in the chain, with the follower as its source and the gain stage as its load
.include spice/nitvox_icb.spice
.include spice/nitvox_bias.spice
.include spice/nitvox_gain.spice
.include spice/nitvox_lpf.spice
.include spice/nitvox_dac.spice
.include spice/nitvox_lsup.spice
.include bench/chain_probed.inc
.include bench/chain_host.inc
* Guesses on the chain's own nets (`make nodesets`). Without them the operating point of the
* S2D bench at slow_cold once fell through gmin and source stepping to a transient one, which
* leaves MIC unsettled, and the two injections of a loop then ran at different points.
.include bench/nodeset_nets.inc
xchain vdd vddl 0 vref ibias mic outp outn t0 t1 t2 t3 t4 t5 h nitvox_chain_probed
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

* The host fixture carries the n-wells that the extraction leaves out.

* current injection at the loop breaks, off unless a loop is measured
iinjs2dp 0 xchain.s2d_sp dc 0 ac 0
iinjs2dn 0 xchain.s2d_sn dc 0 ac 0
iinjs2dcm 0 xchain.s2d_cm dc 0 ac 0

* Each loop is run with the probe driven (Tv) and with a current injected at the feedback
* node (Ti), and Middlebrook's double injection gives T = (Tv Ti - 1)/(Tv + Ti + 2), as in
* the stab bench. Both loops print under pm_deg, so the row holds the lower margin.
.control
op

* stage gain at 1 kHz, from the follower output against VCM
alter vsrc acmag=1
ac dec 10 100 10k
let stage = mag(v(xchain.s2dp) - v(xchain.s2dn)) / mag(v(xchain.vf) - v(xchain.vcm))
meas ac stage_gain find stage at=1k
alter vsrc acmag=0

* differential loop
alter @v.xchain.vprobe_s2dp[acmag]=1
alter @v.xchain.vprobe_s2dn[acmag]=1
alter @v.xchain.vprobe_s2dn[acphase]=180
ac dec 40 10 1g
let tv = -v(xchain.s2d_sp) / v(xchain.s2d_gp)
set voltage_plot = $curplot
alter @v.xchain.vprobe_s2dp[acmag]=0
alter @v.xchain.vprobe_s2dn[acmag]=0
alter @iinjs2dp[acmag]=1
alter @iinjs2dn[acmag]=1
alter @iinjs2dn[acphase]=180
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_s2dp)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_deg = 180 + phase_deg
echo "s2d differential loop"
print pm_deg crossing_hz
alter @iinjs2dp[acmag]=0
alter @iinjs2dn[acmag]=0

* common-mode loop
alter @v.xchain.vprobe_s2dcm[acmag]=1
ac dec 40 10 1g
let tv = -v(xchain.s2d_cm) / v(xchain.s2d_cmg)
set voltage_plot = $curplot
alter @v.xchain.vprobe_s2dcm[acmag]=0
alter @iinjs2dcm[acmag]=1
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_s2dcm)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_deg = 180 + phase_deg
echo "s2d common-mode loop"
print pm_deg crossing_hz
alter @iinjs2dcm[acmag]=0
.endc
