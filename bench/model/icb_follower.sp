Nitvox model: follower of the input block, MIC driven directly
.include bench/model/block_fixture.inc

* MIC held by a source at the tap's level for the follower's gain and transfer
vmic mic 0 dc 1.2 ac 0
cwell_pair xdut.cs 0 74f
xdut vdd 0 vref mic vf ibicb nitvox_icb
cwire_vf vf 0 0.3p

xload vdd 0 vf vcm s2dp s2dn vcm ibs2d s2d_sp s2d_sp s2d_sn s2d_sn s2d_cm s2d_cm nitvox_s2d
cwire_s2dp s2dp 0 0.3p
cwire_s2dn s2dn 0 0.3p

.nodeset v(vf)=1.2 v(s2dp)=1.2 v(s2dn)=1.2

.control
alter vmic acmag=1
ac lin 1 1k 1k
let follower_gain = mag(v(vf))
print follower_gain

dc vmic 0.9 1.5 0.005
wrdata icb_follower_dc.txt v(vf)
.endc
