* nitvox_dac: 6-bit current trim into the gain stage's summing nodes

* One unit: cascoded sink steered to SUMP (T high) or SUMN (TN high)
.subckt nitvox_dac_unit SUMP SUMN T TN VBN VBC VSS
* long sink, W/L = 1/40 for 33 nA in moderate inversion, 40 um2 for about 1.2% sigma
xsink src VBN VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode keeps the sink's drain fixed against the summing node and VDD
xcasc casc VBC src VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switches carry 33 nA with 1.8 V of overdrive, so minimum size
xswp SUMP T casc VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn SUMN TN casc VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wiring, 0.1 fF/um as the drawn blocks extract, about 3 um a local node
cwire_src src VSS 0.3f
cwire_casc casc VSS 0.4f
.ends

* Half unit: two unit sinks in series make a 2L sink at half the current
.subckt nitvox_dac_half SUMP SUMN T TN VBN VBC VSS
xsinka mid VBN VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsinkb src VBN mid VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasc casc VBC src VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswp SUMP T casc VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn SUMN TN casc VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wiring, 0.1 fF/um as the drawn blocks extract, about 3 um a local node
cwire_mid mid VSS 0.3f
cwire_src src VSS 0.3f
cwire_casc casc VSS 0.4f
.ends

.subckt nitvox_dac VDD VSS IB SUMP SUMN T0 T0N T1 T1N T2 T2N T3 T3N T4 T4N T5 T5N H HN

* bias input and PMOS mirror, long L for low output conductance against VDD
xpdiode IB IB VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpref vbn IB VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcas vbc IB VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference: 61 unit sinks with their cascode at 2 uA, gate taken above the cascode
xrcasc vbn vbc rsrc VSS sg13_hv_nmos w=1u l=4u ng=1 m=61 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsink rsrc vbn VSS VSS sg13_hv_nmos w=1u l=40u ng=1 m=61 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate: a weak diode at 0.5 uA sits about 0.55 V above the sink gate,
* which leaves each sink about 0.55 V of drain at every corner
xcbias vbc vbc VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* unit array, bit k has 2^k units
xu0_0 SUMP SUMN T0 T0N vbn vbc VSS nitvox_dac_unit
xu1_0 SUMP SUMN T1 T1N vbn vbc VSS nitvox_dac_unit
xu1_1 SUMP SUMN T1 T1N vbn vbc VSS nitvox_dac_unit
xu2_0 SUMP SUMN T2 T2N vbn vbc VSS nitvox_dac_unit
xu2_1 SUMP SUMN T2 T2N vbn vbc VSS nitvox_dac_unit
xu2_2 SUMP SUMN T2 T2N vbn vbc VSS nitvox_dac_unit
xu2_3 SUMP SUMN T2 T2N vbn vbc VSS nitvox_dac_unit
xu3_0 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_1 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_2 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_3 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_4 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_5 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_6 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu3_7 SUMP SUMN T3 T3N vbn vbc VSS nitvox_dac_unit
xu4_0 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_1 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_2 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_3 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_4 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_5 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_6 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_7 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_8 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_9 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_10 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_11 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_12 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_13 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_14 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu4_15 SUMP SUMN T4 T4N vbn vbc VSS nitvox_dac_unit
xu5_0 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_1 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_2 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_3 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_4 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_5 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_6 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_7 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_8 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_9 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_10 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_11 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_12 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_13 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_14 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_15 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_16 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_17 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_18 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_19 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_20 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_21 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_22 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_23 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_24 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_25 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_26 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_27 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_28 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_29 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_30 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit
xu5_31 SUMP SUMN T5 T5N vbn vbc VSS nitvox_dac_unit

* half unit, moved to SUMP when DONE rises
xhalf SUMP SUMN H HN vbn vbc VSS nitvox_dac_half

* Estimated wiring, 0.1 fF/um as the drawn blocks extract. The bias lines run the length of
* the 64-unit array (about 200 um) and the reference's 61 sinks share one local net.
cwire_vbn vbn VSS 20f
cwire_vbc vbc VSS 20f
cwire_rsrc rsrc VSS 5f
.ends
