# Design notes

Each design failure met on the way, with its cause and its fix. Figures are schematic runs at the
corner named.

## Bias and transconductors

- **Header in triode at typical.** The first gm unit (N 16 um, P 32 um) needed 1.07 V on the header
  drain, so the gm1 header gave 3.2 mA instead of 5 mA. We widened the unit (N 24 um, P 72 um at
  L = 0.35 um) and run each header at a quarter of the vbp current density through a local mirror.
- **Reference followed vdd.** An rppd into a diode moved 1.6% per 10 mV. A Widlar stage between the
  reference and the vbp mirror brought this to about 0.8%, and gm sensitivity at typical fell from 0.88%
  to 0.56% per 10 mV.
- **Slow header gate.** A 26 kohm gate filter against about 5 pF of header gate gave a 150 ns time
  constant, still moving at the end of the start-up run. The filter resistor is now 5 kohm. A later
  header at L = 1 um (about 40 pF of gate) was slew-limited by the 50 uA local mirror at slow_cold, so
  the header went back to L = 0.5 um.
- **gm1 input loss.** A 10 pF coupling capacitor against about 4 pF of gate and Miller capacitance lost
  31% of the input. It is now 16.5 pF. The 10 kohm feedback resistor gave about 127 ohm of Miller input
  resistance, which loaded tank A, so it is now 30 kohm.
- **Header headroom at slow_cold.** At ss, 1.08 V and -40 C the inverters need about 1.02 V at their
  operating current, which leaves under 0.06 V across the header. The header then sits in triode and
  gm follows vdd by 1.5% per 10 mV at 50 MHz for gm1 alone, against the 0.9% that the whole chain may
  take. A unit with 2.9 times the gate area and 0.3 V of forward body bias on the PMOS were both tried
  and gained under 0.1 V.
- **No saturated header fits at ss and 1.08 V.** For gm1 to reach 19.1 mS there (1.5 dB under typical)
  the inverters need at least 1.00 V whatever the unit size, and the PMOS header's own saturation
  voltage (PSP vdss) stays at 83 mV or more at -40 C even at W/L = 64000. A header with 50 mV of margin
  therefore leaves at most 0.947 V. One run each at slow_cold and at ss, 1.08 V, 85 C (gm_gain, header
  margin defined as V_SD minus vdss):

  | Direction | Margin, -40 / 85 C | gm1, -40 / 85 C | gm1 tone at -40 C |
  |---|---|---|---|
  | First circuit, gm2 split into gm2r and gm2n | -80 / -103 mV | 17.75 / 17.15 mS | 1.47% |
  | Header four times wider, L = 0.5 um, weak inversion | -56 / -72 mV | 18.72 / 18.06 mS | 1.51% |
  | Half the inverter current density (N 48 um, P 144 um) | -33 / -22 mV | 16.91 / 15.80 mS | 0.76% |
  | Unit L = 0.5 um (Vtn + abs(Vtp) 0.796 V against 0.833 V) | -81 mV / not run | 16.04 mS / not run | 1.42% |
  | Constant-gm reference (NMOS beta multiplier with rppd) | -72 / -111 mV | 17.45 / 17.34 mS | 1.40% |
  | All three, group current at two thirds | +46 / +74 mV | 14.28 / 14.08 mS | 0.70% |

  The last line saturates the header but gives gm1 16.9 mS at typical, 2.6 dB under the first circuit.
- **Saturated header still follows vdd.** At about 140 mV of V_SD the header's Early voltage is only 1.5
  to 3 V, so with 46 mV of margin each group still moved 0.70% per 10 mV at slow_cold, about 1.4% for
  gm1 and gm2 in series.
- **Lower density costs current at 900 MHz.** With twice the unit width, 22.7 mS at typical needs
  3.24 mA a side instead of 2.55, because the extra gate and drain capacitance against the 250 ohm load
  outweighs the better gm/Id. The input impedance also falls from 43 to 30 ohm, which loads tank A.
- **Constant-gm reference not adopted.** An NMOS beta multiplier held the gm of a headroom-free inverter
  within -1.5 / +1.2 dB over the corners, against -0.95 / +0.87 dB for the rppd and Widlar reference,
  mostly because of the rppd corners. It also cut the amplifier tail at slow_cold to 673 uA and its gain
  to 3.55 dB. Its start-up took 384, 475 and 338 ns at typical, slow_cold and fast_hot.
- **gm2n coupling divider.** Eight units behind 16.5 pF gave only 1.40 times gm2r from a 250 ohm source,
  because of the gate divider. With 33 pF the ratio is 1.55 / 1.53 / 1.57 at typical / slow_cold /
  fast_hot.

## Amplifier

- **Inputs near triode.** Loads gated from the output common mode put the outputs at 0.52 V, only
  0.22 V below the sources of the input pairs, and the gain was -4.6 dB. A pull-up on the sense node
  (outputs now at 0.35 V), a separate gain resistor and wider 0.13 um input pairs fixed it.
- **Over its power budget.** The amplifier took 4.1 mW against 3 mW, and the whole IP read 17.4 mW
  at typical against 16 mW. Each tail is now five 21 um units, 1.1 mA a pair, and the amplifier
  takes 2.7 mW.
- **Gain lost with the tail current.** At 1.07 mA a pair with the old loads the gain fell from
  3.9 dB to 2.5 dB. About half of the 650 fF on each output is the drains of the two 150 um input
  devices (about 125 fF each) and the rest is the external load, so gm over C sets the gain at
  900 MHz once the bandwidth is held at 1 GHz. A longer gain resistor alone traded bandwidth for
  gain one to one. The loads are now 42 um at L = 0.25 um instead of 120 um at 0.5 um, since their
  output conductance is absorbed in the gain resistor while their drain capacitance is not. Typical
  gain is 3.45 dB at 1.06 GHz.
- **Narrow loads pushed the pairs into triode.** A 30 um load at L = 0.25 um needed a higher gate
  voltage, the outputs rose to 0.41 V and the gain fell to 2.2 dB. Longer sense resistors (16 um)
  with a 20 um pull-up lift the gates about 0.3 V above the outputs, which sit at 0.31 V at typical.
- **Loads in triode at fast_hot (open).** The lift follows vdd, so at fast_hot the outputs drop to
  0.26 V while the loads need about 0.3 V, and the gain is 2.7 dB. We expect a lift that does not
  follow vdd to recover part of it, but it has not been tried.
- **Gain short of 4 dB.** The input devices stay at 150 um, so their drain capacitance is
  fixed by the notch core's trim centring. The gain is 3.45 dB at typical and 2.98 dB at slow_cold.
  We estimate that 4 dB at 1 GHz needs about 3.2 mW, which the 16 mW budget does not leave. The
  bandwidth at slow_cold fell from 1.0 GHz to 0.84 GHz with the tail current. Closed later by seven
  tail units a pair without the gain resistor (below).

- **Passband gain under 12 dB after the notch re-centring.** The heavier trim load that the real
  drivers needed cut V_r by about 4 dB, and the whole chain fell to 11.1 dB at typical at code 16
  (supply bench, no mismatch). The gain resistor went from 5.9 um to 20 um, which raises the amplifier's
  gain at 900 MHz from 3.45 dB to 4.57 dB and lowers its bandwidth from 1.06 GHz to 0.80 GHz
  (dda_bias bench, typical). The notch is not affected, since both branches pass through the same
  amplifier. The gain is still short at the other corners (open).

