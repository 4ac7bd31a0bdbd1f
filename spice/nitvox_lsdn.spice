* nitvox_lsdn: VDD-level decision to the 1.2 V logic domain

.subckt nitvox_lsdn VDDL VSS IN OUT
* hv gate oxide takes the full VDD swing at IN, and the PMOS is cut off once IN passes VDDL.
* Narrow devices keep the input edge's coupling into the few-fF D input small.
xmp OUT IN VDDL VDDL sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn OUT IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
