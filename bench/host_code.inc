* trim code at VDDL levels through the host's 1 kOhm, for the chain benches
.param code=32 half=0
vcode0 code0 0 {vddl*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vddl*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vddl*(floor(code/32)-2*floor(code/64))}
vhalf half 0 {vddl*half}
rcode0 code0 t0 1k
rcode1 code1 t1 1k
rcode2 code2 t2 1k
rcode3 code3 t3 1k
rcode4 code4 t4 1k
rcode5 code5 t5 1k
rhalf half h 1k
