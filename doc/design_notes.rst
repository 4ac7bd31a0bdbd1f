Design notes
============

Short records of what failed during design, why, and what was done about it. Figures are
simulations at the corner named, from the run given. Before nitvox_icb was drawn every block
was simulated as its schematic. Then every chain and whole-circuit run simulated the input
block extracted from its layout (capacitance only) and every other block as its schematic,
so the figures of the run time section from the profile runs on are of that kind. Since the
last four sections below, the S2D, the gain stage, the filter and the bias block are
extracted as well.
The SAR's own figures come from logic simulation and from its OpenROAD flow.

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
a corner every 0.5 ns across each edge (``scripts/clock_pwl.py`` writes
``build/bench/clock.inc``). The toggle chain then counts correctly with a 2 us step limit
elsewhere. With 1 ns corners it still missed edges, so the margin is not large. Since then
the 0.5 ns corners cover only the part of each edge where the SAR's clock buffer switches,
which saves time points (see the run time section below).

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
edge, where the strobe shifter, the comparator and the decision switch. Second-order gear was
later tried once more and given up, and the extra corners were dropped for a while and then
restored (see the run time section below).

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
internal node beside a TOhm node. The diode was then left out and its junction capacitance
(about 10 fF for 2.2 um x 8.4 um, from the kit's well-to-substrate data) added to the
wiring estimate at MIC, which became 30 fF, and Cp2 read 42.4 fF at typical. The drawn block
replaced that estimate (see the section on extraction below).

Comparator offset with a strong-inversion input pair
----------------------------------------------------

The first StrongARM sizing ran its input pair in strong inversion at 190 uA and gave 8.6 mV
sigma of offset over 8 seeds, against the 3 mV sigma that the residual budget allows. The
tail now sets 20 to 30 uA and the wide pair (20/1 um) sits near weak inversion, so the
integration gain hides the latch mismatch: 1.78 mV sigma at typical, 1.68 at slow_cold and
2.05 at fast_hot (8 seeds each, block bench with the strobe through nitvox_lsup). An early
sample came up at the NOR latch's midpoint in the operating point and then stopped with
"timestep too small", so a start state was put on Q (see the section on the comparator's
start state below).

Down-shifter overshoot
----------------------

nitvox_lsdn is one hv inverter on VDDL. The fast VDD-level edge at its input couples through
Cgd and overshoots the output by 160 to 210 mV above VDDL and 100 to 180 mV below VSS for
under a nanosecond, over the corners. Narrower devices (0.3/0.6 um) brought it down from
260 mV. The flop it feeds samples the decision 10 us later, so the SAR is not affected, but
the overshoot stresses the standard-cell input. A buffered version (a small hv inverter on
VDD ahead of it to slow the edge) was the planned fix.

Those figures came from a block bench that is not kept in the repository, and its load is not
known. The crossing bench (``bench/crossings/comp_shift.sp``, see the crossings below) loads
the decision as ``nitvox_top`` does, with 20 fF of wiring and the SAR's ``sg13g2_nand2_1``, and
reads 13 to 20 mV above VDDL and 21 to 30 mV below VSS at all 16 of its corners. With the load
of the real circuit the overshoot is small, so the buffered version is not built.

Shifters at their own worst supply pairs
----------------------------------------

nitvox_lsup was run at mos_sf, 0 C, VDDL 1.08 V, VDD 3.6 V and at mos_fs, 27 C,
VDDL 1.32 V, VDD 3.0 V (block bench, bit 5 into the real DAC and the strobe copy into the
real comparator). Its DC trip point stays between 0.46 and 0.54 of VDDL and its delay at or
below 3.8 ns everywhere (slow_cold worst), so the strobe is never lost. Output inverters on
VDD keep the cross-coupled pair (0.3/2 um) from driving the load, and the cell draws no
static current. nitvox_lsdn's delay stays below 0.56 ns at the same pairs. The crossing bench below measures
both edges from 50% to 50% and reads the up-shifter's rising edge at up to 2.2 ns and its
falling edge, which only ends the strobe, at up to 6.2 ns (slow_hot); the down-shifter rises
in up to 3.9 ns from qn at VDD/2.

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
The changes in the section on run time below took the slow_cold runs down to the length of the
others, and the time-out is back at 30 minutes.


Run time of the whole-circuit transients
----------------------------------------

The first CI runs took 64 to 74 minutes on 8 cores, 472 core-minutes, and the 24 trim runs
were 318 of them. We profiled single trim runs with ``rusage all`` (``signoff sim
signoff/nitvox.toml trim --samples 0``, schematic, one run alone unless said otherwise) and
changed one thing at a time:

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Time points
     - Iterations
     - Run (s)
   * - first cut: backward Euler, 40 clock periods, 1 ns corners after each edge
     - typical
     -
     -
     - 487
   * - second-order gear, clock stopped after 32 periods
     - typical
     - 8,611
     - 28,715
     - 239
   * - and no corners after the edges
     - typical
     - 5,814
     - 22,585
     - 223
   * - and the KLU solver
     - typical
     - 5,800
     - 22,678
     - 174
   * - gear, 32 periods, default solver (samples 1 and 2, three runs at once)
     - slow_cold
     - 8,476 and 8,627
     - 26,803 and 27,653
     - 822 and 876
   * - gear, 32 periods, no corners after the edges, KLU (samples 1 and 2)
     - slow_cold
     - 5,721 and 5,803
     - 20,679 and 21,315
     - 156 and 156

Every variant ended at the same codes (31 at typical, 33 and 23 for the two slow_cold
samples), with the offset after trim within 0.3 mV. The clock had run on for eight periods
after DONE, and every clock edge costs about 170 time points, so the generated clock now
stops after the 32nd period. The SAR is unchanged, DONE still rises on the 31st edge after
RST_N, and the host may stop the clock once DONE is high. At slow_cold the default sparse
solver spent 435 s of a 737 s transient factoring the matrix, against 33 s at typical. Some
diagonal entries of the cold circuit fall below ngspice's default pivot floor (``pivtol``,
1e-13), so the solver pivots off the diagonal and the factors fill in. On the first 150 us of
slow_cold sample 1 (extracted input block, second-order gear) the factoring took 66 s with
the default floor, 7.8 s with ``pivtol=1e-20`` and 2.8 s with KLU, and the whole run 201 s,
68 s and 52 s.

KLU and second-order gear did not hold up in the sign-off runs that followed, with all 24
trim samples, the main runs and idd. Seven to nine of the 32 whole-circuit runs stopped in
each of two runs. At slow_cold KLU found the matrix singular in the operating point of four
samples, and gmin and source stepping both failed. The others stopped with "timestep too
small" (a step of 2.5e-18 s) 1.5 to 4 ns into a clock edge, where the SAR's clock buffer
switches. We reran the failing runs' own decks with one change at a time. Second-order gear
with the default solver still stopped (fast_hot sample 1, at 190 us), as did backward Euler
with KLU (typical sample 6, at 260 us), and dropping the PWL delay of the clock changed
nothing. Backward Euler with the default solver and ``pivtol=1e-20`` finished all six decks
that we tried (typical sample 6, fast_hot samples 1 and 6, slow_cold sample 2, and two of
them again with the 1 ns corners after the edges, which gave the same codes to 0.1 mV). Each
took about 6.3 minutes with six running at once. The next sign-off run with that set-up
(2482 s, 304 core-minutes) finished 31 of the 32 whole-circuit runs. fast_hot sample 7
stopped 11 ns after the rising edge at 210 us, inside the window that the 1 ns corners after
each edge had covered, where the strobe shifter, the comparator and the decision switch. Its
own deck finished with those corners back (code 38, 0.14 mV) and also with the default pivot
floor and no corners (code 38, 0.14 mV). The corners went back into the generated clock, which
costs about 9% (416 s against 383 s for typical sample 6). The sign-off run after that
stopped slow_cold sample 5 at 70.02 us, 20 ns after the first strobe, a sample that the run
before had finished. Its own deck stopped at the same point with ``itl4=50``, so more Newton
iterations a step do not help, and it finished with the default pivot floor, with a floor of
1e-15, and with a few other small changes (``reltol=5e-4``, ``trtol=3``, or the extracted
block's floating node removed). Each stop so far came with a solver that accepts very small
pivots (KLU, or ``pivtol=1e-20``) or with second-order gear, and the default floor with
backward Euler stopped none of about 60 whole-circuit runs in the first two CI runs. So the
whole-circuit decks keep the default floor and pay for the slow factoring at slow_cold. A
floor of 1e-15 kept the fast ordering (184 s against 165 s with 1e-20 for the first 130 us of
that sample) and finished it, but it has not been run over every sample, and it is the next
step for the run time.

The default floor did not hold either. In the final CI run of this set-up fast_hot sample 7
stopped with "timestep too small" 11 ns into the first strobe (70.011 us, trouble at the bias
block's reference node), the sample whose own deck had finished with the 1e-20 floor and the
corners, and with the default floor without the corners (code 38 with 0.14 mV both times).
The fast_hot main run stopped the same way 11 ns after the strobe at 210 us. ngspice is
deterministic here (slow_cold sample 5 stopped at the same 70.0206 us in the sign-off run and
in its own deck), so the same deck stops at the same point in every run on this machine. So the stops are not the pivot floor's alone: each set-up
tried so far stops one or two of the 32 whole-circuit runs somewhere, always within about
20 ns of a clock or strobe edge, and more Newton iterations a step do not help. The rows that
such a run feeds stay on the pending list with the sample named, until the cause is found.
Candidates are the extracted block's floating resistor-body node (tied to ground through
1e15 Ohm), which is new since the first cut, and the standard cells' switching inside one
solver step.

The psrr bench also solved an operating point for each of its twelve ac analyses. It now
sweeps 1 kHz to 100 kHz in one analysis for each source, six operating points in all (48 s at
typical for one run alone).

We then counted where the time points of a run fall. In the first 130 us of typical sample
6 (backward Euler, default floor, 2,450 time points and 7,664 iterations), each rising edge
took about 92 time points within its 5 ns and 96 more in the 20 ns of 1 ns corners after it,
and each falling edge about 70. ngspice restarts its step at a tenth of the next segment
after every breakpoint, so each 0.5 ns corner costs several steps whether or not anything
switches there. The SAR's clock buffer switches when CLK is at 59 to 70% of VDDL on a rising
edge and at 35 to 47% on a falling one (typical, slow_cold and fast_hot, one sample), and a
later review measured 54 to 72% and 32 to 49% for the buffer's whole output transition over
eleven process, temperature and VDDL combinations. The generated clock now keeps its 5 ns
straight-line edges but has 0.5 ns corners only from 40% to 100% of a rising edge and from
30% to 80% of the time of a falling one, and no corners after the edges. The first 130 us
then took 1,791 time points and 6,280 iterations, and with a pivot floor of 1e-15 the
factoring time fell from 30.7 s to 17.8 s. A normal clock period now costs about 160 time
points, a period with a strobe about 300. At slow_cold (sample 5, whole trim run) the floor
of 1e-15 finished in 13.9 minutes, where the same deck with the default floor had not
finished after 23 minutes and was stopped. The operating point of the whole circuit takes
3,000 to 3,800 iterations (1,000 direct ones, then dynamic gmin stepping), more than the
first 50 us of the transient, and nodesets on the chain and the shifters did not shorten
it. The chain benches solve the same kind of operating point, and the lower floor brings
one at slow_cold from 47.8 s to 19.4 s with the same 3,556 iterations, so the chain fixture
sets it too.

The idd bench ran a whole search to read the rail current after it. It now holds the clock
and RST_N low, so the SAR stays in reset at code 32, and reads the current over 60 to 100 us
(0.7 minutes). The DAC steers a fixed total and the shifters and the comparator draw no
static current in a latched state, so the result is the same 0.6544 mA as after the search
(typical, extracted input block, in the sign-off run of the working tree below).

A sign-off run of the working tree with these changes (backward Euler, ``signoff run
signoff/nitvox.toml -j 8`` with other simulations on the machine, 47 minutes and 317
core-minutes) finished 30 of its 32 whole-circuit runs, among them fast_hot trim sample 7
(0.14 mV) and the fast_hot main run, which the run before had stopped. The seven typical
samples that finished ended at the codes that the old clock gave them (23, 34, 32, 29, 41, 37
and 32). Typical trim sample 4 stopped 11 ns into the
strobe at 530 us, and the trim_sound case with a delay of 640 us and phase 180 11 ns into the
strobe at 850 us. ngspice named the IBIAS node and the VREF node. The IBIAS pin was an ideal
current source with nothing but the bias block's gates on it, and both failing decks finished
with a 1 pF capacitor from IBIAS to ground (the pin's pad, ESD and bond capacitance), with no
other change. Typical sample 4 also finished with the default floor. All fixtures now carry
the pin capacitance.

Second-order gear was tried once more with the new clock, the lower floor and the pin
capacitance, in a sign-off run of a copy of the configuration. It halved the typical trim
runs (4.0 to 4.9 minutes each with eight at once), and the eight typical samples finished,
seven of them at the codes of backward Euler and sample 1 at code 24 (9.9 mV) instead of 23
(6.8 mV). But four of the eight fast_hot samples stopped with "timestep too small" 3 ns into
a clock edge (at 100, 230, 270 and 590 us), and slow_cold sample 2 ended with 29.2 mV left,
where backward Euler leaves 5.4 mV, which points to a flop that lost its state. The run was
stopped there, and the configuration keeps backward Euler.

The CI run of the set-up with the pin capacitance (2541 s, 302 core-minutes) finished all
24 trim runs and the three main runs, among them typical sample 4 (0.55 mV). The trim_sound
case with a delay of 640 us and phase 0 stopped 12 ns into its first strobe (710.012 us),
where the sign-off run before had finished it, with ngspice naming VREF. Its own deck
finished with a 1 pF capacitor on VREF, with the default pivot floor, and with both. So each
change to a whole-circuit deck moves these stops to other runs, one or two in 32. A pin
capacitance or a pivot floor is not the cause, only a perturbation, and the cause is still
not found. The decks were left as they ran, so that the next run repeats the same results,
and the trim_sound row is on the pending list with that case named. The CI run that
followed (2528 s, 295 core-minutes) gave every whole-circuit figure of that run again, and
stopped the same case at the same 710.012 us.

Operating points from starting guesses
--------------------------------------

CI still took 31.5 minutes after the changes above (1876 and 1891 s). Every run in this
section simulates nitvox_icb extracted and the other blocks as their schematics, with the
SAR as standard cells. Profiled with ``rusage all`` (typical trim sample 1 and psrr sample
1, own decks of a ``signoff sim`` run, with other simulations on the machine), the whole
circuit's operating point took 3,146 Newton iterations (the 1,000 direct ones of ``itl1``,
then 2,146 of dynamic gmin stepping down to 1e-15), 29 s of a 431 s run, and the psrr run's six operating points took 6,758 iterations, nearly all of
its 59 s; its twelve ac sweeps took 0.1 s. Started from every node's own voltage (844
nodes, ``.nodeset``) the whole circuit's operating point took 13 iterations. Guesses for
only the chain, only the SAR or only the bias block left it at 3,180 to 3,260, so a guess
has to cover every node. Typical guesses served fast_hot (41 iterations) and another
typical sample (27), but at slow_cold, 0.3 V lower, the direct solve gave up again, so the
guesses are taken at each corner. Per-corner guesses served mismatch samples 1 to 3 at every
corner in 15 to 49 iterations, and slow_cold sample 2 in 743.

