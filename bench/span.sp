Nitvox span: trim reach at codes 0, 32 and 63
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

.control
alterparam code=0
reset
op
let out_0 = v(outp) - v(outn)
set out_0 = "$&out_0"
alterparam code=32
reset
op
let out_32 = v(outp) - v(outn)
set out_32 = "$&out_32"
alterparam code=63
reset
op
let out_63 = v(outp) - v(outn)
let span_up_v = out_63 - $out_32
let span_down_v = $out_32 - $out_0
print span_up_v span_down_v
.endc
