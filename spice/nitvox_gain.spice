* nitvox_gain: fully differential gain stage, OUTP - OUTN = -12.02 (INP - INN)

.subckt nitvox_gain VDD VSS INP INN OUTP OUTN SUMP SUMN VCM IB GP GN CMS CMG

* bias mirror, 2 uA a 4u/2u unit
xmb IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
xmtail tail IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=20 as=2p ad=2p ps=9u pd=9u
xmcm9 cm9 IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=5 as=2p ad=2p ps=9u pd=9u
xmcm10 cm10 IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=5 as=2p ad=2p ps=9u pd=9u
xmsp OUTP IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=45 as=2p ad=2p ps=9u pd=9u
xmsn OUTN IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=45 as=2p ad=2p ps=9u pd=9u

* Rin is one 20k rppd unit and Rf is twelve units plus a 400 Ohm segment of the same
* width, which makes the ratio 12.02
xrip INP SUMP VSS rppd w=1u l=77.57u b=0
xrfp1 SUMP fp1 VSS rppd w=1u l=77.57u b=0
xrfp2 fp1 fp2 VSS rppd w=1u l=77.57u b=0
xrfp3 fp2 fp3 VSS rppd w=1u l=77.57u b=0
xrfp4 fp3 fp4 VSS rppd w=1u l=77.57u b=0
xrfp5 fp4 fp5 VSS rppd w=1u l=77.57u b=0
xrfp6 fp5 fp6 VSS rppd w=1u l=77.57u b=0
xrfp7 fp6 fp7 VSS rppd w=1u l=77.57u b=0
xrfp8 fp7 fp8 VSS rppd w=1u l=77.57u b=0
xrfp9 fp8 fp9 VSS rppd w=1u l=77.57u b=0
xrfp10 fp9 fp10 VSS rppd w=1u l=77.57u b=0
xrfp11 fp10 fp11 VSS rppd w=1u l=77.57u b=0
xrfp12 fp11 fp12 VSS rppd w=1u l=77.57u b=0
xrfp13 fp12 OUTP VSS rppd w=1u l=1.28u b=0

xrin INN SUMN VSS rppd w=1u l=77.57u b=0
xrfn1 SUMN fn1 VSS rppd w=1u l=77.57u b=0
xrfn2 fn1 fn2 VSS rppd w=1u l=77.57u b=0
xrfn3 fn2 fn3 VSS rppd w=1u l=77.57u b=0
xrfn4 fn3 fn4 VSS rppd w=1u l=77.57u b=0
xrfn5 fn4 fn5 VSS rppd w=1u l=77.57u b=0
xrfn6 fn5 fn6 VSS rppd w=1u l=77.57u b=0
xrfn7 fn6 fn7 VSS rppd w=1u l=77.57u b=0
xrfn8 fn7 fn8 VSS rppd w=1u l=77.57u b=0
xrfn9 fn8 fn9 VSS rppd w=1u l=77.57u b=0
xrfn10 fn9 fn10 VSS rppd w=1u l=77.57u b=0
xrfn11 fn10 fn11 VSS rppd w=1u l=77.57u b=0
xrfn12 fn11 fn12 VSS rppd w=1u l=77.57u b=0
xrfn13 fn12 OUTN VSS rppd w=1u l=1.28u b=0

* Input pair, 600 um2 each for flicker noise, own wells tied to the tail. Its gates are pins
* of their own (GP, GN), joined to SUMP and SUMN one level up, so that a bench can break the loop.
xm1 dn GP tail tail sg13_hv_pmos w=200u l=3u ng=1 as=100p ad=100p ps=401u pd=401u
xm2 dp GN tail tail sg13_hv_pmos w=200u l=3u ng=1 as=100p ad=100p ps=401u pd=401u

* first-stage loads driven by the CMFB, 24k degeneration (0.48 V) for low noise current
xm3 dn cmfb sdn VSS sg13_hv_nmos w=80u l=8u ng=1 as=40p ad=40p ps=161u pd=161u
xrs3 sdn VSS VSS rppd w=1u l=93.1u b=0
xm4 dp cmfb sdp VSS sg13_hv_nmos w=80u l=8u ng=1 as=40p ad=40p ps=161u pd=161u
xrs4 sdp VSS VSS rppd w=1u l=93.1u b=0

* output stage, 90 uA a side
xm5 OUTP dp VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=10p ad=10p ps=41u pd=41u
xm6 OUTN dn VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=10p ad=10p ps=41u pd=41u

* Miller compensation, 4 pF with 3k nulling resistor
xccp OUTP ccp cap_cmim w=51.6u l=51.6u
xrzp ccp dp VSS rppd w=1u l=11.4u b=0
xccn OUTN ccn cap_cmim w=51.6u l=51.6u
xrzn ccn dn VSS rppd w=1u l=11.4u b=0

* CM sense, 250k a side, out on CMS and back on CMG to the CMFB pair
xrsp OUTP CMS VSS rppd w=0.5u l=486u b=0
xrsn OUTN CMS VSS rppd w=0.5u l=486u b=0

* CMFB pair, 10 uA a side into half-size copies of the loads. The CM loop has unity
* feedback where the DM loop has 1/13, so its gm is cut to about 1/160k by a resistor
* between split tails, which costs no headroom.
xm9 cmfb CMG cm9 cm9 sg13_hv_pmos w=20u l=2u ng=1 as=10p ad=10p ps=41u pd=41u
xm10 cmx VCM cm10 cm10 sg13_hv_pmos w=20u l=2u ng=1 as=10p ad=10p ps=41u pd=41u
xrdeg cm9 cm10 VSS rppd w=0.5u l=314.9u b=0
xm12 cmfb cmfb s12 VSS sg13_hv_nmos w=40u l=8u ng=1 as=20p ad=20p ps=81u pd=81u
xrs12 s12 VSS VSS rppd w=1u l=186.6u b=0
xm13 cmx cmx s13 VSS sg13_hv_nmos w=40u l=8u ng=1 as=20p ad=20p ps=81u pd=81u
xrs13 s13 VSS VSS rppd w=1u l=186.6u b=0

.ends nitvox_gain