The solution moved within ngspice's tolerances only: at typical sample 1 MIC by 0.2 uV and
the output by 2 uV, at slow_cold sample 1 MIC by 13 uV and the output by 0.16 mV, where the
voltage tolerance is reltol 1e-3 of about 1.2 V. A tighter solve (reltol 1e-5, vntol 1e-8)
did not converge within 42,000 iterations, so neither start is the more accurate. The psrr
figures of typical sample 1 agreed to seven digits.

The first CI run with guesses in both fixtures (1268 s in all) stopped two of its 24 trim
runs with "timestep too small" 10 ns into a strobe: typical sample 5 at 210.010 us, naming
IBIAS, and typical sample 7 at 610.011 us, naming the gain stage's summing node. This is the
stop described above, moved by the new start to other samples. Sample 5's own deck stops at
the same time. Over its last accepted steps the comparator's NOR latch is half switched (Q
from 1.80 to 1.51 V, QN from 0.16 to 0.32 V over the last three points, 7 to 56 ps apart)
while the StrongARM's outputs are still regenerating near 1.83 V, and IBIAS has not moved
(0.875334 V), so the node that ngspice names is not where the circuit moves. The same deck
finished with one option changed at a time (``abstol=1e-11``, ``vntol=1e-5``,
``rshunt=1e15``, ``pivrel=1e-2``, or the default pivot floor) and stopped again with
``itl4=50``; a run with ``chgtol=1e-16`` was slower, was stopped unfinished and gave no
result. None of these is known to remove the cause, so the whole-circuit fixture keeps
ngspice's own start, with which its decks are the ones of the CI runs that finished, and
only the chain fixture takes the guesses (``bench/nodeset_chain.inc``, written by
``scripts/nodeset.py`` from ``make nodesets``). A chain node that moves by more than 20 mV
between codes 0, 32 and 63 or with the half unit gets no guess, and the hand-written guesses
for the up-shifters' latches and the signal path stay. The chain fixture's operating point
now takes 7 to 18 iterations a code.

The CI run of this set-up (``.ci/run`` in a fresh clone, 1457 s, 179 core-minutes, of which
psrr took 4 against 29 before) finished all 31 whole-circuit runs and gave every figure of
the CI runs before to the digits in the README but three, which moved within the operating
point's tolerance: the span at slow_cold by 0.85 mV above the mid code and 0.3 mV below it,
each the difference of two operating points, and THD at typical from 0.000902 to 0.000903%.
The next two CI runs, of commits that changed documents only, gave the same figures but took
1846 s and 1930 s (228 and 235 core-minutes): every whole-circuit run took 28 to 35% longer
with nothing else on the machine, so the machine's speed varies that much between runs. The stop at a strobe
is still not understood; the whole-circuit fixture is left as it ran, and a shorter CI
needs that cause found first, so that the whole-circuit fixture can take the guesses too.

