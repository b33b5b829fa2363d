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
- **Gain short of 4 dB (open).** The input devices stay at 150 um, so their drain capacitance is
  fixed by the notch core's trim centring. The gain is 3.45 dB at typical and 2.98 dB at slow_cold.
  We estimate that 4 dB at 1 GHz needs about 3.2 mW, which the 16 mW budget does not leave. The
  bandwidth at slow_cold fell from 1.0 GHz to 0.84 GHz with the tail current.

## Benches

- **LO drive too weak.** One sg13g2_buf_16 per phase could not slew 1 pF at 900 MHz, and the gate
  never reached vdd. Each phase is now driven by four sg13g2_inv_16 in parallel.
