Nitvox lpf: loop gain of each filter buffer in the chain, with the gain stage as its source and 2 pF and the comparator as its load
.include spice/nitvox_icb.spice
.include spice/nitvox_bias.spice
.include spice/nitvox_s2d.spice
.include spice/nitvox_gain.spice
.include spice/nitvox_dac.spice
.include spice/nitvox_lsup.spice
.include spice/nitvox_comp.spice
.include bench/chain_probed.inc
.include bench/chain_host.inc
xchain vdd vddl 0 vref ibias mic outp outn t0 t1 t2 t3 t4 t5 h nitvox_chain_probed
vsrc src 0 dc 0 ac 0

* With the comparator on the outputs, the chain's operating point at slow_cold did not
* converge at the configuration's reltol of 1e-4 and fell back to a transient one, with MIC
* still near 0.3 V. Every run here is .op and .ac, so ngspice's default of 1e-3 is used.
* The guesses on the chain's nets that the other drawn blocks' benches take (nodeset_nets.inc)
* sent this bench's operating point at slow_cold to a transient one, so it keeps this set-up.
.options gmin=1e-15 reltol=1e-3

* comparator on the outputs, idle as after calibration: strobe low, internal nodes reset
xcomp vdd 0 outp outn strobeh qcomp qncomp nitvox_comp
vstrobe strobeh 0 0

* Idle guesses, with the tail (held only by leakage between the off switch and the pair)
* near its 0.9 V. Gmin stepping can still leave the NOR latch at its metastable point; the
* latch sits behind the reset nodes and does not load the outputs.
.nodeset v(xcomp.clkb)={vdd} v(xcomp.tail)=0.9 v(xcomp.dp)=0 v(xcomp.dn)=0
.nodeset v(xcomp.outp)=0 v(xcomp.outn)=0 v(xcomp.qm1)={vdd} v(xcomp.bm1)={vdd}
.nodeset v(qcomp)={vdd} v(qncomp)=0

* The host fixture carries the n-wells that the extraction leaves out.

* current injection at the loop breaks, off unless a loop is measured
iinjlpfp 0 outp dc 0 ac 0
iinjlpfn 0 outn dc 0 ac 0

* Each loop is run with the probe driven (Tv) and with a current injected at the feedback
* node (Ti), and Middlebrook's double injection gives T = (Tv Ti - 1)/(Tv + Ti + 2), as in
* the stab bench. Both loops print under pm_deg, so the row holds the lower margin.
.control
op
let tail_p_v = v(xchain.xlpfp.tail)
let tail_n_v = v(xchain.xlpfn.tail)
print tail_p_v tail_n_v

* filter transfer from the gain stage's outputs: f_c where the phase passes -90 degrees,
* and the magnitude there, which is Q for a second-order low-pass
alter vsrc acmag=1
ac dec 40 100 1meg
let filter_p = v(outp) / v(xchain.gainp)
let filter_p_deg = 180 / pi * ph(filter_p)
let filter_p_mag = mag(filter_p)
meas ac f_c_p_hz when filter_p_deg=-90 fall=1
meas ac q_p find filter_p_mag at=f_c_p_hz
let f_c_khz = f_c_p_hz / 1000
let q = q_p
echo "filter P"
print f_c_khz q
let filter_n = v(outn) / v(xchain.gainn)
let filter_n_deg = 180 / pi * ph(filter_n)
let filter_n_mag = mag(filter_n)
meas ac f_c_n_hz when filter_n_deg=-90 fall=1
meas ac q_n find filter_n_mag at=f_c_n_hz
let f_c_khz = f_c_n_hz / 1000
let q = q_n
echo "filter N"
print f_c_khz q
alter vsrc acmag=0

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
let pm_deg = 180 + phase_deg
echo "filter buffer P"
print pm_deg crossing_hz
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
let pm_deg = 180 + phase_deg
echo "filter buffer N"
print pm_deg crossing_hz
alter @iinjlpfn[acmag]=0
.endc
