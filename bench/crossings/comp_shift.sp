Nitvox comp_shift: strobe up through nitvox_lsup, a decision of each sign, down through nitvox_lsdn

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* strobe from the SAR's 1.2 V domain, 5 ns edges through 50 Ohm, high from 100 to 500 ns and 1100 to 1500 ns
vstrobe strobe_drive 0 pulse(0 {vddl} 100n 5n 5n 395n 1u)
rstrobe strobe_drive strobe 50

* comparator inputs at 1.2 V, +2 mV differential for the first strobe and -2 mV for the second.
* The filter buffers drive them through about 1 kOhm into the 2 pF of the next stage.
vcm cm 0 1.2
vdiffp inp_drive cm pwl(0 1m 600n 1m 605n -1m)
vdiffn cm inn_drive pwl(0 1m 600n 1m 605n -1m)
rinp inp_drive inp 1k
rinn inn_drive inn 1k
cloadp inp 0 2p
cloadn inn 0 2p

* strobe up, comparator and decision down, wired as in nitvox_top
xlss vddl vdd 0 strobe strobeh strobehn nitvox_lsup
xcomp vdd 0 inp inn strobeh q qn nitvox_comp
xlsd vddl 0 qn decision nitvox_lsdn
cwire_strobeh strobeh 0 50f
cwire_decision decision 0 20f

* the SAR gate that reads the decision, its other input held high
xread read decision vddl vddl 0 sg13g2_nand2_1

* a second up-shifter for the DC trip point, with a trim bit's load
vtrip trip 0 0
xlstrip vddl vdd 0 trip triph triphn nitvox_lsup
cwire_triph triph 0 50f

* The NOR latch is symmetric, so the operating point can stop at its midpoint. It starts
* with the decision low, so the first strobe must flip it.
.ic v(q)=0 v(qn)={vdd}

.control
tran 0.05n 2u 0 0.05n
let half_vdd = v(vdd)[0] / 2
let half_vddl = v(vddl)[0] / 2

* start state
meas tran q_start_v find v(q) at=0
meas tran qn_start_v find v(qn) at=0

* decisions, read with the strobe high and again while the latch holds
meas tran dec_pos_v find v(decision) at=480n
meas tran dec_pos_hold_v find v(decision) at=1050n
meas tran dec_neg_v find v(decision) at=1480n
meas tran dec_neg_hold_v find v(decision) at=1990n
let decision_pos_ok = (dec_pos_v gt half_vddl) and (dec_pos_hold_v gt half_vddl)
let decision_neg_ok = (dec_neg_v lt half_vddl) and (dec_neg_hold_v lt half_vddl)

* up-shifter delay, 50% of VDDL to 50% of VDD
meas tran lsup_rise_s trig v(strobe) val=half_vddl rise=1 targ v(strobeh) val=half_vdd rise=1
meas tran lsup_fall_s trig v(strobe) val=half_vddl fall=1 targ v(strobeh) val=half_vdd fall=1
let lsup_rise_ns = 1e9 * lsup_rise_s
let lsup_fall_ns = 1e9 * lsup_fall_s

* comparator, strobe at VDD/2 to its latch output
meas tran comp_pos_s trig v(strobeh) val=half_vdd rise=1 targ v(q) val=half_vdd rise=1
meas tran comp_neg_s trig v(strobeh) val=half_vdd rise=2 targ v(q) val=half_vdd fall=1
let comp_pos_ns = 1e9 * comp_pos_s
let comp_neg_ns = 1e9 * comp_neg_s

* down-shifter delay, 50% of VDD to 50% of VDDL
meas tran lsdn_rise_s trig v(qn) val=half_vdd fall=1 targ v(decision) val=half_vddl rise=1
meas tran lsdn_fall_s trig v(qn) val=half_vdd rise=1 targ v(decision) val=half_vddl fall=1
let lsdn_rise_ns = 1e9 * lsdn_rise_s
let lsdn_fall_ns = 1e9 * lsdn_fall_s

* whole path, strobe at the SAR to decision at the SAR
meas tran path_pos_s trig v(strobe) val=half_vddl rise=1 targ v(decision) val=half_vddl rise=1
meas tran path_neg_s trig v(strobe) val=half_vddl rise=2 targ v(decision) val=half_vddl fall=1
let path_pos_ns = 1e9 * path_pos_s
let path_neg_ns = 1e9 * path_neg_s

* down-shifter overshoot past its rails, as magnitudes
meas tran dec_max_v max v(decision)
meas tran dec_min_v min v(decision)
let lsdn_over_mv = 1000 * abs(dec_max_v - 2 * half_vddl)
let lsdn_under_mv = 1000 * abs(dec_min_v)

* current drawn with the strobe low, both decisions held
meas tran idle_vdd_a avg i(vdd) from=1.7u to=1.95u
meas tran idle_vddl_a avg i(vddl) from=1.7u to=1.95u
let idle_vdd_na = 1e9 * abs(idle_vdd_a)
let idle_vddl_na = 1e9 * abs(idle_vddl_a)

print q_start_v qn_start_v decision_pos_ok decision_neg_ok
print lsup_rise_ns lsup_fall_ns comp_pos_ns comp_neg_ns lsdn_rise_ns lsdn_fall_ns path_pos_ns path_neg_ns
print lsdn_over_mv lsdn_under_mv idle_vdd_na idle_vddl_na

* DC trip point of the up-shifter, swept up and then down, since the latch has some hysteresis
set half_vdd = "$&half_vdd"
let vddl_v = 2 * half_vddl
set vddl_v = "$&vddl_v"
dc vtrip 0 1.4 1m
meas dc lsup_trip_up_v when v(triph)=$half_vdd rise=1
set trip_up = "$&lsup_trip_up_v"
dc vtrip 1.4 0 -1m
meas dc lsup_trip_down_v when v(triph)=$half_vdd fall=1
let lsup_trip_up_v = $trip_up
let lsup_trip_up_frac = lsup_trip_up_v / $vddl_v
let lsup_trip_down_frac = lsup_trip_down_v / $vddl_v
print lsup_trip_up_v lsup_trip_down_v lsup_trip_up_frac lsup_trip_down_frac
.endc
