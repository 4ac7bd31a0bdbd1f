# Nitvox: MEMS microphone read-out front end

Nitvox reads out a 1 pF MEMS capacitive microphone by constant charge on IHP SG13G2. A stack of diode-connected sg13_hv PMOS in subthreshold holds the microphone node (MIC) at half the reference, and a unity-gain follower buffers it. A fully differential converter, a x12.02 resistive gain stage and one Sallen-Key low-pass a side give 20.5 dB from the acoustic source to a differential output, from a few hertz (43 Hz at fast_hot) to about 11.6 kHz. There are no coupling capacitors, so at start-up a 6-bit SAR in sg13g2_stdcell logic strobes a StrongARM comparator on the output and trims the chain's offset with a current DAC in the gain stage's summing nodes. The input conversion block (nitvox_icb) and the signal path (nitvox_s2d, nitvox_gain, nitvox_lpf, nitvox_bias) are drawn and extracted.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply, shared with the host's logic |
| VDDL | supply | 1.08 to 1.32 V | SAR logic |
| VSS | ground | 0 V | substrate and return |
| VREF | input | 2.40 V | clean reference from the host through 1 kOhm |
| IBIAS | input | 2 uA into the pin | bias reference from the host, drawn from VDD |
| MIC | input | VREF/2 | microphone node: C_MCM driven by the acoustic source, Cp1 = 0.1 pF to VSS |
| OUTP, OUTN | output | VCM +/- 0.5 V | differential output, 2 pF a side |
| CLK | input | VDDL | calibration clock, 50 kHz, 5 ns edges |
| RST_N | input | VDDL | low holds the trim at code 32, rising starts the search |
| DONE | output | VDDL | high once the search has ended |
| TRIM[5:0] | output | VDDL | trim code, for test |

## Specification

Every row of the specification, with the worst value at each corner over its mismatch samples, trim codes and cases, and in brackets its margin to the limit in the row's unit. The table is written by `make datasheet-table` (scripts/datasheet_table.py) from the values of the sign-off run named below, and pasted here. From: E is a simulation of the whole channel with nitvox_icb and the four signal-path blocks extracted from their layouts (capacitance only), the DAC, the comparator and the shifters as schematics with estimated wiring, and the SAR as synthesised standard cells; X is one drawn block's own configuration, the block extracted in the chain with the other blocks as schematics; M is the model against E; L is logic simulation of the SAR's RTL and synthesised netlist in Icarus; R is the SAR routed by the kit's OpenROAD flow.

The run is the CI run of `.ci/run` in a fresh clone of commit 85c11a4 ("The step collapse at a strobe found and mended ...") on 2026-12-26 (4445 s; `signoff run` of all six configurations with 8 cores, fixed mismatch seeds 1 to 8 where a row asks for samples, SIGNOFF PASS for all, every whole-circuit run finished). Every value is the same to its printed digits as in the CI run of commit a547f73 (2349 s), whose whole-circuit decks used ngspice's default truncation tolerance, and as in the CI runs of commits b56d320 and 670bc07. The model's records, the calibration spread and the plots further down were made before the signal path was drawn, as each says.

