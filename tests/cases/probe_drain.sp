Probe test: one lv nmos with its drain driven to vdrain
.lib cornerMOSlv.lib mos_tt
.param vdrain=3
vd d 0 pwl(0 0 1n 0 2n {vdrain})
vg g 0 1.2
xn d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 10p 3n
.endc
.end
