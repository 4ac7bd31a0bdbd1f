* nitvox_s2d: unity-gain fully differential stage, OUTP - OUTN = -(INP - INN)

.subckt nitvox_s2d VDD VSS INP INN OUTP OUTN VCM IB SP GP SN GN CMS CMG

* bias mirror, 2 uA a 4u/2u unit (low Vdsat keeps the tails saturated at 3.0 V)
xmb IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
xmtail tail IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=12 as=2p ad=2p ps=9u pd=9u
xmcm9 cm9 IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=6 as=2p ad=2p ps=9u pd=9u
xmcm10 cm10 IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=6 as=2p ad=2p ps=9u pd=9u
xmsp OUTP IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=20 as=2p ad=2p ps=9u pd=9u
xmsn OUTN IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=20 as=2p ad=2p ps=9u pd=9u

* Rin = Rf = 100k, two 50k rppd units each
xrip1 INP ip VSS rppd w=1u l=194.35u b=0
xrip2 ip SP VSS rppd w=1u l=194.35u b=0
xrfp1 SP fp VSS rppd w=1u l=194.35u b=0
xrfp2 fp OUTP VSS rppd w=1u l=194.35u b=0
xrin1 INN in VSS rppd w=1u l=194.35u b=0
xrin2 in SN VSS rppd w=1u l=194.35u b=0
xrfn1 SN fn VSS rppd w=1u l=194.35u b=0
xrfn2 fn OUTN VSS rppd w=1u l=194.35u b=0

* Feedforward capacitors across Rf, about the input pair's gate capacitance, so the feedback
* factor stays near 1/2 up to the loop's crossing. Without them the 50k at each summing node
* and the pair's gates put a pole near 1.3 MHz inside the differential loop (15 deg of margin).
xcfp OUTP SP cap_cmim w=34u l=34u
xcfn OUTN SN cap_cmim w=34u l=34u

* Input pair, 1250 um2 each for flicker noise, own wells tied to the tail. Its gates are pins
* of their own (GP, GN), joined to SP and SN one level up, so that a bench can break the loop.
xm1 dn GP tail tail sg13_hv_pmos w=250u l=5u ng=1 as=125p ad=125p ps=501u pd=501u
xm2 dp GN tail tail sg13_hv_pmos w=250u l=5u ng=1 as=125p ad=125p ps=501u pd=501u

* first-stage loads driven by the CMFB. The 40k degeneration (0.48 V) brings their noise
* current down to about that of the resistor, which the input pair alone could not hide.
xm3 dn cmfb sdn VSS sg13_hv_nmos w=40u l=8u ng=1 as=20p ad=20p ps=81u pd=81u
xrs3 sdn VSS VSS rppd w=1u l=155.4u b=0
xm4 dp cmfb sdp VSS sg13_hv_nmos w=40u l=8u ng=1 as=20p ad=20p ps=81u pd=81u
xrs4 sdp VSS VSS rppd w=1u l=155.4u b=0

* output stage, 40 uA a side, narrow to put the first-stage output near 1 V over the degeneration
xm5 OUTP dp VSS VSS sg13_hv_nmos w=6u l=1u ng=1 as=3p ad=3p ps=13u pd=13u
xm6 OUTN dn VSS VSS sg13_hv_nmos w=6u l=1u ng=1 as=3p ad=3p ps=13u pd=13u

* Miller compensation, 2.4 pF with 3.2k nulling resistor
xccp OUTP ccp cap_cmim w=40u l=40u
xrzp ccp dp VSS rppd w=1u l=12u b=0
xccn OUTN ccn cap_cmim w=40u l=40u
xrzn ccn dn VSS rppd w=1u l=12u b=0

* CM sense, 250k a side, out on CMS and back on CMG to the CMFB pair
xrsp OUTP CMS VSS rppd w=0.5u l=486u b=0
xrsn OUTN CMS VSS rppd w=0.5u l=486u b=0

* CMFB pair, 12 uA a side into copies of the loads. An 80k resistor between split tails
* cuts its gm, which keeps the CM loop below the pole of the heavily loaded cmfb node.
xm9 cmfb CMG cm9 cm9 sg13_hv_pmos w=20u l=2u ng=1 as=10p ad=10p ps=41u pd=41u
xm10 cmx VCM cm10 cm10 sg13_hv_pmos w=20u l=2u ng=1 as=10p ad=10p ps=41u pd=41u
xrdeg cm9 cm10 VSS rppd w=0.5u l=157.3u b=0
xm12 cmfb cmfb s12 VSS sg13_hv_nmos w=40u l=8u ng=1 as=20p ad=20p ps=81u pd=81u
xrs12 s12 VSS VSS rppd w=1u l=155.4u b=0
xm13 cmx cmx s13 VSS sg13_hv_nmos w=40u l=8u ng=1 as=20p ad=20p ps=81u pd=81u
xrs13 s13 VSS VSS rppd w=1u l=155.4u b=0

.ends nitvox_s2d
