Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. The eight findings below (R1 to R8) were
fixed in the plan before the first netlist. A second reading of the plan added three cases (S1 to S3),
which we checked against the first circuit. Each row names the bench or test that covers it and its
result now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - Switch gates biased at 0.55 vdd under a 25% LO swing reach 1.72 V at fast_hot and leave open switches above threshold; the tank loses 6 to 15 dB.
     - fatal
     - Gate bias at 0.2 vdd through rppd, the mean of a 25% pulse, so the gate swings from about 0 V to vdd.
     - tank bench (schematic), pilot on
     - Own rows tank_gate_stress and tank_open_switch in R-4: largest gate voltage 1.154 / 1.078 / 1.217 V, open-switch margin 0.399 / 0.546 / 0.266 V at typical / slow_cold / fast_hot, read in the settled window by mounch.tanks. Centre gain 2.38 / 2.66 / 2.20 dB, selectivity 7.33 / 7.53 / 6.66 dB. Fast_hot selectivity is 0.66 dB under typical, against 0.5 dB (open). The fast, hot, 1.08 V case has not been run.
   * - R2
     - Only the notch branch carries the tank's switch and trim capacitance, so the branches differ by 9 to 17 degrees at 850 MHz and the null floor is 11 to 16 dB.
     - fatal
     - Replica of the notch core's terminal loading in the same cell.
     - branch bench (schematic), real gm2 pair and amplifier
     - Phase of V_n against V_r at 850 MHz at the best code (18 at every corner): +0.26 / -1.02 / +0.71 degrees at typical / slow_cold / fast_hot, and -5.24 / -0.24 / +2.79 degrees at codes 0 / 16 / 31 at typical (branch bench, run of the final netlists outside R-2). Within 3 degrees at the best code.
   * - R3
     - A self-biased inverter's gm follows vdd, so the 50 MHz supply tone puts sidebands at 850 and 950 MHz (-21.5 dBc at slow_cold in a stand-in).
     - fatal
     - PMOS headers mirrored from one bias reference, gates decoupled to vdd.
     - gm_gain bench (schematic); supply bench
     - With 1 nF on each group's supply, gm1 moves 0.035 / 0.30 / 0.010% per 10 mV at 50 MHz (typical / slow_cold / fast_hot) and 0.17% at ss, 1.08 V, 85 C (gm_gain on the netlist of R-4, outside CI). Supply row with 4 mismatch samples in R-4: 43.5 to 43.9 dB at typical, 41.9 to 42.7 dB at slow_cold and 39.2 to 41.1 dB at fast_hot, against 35 (met).
   * - R4
     - Near the null a square-law rectifier moves by microvolts per step, so comparator offset and hold pedestal decide and the search runs off.
     - fatal
     - 26 dB preamp, two matched holds, two strobes with swapped inputs that must agree.
     - detector bench (schematic), best code and one and two steps away, both orders
     - Fed the residues of the -21 dBm pilot (1.07, 1.29 and 1.82 mV per side): no wrong decision at slow_cold and fast_hot without mismatch, but the one-step margin is 0.21 / 0.31 mV, under the comparator's offset. Mismatch draws have not been run at these levels (open).
   * - R5
     - The 4-path staircase images at 2550 and 2750 MHz move the detector's minimum 2.4 to 4.3 steps below the best code.
     - serious
     - 1.2 GHz low-pass in the preamp (16.2 dB at 2550 MHz against 25.4 dB at 850 MHz).
     - pilot-only calibration path at best - 4 to best + 4 (make review-r5)
     - Run at typical outside CI on the netlist of R-4 (estimate 17.18): the residue is lowest at code 17 (-26.3 dB) and the held detector at code 18 (0.30845 V against 0.30863 V at code 17), one step apart (unmet, pending). The held value falls by 5.6 mV from code 14 to 17, but by only 0.18 mV between 17 and 18. Not run at slow_cold and fast_hot. On commit 37db332 the pilot-phase run puts the held minimum on the residue minimum at every phase at the three corners (see R15).
   * - R6
     - Divider-biased tails starve at slow_cold and the gain falls to 6 to -13 dB.
     - serious
     - Tails and headers mirrored from one current reference; gm_unit L for Vtn + abs(Vtp) of 0.85 V or less at ss, -40 C.
     - gm_threshold and dda_bias benches (schematic)
     - Own row inverter_threshold: L = 0.35 um gives 0.833 V at slow_cold (R-3 and R-4). Amplifier tail 1558 / 1030 / 2206 uA a pair and gain 5.96 / 5.60 / 4.46 dB at typical / slow_cold / fast_hot (dda_bias on the netlist of R-4, outside CI).
   * - R7
     - From code 16 only codes 1 to 31 are reachable, and the first hold after a cold start came before the circuit had settled.
     - serious
     - Settle wait W0 after reset, start and preset, and a final extra step of 1.
     - logic bench (Verilator); whole bench
     - 50 cases pass, among them best codes 0, 1, 30, 31 and exact ties. The late second hold of the first code is a bench of its own (make review-r7). At typical, outside CI on the netlist of R-4, the early and late holds of preset 16 differ by 0.66 mV against a settled decision quantity of -0.04 mV (16 against 17), 17.6 times it against 10% (unmet, pending); on the netlist of R-3 they differed by 0.67 mV against -0.31 mV. On commit 37db332 with the resample of b238cc9 (outside CI) the ratio is 0.074 / 5.28 / 0.029 at typical / slow_cold / fast_hot, unmet at slow_cold (see R20).
   * - R8
     - The benches total 217 CPU minutes, over the CI limit on 2 cores.
     - serious
     - Short transients, faults only on short benches, reltol 1e-3 where a typical run agrees within 0.5 dB.
     - make cpu-rate; CI timing
     - R-3 took 127 CPU minutes, within the 150-minute target, and the whole bench 24 to 31 a corner. R-4 took 308 CPU minutes on a machine about 2.4 times slower (see R13). reltol 1e-3 agreed with 1e-4 within 0.11 dB on one typical supply run. A full run on 2 cores has not been timed (pending).
   * - S1
     - A dead or inverted calibration path still passes the whole-circuit rows, since the bench presets the estimated best code.
     - serious
     - The whole bench presets the code one step from the estimate (above it at slow_cold, below it elsewhere), and the row calibration_direction fails unless the logic leaves the estimated best code.
     - whole bench; row calibration_direction
     - Row calibration_direction in R-6: met at every corner, 16 to 17 at typical, 18 to 17 at slow_cold (estimate 17.29, down trial) and 17 to 18 at fast_hot. In R-5 the logic kept the preset 18 at slow_cold, where the detector lifted the 50 MHz LO beat (see R15).
   * - S2
     - A static replica does not reproduce the phase of the switched tank, whose switch capacitance is recharged path to path.
     - fatal
     - Smaller open dummies in the replica, sized in transient runs of both branches.
     - branch bench
     - Held: full-size dummies lagged by 9.3 degrees. With 2 um dummies and the phase trim capacitor the branches agree within 1.1 degrees at the best code at every corner. The branch bench takes about 10 CPU minutes a corner, so it runs from make review and is not a row (pending).
   * - S3
     - The search's first hold after reset came before the 1000 ns that the self-biased blocks may take to start.
     - serious
     - Default W0 of 72 cycles after reset; 12 cycles only as an override in the preset whole-circuit run.
     - logic bench checks the product's own W0
     - Held. The first hold comes 72 cycles (1280 ns) after reset, and the bench fails below 65 cycles.

