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

* estimated wiring between blocks
cwire_vf VF VSS 0.3p
cwire_vcm VCM VSS 0.5p
cwire_s2dp s2dp VSS 0.3p
cwire_s2dn s2dn VSS 0.3p
cwire_gainp gainp VSS 0.3p
cwire_gainn gainn VSS 0.3p
cwire_sump sump VSS 0.1p
cwire_sumn sumn VSS 0.1p
cwire_outp OUTP VSS 0.3p
cwire_outn OUTN VSS 0.3p

.ends nitvox_chain
