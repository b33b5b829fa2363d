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

RESULTS_TABLE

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
