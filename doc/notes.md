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
- **Header headroom at slow_cold (open).** At ss, 1.08 V and -40 C the inverters need about 1.02 V at
  their operating current, which leaves under 0.06 V across the header. The header then sits in triode
  and gm follows vdd by about 3% per 10 mV at 50 MHz, against the 0.9% that the supply budget allows.
  A unit with 2.9 times the gate area and 0.3 V of forward body bias on the PMOS were both tried and
  gained under 0.1 V. This needs a change of the transconductor's supply scheme, which will be reviewed
  before it is built.

## Amplifier

- **Inputs near triode.** Loads gated from the output common mode put the outputs at 0.52 V, only
  0.22 V below the sources of the input pairs, and the gain was -4.6 dB. A pull-up on the sense node
  (outputs now at 0.35 V), a separate gain resistor and wider 0.13 um input pairs fixed it.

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

## Benches

- **LO drive too weak.** One sg13g2_buf_16 per phase could not slew 1 pF at 900 MHz, and the gate
  never reached vdd. Each phase is now driven by four sg13g2_inv_16 in parallel.
