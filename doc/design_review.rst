Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner with real loads. A second reading of the plan added two start-up cases.
Each row gives the case that failed, how much it matters, what changed, and the bench or
test that now covers it. Where that bench does not exist yet, the row says so and the item
is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Six SAR decisions leave the output anywhere within one LSB below the comparator's
       threshold. At slow_cold the LSB is 17.4 mV, so quantisation, 9 mV of comparator
       offset, settling and noise add up to 31 mV against the 25 mV limit.
     - high
     - A half-size DAC unit moves from SUMN to SUMP when DONE rises, which centres the
       residual within half an LSB (22.7 mV budget). It has its own up-shifter.
     - trim bench, offset_after row (8 seeds a corner). The SAR testbench cases near a code
       transition are not built yet.
   * - R2
     - A tone started at zero phase leaves the input high-pass's decaying offset in the
       output, which a one-period Fourier reads as 0.2 % THD at fast_hot.
     - high
     - The thd bench runs the chain without a clock, starts the tone at its peak and fits
       two whole periods after 1 ms with DC and trend in the same least-squares fit. A
       series bench source cancels the peak in the operating point, because ngspice solves
       it with the sine at its time-zero value; without it the bench read the decay of the
       whole k A as 0.067 % at fast_hot (design notes, THD bench).
     - thd row; ``tests/test_tonefit.py`` (a pure tone with a 2 mV offset decaying with
       tau = 3.5 ms reads below 0.01 %, a doubled second harmonic reads double)
   * - R3
     - A PMOS-input StrongARM resets its outputs low, so a NAND SR latch sits in its
       forbidden state between strobes and the SAR reads the idle level.
     - medium
     - A NOR SR latch holds the decision until the next strobe. The SAR reads it on the
       clock edge that ends the strobe.
     - trim and main benches (typical in CI so far)
   * - R4
     - DAC units and the follower tail put VDD ripple on the output in proportion to the
       trim, and no budget covered it. Benches at code 32 alone never see the worst case.
     - medium
     - Cascoded NMOS DAC sinks referenced to VSS, a cascoded follower tail, a 50 dB
       supply-rejection budget by path. The psrr and noise benches print codes 0, 32 and 63
       under one name, so the row holds the worst.
     - psrr_1k row (8 seeds a corner), noise_1k row
   * - R5
     - The VCM buffer is a unity-gain loop whose peaking reaches the output twelve times
       larger, and it had no stability row.
     - medium
     - pm_vcm row measured in place with its real load. The VCM filter capacitor sits at
       the divider tap, ahead of the buffer.
     - stab bench, pm_vcm row
   * - R6
     - At slow_cold r_DS is near 1 TOhm and f_L a fraction of a hertz. A sweep from 1 Hz
       finds no corner, the follower's input conductance corrupts Re(Y) read at audio, and
       the default gmin shunts MIC.
     - medium
     - The ac bench sweeps from 1 mHz, reads r_DS from Re(Y) at 1 mHz, and sets gmin to
       1e-15 S. The host wait before RST_N is given per corner by the model.
     - ac bench at every corner; the model's settling figure is not built yet
   * - R7
     - Whole-circuit transients dominate CI time, and thd was the longest run.
     - medium
     - thd runs the chain alone; trim ends 150 us after DONE; the holds shrink with the
       step (6, 5, 4, 4, 3 periods); every bench has a time limit.
     - CI time recorded in the README with the run that made it
   * - R8
     - The 2.2 GOhm floor of r_DS gives 62 Hz with 1.165 pF, so it does not meet the 60 Hz
       row by itself.
     - low
     - The divider targets about 3 GOhm at fast_hot (2.3 GOhm design floor). The rds row
       keeps 2.2 GOhm.
     - rds and f_low rows at fast_hot
   * - R9
     - The up-shifter was never run at its worst supply pair (weak NMOS at VDDL 1.08 V
       against strong PMOS at VDD 3.6 V, 0 C). If the strobe shifter fails, no decision is
       taken.
     - low
     - Crossing runs of the shifters at mos_sf, 0 C, 1.08 V / 3.6 V and mos_fs, 1.32 V /
       3.0 V.
     - block runs outside CI, recorded in ``doc/design_notes.rst``
   * - S1
     - Sound during the search is trimmed in as offset. A 5 mV peak 1 kHz tone at the
       source (52 mV, 3.3 LSB at the output) that peaks near the last strobe drives the SAR
       to code 36 where 39 nulls the output, leaving 40 mV of offset. DONE rises normally.
     - medium
     - Nothing inside the channel can tell sound from offset during a 0.6 ms search. The
       host must keep the source below about 0.2 mV peak while RST_N is high and DONE
       low, average the output after DONE, and repeat the search when the offset exceeds
       25 mV. This stands in the start-up paragraph of the README (Use) until the
       datasheet exists.
     - trim_sound, a row of the project's own, run by ``make sound`` outside CI (four
       whole-circuit runs at typical, record in ``doc/sound.rst``). In its run of commit
       c404264 the tone moved the search by one code at phase 180 (13.2 mV) and with the
       last strobe on its peak (13.1 mV), and not in the other two cases (2.6 and 2.4 mV),
       all within 25 mV.
   * - S2
     - A precharge that holds MIC at VCM while RST_N is low hides the divider tap's own
       offset (5 mV sigma at MIC, 60 mV at the output). The search trims with MIC at VCM,
       then MIC drifts to its tap over seconds at slow_cold and nothing trims it again.
     - medium
     - The precharge mode is not built. When it is added, it gets its own control, is
       released first, and RST_N stays low for about 5 tau after that, so the search sees
       MIC at its own tap.
     - not built yet, listed as pending

