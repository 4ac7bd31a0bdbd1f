* model block benches: host supplies and the bias block that feeds every block

vdd vdd 0 {vdd}
vrefhost vrefhost 0 2.4
rrefhost vrefhost vref 1k
* VREF pin: pad, ESD and bond capacitance, as on IBIAS
cpinref vref 0 1p
ibias vdd ibias 2u
cpinbias ibias 0 1p
xbias vdd 0 vref ibias vcm ibicb ibs2d ibgain iblpfp iblpfn ibdac vcm nitvox_bias
cwire_vcm vcm 0 0.5p

.options gmin=1e-15 itl1=1000 pivtol=1e-15
.nodeset v(vcm)=1.2
