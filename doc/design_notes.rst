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
a corner every 0.25 ns across each edge and a few short steps after it
(``scripts/clock_pwl.py`` writes ``bench/clock.inc``). The toggle chain then counts correctly
with a 1 us step limit elsewhere.

SAR counter skipped states with the clock pin on every flop
-----------------------------------------------------------

In the same runs the hold counter stepped by two, and the second synchroniser flop took its
input on the same edge as the first. All 16 flops hung directly on the clock pin, whose 5 ns
edge crosses their input thresholds at different times. Synthesis now inserts an
``sg13g2_buf_4`` clock buffer (``clkbufmap`` in the Makefile), so the flops see a sharp edge.
The runs that showed the fault had both this and the step problem above, and the two fixes
were not tried apart.

Transient operating point of the whole circuit failed with gear integration
---------------------------------------------------------------------------

With ``method=gear reltol=1e-4`` the trim deck stopped at "Transient op failed" although a
plain ``op`` of the same netlist converged by dynamic gmin stepping. The default trapezoidal
method finds the transient operating point, so the configuration no longer sets integration
options. The chain benches give the same figures either way (ac and thd at typical).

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

The kit has no plain n-well diode, so the n-well of the device whose source is MIC is modelled
by the ``isolbox`` device with its inner p-well shorted. ngspice's gmin current through the
well junctions pulls MIC down, by 5.6 mV at slow_cold with gmin at 1e-15 S and by 21.5 mV with
all eight wells modelled, so only the well on MIC is kept in the schematic. Extraction will
return the other wells as plain capacitance, and Cp2 is expected to rise from 45 fF to about
66 fF, still under the 100 fF limit.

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
