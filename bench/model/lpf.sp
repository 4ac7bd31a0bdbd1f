Nitvox model: one filter section, driven from VCM's level, with the output load
.include bench/model/block_fixture.inc

vin in 0 dc 1.2 ac 0
xdut vdd 0 in out iblpfp out nitvox_lpf
* the other section keeps the bias block's load as in the chain
xother vdd 0 in outn iblpfn outn nitvox_lpf
cload out 0 2.3p
cloadn outn 0 2.3p

.nodeset v(out)=1.2 v(outn)=1.2

.control
alter vin acmag=1
ac dec 40 10 200k
let h = v(out)
wrdata lpf_ac.txt h

noise v(out) vin dec 5 10 20k 1
setplot previous
set filetype=ascii
write lpf_noise.raw all

dc vin 0 3.0 0.01
wrdata lpf_dc.txt v(out)
.endc
