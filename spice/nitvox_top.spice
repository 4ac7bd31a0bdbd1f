* nitvox_top: the whole channel with its offset search

.subckt nitvox_top VDD VDDL VSS VREF IBIAS MIC OUTP OUTN CLK RST_N DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xchain VDD VDDL VSS VREF IBIAS MIC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE nitvox_chain

* search logic on VDDL
xsar CLK RST_N decision strobe TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE VDDL VSS nitvox_sar

* strobe up, comparator, decision down
xlss VDDL VDD VSS strobe strobeh strobehn nitvox_lsup
xcomp VDD VSS OUTP OUTN strobeh q qn nitvox_comp
xlsd VDDL VSS qn decision nitvox_lsdn

* estimated wiring
cwire_strobeh strobeh VSS 50f
cwire_decision decision VSS 20f

.ends nitvox_top