| Row | Limit | Unit | typical (margin) | slow_cold (margin) | fast_hot (margin) | From |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, source to differential output (gain_1k) | 18.5 to 21.5 | dB | 20.56 (0.9403) | 20.56 (0.9359) | 20.54 (0.9598) | E |
| Low -3 dB corner (f_low) | at most 60 | Hz | 2.001 (58) | 0.1156 (59.88) | 43.11 (16.89) | E |
| Input-referred noise at 1 kHz, at the source (noise_1k) | at most 0.8 | uV/rtHz | 0.2079 (0.5921) | 0.1908 (0.6092) | 0.4012 (0.3988) | E |
| THD, 50 mV peak 1 kHz source (thd) | at most 0.1 | % | 0.0009 (0.0991) | 8.59e-05 (0.09991) | 0.0034 (0.0966) | E |
| Supply ripple rejection at 1 kHz, referred to the source, under mismatch (psrr_1k) | at least 45 | dB | 79.67 (34.67) | 79.52 (34.52) | 74.01 (29.01) | E |
| Differential output offset after trim, comparator offset included (offset_after) | at most 25 | mV | 8.19 (16.81) | 8.264 (16.74) | 6.111 (18.89) | E |
| Search time from the settled operating point (search_time) | at most 1000 | us | 605 (395) | 605 (395) | 605 (395) | E |
| Trim reach above the mid code, differential output (span_up) | at least 0.4 | V | 0.4895 (0.08947) | 0.5357 (0.1357) | 0.4444 (0.04444) | E |
| Trim reach below the mid code, differential output (span_down) | at least 0.4 | V | 0.5053 (0.1053) | 0.553 (0.153) | 0.4588 (0.05878) | E |
| Current from the 3.3 V rail (idd) | at most 1.5 | mA | 0.6511 (0.8489) |  |  | E |
| Divider resistance at the microphone node (rds) | at least 2.2 | GOhm | 70.87 (68.67) | 1.23e+03 (1.23e+03) | 3.285 (1.085) | E |
| Cp2: follower input, divider and wiring at the microphone node (cp2) | at most 100 | fF | 26.17 (73.83) | 25.62 (74.38) | 27.48 (72.52) | E |
| k = C_MCM/(C_MCM+C_TOT) (k_ratio) | at least 0.83 |  | 0.888 (0.05797) | 0.8884 (0.0584) | 0.8869 (0.05694) | E |
| f_L from r_DS and C_TOT against the simulated corner (f_low_formula) | at most 10 | % | 0.3327 (9.667) | 0.57 (9.43) | 0.3172 (9.683) | E |
| Whole circuit calibrates, then amplifies a 1 kHz tone (typical) (main_typical) | 18.5 to 21.5 | dB | 20.55 (0.9475) |  |  | E |
| Whole circuit calibrates, then amplifies a 1 kHz tone (main_every_corner) | 18.5 to 21.5 | dB | 20.55 (0.9475) | 20.56 (0.9444) | 20.53 (0.9745) | E |
| Phase margin, input follower (pm_follower) | at least 45 | deg | 73.33 (28.33) | 75.39 (30.39) | 71.09 (26.09) | E |
| Phase margin, VCM buffer with its load (pm_vcm) | at least 45 | deg | 67.72 (22.72) | 71.71 (26.71) | 63.18 (18.18) | E |
| Phase margin, S2D converter, DM and CM loops (pm_s2d) | at least 45 | deg | 62.65 (17.65) | 65.28 (20.28) | 59.31 (14.31) | E |
| Phase margin, gain stage, DM and CM loops (pm_gain) | at least 45 | deg | 68.77 (23.77) | 71.41 (26.41) | 65.2 (20.2) | E |
| Phase margin, filter buffers in place (pm_lpf) | at least 45 | deg | 86.02 (41.02) | 89.64 (44.64) | 81.96 (36.96) | E |
| Model gain at 1 kHz against the transistors (model_gain) | at most 0.3 | dB | 0.000412 (0.2996) | 0.000483 (0.2995) | 0.000423 (0.2996) | M |
| SAR self-checking bench, failed checks (sar_bench) | at most 0 |  | 0 (0) |  |  | L |
| SAR outputs unknown after reset (Icarus) (sar_reset) | at most 0 |  | 0 (0) |  |  | L |
| SAR setup slack, slow corner, 5% derate (sar_setup_slow) | at least 0 | ns | 9.164 (9.164) |  |  | R |
| SAR hold slack, slow corner, 5% derate (sar_hold_slow) | at least 0 | ns | 0.3673 (0.3673) |  |  | R |
| SAR setup slack, fast corner, 5% derate (sar_setup_fast) | at least 0 | ns | 9.607 (9.607) |  |  | R |
| SAR hold slack, fast corner, 5% derate (sar_hold_fast) | at least 0 | ns | 0.0953 (0.0953) |  |  | R |
| SAR routing violations (sar_route) | at most 0 |  | 0 (0) |  |  | R |
| Upper -3 dB corner (f_high, stretch) | 8 to 16 | kHz | 11.54 (3.54) | 9.596 (1.596) | 14.12 (1.876) | E |
| Supply ripple rejection at 100 kHz (psrr_100k, stretch) | at least 30 | dB | 62.82 (32.82) | 63.03 (33.03) | 62.82 (32.82) | E |
| Differential output offset before trim (reported) (offset_before, stretch) | reported | mV | 111.3 | 113.5 | 106.9 | E |
| Cp2 of the block alone: follower input, divider and wiring at MIC (icb_cp2) | at most 100 | fF | 26.17 (73.83) | 25.62 (74.38) | 27.48 (72.52) | X |
| Area of the drawn input conversion block (reported) (icb_area, stretch) | reported | um2 | 1.03e+04 |  |  | X |
| Phase margin of the S2D converter alone, extracted, worst of its differential and common-mode loops, with the gain stage's input as its load (s2d_pm) | at least 45 | deg | 62.74 (17.74) | 65.36 (20.36) | 59.4 (14.4) | X |
| Area of the drawn single-ended-to-differential converter (reported) (s2d_area, stretch) | reported | um2 | 2.9e+04 |  |  | X |
| Phase margin of the gain stage alone, extracted, worst of its differential and common-mode loops, with the filters' inputs as its load (gain_pm) | at least 45 | deg | 68.77 (23.77) | 71.41 (26.41) | 65.2 (20.2) | X |
| Area of the drawn gain stage (reported) (gain_area, stretch) | reported | um2 | 2.61e+04 |  |  | X |
| Phase margin of the filter buffer alone, extracted, in its Sallen-Key network with the output load and the comparator input (lpf_pm) | at least 45 | deg | 85.96 (40.96) | 89.57 (44.57) | 81.89 (36.89) | X |
| Area of the drawn Sallen-Key low-pass filter (reported) (lpf_area, stretch) | reported | um2 | 4.45e+04 |  |  | X |
| Phase margin of the VCM buffer alone, extracted, with the S2D's and the gain stage's common-mode inputs and the VCM wiring as its load (vcm_pm) | at least 45 | deg | 67.73 (22.73) | 71.73 (26.73) | 63.19 (18.19) | X |
| Area of the drawn bias and VCM reference (reported) (bias_area, stretch) | reported | um2 | 2.54e+04 |  |  | X |