Review of the first circuit
---------------------------

The first whole circuit was read by one reviewer with no part in it, who ran the block benches again
at the three corners. Its six findings (R9 to R14) are kept here with the run that covers each. Runs
named R-4 are the clean-clone signoff run of the README, and R-3 and R-2 the ones before it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R9
     - At ss, 1.08 V and -40 C the inverters need about 1.02 V, so the header sits in triode, gm1 falls to 17.7 mS and the gain moves 2.35% per 10 mV; the supply row read 25 dB at slow_cold.
     - fatal
     - No saturated current source fits at ss and 1.08 V (four directions, one run each, in the design notes). The header stays, and a 1 nF NMOS gate capacitor on each group's supply carries the 50 MHz rejection, after its own review (below).
     - gm_gain at the three corners and at ss, 1.08 V, 85 C; supply row
     - On the netlist of R-4 (gm_gain outside CI), with gm1's current 15% higher for gain: gm1 header margin -9 / -87 / +107 mV at typical / slow_cold / fast_hot and -115 mV at the crossing, gm2 headers +14 / -80 / +141 mV and -103 mV (unmet, out of reach by the analysis in the notes). gm1 23.85 / 18.25 / 25.45 mS and 17.69 mS at the crossing, 2.3 dB under typical at slow_cold (unmet). Gain modulation per 10 mV at 50 MHz 0.035 / 0.30 / 0.010% for gm1 and at most 0.11% for gm2 (met). Supply row in R-4.
   * - R10
     - The reference branch's replica scaled V_r down by the tank's centre loss (3.7 dB), so the chain had no gain margin.
     - fatal
     - Scaling leg removed, the reference branch terminated like the notch branch at code 16, gm2n larger than gm2r (six units against four, after an eight against five trial loaded tank B). Then the amplifier at seven tail units a pair without its gain resistor, and gm1 at 15% more current in the same units (design notes).
     - supply bench gain without the pilot; whole.gain_db
     - Chain gain at code 16 without the pilot 14.46 to 14.63 dB at typical in R-4 (12.67 to 12.81 dB in R-3) against the 15 dB target (open). whole.gain_db 14.37 / 10.98 / 12.80 dB in R-4 (12.47 / 8.96 / 11.72 in R-3): over 14 dB at typical, and the gain row holds at typical and fast_hot, not at slow_cold (open). Power 17.78 mW at typical.
   * - R11
     - The -10 dBm pilot compressed the chain by about 4 dB and the branches differently, so the whole run measured a null of 5 to 8 dB.
     - serious
     - Pilot at -21 dBm. The whole bench prints the gain with and without the pilot, and the desense bench prints the 1 dB blocker level.
     - whole bench; desense bench (make desense); detector bench
     - Gain with the pilot 0.09 / 0.42 / 0.31 dB under the gain without it in R-4, within 0.5 dB at every corner (0.18 / 0.51 / 0.36 dB in R-3). Detector at the -21 dBm residues: no wrong decision without mismatch, one-step margin 0.21 / 0.31 mV at slow_cold / fast_hot, short of the comparator's offset (open). The desense bench outside CI on the netlist of R-4 gives tx_desense_dbm = -16.05 / -14.36 / -15.56 dBm at typical / slow_cold / fast_hot (drops of 0.16 / -0.02 / 0.17 dB at -21 dBm and 1.18 / 0.63 / 1.09 dB at -15 dBm); on the netlist of R-3 it gave -17.4 dBm at typical.
   * - R12
     - The preset lay three steps from a straight-line estimate, the final code two steps from the best, and the typical run stopped before done.
     - serious
     - Estimate fitted in 1/k from the branches driven by the real chain at the pilot level, preset one step off (above at slow_cold, below elsewhere), run until done with the stop sized for the longest path, holds read at each strobe by time.
     - whole bench; row calibration_direction
     - R-4: estimate 17.19 / 17.30 / 17.74, preset 16 / 18 / 17, final 17 / 17 / 17, decision quantity 0.76 / -0.24 / -0.20 mV. Met at typical and slow_cold. At fast_hot the logic kept the preset, one step from the estimate (open, detector margin). Rejection at the final code 40.69 / 36.71 / 34.08 dB. R-2 and R-3 gave the same codes.
   * - R13
     - CI took 224 CPU minutes, over the 2-core limit; the whole bench ran at 3 CPU s per simulated ns with the logic bridged in.
     - serious
     - Clock, reset and constant inputs of the logic as a digital source, so only cmp crosses an adc_bridge. Supply window cut to 40 ns, since every tone and LO product lies on a 25 MHz grid.
     - make cpu-rate; timed clean-clone signoff run
     - Each group's headers and supply capacitor drawn as one device each (48 fewer MOS instances). R-3 took 127 CPU minutes and 32.0 minutes on 8 cores (R-2: 211 and 57.7). The whole bench took 23.6 / 27.9 / 30.5 CPU minutes at typical / slow_cold / fast_hot, against 20 a corner and 25 for the longest run (open). A 20 ps maximum step saved 8% and moved the rejection by 0.9 dB, so the step stays at 10 ps. The 40 ns supply window agreed with the 160 ns one within 0.02 dB in gain and 0.6 dB in the worst product at typical. R-4 ran on a machine about 2.4 times slower (the power bench on the same circuit took 446 CPU s there against 185 s): 308 CPU minutes and 75.3 minutes on 8 cores, the whole bench 57.8 / 68.1 / 69.8 CPU minutes, with the LO drive's four kit inverters a phase as one m=4 instance. make cpu-rate and a 2-core run have not been run on this circuit.
   * - R14
     - The phase of V_n against V_r drifts with the code (-5.7 / -0.6 / +2.6 degrees at codes 0 / 16 / 31 at slow_cold), so the null floor depends on the best code.
     - serious
     - Phase trim capacitor on nout centred at the best code between slow_cold and fast_hot. The drift itself is not flattened (see the design notes).
     - branch bench at the three corners
     - Best code 18 / 18 / 18 with phase +0.26 / -1.02 / +0.71 degrees and largest step 1.89 / 1.87 / 1.97%. Drift over codes 8 to 24 is 3.9 / 4.2 / 3.7 degrees (open).

