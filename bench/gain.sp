Nitvox gain: loop margins of the drawn gain stage in the chain, with the S2D as its source and the DAC and filters as its load
.include spice/nitvox_icb.spice
.include spice/nitvox_bias.spice
.include spice/nitvox_s2d.spice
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

* current injection at the gain stage's probes, off unless its loop is measured
iinjgainp 0 xchain.sump dc 0 ac 0
iinjgainn 0 xchain.sumn dc 0 ac 0
iinjgaincm 0 xchain.gain_cm dc 0 ac 0

* Each loop runs twice, with its probe driven (Tv = -v(feedback)/v(gate)) and with a current
* injected at the feedback node (Ti = (1 - i_gate)/i_gate), and Middlebrook's double injection
* gives T = (Tv Ti - 1)/(Tv + Ti + 2). Both loops print pm_deg, so the row takes the lower.
.control
op

* stage gain at 1 kHz, which the Rf/Rin matching sets
alter vsrc acmag=1
ac lin 1 1k 1k
let stage = mag(v(xchain.gainp) - v(xchain.gainn)) / mag(v(xchain.s2dp) - v(xchain.s2dn))
let stage_gain = stage
print stage_gain
alter vsrc acmag=0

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
let pm_deg = 180 + phase_deg
echo "gain differential loop"
print pm_deg crossing_hz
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
let pm_deg = 180 + phase_deg
echo "gain common-mode loop"
print pm_deg crossing_hz
alter @iinjgaincm[acmag]=0
.endc
