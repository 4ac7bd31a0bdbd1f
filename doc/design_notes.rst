Design notes
============

Short records of what failed during design, why, and what was done about it. Figures are
schematic simulations at the corner named, from the run given.

Standard-cell flops lose their state in ngspice on slow clock edges
--------------------------------------------------------------------

The first gate-level run of the SAR (kit standard cells, 50 kHz clock with 5 ns edges through
50 Ohm) reached DONE after two clock edges with a wrong code. A three-flop toggle chain on the
same clock did not toggle at all with a 1 us step limit, and still missed edges with 10 ns.
ngspice does not shorten its step on its own through a slow input edge of these models, and
with steps near a nanosecond the master and slave latches of ``sg13g2_dfrbpq_1`` both look
transparent. With a 50 ps edge the same chain toggled correctly, because the corner of the
source is a breakpoint and the step restarts small there.

Fix: the testbench clock and reset keep their 5 ns edges, but are written as PWL sources with
a corner every 0.5 ns across each edge and a few short steps after it (``scripts/clock_pwl.py``
writes ``build/bench/clock.inc``). The toggle chain then counts correctly with a 2 us step
limit elsewhere. With 1 ns corners it still missed edges, so the margin is not large.

SAR counter skipped states with the clock pin on every flop
-----------------------------------------------------------

In the same runs the hold counter stepped by two, and the second synchroniser flop took its
input on the same edge as the first. All 16 flops hung directly on the clock pin, whose 5 ns
edge crosses their input thresholds at different times. Synthesis now inserts an
``sg13g2_buf_4`` clock buffer (``clkbufmap`` in the Makefile), so the flops see a sharp edge.
The runs that showed the fault had both this and the step problem above, and the two fixes
were not tried apart.

Wrong SAR decision from a latch upset in trapezoidal steps
----------------------------------------------------------

In the first sign-off run, one of the eight mismatch samples at typical (seed 5, 92 mV of
untrimmed offset) ended at code 15 with 164 mV left, and another at 23 mV. The comparator
had decided correctly (Q low with the output at -155 mV), but about 11 ns after the clock
edge, when the decision reached the D input of the TRIM4 flop, the flop's closed master latch
flipped within one 0.66 ns trapezoidal step and the bit was cleared. The same seed with gear
integration keeps the bit and ends at code 26 with 7.7 mV. Second-order gear then stopped
seven of the 24 trim runs of the next sign-off run with "timestep too small", five of them in
the well diode at MIC (see below) and two at a clock edge. Backward Euler (gear with
``maxord=1``) ran every one of the failing seeds to the end, with the same codes where the
other methods also finished, so the configuration now sets it. It costs about 1.6 times the
run time of second-order gear. The whole-circuit decks first added ``noopiter``, because with
gear the transient operating point was found only by gmin stepping (replaced since, see
below). The testbench clock also got 1 ns corners through the first 20 ns after each rising
edge, where the strobe shifter, the comparator and the decision switch.

Tightening ngspice's truncation-error tolerance (``trtol=1``) instead of adding corners made
plain 5 ns edges work in a three-flop chain, but the whole circuit then stopped with
"timestep too small" in the diode of the follower pair's isolated well, so it is not used.

Operating point after a code change
-----------------------------------

The psrr and noise decks step through codes 0, 32 and 63 with ``alterparam`` and ``reset``.
At slow_cold the operating point of one code in three failed (gmin and source stepping both
gave up) and ngspice fell back to a transient operating point with MIC near 0.3 V, which is
not a DC solution; its AC figures read -36 dB of supply rejection and 1.1e4 uV/rtHz. Which
code failed moved with small changes to the deck. Each up-shifter is a latch, so the chain
fixture gives a ``.nodeset`` for both latch nodes of every shifter from the code, and the
signal path a guess at VCM. That alone still left one code failing. The direct Newton solve
needs more than ngspice's default 100 iterations here (the poly resistors' inner nodes and
the TOhm divider); with ``itl1=1000`` every code converged at all three corners in op runs
of the chain alone (codes 0, 32 and 63, nominal circuit), and the decks now set it. In the
first CI run of 2026-12-24 (3871 s) every code of the noise, span and psrr decks converged at every corner
and sample (supply rejection 73.8 dB or more, noise 0.40 uV/rtHz or less).