Rows marked stretch and the reported rows gate nothing. The offset before trim is reported only, and its figures leave out the leakage of the n-wells on the divider's taps. The project's own trim_sound row runs outside CI (`make sound` at commit 443687a, doc/sound.rst): the search with a 5 mV peak 1 kHz tone at the source left 2.6 and 13.2 mV at phases 0 and 180 from the start, and 13.1 and 2.4 mV with the last strobe on the tone's peak and trough, within the 25 mV limit.

## Model against transistors

The model (model/nitvox_model.py) computes the chain from block parameters that the command bench `model` fits at each corner from the blocks' own benches (bench/model/), and the same bench then simulates the chain at code 32. From those parameters it gives k, the stage gains, f_L = 1/(2 pi r_DS (C_MCM + C_TOT)), the filter's f_c and Q, each block's noise referred through the gains ahead of it, the static transfers and the divider's sinh for distortion, the offsets, the SAR's trials with the filter settling between them, and MIC's climb and settling after power-up, which give the host's wait before RST_N. The longer records of `make dynamic-range` and `make calibration` use the same model.

Figures from the CI run named above. Gain is at 1 kHz, noise is input-referred at 1 kHz at code 32, and THD is for a 50 mV peak 1 kHz tone. The gains agree within 0.0006 dB, f_L within 0.6% and noise within 5%.

| Figure | typical: model / transistors | slow_cold: model / transistors | fast_hot: model / transistors |
|---|---|---|---|
| Gain at 1 kHz (dB) | 20.561 / 20.560 | 20.565 / 20.565 | 20.541 / 20.540 |
| f_L (Hz) | 1.994 / 2.001 | 0.1149 / 0.1156 | 42.98 / 43.12 |
| f_H (kHz) | 11.63 / 11.61 | 9.671 / 9.656 | 14.22 / 14.22 |
| Noise at 1 kHz (uV/rtHz) | 0.184 / 0.193 | 0.167 / 0.172 | 0.385 / 0.394 |
| Divider noise at the source, (n/2) 4kT/r_DS / its devices (uV/rtHz) | 0.069 / 0.080 | 0.016 / 0.019 | 0.341 / 0.348 |
| THD, 50 mV peak (%) | 0.00026 / 0.00090 | 0.00015 / 0.000088 | 0.0033 / 0.0034 |

The model's noise at 1 kHz splits as follows (uV/rtHz at the source, model): divider 0.069, 0.016 and 0.341; follower 0.105, 0.101 and 0.113; VCM path 0.054, 0.053 and 0.057; S2D 0.108, 0.107 and 0.112; gain stage 0.049, 0.048 and 0.051; DAC 0.013, 0.014 and 0.012; filters 0.028, 0.027 and 0.028 (typical, slow_cold, fast_hot). Below 0.001% the model and the chain differ by up to a factor of 3.5 (typical); the cause was not looked into. At fast_hot, where the divider's sinh sets the distortion, they agree within 3%.

