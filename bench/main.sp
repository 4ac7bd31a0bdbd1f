Nitvox main: calibrate from a quiet start, then amplify a 20 mV peak 1 kHz tone
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
.include bench/top_fixture.inc

* 50 kHz clock and reset, 5 ns edges, both starting search_delay late; the clock stops
* after the search
.param search_delay=0
.include build/bench/clock.inc
.options gmin=1e-15

* The tone starts at its peak at 0.8 ms, after DONE; the gain is fitted over 1 to 3 ms.
vsrc src 0 sin(0 20m 1k 0.8m 0 90)

.control
tran 1u 3.02m 0 2u
let vd = v(outp) - v(outn)
meas tran t_reset when v(rst_n)=0.5 rise=1
meas tran t_done when v(done)=0.5 rise=1
meas tran after_v avg vd from=760u to=780u
let offset_after_mv = 1000 * abs(after_v)
let search_us = 1e6 * (t_done - t_reset)
let code = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / v(vddl)
meas tran final_code find code at=780u
print offset_after_mv search_us final_code
wrdata main_out.txt vd
.endc