One candidate was tried after these runs. With the sparse solver's relative pivot threshold
raised from 1e-3 to 1e-2 (``pivrel``), the three decks known to stop finished, each run
alone: typical trim samples 5 and 7 with the guesses (codes 30 and 37, with 0.42 and 6.48 mV,
where the runs without the guesses end at codes 30 and 37 with 0.43 and 6.51 mV), and the
trim_sound case with a delay of 640 us and phase 0 at the fixture's pivot floor of 1e-15,
which had stopped at 850.011 us (code 32, 13.10 mV, against 13.08 mV at the deck's floor of
1e-13). A CI run with the guesses and the threshold both in the whole-circuit fixture then
stopped slow_cold trim sample 2 in its operating point ("Transient op failed, timestep too
small", naming CLK), the sample whose operating point had needed 743 iterations from the
guesses. That run was stopped there, and the fixture went back to what it was, so the last
CI runs above stand; the CI run after it, of the same decks, took 1922 s and gave the same
figures. Whether the threshold alone, without the guesses, removes the stops at
a strobe has not been run over the 31 whole-circuit runs.

KLU for the whole-circuit decks
-------------------------------

The CI runs above spent 169 to 223 of their 179 to 236 core-minutes in the 31
whole-circuit transients. Every run in this section is a sign-off deck, or a hand run of one:
nitvox_icb extracted (capacitance only), every other block its schematic, the SAR as
synthesised standard cells. A typical trim run (sample 1, sparse solver, ngspice's own start,
profiled with ``rusage all`` beside one other run) took 353 s: 10,113 time points, of which
2,740 were rejected, and 36,303 Newton iterations, with 240 s loading the devices, 56 s
factoring and 11 s solving. 4,599 of its 7,373 accepted points lie within 5 ns of a clock
edge. An edge where only the clock tree switches costs about 75 points, and one with a strobe
or a DAC step 180 to 260. Fewer clock corners do not help. Over the first 250 us, six corners
an edge in place of eight saved 5% of the points, and corners 1 ns apart, or none, stopped
the run with "timestep too small" at 50.0035 us (an up-shifter output) and at 230 us (CLK).

The factoring is the part that a solver can shorten. With KLU and backward Euler (the
earlier KLU runs above were with second-order gear) the first 250 us took 114 s against
169 s. A ``signoff sim`` of all 32 whole-circuit runs with KLU finished 30 of them, but the
operating points of slow_cold samples 1 and 6 failed: KLU found the matrix singular at a PSP
internal node, and every node went to NaN. KLU pivots by a relative threshold alone, where
the sparse solver also has the absolute floor that the cold circuit needs.

Starting guesses avoid most of that path, but KLU can hold a ``.nodeset`` only on a node
whose diagonal matrix entry a device has made ("KLU mode cannot create a new element").
Bisecting the guesses found 48 such nodes, all where only the ends of kit resistors (r3_cmc)
and zero-volt probes meet. In the KLU commit ``scripts/nodeset.py`` found them from the netlists and left
them out, with the host's source nodes and the resistors' thermal nodes; that change went
back with the decks. How well the KLU operating point then converges depends on the guesses
in a way that could not be predicted. The operating point alone was run on the sign-off decks
of slow_cold mismatch seeds 1 to 32:

.. list-table::
   :header-rows: 1

   * - Start
     - Solver
     - Failed seeds
     - Iterations, median and largest
   * - ngspice's own, as in the CI runs above
     - sparse
     - 11, 14 and 26
     - 3,472 and 4,117
   * - guesses regenerated from runs that started at the earlier guesses
     - sparse
     - none
     - 67 and 437
   * - the same guesses
     - KLU
     - 2, 5, 9 and 14
     - 54 and 656
   * - the same guesses
     - KLU, ``pivrel=0.1``
     - none
     - 69 and 839
   * - the guesses generated before (earlier section)
     - KLU
     - none
     - 114 and 4,748
   * - guesses from ngspice's own start with the sparse solver (the set of the CI run below)
     - KLU
     - none
     - 70 and 3,862

So from ngspice's own start 3 of 32 seeds fail at slow_cold, though not the eight that the
sign-off runs. The relative pivot threshold of 0.1 cannot be used: in a sign-off simulation of the
whole-circuit runs it stopped six of the nineteen that had started with "timestep too small" 3.5 ns into
a clock edge (typical samples 1, 5 and 6, slow_cold samples 1 and 4, fast_hot sample 1),
each naming the gain stage's common-mode probe. The guesses of the CI run below came from
ngspice's own start with the sparse solver (an operating-point deck of its own), so that
regenerating them gives the same file. With them the operating point also converged at typical and fast_hot for seeds
1 to 16 (at most 23 iterations), in the three main runs (12 to 798) and in the four
trim_sound cases (16).

Two runs of each kind, four to six at a time, compare the solvers over a whole trim run:

.. list-table::
   :header-rows: 1

   * - Run
     - Sparse, own start (s)
     - KLU, guesses (s)
     - Factoring (s)
     - Offset after trim (mV)
   * - typical sample 1
     - 401
     - 268
     - 88 and 15
     - 4.156 and 4.176
   * - slow_cold sample 1
     - 425
     - 274
     - 107 and 15
     - 1.147 and 1.650

The operating point took 35 s from ngspice's own start and under a second from the guesses,
and the loading (232 to 247 s) did not change. Both runs ended at the same codes. At
slow_cold sample 1 MIC settled at 1.19958 V from one start and 1.19962 V from the other,
both within the operating point's tolerance at a node of 1.2 TOhm, and the output before and
after trim moved by 0.5 mV with it. A ``signoff sim`` of all 32 whole-circuit runs with KLU
and the earlier guesses took 19.3 minutes and 141 core-minutes on 8 cores, finished every
run, and gave every code of the CI runs, with the largest offset after trim at 6.54, 10.06
and 8.95 mV (typical, slow_cold, fast_hot). Neither KLU simulation stopped at a strobe.

The CI run of that set-up (``.ci/run`` in a fresh clone, commit "Whole-circuit decks on the
KLU solver, started from generated operating-point guesses") took
1074 s in all, against 1457 to 1930 s for the CI runs above, but three of its 24 trim runs
stopped with "timestep too small" 10 to 11 ns into a strobe: typical samples 4 and 8 (at
530.011 and 210.010 us) and fast_hot sample 7 (210.011 us), each naming VREF. In
ngspice's source the named node is the last one that failed a Newton convergence test, and a
later converged solve does not clear it, so VREF need not be where the step collapses. So KLU does not
remove the stop at a strobe either. It only moves it, as every other change to the
whole-circuit decks has done, and the decks went back to the sparse solver from ngspice's own
start, the set-up of the CI runs above.

The run of typical sample 8 stops at the same 210.010 us when its deck is run alone. Over its
last accepted points the comparator decides cleanly (its regenerating output at 1.83 V and
rising, the other at 8 mV), QN falls through 1.7 V and Q rises, and VREF has not moved. The
steps were 6, 13, 25 and 51 ps before the stop, and ngspice's ``where`` finds no
unconverged node after it, which points to the truncation-error test cutting the step rather
than a failed Newton solve. The same deck passes the stop with one option changed at a
time: ``trtol=20``, ``abstol=1e-10``, ``vntol=1e-5``, ``reltol=2e-4``, or a 2 fF capacitor on
each of the 48 nodes between kit resistors. It still stops with ``itl4=100``, with 0.1 fF
on those nodes, and with ``newtrunc``, and stops at 50 us with ``chgtol=1e-13``. Every one of
these changes the whole trajectory, so a pass does not show the cause. Which device's state
defeats the truncation-error test at the strobe is still open, and until it is found no
change to the whole-circuit decks can be relied on to finish all 31 runs without a full
sign-off run of them.

The CI run of the decks as they went back (commit "Design notes, README and review: the KLU
solver for the whole-circuit decks, its CI run and the stop at a strobe") finished all 31
runs with the same worst and best figure of every row, and took 2256 s and 279 core-minutes,
the slowest so far. The typical trim run of sample 1, rerun alone beside one other run on
that day, took 462 s against 353 s before, with about the same time points (7,496 accepted
against 7,373) and iterations (36,552 against 36,303), so the machine was slower, not the
work larger. Beside it the same deck keeping only the eleven vectors that the bench measures
(``.save``) took the same 10,163 time points, 113 MB against 544 MB, and 489 s, so saving
fewer vectors does not shorten a run, and the benches keep every vector.

Host clock edges beyond the standard cells' slew limit
------------------------------------------------------

The host's clock and reset edges are 5 ns from 0 to 100% (3 ns from 20 to 80%), and the
kit's standard-cell Liberty accepts at most 2.51 ns on an input. In the SAR's OpenROAD flow
the clock buffer on CLK and the input buffer on RST_N are over that limit at the slow
corner, so their delays there are extrapolated beyond the cell tables. The transistor-level
runs resolve these edges directly and are not affected, and at 50 kHz the timing has about
10 us of slack, so nothing fails. Still, either the host's edges must be 4 ns or faster from
0 to 100%, or CLK and RST_N need an input buffer that accepts a slow edge (a Schmitt
trigger on VDDL). This is open, and it is an architecture change when it is made.

The flow times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners,
which are wider than the project's 0 to 70 C. Its netlist also has its own clock tree, hold
buffers and port buffers, which the netlist that the SPICE benches simulate does not have.

Poly resistor warnings during the operating point
-------------------------------------------------

A whole-circuit run prints r3_cmc warnings "V(i1,c) voltage is greater than specified by
vmax" for the zero-nulling rppd resistors of the Miller loops. The kit's rppd model does not
set vmax, so the r3_cmc default of 9.9e9 V applies, and the warning fires only when a
terminal voltage exceeds 9.9 GV. In the typical trim run all 58 warnings lie between "Starting
dynamic gmin stepping" and "Dynamic gmin stepping completed" of the operating point, on
intermediate Newton iterates of the high-impedance first-stage output beside each resistor.
No bias takes them out of range: in the solved operating point the follower's first-stage
output and the resistor's other end both sit at 0.84 V, and no warning appears in the
transient. They are harmless, and nothing was changed.

The comparator's start state
----------------------------

``nitvox_comp`` carried ``.nodeset v(Q)=0`` and ``.ic v(Q)=0`` inside its subcircuit.
ngspice dropped both with "Nodeset on non-existent node - xtop.q" (printed on stderr, so it
never reached the run logs), and the comment described a start state that never existed.
The subcircuit now carries none, and neither does the bench. An ``.ic v(xtop.q)=0
v(xtop.qn)={vdd}`` in the whole-circuit fixture did take effect (run alone with stderr kept,
no warning, and Q at 0 V at t = 0 where the deck without it found Q at 3.3 V), but in the next
sign-off run it stopped 8 of the 32 whole-circuit runs with "timestep too small": two
slow_cold trim samples at the first time point, the others at a clock edge (main and idd at
typical 1.5 ns into the first strobe). Another run finished but ended fast_hot sample 6 at code
40 with 18.1 mV left. The failing runs' own decks, rerun without the ``.ic`` and nothing else
changed, finished: typical sample 5 at code 29 with 7.39 mV and slow_cold sample 1 at code 24
with 2.13 mV. fast_hot sample 6 and main at typical were rerun without the ``.ic`` and with one
more change each time, once without KLU and once without the extracted block's floating
resistor-body node (about 1 fF, tied to ground through 1e15 Ohm by the extraction). Both
versions ended fast_hot sample 6 at code 41 with 3.77 mV and main at code 31, so neither of
those two changes mattered. With backward Euler and the ``.ic`` the typical sample ended at
code 29 with 7.40 mV. So the
operating point is left to settle the latch in one of its stable states, and the first strobe
sets it.

Follower loop gain without a probe
----------------------------------

The follower's feedback closes inside ``nitvox_icb``, and the zero-volt probe that the stab
bench used there cannot stay in a drawn block (LVS refuses an ideal source). The feedback is
a plain wire from VF to the inverting gate, so the loop gain follows from the closed loop,
T = H/(1 - H) with H = VF/MIC. On the schematic with the probe still in place, the two
methods gave 76.2 and 73.7 degrees at typical and 74.3 and 71.5 at fast_hot (probe first),
so the closed-loop figure reads about 2.5 degrees lower. The stab bench now uses it.

Extraction of the drawn input block
-----------------------------------

``nitvox_icb`` is drawn by ``layout/nitvox_icb.py`` and its own configuration
(``signoff/nitvox_icb.toml``) checks DRC, LVS and a capacitance-only extraction. The models
configuration simulates the extracted netlist. The kit's extraction rules leave n-well
capacitance out, so the two wells that matter are added in the bench fixtures from the drawn
sizes and the kit's junction data: 12 fF for the well of the divider device on MIC (1.94 um x
9.12 um at 1.2 V) and 74 fF for the follower pair's shared well on its common source
(44.4 um x 20.0 um at 2 V). The schematic had carried 60 fF there, about 20% low, as
expected. Cp2 fell from 42.4 fF with the schematic's 30 fF wiring estimate to 26.2 fF
extracted at typical, because 23 fF of the 31 fF of MIC wiring couples to the common source,
which follows MIC. The block's own icb bench reads 26.2, 25.6 and 27.5 fF at typical,
slow_cold and fast_hot.

Crossings outside CI
--------------------

Before the corners count as closed, the shortest bench of each block runs once at the corner
crossings that the specification's ranges allow. The crossings are corners of
``bench/crossings/crossings.toml``, which includes the locked ``signoff/nitvox.limits.toml``
and ``signoff/nitvox.toml`` (for the benches, cells, extraction and solver options) and adds
corners of its own. CI runs only the configurations in ``signoff/``, so it does not run this
one. signoff asks for a locked limits file of a configuration's own name only when the lock
holds one, so ``signoff run bench/crossings/crossings.toml --only lock`` passes with the
included ``nitvox.limits.toml`` alone. ``make crossings`` runs every crossing, two simulations
at a time::

    signoff sim bench/crossings/crossings.toml ac span stab noise thd comp_shift --samples 0 -j 2 \
      --out build/crossings/corners --corner slow_cold,slow_hot,ff_wcs_hot,ff_wcs_cold,ss_bcs_cold,ss_bcs_hot
    signoff sim bench/crossings/crossings.toml ac span stab noise thd comp_shift --samples 0 -j 2 \
      --out build/crossings/fast_hot_3v0 --corner fast_hot --at vdd=3.0
    signoff sim bench/crossings/crossings.toml comp_shift -j 2 --out build/crossings/skewed \
      --corner typical,sf_wide_cold,sf_wide_hot,sf_narrow_cold,sf_narrow_hot,fs_wide_cold,fs_wide_hot,fs_narrow_cold,fs_narrow_hot

The starting guesses of ``make nodesets`` are taken only by a run at one of the three locked
corners, which a deck recognises by the kit's corner parameters, vdd and vddl. Every other
crossing solves its operating points from ngspice's own start, by dynamic gmin stepping, which
takes 1.2 to 3 minutes a solve for the chain (the longest at ff_wcs_cold). At fast_hot with
3.0 V, code 63 of the span and noise benches needed source stepping after both gmin methods
failed. The stab bench solves 16 operating points, so ``crossings.toml`` sets
``patience = 6``. ngspice's parameters cannot see the temperature, so slow_hot takes
slow_cold's guesses, and its operating points converged on the direct Newton solve. No log
holds "Transient op" or "Timestep too small", and the target now fails if one does.

The tables below are from a run on 2026-12-26 of the files of commit 436084f, with
nitvox_icb, nitvox_bias, nitvox_s2d, nitvox_gain and nitvox_lpf extracted for capacitance and
the other blocks as schematics (the whole-circuit fixture's truncation tolerance does not
reach these benches). Every figure comes from the nominal circuit (no mismatch). The first
command was stopped after 53 minutes, so the stab bench at ff_wcs_cold, ss_bcs_cold and
ss_bcs_hot and comp_shift at its six corners were run with the same command limited to them.
The stab bench at slow_cold with VDD at 3.6 V, the case that had taken fast_hot's guesses and
run past its limit, took 26 minutes and gave 75, 72, 65, 72 and 90 deg. At ff_wcs_cold it ran
past 30 minutes in the first attempt and took 46 minutes with the longer patience. The runs
took about 270 core-minutes on a machine shared with other work, so the stab bench at a
crossing is a record for ``make crossings`` and far beyond what CI could hold.

Analog chain
~~~~~~~~~~~~

The chain benches cover nitvox_icb, nitvox_bias, nitvox_s2d, nitvox_gain, nitvox_lpf and
nitvox_dac, with the trim bits held static through nitvox_lsup. Every row is met at every
crossing. The psrr bench and the whole-circuit benches (trim, main and idd) were not run at the
crossings. The phase margins are those of the follower, the VCM buffer, the S2D, the gain stage
and the filter buffers, each the lowest of its loops.

===========================  =============  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Figure                       Limit          slow_cold           fast_hot at 3.0 V   slow_hot            ff_wcs_hot          ff_wcs_cold         ss_bcs_cold         ss_bcs_hot
===========================  =============  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Gain at 1 kHz (dB)           18.5 to 21.5   20.56               20.54               20.55               20.54               20.56               20.56               20.55
f_L (Hz)                     at most 60     0.116               43.1                6.04                43.6                1.48                0.114               5.96
f_H (kHz, stretch)           8 to 16        9.60                14.1                9.49                9.49                9.60                14.3                14.1
r_DS (GOhm)                  at least 2.2   1230                3.28                23.5                3.24                96.3                1250                23.8
Cp2 (fF)                     at most 100    25.6                27.5                26.8                27.4                26.1                25.7                26.8
k                            at least 0.83  0.888               0.887               0.887               0.887               0.888               0.888               0.887
f_L formula (%)              at most 10     0.57                0.32                0.54                0.22                0.61                0.47                0.58
Noise, worst code (uV/rtHz)  at most 0.8    0.191               0.401               0.256               0.409               0.196               0.180               0.247
THD (%)                      at most 0.1    0.000086            0.0034              0.0014              0.0034              0.00082             0.000094            0.0014
Span up / down (V)           at least 0.4   0.536 / 0.553       0.444 / 0.458       0.542 / 0.560       0.543 / 0.560       0.536 / 0.554       0.439 / 0.453       0.444 / 0.458
Phase margins (deg)          at least 45    75, 72, 65, 71, 90  71, 63, 59, 65, 82  75, 69, 64, 71, 87  75, 70, 64, 70, 88  76, 73, 66, 71, 90  71, 64, 60, 66, 83  71, 63, 59, 65, 82
===========================  =============  ==================  ==================  ==================  ==================  ==================  ==================  ==================

The closest figures are the trim span of 0.439 V at ss_bcs_cold against the 0.4 V floor, the
noise of 0.409 uV/rtHz at ff_wcs_hot, and 59 deg in the S2D at fast_hot with 3.0 V and at
ss_bcs_hot. With every drawn block extracted, the margins moved by at most 2 deg from the run
with nitvox_icb alone (the VCM buffer up by 1 to 2 deg, the gain stage down by 1 to 2 deg), and
f_H fell by 0.5 to 1%. The phase margins are those of the follower, the VCM buffer, the S2D,
the gain stage and the filter buffers, each the lowest of its loops, by voltage and current
injection.
With fast MOS and slow passives, hot is the harsher temperature for f_L, r_DS, noise and THD.
With slow MOS and fast passives, cold is harsher for the span and hot for the margins. The
supply barely matters here: fast_hot at 3.0 V gives the figures of the CI run at 3.6 V to
three digits (noise 0.401, span 0.444 / 0.458 V, margins within 0.1 deg). In the first run,
with the old thd deck, the hot crossings read 0.067 to 0.069% THD, which was the high-pass's
start-up and not distortion.

Strobe path
~~~~~~~~~~~

``bench/crossings/comp_shift.sp`` drives the strobe from the 1.2 V domain (5 ns edges through
50 Ohm) through nitvox_lsup and 50 fF of wiring into nitvox_comp. The comparator inputs sit at
1.2 V and get +2 mV and then -2 mV of differential input, each side through 1 kOhm into 2 pF.
The decision goes through nitvox_lsdn into 20 fF and the SAR's ``sg13g2_nand2_1``. A
bench-level ``.ic`` starts the latch with Q low, so the first strobe must flip it. Every run
prints ``q_start_v = 0``, and reversing the ``.ic`` at typical started it high instead. Delays
run from 50% of the input's supply to 50% of the output's. The trip point comes from a DC sweep
of a second nitvox_lsup, up and then down, since the latch has some hysteresis. No row judges
this bench, so the table is its record. The q_start column is the latch's state at the start,
and the idle columns the currents drawn with the strobe low.

=================  ===============  =====================  =====================  =====================  ===============  =======================  ===========  ======================  =======  ===========  ============
Crossing           Decisions + / -  lsup rise / fall (ns)  Comparator + / - (ns)  lsdn rise / fall (ns)  Path + / - (ns)  lsup trip up / down (V)  Trip / VDDL  lsdn over / under (mV)  q_start  idle VDD nA  idle VDDL nA
=================  ===============  =====================  =====================  =====================  ===============  =======================  ===========  ======================  =======  ===========  ============
typical            right / right    1.42 / 4.46            9.9 / 8.0              1.97 / 0.16            13.1 / 9.7       0.600 / 0.592            0.50 / 0.49  17 / 26                 0        0.06         0.06
slow_cold          right / right    2.18 / 5.76            11.6 / 9.0             3.90 / 0.18            17.5 / 11.5      0.632 / 0.539            0.59 / 0.50  15 / 24                 0        0.06         0.01
fast_hot at 3.0 V  right / right    0.77 / 4.12            12.6 / 9.6             1.32 / 0.18            14.5 / 10.7      0.589 / 0.589            0.45 / 0.45  17 / 22                 0        0.28         1.08
slow_hot           right / right    2.10 / 6.21            18.5 / 10.9            3.51 / 0.21            23.9 / 13.4      0.589 / 0.553            0.54 / 0.51  15 / 23                 0        0.08         0.02
ff_wcs_hot         right / right    0.79 / 3.61            9.4 / 8.1              1.31 / 0.14            11.3 / 9.2       0.612 / 0.612            0.46 / 0.46  17 / 27                 0        0.37         1.08
ff_wcs_cold        right / right    0.85 / 3.29            7.3 / 6.5              1.22 / 0.12            9.3 / 7.6        0.626 / 0.624            0.47 / 0.47  18 / 28                 0        0.07         0.23
ss_bcs_cold        right / right    2.18 / 5.76            11.6 / 9.0             3.90 / 0.18            17.5 / 11.5      0.632 / 0.539            0.59 / 0.50  15 / 24                 0        0.06         0.01
ss_bcs_hot         right / right    2.10 / 6.21            18.5 / 10.9            3.51 / 0.21            23.9 / 13.4      0.589 / 0.553            0.54 / 0.51  15 / 23                 0        0.08         0.02
sf_wide_cold       right / right    1.99 / 4.49            7.9 / 6.9              2.30 / 0.13            12.0 / 9.1       0.589 / 0.567            0.54 / 0.52  18 / 29                 0        0.06         0.02
sf_wide_hot        right / right    1.90 / 4.78            10.6 / 8.6             2.24 / 0.16            14.6 / 10.8      0.587 / 0.578            0.54 / 0.53  18 / 28                 0        0.12         0.07
sf_narrow_cold     right / right    1.26 / 4.09            9.9 / 8.2              1.36 / 0.18            12.4 / 9.8       0.678 / 0.673            0.51 / 0.51  19 / 22                 0        0.05         0.06
sf_narrow_hot      right / right    1.20 / 4.58            14.6 / 10.1            1.44 / 0.22            17.1 / 11.7      0.684 / 0.683            0.52 / 0.52  20 / 21                 0        0.11         0.12
fs_wide_cold       right / right    1.68 / 4.74            8.3 / 6.9              3.32 / 0.12            13.1 / 8.8       0.553 / 0.499            0.51 / 0.46  14 / 29                 0        0.05         0.03
fs_wide_hot        right / right    1.59 / 5.02            12.8 / 8.5             3.07 / 0.14            17.3 / 10.4      0.520 / 0.510            0.48 / 0.47  15 / 29                 0        0.17         0.33
fs_narrow_cold     right / right    1.02 / 4.34            10.8 / 8.4             1.76 / 0.17            13.4 / 9.8       0.611 / 0.606            0.46 / 0.46  19 / 22                 0        0.06         0.09
fs_narrow_hot      right / right    0.96 / 4.82            17.3 / 10.3            1.83 / 0.20            19.9 / 11.7      0.615 / 0.615            0.47 / 0.47  17 / 22                 0        0.15         0.45
=================  ===============  =====================  =====================  =====================  ===============  =======================  ===========  ======================  =======  ===========  ============

The comparator decided right for both signs at all 16 corners. The longest path from the strobe
to the decision is 23.9 ns (slow_hot), far inside the 10 us half period of the 50 kHz clock.
The up-shifter's slow edge is the falling one (3.3 to 6.2 ns, slowest at slow_hot), where nodeb
rises through the 0.3/2 um cross-coupled PMOS alone. That edge only ends the strobe. The weak
pull-down case (sf_wide_cold) rises in 1.99 ns, faster than slow_cold (2.18 ns). The trip point
stays between 0.45 and 0.59 of VDDL, with up to 93 mV of hysteresis at slow_cold. The
down-shifter rises in up to 3.9 ns from qn at VDD/2, because its PMOS on VDDL conducts only
once qn is below about VDDL minus a threshold. Its falling delay is under 0.25 ns, because the
NMOS turns on before qn reaches VDD/2. It overshoots by 14 to 20 mV above VDDL and 21 to 29 mV
below VSS. With the strobe low, the three cells draw at most 0.37 nA from VDD and 1.08 nA from
VDDL. The ss_bcs rows equal the slow rows because this bench holds no kit passive.

THD bench read the high-pass's start-up instead of distortion
--------------------------------------------------------------

The model's THD at fast_hot (0.0033% for a 50 mV peak, from the blocks' DC transfers and the
divider's sinh) was 20 times below the thd bench's 0.0665%. The bench's harmonics fell as
1/n (HD2 to HD5 of 5.6, 2.8, 1.6 and 1.1 times 1e-4), the mark of a baseline that the DC and
trend terms do not remove, and the output's mean over each period moved from -348 mV to -62 mV
between 1 and 8 ms with the input's time constant (3.7 ms). A longer record of the same deck
read 0.0665, 0.0509, 0.0299 and 0.0178% with the window starting at 1, 2, 4 and 6 ms.

Cause: ngspice solves the transient's operating point with a sine source at its value at time
zero. Started at its peak, the tone put 50 mV on the source in the operating point, so MIC
sat at the tap with C_MCM charged to 50 mV, and the whole k A (44 mV at MIC) then decayed
with tau. The bench did not do what the design review's fix meant (R2), which assumed a
zero-mean source in the operating point and a tone that steps to its peak.

Fix: a second bench source in series (``vhold``) cancels the peak in the operating point and
steps away in 1 ns, so the tone starts at its peak with MIC settled, and only k A (f_L/f)^2
is left to decay. The thd bench then read 0.00090, 0.000088 and 0.0034% at typical, slow_cold
and fast_hot (``signoff sim signoff/nitvox.toml thd --corner typical,slow_cold,fast_hot``),
with the output's mean steady at 7 mV at fast_hot. The model bench's chain deck starts its
tone the same way. The first crossings run, with the old deck, read 0.067 to 0.069% at the
hot crossings. The rerun with the new deck reads 0.0034% there (crossings table above).

Model of the channel
--------------------

``model/nitvox_model.py`` computes the chain from each block's parameters at one corner, and
the command bench ``model`` (``model/model_bench.py``) fits them from block benches in
``bench/model/`` at the same corner and compares the result with the chain on transistors.
Each block bench drives its block from a bench source and loads it with its next stage. The
input block runs with the microphone model and with MIC held by a source, the S2D with VF
from a quiet source at VCM's level (so VCM's noise reaches one input, as in the chain), the
gain stage with the DAC at codes 0, 32 and 63, and one filter section is swept for its DC
gain, f_c (at -90 degrees) and Q. Each block's noise is the sum of its own devices'
contributions in ngspice's noise summary, referred to its input, and the divider's eight
devices are found in the extracted netlist by their size. The chain deck is the ac, noise and
thd decks at code 32 in one run.

The first fit left the model's noise 13 to 18% low. Two causes showed up. VCM's noise was
cancelled in the S2D bench because its input source sat on VCM, and the follower's noise had
been measured with MIC held by a source, which hides the noise that the tail and the common
source couple back onto a floating MIC through the pair's capacitance and its well. The
follower's noise now comes from the bench with the microphone, less the divider's devices.
The divider's transistor noise against the formula (n/2) 4kT/r_DS (n from the stack current
and r_DS) is 0.080 against 0.069 uV/rtHz at typical and 0.348 against 0.341 at fast_hot (model
bench, ``signoff sim signoff/nitvox.toml model --corner typical,slow_cold,fast_hot``, extracted
input block, with the same figures in the CI run named in the README).

