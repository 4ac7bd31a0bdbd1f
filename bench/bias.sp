Nitvox bias: VCM buffer loop in the chain, by voltage and current injection, and VCM against VREF/2
.include spice/nitvox_icb.spice
.include spice/nitvox_s2d.spice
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
.options gmin=1e-15
vsrc src 0 dc 0 ac 0

* The host fixture carries the n-wells that the extraction leaves out.

* current injection at the VCM buffer's output, off unless the loop is measured
iinjvcm 0 xchain.vcm dc 0 ac 0

* The load is every VCM input of the chain (S2D and gain stage, their CMFB pairs) and the VCM
* wiring; the loop is run as in the stab bench and T comes from double injection.
.control
op
let vcm_offset_mv = 1000 * (v(xchain.vcm) - v(vref) / 2)
print vcm_offset_mv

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
.endc
