Nitvox stab: loop gain of every feedback loop in place, by series voltage injection
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
.options gmin=1e-15
vsrc src 0 dc 0 ac 0

* Each other loop has a zero-volt probe at the gate that closes it. T = -v(driving side)/v(gate side),
* read at the first falling 0 dB crossing. The DM probes of a pair are driven in antiphase;
* the S2D and gain stage print their DM and CM margins under one name, so the row holds the lower.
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

alter @v.xchain.xbias.vprobe_vcm[acmag]=1
ac dec 40 10 1g
let loop = -v(xchain.vcm) / v(xchain.xbias.fbg)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_vcm_deg = 180 + phase_deg
print pm_vcm_deg crossing_hz
alter @v.xchain.xbias.vprobe_vcm[acmag]=0

alter @v.xchain.xs2d.vprobe_dmp[acmag]=1
alter @v.xchain.xs2d.vprobe_dmn[acmag]=1
alter @v.xchain.xs2d.vprobe_dmn[acphase]=180
ac dec 40 10 1g
let loop = -v(xchain.xs2d.sp) / v(xchain.xs2d.gp)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_s2d_deg = 180 + phase_deg
echo "s2d differential loop"
print pm_s2d_deg crossing_hz
alter @v.xchain.xs2d.vprobe_dmp[acmag]=0
alter @v.xchain.xs2d.vprobe_dmn[acmag]=0

alter @v.xchain.xs2d.vprobe_cm[acmag]=1
ac dec 40 10 1g
let loop = -v(xchain.xs2d.cms) / v(xchain.xs2d.cmg)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_s2d_deg = 180 + phase_deg
echo "s2d common-mode loop"
print pm_s2d_deg crossing_hz
alter @v.xchain.xs2d.vprobe_cm[acmag]=0

alter @v.xchain.xgain.vprobe_dmp[acmag]=1
alter @v.xchain.xgain.vprobe_dmn[acmag]=1
alter @v.xchain.xgain.vprobe_dmn[acphase]=180
ac dec 40 10 1g
let loop = -v(xchain.sump) / v(xchain.xgain.gp)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_gain_deg = 180 + phase_deg
echo "gain differential loop"
print pm_gain_deg crossing_hz
alter @v.xchain.xgain.vprobe_dmp[acmag]=0
alter @v.xchain.xgain.vprobe_dmn[acmag]=0

alter @v.xchain.xgain.vprobe_cm[acmag]=1
ac dec 40 10 1g
let loop = -v(xchain.xgain.cms) / v(xchain.xgain.cmg)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_gain_deg = 180 + phase_deg
echo "gain common-mode loop"
print pm_gain_deg crossing_hz
alter @v.xchain.xgain.vprobe_cm[acmag]=0

alter @v.xchain.xlpfp.vprobe_buf[acmag]=1
ac dec 40 10 1g
let loop = -v(outp) / v(xchain.xlpfp.fbg)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_lpf_deg = 180 + phase_deg
echo "filter buffer P"
print pm_lpf_deg crossing_hz
alter @v.xchain.xlpfp.vprobe_buf[acmag]=0

alter @v.xchain.xlpfn.vprobe_buf[acmag]=1
ac dec 40 10 1g
let loop = -v(outn) / v(xchain.xlpfn.fbg)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossing_hz
let pm_lpf_deg = 180 + phase_deg
echo "filter buffer N"
print pm_lpf_deg crossing_hz
.endc
