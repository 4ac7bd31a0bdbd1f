Nitvox model: S2D, VF from a quiet source at VCM's level, loaded by the gain stage
.include bench/model/block_fixture.inc

* VF comes from its own source, so VCM's noise reaches INN alone as in the chain; the
* source is set to VCM's operating point before the analyses
vlevel vfq 0 dc 1.2
vin vfin vfq dc 0 ac 0
xdut vdd 0 vfin vcm s2dp s2dn vcm ibs2d s2d_sp s2d_sp s2d_sn s2d_sn s2d_cm s2d_cm nitvox_s2d
cwire_s2dp s2dp 0 0.3p
cwire_s2dn s2dn 0 0.3p

* load: the gain stage without its DAC, its outputs loaded by wiring alone, because the
* S2D sees only its 20k input resistors into the summing nodes
xload vdd 0 s2dp s2dn gainp gainn sump sumn vcm ibgain sump sumn gain_cm gain_cm nitvox_gain
cwire_gainp gainp 0 0.3p
cwire_gainn gainn 0 0.3p

.nodeset v(s2dp)=1.2 v(s2dn)=1.2 v(gainp)=1.2 v(gainn)=1.2 v(sump)=1.2 v(sumn)=1.2

.control
op
let vcm_level = v(vcm)
alter vlevel dc = $&vcm_level
alter vin acmag=1
ac lin 1 1k 1k
let s2d_gain = mag(v(s2dp) - v(s2dn))
print s2d_gain

noise v(s2dp,s2dn) vin dec 5 10 20k 1
setplot previous
set filetype=ascii
write s2d_noise.raw all

dc vin -0.3 0.3 0.005
wrdata s2d_dc.txt v(s2dp)-v(s2dn)
.endc