- **Passband short of 15 dB.** Run R-3 gave 12.67 to 12.73 dB at typical without the pilot (supply
  bench, samples 1 and 2) against the 15 dB target, and the whole bench 12.47 dB with the pilot against
  14 dB. Three levers were tried first, each once at typical in the supply bench (2 samples, outside CI):
  seven tail units a pair gave 13.35 dB, with an 8 kohm gain resistor 13.52 dB, and with two more gm1
  units a side 13.73 dB at 18.2 mW. The amplifier was then taken apart in its own bench. At its operating
  point (typical) each input device has 7.7 mS of gm against 0.67 mS of output conductance, the load
  0.76 mS. With the resistors that makes about 3.0 mS a side, and with the 0.8 GHz bandwidth about
  600 fF on each output (our estimate from the operating point), so the gain at 900 MHz is set by
  gm over capacitance, and every device change that adds capacitance loses more than it saves in
  conductance. dda_bias at typical, gain at 900 MHz into the LNA load with 100 fF for the envelope:

  | Amplifier | Gain | Power |
  |---|---|---|
  | R-3: five tail units, 5.3 kohm gain resistor, 10 kohm pull-up | 4.57 dB | 2.69 mW |
  | Input pairs at L = 0.2 um with the same W/L | 4.00 dB | 2.69 mW |
  | Loads at L = 0.5 um with the same W/L | 4.31 dB | 2.70 mW |
  | Input pairs 100 um wide | 4.15 dB | 2.68 mW |
  | No gain resistor | 5.07 dB | 2.69 mW |
  | Seven tail units | 5.32 dB | 3.72 mW |
  | Seven tail units, no gain resistor | 5.81 dB | 3.72 mW |
  | The same with an 8 kohm pull-up, outputs back at 0.32 V (chosen) | 5.96 dB | 3.74 mW |
  | Eight tail units, no gain resistor | 5.89 dB | 4.24 mW |
  | Chosen, with 200 um input pairs | 6.07 dB | 3.75 mW |

  The 200 um pairs were not taken: 0.1 dB does not pay for the gate capacitance that they add on the
  branch outputs, where it moves the trim centring. The gain resistor only bought bandwidth that the channel does not need, since both branches pass the
  same output pole. The chosen amplifier gives 5.96 / 5.60 / 4.46 dB at typical / slow_cold / fast_hot
  (4.57 / 3.93 / 3.85 before), and its common-mode loop keeps 68.7 degrees or more. The chain was then
  run with it at typical (supply bench, 2 samples, outside CI):

  | Chain | Gain at code 16 | Power |
  |---|---|---|
  | Chosen amplifier | 14.02 to 14.05 dB | 16.99 mW |
  | and an eighth tail unit a pair | 14.22 to 14.26 dB | about 17.5 mW (estimated) |
  | and two more gm1 units a side | 14.25 to 14.30 dB | about 18.2 mW (estimated) |
  | and 20% more current in the ten gm1 units | 14.64 to 14.66 dB | about 18.2 mW (estimated) |
  | and 25% more current in gm2r and gm2n | 14.71 to 14.74 dB | about 18.5 mW (estimated) |
  | and 15% more current in the ten gm1 units (chosen) | 14.51 to 14.55 dB | 17.78 mW |

  gm1 gains more from current than from units, because each unit's gate and drain capacitance loads
  tanks A and B. The gm1 header is now 2300 um for 5.75 mA, which gives gm1 23.85 / 18.25 / 25.45 mS
  at typical / slow_cold / fast_hot (22.73 / 17.75 / 24.30 before). Its header then sits 9 mV inside
  triode at typical (13.5 mV over saturation before), and gm1 moves 0.035% per 10 mV at 50 MHz there,
  so the supply capacitor still carries the rejection. The power estimates above scale the power bench
  by the added group and tail currents; only the chosen line was run in the power bench. Run R-4 then
  gave 14.37 dB at typical in the whole bench with the pilot (14.46 dB without it) and 14.46 to 14.63 dB
  in the supply bench, at 17.78 mW. The 15 dB target without the pilot is still 0.4 dB away, and
  slow_cold reads 10.98 dB against the 12 dB row (open).

## Tanks and notch core

- **Tank B loaded by tank A's switches.** With the 96 um switches of tank A, tank B gave 16.3 dB and
  5.9 dB of selectivity, because about 0.45 pF of junction capacitance per node is recharged at every
  edge and loads the 250 ohm node. The cell takes a finger count, and tank B uses 32 um switches
  (17.9 dB and 7.4 dB with a 40 mS stand-in for gm1).
- **Tank A short of its budget.** The centre gain is 2.45 dB against +4 dB. The node without any tank
  gives 4.08 dB, and the 4-path harmonic loss costs about 1.6 dB whatever the sizing, so the budget row
  should have read about +2.5 dB.
- **Static replica lagged the switched tank.** With full-size open dummies the reference branch lagged
  the notch branch by 9.3 degrees at 850 MHz. In the tank the switch capacitance is recharged from one
  path's voltage to the next at every edge, which loads the node less than the same capacitance held
  static. The open dummies are now smaller, and the two branches agree within 1.5 degrees at code 16
  with stand-in drivers.
- **k off centre.** With the replica trim at code 16, k(16) was 0.74, outside the trim range, because
  the tank's centre loss includes switch charge sharing. Always-on units in the replica brought it back.
- **Notch leaking into the passband.** 28 pF paths left the notch path only 14.9 dB lower at 900 MHz
  than at 850 MHz. Larger path capacitors now keep it at least 15 dB lower at every code.
- **Span too small.** A large base leg gave a span of 1.39. About 2.6 mS at the tank output does not
  move with the code, so the step is the unit conductance over the fixed plus base conductance. A
  smaller base leg and unit gave a span of 1.58.

## Notch core, second round

- **Replica phase after the scaling leg went.** Without the 24 LSB leg and with an eight-unit gm2n,
  V_n led V_r by 3.3 degrees at code 16 (typical), because the replica node kept its capacitance but lost
  a third of its conductance while nout keeps about 6 mS of fixed conductance. A 127 fF cap_cmim on each
  nout restores the angle. Shrinking the open dummies from 6 um to 2 um gained under 0.3 degrees.
- **k held down by gm2n's output conductance.** From five to eight units the current into nout rose from
  17.4 to 26.5 mS, but the fixed conductance at nout also rose, from 4.45 to 5.54 mS, so k(16) read 0.969
  at typical with a gm2n whose 13.5 pF input coupling gave 1.40 times gm2r.
- **Span after the change.** With the old trim load the span fell to 1.507. A 3.5 kohm LSB over a 24 LSB
  base restores 1.578 to 1.599 over the corners, with the largest step 1.80 to 1.89% at code 0 to 1.
- **Tank widened again.** 240 um path capacitors left code 31 only 14.98 dB under the centre at fast_hot.
  250 um square (94 pF) gives 15.71 dB.
- **Bandpass node loaded by gm2n.** The three units added to gm2n cost about 1.5 dB through their gate
  capacitance on tank B's 250 ohm node, so dropping the scaling leg raised the chain gain only from 12.37
  to 13.12 dB at typical (supply bench, code 16), against 14.65 dB with a five-unit gm2n.
- **Phase spread over the corners.** The notch branch's source current shifts -5.9 and +2.7 degrees at
  slow_cold and fast_hot, against -3.8 and +1.8 for the replica's (AC run), which leaves 2.5 degrees across
  the corners at code 16.
- **Drift over the code (open).** From code 0 to 31 the phase moves 8.1 / 8.9 / 7.7 degrees at typical /
  slow_cold / fast_hot. Capacitors across the bit resistors cannot flatten it while keeping the code-16
  match: flat drift needs the replica's fixed part at nout's angle, and the replica's fixed part sits at 60
  to 75 degrees, so matching it would need conductance at the replica node, which is the scaling just
  removed.
- **Branch bench too long for every code.** Five codes of 280 ns took about 10 CPU minutes a corner. The
  bench now simulates codes 0, 1, 16 and 31, measures each trim leg's admittance in six AC runs, and
  computes the other codes from a fit of the tank as a source at nout. Code 1 checks the fit, and the post
  fails if it misses by more than 0.5% or 0.5 degrees (it missed by at most 0.006% and 0.002 degrees).

- **Eight gm2n units cost passband gain.** The gates of an eight-unit gm2n load tank B's 250 ohm node.
  A 4/6 split (gm2r four units, gm2n six, ratio 1.5, ten units of gate load in all as in the first
  circuit) gave 13.19 dB at typical against 12.74 dB for 5/8 on the same netlists (supply bench, code
  16). It also saves 1.9 mW, and the best code moved from 21 to 17 at typical.
- **The first trim step grew when gm2n shrank.** Six gm2n units put less output conductance on nout
  (fixed G from 23.6 to 21 LSB), so the code-0 admittance fell and the 0-to-1 step reached 2.02% at
  fast_hot. The base leg went from 24 to 26 LSB in both the trim and the replica loads, which gives
  1.97% at fast_hot and a span of 1.60. This cost about 0.3 dB of passband at typical (12.88 dB).
- **The phase trim capacitor follows gm2n's output conductance.** With six units and 127 fF, V_n
  lagged V_r at the best code by 1.45 degrees at slow_cold and led it by 0.65 at fast_hot. 100 fF
  centres the two corners at -1.02 and +0.71 degrees.
- **Passband short of 15 dB (open).** With the scaling leg gone and the 4/6 split the chain reads
  12.88 dB at typical without the pilot. Every gm2 unit on tank B's node costs about half a dB through
  its gate capacitance, so the remaining levers are the amplifier's gain and the reference branch's
  load, which both move the trim centring and the phase match.

