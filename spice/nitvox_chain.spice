* nitvox_chain: analog path with the trim DAC and its up-shifters

.subckt nitvox_chain VDD VDDL VSS VREF IBIAS MIC OUTP OUTN T0 T1 T2 T3 T4 T5 H

* bias and VCM
xbias VDD VSS VREF IBIAS VCM ibicb ibs2d ibgain iblpfp iblpfn ibdac VCM nitvox_bias

* input conversion
xicb VDD VSS VREF MIC VF ibicb nitvox_icb

* single-ended to differential, then x12.02; each loop break (summing node and its gate,
* CM sense and CMFB gate, buffer output and its own input) is one net here
xs2d VDD VSS VF VCM s2dp s2dn VCM ibs2d s2d_sp s2d_sp s2d_sn s2d_sn s2d_cm s2d_cm nitvox_s2d
xgain VDD VSS s2dp s2dn gainp gainn sump sumn VCM ibgain sump sumn gain_cm gain_cm nitvox_gain

* filters, one a side
xlpfp VDD VSS gainp OUTP iblpfp OUTP nitvox_lpf
xlpfn VDD VSS gainn OUTN iblpfn OUTN nitvox_lpf

* trim DAC into the summing nodes
xdac VDD VSS ibdac sump sumn t0h t0hn t1h t1hn t2h t2hn t3h t3hn t4h t4hn t5h t5hn hh hhn nitvox_dac

* trim bits up to VDD
xls0 VDDL VDD VSS T0 t0h t0hn nitvox_lsup
xls1 VDDL VDD VSS T1 t1h t1hn nitvox_lsup
xls2 VDDL VDD VSS T2 t2h t2hn nitvox_lsup
xls3 VDDL VDD VSS T3 t3h t3hn nitvox_lsup
xls4 VDDL VDD VSS T4 t4h t4hn nitvox_lsup
xls5 VDDL VDD VSS T5 t5h t5hn nitvox_lsup
xlsh VDDL VDD VSS H hh hhn nitvox_lsup

* Estimated wiring between blocks, 0.1 fF/um as the drawn blocks extract (VCM in nitvox_bias:
* 19.5 fF to VSS over about 150 um of Metal2 and Metal3), with lengths from a floorplan of the
* blocks in signal order and the bias block beside them. The drawn blocks bring their own.
cwire_vf VF VSS 10f
cwire_vcm VCM VSS 30f
cwire_s2dp s2dp VSS 10f
cwire_s2dn s2dn VSS 10f
cwire_gainp gainp VSS 15f
cwire_gainn gainn VSS 15f
cwire_sump sump VSS 10f
cwire_sumn sumn VSS 10f
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f

* loop-break joins at the block edges
cwire_s2d_sp s2d_sp VSS 0.5f
cwire_s2d_sn s2d_sn VSS 0.5f
cwire_s2d_cm s2d_cm VSS 0.5f
cwire_gain_cm gain_cm VSS 0.5f

* bias currents, about 200 um each
cwire_ibicb ibicb VSS 20f
cwire_ibs2d ibs2d VSS 20f
cwire_ibgain ibgain VSS 20f
cwire_iblpfp iblpfp VSS 20f
cwire_iblpfn iblpfn VSS 20f
cwire_ibdac ibdac VSS 20f

* trim bits in from the logic, and out of the shifters along the DAC's array (3 um a unit)
cwire_t0 T0 VSS 5f
cwire_t1 T1 VSS 5f
cwire_t2 T2 VSS 5f
cwire_t3 T3 VSS 5f
cwire_t4 T4 VSS 5f
cwire_t5 T5 VSS 5f
cwire_h H VSS 5f
cwire_t0h t0h VSS 5f
cwire_t0hn t0hn VSS 5f
cwire_t1h t1h VSS 6f
cwire_t1hn t1hn VSS 6f
cwire_t2h t2h VSS 6f
cwire_t2hn t2hn VSS 6f
cwire_t3h t3h VSS 7f
cwire_t3hn t3hn VSS 7f
cwire_t4h t4h VSS 10f
cwire_t4hn t4hn VSS 10f
cwire_t5h t5h VSS 15f
cwire_t5hn t5hn VSS 15f
cwire_hh hh VSS 5f
cwire_hhn hhn VSS 5f

.ends nitvox_chain
