Nitvox trim_search: one offset search from a quiet operating point, written for the datasheet
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
.include bench/top_fixture.inc

* 50 kHz clock and reset, 5 ns edges, both starting search_delay late; the clock stops
* after the search
.param search_delay=0
.include build/bench/clock.inc
.options gmin=1e-15
vsrc src 0 dc 0

* RST_N rises at 25 us; DONE comes 31 clock edges later, near 630 us.
.control
tran 1u 790u 0 2u
let vd = v(outp) - v(outn)
meas tran t_reset when v(rst_n)=0.5 rise=1
meas tran t_done when v(done)=0.5 rise=1
meas tran before_v avg vd from=15u to=24u
let settle_from = t_done + 130u
let settle_to = t_done + 150u
meas tran after_v avg vd from=$&settle_from to=$&settle_to
let offset_before_mv = 1000 * abs(before_v)
let offset_after_mv = 1000 * abs(after_v)
let search_us = 1e6 * (t_done - t_reset)
let code = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / v(vddl)
meas tran final_code find code at=780u
print offset_before_mv offset_after_mv search_us final_code

* curves for scripts/plots.py, in the run folder
let strobe = v(xtop.strobe)
let done = v(done)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata trim_search.txt vd strobe done trim0 trim1 trim2 trim3 trim4 trim5 vddl
.endc