## Calibration path and logic

- **Verilator library name.** `ngspice vlnggen` names its library after a .v source, so a .sv source
  gives a hidden file called `.so`. The build runs each variant in its own folder and renames it.
- **Preamp short of gain.** Two stages gave 16 dB, because at L = 0.13 um the pairs run at a gm/Id of
  about 8. A third stage brought it to 26.7 dB, and 25.4 dB after the rectifier was ac-coupled.
- **Comparator offset.** The first StrongARM had 3.9 mV of offset sigma, and its offset moved with the
  swap state by 4.3 mV sigma because kickback flowed through mismatched swap switches. Slow_cold draws
  made two to four wrong decisions. Wider swap switches, a larger pair and a larger latch brought it to
  1.2 mV. At fast_hot the high overdrive still gave 3.4 mV, and a weaker tail with a 32 um2 pair and
  L = 0.5 um latch devices brought it to about 2.5 mV.
- **Rectifier imbalance.** The preamp's offset, amplified 20 times, unbalanced the two half-waves of
  the rectifier. The followers are now ac-coupled and biased at the last stage's common mode.
- **First hold too early after reset.** The search waited 12 cycles after reset, shorter than the
  1000 ns that the self-biased blocks may take to start. The default is now 72 cycles, and the 12-cycle
  wait is only used by the whole-circuit bench, which starts from a settled operating point.

## Calibration path, third round

- **Comparator kicked the holds.** The StrongARM's 32 um2 PMOS pair sat directly on the 1 pF holds,
  and the tail's charge lifted them 79 to 152 mV at each strobe (112 mV at typical in the whole bench
  with tracking holds, outside CI). A PMOS preamp with rppd loads now sits between the swap switches
  and the latch, and the strobe moves the held difference by at most 0.22 mV, gone by the strobe's end
  (kick bench, slow_cold, 10 draws).
- **Swap edges share the preamp's gate charge with the holds.** At each swap edge a hold meets the
  preamp input that still carries the other hold's voltage, and moves by Cx (V_B - V_A) / 1 pF toward
  it. With the holds 0.22 V apart that was about 9 mV with an 8u/0.5u pair and 5 mV with 4u/0.5u
  (kick bench, typical). In a decision the holds differ by one step, so the difference shrinks by about
  2 Cx / 1 pF over the two edges and never changes sign.
- **Followers do not fit the hold range.** PMOS followers in their own wells into an NMOS StrongARM
  reached 1.09 V from a 0.46 V hold at typical, where their gain fell to about 0.77, and the latch
  pulled them down 0.24 V at each strobe.
- **Preamp gain spread.** Resistor-loaded pairs whose gain at 850 MHz is set by gm over capacitance
  follow the bias current, and the gain to the squarer moved 10 dB from slow_cold to fast_hot. A PMOS
  diode beside each load brought it to about 2 dB.
- **Peak-detecting squarer.** A 40 um, L = 0.5 um PMOS pair at 25 uA was in moderate inversion and gave
  about a tenth of the weak-inversion square-law output. L = 0.13 um at 12.5 uA per device fixed it.
- **Comparator offset set behind the preamp pair.** Pairs of 2, 4 and 8 um2 gave 3.0, 2.48 and 2.47 mV
  of offset sigma at slow_cold (offset bench, 10 draws), with the same worst draw near -5.5 mV, so the
  latch seen through the preamp's low gain sets it, not the pair. Pairs over about 3 um2 move the held
  difference by more than 10% of a step at the swap edges (kick bench), so the 2 um2 pair stays and the
  decision must carry three sigmas of about 3 mV (open: more preamp gain or latch area).
