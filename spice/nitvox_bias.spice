* nitvox_bias: IBIAS mirrors and the buffered VCM reference

.subckt nitvox_bias VDD VSS VREF IBIAS VCM IBICB IBS2D IBGAIN IBLPFP IBLPFN IBDAC VCMFB

* reference, wide-swing cascode so the IBIAS pin sits at one Vgs
xref nref IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefcas IBIAS vcn nref VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate, one Vgs of a long diode above VSS
* xpfeed is left without a cascode so the chain has no zero-current state
xpfeed pb IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdio pb pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcn vcn pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcndio vcn vcn VSS VSS sg13_hv_nmos w=1u l=9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 2 uA outputs
xoicb nicb IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcicb IBICB vcn nicb VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xos2d ns2d IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs2d IBS2D vcn ns2d VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xogain ngain IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcgain IBGAIN vcn ngain VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xolpfp nlpfp IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclpfp IBLPFP vcn nlpfp VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xolpfn nlpfn IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclpfn IBLPFN vcn nlpfn VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xodac ndac IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdac IBDAC vcn ndac VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VREF/2 divider, 8 x 12.5 kOhm rppd, 24 uA from VREF
* The tap's 25 kOhm sets the VCM thermal noise (20 nV/rtHz), which no on-chip C can filter at audio.
xrdiv1 VREF r1 VSS rppd w=1u l=48u b=0
xrdiv2 r1 r2 VSS rppd w=1u l=48u b=0
xrdiv3 r2 r3 VSS rppd w=1u l=48u b=0
xrdiv4 r3 tap VSS rppd w=1u l=48u b=0
xrdiv5 tap r5 VSS rppd w=1u l=48u b=0
xrdiv6 r5 r6 VSS rppd w=1u l=48u b=0
xrdiv7 r6 r7 VSS rppd w=1u l=48u b=0
xrdiv8 r7 VSS VSS rppd w=1u l=48u b=0

* tap filter against reference noise and kickback, 5 pF on the tap's 25 kOhm, corner near 1.3 MHz
xcfilt tap VSS cap_cmim w=57.7u l=57.7u

* buffer tail, 12 uA, which halves the load's noise share against 6 uA
xtail cs pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, bulk at the common source, 600 um2 a device for 1/f noise
* The feedback gate is its own pin (VCMFB), joined to VCM one level up, so that a bench can
* break the loop.
* W/L = 67 keeps it near weak inversion, so the load's noise is divided by a large gm
xinp x tap cs cs sg13_hv_pmos w=200u l=3u ng=1 as=68p ad=68p ps=400.7u pd=400.7u
xinn y VCMFB cs cs sg13_hv_pmos w=200u l=3u ng=1 as=68p ad=68p ps=400.7u pd=400.7u

* mirror load
xloaddio y y VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadout x y VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, 30 uA
xdrv VCM x VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsrc VCM pb VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation, 8 pF for 45 degrees with 5 pF of load, and a 4 kOhm zero-nulling resistor.
* Two 4 pF units, because the cmim PCell stops at 8 pF and one 73 um square is 8.005 pF.
xcca VCM cz cap_cmim w=51.6u l=51.6u
xccb VCM cz cap_cmim w=51.6u l=51.6u
xrz cz x VSS rppd w=0.5u l=7.6u b=0

.ends nitvox_bias
