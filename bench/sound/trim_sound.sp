Nitvox trim with sound: a 1 kHz tone at the source during the offset search
.include spice/nitvox_chain.spice
.include spice/nitvox_top.spice
.include bench/top_fixture.inc

* 50 kHz clock and reset, 5 ns edges, both starting search_delay late; the clock stops
* after the search
.param search_delay=0
.include build/bench/clock.inc

* This row runs at typical alone, where the fixture's low pivot floor saves no time, so the
* deck keeps ngspice's default. With the fixture's 1e-15 the case with the last strobe on
* the tone's peak stopped with "timestep too small" 11 ns into a strobe (design notes).
.options gmin=1e-15 pivtol=1e-13

* 5 mV peak at 1 kHz at the source, a tenth of the THD level, during the whole search. The
* tone starts at a zero crossing: the operating point charges C_MCM to the source's value at
* t = 0, so a tone started anywhere else carries a DC step of k times that value into MIC,
* and the search would trim the step as well. With phase 0 and no delay the tone adds +0.43,
* +0.97, +0.88, +0.43, -0.19 and -0.64 of its peak at the strobes (70, 210, 330, 430, 530
* and 610 us). A search_delay of 640 us moves the last strobe onto the tone's peak (phase 0)
* or its trough (phase 180), where the smallest step is decided.
.param tone_phase=0
vsrc src 0 sin(0 5m 1k 0 0 {tone_phase})
.tran 1u {1800u + search_delay} 0 2u

* The offset after the search is the mean over one whole tone period, which holds no tone.
.control
run
let vd = v(outp) - v(outn)
meas tran t_reset when v(rst_n)=0.5 rise=1
meas tran t_done when v(done)=0.5 rise=1
let mean_from = t_done + 150u
let mean_to = t_done + 1150u
meas tran after_v avg vd from=$&mean_from to=$&mean_to
let sound_offset_after_mv = 1000 * abs(after_v)
let code = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / v(vddl)
let code_at = t_done + 150u
meas tran sound_final_code find code at=$&code_at
print sound_offset_after_mv sound_final_code
.endc