S2D differential loop near oscillation, hidden by the stab bench
----------------------------------------------------------------

A planted slip in the S2D's Miller capacitors (0.24 pF in place of 2.4 pF) left the pm_s2d
row met in the stab bench (256 and 49 deg printed), while a 10 mV step at the source made the
S2D oscillate from rail to rail. The unpatched S2D rang at 1.9 MHz with 37% overshoot on the
same step, so the bench's 69 deg could not be right either.

Cause: the stab bench injected a voltage alone at each probe. That reads the loop gain only
where the gate side of the probe is a far higher impedance than the feedback side. At the
S2D's summing nodes the feedback side is Rin || Rf = 50 kOhm and the gate side is the input
pair's 1250 um2 gates (about 2 pF), which are comparable near the 1.9 MHz crossing. The same
method on a two-pole test loop with 6 pF behind 50 kOhm read 117 deg where the exact return
ratio gives 4 deg (``tests/cases/loop_injection.sp``).

Fix, in two parts. The stab bench now runs each probe twice, with the voltage and with a
current injected at the feedback node, and combines them by Middlebrook's double injection,
T = (Tv Ti - 1)/(Tv + Ti + 2), which gives the exact return ratio of the test loop to within
0.01 deg. With it the S2D's differential loop read 14.7, 15.7 and 13.9 deg at typical,
slow_cold and fast_hot (1.8 to 1.9 MHz), and every other loop stayed above 60 deg (the gain
stage's differential loop rose from 70 to 83 deg). Then the S2D got a feedforward capacitor
across each Rf, which keeps the feedback factor near 1/2 past the gate pole. 2.4, 3.6 and
1.7 pF gave 60.3, 56.0 and 61.5 deg at typical and 57.8, 53.8 and 58.1 deg at fast_hot, and
1.7 pF (34 um x 34 um cap_cmim) was kept: 61.5, 64.1 and 58.1 deg at typical, slow_cold and
fast_hot (``signoff sim signoff/nitvox.toml stab --corner typical,slow_cold,fast_hot``). The
capacitor puts a pole at 0.9 MHz in the S2D's signal path, far above the filter.

The sound case with the last strobe on the tone's peak
------------------------------------------------------

The trim_sound case with a search delay of 640 us and phase 0 stopped with "timestep too
small" 12 ns into a strobe in three sign-off runs in a row: at 710.012 us in the two CI runs
of the set-up with the IBIAS pin capacitance, and at 850.011 us in the sign-off run of the
tree with the VREF pin capacitance, the S2D's feedforward capacitors and the double-injection
stab bench (``signoff run signoff/nitvox.toml -j 8``, 2026-12-25, where all 24 trim runs,
the three main runs and the other three cases finished). ngspice named VREF each time. Its
own deck, run alone, stopped at the same 850.011 us, so the stop is repeatable. The same deck
with one option changed each time finished with ngspice's default pivot floor (1e-13, code
32, 13.08 mV) and with ``abstol=1e-13`` (code 32, 13.10 mV). The row runs at typical alone,
where the fixtures' floor of 1e-15 saves no time (it was lowered for the factoring time at
slow_cold), so the trim_sound deck now sets the default floor again. The cause of the stop is
still not known.