Review of the first cut
-----------------------

The first whole circuit was then read against its own runs and logs. Each repair below has
its row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI took 64 to 74 minutes on 8 cores (472 core-minutes), 318 of them in the 24 trim
       runs, against 30 minutes and a later machine with fewer cores. A typical trim run
       spent almost all of its 6,538 time points at clock edges, the clock ran on for eight
       periods after DONE, and at slow_cold the default solver spent most of each run
       factoring the matrix.
     - high
     - The clock stops after the 32nd period, and the psrr bench sweeps both frequencies in
       one analysis. The clock's 0.5 ns corners now cover only the part of each edge where
       the SAR's clock buffer switches, the pivot floor is 1e-15, and idd runs with the
       clock stopped. Second-order gear, KLU and a pivot floor of 1e-20 each made runs
       faster but stopped some of them at clock edges or in the operating point, or lost a
       flop's state, so they were dropped. With these CI took about 42 minutes and 300
       core-minutes. The chain fixture's operating points now start from generated guesses
       (design notes, operating points). Five CI runs of the same decks then took 24.3,
       30.8, 32.2, 32.0 and 37.6 minutes (179 to 279 core-minutes) as the machine's speed
       varied, so CI is within its 30 minutes on a fast run and up to 7.6 minutes over on a
       slow one, and the sign-off is over its 240 core-minutes on a slow one (README). The
       KLU solver with generated operating-point guesses took a CI run to 18 minutes but
       stopped three trim runs at a strobe, so it was taken back (design notes, KLU). No row, corner, sample or code was dropped,
       and the SAR and the clock frequency are unchanged.
     - CI time and each bench's core-minutes in the README; profile in the design notes
   * - C2
     - ``nitvox_comp`` carried a ``.nodeset`` and ``.ic`` on Q that ngspice dropped as a
       non-existent node, so its comment described a start state that never happened.
     - low
     - No start state in the product netlist. An ``.ic`` on the latch in the bench took
       effect but stopped whole-circuit runs at slow_cold and at strobes, so the operating
       point settles the latch and the first strobe sets it.
     - trim, main and idd benches at every corner; reruns of the failing decks in the design
       notes
   * - C3
     - 165 r3_cmc "vmax" warnings in a whole-circuit run, all on the Miller zero-nulling
       rppd resistors.
     - low
     - None needed. They come from intermediate Newton iterates during gmin stepping of the
       operating point, above the model's default vmax of 9.9e9 V. The solved operating
       point is normal and the transient prints none.
     - design notes, with the log positions and the solved voltages
   * - C4
     - The sound case with the tone's peak on the last strobe had not run cleanly.
     - medium
     - The clock and RST_N start 640 us late (``search_delay``), the tone starts at a zero
       crossing, and the last strobe meets its peak (phase 0) or trough (phase 180).
     - trim_sound row of ``make sound``, four cases at typical (``doc/sound.rst``)
   * - C5
     - The follower pair's well stood as 60 fF on the schematic against about 75 fF for the
       drawn devices.
     - low
     - The drawn well (44.4 um x 20.0 um) gives 74 fF from the kit's junction data, which
       the fixtures now carry because the kit's extraction leaves wells out.
     - ac and icb benches on the extracted block; ``well_diodes`` on the pending list