Review of the transconductor supply change
------------------------------------------

The runs for R9 showed that no saturated header fits at ss and 1.08 V (see the design notes). We proposed
to let the header enter triode there and to carry the 50 MHz rejection with about 1 nF of decoupling on
each group's supply, with a wider header for gm at slow_cold. One reviewer with no part in the design read
the proposal, the transconductor and bias netlists and the gm_gain runs, and ran its own stand-in decks
(gm_gain, startup, AC and MOS-capacitor runs at slow_cold, typical and the ss, 1.08 V, 85 C crossing). It
did not run the supply bench with mismatch, the power bench or a capacitor model with channel resistance.
The verdict was to build with fixes. We built part (a) and (b) with today's header and a 1 nF NMOS gate
capacitor per group, and left the header width as it was.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - F1
     - A header 16 times wider settles in 2590 ns at slow_cold (3068 ns with 1 nF), against 1000 ns, because the 50 uA local mirror must charge 16 times the gate. 2 nF on today's header does not settle.
     - fatal as proposed
     - Header width kept. 1 nF per group.
     - startup bench
     - 522 / 651 / 412 ns at typical / slow_cold / fast_hot with 1 nF per group.
   * - F2
     - Widening cannot bring gm1 within 1.5 dB at ss and 1.08 V, because the header gate stays at the mirror's small overdrive: 1.7 dB under at slow_cold and 2.1 dB at 85 C with 16 times the width.
     - serious
     - None in this round. gm1 at ss is printed as it is, and the passband margin is shown by the whole bench.
     - gm_gain at typical, slow_cold and the 85 C crossing
     - gm1 22.73 / 17.75 mS at typical / slow_cold (2.1 dB under), 17.14 mS at the crossing. Open.
   * - F3
     - A header widened without its local diode is in triode at typical too, and gm1 alone takes 14 mW.
     - serious
     - Not widened. A header is always scaled together with its local diode.
     - gm_gain header margin at typical
     - 13.5 mV over saturation at typical, as before.
   * - F4
     - A wider header adds 1.34 mW at typical.
     - minor
     - Not widened.
     - power bench
     - Listed with the whole-run figures in the README.
   * - F5
     - Below a few MHz the gain still follows vdd (2.3% per 10 mV at slow_cold), since the capacitor only acts at 50 MHz.
     - minor
     - None needed for the supply row, which is at 50 MHz. The datasheet must give the low-frequency sensitivity.
     - gm_gain gm1_supply_pct
     - 0.56 / 2.35% per 10 mV at typical / slow_cold.
   * - F6
     - The NMOS gate capacitor leaks 43 uA per nF on vdd_h at fast_hot, and 1 nF takes about 0.08 mm2 against 0.67 mm2 as cap_cmim.
     - minor
     - NMOS capacitor on vdd_h only, L = 2 um so that its channel resistance stays small at 50 MHz.
     - power bench
     - Built as stated.