| Figure (model; the model bench in the CI run, the dynamic range from `make dynamic-range` on 2026-12-25, fitted by the same model bench before the chain fixture's starting guesses, with the figures that the CI run gives) | typical | slow_cold | fast_hot |
|---|---|---|---|
| k = C_MCM/(C_MCM+C_TOT) | 0.888 | 0.888 | 0.887 |
| Divider slope factor n | 1.59 | 1.62 | 1.59 |
| tau = r_DS (C_MCM + C_TOT) (ms) | 80 | 1,385 | 3.7 |
| Host wait from supply-valid before RST_N (ms) | 624 | 10,600 | 29.8 |
| DAC step at the output (mV a code) | 15.8 | 17.3 | 14.3 |
| Comparator noise, an estimate from .noise (uV rms at the output) | 191 | 175 | 220 |
| Dynamic range, 20 Hz to 20 kHz unweighted (dB, `make dynamic-range`) | 75.9 | 78.9 | 67.7 |

Each block's static transfer is fitted with a cubic over its input swing for a 0.1 V peak at the source (0.6 V for a filter section), y = a1 (x + (a2/a1) x^2 + (a3/a1) x^3):

| Block | a2/a1 (1/V): typical, slow_cold, fast_hot | a3/a1 (1/V^2): typical, slow_cold, fast_hot |
|---|---|---|
| Follower | -1.3e-4, -1.1e-4, -1.7e-4 | 1.5e-4, 1.3e-4, 2.1e-4 |
| S2D | 5.7e-5, 4.4e-5, 8.6e-5 | -7.5e-5, -4.8e-5, -1.5e-4 |
| Gain stage | 7.3e-7, 6.8e-7, 9.3e-7 | -8.0e-4, -6.7e-4, -1.2e-3 |
| Filter section | 1.4e-5, 1.3e-5, 1.8e-5 | -1.3e-5, -1.0e-5, -1.7e-5 |

At 50 mV peak these give third harmonics below 4e-7 of the fundamental, so the chain's distortion at fast_hot comes from the divider, whose net current -2 I sinh(v/(N n U_T)) gives HD3 = v^2/(72 (N n U_T)^2) f_L/f at MIC.

The comparator's noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the bench takes the input pair's white noise density from .noise with the strobe high and both drains held at 0.3 V, and integrates it over the noise bandwidth 1/(2 T) of the integration time T (3.2 to 4.9 ns from a strobe with equal inputs). The dynamic range runs from the source amplitude whose SNR is 0 dB (16 to 58 uV rms) to 0.2 V peak, the top of the sweep, where THD is still within 1% (doc/dynamic_range.rst).

Over 200 mismatch seeds a corner (model, `make calibration` on 2026-12-25, doc/calibration.rst, run before the chain fixture got its generated operating-point starting guesses, which change where a solve starts and not the circuit), with each block's offset drawn from its own mismatch bench at typical (40 samples: tap 5.3 mV, VCM path 1.0 mV, filters 1.5 mV, comparator 1.6 mV sigma, DAC unit 1.2%), the model's untrimmed offset has a sigma of 61.9 mV, against 65.9 mV for the chain itself (extracted input block, other blocks schematic) over the same 40 samples of the block offset bench. No seed ends above 25 mV: the worst are 10.4, 11.9 and 10.3 mV at typical, slow_cold and fast_hot, against 6.5, 10.2 and 8.9 mV for the worst of the 8 samples of the trim row in the CI run of that time (extracted input block, other blocks schematic), and 8.2, 8.3 and 6.1 mV in the CI run named above (signal path extracted too). Every search takes 605 us.

## Curves

The transistor curves (the response at the three corners, the noise spectrum and one search at typical, and the power-up at fast_hot) are made by `make plots` at commit c73e5d2, with the drawn blocks extracted. The model's curves (dynamic range and calibration) are made by `make model-plots` on 2026-12-25, before the signal path was drawn. Both use scripts/plots.py, and each plot's title says whether it is a transistor simulation, with the drawn blocks' netlist, or the model.

![Frequency response](response.png)

![Noise at the source](noise.png)

![Dynamic range](dynamic_range.png)

![Start-up search](trim_search.png)

![Power-up from zero supplies](startup.png)

![Calibration over 200 seeds](calibration.png)

## Layout

The input conversion block and the four signal-path blocks are drawn by their own klayout.db scripts, which share the kit set-up and wiring, and `make layout` writes their GDS. Each block has its own sign-off configuration of kind analog with the kit's DRC deck, LVS against its schematic, extraction of capacitance, and a bench that places the extracted block in the whole chain with the host fixture's real source and load. The project's rule check (scripts/rules.py) adds LU.b and the wide-metal spacing rules.

![nitvox_icb layout](nitvox_icb_layout.png)

![Signal path layouts: nitvox_s2d, nitvox_gain, nitvox_lpf, nitvox_bias](signal_path_layout.png)

The signal path's layouts, left to right: nitvox_s2d (29,035 um2), nitvox_gain (26,112 um2), nitvox_lpf (44,510 um2, one a side) and nitvox_bias (25,370 um2), pictured by scripts/layout_png.py. The matching in each block is as follows.

- nitvox_icb: the eight divider devices in one row, each in its own n-well tied to its source, the halves interleaved about MIC (U L L U L U U L). MIC is one short Metal2 wire from the tap to the follower's gates. The input pair is interdigitated in one n-well with a tie ring.
- nitvox_s2d: the eight 50 kOhm units in one array with dummies, the input pair as a common-centroid quad in one n-well on its tail, the Miller and feedforward capacitors mirrored about the middle.
- nitvox_gain: Rin of both sides at the centre of one 30-slot array, each side's twelve Rf units placed so that its centroid falls on its own Rin, dummies at both ends. SUMP and SUMN leave the array as a pair toward the DAC.
- nitvox_lpf: C1's four units at the corners of a 3 x 2 array around C2's two, the eight 250 kOhm units beside it, the buffer pair A B B A in one n-well.
- nitvox_bias: the VREF/2 divider interleaved about its tap, the mirror sinks in one row with dummies, the VCM buffer's pair A B B A, and the 8 pF Miller capacitor as two 4 pF units.

The figures below are from each block's own configuration in the CI run named above, with the block extracted in the chain and the other blocks as schematics (X in the specification table).

| Block | Area (um2) | DRC errors, LVS | Extracted figures at typical, slow_cold and fast_hot |
|---|---|---|---|
| nitvox_icb | 10,268 | 0, match | Cp2 of the block alone 26.2, 25.6 and 27.5 fF (at most 100) |
| nitvox_s2d | 29,035 | 0, match | phase margin DM / CM 62.7 / 69.4, 65.4 / 71.8 and 59.4 / 66.1 deg (at least 45); stage gain 0.9996, 0.9997 and 0.9995 |
| nitvox_gain | 26,112 | 0, match | phase margin DM / CM 83.0 / 68.8, 82.9 / 71.4 and 83.6 / 65.2 deg; stage gain 12.017, 12.017 and 12.016 |
| nitvox_lpf (one a side) | 44,510 | 0, match | phase margin 86.0, 89.6 and 81.9 deg; f_0 11.63, 9.67 and 14.20 kHz with Q 0.703 |
| nitvox_bias | 25,370 | 0, match | VCM buffer phase margin 67.7, 71.7 and 63.2 deg; VCM against VREF/2 -0.31, -0.26 and -0.48 mV |

Each loop break is a pair of pins joined in nitvox_chain (SP and GP, CMS and CMG, OUT and FB, VCM and VCMFB), so the stab bench can place a probe between them (bench/chain_probed.inc). The extraction leaves n-wells out, so the fixtures carry the well on MIC and each amplifier well on a signal node as a capacitor worked out from the drawn well and the kit's junction data (12 fF on MIC, 74 to 232 fF on the pairs' common sources), without the diodes' leakage, which at 70 C moves MIC and the untrimmed offset. The wells on the divider's six other taps are not carried.

