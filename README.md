# Mounch

Mounch is a receive-band filter IP for an FDD transceiver on IHP SG13G2. It sits ahead of the LNA and
passes a channel at 900 MHz through a differential 4-path bandpass. A feedforward notch cancels the
transmitter 50 MHz below: a series 4-path tank clocked at 850 MHz takes the bandpass output, and a
scaled copy is subtracted from a matched reference branch, so the response is the bandpass times
(1 - k H850). A start-up calibration trims k with a 5-bit load.

```
                 lo900[0:3]                                   lo850[0:3]
                     |                                            |
rf_p/n --+--cc--[gm1]--cc--+-- V_bp --+--[gm2n]--cc--[notch_core: tank + trim]--- V_n --+
         |                 |          |                                                 |
   [bp_tank A]       [bp_tank B]      +--[gm2r]--cc--[notch_core: replica load]-- V_r --+--[dda]-- out_p/n --> LNA
                                                                                              |
                                  cmp <--[comparator]<--[hold A, hold B]<--[envelope: preamp, low-pass, rectifier]
                                              ^ strobe, swap     ^ sample_a, sample_b
        trim[4:0], sample_a, sample_b, strobe, swap, cal_en  <--  cal_search  <--  clk_cal, cmp
```

Every analog block is a hand-written SPICE subcircuit in `spice/` with sg13_lv MOS, rppd resistors and
cap_cmim capacitors. The calibration logic is `rtl/cal_search.sv`, run inside ngspice through d_cosim
and Verilator in the whole-circuit bench.

## Results

All figures are schematic transistor runs (no block is drawn or extracted yet, and no figure comes
from a model). They come from `signoff run signoff/mounch.toml` in a clean clone at commit d220aa0
(run R-1 below), unless the row names another run. The supply bench ran 4 mismatch samples a corner.
Run R-1 ended SIGNOFF FAIL because the pending list of that commit did not yet hold the whole-bench
rows. The list was then completed from the run's own figures, with no circuit or bench changed.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Passband gain at 900 MHz, notch active, pilot on | at least 12 dB | not measured (whole bench did not finish) | 4.5 dB | 6.9 dB | R-1, whole |
| Chain gain at code 16, 20 mV tone | (for reference) | 12.1 to 12.5 dB | 8.6 to 8.9 dB | 11.3 to 11.7 dB | R-1, supply |
| Rejection at 850 MHz after calibration | at least 30 dB | not measured | 23.1 dB | 18.0 dB | R-1, whole |
| Calibration moves one step towards the best code | 1 | no (done came after the run) | yes (3 to 4) | yes (16 to 15) | R-1, whole |
| Supply tone products, 4 samples | at least 35 dB | 37.1 to 37.4 dB | 25.2 to 25.4 dB | 39.1 to 42.4 dB | R-1, supply |
| Analog power | at most 20 mW | 15.93 mW | | | R-1, power |
| Transconductor loop phase margin | at least 45 deg | 76.8 | 70.6 | 80.1 | R-1, gm_loop |
| Amplifier CMFB phase margin | at least 45 deg | 74.2 | 66.3 | 95.9 | R-1, dda_loop |
| Start-up settling from a supply ramp | at most 1000 ns | 306 ns | 410 ns | 271 ns | R-1, startup |
| Logic bench failures | 0 | 0 (50 cases) | | | R-1, logic |
| Unknown outputs after reset | 0 | 0 | | | R-1, reset |
| Out-of-band IIP3 at 100 MHz offset (stretch) | at least 0 dBm | 16.5 dBm | | | R-1, iip3 |
| Calibrated code, model | within 1 step | not built | | | |
| Model against transistors | within 3 dB | not built | | | |
| Noise figure estimate (stretch) | at most 6 dB | not built | | | |
| Logic slack and routing | no negative slack, no violation | not built | | | |

Every row not met, and every part not built yet, is listed with its reason in `signoff/pending`. The
block benches and the review's runs are tabled in `doc/design_review.rst` and their failures in
`doc/notes.md`.

The whole bench takes about 3 CPU seconds per simulated ns, against 1.2 s per ns for the same circuit
without the logic bridged in (the power bench deck, 50 ns at typical, 60 s of analysis). Run R-1 took
60 minutes on 8 cores (224 CPU minutes), most of it the three whole-bench corners in parallel. A run on 2 cores has not been timed.

## Running it

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at
every corner and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed
off. It also needs ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` and
Python 3 with numpy, scipy and pytest (installed by the make targets below).

| Command | What it does |
|---|---|
| `make whole` | Builds the logic for d_cosim and runs the whole circuit at the typical corner, printing gain and rejection |
| `make test` | Builds the logic and runs the tests: the FFT routine and bench figures (pytest), the logic bench in Verilator and the reset test in Icarus |
| `signoff run signoff/mounch.toml` | Every row at every corner, as CI runs it |
| `make cpu-rate` | CPU seconds per simulated ns of the power bench (0.15 us of the whole IP) |

CI (`.ci/run`) installs the Python packages, runs `make all`, `make test` and `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`, the list of rows and parts not met or not
built yet.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, the transconductor groups and the top level `mounch.spice` |
| `benches/` | ngspice decks, their post scripts and the whole-circuit command bench |
| `rtl/` | The calibration search and its d_cosim wrapper |
| `mounch/` | The FFT routine (`spectrum.py`) and the bench figures (`figures.py`) |
| `tests/` | pytest tests, logic bench and reset test; `tests/cases/` holds inputs written here |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review findings and design notes |