Review of the clock changes
---------------------------

Stopping the testbench clock after the search, the fewer breakpoints on its edges and the
idd bench with the clock held low change how the clock is used, so they were read by a
reviewer who had not worked on the design. The reviewer traced the RTL, ran the synthesised
SAR alone on the bench clock at eleven process, temperature and VDDL combinations, and ran
the idd deck and the chain at several codes at typical. Whole-circuit runs with the new
clock were not part of that review (see the design notes, run time).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A host that stops the clock after DONE and then repeats the search (RST_N low, then
       high) leaves the SAR in reset at code 32 for good, with DONE low and the output
       untrimmed. A floating CLK pin leaves the clock buffer's input near its threshold.
     - medium
     - The README's start-up rules now say that the clock runs, driven, from before RST_N
       rises until DONE is seen high (31 rising edges, or 32 when RST_N rises close to an
       edge), may then stop at either level but stays driven, and runs again before RST_N
       is next raised. DONE is synchronised by the host.
     - README (Use). A case in the SAR's own testbench is not built yet.
   * - K2
     - The generated clock has exactly the 31 rising edges after RST_N that a search needs.
       A later reset or one more hold period would leave DONE low, which would look like a
       failed simulation.
     - low
     - A test of the clock script checks that at least 31 rising edges follow the reset edge
       and that the reset rises well away from a clock edge.
     - ``tests/test_clock_pwl.py``
   * - K3
     - The 1 ns corners after each rising edge were dropped and the pivot floor lowered in
       one change, and neither had run over every whole-circuit run.
     - medium
     - A sign-off run of the working tree with both changes ran all 32 whole-circuit runs.
       Two stopped 11 ns into a strobe, and both of their own decks finished with a 1 pF
       capacitor on the IBIAS pin, which the fixtures now carry.
     - design notes (run time) and the CI run recorded in the README
   * - K4
     - The notes and the README still described a corner every 0.5 ns across each edge.
     - low
     - Both now describe the corners where the clock buffer switches, with the measured
       switching points.
     - documents
   * - K5
     - The idd deck's comment called the reset state a state after DONE. The architecture's
       bench table has idd after the search.
     - low
     - The comment now says that the SAR is held in reset at code 32. The rail current was
       the same within 14 nA over codes 0 to 63 and the half unit (chain at typical), and
       the whole circuit after a search read the same 0.654 mA.
     - idd bench
   * - K6
     - The idd deck never strobes, so the comparator's NOR latch is set only by the
       operating point. A latch left midway draws about 120 uA and would read 0.776 mA.
     - low
     - The deck prints idd_ma only when Q and QN are more than VDD/2 apart, so an unsettled
       latch leaves the row without a value, which fails.
     - idd bench

Review of the model and the faults
----------------------------------

Fitting the model and planting the circuit faults turned up two benches that did not measure
what they claimed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The stab bench injected a voltage alone, which misreads a loop whose gate side is not
       a far higher impedance than its feedback side. The S2D's differential loop read 69
       deg and had 14 to 16 deg, and a planted Miller-capacitor slip that oscillated left the
       row met.
     - high
     - Every probed loop is measured by voltage and current injection (Middlebrook), and the
       S2D has a 1.7 pF feedforward capacitor across each Rf (58 to 64 deg).
     - stab bench, pm_s2d row at three corners; ``tests/test_loop_injection.py`` (exact
       return ratio of a test loop, voltage injection off by 113 deg, a swapped current sign
       caught)
   * - M2
     - The thd bench's operating point held the source at the tone's peak, so the whole k A
       decayed through the window and read as 0.067 % THD at fast_hot, against 0.0034 % of
       distortion.
     - medium
     - A series bench source cancels the peak in the operating point (R2).
     - thd row; model THD against the chain in the model bench