Divider noise and the VCM reference
-----------------------------------

The VCM divider was first built from 100 kOhm rppd units, and the VCM path alone gave
0.078 uV/rtHz against its share of about 0.05. Its units are now 12.5 kOhm (24 uA from
VREF), which gives 0.048 to 0.050 uV/rtHz. The 5 pF at the tap cannot filter the tap
resistance's own noise at audio, so it only stops reference noise and kickback.

At fast_hot the MOS divider gives 0.317 uV/rtHz at VF, about 0.37 at the source, against the
plan's 0.33. r_DS is on target (3.3 GOhm), so the plan's estimate assumed a smaller
subthreshold slope factor than the kit's PMOS has. The sum still sits well below 0.8 uV/rtHz.

Well of the divider device below the tap
----------------------------------------

The kit's plain n-well diode is ``ddnwpsub``, but the sign-off accepts only the kit devices
on its own list, which holds ``isolbox`` and not ``ddnwpsub``. So the n-well of the device
whose source is MIC was first modelled by ``isolbox`` with its inner p-well shorted to the
well. ngspice's gmin current through the well junctions pulled MIC down, by 5.6 mV at
slow_cold with gmin at 1e-15 S and by 21.5 mV with all eight wells modelled, so only the well
on MIC was kept. In the whole-circuit runs that well then caused most of the "timestep too
small" stops (five of seven failed trim runs of the second sign-off run, at the operating
point or 11 ns after a strobe), because the series resistance of its inner diodes adds an
internal node beside a TOhm node. The diode is now left out and its junction capacitance
(about 10 fF for 2.2 um x 8.4 um, from the kit's well-to-substrate data) is added to the
wiring estimate at MIC, which becomes 30 fF. Cp2 reads 42.4 fF at typical. Extraction will
return all the wells as capacitance, and Cp2 is expected near 66 fF, still under the 100 fF
limit.

Comparator offset with a strong-inversion input pair
----------------------------------------------------

The first StrongARM sizing ran its input pair in strong inversion at 190 uA and gave 8.6 mV
sigma of offset over 8 seeds, against the 3 mV sigma that the residual budget allows. The
tail now sets 20 to 30 uA and the wide pair (20/1 um) sits near weak inversion, so the
integration gain hides the latch mismatch: 1.78 mV sigma at typical, 1.68 at slow_cold and
2.05 at fast_hot (8 seeds each, block bench with the strobe through nitvox_lsup). The NOR
latch carries a ``.nodeset`` and ``.ic`` on Q, because one early sample came up at the
latch's midpoint in the operating point and then stopped with "timestep too small". They
only steer the simulator; in silicon the first strobe sets the latch.

Down-shifter overshoot (open)
-----------------------------

nitvox_lsdn is one hv inverter on VDDL. The fast VDD-level edge at its input couples through
Cgd and overshoots the output by 160 to 210 mV above VDDL and 100 to 180 mV below VSS for
under a nanosecond, over the corners. Narrower devices (0.3/0.6 um) brought it down from
260 mV. The flop it feeds samples the decision 10 us later, so the SAR is not affected, but
the overshoot stresses the standard-cell input. A buffered version (a small hv inverter on
VDD ahead of it to slow the edge) is the planned fix.

Shifters at their own worst supply pairs
----------------------------------------

nitvox_lsup was run at mos_sf, 0 C, VDDL 1.08 V, VDD 3.6 V and at mos_fs, 27 C,
VDDL 1.32 V, VDD 3.0 V (block bench, bit 5 into the real DAC and the strobe copy into the
real comparator). Its DC trip point stays between 0.46 and 0.54 of VDDL and its delay at or
below 3.8 ns everywhere (slow_cold worst), so the strobe is never lost. Output inverters on
VDD keep the cross-coupled pair (0.3/2 um) from driving the load, and the cell draws no
static current. nitvox_lsdn's delay stays below 0.56 ns at the same pairs.

Follower pair well stopped slow_cold samples
--------------------------------------------

The follower's input pair sat in a well modelled by ``isolbox`` with its inner p-well and its
n-well both on the common source, which ties both ends of the inner diode to one node. In a
CI run the transient operating point of trim samples 3 and 4 at slow_cold stopped with
"timestep too small" in that diode. Since ``ddnwpsub`` is not accepted by the sign-off (see
above), the well is now its junction capacitance on the common source, 60 fF for 16 um x
40 um at the 2 V that node sits at (the kit's area and sidewall data give about 100 fF at
0 V); its leakage, femtoamperes against the 6 uA tail, is left out. This stands on the
pending list with the sign-off's device list as the reason. The 16 um x 40 um is the size
the schematic carried before, and it is too small: the pair is two single-finger devices
60 um wide, so their well is at least about 64 um x 12 um, which gives about 75 fF at 2 V
from the same data. The schematic's 60 fF is about 20% low on a node driven by the cascoded
tail; the drawn nitvox_icb and its extraction will set the value, and the schematic figures
above were not rerun with 75 fF.

With this change alone, the operating point of a different set of slow_cold samples (3 and 8)
failed every stepping method, and sample 7 stopped with "timestep too small" 70 us into the
run. The whole-circuit decks had skipped the direct Newton solve (``noopiter``) and gone
straight to gmin stepping. Letting the direct solve run 1000 iterations first, after which
gmin stepping takes over from where it stopped, reached the operating point in all 24
mismatch runs at the three corners (4 us runs of the whole circuit). In the first CI run of
2026-12-24 (3871 s) all 24 trim runs, the three main runs and the two runs with sound then finished,
with 8.6 mV as the worst offset after trim (slow_cold sample 7).

A tone started off its zero crossing steps MIC
----------------------------------------------

The first run of the trim case with sound (5 mV peak at 1 kHz, phase set so that the tone
peaked at the last strobe, typical, nominal circuit) ended at code 32 with 53.3 mV of offset,
averaged over one whole tone period after DONE. Most of it was the bench: the operating point
charges C_MCM to the source's value at t = 0 (-3.85 mV), so the tone then swings about a mean
that sits k x 3.85 mV = 3.4 mV above the divider tap at MIC, about 40 mV at the output, and
the 2 Hz high-pass takes seconds to remove it. The search trimmed that step together with the
tone. The bench now starts the tone at a zero crossing (phases 0 and 180), where the
operating point is the tone's own steady state, and gives up the alignment of the peak with
the last strobe; with phase 0 the second strobe, which decides the 16-code step, sees 0.97 of
the peak. In the first CI run of 2026-12-24 (3871 s; typical, nominal circuit, schematic) phase 0 ended at
code 31 with 2.3 mV, the code of the quiet search, and phase 180 at code 32 with 13.5 mV, one
code off and under the 25 mV limit. The review's alignment needs the search to start about
0.64 ms later, so that the tone can begin at a zero crossing, and is still open.

Trim runs timed out in the second CI run
----------------------------------------

The second CI run of 2026-12-24 (4465 s) stopped five of the eight slow_cold trim runs at the
bench's 25-minute time-out; the three that finished took 23 to 24 minutes, against 19 to 23
in the first run. The cause is the length of a slow_cold whole-circuit transient with eight
runs sharing the machine. The time-out is now 45 minutes. The eight slow_cold trim runs were
repeated on their own in a fresh clone and finished within 1775 s with the figures of the
first run (schematic, 0.59 to 8.58 mV after trim); the whole CI was not rerun after the change.

