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
or from the model, and names the run that made it. The limits are the specification's.

| Figure | Limit | Result | Kind | Run |
|---|---|---|---|---|
| PRBS7 errors at the far-end slicer, typical | 0 | 0 of 128 compared bits | schematic | lane at typ with codes from the logic on the model's plant, CI run on 1f919d1 |
| Far-end eye at the slicer, typical | at least 60 mV and 0.40 UI (on the extracted stage) | 166.2 mV, 0.71 UI | schematic | the same lane run |
| Energy, typical, both supplies with clock buffers | at most 25 pJ/bit | 23.53 pJ/bit | schematic | the same lane run |
| Far-end baseline before the first compared bit | within 2 mV | -0.01 mV | schematic | the same lane run |
| PRBS7 at slow, fast, cold and hot | 0 errors | no figure: the lane ran past its 45 minutes at every other corner, and at slow and hot its operating point fails after a NaN of the npn13G2 self-heating model (unmet) | schematic | CI run on 1f919d1 and lane runs of 2026-12-21 at slow and hot |
| Model against transistors on the far-end eye | within 20% | 8.0% at typical (model 152.9 mV, lane 166.2 mV) | model and schematic | the same lane run |
| Timing margin at 1e-12 | at least 0.2 UI | 0.394 (typ), 0.352 (slow), 0.441 (fast), 0.382 (cold), 0.411 (hot) | model | model bench, CI run on 1f919d1 |
| Calibrated swing and common-mode error | 760 to 840 mVppd, within 25 mV | 820.2 mVppd and -0.43 mV (typ), 830.4 and +2.63 (hot); no figure at slow, fast and cold (unmet) | schematic | cal bench, CI run on 1f919d1 |
| Calibrated swing and common mode with mismatch, ten samples at typical | 760 to 840 mVppd, within 25 mV | the swing misses 760 to 840 mVppd, because detector and threshold mismatch moves their difference and the swap, which sits after the selection switches, cannot cancel it. Eight samples also stopped on an operating point, and samples 7 and 9 trained 820.1 and 792.0 mVppd, +19.1 and +6.4 mV (unmet) | schematic | cal bench, CI run on 1f919d1 |
| Logic bench: failed checks, cases, outputs unknown after reset | 0, at least 3, 0 | 0, 15, 0 | RTL on the model's plant | logic bench, CI run on 1f919d1 |
| Bias settling after the reference current (own row) | at most 20 ns | over 80 ns at every corner, set by the thresholds; bias block and DAC lines within 13 ns (unmet) | schematic | start bench, CI run on 1f919d1 |
| Worst Vce of a bias-fed npn13G2 | at most 1.6 V | 1.464 (typ), 1.570 V (hot); 1.524 (fast) in the CI run on c3d228d; slow and cold did not finish, nor fast on 1f919d1 (unmet) | schematic | devices bench, CI run on 1f919d1 |
| Worst Vce of a signal npn13G2 | at most 2.0 V | 1.695 (typ), 1.671 V (hot); 1.853 (fast) in the CI run on c3d228d | schematic | the same devices runs |
| Worst collector current per emitter | at most 3 mA | 2.216 (typ), 2.202 mA (hot); 2.965 (fast) in the CI run on c3d228d | schematic | the same devices runs |
| Worst sg13_lv terminal voltage in DC | at most 1.32 V | 1.20 (typ), 1.26 V (hot); 1.26 (fast) in the CI run on c3d228d | schematic | the same devices runs |
| Return loss, output stage with pads | at most -10 dB | -14.37 dB at typ; worst -11.49 dB (slow) | schematic | return_loss deck, CI run on 1f919d1 |
| Lane's own load on each pad | at most 140 fF | 128.8 fF at typ; worst 135.2 fF (cold) | schematic | return_loss deck, CI run on 1f919d1 |
| Channel loss at 5 GHz | 14 dB within 0.3 dB | 14.00 dB | channel model | channel tests |

CI runs every bench at every corner and prints the verdict with its figures; the table above
is from the runs it names.

![far-end eye at typical, lane bench run of 2026-12-20](doc/eye_typ.png)

Everything not met, and every part not built yet, stands in `signoff/pending` with its
reason; CI prints that list. A short run proves no low error rate, and a rate from the model
is an estimate with the noise and jitter that it assumes.

## Cost of the benches

CPU minutes of one run of each bench, measured at the corners named.

| Bench | CPU minutes a run |
|---|---|
| lane | 28 at typ (the lane's own run 25.8, 5.96 CPU s a bit); 45 at slow, fast, cold and hot, where it stops at its limit |
| cal | 29 at typ and 46 at hot a sample, 32 for each mismatch sample that finished; runs that lose an operating point stop earlier, and up to 60 |
| model | 1.5 at typ, 1.8 at slow, 3.5 at fast, 9.5 at cold, 8.0 at hot (where the pulse run starts again from the driver level's nodesets) |
| start | 1.0 at typ, 1.3 at slow, 3.6 at fast, 8.5 at cold, 1.3 at hot |
| devices | 1.7 at typ, 2.4 at hot; 10 at slow, fast and cold, where it stops at its limit |
| logic | 0.3 |
| return_loss | under 0.1 a corner |

The last whole CI run (on 1f919d1, 2026-12-21, 8 cores) took 87 minutes of wall time. Its runs
that finished printed 212 CPU minutes, and the runs that stopped at a limit or on an operating
point add about 400 more by their limits, against the plan's 150 in all.

## Use

Two commands do all the set-up on a fresh machine (Debian with the machine's EDA
tools, the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its shared library,
Icarus Verilog and Python 3.11):

```
make lane    # the logic on the model's plant, then the whole transistor lane at typical
make test    # lint and synthesis of the logic, the unit tests, then signoff run on each configuration
```

`make lane CORNER=slow` runs another corner; `make cal`, `make devices` and `make logic` run
those benches alone, and `make crossed` runs every block's unit bench and its DC device check
at the crossed corners (outside CI; its results are in the crossed-corners note). `.ci/run`
installs what is missing and runs `make test`. Verilator, Yosys with its built-in read_slang,
Icarus Verilog and ngspice come with the machine.

Sign-off uses the `signoff` command, a tool this project needs and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one leaf block a file; `ip/levels/` holds the serialiser, clock tree, driver and lane netlists |
| benches/ | the lane, model, cal, start, devices, logic and crossed-corner benches, the return-loss deck, and a unit bench for each block in `benches/blocks/` |
| channel/ | the RLGC ladder generator and the ladder it writes |
| model/ | the peak-distortion model, its transistor runs and the plant that the logic calibrates on |
| rtl/, tb/ | the logic (serialiser, bring-up sequencer, calibration, tracking, registers), its self-checking bench and the calibration replay bench |
| smitx/ | the Python shared by benches and tests: runs, measurements, PRBS7, the logic's runs in Icarus |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, block interfaces, design review, design notes and plots |
| tests/ | unit tests; `cases/` for inputs written here, `fixtures/` for files from elsewhere and `faults/` for the planted faults |