Review of the signal-path layout plan
-------------------------------------

Before the S2D, the gain stage, the filter and the bias block were drawn, a reviewer who had
not worked on the plan read it against the netlists and the benches. Rows L1, L3 and L4 are
its findings (L2, the run time of the whole-circuit decks, is work of its own). Rows P1 to P8
are what drawing and integrating the four blocks needed: repairs, and one item still open (P7).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The four blocks' loops closed through zero-volt probes inside the cells. A drawn block
       has no device for them, so with the layouts the stab bench's probes would name nothing
       and pm_s2d, pm_gain, pm_lpf and pm_vcm would fail.
     - high
     - Each loop break is a pair of pins, joined by one net in ``nitvox_chain``. The stab bench
       and the block benches place ``nitvox_chain_probed``, the chain's wiring with a probe
       between each pair. Every margin was the same to five digits before and after, on the
       schematic at the three corners (design notes, loop breaks).
     - stab bench (pm rows of ``signoff/nitvox.toml``, extracted) and each block's own pm row
       (s2d, gain, lpf, bias benches, extracted)
   * - L3
     - The block rows measured what layout moves least. The input pairs' wells on their tails
       and the CMFB wells, which the extraction leaves out, were not in any bench, and the gain
       row loaded only the outputs.
     - medium
     - The host fixtures carry every well on a node that is not a supply, from the drawn well
       and the kit's junction data (76 to 232 fF on the pairs' tails). The block benches run
       in the whole chain, so the gain stage's summing nodes carry the DAC and its wire, and
       the filter drives 2 pF and the comparator. Each block bench also prints stage gain,
       f_0 and Q, or VCM against VREF/2.
     - block rows and the chain's rows, extracted, in the CI run recorded in the README
   * - L4
     - The bias block's Miller capacitor, one 73 um square, is 8.005 pF, over the cmim PCell's
       8 pF. The tap filter's comment gave 600 kHz for 25 kOhm and 5 pF.
     - low
     - Two 4 pF units (51.6 um squares) with abutting bottom plates. The comment now gives
       1.3 MHz.
     - DRC and LVS of ``nitvox_bias``
   * - P1
     - 48 nodes between kit resistors and probes had no capacitance at all, and the chain's
       0.1 to 0.5 pF estimates also stood for wiring inside the blocks that are now drawn.
     - medium
     - Every inner node of the DAC, the comparator and the shifters and every net between
       blocks carries an estimate at 0.1 fF/um, from the bias block's extraction. The drawn
       blocks bring their own.
     - every chain and whole-circuit bench of the CI run
   * - P2
     - With the signal path extracted, the sparse solver's factors filled in five times over
       and a whole-circuit run took 2.7 times as long, which would have taken CI past its
       120 minutes.
     - high
     - The whole-circuit decks run on KLU, started from the chain's guesses at code 32 and
       the up-shifters' reset states. Without the guesses one slow_cold operating point in
       eight failed.
     - the 31 whole-circuit runs of the CI run recorded in the README
   * - P3
     - The guess generator's own deck included the guesses it writes, so a renamed node
       stopped the generator as well as every chain deck.
     - low
     - The generator's deck starts from ngspice's own point. It also writes the
       whole-circuit guesses, without the nodes that KLU cannot hold.
     - ``tests/test_nodeset.py``
   * - P4
     - The gain_rin_slip fault patched the gain stage's schematic, which the models
       configuration no longer simulates once the block is drawn, so the fault could not be
       caught.
     - medium
     - The same slip (both input units at twice their resistance) is now planted in the
       layout script, and a second layout fault leaves one Rf unit out of the gain array.
     - gain_rin_slip (row gain_1k) and gain_rf_unit_missing (LVS of ``nitvox_gain``)
   * - P5
     - With the comparator on the outputs, the filter bench's operating point at slow_cold
       fell back to a transient one with MIC near 0.3 V and printed 124 deg.
     - medium
     - The bench, which runs only ``op`` and ``ac``, uses ngspice's default reltol of 1e-3.
     - lpf row at slow_cold
   * - P6
     - The VCM buffer's 50 um fingers at the centre of the array were more than 20 um from a
       well tie (LU.a).
     - low
     - A tie strip on the common source runs down the middle gap of the A B B A array.
     - DRC of ``nitvox_bias``
   * - P7
     - Differential wires are of unequal length: the S2D's INP/INN, SP/SN and OUTP/OUTN, the
       VCM buffer's x and y, and the gain stage's GP/GN and dp/dn (by 14 to 54 um). In the
       S2D, SN runs beside OUTP and SP beside no wire of the other side.
     - medium
     - Open. A redraw to one length (within 3 um, the S2D's summing nodes between its
       outputs) passed DRC, LVS and the blocks' rows, but the whole-circuit runs with it
       failed the operating point at slow_cold and then stopped at a strobe, so it was taken
       back (design notes, equal wire lengths).
     - pending row signal_path_wire_match
   * - P8
     - With the S2D redrawn, its bench's operating point at slow_cold fell to a transient one in one of a loop's
       two injections, with MIC unsettled, and printed 60.0 deg for a margin of 65.5.
     - medium
     - The S2D, gain and bias benches start from guesses on the chain's own nets
       (``bench/nodeset_nets.inc``, from ``make nodesets``). The filter bench keeps P5's
       set-up, since the guesses sent it to a transient operating point.
     - s2d, gain and bias rows at slow_cold in the CI run recorded in the README;
       ``tests/test_nodeset.py``

