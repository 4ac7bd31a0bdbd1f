* host microphone, and the wells that the extraction leaves out, for the chain benches

* microphone: the deck's source vsrc drives node src through C_MCM; Cp1 is pad and bond stray
vimic src srcm dc 0
cmcm srcm mic 1p
cp1 mic 0 0.1p

* n-wells of the divider device on MIC and of the follower pair, from the drawn wells and the
* kit's junction data at their bias, because the kit's extraction leaves wells out
cwell_mic mic 0 12f
cwell_pair xchain.xicb.cs 0 74f

* n-wells of the signal path on nodes that are not supplies, from the drawn wells and the kit's
* ddnwpsub junction data (area, sidewall and corner terms) at each node's typical bias
* S2D: input pair on tail 108.8 x 37.5 um at 1.95 V, CMFB wells 7.7 x 11.4 um at 2.1 V
cwell_s2d_tail xchain.xs2d.tail 0 232f
cwell_s2d_cm9 xchain.xs2d.cm9 0 18f
cwell_s2d_cm10 xchain.xs2d.cm10 0 18f
* gain stage: input pair on tail 85.0 x 25.6 um at 1.9 V, CMFB wells 9.9 x 15.0 um at 2.1 V
cwell_gain_tail xchain.xgain.tail 0 145f
cwell_gain_cm9 xchain.xgain.cm9 0 22f
cwell_gain_cm10 xchain.xgain.cm10 0 22f
* VCM buffer: input pair on its common source 46.0 x 55.0 um at 1.9 V
cwell_vcm_pair xchain.xbias.cs 0 153f
* filter buffers: input pair on tail 55.5 x 15.2 um at 2.0 V
cwell_lpfp_tail xchain.xlpfp.tail 0 76f
cwell_lpfn_tail xchain.xlpfn.tail 0 76f