Loop breaks brought out as pins
-------------------------------

The four signal-path blocks closed their loops through zero-volt probes inside the cells
(SP to the input pair's gate, the CM sense to the CMFB pair, a buffer's output to its own
input). A drawn block has no device for such a source, so once the layouts replaced the
schematics the stab bench's probes would have named nothing. Each break is now a pair of pins
(SP and GP, SN and GN, CMS and CMG in the S2D and the gain stage, OUT and FB in the filter,
VCM and VCMFB in the bias block), joined by one net in ``nitvox_chain``. The benches that
measure a loop place ``nitvox_chain_probed`` (``bench/chain_probed.inc``), which wires the
blocks as the chain does with a probe between each pair. Every margin was the same to five
digits before and after the change, on the schematic at the three corners (``signoff sim
signoff/nitvox.toml stab --corner typical,slow_cold,fast_hot --samples 0`` on the commit
before and on the one that made the change):

.. list-table::
   :header-rows: 1

   * - Loop (worst of DM and CM)
     - typical (deg)
     - slow_cold (deg)
     - fast_hot (deg)
   * - follower
     - 72.652
     - 74.754
     - 70.382
   * - VCM buffer
     - 66.079
     - 70.085
     - 61.549
   * - S2D
     - 61.477
     - 64.075
     - 58.134
   * - gain stage
     - 69.932
     - 72.602
     - 66.213
   * - filter buffers
     - 85.377
     - 88.921
     - 81.404

The generated starting guesses named the probes' gate-side nodes, and ngspice stops on a
``.nodeset`` for a node that does not exist, so ``make nodesets`` had to run again. Its
operating-point deck had included the guesses it writes, so a stale file stopped the
generator too. The deck now starts from ngspice's own point (about 3,100 to 3,600 Newton
iterations, 2.5 to 4.5 minutes on three cores).

The drawn signal path
---------------------

``nitvox_s2d``, ``nitvox_gain``, ``nitvox_lpf`` and ``nitvox_bias`` are each drawn by their
own script in ``layout/`` and pass DRC, LVS and extraction in their own configurations. Long
rppd units are drawn as equal straight segments in series, and m-fold devices as multi-finger
PCells, which LVS merges. Each segment's heads add their contact resistance in the extracted
netlist, about 0.5% on an S2D unit. Rin and Rf are made of the same segments, so their ratio
holds. The inner nodes of the resistor strings lose their schematic names in the extraction
(``net_...``), which the regenerated guesses follow.

Three details of the kit cost a round each. The cmim PCell's TopMetal1 is inset 0.47 um from
the MIM edge at 40 um but overhangs it by 0.01 um at 34 um, so a top-plate strap that only
reached the edge left a 40 um capacitor open in LVS. rppd segments of different lengths side
by side need at least 0.9 um of poly gap (Sal.b, Sal.d, pSD.b, EXTB.b and EXTB.c fail at 0.35
to 0.5 um). Drawing the S2D's GN and dp wires to the length of GP and dn added 2 to 4 fF and moved its
differential margin by 1.3 deg (61.45 to 62.74 deg at typical), so the margin is sensitive to
small P/N imbalance. The S2D's other pairs and the VCM buffer's are still of unequal
length; a later redraw to one length was taken back (below, equal wire lengths). The VCM buffer's 50 um fingers were more than 20 um from a well tie at the centre
of the array (LU.a), so a cs tie strip runs down the middle gap. The bias block's 8 pF Miller
capacitor is two 4 pF units, because one 73 um square is 8.005 pF by the PCell's formula and
the PCell stops at 8 pF.

The extraction leaves n-wells out, so the host fixtures carry each well on a node that is
not a supply as its junction capacitance, from the drawn well and the kit's ddnwpsub model
at the node's typical bias (an ac run of the kit's diode, which gives 73.4 fF for the input
block's 74 fF well): the S2D's input pair 232 fF on its tail, the gain stage's 145 fF, the
VCM buffer's 153 fF on its common source, each filter buffer's 76 fF, and 18 to 22 fF for
each CMFB device's own well.

With the comparator on the outputs, the filter bench's operating point at slow_cold did not
converge at the configuration's reltol of 1e-4 (Newton singular at an S2D string node, and
gmin and source stepping failed), and fell back to a transient one with MIC near 0.3 V, which
printed a meaningless 124 deg. The bench runs only ``op`` and ``ac``, so it sets ngspice's
default reltol of 1e-3. The same operating point leaves the idle comparator's NOR latch at
its metastable point, which does not load the outputs.

Wiring estimates on the blocks still drawn as schematics
--------------------------------------------------------

The chain had carried 0.1 to 0.5 pF on each signal net between blocks, estimates made before
any block was drawn that stood for the blocks' own wiring as well. The bias block's
extraction gives about 0.1 fF/um to VSS for a Metal2 or Metal3 wire of 0.4 to 0.5 um (VCM:
19.5 fF over about 150 um), so every net between blocks now carries 0.1 fF/um of an estimated
route in a floorplan of the blocks in signal order (10 to 30 fF), and the drawn blocks bring
their own wiring. Every inner node of the DAC, the comparator and the up-shifters carries
0.3 to 1 fF for a local wire of 3 to 10 um, and the DAC's bias lines 20 fF for the length of
the unit array. With the drawn blocks' extraction this leaves no node of the whole circuit
without capacitance, where 48 nodes between kit resistors and probes had none. The margins on
the schematic blocks moved by up to 1.3 deg with the change (stab at typical: VCM buffer 66.1
to 67.2 deg, S2D 61.5 to 62.8 deg).

Sparse factors of the extracted signal path
-------------------------------------------

With the bias block, the S2D and the gain stage extracted, a typical trim run took 13.6
minutes against 5.6 with their schematics, both beside other runs. The first 150 us of the
same deck, run alone with ``rusage all``, took 188 s against 68 s with the same 2,090 time
points and 7,300 iterations. The extracted blocks bring about 2,000 coupling capacitors, and
the sparse solver's factors grew from 9,860 to 55,043 fill-ins, so factoring took 88 s
against 8 s. The same window with every coupling capacitor split to ground took 129 s (13,178
fill-ins), and with KLU 85 s (10,733 fill-ins). At 2.7 times the old run time the 31
whole-circuit runs would take well over CI's 120 minutes, and a slow_cold trim run past its
30-minute limit, so the whole-circuit decks now run on KLU.

