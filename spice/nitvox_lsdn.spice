* nitvox_lsdn: VDD-level decision to the 1.2 V logic domain

.subckt nitvox_lsdn VDDL VSS IN OUT
* hv gate oxide takes the full VDD swing at IN, and the PMOS is cut off once IN passes VDDL
* 2:1 PMOS to balance the edges for one stdcell D input
xmp OUT IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn OUT IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
