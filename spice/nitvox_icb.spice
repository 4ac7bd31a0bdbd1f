* nitvox_icb: microphone node divider and unity-gain follower

.subckt nitvox_icb VDD VSS VREF MIC VF IB

* divider, four diode-connected PMOS a side, each in its own n-well tied to its source
* W/L = 0.054 puts r_DS = 2 r_dev near 3 GOhm at fast_hot
xdiv1 d1 d1 VREF VREF sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv2 d2 d2 d1 d1 sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv3 d3 d3 d2 d2 sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv4 MIC MIC d3 d3 sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv5 d5 d5 MIC MIC sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv6 d6 d6 d5 d5 sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv7 d7 d7 d6 d6 sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdiv8 VSS VSS d7 d7 sg13_hv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias: 2 uA into the IB diode, 2 uA per unit (W/L = 2)
xbias IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcasref nc IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncas nc nc VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncasout pcas nc VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* quarter-width diode sets the tail cascode gate one overdrive below the tail gate
xpcas pcas pcas VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascoded tail, 6 uA
xtail tm IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailcas cs pcas tm VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* input pair, bulk at the common source so gate-source and gate-well are bootstrapped
* 180 um2 a device for 1/f noise, and only its 10 fF overlap Cgd loads MIC
xinp x MIC cs cs sg13_hv_pmos w=60u l=3u ng=1 as=20.4p ad=20.4p ps=120.7u pd=120.7u
xinn y VF cs cs sg13_hv_pmos w=60u l=3u ng=1 as=20.4p ad=20.4p ps=120.7u pd=120.7u

* mirror load, long L so its 1/f referred to the input stays small
xloaddio y y VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadout x y VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, 30 uA
xdrv VF x VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsrc VF IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation, 4 pF with a 4 kOhm zero-nulling resistor near 1/gm of xdrv
xcc VF cz cap_cmim w=51.6u l=51.6u
xrz cz x VSS rppd w=0.5u l=7.6u b=0

.ends nitvox_icb
