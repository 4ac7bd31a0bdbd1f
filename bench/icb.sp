Nitvox icb: the input conversion block alone, with its bias and the S2D input as its load
.include spice/nitvox_bias.spice
.include spice/nitvox_s2d.spice

* host supplies and bias
vdd vdd 0 {vdd} ac 0
vrefhost vrefhost 0 2.4
rrefhost vrefhost vref 1k
* VREF pin: pad, ESD and bond capacitance, as on IBIAS
cpinref vref 0 1p
ibias vdd ibias 2u
* IBIAS pin: pad, ESD and bond capacitance
cpinbias ibias 0 1p

* bias block, its other outputs drawn from diode loads as the chain's blocks would
xbias vdd 0 vref ibias vcm ibicb ibs2d ibgain iblpfp iblpfn ibdac vcm nitvox_bias
xmload_s2d ibs2d ibs2d vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload_gain ibgain ibgain vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload_lpfp iblpfp iblpfp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload_lpfn iblpfn iblpfn vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload_dac ibdac ibdac vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* microphone: C_MCM from the source, Cp1 for pad and bond
vsrc src 0 dc 0 ac 0
vimic src srcm dc 0
cmcm srcm mic 1p
cp1 mic 0 0.1p

xicb vdd 0 vref mic vf ibicb nitvox_icb

* Magic's extraction for this kit leaves n-well junctions out, so the two wells that matter
* here are added from the kit's ddnwpsub data (area, sidewall and corner terms) at their bias:
* xdiv5's well on MIC, 1.94 um x 9.12 um at 1.2 V, and the pair's well on cs, 44.4 um x 20.0 um at 2 V.
cwell_mic mic 0 12f
cwell_cs xicb.cs 0 74f

* the S2D as the follower's load, with the chain's wiring estimates
xs2d vdd 0 vf vcm s2dp s2dn vcm ibs2d s2d_sp s2d_sp s2d_sn s2d_sn s2d_cm s2d_cm nitvox_s2d
cwire_vf vf 0 0.3p
cwire_vcm vcm 0 0.5p
cwire_s2dp s2dp 0 0.3p
cwire_s2dn s2dn 0 0.3p

* MIC sits behind a TOhm at slow_cold, so the operating point gets a starting guess
.nodeset v(mic)=1.2 v(vf)=1.2 v(vcm)=1.2 v(s2dp)=1.2 v(s2dn)=1.2
.options gmin=1e-15 itl1=1000

.control
op
alter vsrc acmag=1
ac dec 10 1m 10k

* admittance at MIC: r_DS far below f_L, C_TOT at 1 kHz
let ymic = i(vimic) / v(mic)
let conductance = real(ymic)
let capacitance = imag(ymic) / (2 * pi * frequency)
meas ac g_mic find conductance at=1m
meas ac c_tot find capacitance at=1k
let rds_gohm = 1e-9 / g_mic
let cp2_ff = (c_tot - 0.1e-12) * 1e15
print cp2_ff rds_gohm
.endc
