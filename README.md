# smitx

smitx is a 10 Gb/s NRZ current-mode transmitter lane on IHP SG13G2. It takes a
64-bit word at 156.25 MHz to a differential pad through a four-step serialiser
and a 3-tap FFE, and sets its own launch swing and pad common mode in closed loop
from detectors at the pads. Every block is a transistor-level subcircuit on the
kit's devices, simulated with ngspice.

```
ser_data[31:0] 312.5 Mb/s ─► 32 launch flip-flops ─► 16 tspc_mux2 ─► 8 tspc_mux2 ─► 8 cmos_to_cml
                                (kit cells, 1.2 V)        (TSPC, 1.2 V)                     │ 8 × 1.25 Gb/s
                                                                           4 cml_mux2 (8:4, 1.25 GHz)
                                                                                            │ 4 × 2.5 Gb/s
                                                                        4 cml_dff retimers (2.5 GHz)
                                                                                            │
 ck I/Q 2.5 GHz ─► clock_buffer ─► 3 cml_mux4 (pre, main, post) ─► 3 predriver ─► output_stage ─► pad ─► channel ─► receiver
                        └─► cml_divider ─► cml_to_cmos ─► 3 tspc_divider (625, 312.5, 156.25 MHz)
 pads ─► 2 peak_detector, cm_detector ─► sense_select ─► comparator ─► calibration logic
 bandgap ─► reference ─► sense_select          bias ─► current_dac × 2 ─► tap_bias, output sinks
```

## Results

Each figure is schematic (transistor netlists with estimated wire loads, nothing extracted)
and names the run that made it. The limits are the specification's.

| Figure | Limit | Result | Run |
|---|---|---|---|
| PRBS7 errors at the far-end slicer, typical | 0 | 0 of 128 compared bits | lane bench at typ, run of 2026-12-20 |
| Far-end eye at the slicer, typical | at least 60 mV and 0.40 UI (on the extracted stage) | 164.5 mV, 0.71 UI | lane bench at typ, run of 2026-12-20 |
| Energy, typical, both supplies with clock buffers | at most 25 pJ/bit | 26.14 pJ/bit (unmet) | lane bench at typ, run of 2026-12-20 |
| Far-end baseline before the first compared bit | within 2 mV | -0.01 mV | lane bench at typ, run of 2026-12-20 |
| Calibrated swing and common-mode error, typical | 760 to 840 mVppd, within 25 mV | 793.7 mVppd, -0.68 mV (codes 680, 335) | the lane bench's own calibration at typ, run of 2026-12-20 |
| Calibrated swing and common-mode error, hot | 760 to 840 mVppd, within 25 mV | 791.0 mVppd, +2.57 mV (codes 636, 268) | cal bench at hot, run of 2026-12-20 |
| Calibration at slow, fast and cold | a figure | none: a decision's operating point is not found (unmet) | cal bench at each corner, CI run of 2026-12-20 |
| Worst Vce of a bias-fed npn13G2, typical | at most 1.6 V | 1.49 V | devices bench at typ, run of 2026-12-20 |
| Worst Vce of a signal npn13G2, typical | at most 2.0 V | 1.70 V | devices bench at typ, run of 2026-12-20 |
| Worst collector current per emitter, typical | at most 3 mA | 2.22 mA | devices bench at typ, run of 2026-12-20 |
| Worst sg13_lv terminal voltage in DC, typical | at most 1.32 V | 1.20 V | devices bench at typ, run of 2026-12-20 |
| Return loss, output stage with pads | at most -10 dB | -14.37 dB at typ; worst -11.49 dB (slow) over the five corners | return_loss deck, `signoff sim` at typ and CI run of 2026-12-20 |
| Lane's own load on each pad | at most 140 fF | 128.8 fF at typ; worst 135.2 fF (cold) | return_loss deck, `signoff sim` at typ and CI run of 2026-12-20 |
| Calibrated swing and common mode with mismatch, ten samples at typical | 760 to 840 mVppd, within 25 mV | 774.7 and 789.9 mVppd, +16.0 and +8.4 mV in two samples; the other eight stopped on an operating point (unmet) | cal bench, CI run of 2026-12-20 |
| Channel loss at 5 GHz | 14 dB within 0.3 dB | 14.00 dB | channel tests (ngspice AC of the generated ladder) |

All figures are schematic. CI runs every bench at every corner and prints the verdict with
its figures; the table above is from the runs it names, not from CI.

![far-end eye at typical, lane bench run of 2026-12-20](doc/eye_typ.png)

Everything not met, and every part not built yet, stands in `signoff/pending` with its
reason; CI prints that list. A short run proves no low error rate.

## Use

Two commands do all the set-up on a fresh machine (Debian with the machine's EDA
tools, the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its shared library,
Icarus Verilog and Python 3.11):

```
make lane    # calibrates and runs the whole transistor lane at typical; writes doc/eye_typ.png
make test    # the unit tests, then signoff run on each configuration in signoff/
```

`make lane CORNER=slow` runs another corner; `make cal` and `make devices` run
those benches alone. `.ci/run` installs what is missing and runs `make test`.

Sign-off uses the `signoff` command, a tool this project needs and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one leaf block a file; `ip/levels/` holds the serialiser, clock tree, driver and lane netlists |
| benches/ | the lane, model, cal and devices benches, the return-loss deck, and a unit bench for each block in `benches/blocks/` |
| channel/ | the RLGC ladder generator and the ladder it writes |
| rtl/, tb/ | the serial map, the calibration module and its replay bench |
| smitx/ | the Python shared by benches and tests: runs, measurements, PRBS7, the calibration replay |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, block interfaces, design review, design notes and plots |
| tests/ | unit tests; `cases/` for inputs written here and `fixtures/` for files from elsewhere |