From ngspice's own start, KLU found the matrix singular in the operating point of slow_cold
sample 2 (first at an up-shifter's PMOS, and with the shifters' latch states guessed, at an
S2D resistor's inner node), and the transient operating point then failed too. The
whole-circuit fixture now also starts from the chain fixture's guesses at code 32, where
RST_N holds the search (``bench/nodeset_top.inc``, written by ``make nodesets``), with the
host's source nodes and the resistors' thermal nodes left out because KLU cannot hold a guess
on a node without a diagonal entry. With them the operating point converged for all 24
mismatch samples of the trim deck at the three corners, with none falling back to a
transient one (operating point alone, ``signoff sim`` of a copy of the trim deck).

In the CI run of commit "Whole-circuit decks on KLU with the chain's starting guesses at code
32 and the up-shifters' reset states, because the extracted signal path fills the sparse
factors in; picture of the four drawn blocks" (2860 s, SIGNOFF PASS for all six
configurations) all 31 whole-circuit runs finished, with 6.2 to 8.5 minutes a run, and none
stopped at a strobe. The worst offset after trim was 8.2, 8.3 and 6.1 mV at typical,
slow_cold and fast_hot. One run without a stop does not show that the stop at a strobe is
gone, since its cause was never found. A script outside the project listed the nodes of the
trim and thd decks' netlists in that run that touch no capacitor and no kit MOS or MIM device:
only the host's ideal source nodes (src, vrefhost, the code and clock sources) were left.
The trim_sound deck still sets the default pivot floor, which was its fix on the sparse solver.

The next CI run, of commit "Layout scripts share their kit set-up and wiring primitives
(layout/drawing.py) ..." (the same shapes in every GDS, read by an XOR of the old and new
GDS), ended with SIGNOFF FAIL for the models configuration, in its spec check, and SIGNOFF
PASS for the five drawn blocks. The machine was shut down before its log or its build folder
was read, so which row or run failed, and whether a whole-circuit run stopped at a strobe, is
not known. The CI run after it, of commit "README and design notes: the shared drawing
module, the three open items and the S2D's unequal wire lengths" (documents only since),
took 2760 s and ended with SIGNOFF PASS for all six configurations. All 31 whole-circuit runs
finished, none in its log with "timestep too small", and every value of the datasheet's
specification table was the same to its printed digits as in the 2860 s run. One failure
whose cause was not read stays a possible stop at a strobe.

Equal wire lengths and the block benches' operating point
---------------------------------------------------------

The S2D's INP/INN, SP/SN and OUTP/OUTN, the VCM buffer's first-stage outputs x and y, and
in the gain stage GP/GN and dp/dn (which the README had called equal) are of unequal length.
A script outside the project summed each net's drawn metal from the layout scripts' shapes:
190 against 239 um for SN and SP, 467 against 521 um for OUTN and OUTP, 13 against 27 um for
INP and INN, 107 against 147 um for y and x, 205 against 258 um for GN and GP, and 336
against 386 um for the gain stage's dp and dn.