Review of the second round
--------------------------

The second-round circuit was read at review with its waveforms: the output spectrum before done, the
holds through sampling and strobes, and the short benches at five crossings. Its findings R15 to R20
are kept here. R15, R16, R19 and R20 are why the calibration could not decide by itself. R17 and R18
(gain at slow_cold, CI cost) were taken up in the next round. Run R-6 is the clean-clone signoff run of the README; R-5 was the one before.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R15
     - The peak detector rectified the notch tank's staircase images, not the residue: the 2550 MHz image reached the rectifier about 13 dB over the 850 MHz residue, one step near the null moved the held value by 0.04 mV, and the held minimum sat one code above the residue's.
     - fatal
     - A square-law detector with its selectivity in the calibration path: two RC sections ahead of the preamp, eight stages with 6 kohm loads, an ac coupling ahead of each odd stage and a capacitor between the split tails of each even stage (no stage gains more below 100 MHz than at 850 MHz), and a weak-inversion PMOS squarer whose load gives the decision gain. The first chain, with 25 kohm and diode loads, gained 43 dB more at 50 MHz than at 850 MHz at slow_cold and lifted the pilot's 50 MHz LO beat over the residue (design notes).
     - own rows detector_images and detector_beats (whole bench); detector bench with the images at four phases and the LO beats; make review-phase
     - Own rows in R-6: detector_images 18.5 / 28.2 / 18.1 dB and detector_beats 7.9 / 10.4 / 19.1 dB at typical / slow_cold / fast_hot (met). Detector bench on commit 37db332 (outside CI): no wrong decision, one-step decision 19.8 / 8.6 / 18.0 mV, spread over the image phase 4.4 / 0.6 / 47% of it (fast_hot's squarer runs past square law with 90 mV of residue per side), chain gain at 850 MHz 29.8 / 24.5 / 32.9 dB and 26.6 / 13.6 / 38.7 dB over its largest gain between 10 and 100 MHz, 40.6 / 44.9 / 36.0 dB over its gain at 2550 MHz. Pilot-phase run (make review-phase, outside CI, codes best - 2 to best + 2 at 0, 22.5, 45 and 67.5 degrees; on commit 37db332, with the resample of b238cc9 for every corner; slow_cold was read again with it): every decision agrees and the held minimum sits on the residue minimum at every phase and corner. All 16 decisions are right at typical; 15 of 16 at slow_cold and at fast_hot, each wrong one a 0.19 dB near tie at 22.5 degrees (17 against 18 with the holds 0.09 mV apart, and 18 against 19 with them 1.6 mV apart). Image margin at the squarer 9.6 / 24.9 / 12.3 dB or more; at typical the beats stand up to 1.4 dB over the residue at the deepest nulls (-35.7 dB at 45 degrees), where every decision is still right.
   * - R16
     - The comparator's PMOS input pair sat on the 1 pF holds, and each strobe lifted them 79 to 152 mV and moved the held difference by two to seven times a decision.
     - serious
     - A PMOS preamp (2 um2 pair, 25 uA, rppd loads) between the minimum-size swap switches and the StrongARM, biased from a copy of vbn that cal_en switches.
     - comparator_kick at slow_cold over 10 draws, holds at 0.24 and 0.46 V with 6 and 2 mV steps; comparator_offset over 10 draws; own row hold_kick (whole bench)
     - Own row hold_kick in R-6: 0.068 / 0.43 / 0.075 (unmet at slow_cold, pending): there the up trial lost by 13.3 mV and the down trial won by 1.86 mV, a near tie (residues 0.6 dB apart), while hold A kept 0.76 mV of the up trial's swap edges (design notes). Comparator on commit 37db332 (second preamp stage, 3 um2 first pair): offset sigma 2.00 / 2.14 mV at slow_cold / fast_hot (comparator_offset, 10 draws), so three sigmas are 6.0 / 6.4 mV; the detector bench's one step (19.8 / 8.6 / 18.0 mV) and R-6's first decisions (40.0 / -13.3 / 23.9 mV) are over it at every corner, the slow_cold down decision (1.86 mV) is not. comparator_kick at slow_cold over 10 draws: held-difference move 5.5 to 7.7% of a 6 mV step and 5.7 to 11.4% of a 2 mV step, hold A at most 6.5%; no wrong trial, up to 3 tied ones at 2 mV. Static power 0.046 / 0.144 mW. Earlier, on the netlist of R-5 (2 um2 pair, one stage): sigma 3.0 / 3.1 mV and hold_kick 0.048 / 0.069 / 0.054.
   * - R19
     - The notch leaves the transmitter's 2550 MHz image at the output, 18.7 dB under the passband gain at typical.
     - minor
     - No limit and no low-pass in the signal path. The whole bench prints tx_image_db.
     - whole bench
     - tx_image_db in R-6: -18.44 / -19.81 / -15.88 dB at typical / slow_cold / fast_hot.
   * - R20
     - The holds started far from their settled values and disturbed each other: hold A moved 0.36 to 0.99 mV between its opening and hold B's, as much as the decisions.
     - serious
     - Each hold tracks the rectifier whenever it is not holding: both through the settle wait, hold A through its wait and sample, hold B everywhere but the strobes.
     - logic bench (tracking and held-pair checks); whole bench prints each opening and the moves at every strobe
     - Logic bench: 50 cases pass with the tracking and held-pair checks, which failed 49 cases on the earlier sequence. R-6: hold A moves at most 1.92 / 0.76 / 1.21 mV from its opening through the strobes at typical / slow_cold / fast_hot, against first decisions of 39.95 / -13.29 / 23.90 mV (the slow_cold one over four strobes of a down trial, whose decision is 1.86 mV: see R16). In R-6's waveforms, with a quadratic fit over the 80 ns before each opening removed, the holds move 0.002 to 0.015 mV per ns as they open at the three corners, and carry 0.46 to 0.64 mV of ripple peak to peak at slow_cold (2.4 mV of 100 MHz ripple in R-5) and 1.1 to 2.2 mV at 200 MHz at typical and fast_hot (design notes). R7 (make review-r7 on commit 37db332 with the resample of b238cc9, outside CI): the early and late openings of the preset one step below the estimate differ by 2.86 / -38.72 / 0.70 mV against decisions of 38.49 / 7.33 / 23.86 mV at typical / slow_cold / fast_hot, ratios 0.074 / 5.28 / 0.029 (unmet at slow_cold). At slow_cold hold A rises after the cold start with a time constant near 85 ns, far past the 16 cycles (284 ns) of the bench's 12-cycle build; the product's W0 of 72 cycles is about 15 such time constants but was not run. The detector's own time constants, read from its netlist, are all under about 10 ns, so the slow part comes from the chain after the pilot starts (not identified; the supply capacitors behind the triode headers are the suspects, see R17).
   * - R17
     - The gain misses 12 dB at slow_cold (10.98 dB) and at ss, 1.08 V, 85 C (9.99 dB).
     - serious
     - Every header and its diode four times as wide, at a sixteenth of the vbp current density, so that the headers drop 40 mV (gm1) and 47 mV (gm2r, gm2n) at slow_cold instead of 54 and 61 mV; a 1 kohm gate resistor, since 5 kohm against the wider gates did not settle at start-up; an eighth amplifier tail unit a pair. No low-pass in the signal path. Each direction tried is a run in the design notes.
     - whole.gain_db at the three corners; the whole bench once at ss, 1.08 V, 85 C (--corner slow_cold --at temp=85); the supply row; gm_gain, dda_bias, startup
     - whole.gain_db in R-9: 15.00 / 12.20 / 13.33 dB at typical / slow_cold / fast_hot (met at every corner; under the 13 dB target at slow_cold). At ss, 1.08 V, 85 C the whole bench on commit 11019e4 (outside CI) reads 10.75 dB against 12 (unmet, pending as gain_crossing), with the code at 17 and rejection 37.35 dB. Supply products in R-9: 45.3 to 45.7 / 41.4 to 41.8 / 43.0 to 46.7 dB over 4 mismatch samples (met; at least 38 dB at every corner). Power 19.04 mW at typical against the 19.5 mW budget. The bounds in the design notes put the rest in the header reference, which falls to 0.74 / 0.84 of typical at slow_cold / the hot crossing: held at typical's current it gives 12.76 dB at slow_cold, and the hot crossing needs about 1.5 times it (chain without the pilot). That is a second reference, not yet reviewed or built.
   * - R18
     - CI grows past two cores as the model, flow and extraction come in.
     - serious
     - Budgets counted in power-bench units. The whole bench's window without the pilot is gone (the desense bench gives that gain); its first estimate window closes the warm-up at the reset code (slow_cold keeps a 260 ns warm-up, since 180 ns misplaced the estimate by a code); the preset loads on the first edge 2 ns after the estimate stops; the bench's build of the search waits 8 cycles after the preset, as long as the product's wait after any trim change. The supply bench reads one 20 ns window (110 ns runs) and iip3 one 40 ns window (130 ns runs). make cpu-rate prints every bench that a row names in units.
     - timed clean-clone run; make cpu-rate
     - R-9 (clean clone of 9a67a15, alone on the machine): 104.1 CPU minutes and 28.8 minutes on 8 cores; its power bench took 182.5 s, so R-9 is 34.2 units against 40 (met). The whole bench took 6.4 / 9.2 / 6.4 units at typical / slow_cold / fast_hot against 7 where the up trial wins and 9 at slow_cold, where the down trial runs (slow_cold 2% over, pending as ci_time); by the run folders' file times the twelve supply runs took about 8.8 units and iip3 1.7. make cpu-rate on commit 70f852d (typical, outside CI, alone on the machine): the power bench 186.4 CPU s; whole 6.83 units (its whole CPU time, with Python and the logic's bridges, against 6.4 from ngspice's session in R-9), supply 3.76 (4 samples), iip3 1.94, startup 0.09, tank 0.08, the rest 0.01 each; 13.8 units for every named bench at typical. A 2-core run has not been timed.

Review of the third round
-------------------------

The circuit after the calibration and gain rounds was read at review with a clean-clone run at commit
22e0206, the holds through every sample and strobe at slow_cold, the whole bench with two mismatch draws
at slow_cold and fast_hot and at two crossings, and a short Magic script that took a MOS, a MIM array
and an rppd through signoff's DRC, LVS and extraction. Its findings R21 to R30 are kept here, and R31,
found on the extracted core, after them. R24 to R27 and R30 belong to the drawn core, the model and the
noise estimate, which are not built yet, so they carry their planned test only. Run R-11 is the
clean-clone signoff run of the README, and R-10 the one before it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R21
     - Under mismatch at slow_cold the last decision followed the detector's drift, not the residue: in two draws the logic stayed one code above the best, on decisions of -1.96 and +0.85 mV.
     - serious
     - The slow nodes were found in a chain run at slow_cold: the LO gate bias vlo (46 ns, now 27 ns with a divider of half the resistance), the notch tank after a code step (35 ns in magnitude, 45 to 55 ns in phase) and the rectifier with its tracking holds (22 to 30 ns). Bias nodes moved under 0.01 mV. The whole bench's build of the search now waits 12 cycles after the preset, so hold A closes settled. The tank's constant sets the notch's own bandwidth and is not cut; the estimate codes now settle for six of it. The holds are 2 pF, so the swap edges move the held difference by about 3% of itself instead of 6 to 7%.
     - make mismatch (the whole bench with 4 fixed-seed draws at slow_cold and fast_hot, review/mismatch.toml, outside CI); the holds read from the whole bench's waveforms
     - make mismatch on commit 60aa5c3 (outside CI; 2 pF holds, estimate codes settled for six notch-tank time constants). Every draw left the least of the residues that the holds took, which is also the least of the fitted residues at the final code and its neighbours. slow_cold, draws 1 to 4: final 17 / 16 / 15 / 15 from presets 18 / 17 / 16 / 16; fitted residues at final - 1, final, final + 1 of -25.86, -37.23, -22.32 / -24.45, -25.93, -20.05 / -22.15, -24.99, -20.59 / -20.35, -25.39, -22.66 dB; first and down decisions -22.32 and 9.62 / -32.57 and 19.80 / -21.90 and 11.09 / -16.16 and 4.32 mV; rejection 53.32 / 42.31 / 41.38 / 42.12 dB. fast_hot, draws 1 to 4: final 21 / 20 / 19 / 19 from presets 20 / 19 / 18 / 18; fitted residues -12.35, -12.98, -12.39 / -14.14, -14.97, -13.88 / -14.92, -16.27, -15.11 / -14.72, -16.76, -16.06 dB; decisions 45.92 / 61.60 / 61.84 / 81.37 mV; rejection 30.31 / 32.42 / 33.41 / 33.96 dB. Nominal in the same run: slow_cold final 16, rejection 42.04 dB; fast_hot final 20, 33.12 dB. In slow_cold draw 1 the LO beats stand 3.0 dB over the deeply nulled residue at the squarer, and in draw 4 the down decision of 4.32 mV is under three offset sigmas and the hold moves reach 0.115 of it. In the whole bench at slow_cold the holds move at most 0.041 mV in the last cycle before they close, against decisions of 14.8 and 26.1 mV.
   * - R22
     - The null is thin at ff, 1.32 V, -40 C (31.7 dB), and the LO beats sat 2.25 dB under the residue at fs, 1.08 V, -40 C.
     - minor
     - make crossings runs each block's shortest bench at the seven crossings (review/crossings.toml adds the skew and passive corners), and make crossings-whole the whole bench at ss, 1.08 V, 85 C and ff, 1.32 V, -40 C.
     - make crossings, make crossings-whole (outside CI)
     - make crossings on commit 60aa5c3, on the rescaled core with 2 pF holds and the loop bench on the product's headers (outside CI): every row met at the seven crossings, startup at most 651.2 ns (fs, 1.08 V, -40 C), transconductor loop margin at least 60.6 degrees (gm2r, slow_cold_bcs), CMFB margin at least 70.8 degrees, the detector's one-step margin 5.9 mV at ss, 1.08 V, 85 C (under the 6.0 mV of three offset sigmas) and 6.7 mV or more elsewhere, and the amplifier 3.71 dB at ff, 1.08 V, 85 C. make crossings-branch on the same commit: the phase of V_n against V_r at the best code runs from -2.53 degrees (slow_cold_bcs) to 3.25 degrees (fast_hot_wcs), so the branch null at the best code is 24.9 to 45.8 dB, with span 1.534 to 1.608 and largest step 1.69 to 1.95%. make crossings-whole with the -25 dBm pilot on the same commit: at ss, 1.08 V, 85 C gain 14.47 dB, rejection 34.11 dB, final code 16, the least of the held residues (met); at ff, 1.32 V, -40 C gain 19.56 dB, final code 20, the least of the held residues, but rejection 25.36 dB (unmet, listed in pending as corners: the residues move only 0.4 dB over codes 19 to 21 because of the 2.6 degree phase error there).
   * - R23
     - The notch core held 505,300 um2 of MIM against the 174,800 um2 that the kit's DRC deck allows a layout (MIM.gR).
     - fatal
     - The core scaled before it is drawn: eight 27 pF path capacitors of 18,000 um2 (150 by 120 um, 20 units of 30 um in the layout), 9.2 um switches and 0.54 pF LO couplings, a 22 kohm trim LSB with a leg capacitor at the fixed part's angle, the replica alike, and gm2n and gm2r scaled down.
     - own row notch_core_mim (make mim-area); DRC of the drawn core
     - Own row notch_core_mim in R-10: 146,433 um2 (met). The whole IP holds 468,835 um2 (make mim-area), 2.68 times the kit's recommended total per chip, of which the notch core is the only drawn part. DRC of the drawn core is not built.
   * - R24
     - Magic extracts one device per finger and per MIM unit, so today's fingers would nearly double the power bench's devices.
     - serious
     - Trim leg MOS with at most four fingers and one rppd a leg, on the schematic too. Units counted against the schematic power bench.
     - make cpu-rate with the device count on both netlists
     - The rescaled schematic has at most four fingers on every trim and replica leg MOS and one rppd a leg. The drawn core (make layout, commit 4434490) extracts to 104 MOS fingers (the schematic's 56 devices hold the same 104), 190 MIM units (38 schematic capacitors) and 30 rppd. The power bench on the extracted core reads the same 14.67 mW at typical (outside CI); its CPU time on a quiet machine and make cpu-rate on both netlists are not built.
   * - R25
     - The remaining benches would take about 69 units against 55.
     - serious
     - Per draw only what mismatch moves; an agreement run as short as the power bench; faults on short rows.
     - make cpu-rate on each new bench; a timed clean-clone run with the faults
     - The one planted fault so far reruns the startup row, about 16 CPU s a corner. Run R-11 on two cores: 78.3 minutes, 148.7 CPU minutes, 41.1 units of its 217 s power bench, the whole bench 8.6 / 11.7 / 8.2 units (over the 40, 7 and 9 allowed; pending as ci_time). The model's benches are not built.
   * - R26
     - A model that took V_n / V_r from a transistor run of both branches would judge the null against itself.
     - serious
     - The model's branches from block runs only, a branch run printed beside it as a diagnostic.
     - a review run with the model's switch resistance 1.5 times too high fails model_agreement
     - Not built.
   * - R27
     - Swapping two gate phases on one side is no layout fault that LVS or any figure can see.
     - minor
     - Plant an open trim leg or one MSB unit left off.
     - signoff run signoff/notch_core.toml shows LVS turning from pass to fail
     - Built: the fault open_trim_leg leaves out the via that joins the MSB leg's switch drain in the tank's p-side trim load, and LVS of signoff/notch_core.toml fails on it (59 nets against 58) while the clean core matches (commit 894dfa1, outside CI).
   * - R28
     - Scaled by 3.5 with narrow legs the trim drifts 6.6 degrees over codes 8 to 24 and spans 1.44.
     - serious
     - The fixed part at nout measured 2.6 + j2.3 mS (34 and 30 LSB), more than the plan's estimate, so the LSB is 22 kohm (0.5 um by 42.8 um rppd, longer because 0.5 um is the narrowest) with about 12 fF across each LSB, which gives every leg the fixed part's 41 degrees. The small bits carry 1 to 8% extra capacitance, since an open leg still couples. The replica's legs are held at code 11, and a 660 ohm rppd on each rout brings its fixed part from 73 to about 40 degrees.
     - branch bench at the three corners and at ff, 1.32 V, -40 C (make review-blocks, outside CI)
     - Branch bench on commit a4ab840 (outside CI): phase at codes 8 / 16 / 24 / best 0.35 / 0.97 / 1.47 / 1.05 degrees at typical, -0.89 / -0.80 / -0.69 / -0.80 at slow_cold, -0.86 / 0.46 / 1.505 / 0.89 at fast_hot and 1.43 / 2.29 / 2.95 / 2.57 at ff, 1.32 V, -40 C; best code 17 / 16 / 19 / 19; span 1.566 / 1.622 / 1.541 / 1.596; largest step 1.82 / 2.004 / 1.72 / 1.91%; |H850(900)| at code 31 15.73 / 16.20 / 15.60 / 15.06 dB under the centre. Unmet at fast_hot (span, phase at 24), slow_cold (step) and ff, 1.32 V, -40 C (phase), after three trim loads (design notes); pending as replica_phase. make crossings-branch on commit 60aa5c3 (outside CI) puts the phase at the best code between -2.53 degrees (ss, 1.08 V, -40 C, bcs passives) and 3.25 degrees (ff, 1.32 V, 85 C, wcs passives), with the branch null at the best code down to 24.9 dB there.
   * - R29
     - The amplifier's Miller-loaded input loads the rescaled reference branch, and gm1 cannot make up the 1.8 to 2.1 dB.
     - serious
     - gm2r scaled by 3.0 and gm2n by 3.6 (two units of 8 and of 10 fingers a side), so that tank B's node drives fewer gates. The current freed is not spent.
     - supply bench without the pilot at slow_cold and at ss, 1.08 V, 85 C; whole.gain_db
     - Supply bench without the pilot (outside CI): 19.08 / 16.07 / 17.70 dB at typical / slow_cold / fast_hot and 14.57 dB at ss, 1.08 V, 85 C. whole.gain_db in R-10 with the -25 dBm pilot: 18.66 / 15.89 / 17.38 dB (met, over the 13 dB target at slow_cold). Power 14.67 mW at typical in R-10. The whole bench at ss, 1.08 V, 85 C (make crossings-whole on commit 60aa5c3, outside CI) reads 14.47 dB with the pilot (met). R-11 repeats R-10's gain figures.
   * - R30
     - Each rescaled branch's noise referred to V_bp rises about 3.5 times.
     - minor
     - Stretch row only, with each branch's share printed.
     - the noise bench
     - Not built.
   * - R31
     - Extracted-core rejection is 27.6 dB at slow_cold with rail-to-rail 25% LO phases and 27.0 dB at ff, 1.32 V, 85 C, wcs passives.
     - serious
     - Open. No gain trim reaches the phase.
     - whole IP, extracted core, commit 5b0d1dc
     - Unmet (pending).