Review of the run time and the start-up
---------------------------------------

Row L2 is the last finding of the signal-path review, on the whole-circuit runs and CI's
time. Rows T1 to T5 are the changes made for it and for the start-up from supply-valid.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L2
     - Every change to the whole-circuit decks has moved the step collapse at a strobe onto
       one or two of the 31 runs, and on 8 cores they take four rounds, so CI took 46 to 48
       minutes with the signal path drawn, against its 30.
     - high
     - The decks that finish stay as they are. CI lost the four trim_sound runs (T2), the
       stab bench's 9-minute tail (T1) and the drawn blocks' configurations in series (T3).
       Two set-ups were tried and taken back because a run stopped at a strobe: guesses on
       every node of the whole circuit, which saved its operating point (about 20% of a run,
       main at slow_cold stopped), and a truncation tolerance of 20 (26% fewer iterations,
       a slow_cold trim run stopped). Fewer clock-tree-only edges, an architecture change,
       were not tried. CI stays over 30 minutes, and the README names the run.
     - every whole-circuit run finishing in the CI runs of commits 670bc07, 9789139, b56d320
       and a547f73, with the same decks; design notes, CI time
   * - T1
     - The stab bench at slow_cold ran past its 10-minute limit in the CI run of commit
       9789139, so five margin rows had no value there. The probes split each loop's net,
       and the gate sides had no guess, so all 16 analyses fell to gmin stepping.
     - high
     - ``make nodesets`` writes each probe's gate side with its feedback side's guess
       (``bench/nodeset_probed.inc``), which the stab bench includes. Its operating point
       takes 57 iterations in place of 4,788, with every margin the same to six digits.
     - stab rows at slow_cold in the CI run recorded in the README; ``tests/test_nodeset.py``
   * - T2
     - trim_sound, a row of the project's own for a case that the specification leaves to
       the host, took four whole-circuit runs (30 core-minutes) of every CI run.
     - low
     - It runs outside CI as ``make sound``, which writes each case, its limit and any run
       without a value to ``doc/sound.rst`` and fails when a case fails.
     - ``make sound`` at commits c404264 and 443687a (the same four values as in CI before);
       ``tests/test_record.py``
   * - T3
     - The five drawn blocks' configurations ran one after another, each on three cores,
       about 7 minutes of CI.
     - low
     - ``.ci/run`` runs them side by side, each with its own log printed in turn, before the
       whole circuit takes every core.
     - the CI run recorded in the README
   * - T4
     - The host's wait before RST_N was counted from the divider's knee and left out MIC's
       climb from where the supply ramp leaves it, about 0.7 tau.
     - medium
     - The model counts from supply-valid with the stack's large-signal current in closed
       form, from MIC at 0.33 V. A power-up bench on transistors at fast_hot ramps every
       supply from zero with the chain at code 32 and no clock. The datasheet's steps and
       wait table follow the model, with 5% added by the host.
     - ``make startup`` at commit 193bbcd and again, from a committed tree, at 7703909
       (30.11 ms on transistors against the model's 29.75 ms both times,
       ``doc/startup.rst``); ``tests/test_model.py``
   * - T5
     - The README held the history of every CI run and solver set-up, so a newcomer could
       not find the results and the commands quickly.
     - low
     - The README opens with the IP, its block diagram, the two commands and the results of
       one CI run. The history moved to the design notes.
     - README