## Integration

### Start-up

1. Bring up VDD, VDDL, VREF and IBIAS, and start CLK. The supply ramp leaves MIC near 0.33 V. MIC climbs to its tap on the divider's large-signal current, reaching the knee (N n U_T, about 0.16 V from the tap) after about 0.7 tau, and then settles with tau = r_DS (C_MCM + C_TOT).
2. Hold RST_N low from supply-valid for the host wait of the model table, until MIC is within a tenth of an LSB of its tap: 29.8 ms at fast_hot, 0.62 s at typical and 10.6 s at slow_cold, 7.7 to 8.0 tau. On transistors at fast_hot (`make startup` at commits 193bbcd and 7703909, drawn blocks extracted) the output came within a tenth of an LSB of its final value 30.1 ms after supply-valid, 1.2% later than the model, so the host should allow about 5% more than the table. A host that cannot wait that long cold will trim against a moving MIC. A precharge mode that holds MIC at VCM while RST_N is low is not built.
3. Raise RST_N with the source quiet. DONE rises 31 clock edges later (605 us in the trim bench), and the half-LSB unit then moves across. The search cannot tell sound from offset: a 5 mV peak tone at the source left 2.6 and 13.2 mV after the search (phases 0 and 180 from the start, `make sound`), against 8.2 mV for the worst quiet typical sample, so sound during the search should stay below about 0.2 mV peak.
4. After DONE, average the differential output over a few milliseconds. If it is above 25 mV, repeat the search: clock running, RST_N low, then high. The trim holds at the temperature of the search. The benches leave out the leakage of the n-wells on the divider's taps, which rises steeply with temperature and pulls MIC down, so the offset of a code held while the temperature changes is not characterised. Repeat the search after a large change of temperature. The clock must run, driven, from before RST_N rises until DONE is seen high, and may then stop at either level but must stay driven. DONE is asynchronous to the host and must be synchronised.

