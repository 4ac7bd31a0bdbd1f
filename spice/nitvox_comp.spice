* nitvox_comp: PMOS-input StrongARM with a NOR hold latch, no static current

.subckt nitvox_comp VDD VSS INP INN CLK Q QN

* clock inverter drives the tail and the four resets
xckp clkb CLK VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xckn clkb CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail switch, on while CLK is high; long, so it sets a 20 to 30 uA integration current
xtail tail clkb VDD VDD sg13_hv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair in its own well at the tail, 20 um2 each for 1 mV sigma of Vt,
* wide for weak inversion so the integration gain hides the latch mismatch
xinp dp INP tail tail sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinn dn INN tail tail sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* regenerative pair; dn and outp rise faster when INP > INN
xlpp outn outp dp VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlpn outp outn dn VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlnp outn outp VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlnn outp outn VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset every internal node low while CLK is low
xrdp dp clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdn dn clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrop outp clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xron outn clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR SR latch holds the decision while both outputs sit at their low reset
* Q = NOR(outn, QN)
xq1p qm1 outn VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq2p Q QN qm1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq1n Q outn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq2n Q QN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* QN = NOR(outp, Q)
xb1p bm1 outp VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2p QN Q bm1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1n QN outp VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2n QN Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Estimated wiring, 0.1 fF/um as the drawn blocks extract. The latch nodes are matched pairs
* of about 5 um, the clock line reaches five gates (about 10 um), the rest are local.
cwire_clkb clkb VSS 1f
cwire_tail tail VSS 0.5f
cwire_dp dp VSS 0.5f
cwire_dn dn VSS 0.5f
cwire_outp outp VSS 0.5f
cwire_outn outn VSS 0.5f
cwire_qm1 qm1 VSS 0.3f
cwire_bm1 bm1 VSS 0.3f
cwire_q Q VSS 0.5f
cwire_qn QN VSS 0.5f
.ends