Review of the SAR's gate view and of the trim and strobe layout plan
--------------------------------------------------------------------

A further review read the plan for running the SAR as its gate netlist in Icarus inside
ngspice (d_cosim) and the plan for drawing the DAC, the comparator and the shifters. Row H1
came from the fourth review of the whole project, and row H2 from a run of the kit's n-well
diode on the divider's taps.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Input bridges with thresholds at 40% and 60% of VDDL pass an unknown into Icarus
       while a 5 ns clock edge is between them, and the kit's flop primitive has no row for
       a clock edge into an unknown with D unlike Q, so the strobe flop can stay unknown.
     - medium
     - A gate view, if one is made, uses a single threshold at VDDL/2 on every input bridge
       and fails a run in which any SAR output is unknown after reset.
     - no gate view is built, so nothing runs it; every whole-circuit deck keeps the SAR on
       transistors (G3)
   * - G2
     - d_cosim drives every output to zero until the first accepted step, so the operating
       point would sit at code 0 instead of 32 and the first decision would fall on the
       filter's overshoot.
     - high
     - The bridge boundary goes at the flops' outputs, with the netlist's own inverter on
       TRIM5 kept as transistors, and a comparison checks the code at 1 us and the offset
       before trim.
     - no gate view is built (G1)
   * - G3
     - The offset and search row is specified on the whole circuit on transistors, and only
       the 24 trim runs give its figures under mismatch. With a gate view in those runs no
       CI run would give that row with the SAR on transistors.
     - high
     - Every whole-circuit deck keeps the SAR as kit standard cells on transistors. CI time
       is to be cut by removing the step collapse instead.
     - trim and main rows at every corner in the CI run named in the README, all with
       ``build/sar/nitvox_sar.spice``
   * - G4
     - The drawn DAC's own span rows are an operating point, and a capacitance-only
       extraction cannot move them, so they would repeat the chain's span rows.
     - low
     - They stay as the drawn DAC's consistency rows, and the DAC's bench also prints the
       output's settling at the end of the shortest hold after a trial step, with the
       extracted switch coupling into SUMP and SUMN, as a figure without a limit.
     - not built: the DAC is not drawn yet, and ``nitvox_dac`` is on the pending list
   * - H1
     - The generated operating-point guesses chose their values by supply alone, so a
       crossing took another corner's guesses. The stab bench at slow_cold with VDD at
       3.6 V took fast_hot's, its operating point failed every stepping method, fell to a
       transient one, and the bench ran past its 10-minute limit.
     - high
     - Each generated guess is taken only by a run at its own corner, which the deck tells
       from the kit's corner parameters (the hv MOS, rppd and MIM sections), vdd and vddl.
       Any other run solves from ngspice's own start. ngspice's expressions cannot see the
       temperature, so a run that differs from a corner by temperature alone still takes
       that corner's guesses.
     - the crossing runs of ``make crossings`` with the drawn blocks extracted (design notes,
       crossings outside CI); ``tests/test_nodeset.py``
   * - H2
     - The offset figures and start-up leave out the divider taps' n-well leakage, which
       at 70 C moves MIC and the untrimmed offset.
     - medium
     - The datasheet says the trim holds at the temperature of the search.
     - datasheet, start-up; ``well_diodes`` pending
