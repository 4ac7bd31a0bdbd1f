Nitvox model: gain stage with the DAC at code 32, loaded by both filters
.include bench/model/block_fixture.inc

* differential drive on VCM from one source, so noise refers to it
vdiff diff 0 dc 0 ac 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
xdut vdd 0 inp inn gainp gainn sump sumn vcm ibgain sump sumn gain_cm gain_cm nitvox_gain
cwire_gainp gainp 0 0.3p
cwire_gainn gainn 0 0.3p
cwire_sump sump 0 0.1p
cwire_sumn sumn 0 0.1p

* DAC with its switches at VDD levels, code 32 unless altered
.param code=32
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
eb0 b0n 0 vdd b0 1
eb1 b1n 0 vdd b1 1
eb2 b2n 0 vdd b2 1
eb3 b3n 0 vdd b3 1
eb4 b4n 0 vdd b4 1
eb5 b5n 0 vdd b5 1
xdac vdd 0 ibdac sump sumn b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n 0 vdd nitvox_dac

* load
xlpfp vdd 0 gainp outp iblpfp outp nitvox_lpf
xlpfn vdd 0 gainn outn iblpfn outn nitvox_lpf
cloadp outp 0 2.3p
cloadn outn 0 2.3p

.nodeset v(gainp)=1.2 v(gainn)=1.2 v(sump)=1.2 v(sumn)=1.2 v(outp)=1.2 v(outn)=1.2

.control
* trim reach at the gain stage's output
foreach trim 0 63 32
  alterparam code=$trim
  reset
  op
  let out_$trim = v(gainp) - v(gainn)
  print out_$trim
end

alter vdiff acmag=1
ac lin 1 1k 1k
let gain_stage_gain = mag(v(gainp) - v(gainn))
print gain_stage_gain

noise v(gainp,gainn) vdiff dec 5 10 20k 1
setplot previous
set filetype=ascii
write gain_noise.raw all

dc vdiff -0.4 0.4 0.005
wrdata gain_dc.txt v(gainp)-v(gainn)
.endc