- **A fixed part of the swap-edge move.** With 2 mV between the holds, a swap edge also shifts the held
  difference by a part that is fixed for each draw, up to about 0.12 mV at 0.46 V, so two slow_cold
  draws moved the difference by 10.1 and 10.2% of the step (kick bench). Its source (swap switch
  injection mismatch or the pair's own charge) is not identified yet (open).
- **The residue depends on the pilot's phase against the LO.** With the pilot exactly at the notch LO,
  the residue at the best code read -26.3 / -24.7 / -35.7 / -35.3 dB at pilot phases 0 / 22.5 / 45 /
  67.5 degrees, and the best code moved between 17 and 18 (review_phase bench at typical on the netlist
  with the old detector, outside CI). The calibration must therefore find the best code for the phase
  that it sees, and the review run judges each decision against the residues of its own phase.
- **Decision moved with the image phase.** The tank images reached the first preamp stage up to 22 dB
  above the residue, and their products there (2 x 2550 - 4250 MHz) land on 850 MHz with a phase set
  by the images, so the one-step decision moved 17% (typical) and 29% (fast_hot) over the image phase,
  and 38% at fast_hot with a single pole ahead of stage 1. Two RC sections ahead of stage 1 (6 kohm,
  18 fF, 4 kohm, 6 fF) take 15 dB off 2550 MHz for 9 dB of residue, and the spread is now 2.4 / 1.3 /
  8.3% at typical / slow_cold / fast_hot (detector bench).
- **Chain saturated after a small disturbance.** Four DC-coupled diode-loaded stages had very high
  gain at low frequency, so a 5 mV, 5 ns input pulse saturated the chain for about 400 ns at slow_cold.
  An ac coupling near 150 MHz every two stages fixed most of it: the chain recovers in 30 to 40 ns at
  typical and the held values settle within 0.05 mV. At slow_cold a group still has 28 dB at low
  frequency, the rectifier takes 200 ns to return from the pulse and hold B keeps 0.85 mV of it, 11%
  of a step (open; the detector bench's pulse is larger than any disturbance seen in the whole bench).
- **Squarer followed its gates' common mode.** Its gates returned to their bias through 40 kohm
  (26 ns). Now 10 kohm with 600 fF from the bias to vdd, and a 20 mV common-mode step at the input
  moves the held values by at most 0.025 mV at every corner.
- **Squarer compresses at fast_hot.** The weak-inversion squarer compresses under fast_hot's larger
  residue floor (40 mV per side at its input), so the image-phase spread grows with the square of the
  signal. That caps the one-step decision near 6.5 mV at fast_hot for a spread under 10% (open).
- **Operating point of the comparator's latch.** At slow_cold the operating point needs gmin stepping,
  because the SR latch is symmetric with the strobe low and settles at 0.53 V on both sides. The first
  strobe sets it, so no decision depends on it (open).
- **Detector chain gained most below 100 MHz.** In the whole circuit at slow_cold the held value
  wandered by 10 to 20 mV at a fixed code, with 2.4 mV of 100 MHz ripple on the tracking hold (run
  R-5). A run of the whole chain at code 18 on commit 1cbfe9f with the detector's nodes saved (outside
  CI) showed why: the filter output carries the pilot's 50 MHz beat with the 900 MHz LO 27 dB under
  the residue, and the eight stages, whose 25 kohm loads gave them most of their gain below 100 MHz at
  slow_cold (the PMOS diodes beside them carried 3 of 37 uA there), gained 43 dB more at 50 MHz than
  at 850 MHz (AC from the detector's input on commit 1cbfe9f: 68 dB against 25 dB). The beat reached
  the squarer 15 dB over the residue, squared to 100 MHz and compressed the squarer. The detector
  bench never fed it a 50 MHz line. The stages now have 6 kohm loads without diodes, and each even
  stage splits its tail and joins the sources with 150 fF, so each pair of stages is a band-pass that
  peaks between 420 and 630 MHz. At 50 MHz the chain gains 58 / 42 / 72 dB less than at 850 MHz at
  typical / slow_cold / fast_hot, and at 850 MHz it gains 29.8 / 24.5 / 32.9 dB (against 24.2 / 24.3 /
  25.5 dB). The squarer now sees the beats 7.9 / 10.4 / 19.1 dB under the residue and the images 18.5
  / 28.2 / 18.1 dB under it, the tracking holds' ripple at slow_cold is 0.46 to 0.64 mV peak to peak,
  and the logic left 18 for 17 at slow_cold (run R-6). The detector bench now feeds the beats at 50,
  250, 450, 650 and 1050 MHz at the whole chain's levels and prints the chain's band shape; new own
  row detector_beats.
- **Variants of the detector chain.** Against the 650 MHz beat (the largest near the residue), the
  2550 MHz image at fast_hot and the spread of the 850 MHz gain (AC runs of variants of commit
  1cbfe9f's envelope, outside CI): splitting the tails alone left a 52 to 60 dB plateau near 200 MHz
  at slow_cold with the 25 kohm loads; 6 kohm loads with 150 fF between the sources (landed) give 29.8
  / 24.5 / 32.9 dB; 5 kohm loads at 100 uA with 96 fF flatten the gain to 31.1 / 28.6 / 31.3 dB but
  keep only 28.6 dB of selectivity against 2550 MHz at fast_hot, which would leave about 10 dB of
  image margin there; capacitors on stages 6 and 8 cost as much at 850 MHz as at 2550 MHz, since the
  stages integrate there.
- **200 MHz ripple on the tracking hold.** Read in run R-6's waveforms: the 650 and 1050 MHz beats
  against the residue leave a 200 MHz ripple on hold B in the 80 ns before it opens, 1.35 / 0.64 /
  2.16 mV peak to peak after a quadratic fit is removed at typical / slow_cold / fast_hot against
  first decisions of 39.95 / 13.29 / 23.90 mV, and a hold opens on a random phase of it. In the 200 ns
  before done the squarer's input shows the residue 8 to 19 dB over every other line and no 50 MHz
  line. At a near tie the ripple is as large as the decision, as in the wrong fast_hot decision of the
  pilot-phase run, whose holds were 1.6 mV apart (open).
- **Comparator offset, second preamp stage (landed).** The first stage's differential gain is only 2.3
  to 2.8 (DC sweep), so the latch still made about 2.4 mV of input offset. A second PMOS pair
  (12u/0.5u, 25 uA, 20 kohm loads) ahead of the StrongARM and a 3 um2 first pair bring the sigma to
  2.00 / 2.14 mV at slow_cold / fast_hot (comparator_offset on commit 37db332, 10 draws), at 0.046 /
  0.144 mW static. The SR latch's pull-up on q_b is twice its pair, so it powers up with cmp low.
- **Near tie after an up trial (open).** At slow_cold the preset 18 lost its up trial by 13.3 mV and
  won the down trial against 17 by 1.86 mV, since the null lay 0.29 step from 17 (residues 0.6 dB
  apart). Each swap edge moves the holds toward each other by about 3% of their difference (the 3 um2
  pair's gate), so the up trial moved the held difference 0.80 mV, and hold A, which is not sampled
  again before the down trial, kept 0.76 mV of it into that decision: 0.43 of it against the 10% of
  hold_kick (run R-6). Holds of 5 pF would cut the share fivefold but, by estimate, settle with about
  115 ns behind the rectifier's 9 kohm, too slow for the 16 cycles of tracking; sampling hold A again
  before a down trial costs 16 cycles; input pairs steered by their tails instead of swap switches
  would remove the share but give each strobe its own offset, so that the swap check no longer rules
  out a wrong decision. Not tried yet.
- **Slow settle after a cold start at slow_cold (open).** In the R7 run on commit 37db332 with the
  resample of b238cc9 (outside CI) the rectifier falls to about 20 mV as the detector powers up, then
  hold A rises with a time constant near 85 ns and is still 38.7 mV low when it opens after the 16
  cycles of the bench's 12-cycle build, against a decision of 7.3 mV; typical and fast_hot are within
  7.4% and 2.9%. The detector's own time constants, read from its netlist, are all under about 10 ns, so the slow part is the chain
  after the pilot starts (the 1 nF group supplies behind triode headers are the suspects). The
  product's W0 of 72 cycles is about 15 such time constants, but no run has used it.
- **Slow settling at slow_cold, found (R21).** A run of the whole chain with the detector and the trim
  stepped by plain sources (code 17, 18 at 400 ns, 16 at 700 ns, both holds tracking, pilot at -21 dBm,
  nominal, outside CI) moved every bias node by under 0.01 mV after a code step: header gates, group
  supplies, the amplifier's tbias and cm, vbp, vbn, vbn_l and qb. The header gates do settle slowly
  (180 to 210 ns for a 2% load step on a group's supply), but a code step barely excites them. What is
  slow is the residue itself and the detector's output. The LO gate bias vlo took 108 mV from the
  twelve tank gate couplings when the LOs started and settled with 46 ns, so the branches' ratio still
  moved through the warm-up. After a code step the notch branch's input (nin against rin) settles with
  about 35 ns in magnitude and 45 to 55 ns in phase, which is the notch tank's own path capacitance
  against its loads. The rectifier node and the tracking holds add 30.5 ns with both holds tracking and
  22 ns with one (detector bench of our own at slow_cold: 9 kohm against 0.6 pF and the 1 pF holds
  behind 5 kohm, not 5 ns as read from the netlist before). In the chain run hold B was still 2.1 mV
  below its level 142 ns (W) after the step from 18 to 16, about half of it from the residue and half
  from the detector's lag. The vlo divider now has 2 um units (27 ns, +0.18 mW at typical). The notch
  tank's time constant is not cut yet (open).
- **Initial condition on cal_en broke the operating point.** The whole bench held cal_en high at the
  operating point by an initial condition against the kit buffer that drives it. With the new
  detector every operating-point method failed at slow_cold, the transient start left the logic and
  the trim at zero, and the estimate read a notch that did not move. The operating point is now taken
  with cal_en low, as the logic leaves it before its reset, and it converges directly at slow_cold.
- **Holds read at the strobe's falling edge.** The latch's reset kicks both holds by about 1.4 mV for
  a nanosecond as the strobe falls, and a read at that instant showed hold A moving 0.55 mV through a
  strobe at fast_hot while it had moved 0.03 mV. The whole bench now reads the holds 0.5 ns before
  each strobe falls, and whatever the reset leaves shows at the next strobe.
- **Gain window after the pilot's removal.** With the new detector the whole bench's window without
  the pilot read 13.52 dB at fast_hot against 12.83 dB with it, because the notch tank's 850 MHz
  transient from the pilot's removal was still in the 20 ns window and leaked into the 900 MHz bin.
  That window is gone, and the desense bench gives the gain without the pilot.

## Notch core

- **Trim load centred on stand-ins.** The first load was sized with Norton stand-ins for gm2, which
  left about 2.6 mS at nout that no code moves. The real gm2 and dda put about 4.1 mS and 3.8 mS of
  capacitive susceptance there, which with the 33-unit base leg made some 72 units at code 0. The
  span fell to 1.36 and k(16) to 0.88. The LSB is now twice as large (1 um rppd, 4.2 kohm) over a
  base leg of 28 LSB, so code 0 sits near 47 LSB. Typical span is 1.58 with a first step of 1.8%.
  The replica is loaded to match, so V_r and the passband gain through the reference branch fell
  by about 4 dB (an AC run of that branch, old load against new).
- **Notch tank too wide.** The heavier load widened the tank, and with 170 um path capacitors |H(900)|
  was only 13.5 dB under the centre at code 16. The capacitors are now 240 um square (86 pF), which
  gives 18.1 dB at code 31 at typical.
- **Replica out of scale.** The replica leg was sized from an AC run of the reference branch, which
  is time-invariant, against the earlier design, and the ratio the tank needs came from a fit of the
  notch branch's admittance to the first real-driver run. A 24 LSB leg gave k(16) = 0.998 at 0.7
  degrees on the first transient.
- **Branch bench read before settling.** With the wider capacitors the notch tank settles with a
  time constant near 30 ns at slow_cold, and the 160 ns window from 120 ns read k(0) about 1% low and its
  phase 0.6 degrees short. The post now reads the last 80 ns, which is within about 0.2%.
- **Phase drift over the code (open).** V_n moves about 7.5 degrees against V_r from code 0 to 31
  (8.3 at slow_cold), because the fixed part at nout is capacitive and the trim legs are resistive.
  The replica holds the phase at code 16 within 1.3 degrees, and the codes two steps from either end
  are about 3.5 degrees off. A cap_cmim of about 10 fF per LSB across each bit resistor keeps the
  admittance angle nearly constant. Trial cores at typical gave these figures:

  | Base leg | Replica leg | Drift, code 0 to 31 | Span | Step 0 to 1 | k(16) |
  |---|---|---|---|---|---|
  | 28 LSB, no capacitors (chosen) | 24 LSB | 7.6 degrees | 1.579 | 1.80% | 0.998 |
  | 30 LSB | 26 LSB | 3.9 degrees | 1.630 | not run | 0.997 |
  | 32 LSB | 28 LSB | 3.5 degrees | 1.608 | 1.95% | 1.013 |
  | 35 LSB | 30 LSB | 3.1 degrees | 1.578 | 1.86% | 1.026 |

  The 35 LSB base with a 32 LSB replica leg is the next candidate. At fast_hot the 35 LSB trial
  gave a first step of 1.83%, a span of 1.572 and 3.3 degrees of drift, but |H(900)| at code 31
  was only 15.7 dB under the centre. It costs about 1 dB more of V_r, and slow_cold is not yet run.

## Gain at the slow corners (R17)

- **Headers in triode cost the slow corners' gain.** At slow_cold the inverters need about 1.02 V for
  their current and leave the headers 54 mV (gm1) and 61 mV (gm2r, gm2n), and at ss, 1.08 V, 85 C 90 and
  103 mV, where they draw more current. The chain then read 11.14 dB at slow_cold and 10.07 dB at the hot
  crossing against 14.69 dB at typical. With every header replaced by a short (a bound, not a circuit)
  it read 14.66 and 13.83 dB, so nearly the whole loss is the headers' drop. The drop is also what
  filters the supply tone there, against the 1 nF on each group's supply.
- **Directions tried.** One run each, outside CI, on the netlist of 042f490 with the change named: the
  supply bench's chain at code 16 with its 900 MHz tone and no supply tone, pilot or mismatch, gain read
  from 90 to 110 ns (the typical column from the same chain with the supply tone on, which moved the
  chosen circuit's gain by 0.005 dB); gm_gain for the groups alone. Width changes scale each header and its diode together,
  so the mirror ratio and the typical current stay.

  | Direction | slow_cold | ss, 1.08 V, 85 C | typical | Note |
  |---|---|---|---|---|
  | First circuit | 11.14 dB | 10.07 dB | 14.69 dB | 17.78 mW (R-6) |
  | gm1's header a short (bound) | 12.87 dB | 11.93 dB | | |
  | gm2r's and gm2n's headers shorts (bound) | 12.94 dB | 11.99 dB | | |
  | Every header a short (bound) | 14.66 dB | 13.83 dB | | |
  | Headers and diodes at L = 0.13 um | | | | gm_gain: gm1 16.64 mS at slow_cold against 18.25, header drop 77 mV |
  | Headers and diodes at L = 0.25 um | | | | gm_gain: gm1 18.26 mS, no change |
  | Headers and diodes twice as wide | | | | gm_gain: gm1 18.78 mS, drop 46 mV |
  | Headers and diodes four times as wide | 12.05 dB | 10.97 dB | 15.10 dB | drop 40 mV; did not settle in 1.2 us at slow_cold behind the 5 kohm gate resistor |
  | Headers and diodes eight times as wide | 12.37 dB | 11.26 dB | | with a 1 kohm gate resistor it still did not settle in 1.2 us at any corner |
  | Amplifier with an eighth tail unit a pair | 11.44 dB | | | |
  | Feedback resistors 60 kohm | 11.08 dB | | | |
  | Twelve gm1 units a side | 11.16 dB | 10.05 dB | | |
  | Four times as wide, each local reference an ideal 50 uA (bound) | 12.76 dB | 11.17 dB | | the reference falls to 0.74 / 0.84 of typical at slow_cold / the hot crossing |
  | The same at an ideal 75 uA (bound) | 13.27 dB | 12.02 dB | | |
  | Eight times as wide, ideal 50 / 75 uA (bound) | 13.05 / 13.52 dB | 11.46 / 12.29 dB | | |
  | Four times as wide, 1 kohm gate resistor, eighth tail unit (chosen) | 12.36 dB | 10.83 dB | 15.30 dB | 19.04 mW; start-up 618 / 777 / 482 ns |

  The amplifier alone (dda_bias) read 4.50 dB at the hot crossing against 5.96 dB at typical, with its
  outputs at 0.41 V against 0.32 V, because its pull-up lifts the load gates by a share of vdd. A
  6 kohm pull-up took the hot crossing to 4.91 dB but typical to 5.34 and fast_hot to 2.27 dB, a
  7 kohm one gave 4.76 / 5.84 / 3.68 dB, and a PMOS current source from vbp in its place 4.93 / 5.92 /
  3.32 dB, so the pull-up stays. The eighth tail unit lifts the outputs further and costs 0.14 dB at the
  hot crossing.
- **What is left.** The bounds show that the gain at both slow corners needs more header gate drive
  there than the mirror gives, since the reference current falls to 0.74 of typical at slow_cold and
  0.84 at the hot crossing: a local reference held at typical's 50 uA would give slow_cold its 13 dB
  target, and the hot crossing needs about 1.5 times typical's. That is a second reference beside the
  one that the plan mirrors to every header and tail, so it needs its own review first (open). Wider
  headers alone give less for each doubling and slow the header's gate at start-up.
- **Supply products behind the wider headers.** The same chain with its 20 mV supply tone (no mismatch)
  gave worst products of 45.7 / 41.6 / 45.8 dB at typical / slow_cold / fast_hot with the chosen
  circuit, against 43.9 / 42.7 dB at typical / slow_cold before. Cleaning one block's supply at a time
  (the rest on the toned supply) showed what the products come from: at typical the 950 MHz product fell
  from -43.9 to -52.8 dBc with the LO drivers on a clean supply and to -46.7 dBc with the amplifier on
  one, while at slow_cold a clean supply for the LO drivers (-41.2 dBc) or for the three groups
  (-40.7 dBc) made it larger than -42.7 dBc, so the contributions there partly cancel.
- **Spectra in the gain window (R-9).** In the whole bench's gain window, with pilot and tone on, the
  amplifier's reference input carries the 850 and 900 MHz lines and the 2750 MHz tank image at -17 to
  -22 dBc, the notch input the staircase images of the pilot, and the output the 2550 MHz image at
  -9.8 / -12.2 / -13.6 dBc of the 900 MHz line at fast_hot / typical / slow_cold, with no LO beat among
  the five largest lines at any node.

## Notch core rescaled (R23, R28, R29)

The kit's DRC deck flags more than 174,800 um2 of MIM, and the first core held about 505,300 um2. The
core now holds 146,433 um2, counted as w times l over every cap_cmim in notch_core and its four trim
loads (tests/test_notch_area.py): eight 27 pF paths of 18,000 um2 (20 units of 30 um in the layout),
four 0.54 pF LO couplings, two 36 fF phase-trim capacitors and 235 um2 of leg capacitors in each trim
load. The switches went from 32 to 9.2 um with the impedance, and gm2n and gm2r from six and four
12-finger units a side to two units of 10 and two of 8 fingers (gm_unit takes a finger count), with
headers, coupling capacitors and output bias resistors scaled alike.

- **Fixed part at nout larger than expected.** The first rescale (LSB 12.3 kohm, 7 fF a leg, 26 LSB
  base) read a fixed part of 2.60 + j2.26 mS at typical (34 LSB of conductance and 30 of susceptance,
  against some 21 and 13 expected), so the span was 1.41, k(16) 0.90, V_n led V_r by 8.2 degrees at
  code 16 and |H850(900)| at code 31 was only 14.72 dB under the centre. With 7 fF the bits' angle was
  17 degrees against the fixed part's 41. The legs now carry about 12 fF on a 22 kohm LSB (0.5 um wide,
  42.8 um long, since 0.5 um is the narrowest rppd), which gives them the fixed part's angle, the base leg
  is 2 LSB, and the span comes from the LSB's magnitude against the fixed part alone.
- **Open legs still couple.** An open leg's capacitor reaches vss through the switch's drain and the
  rppd, so the small bits added less susceptance per LSB than the large ones (67.5 against 70.7 uS per
  LSB) and the step from code 3 to 4 was the largest. The capacitors of bits 0 to 3 are 8, 5, 2 and 1%
  over their weight, which evens the bits to 0.6%.
- **Replica's fixed part.** The amplifier's input leaves the replica node's fixed part at 0.54 + j1.75 mS
  (73 degrees, AC run with the amplifier's notch input driven as at the null). A 660 ohm rppd at each rout
  brings it to about 40 degrees, near nout's, and the replica legs held at code 11 set k(16) near 1.
- **The fixed part grows with the code.** With capacitive legs, estimates of nout's fixed part from two
  codes differ by about 20% between codes 0 and 1 and codes 16 and 31 (1.85 + j1.90 against 2.23 +
  j2.25 mS at typical), where the resistive legs of the first rescale gave the same part within 1%. The
  span then falls short of 1 + 31 times the first step, and the first step measured from codes 0 and 1
  is 0.15 to 0.3% above the fit's figure. The cause (the legs' capacitors at the tank's harmonics, or the
  amplifier's input with the larger swing) is not yet separated (open).
- **Span and step across the corners (open).** The span and the first step move together, and the MIM
  legs turn the opposite way to the amplifier's MOS input over the corners (MIM up 10% at slow_cold,
  the fixed part's susceptance down 10%). Three trim loads were run on the branch bench (the first at
  typical only), and none met span and step at every corner:

  | LSB, leg capacitor | typical | slow_cold | fast_hot | ff, 1.32 V, -40 C |
  |---|---|---|---|---|
  | 12.3 kohm, 7 fF (trial, typical only) | 1.413 / 1.31% | | | |
  | 20 kohm, 13 fF (trial) | 1.644 / 2.09% | 1.708 / 2.30% | 1.616 / 1.98% | 1.678 / 2.19% |
  | 22 kohm, 12 fF (a4ab840) | 1.566 / 1.82% | 1.622 / 2.004% | 1.541 / 1.72% | 1.596 / 1.91% |

  Span and largest step from the fit. A model of the four simulated codes (1/h quadratic in the trim
  admittance) shows no LSB and base leg that meet both at typical and slow_cold.
- **Phase over the corners.** Flat legs leave the offset between corners: at code 16 V_n leads V_r by
  0.97 / -0.80 / 0.46 degrees at typical / slow_cold / fast_hot and 2.29 at ff, 1.32 V, -40 C. fast_hot
  and typical still drift 2.4 and 1.1 degrees from code 8 to 24, where slow_cold is flat, because the MIM
  is 10% low at fast_hot.
- **Slower tank.** The 850 MHz line at nout still moves 0.2% in 20 ns at code 0 at the end of the branch
  run (about a 38 ns time constant at typical), since the load impedance rose about 4 times while the
  path capacitors fell 3.5 times. The whole bench's warm-up and estimate codes were not rerun.
- **Start-up after the smaller groups.** With the headers scaled to the units and 1 nF still on each
  supply, gm2n's and gm2r's supplies were still charging at the end of the 1.2 us start-up run (0.8 mA
  into 1 nF). Their supply capacitors now scale with their headers (0.29 and 0.35 nF), which keeps the
  header's triode resistance against them as before, and the start-up bench settles in 553 / 691 /
  448 ns at typical / slow_cold / fast_hot (bc6ce25).
- **Gain at the slow corners.** With fewer gm2 gates on tank B's node the chain at code 16 (supply
  bench, no mismatch) reads 19.08 / 17.70 dB at typical / fast_hot (a4ab840), and 16.07 dB at slow_cold
  and 14.57 dB at ss, 1.08 V, 85 C (bc6ce25). The worst products are 45.9 / 47.7 dB and 40.6 / 40.5 dB
  under the carrier there. The power bench reads 14.49 mW at typical (bc6ce25). The current freed in gm2n
  and gm2r is not spent elsewhere.

- **Pilot too strong for the lighter chain.** On the rescaled core the whole bench at -21 dBm read
  29.74 dB of rejection at typical and 27.6 to 30.1 dB at fast_hot over five draws, while the branches'
  ratio at the estimate codes sat within 1 degree of zero phase. The estimate windows separate the
  output into the notch difference A (1 - V_n / V_r) and a part E that no code moves: E / A was -29 dB at
  -21 dBm, -39 dB at -25 dBm and -46 dB at -28 dBm (typical, outside CI), about 2.4 dB for each dB of
  pilot, so it is a third-order product. tank B's node drives fewer gm2 gates now and the chain gains
  about 4 dB more, so the same pilot swings the branches and the amplifier 4 dB harder, and the gain
  with the pilot read 1.0 to 1.2 dB under the gain without it. The pilot is now -25 dBm, which puts
  the residue at the detector near what -21 dBm gave on the first core.
- **An estimate load swallowed.** With the bench's search build waiting 12 cycles after a load, the
  warm-up's last reload of code 16 fell on the edge before the load of code 20 at slow_cold. The logic
  takes a load only on a rising preset_en, sampled on the clock, so the second load was lost, codes 16
  and 20 read the same branch ratio and the fit put the best code at 30 to 31. The plan now keeps loads
  two edges apart, and the plan test checks it at every corner.
- **Hold A closing on a rising preset.** After the preset the bench's search build waited 8 cycles,
  and at slow_cold hold A still rose about 0.6 mV a cycle as it closed (whole bench on 2b7735e, outside
  CI), behind the notch tank's 45 to 55 ns phase settling after a step of up to four codes from the
  last estimate code. A hold A that closes low favours the preset in a down trial, which is the R21
  failure. The bench's build now waits 12 cycles after the preset (about 4.3 time constants).
- **Estimate read on an unsettled phase.** Run R-10 at typical kept the preset 17 where the estimate
  read 17.80, and we first listed it as a wrong direction. The output's own residues in R-10's
  waveforms, read in the 20 ns before each hold closes, were -14.62 / -14.34 / -13.02 dB at codes 17 /
  18 / 16, so the logic had left the best code and the detector's -4.74 mV was right. The fit was
  wrong: after a code step the branches' ratio settles in magnitude with the notch tank's time
  constant, but its phase takes about twice as long, and 80 ns after the step it was still 0.12
  degrees (typical) and 0.18 degrees (slow_cold) from its settled value. The residue is the small
  difference of the two branches, so that phase moved the fitted best code by 0.46. The same fit on
  R-10's settled windows at codes 16 and 18 reads 17.34 and puts 17 0.34 dB under 18, as the output
  does. Each estimate code now settles for six time constants of the notch tank (156 / 204 / 126 ns
  at typical / slow_cold / fast_hot) and the warm-up lasts eight (208 / 272 / 168 ns). The direction
  figure is now read from the output's residues at the codes that the holds took: the logic must leave
  the preset for the least of them, so it no longer depends on the fit.
- **Swap edges shrink the held difference.** Each swap edge connects the comparator's first-stage gates,
  charged to one hold, to the other hold. With 1 pF holds the held difference fell by 6 to 7% of itself
  over a decision, and run R-10's hold_kick at slow_cold read 0.115 (a 1.64 mV move after the 27 mV up
  decision, over the 14.26 mV down decision). The holds are now 2 pF. The comparator_kick bench at
  slow_cold then reads a held-difference move of 3.1% of a step and hold A 2.1% (nominal, outside CI).

- **A shallow null at ff, 1.32 V, -40 C (open).** The whole bench there (make crossings-whole on commit
  60aa5c3, outside CI) left code 20, the least of the residues that the holds took (-5.81 dB against
  -5.65 dB at 19), but read only 25.36 dB of rejection. The residues move by 0.4 dB over codes 19 to 21,
  so no code gives a deep null: the phase of V_n against V_r at the best code is 2.57 degrees there
  (branch bench on a4ab840), and a phase error of that size alone limits the null to about 27 dB under
  the notch path. The phase trim is a fixed capacitor, centred between slow_cold and fast_hot, and the
  spread over the corners and crossings (-0.80 to 2.57 degrees) is more than one fixed value can hold
  within 1.5 degrees. The logic itself does the right thing there, with a decision of 8.9 mV. A
  corner-tracking phase trim changes the plan and needs its review first, so the case is listed.

## Benches

- **CI over its unit budget (R18).** R-8 took 41.7 power-bench units: the whole bench 7.7 / 9.5 / 7.8
  units at typical / slow_cold / fast_hot, the twelve supply runs 11.5, iip3 3.5 and the power bench 1
  (each run's time read from its folder's file times in R-8). Only simulated time was cut, one step at a
  time, with the figures read again:
  - the whole bench's first estimate window now closes the warm-up at the reset code, instead of a
    separate code 12 with its own 80 ns settle (100 ns less at typical and fast_hot; slow_cold needs
    a longer warm-up, next item);
  - the preset loads on the first clock edge 2 ns after the estimate stops, instead of a cycle later;
  - the bench's build of the search waits 8 cycles after the preset instead of 12, as long as the
    product's wait after any trim change, since the chain is warm and the preset lies at most four codes
    from the last estimate code;
  - the supply bench reads one 20 ns window (110 ns runs) and iip3 one 40 ns window (130 ns runs);
    on R-8's waveforms these read within 0.25 dB (supply products), 0.02 dB (gain) and 0.3 dB (iip3) of
    the longer windows.
  On commit 11019e4 (outside CI) the whole bench then simulated 885 / 1324 / 853 ns against 1063 / 1413 /
  1030 ns in R-8, with every row that R-8 met still met. Run R-9 (clean clone of 9a67a15) then took 34.2 units
  in all, the whole bench 6.4 / 9.2 / 6.4: slow_cold, which runs the down trial and keeps its 260 ns
  warm-up, is still 2% over its 9 units (open).
- **Over the unit budget again (open).** Run R-11 (clean clone of a8cb679, two cores) took 148.7 CPU
  minutes, 41.1 units of its 217 s power bench, and 78.3 minutes of wall time. The whole bench took
  8.6 / 11.7 / 8.2 units at typical / slow_cold / fast_hot (1871 / 2534 / 1781 CPU s), 69% of the run,
  at about 1.7 CPU s per simulated ns. Its simulated time grew by the estimate codes' longer settle
  (about 140 ns) and by the 12-cycle wait after the preset (71 ns), which both fix wrong calibrations,
  so neither is cut back. A run on a 2-core machine 2.4 times slower than this one would take about
  188 minutes. The per-ns cost comes from the whole chain with the XSPICE bridges, so the next cut has to
  shorten what the bench simulates with the logic in place.
- **Estimate window at the end of a short warm-up.** To save the whole bench a code's settle, the first
  estimate window was moved to the end of the warm-up at the reset code 16. At typical and fast_hot the
  estimate barely moved (17.21 and 17.81 against R-6's 17.18 and 17.73, on the chosen circuit). At
  slow_cold, with the 180 ns warm-up, it read 16.28 (15.85 at ss, 1.08 V, 85 C): the ratio of the
  branches at code 16 was still moving 0.2% in 10 ns there, settling with about 38 ns. The bench preset
  17, and the logic kept it, rightly: the pilot's gain at 850 MHz read in the 20 ns before each hold
  opened was -24.61 dB at 17, -23.33 dB at 18 and -22.45 dB at 16 (-26.60, -23.93 and -25.38 dB at the
  hot crossing). calibration_direction read 0 against the wrong estimate, and hold_kick 0.12 / 0.21 (hold A moved
  1.25 / 0.43 mV against decisions of -10.1 and -15.4 / -6.0 and -2.0 mV). slow_cold now warms up for 260 ns, reloading the reset code once so
  that the search's wait does not run out.
- **LO drive too weak.** One sg13g2_buf_16 per phase could not slew 1 pF at 900 MHz, and the gate
  never reached vdd. Each phase is now driven by four sg13g2_inv_16 in parallel. They are one kit
  instance with m=4: a small deck into 1 pF at typical gave the same falling and rising edge times
  (to the picosecond) and supply current as four instances. The power bench at typical took 421 CPU s
  with it (and with this round's amplifier and gm1) against 460 s before, both while other runs shared
  the machine.
- **XSPICE bridges slow the whole circuit.** With the adc_bridge into the logic in place, the whole
  circuit took about 3 CPU s per simulated ns and twice the time points of the same deck without it
  (about 1.2 s per ns), even with every bridged input held constant. The whole bench therefore runs the
  logic only until it is done, and measures the passband in a second run at the code that the logic
  left, with the same kit buffers holding the bits.
- **Detector not settled in the preset run.** The whole bench's operating point is taken before the
  logic has driven anything, so cal_en started low and the detector powered up at the first clock
  edge. Its ac-coupled followers were still moving by about 0.1 V some 500 ns later, when the 12-cycle
  preset wait ended, and the first decision went the wrong way. The bench now takes the operating
  point with cal_en high and resets the logic at 0.1 ns, which stands for a calibration restarted on a
  powered chip. The detector's own power-up settling must still fit in the 72-cycle wait after reset;
  it has not been measured (open).
- **First hold not settled against a tiny step (open).** The R7 bench at typical (outside CI, netlist
  of run R-3) holds the first code early on a cold chain and again late. The two holds differ by
  0.67 mV, while the decision quantity is only -0.31 mV, so the early hold is not usable until the
  detector gains margin. On the netlist of R-4 the holds differ by 0.66 mV and the settled decision
  between codes 16 and 17 is -0.04 mV. The whole bench's 0.76 mV at typical in R-4 may therefore come
  more from a hold that had not settled than from the step; the two have not been separated.
- **Pilot too weak for the detector.** The -21 dBm pilot keeps the gain with the pilot within 0.18 /
  0.51 / 0.36 dB of the gain without it (run R-2), but one trim step then moves the held residue by only
  0.1 to 0.4 mV, under the comparator's offset. At fast_hot the logic kept the preset 17 against an
  estimate of 17.74 with a decision quantity of 0.43 mV. The preamp needs more gain before the pilot can
  serve both ends (open). With the amplifier's extra gain run R-4 gave decision quantities of 0.76 /
  -0.24 / -0.20 mV at typical / slow_cold / fast_hot, and fast_hot still kept the preset.
- **Detector minimum one step above the residue's (open).** The R5 bench at typical (outside CI, netlist
  of R-4) holds each code from 13 to 21 as the search does. The residue is lowest at code 17 (-26.3 dB)
  and the held value at code 18 (0.30845 V against 0.30863 V at 17). Near the null the residue's
  magnitude hardly moves with a step, since the phase error between the branches sets its floor: the
  held value falls 5.6 mV from code 14 to 17 but only 0.18 mV from 17 to 18, which a small bias in the
  detector then outweighs. A flatter phase over the code (R14) would steepen the minimum.
- **Whole bench over its CPU budget.** With the logic's clock, reset and preset as a digital source only
  cmp crosses an adc_bridge, and the estimate runs in the same deck as the calibration. R-2 still took
  39 / 47 / 49 CPU minutes at typical / slow_cold / fast_hot against 20. An earlier version of the
  bench on the first circuit's netlists took 24 to 27 CPU minutes, so the change in the circuit since (the thirty
  decoupling devices on the group supplies, among others) is the first suspect. Drawing each group's
  ten headers as one 400-finger device and its ten capacitor devices as one took 48 MOS instances out
  of the netlist. The power bench at typical then took 185 CPU s against 250 s in an earlier timing run,
  at the same 15.94 mW, and gm_gain gave the same gm1 (22.73 mS). The whole bench fell further
  in run R-3: 23.6 / 27.9 / 30.5 CPU minutes at typical / slow_cold / fast_hot against
  39 / 47 / 49 in R-2, with the same codes and every gain and rejection within 0.06 dB. It is still over
  the 20 minutes a corner (open). After R-3 the source areas and perimeters of the folded devices were
  recomputed for one row of shared diffusion (3 to 4% smaller than ten times the old ones). Every one of
  those sources sits on its own bulk, so the junction carries no voltage and the figures do not move.
  Run R-4 ran on a machine about 2.4 times slower (the power bench on the netlist of fb31c8f took 446 CPU s
  there against 185 s), and the whole bench took 57.8 / 68.1 / 69.8 CPU minutes (open).
- **Supply window.** Every tone of the supply bench and every LO product lies on the 50 MHz grid, so the
  window was cut to 40 ns after a 90 ns settle instead of 160 ns, and later to 20 ns (below). One typical run agreed with the 160 ns
  window within 0.02 dB in gain and 0.6 dB in the worst product (950 MHz). The 850 MHz product read
  -86.6 dBc in the short window against -60.5 dBc in the long one, which we have not explained yet.
- **reltol.** reltol 1e-3 is used in every bench. One typical supply run (sample 1) at 1e-4 and at 1e-3
  gave every figure within 0.11 dB (gain 14.64 and 14.62 dB, worst product 37.57 and 37.57 dB), and the
  power bench runs 2.4 times faster.
- **A time point printed twice.** The pilot-phase run at slow_cold on commit 37db332 stopped in its
  third phase, whose waveform held two points that ngspice printed with the same time at its ten
  digits, and the resample refused the time axis. It now keeps the first of such points and still
  refuses a time axis that goes back. The three other phases and every bench of run R-6 had none.
- **Maximum step of the whole bench.** One typical whole run at a 20 ps maximum step (outside CI, on
  the netlist of run R-3) took 1297 CPU s against 1416 s at 10 ps in R-3, and left the same codes
  (final 17, estimate 17.14 against 17.13) and gain within 0.01 dB (12.46 dB). Its rejection read 39.87 dB against 40.79 dB, which
  fails our 0.1 dB rule for relaxing the step, so the bench stays at 10 ps. The step is not what makes
  the bench slow.
- **Stand-ins around the notch core.** The first notch_tank bench drove nin from a Norton stand-in
  for gm2n (its units' output resistance and capacitance at 850 MHz, per corner, behind the product's
  coupling capacitor and bias resistor) and loaded nout and rout with RC stand-ins of the amplifier's
  input. On the schematic it read 16.25 / 17.83 / 15.24 dB of selectivity at typical / slow_cold /
  fast_hot, against 16.89 / 17.20 / 16.66 dB with the product's gm2n, gm2r and amplifier. At fast_hot
  the product's transconductors alone recovered 0.88 dB and its amplifier alone 0.41 dB. The stand-ins
  hold only near 850 MHz: gm2n's output conductance at typical rises from about 0.8 mS there to about
  1.4 mS at 2.55 GHz, and the amplifier's input conductance depends on what drives its other input.
  The bench now places the product's cells, which costs about 20 CPU s more a corner.
- **Notch tank bench over its budget.** Its first run on the extracted core took 225 CPU s at typical
  (280 ns, 10 ps maximum step, gear), more than the power bench. signoff also simulates the kit's
  inverters of the LO drive from their extraction, 32 devices each, and a run with the kit's
  schematic inverters in their place took 42% less CPU time. The bench now settles for seven of each
  corner's notch-tank time constants before one 20 ns window, steps at most 40 ps and integrates with
  the trapezoidal rule. On the extracted core it then took 104 / 145 / 82 CPU s at typical / slow_cold /
  fast_hot, while other simulations shared the machine and the power bench took 290 CPU s at typical
  (0.36 / 0.50 / 0.28 units).

- **The branch bench does not run on the extracted core yet (open).** A configuration that gives
  notch_core its layout (outside CI) runs the power bench on the extracted core, at the same 14.67 mW at
  typical, but the branch bench stops with "unknown subckt trim_load": it builds its own trim legs from
  the trim_load subcircuit, which the flat extracted netlist no longer holds. The bench needs its legs
  from the schematic file apart from the core before signoff/mounch.toml can take the layout.

## Planted faults and crossings

- **Faults that the start-up row does not see.** gm1's header gate capacitor returned to vss or to
  vdd_h left start-up at 618 ns at typical (startup, outside CI), because the gm2r header stays the
  slowest node and a gate held low at the ramp only turns the header on sooner. The planted fault
  places gm1's 1 nF supply decoupling on the header gate instead, which reads 1100 ns (not settled) at
  every corner.
- **A tail capacitor on the sense node helps the loop.** The amplifier's 2.4 pF tail-bias capacitor
  moved to the common-mode sense node raised the CMFB phase margin to 85.6 / 68.7 / 108.2 degrees at
  typical / slow_cold / fast_hot (dda_loop, outside CI), because the sense node then holds the dominant
  pole. With 8.8 to 21 dB of loop gain this loop is a poor target for a planted fault.
- **The loop bench copied stale headers.** gm_loop rebuilt half of each group's header in the deck,
  and the copies had drifted from spice/transconductors.spice. gm1 had a 1000 um header on a 20 um
  diode where the product has 9200 um on 80 um. gm2r and gm2n kept the 20 um diode from when the
  headers ran at a quarter of the vbp current density. At typical the bench's headers dropped 204, 51
  and 51 mV (gm1, gm2r, gm2n) against 170, 195 and 196 mV in the product, and a slip in a product
  header never reached transconductor_stability. Each group's header (local mirror, gate filter,
  header PMOS, RF capacitor and supply_decap) is now a subcircuit of its own (gm1_header, gm2r_header,
  gm2n_header), and gm_loop places it with both sides' units, so the header carries the whole group's
  current (commit a50ba7b). The product netlist is electrically unchanged. gm_gain gives the same
  figures, and at typical startup reads 552.64 ns and power 14.67 mW, as in R-10. Phase margins in
  degrees, before and after (gm_loop, outside CI):

  | Group | typical | slow_cold | fast_hot |
  |---|---|---|---|
  | gm1 | 76.8 / 78.2 | 70.6 / 71.9 | 80.1 / 81.3 |
  | gm2r | 73.2 / 67.8 | 64.1 / 62.2 | 78.2 / 70.9 |
  | gm2n | 79.4 / 73.9 | 69.5 / 67.3 | 84.4 / 77.1 |

  The worst is now gm2r at slow_cold, 62.2 degrees. Its crossing at typical fell from 42.2 to
  37.6 MHz, with its units about 0.14 V lower on vdd_h than in the old bench.
- **Ideal ground on vdd_h in the loop bench.** Only the p side is probed, and the n side does not
  cancel its supply current as it does in the differential mode. We keep the 1 uF ideal capacitor on
  vdd_h for that reason. Without it the low-frequency loop gain fell 1.2 to 1.4 dB and the margins read
  0.7 to 1.8 degrees higher at typical.
- **Fault patch after the header split.** gm1_decap_on_gate.patch was regenerated against the new
  file. On a copy it reads 1100 ns (not settled) at typical against 552.64 ns clean. Note that
  `git apply` run in a copy under build/ of a worktree skips the file without an error, because git
  takes the paths from the enclosing repository. We apply it with `patch -p1`, as signoff does.
- **Faults check alone.** `signoff run --only faults` takes the clean figures from a spec check of the
  same run, so on its own it first runs every row on a clean copy (the whole bench and the supply
  samples at -j 8). The fault was checked instead by applying its patch to a copy under build/ and
  running the startup bench there with `signoff sim`.
- **Figures past thirty.** `signoff sim` lists at most 30 figures of a bench, and the detector bench
  prints 57, so the crossing table reads the rest from the bench's own logs and fails when their number
  differs from the count that signoff sim gives.

## Notch core extracted

The runs below hold the whole IP with the notch core's extracted netlist (Magic, capacitance only, from
the GDS of `make layout`, as signoff/notch_core.toml extracts it) and every other block as schematic
transistors, on commit 5b0d1dc, outside CI. Tones of -25 dBm at 850 and 900 MHz come from 50 ohm a side,
the output drives the LNA load of chip_drive (250 fF a side, 5 kohm differential), the logic pins are
idle and the trim code is held at each code by fixed levels. The rejection is read over the last 20 ns,
after eight notch-tank time constants, where the 850 MHz output still moves by at most 1.3% a period. The
decks of these runs are not kept in the project, and no make target repeats them yet.

- **Rejection at slow_cold follows the LO drive (open).** At slow_cold (ss, 1.08 V, -40 C, wcs
  passives) three drives of 25% phases give:

  | LO drive | Codes run | Best rejection | V_n against V_r there |
  |---|---|---|---|
  | The benches' drive, ideal 20 ps pulses into four sg13g2_inv_16 a phase (pins swing -0.18 to 1.28 V) | 13 to 25 | 31.6 dB (code 19) | -1.95 degrees |
  | Exact 25% phases on the pins, 0 V to vdd, 40 ps edges | 13 to 21 | 27.6 dB (code 19) | -3.22 degrees |
  | One sg13g2_inv_4, then one sg13g2_inv_16 a phase (26.5% duty at the pins) | 12 to 24 | 19.6 dB (code 23) | -6.9 degrees |

  The Mounch specification asks for 25% phases with real edges, and the rail-to-rail phases are such
  phases, so on the drawn core the rejection row fails at slow_cold. It holds there only with our own
  drive, whose Miller overshoot takes the pins beyond both rails. The null is set by the phase of V_n
  against V_r, which no gain trim can reach, and 30 dB needs it within about 2 degrees here. The
  extracted core adds about a degree to the -0.80 degrees of the schematic branch bench at slow_cold,
  more than the 0.65 degrees of nout's extra wiring. The tank's switches are ac-coupled and follow the
  LO's swing, while the replica's static switches, gated at vdd, do not. typical and fast_hot hold the
  row on the extracted core (42.9 and 39.2 dB with the sg13g2_inv_4 and sg13g2_inv_16 drive). Our
  benches missed this because signoff/mounch.toml still simulates the schematic core, always with the
  overshooting drive. No fix is built. A gain trim cannot reach the phase, so the fix lies in the
  replica or in a phase trim, which changes the plan and needs its review first.
- **Shallow null at ff, 1.32 V, 85 C with wcs passives (open).** With the benches' LO drive, codes 10
  to 28 (18, 19 and 20 among them) give their best at code 20, 27.0 dB against 30, with V_n 3.5
  degrees ahead of V_r. The schematic branch bench had put the phase there at 3.25 degrees (make
  crossings-branch on commit 60aa5c3), the far end of the spread that one fixed phase trim cannot hold
  (see the shallow null at ff, 1.32 V, -40 C above). The whole bench with the logic has not run there.