### The search

The SAR synchronises RST_N in two flops, tries code 32 at once, then steps by 16, 8, 4, 2 and 1 with holds of 6, 5, 4, 4 and 3 clock periods before each strobe, so DONE rises on the 31st clock edge after RST_N (605 us in the trim bench). When DONE rises, a half-size DAC unit moves across to centre the residual, and the strobe stays low from then on. RST_N is asynchronous by design.

The clock must stay driven after DONE, because a floating CLK pin leaves the clock buffer's input near its threshold. It must run again before RST_N is next raised, because RST_N low clears DONE and the code.

### Supplies and load

VDD draws 0.651 mA at typical (idd row of the CI run named above, with the SAR held in reset at code 32; the DAC steers a fixed total). VREF must be clean: it feeds the divider and the VCM divider directly, and ripple on it reaches MIC almost undivided. VDD ripple is rejected by at least 74 dB at 1 kHz (worst code and mismatch sample, fast_hot), referred to the source. The outputs are designed for 2 pF a side, the input of the next stage, around VCM = VREF/2 with +/-0.5 V of swing for signal and residual offset. The untrimmed offset reached 113.5 mV in that run's mismatch samples, and the trim reaches at least +/-0.44 V (fast_hot). Both figures leave out the leakage of the n-wells on the divider's taps.

## Verification

### SAR logic

`make sar_bench` runs the SAR's self-checking testbench and its reset test in Icarus, on the RTL and on the synthesised netlist, around a model of the chain. It searches 1,292 offsets over the whole span, including points a tenth of an LSB either side of every code transition, with RST_N released at three phases of the clock. It checks the final code, the residual after the half-LSB move, DONE on the 31st rising edge, six one-period strobes and none after DONE, and RST_N dropped in mid-search. `make sar_flow` takes the SAR through the kit's OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