A redraw ran each shorter wire on beside its partner as far as the partner runs (a lane or
bus started where the partner's starts, a track carried on past its last lane, a few um of
stub where one side's track lies farther from the devices), which brought every pair within
3 um of one length. Equal length alone did not balance the S2D's summing nodes: with the
tracks in the order SP SN OUTP OUTN, SN ran beside OUTP and SP beside no wire of the other
side, and the extracted SP and SN read 52.6 and 58.6 fF. With the summing nodes between the
outputs (OUTN SP SN OUTP) in the channel and in the lanes under the resistor array, each
output coupled to the other side's summing node by the same 16 fF, and SP and SN extracted at 58.5
and 58.9 fF, OUTP and OUTN 87.5 and 89.9 fF. The VCM buffer's x still read 34 fF against y's
47 fF, because x reaches the output driver's gate and the nulling resistor where y reaches
only the mirror's gates. The three blocks passed DRC, LVS and their rows
(``signoff run`` of each block's configuration, extracted, capacitance only; S2D
margins 62.9, 65.5 and 59.5 deg at typical, slow_cold and fast_hot).

The whole-circuit runs did not take it. In the CI run of that redraw (commit "Differential
wires of the S2D, the gain stage and the VCM buffer drawn to one length ..."), two runs gave
no value: the trim deck at slow_cold sample 4 and the main deck at slow_cold. Neither
stopped at a strobe. Each failed its operating point before the transient, on KLU: the
direct solve from the guesses, dynamic and true gmin stepping and source stepping all
failed. The transient operating point then found the matrix singular six times at the S2D's
degeneration resistor (``n.xtop.xchain.xs2d.x10.nr1#i1``) and ended with "Transient op
failed, timestep too small", every node at NaN and "trouble with node xtop.xchain.xs2d.tail".
Run alone (``op`` only, the same netlist), the sample-4 deck failed the same way in 4.5
minutes. The DC circuit had not changed (LVS matched, and wiring capacitance is open at
DC), but the guesses had: ``bench/nodeset_top.inc`` held 320 guesses on nets that the
extraction names by position (``net_...``), 165 of them in the S2D, and some of those nets
touch only wiring capacitance. Widening KLU's pivot search (pivrel 1e-2) did not help, nor
did leaving out only the guesses of exactly 0 V. Leaving out the positional nets of every
drawn block let all 31 whole-circuit operating points of that run solve by gmin stepping
(``op`` only, run by hand from its decks).

The CI run with those guesses left out (commit "Whole-circuit guesses leave out the nets
that the extraction names by position ...") then stopped trim typical sample 7 at a strobe:
"Timestep too small; time = 0.000610012, timestep = 2.5e-18: trouble with node ibias", 12 ns
after the clock edge at 610 us, after 7,065 accepted time points. This is the stop that any
change to a whole-circuit deck has moved from run to run, and its cause is still not found.
The redraw and the guess change were taken back, so that the whole-circuit decks are again
those of the CI runs that finished; the pending
row signal_path_wire_match holds the item, and the redraw is the first thing to retry once
the stop at a strobe is understood. The CI run of the commit that took it back ("Equal-length redraw
taken back ...") took 2789 s and ended with SIGNOFF PASS for all six configurations: all 31
whole-circuit runs finished, none with a fallback or "timestep too small" in its log, and
every value of the datasheet's specification table was the same to its printed digits as in
the 2860 s and 2760 s runs.

One repair of the redraw's work stayed. With the S2D redrawn, the S2D bench at slow_cold had
given a differential margin of 60.0 deg where it gives 65.4, with the loop gain at 10 Hz at
50 dB and -180 deg instead of 74 dB and 0 deg. The bench's log showed why: the operating
point of the voltage-injection run fell through gmin and source stepping to a transient one,
while the current-injection run's solved by gmin stepping. A transient operating point
leaves MIC short of its bias (its time constant is seconds), so the two injections ran at
different points, and Middlebrook's combination of them was not the loop. The filter bench
had met the same fall earlier and was set to a reltol of 1e-3 for it. The S2D, gain and bias
benches now start from guesses on the chain's own nets (``bench/nodeset_nets.inc``, which
``make nodesets`` writes from the chain fixture's operating points, leaving out every node
inside a block because the extraction names those); with the redraw every analysis of the
three benches then solved by gmin stepping and the S2D's slow_cold margins read 65.5 and
71.8 deg. In the filter bench the same guesses sent slow_cold to a transient operating point
(one margin read 124.6 deg), so that bench keeps its own set-up. A bench can still fall to a
transient operating point without failing, and only its figures show it.

The stab bench past its time limit at slow_cold
-----------------------------------------------

The CI run of commit "README and design notes: where the wire lengths were measured ..."
(2855 s) ended with SIGNOFF FAIL in the models configuration: the stab bench at slow_cold had
not finished within its 10 minutes, so the five margin rows it feeds had no value there. It
had taken 9.2 minutes in the CI run before, of commit 670bc07, whose log showed dynamic gmin
stepping in each of its 16 analyses. The operating point alone, run by hand from that run's
slow_cold deck (the bench had not changed since), took 4,788 Newton iterations and 25 s,
against 57 iterations at typical.

The cause is in the probed fixture. Each zero-volt probe splits one net of ``nitvox_chain``
in two, and the chain's guesses name only the feedback side (SP, SUMP, VCM and so on), so
the gate side of every probe started from zero. Guesses on the seven inner probes' gate
sides alone, copied from the solved point, brought the slow_cold solve to 57 iterations;
guesses on only the outputs and the gain stage's outputs left it at 4,788. ``scripts/nodeset.py --probed`` now
writes each inner probe's gate side with its feedback side's guess
(``bench/nodeset_probed.inc``, from ``make nodesets``), and the stab bench includes it. The
bench at slow_cold then took 2.8 minutes (``signoff sim signoff/nitvox.toml stab --corner
slow_cold``, alone, netlisting included) and printed every margin of the 670bc07 run's log
to six digits (65.2807 and 71.8039 deg for the S2D, 71.4058 and 82.8717 deg for the gain
stage).

Start-up from supply-valid
--------------------------

The host's wait had been counted from the divider's knee, 7.1 tau to a tenth of an LSB, and
left out the climb from where the supply ramp leaves MIC. The stack's large-signal current
gives dV/dt = -(V0/tau) sinh(dV/V0), with dV = V(MIC) - tap and V0 = N n U_T, and its
solution tanh(dV/2V0) = tanh(dV(0)/2V0) exp(-t/tau) gives the wait from supply-valid in
closed form. The model now uses it, from MIC at 0.33 V.

``make startup`` (``bench/startup/startup.sp``) ramps VDD, VDDL, VREF's host source, IBIAS
and the host's code 32 from zero over 100 us, with no clock, and runs with the drawn blocks
extracted. MIC stood at 0.327 V at supply-valid. In the first runs (commits "Power-up from
zero supplies on transistors ..." and 443687a, 45 ms or twelve tau at fast_hot) the
differential output came within a tenth of the model's LSB (1.43 mV) of its final value
30.04 ms after supply-valid. The plot of that run showed that the final value, the mean of
the last 0.5 ms, was still 27 uV from where the output was heading, which moved the
crossing by about 0.07 ms. The run is now 60 ms, sixteen tau, and at commit 193bbcd it gave
30.11 ms (1,940 time points). The model gives 29.75 ms (8.0 tau), 1.2% sooner, and gave
27.26 ms from the knee, so the datasheet's wait had been 10% short at fast_hot. Typical and
slow_cold would need 1.3 s and 22 s of simulated time, so they rest on the model, which the
fast_hot run checks. The datasheet asks the host to add 5% to the model's wait. The record
is ``doc/startup.rst`` and the curve ``doc/startup.png``.

CI run times before the signal path was drawn
---------------------------------------------

These runs had the input block extracted and every other block schematic, with the
whole-circuit decks on the sparse solver. The README kept them until the signal path was
drawn.

Five CI runs (``.ci/run`` in a fresh clone, 8 cores, one ngspice thread a run, eight runs at
a time) ran the same benches and gave the same figures: the first, of the chain fixture's
generated guesses (1457 s, operating points from starting guesses, above), two of later
commits that changed documents only, the fourth, of commit "Design notes: the relative pivot
threshold tried against the stops at a strobe", after a change to the whole-circuit fixture
had been tried and taken back, and the fifth, of commit "Design notes, README and review:
the KLU solver for the whole-circuit decks, its CI run and the stop at a strobe", after the
KLU solver had been tried and taken back. Each run's time from its deck's start to the end
of its log, in the first, the fourth and the fifth of them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (min), first / fourth / fifth CI run
     - Together (core-minutes), first / fourth / fifth
   * - trim
     - 24
     - 5.0 to 6.9 / 6.6 to 9.2 / 7.6 to 10.2
     - 133 / 175 / 204
   * - trim_sound
     - 4
     - 5.0 to 5.2 / 6.6 to 7.1 / 8.1 to 8.6
     - 20 / 28 / 33
   * - main
     - 3
     - 5.0 to 5.3 / 6.5 to 6.8 / 8.7 to 8.8
     - 16 / 20 / 26
   * - psrr
     - 27
     - 0.13 to 0.19 / 0.14 to 0.27 / 0.16 to 0.24
     - 4 / 5 / 5
   * - model
     - 3
     - 0.9 to 1.0 / 1.1 to 1.2 / 1.4 to 1.6
     - 3 / 3 / 4
   * - stab
     - 3
     - 0.3 to 0.4 / 0.3 to 0.4 / 0.4 to 0.5
     - 1 / 1 / 1.5
   * - thd, span, noise, ac
     - 3 each
     - 0.05 to 0.3 / 0.05 to 0.4 / 0.06 to 0.4
     - 2 / 2 / 2
   * - idd
     - 1
     - 0.5 / 0.6 / 0.7
     - 0.5 / 0.6 / 0.7
   * - sar_flow, sar_bench
     - 1 each
     - 0.8 / 1.0 / 1.2, a few seconds
     - 1 / 1 / 1.3
   * - all benches of signoff/nitvox.toml
     -
     -
     - 179 / 236 / 279
   * - whole CI (install, build, tests, both configurations)
     -
     - 24.3 min (1457 s) / 32.0 min (1922 s) / 37.6 min (2256 s); the second and third took 30.8 min (1846 s) and 32.2 min (1930 s)
     -

A sixth CI run, of commit "README, notes and review: the fifth CI run of the same benches
(2256 s, 279 core-minutes) and a run keeping only the measured vectors" (documents only
since the fifth), took 36.8 min (2208 s) and ended with SIGNOFF PASS for both
configurations; its bench times were not tabulated.

The runs had the same decks and nothing else on the machine, yet every whole-circuit run
took 28 to 35% longer in the second to fourth and 50 to 75% longer in the fifth than in the
first, so this machine's speed varies by that much from one run to the next. A typical trim
run (sample 1, beside one other run, ``rusage all``) took 353 s on one day and 462 s on the
day of the fifth CI run, with about the same 7,400 to 7,500 accepted time points and 36,300
to 36,600 iterations, so the work was the same and the machine slower. CI takes 24 to 38
minutes on it against the 30 it aims at: within it on a fast run, over it by up to 7.6
minutes on a slow one. The sign-off is 179 to 279 core-minutes against the 240 it aims at: a
machine with 4 cores would take 50 to 75 minutes, and one with 2 cores 95 to 145, over CI's
120-minute stop on the slowest day. The 31 whole-circuit transients with a search (24 trim
runs, three main runs and four trim_sound cases) keep CI this long: they are 169 of the 179
core-minutes in the first run and 263 of the 279 in the fifth. Each simulates every block on
transistors with the SAR as about 800 standard-cell transistors, and almost all of a run is
spent at the clock's 64 edges, which need 0.5 ns breakpoints where the SAR's clock buffer
switches or the flops lose their state. Since the first cut (472 core-minutes) the clock
stops after the search, the psrr bench sweeps both frequencies in one analysis, the
breakpoints cover only the switching part of each edge, the pivot floor is 1e-15 (2.5 times
faster at slow_cold), and idd runs with the clock stopped. The chain fixture now starts each
operating point from generated guesses (``make nodesets``, bench/nodeset_chain.inc), which
brought a solve from about 3,300 Newton iterations to 7 to 18 and the psrr runs from about a
minute to 10 s, with the same figures within the operating point's tolerance. The
whole-circuit fixture keeps ngspice's own start (3,100 to 3,300 iterations, about 30 s a
run): with the guesses there, two of the 24 trim runs stopped with "timestep too small" 10
ns into a strobe, the stop that any change to a whole-circuit deck has moved onto one or two
runs in 32. Second-order gear would halve the search runs but stopped four fast_hot samples
and lost a flop's state in one slow_cold sample, so it is not used (sections on run time and operating points, above). The KLU solver, started from generated guesses, factors the
matrix six times faster and took a trim run from about 410 s to 270 s. Its CI run took 17.9
minutes (1074 s) but stopped three of the 24 trim runs 10 to 11 ns into a strobe, so the
whole-circuit decks went back to the sparse solver (KLU section, above). A shorter CI
needs the cause of that stop found first: in the one run examined it is a collapse of the
time step at a clean comparator decision, which one option or another moves from run to run
but none has removed. Keeping only the vectors that a whole-circuit bench measures
(``.save``) cut a trim run's memory from 544 MB to 113 MB but not its time (the same 10,163
time points; 462 s with every vector against 489 s, side by side), so the benches keep every
vector.

CI time, the whole circuit's own guesses and the truncation tolerance
---------------------------------------------------------------------

With the signal path drawn, CI took 46 to 48 minutes (2760 to 2860 s) against its 30. The
models configuration's spec check was 2338 s of the 2789 s run, and the five drawn blocks'
configurations, run one after another with three corners each, about 7 minutes. Three
changes that leave the whole-circuit decks as they were went in:

- The stab bench's guesses on its probes' gate sides (above), which took its slow_cold run
  from 9.2 minutes, the last run of the sign-off to finish, to 2.5 to 4.2 minutes for the three
  corners in the CI runs since.
- The trim_sound row, four whole-circuit runs and 30 core-minutes for a case that the
  specification leaves to the host, runs outside CI as ``make sound``, which writes its
  four cases to ``doc/sound.rst`` (``scripts/record.py``, which also writes a case without a
  value as a failure with its log's last error). Its runs of commits c404264 and 443687a gave
  the four values of the CI runs before to seven digits (2.555, 13.232, 13.067 and 2.390 mV).
- ``.ci/run`` runs the five drawn blocks' configurations side by side, each on three cores,
  before the models configuration. In the CI run of commit da8fa9a they took 3.6 minutes.

Every run below simulates the drawn blocks extracted (capacitance only), the DAC, the
comparator and the shifters as schematics and the SAR as standard cells. A typical and a
slow_cold trim run (nominal, KLU, the chain's guesses, the two side by side with ``rusage
all``) then showed where a whole-circuit run's time goes:

.. list-table::
   :header-rows: 1

   * - Run
     - Time (s)
     - Newton iterations, all and in the transient
     - Time points, accepted and rejected
     - Loading and factoring (s)
   * - typical
     - 436
     - 39,573 and 36,176
     - 7,455 and 2,714
     - 377 and 27
   * - slow_cold
     - 440
     - 38,976 and 34,744
     - 7,257 and 2,413
     - 381 and 26

The operating point was about 88 s of the 436: from the chain's guesses, which leave out the
SAR, the comparator and the shifters, every whole-circuit run of the CI runs before went on
to dynamic gmin stepping (3,400 iterations, each dearer than a transient one). A new bench
of ``make nodesets`` solved the whole circuit held at code 32 from ngspice's own start on the
sparse solver (2.3 minutes for the three corners) and wrote all 1,117 of its nodes as the
whole-circuit guesses. With them the operating point took 12 to 25 iterations at typical
and fast_hot and 18 to 974 at slow_cold over the 24 mismatch samples (operating point alone,
``signoff sim`` of a copy of the trim deck), and slow_cold sample 2 still went on to gmin
stepping. The transient was unchanged (36,004 and 34,768 iterations). The sparse solver from
the same guesses ended typical and slow_cold at the same code 31 with 2.539 and 2.829 mV
after trim, against 2.582 and 2.769 mV with KLU, within the operating point's tolerance at
MIC's 1.2 TOhm node.

The CI run of that set-up (commit da8fa9a, 2312 s, with two profiling runs beside it for
part of the time) finished all 24 trim runs, but the main run at slow_cold stopped with
"Timestep too small; time = 7.00196e-05, timestep = 2.5e-18: trouble with node
xtop.xchain.xs2d.tail" after 689 accepted points. Its own deck stops at the same time when
run by hand. Over its last twelve points, 39 ps to 0.9 ns apart, the comparator decides
cleanly 16 to 20 ns after the strobe's rising edge (its regenerating output from 1.87 to
2.29 V, the other near 2 mV), Q rises to 3 V and QN falls to 0.1 mV, and the S2D's tail
stays at 2.02722 V, so the node that ngspice names is again not where the circuit moves.
The same deck with the transient stopped at 72 us in place of 3.02 ms passed the point, as
every other change to a whole-circuit run has moved the stop. So did the deck with the S2D
tail's well capacitance at 1 fF or at 464 fF in place of 232 fF, but those changes moved the
time points from the first microsecond on, so they do not show that the tail takes part. An
option cannot be changed partway through the run either: ``stop when time > ...`` and
``resume`` stopped every resumed run at once with "timestep too small", at 70.0191 us and
also at 69.1 us, where nothing switches, with no option changed. The whole-circuit guesses were
taken back (commit b56d320), and the decks are again those of the CI runs of commits 670bc07
and 9789139, which finished all 31 whole-circuit runs. The sparse solver, which the
whole-circuit decks used before the signal path was drawn, would make each run 2.7 times as
long with the extracted blocks, so the decks stay on KLU with the chain's guesses, the
set-up that has finished every run since.

Two levers for the transient itself were looked at. A truncation-error tolerance of 20 in
place of ngspice's 7 cut the typical run to 26,644 iterations and 5,263 accepted and 1,091
rejected points, with the same code and offset after trim to 0.1 uV, and fast_hot ended at
code 31 too (0.83 mV). At slow_cold it stopped with "timestep too small" at 590.003 us, 3 ns
into a clock edge where only the SAR's counters switch, again naming the S2D's tail, so it is
not used. Fewer clock edges where only the clock tree switches would change the SAR's timing
or the clock, an architecture change with its own review and the SAR's bench, flow and
search time rerun, and was not tried.

The CI run of commit b56d320, with the decks taken back, took 2267 s and ended with SIGNOFF
PASS for all six configurations. All 27 whole-circuit runs finished, none with
"timestep too small" or a transient operating point in its log, and every value of the
datasheet's table was the same to its printed digits as in the run of commit 670bc07. The
run of commit 9789139, with the same decks, had also finished every whole-circuit run. Against the run with the whole circuit's guesses, all 24 trim runs ended at the same
codes, and the offset after trim moved by at most 0.59 mV (slow_cold samples 1, 6 and 8,
whose output before trim moved by as much), within the operating point's tolerance. The
trim runs took 6.3 to 8.7 minutes, the main runs 7.9 to 8.4, the stab bench 2.8 to 3.8, and
the drawn blocks' configurations, side by side, about 3.5 minutes. That is 37.8 minutes of
CI against 46.5 in the run of commit 670bc07. The CI run of commit a547f73, with the same
whole-circuit decks (the commits between changed documents, records and the plot script),
took 2349 s, ended with SIGNOFF PASS for all six configurations, finished every
whole-circuit run and gave the same table to the printed digits; its trim runs took 6.6 to
8.4 minutes and its benches 273 core-minutes.

Schematic runs of the chain benches
-----------------------------------

``make plots`` drew the response with the drawn blocks extracted and again as their
schematics (``signoff sim ... --schematic``). The schematic runs now stop at once with
".nodeset syntax error" on ``v(xchain.xbias.net_6_72)``: the chain fixture's generated
guesses name nets that only the extraction has, and a guess on a node that the netlist lacks
stops ngspice. The response curve now shows the extracted chain alone, at the three corners.
A comparison with the schematics would need guesses generated from a schematic run.

The step collapse at a strobe found
-----------------------------------

The quickest recorded stop is the main run at slow_cold of commit da8fa9a. Rebuilt in a
worktree of that commit (``signoff sim signoff/nitvox.toml main --corner slow_cold``), it
stopped at the recorded point, "Timestep too small; time = 7.00196e-05, timestep =
2.5e-18", after 689 accepted points, in 44 s, and its ``run.sp`` run alone by hand stopped
the same way every time. The step in the message says which test failed. ngspice's smallest
step is 1e-11 of the 2 us maximum step, 2e-17 s, and 2.5e-18 s is that divided by 8, the cut
that follows a Newton solve that did not converge. So the run ended on failed Newton solves at
the smallest step, not on the truncation-error test as the earlier notes assumed. After the
stop, ``show all`` printed NaN for every operating-point value of all 1,603 PSP103 instances
and for the current of every capacitor, so the solution of the last attempts was NaN
throughout.

Three experiments on that deck narrowed it down.

- A restart from every node voltage at the accepted point 4.6 ns before the stop (``.ic`` on
  the 1,347 nodes that are not inside a device, the sources shifted in time, KLU, the same
  options) solved its operating point, followed the decision's edge to within 3 mV and ran
  1 us through the point. The circuit's state alone does not stop the run.
- ngspice refactors the KLU matrix on the pivot order of the transient's first step, and
  chooses pivots afresh only when a pivot is exactly zero. A separate two-node island of
  B and G sources whose diagonal pivot drops to exactly zero at a chosen time forces that
  fresh choice for the whole matrix there, and leaves the rest of the run untouched: with
  the drop after the end of the run the deck stopped at the same 70.0196 us, and the
  reorder time in ``rusage`` doubled when the drop fell inside the run. With the drop at
  70.010, 70.019 and 70.01958 us the run still stopped at the same point, so stale pivots are
  not the cause.
- A small C library preloaded into ngspice (``scripts/osdi_probe.c``, ``make probe``)
  wrapped the evaluation of the kit's compiled PSP103 model and printed each lv device whose
  terminals left -0.25 to 1.25 V, or whose outputs were not finite, with its name and the
  time of the attempt. The run stopped at the same point with it. It is run by hand, for
  example ``PROBE_OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi PROBE_T=70e-6
  PROBE_HI=1.25 PROBE_LO=-0.25 PROBE_NAME=lv_ LD_PRELOAD=build/probe/osdi_probe.so ngspice
  -b run.sp`` in a run folder with its ``.spiceinit``, and ``tests/test_osdi_probe.py``
  checks it on one transistor whose drain is driven past the window.

The last accepted point is 70.019571 us, 19.6 ns after the strobe's rising edge. The
decision (nitvox_lsdn's output) is at 0.60 V and rising at about 0.1 to 0.2 V/ns, and the SAR
nets that it drives through x2, x15 and x45 (n16, n34, n64) fall at up to 0.75 V/ns. The
attempts after it went as follows:

==================  =========  ============================================================
Attempt at (us)     Step (ns)  What the wrapper saw
==================  =========  ============================================================
70.019841           0.27       in the first Newton iteration, internal nodes of the cells
                               that switch leave the rails: x39 (or2) 1.89 V, x16 (o21ai) a
                               stack node at 1.48 V, x46 (a22oi) a stack node at -0.40 V,
                               and Db, the node behind the D input of flop x62 (TRIM5's
                               flop, D from x46), at -5.14 V; the attempt is not accepted
70.019991           0.42       from the second iteration on, nodes in x9 and x62 grow to
                               1e7 to 1e10 V within the attempt and the PSP103 model
                               returns NaN (57,462 NaN evaluations in that attempt)
70.019624 and on    0.053 to   the first PSP103 evaluation of every attempt already has NaN
                    2e-17      at its terminals, the step is cut by 8 each time, down to
                               the smallest step
==================  =========  ============================================================

So the mechanism is this. The cells that read the decision switch within a step of 0.3 to
0.4 ns that the truncation-error control chose on the decision's slow ramp. Their internal
nodes carry only the cells' junction capacitance, about 1 fF, and no wiring, because the
synthesised SAR netlist has none, so the linearised update moves them by volts. The kit's
PSP103 Verilog-A has no ``$limit``, so ngspice limits no junction or gate voltage of it, as
its own MOS models would, and an iterate beyond the rails diverges until the model
overflows. ngspice's OSDI devices evaluate at the previous iterate, so every shorter attempt
after that starts from the NaN solution and no step, however small, can recover. The node
that ngspice names is the first node in its own order to fail the convergence test once the
solution is NaN, which is why VREF, IBIAS and the S2D's tail were named in earlier stops and
never the SAR. Whether a 0.3 to 0.4 ns step lands on the steep part of a cell's transition
depends on the whole step sequence, which every option, guess or device changes, and that
is why each change to a deck moved the stop to another run.

The other quick recorded stop is the slow_cold trim run (nominal sample) with a truncation
tolerance of 20, 3 ns into a clock edge where only the SAR's counters switch. Rebuilt on the
decks of commit da8fa9a with ``trtol=20`` it stopped at the recorded 590.003 us, and with the
wrapper it showed the same sequence in a flop that the clock drives. The attempt at
590.003480 us, a 0.26 ns step, moved two internal nodes of x50 (the flop of hold0) to 2.74 V
and 1.99 V in its first iterations, went on to NaN within the attempt, and each of the eight
shorter attempts after it started from NaN. With ``trtol=20`` on the decks of commit
7703909, which are those of the README's CI run, the same run finished (code 31, 3.33 mV),
as other changes have moved the stop before.

The mend has to keep the cells' iterates near the rails or keep the steps short where they
switch, and a candidate is judged by the near misses that it leaves, the attempts with an lv
iterate beyond -1 to 2 V, counted with the probe, not by one deck that finishes. Over the
first 70 us of the da8fa9a main deck there were four: at the RST_N edge (25 us, -3.4 V), at
the clock's falling edges at 40 and 60 us (-1.8 and -1.9 V), and at the strobe (3.9 V) that
ended the run. Every run in the table below had the probe loaded and ran with three to five
others on the machine, and the near misses are those of the transient (the operating point's
gmin stepping has one of its own in every run).

.. list-table::
   :header-rows: 1

   * - Deck and change
     - Run (s)
     - Time points, Newton iterations
     - Near misses
   * - da8fa9a main at slow_cold, first 150 us, as it was
     - stopped at 70.02 us
     -
     - 7 (4 before the stop)
   * - the same, 2 fF on each of the SAR's 59 internal nets
     - finished
     -
     - 4 before 70.02 us
   * - the same, clock and reset corners every 0.25 ns over each edge
     - 119
     - 2,852 and 9,208
     - 8
   * - the same, corners every 0.1 ns
     - 160
     - 4,519 and 12,502
     - 5
   * - the same, truncation tolerance 5
     - 91
     - 2,388 and 8,225
     - 3
   * - the same, truncation tolerance 4
     - 103
     - 2,624 and 8,897
     - 2
   * - the same, truncation tolerance 3
     - 131
     - 3,128 and 10,340
     - 0
   * - typical trim run of commit 7703909 (nominal), whole run, tolerance 7
     - 497
     - 10,169 and 36,176
     - 25
   * - the same, tolerance 3
     - 668
     - 15,307 and 50,729
     - 0

Estimated wiring on the SAR's nets, which the specification asks of every schematic and
which the synthesised netlist lacks, left the near misses as they were, because the iterates
go wrong on the cells' internal nodes, which the nets' wiring does not reach. Denser corners
on the clock did not remove them either. A tighter truncation tolerance did: at 3 the near
misses were gone from the whole typical trim run, which ended at the same code 31 with the
offset after trim within 0.1 uV (2.5630 against 2.5628 mV) and took 34% longer. The
whole-circuit fixture (``bench/top_fixture.inc``) therefore sets ``trtol=3``, and the other
benches keep ngspice's 7.

With ``trtol=3`` every recorded stopping deck finished, each run by hand, six at a time. The
decks of da8fa9a and 5ec7e33 simulate the drawn blocks extracted; those of 5958c69 have only
nitvox_icb extracted and the other blocks as schematics. The
decks of the KLU commit 5958c69 were written by ``signoff sim`` of that commit with
``trtol=3`` added to its solver options, and their stops are those recorded in the CI run of
that commit, not rerun here. The equal-length redraw's deck was rerun without the change and
stopped again.

=====================================================  ======================  ==========================
Deck                                                   Stopped before at       With trtol=3
=====================================================  ======================  ==========================
main, slow_cold, commit da8fa9a                        70.0196 us              code 31, 2.77 mV, 561 s
trim, typical sample 4, KLU commit 5958c69             530.011 us              code 28, 3.46 mV, 387 s
trim, typical sample 8, KLU commit 5958c69             210.010 us              code 33, 3.50 mV, 419 s
trim, fast_hot sample 7, KLU commit 5958c69            210.011 us              code 38, 2.63 mV, 433 s
trim, typical sample 7, equal-length redraw 5ec7e33    610.012 us (rerun)      code 30, 0.03 mV, 629 s
=====================================================  ======================  ==========================

The trtol=20 deck is left out, because its stop came from the looser tolerance itself.

The CI run of commit 85c11a4, the first with ``trtol=3`` in the whole-circuit fixture
(``.ci/run`` in a fresh clone with an empty HOME), took 4445 s and ended with SIGNOFF PASS
for all six configurations. All 27 whole-circuit runs finished, none with "timestep too
small" or a transient operating point in its log. Every figure of the README's table was the
same to its printed digits as in the CI run of commit a547f73: the worst offset after trim
8.19, 8.27 and 6.11 mV, before trim 111.3, 113.5 and 106.9 mV, the search 605 us, the main
runs' gain 20.55, 20.56 and 20.53 dB, and the rail current 0.651 mA. The earlier CI run kept
no per-sample codes, so the codes were compared only through these figures and through the
nominal typical trim run above (code 31 both ways). Two simulations of the corner crossings
ran beside it for most of the run, and the trim runs took 12.9 to 17.5 minutes each against
6.6 to 8.4 minutes in the run of commit a547f73. CI now takes about twice its 30 minutes, and
the faster set-ups that the collapse blocked (guesses for the whole circuit's operating
point, guesses that start the SAR's flops in their reset state, fewer rejected points) are the
next step, each to be kept only if two sign-off runs in a row finish all 27 runs with the same
codes. A second CI run, of commit 325a8d9 with the same decks and nothing else on the machine,
took 3763 s, ended with SIGNOFF PASS for all six configurations, finished all 27 runs and gave
every value of the first run to all its digits; its trim runs took 10.7 to 14.4 minutes.

One faster set-up was measured on those decks, guesses for the SAR's nodes in their reset
state (the 395 SAR nodes of the CI run's operating points at sample 1 of each corner, taken
only at their own corner, beside the chain's guesses). The trim run of sample 1 was run four
at a time with ``rusage all``:

===========  ====================  ===================================  =======================
Corner       Set-up                Operating point, transient (iter.)   Run, code, after trim
===========  ====================  ===================================  =======================
typical      chain's guesses       3,154 and 53,524                     746 s, 27, 8.1898 mV
typical      and the SAR's         74 and 53,415                        668 s, 27, 8.1893 mV
slow_cold    chain's guesses       4,043 and 52,709                     759 s, 27, 1.4365 mV
slow_cold    and the SAR's         3,817 and 52,894                     822 s, 27, 0.8766 mV
===========  ====================  ===================================  =======================

At typical the operating point converged directly and the run was 10% shorter. At slow_cold
the direct solve still gave up and gmin stepping took as long as before, and the output before
and after trim moved by 0.56 mV, within the operating point's tolerance at MIC's 1.2 TOhm
node. The set-up is not kept: it saves nothing at slow_cold, and it has not had the two
sign-off runs that a change to the whole-circuit decks needs.
