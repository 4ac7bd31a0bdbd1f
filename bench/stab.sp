Nitvox stab: loop gain of every feedback loop in place, by voltage and current injection
.include bench/chain_probed.inc
.include bench/chain_host.inc
xchain vdd vddl 0 vref ibias mic outp outn t0 t1 t2 t3 t4 t5 h nitvox_chain_probed
.include bench/nodeset_chain.inc

* The probes split each loop's net in two. Without guesses on the gate sides every analysis at
* slow_cold fell to gmin stepping, 25 s each, and the bench ran into its time limit.
.include bench/nodeset_probed.inc
.options gmin=1e-15
vsrc src 0 dc 0 ac 0

* current injection at each loop's probe, off unless a loop is measured
iinjvcm 0 xchain.vcm dc 0 ac 0
iinjs2dp 0 xchain.s2d_sp dc 0 ac 0
iinjs2dn 0 xchain.s2d_sn dc 0 ac 0
iinjs2dcm 0 xchain.s2d_cm dc 0 ac 0
iinjgainp 0 xchain.sump dc 0 ac 0
iinjgainn 0 xchain.sumn dc 0 ac 0
iinjgaincm 0 xchain.gain_cm dc 0 ac 0
iinjlpfp 0 outp dc 0 ac 0
iinjlpfn 0 outn dc 0 ac 0

* Every loop but the follower's is broken by a zero-volt probe between the two pins that
* nitvox_chain joins, its feedback node and the gate that closes it. A voltage injected there alone misreads a loop whose gate side is not a far
* higher impedance than its feedback side, as at the S2D's 6 pF input pair behind 50 kOhm, so
* each loop is run twice: with the probe driven (Tv = -v(feedback)/v(gate)), and with a current
* injected at the feedback node (Ti = (1 - i_gate)/i_gate, i_gate through the probe). Middlebrook's
* double injection then gives T = (Tv Ti - 1)/(Tv + Ti + 2). The DM probes and currents of a pair
* are driven in antiphase, and the S2D and gain stage print their DM and CM margins under one
* name, so the row holds the lower. The margin is read at the first falling 0 dB crossing.
.control
op

* The follower's feedback is a plain wire inside the drawn block, where no probe can go,
* so its loop gain comes from the closed loop: T = H/(1 - H) with H = VF/MIC.
alter vsrc acmag=1
ac dec 40 10 1g
let closed = v(xchain.vf) / v(mic)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_follower_deg = 180 + phase_deg
print pm_follower_deg crossing_hz
alter vsrc acmag=0

alter @v.xchain.vprobe_vcm[acmag]=1
ac dec 40 10 1g
let tv = -v(xchain.vcm) / v(xchain.vcmfb)
set voltage_plot = $curplot
alter @v.xchain.vprobe_vcm[acmag]=0
alter @iinjvcm[acmag]=1
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_vcm)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_vcm_deg = 180 + phase_deg
print pm_vcm_deg crossing_hz
alter @iinjvcm[acmag]=0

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
let pm_s2d_deg = 180 + phase_deg
echo "s2d differential loop"
print pm_s2d_deg crossing_hz
alter @iinjs2dp[acmag]=0
alter @iinjs2dn[acmag]=0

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
let pm_s2d_deg = 180 + phase_deg
echo "s2d common-mode loop"
print pm_s2d_deg crossing_hz
alter @iinjs2dcm[acmag]=0

alter @v.xchain.vprobe_gainp[acmag]=1
alter @v.xchain.vprobe_gainn[acmag]=1
alter @v.xchain.vprobe_gainn[acphase]=180
ac dec 40 10 1g
let tv = -v(xchain.sump) / v(xchain.gain_gp)
set voltage_plot = $curplot
alter @v.xchain.vprobe_gainp[acmag]=0
alter @v.xchain.vprobe_gainn[acmag]=0
alter @iinjgainp[acmag]=1
alter @iinjgainn[acmag]=1
alter @iinjgainn[acphase]=180
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_gainp)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_gain_deg = 180 + phase_deg
echo "gain differential loop"
print pm_gain_deg crossing_hz
alter @iinjgainp[acmag]=0
alter @iinjgainn[acmag]=0

alter @v.xchain.vprobe_gaincm[acmag]=1
ac dec 40 10 1g
let tv = -v(xchain.gain_cm) / v(xchain.gain_cmg)
set voltage_plot = $curplot
alter @v.xchain.vprobe_gaincm[acmag]=0
alter @iinjgaincm[acmag]=1
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_gaincm)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_gain_deg = 180 + phase_deg
echo "gain common-mode loop"
print pm_gain_deg crossing_hz
alter @iinjgaincm[acmag]=0

alter @v.xchain.vprobe_lpfp[acmag]=1
ac dec 40 10 1g
let tv = -v(outp) / v(xchain.lpfp_fb)
set voltage_plot = $curplot
alter @v.xchain.vprobe_lpfp[acmag]=0
alter @iinjlpfp[acmag]=1
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_lpfp)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_lpf_deg = 180 + phase_deg
echo "filter buffer P"
print pm_lpf_deg crossing_hz
alter @iinjlpfp[acmag]=0

alter @v.xchain.vprobe_lpfn[acmag]=1
ac dec 40 10 1g
let tv = -v(outn) / v(xchain.lpfn_fb)
set voltage_plot = $curplot
alter @v.xchain.vprobe_lpfn[acmag]=0
alter @iinjlpfn[acmag]=1
ac dec 40 10 1g
let i_gate = i(v.xchain.vprobe_lpfn)
let ti = (1 - i_gate) / i_gate
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_lpf_deg = 180 + phase_deg
echo "filter buffer N"
print pm_lpf_deg crossing_hz
alter @iinjlpfn[acmag]=0

.endc