| Figure (CI run named above, logic simulation of the RTL and the synthesised netlist, and the flow's routed netlist) | Limit | Value |
|---|---|---|
| Failed checks, SAR testbench (RTL and gates) | 0 | 0 |
| Unknown outputs after reset (RTL and gates) | 0 | 0 |
| Setup / hold slack, slow corner (ns) | at least 0 | 9.16 / 0.367 |
| Setup / hold slack, fast corner (ns) | at least 0 | 9.61 / 0.095 |
| Routing violations | 0 | 0 |

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each patch's first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| gain_rin_slip | the gain array's two input units drawn at half their width, so Rf/Rin is about 6 (layout script) | gain_1k on the extracted gain stage |
| dac_unit_slip | the DAC's unit sinks lengthened to 80 um against the 40 um reference array | span_up |
| sar_hold_short | one hold of the SAR one period short | sar_bench |
| icb_cut_mic | the MIC wire to the follower's gates cut in the layout script | LVS of nitvox_icb |
| gain_rf_unit_missing | the first Rf unit of the P side left out of the gain array | LVS of nitvox_gain |

### Records outside CI

Records that take too long for CI are make targets that write their results to doc/.

| Target | Record | Result |
|---|---|---|
| `make sound` | the search with a 5 mV peak 1 kHz tone at the source, four cases at typical on transistors, drawn blocks extracted (Sound at the source during the search, sound.rst, commit 443687a) | 2.6, 13.2, 13.1 and 2.4 mV after trim, within the 25 mV limit |
| `make startup` | power-up from zero supplies on transistors at fast_hot, drawn blocks extracted, beside the model (Power-up from zero supplies, startup.rst, commit 7703909, the same figures as at 193bbcd) | output within a tenth of an LSB 30.11 ms after supply-valid, model 29.75 ms |
| `make calibration` | the search over 200 mismatch seeds a corner in the model (Calibration over mismatch seeds, calibration.rst) | worst 10.4, 11.9 and 10.3 mV after trim, made before the signal path was drawn |
| `make dynamic-range` | the model's signal to noise and distortion from 1 uV to 0.2 V peak (Dynamic range, dynamic_range.rst) | 75.9, 78.9 and 67.7 dB, made before the signal path was drawn |
| `make crossings` | each block's shortest bench at the corner crossings (design notes, Crossings outside CI) | every row met at every crossing, on 2026-12-26 with the drawn blocks extracted (schematic DAC, comparator and shifters) |
| `make plots`, `make model-plots` | the curves above: response, noise, search and power-up on transistors, dynamic range and calibration from the model | transistor curves at commit c73e5d2 with the drawn blocks extracted, the model's made before the signal path was drawn |
| `make nodesets` | the fixtures' operating-point guesses (bench/nodeset_*.inc) | rerun after a change to a block, a layout or a fixture |

### Run time

The CI run named above took 74 minutes (4445 s) on 8 cores, against the 30 that CI aims at. Two simulations of the corner crossings ran on the machine beside it for most of that time, so its runs were slower than they are alone. The five drawn blocks' configurations ran side by side in under 4 minutes, and the models configuration's spec check took 4144 s. Each run's time from its deck's start to the end of its log was as follows.

| Bench | Runs | Each (min) | Together (core-minutes) |
|---|---|---|---|
| trim | 24 | 12.9 to 17.5 | 391 |
| main | 3 | 14.0 to 14.3 | 42 |
| psrr | 27 | 0.8 to 2.6 | 42 |
| stab | 3 | 4.2 to 5.5 | 15 |
| thd, idd, noise, span, ac | 13 | 0.5 to 3.1 | 14 |

A second CI run, of commit 325a8d9 with the same decks and nothing else on the machine, took 63 minutes (3763 s), with the trim runs at 10.7 to 14.4 minutes (321 core-minutes) and the main runs at 13.5 to 14.1, and gave every value of the first to all its digits. The model, SAR bench and SAR flow runs were not timed in these runs. In the CI run of commit a547f73 they took 15, under 1 and 1 core-minutes, the trim runs 6.6 to 8.4 minutes each and all benches 273 core-minutes (2349 s in all).

The whole-circuit transients keep CI long. They take four rounds on 8 cores, and since the collapse at a strobe was mended each takes a third longer (the nominal typical trim run of commit 7703909, drawn blocks extracted and the DAC, comparator, shifters as schematics, 668 s against 497 s, run with three others on the machine), because the whole-circuit fixture sets a truncation tolerance of 3. With ngspice's 7, a Newton attempt in the SAR's standard cells could push an internal node volts past the rails, the kit's PSP103 model has no voltage limiting to stop it, the attempt ended in NaN, and ngspice retried from the NaN solution until "timestep too small". With 3 no such iterate was left over a whole typical trim run (25 with 7), and every recorded stopping deck finished. The faster set-ups that the collapse blocked (guesses for the whole circuit's operating point, about a fifth of a run, and guesses that start the SAR's flops in their reset state) have not been retried yet. The design notes give the detail (the step collapse at a strobe found, and CI time) and the history of earlier CI runs.

### Release sign-off

The release run (`signoff run --release`) was not repeated for the drawn signal path. The last one, `signoff run signoff/nitvox.toml --release -j 8` on commit "Whole-circuit fixture keeps ngspice's own operating-point start; guesses for the chain fixture only" (input block extracted, every other block schematic), ended with SIGNOFF PASS, as did `signoff run signoff/nitvox_icb.toml --release`.
