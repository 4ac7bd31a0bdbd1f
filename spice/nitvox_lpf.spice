* nitvox_lpf: unity-gain Sallen-Key low-pass, Q = 0.707, f_c about 11.5 kHz

.subckt nitvox_lpf VDD VSS IN OUT IB FB

* R = 1 MOhm, four 250k rppd units each
xr1a IN r1a VSS rppd w=0.5u l=492.1u b=0
xr1b r1a r1b VSS rppd w=0.5u l=492.1u b=0
xr1c r1b r1c VSS rppd w=0.5u l=492.1u b=0
xr1d r1c mid VSS rppd w=0.5u l=492.1u b=0
xr2a mid r2a VSS rppd w=0.5u l=492.1u b=0
xr2b r2a r2b VSS rppd w=0.5u l=492.1u b=0
xr2c r2b r2c VSS rppd w=0.5u l=492.1u b=0
xr2d r2c inp VSS rppd w=0.5u l=492.1u b=0

* C1 = 4 units and C2 = 2 units of 4.75 pF, so C1 = 2 C2 for Q = 0.707
xc1a mid OUT cap_cmim w=56.2u l=56.2u
xc1b mid OUT cap_cmim w=56.2u l=56.2u
xc1c mid OUT cap_cmim w=56.2u l=56.2u
xc1d mid OUT cap_cmim w=56.2u l=56.2u
xc2a inp VSS cap_cmim w=56.2u l=56.2u
xc2b inp VSS cap_cmim w=56.2u l=56.2u

* bias mirror, 2 uA a 4u/2u unit
xmb IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
xmtail tail IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=10 as=2p ad=2p ps=9u pd=9u
xmout OUT IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=35 as=2p ad=2p ps=9u pd=9u

* Input pair, wide and with wells tied to the tail for a low Vsg, because the input reaches
* 1.71 V before trim and the tail must stay saturated at 3.0 V. The follower's feedback gate is
* its own pin (FB), joined to OUT one level up, so that a bench can break the loop.
xm1 d2 inp tail tail sg13_hv_pmos w=80u l=2u ng=1 as=40p ad=40p ps=81u pd=81u
xm2 d1 FB tail tail sg13_hv_pmos w=80u l=2u ng=1 as=40p ad=40p ps=81u pd=81u

* mirror load, long for low noise
xm3 d1 d1 VSS VSS sg13_hv_nmos w=20u l=4u ng=1 as=10p ad=10p ps=41u pd=41u
xm4 d2 d1 VSS VSS sg13_hv_nmos w=20u l=4u ng=1 as=10p ad=10p ps=41u pd=41u

* output stage, 70 uA
xm5 OUT d2 VSS VSS sg13_hv_nmos w=40u l=1u ng=1 as=20p ad=20p ps=81u pd=81u

* Miller compensation, 4 pF with 3k nulling resistor
xcc OUT cc cap_cmim w=51.6u l=51.6u
xrz cc d2 VSS rppd w=1u l=11.4u b=0

.ends nitvox_lpf
