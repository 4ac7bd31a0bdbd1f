* nitvox_top: the whole channel with its offset search

.subckt nitvox_top VDD VDDL VSS VREF IBIAS MIC OUTP OUTN CLK RST_N DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xchain VDD VDDL VSS VREF IBIAS MIC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE nitvox_chain

* search logic on VDDL
xsar CLK RST_N decision strobe TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE VDDL VSS nitvox_sar

* strobe up, comparator, decision down
xlss VDDL VDD VSS strobe strobeh strobehn nitvox_lsup
xcomp VDD VSS OUTP OUTN strobeh q qn nitvox_comp
xlsd VDDL VSS qn decision nitvox_lsdn

* estimated wiring, 0.1 fF/um as the drawn blocks extract
cwire_strobe strobe VSS 5f
cwire_strobeh strobeh VSS 10f
cwire_strobehn strobehn VSS 2f
cwire_q q VSS 2f
cwire_qn qn VSS 5f
cwire_decision decision VSS 10f
cwire_clk CLK VSS 10f
cwire_rst RST_N VSS 10f
cwire_done DONE VSS 10f

.ends nitvox_top
