* nitvox_lsup: 1.2 V logic to VDD level, no static current

.subckt nitvox_lsup VDDL VDD VSS IN OUT OUTB

* complement of IN on VDDL
xinvp inb IN VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinvn inb IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-downs see only VDDL on their gates, so they are wide and short
* to win against the long cross-coupled PMOS at mos_sf, 0 C, VDDL 1.08 V
xpdl nodeb IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpdr node inb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cross-coupled loads, long and narrow, so that the pull-downs flip them
xpul nodeb node VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpur node nodeb VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers, sized for 32 DAC switch gates or the comparator clock
xbop OUT nodeb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbon OUT nodeb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbp OUTB node VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbbn OUTB node VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wiring, 0.1 fF/um as the drawn blocks extract, about 5 um a node
cwire_inb inb VSS 0.5f
cwire_node node VSS 0.5f
cwire_nodeb nodeb VSS 0.5f
.ends
