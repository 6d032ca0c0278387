# ASATRIM

ASATRIM is one column of a column-parallel image-sensor readout: a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 with the 1.2 V sg13_lv devices. At reset release it measures and cancels its own comparator offset, so that the column-to-column offset, seen as fixed-pattern noise, stays within one LSB across the array. The same successive-approximation engine then converts.

The sampling switches are bootstrapped and sample on the top plates of a binary-weighted cap_cmim array. The bottom plates move between vcm, vrefp and vrefn so that the comparator common mode stays at 0.7 V. The comparator is a resistively loaded preamplifier followed by a StrongARM latch and an SR latch. A polarity bit, a 5-bit coarse and a 6-bit fine current DAC inject into the preamplifier outputs, and their step is set by a resistor ratio. A column's own offset still moves with temperature, so a word found cold can leave a column outside 1 LSB when hot. The engine is one SystemVerilog module, co-simulated in ngspice through d_cosim with Verilator. The comparator and the trim DAC are drawn in Magic, and every bench simulates their extracted netlists.

## Block diagram

```
vinp --2k--[bootstrap_switch]--+-- top_p --[cdac_array]-- bp<8:0> --[dac_switch]-- vrefp vcm vrefn
                               |   [cal_switch] ties top_p and top_n to vcm
vinn --2k--[bootstrap_switch]--+-- top_n --[cdac_array]-- bn<8:0> --[dac_switch]-- vrefp vcm vrefn
top_p, top_n --> [comparator_trim: comparator + trim_dac] --> comp --> engine
[bias] --> preamp tail        [trim_reference] --> trim_dac unit currents
clk --> [clock_buffer] --> comparator clock, engine clock
engine --> sample, cal, up<8:0>, dn<8:0>, trim<11:0>, code<9:0>, done, ready
```

## Results

The comparator and the trim DAC are drawn, and every transistor figure below is simulated with their extracted netlists (capacitance only), the other blocks being schematic. The model's figures come from the real-number model, whose parameters the model bench measures at each corner on those same netlists. The figures come from the CI run of commit 87fdd06 (`.ci/run` on a clean clone with an empty HOME, on the 8-core machine that CI uses), which ended `SIGNOFF PASS` on the analog configuration and `SIGNOFF FAIL` on the converter's: 26 of its 27 rows and all 5 planted faults passed, but the calibrate run at ss_1p14V_0C at 85 C and 1.14 V failed to read its word after its search had stopped, so `trim_range_hot` gave no figure. The read was mended afterwards (design log), and that row's figure below comes from a `signoff sim` of the mended bench, which also gave the CI run's figures at ss_1p14V_0C itself. The CI run of commit 01c6b57, which holds the mend, ended `SIGNOFF PASS` on both configurations, with all 27 rows and all 5 planted faults passed.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Offset after calibration, nominal devices, both configurations | at most 1.56 mV | 0.1367 to 0.2539 mV | worst at ff_1p26V_85C | transistors |
| Offset after calibration, mismatch samples | at least 19 of 20 within 1.56 mV | 20 of 20, at most 0.137 mV | ss_1p14V_0C | transistors |
| Same samples and words at 85 C | at least 19 of 20 within 1.56 mV | 20 of 20, at most 1.387 mV | ss_1p14V_0C | transistors |
| Offset before trim, mismatch samples, reported | no limit | -12.25 to +7.44 mV, sigma 4.45 mV | ss_1p14V_0C | transistors |
| Offset before trim, nominal devices, reported | no limit | 0.88 to 1.11 mV | all three corners | transistors |
| Comparator noise, a .noise estimate of preamplifier and latch | no limit | 140.3 to 173.4 uV rms (latch part 42.9 to 60.4 uV) | all three corners | transistors |
| Trim range, the smaller polarity | at least 30 mV | 33.75 mV | ff_1p26V_85C | transistors |
| Trim range, slow at 85 C and 1.14 V (project row) | at least 30 mV | 34.73 mV (`signoff sim signoff/asatrim.toml calibrate --corner ss_1p14V_0C --samples 0` on the mended tree of 3bf9efc, and the same in the CI run of 01c6b57; not measured in the CI run of 87fdd06) | ss_1p14V_0C at 85 C, 1.14 V | transistors |
| Top-plate residue of the 8 DC inputs | at most 0.25 LSB | 0.139 LSB | ss_1p14V_0C | transistors |
| Bias settling after the supply ramp | at most 5 us | 0.038 us | tt_1p20V_27C, 1 us ramp | transistors |
| Phase margin of the trim reference loop | at least 60 deg | 68.2 deg | ff_1p26V_85C | transistors |
| Threshold shift after a full-scale decision | at most 0.78 mV | 0.054 mV | ss_1p14V_0C | transistors |
| Same, slow and fast at 85 C and 1.14 V (project row) | at most 0.78 mV | 0.171 and 0.278 mV | ss_1p14V_0C and ff_1p26V_85C at 85 C, 1.14 V | transistors |
| Threshold with the trim word 1_01101_000000 | at least 10 mV | 15.60 mV | ss_1p14V_0C | transistors |
| Clock cycles from reset release to ready, whole circuit (its transistors make no noise) | at most 160 | 77.77 at tt, 79.77 at ss, 75.77 at ff | all three corners | transistors |
| Clock cycles from reset release to ready in the calibrate bench's search, with the comparator's noise (project rows) | at most 160 | 86.8 at tt, 85.8 at ss, 88.8 at ff, 79.8 to 88.8 on the mismatch samples | all three corners, samples at ss_1p14V_0C | transistors |
| Worst of 8 DC inputs from the end-point line | at most 1 LSB at tt, 2 LSB elsewhere | 0.1429 LSB at tt, 0.1786 LSB at ss, 0.1071 LSB at ff | all three corners | transistors |
| Power at 1 MS/s, logic included | at most 400 uW | 144.63 uW | tt_1p20V_27C | transistors |
| Histogram DNL, worst of 20 mismatch seeds | at most 0.5 LSB | 0.3141 LSB (0.2518 at ss, 0.3089 at ff) | tt_1p20V_27C | model |
| Missing codes, most over 20 seeds | none | 0 | all three corners | model |
| SNDR at 490 kHz, worst of 20 seeds | at least 57 dB, stretch 60 dB | 60.18 dB (60.30 at tt, 60.26 at ff) | ss_1p14V_0C | model |
| INL from the end-point line, worst of 20 seeds, reported | no limit | 0.448 LSB (0.407 at tt, 0.427 at ff) | ss_1p14V_0C | model |
| ENOB and SFDR at 490 kHz, worst of 20 seeds, reported | no limit | 9.70 bits and 69.3 dB (9.72 bits and 72.5 to 72.7 dB at tt and ff) | ss_1p14V_0C | model |
| Model against the transistors on the 8 DC codes | at most 1 LSB | 0.25 LSB | all three corners | model and transistors |
| Failures of the self-checking engine bench | none | 0 | no corner | RTL around the model |
| Outputs unknown after reset | none | 0 | no corner | RTL in Icarus |
| Worst setup and hold slack of the routed engine, slow and fast Liberty, 5 % derate | at least 0 ns | 8.802 ns and 0.121 ns | no corner | routed engine |
| Detailed-route violations of the engine | none | 0 | no corner | routed engine |

The power splits by supply group into 104.80 uW for the preamplifier loads, bias, trim reference and trim DAC (vdd_pre), 2.89 uW for the latch and clock buffers (vdd_latch), 2.31 uW for the DAC switching with its references (vdd_dac and the reference sources), and 34.63 uW for the engine in transistors, whose early vote added 19 cells. The extracted comparator carries about 1 mV of offset before trim at nominal devices, from the asymmetry of its wiring, where the schematic had 0.02 mV. `doc/datasheet.rst` holds every figure by corner, with DNL, INL and the spectrum plotted.

## Getting started

You need the tools of this machine's image: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with `read_slang`, Magic, Netgen and KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), tclsh 8.6 with tcllib (`math::fourier`, `json`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `make pictures` also needs `$PYTHON_EXE`, a Python with KLayout's module, and `make datasheet` needs gnuplot (Debian package `gnuplot-nox`). The project's sign-off is `signoff run` on each configuration in `signoff/`, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

To build everything (the engine's co-simulation library, its gate netlist and both layouts) and convert three DC inputs at the typical corner, printing their codes:

```
make demo
```

To run everything that CI runs (build, measurement-code tests, `signoff run` on every configuration, and the open items):

```
make check
```

`.ci/run` installs the Debian packages it needs (tcllib and time among them), checks the tools and calls `make check` under `/usr/bin/time`. Each make target stops with a message naming the tool, PDK or file that is missing. The CI run of commit 87fdd06, on a clean clone with an empty HOME, took 110.0 minutes of wall time for `make check` (6600 s) and 700.6 CPU-minutes (41888 s user and 150 s system) against a budget of 45 minutes and 360 CPU-minutes, so it misses both. This machine is one of the slower ones of its kind: the tree of d2c311c, which took 60.0 minutes and 442.2 CPU-minutes on the developers' machine of that time, took 102.7 minutes and 750.5 CPU-minutes on a slower machine of the same kind, 1.7 times as long. Expect about an hour and a half. `make demo` was not timed on this tree; on the tree of 0ee1cc3 it took 14.8 minutes and printed the codes 264, 511 and 759, with a calibration that now ends about 46 clocks sooner.

To draw the datasheet's plots in `doc/` from a finished sign-off run (by default `build/signoff/asatrim`, after `make check`), with gnuplot:

```
make datasheet
```

To run each block's shortest benches at the crossings of process, supply, temperature and passives beyond the locked corners, and rewrite `doc/corners.rst` from the results, failures included:

```
make crossed
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | Pixel-column signal, 1.6 Vpp differential full scale around 0.7 V, driven through 2 kOhm each |
| vrefp, vrefn, vcm | in | References, each from a 10 ohm source. vcm = 0.70 V, vrefp = 1.1200 V, vrefn = 0.2800 V |
| clk | in | 14 MHz, 100 ps edges, from a 50 ohm source |
| rst_n | in | Active low, asynchronous assert. Hold low for 10 us after the supply is valid |
| trim_load | in | Read at the second falling clock edge after `rst_n` rises. High loads `trim_in` and skips calibration |
| trim_in<11:0> | in | {polarity, coarse<4:0>, fine<5:0>}. Keep it and `trim_load` stable from one clock before `rst_n` rises until `ready` is high |
| code<9:0> | out | Offset binary. Loaded one clock before `done` rises and held for the 13 clocks after |
| done | out | One clock high per conversion, never before `ready` |
| ready | out | Rises when calibration ends or the word is loaded, falls only at reset |
| trim<11:0> | out | Trim word in use, held until the next reset |
| vdd_pre | supply | Preamplifier loads, bias, trim reference and trim DAC. 1.14 to 1.26 V |
| vdd_latch | supply | StrongARM latch, SR latch, comparator and engine clock buffers, at the same voltage as vdd_pre |
| vdd_dac | supply | Bottom-plate switches and their drivers, sampling switches and cal switch, at the same voltage |
| vss | supply | Ground and substrate |

The engine has its own supply in the benches. The three supply groups of `asatrim_core` can be routed apart, so that the latch's supply does not disturb the preamplifier's, and the power deck feeds each from its own source. The benches tie them together.

## Operation

A conversion takes 14 clocks. The comparator decides while `clk` is high, and the engine registers on the falling edge, so each decision and each DAC move get half a cycle (35.7 ns).

| Clocks | Action |
|---|---|
| 1 | Bottom plates return to vcm. `code` of the previous conversion was loaded at the start of this clock |
| 3 | `sample` high, top plates track the input. `done` is high during the first of these clocks |
| 10 | One decision a clock, D9 first with no DAC move, then one capacitor pair moves per decision (256 down to 1) |

Capture `code` at the rising edge of `done`. The first frame after `ready` gives no `done`, because no code has been loaded yet.

`cal` is high through reset and calibration, so both top plates sit at vcm, tied to each other, and the comparator sees zero input. The engine first decides the polarity with the trim at zero, then tries each coarse and each fine bit from the MSB down. Each step takes one settling clock, whose decision is never counted, and then decisions until one side holds five votes. The majority of nine is decided at that moment, so the word is exactly the one that a count of all nine votes would give from the same decisions. A clear step ends after five decisions, and only a threshold inside the comparator's noise takes all nine. `ready` rises between the 76th and the 124th falling clock edge after `rst_n` rises.

| Phase | Clocks |
|---|---|
| Reset synchroniser | 2 |
| Polarity, trim at zero | 6 to 10 |
| Coarse, 5 bits | 30 to 50 |
| Fine, 6 bits | 36 to 60 |
| Finish | 2 |
| Total (limit 160) | 76 to 124 |

Transient devices are silent, so the whole-circuit calibration of the adc bench sees only clear votes: its `ready_cycles` reads 77.77 clocks, five decisions a step, whatever the design (`signoff sim signoff/asatrim.toml adc --corner tt_1p20V_27C`, extracted comparator and trim DAC). The calibrate bench's search carries a seeded noise source sized from the comparator's `.noise` estimate, so its `search_cycles` is the figure you will meet: 86.8 clocks at tt_1p20V_27C in `signoff sim signoff/asatrim.toml calibrate --corner tt_1p20V_27C --samples 0`. The rows `search_cycles` and `search_cycles_mismatch` hold it to 160 clocks at every corner and on the 20 mismatch samples.

## References

The top-plate parasitics attenuate the DAC by alpha = C_array / (C_array + C_parasitic), while the input is sampled unattenuated. The reference span is therefore widened by 1/alpha, as in section II.A of "Design Considerations and Experimental Verification of a 10.5mW 1GS/s Hybrid ADC for Portable Wireless Devices" (Zahrai, Zlochisti, Le Dortz, Onabajo). The sampling bench measures alpha from a charge-division move at each corner. In the CI run of bcbb261 it gave 0.9795 at ff_1p26V_85C (cap bcs) and 0.9827 at ss_1p14V_0C (cap wcs), with the comparator extracted. The span must let 1.6 Vpp fill at most 98 % of the code range where alpha is lowest (span at least 0.8334 V) and keep the code range 2 x span x alpha below 1.68 V where alpha is highest (span at most 0.8547 V), so that a histogram ramp reaches every code. The references are set at vrefp = 1.1200 V and vrefn = 0.2800 V (span 0.840 V). The LSB is then 2 x 0.840 V x alpha / 1024, 1.610 mV at tt_1p20V_27C.

## Real-number model

`model/asatrim_model.sv` models the analog core in real numbers, and `model/asatrim_model_top.sv` puts the engine `rtl/sar_engine.sv` around it, so calibration and conversion in the model are the engine's own. Icarus Verilog runs it. Every parameter is measured at the corner being judged, by block runs on the same netlists (comparator and trim DAC extracted) that the model bench makes itself.

| Part | Model | Parameter, and the run that measures it |
|---|---|---|
| Tracking | While `sample` is high each top plate follows its input through one pole, dv/dt = (vin - v) / tau, solved exactly for an input that is linear between its steps | tau from the 63 % and 86 % points of a 0.4 V step through the sampling switches, 2 kOhm sources, arrays and comparator |
| Hold | At the falling edge of `sample` each plate keeps its value plus a Gaussian draw of sqrt(kT / C_total), and the difference gets the sampling error e(v) | e(v) is the sampled difference as the DAC sees it (residue plus ideal code) less the input, at the sampling bench's 8 inputs, run again by the model bench and interpolated linearly. It holds the offset, the gain and the bend of the gate charge |
| Arrays | The top-plate difference moves by C_k / C_total x (v_bottom - vcm) on each side for every plate k that the engine switches | C_k of every plate of both arrays from an AC run, each unit with its own mismatch draw. C_total makes up the attenuation alpha that the sampling bench's circuit shows when every plate moves from vcm to a reference, because the comparator's input capacitance changes with the top-plate voltage |
| Comparator | At the rising clock edge, `comp` = 1 when the difference plus a Gaussian draw of sigma_n is above V_th = V_0 + p dV_p + sum of b_i dV_(p,i) | V_0 from the transient threshold search at word zero, each bit's step dV_(p,i) from the preamplifier crossing in a DC sweep of that word, sigma_n the comparator's whole `.noise` estimate (preamplifier and latch) |

Every parameter is mandatory. The model stops with `$fatal`, naming each missing name, when the parameter file (`+parameters`) or the capacitor file (`+capacitors`) leaves one out, and `tests/test_model.tcl` holds a cut parameter file and a missing capacitor file. The model quantizes by itself. The converter's LSB, 2 x (vrefp - vrefn) x alpha / 1024 with alpha = sum C_k / C_total, sets the ramp, the dBFS level and the full scale. The capacitor weights come from runs whose header carries the kit's capacitor mismatch section in place of its nominal one, with `.option seed` set to each of 20 seeds, and the bench stops if two seeds give the same MSB capacitance. The model bench runs the calibration, a ramp from 2 % below code 0 to 2 % above code 1023 with 32 conversions a code, and 4096 conversions of a 2007/4096 MHz (490.0 kHz) sine at -0.5 dBFS on every seed's arrays. It prints the worst DNL, the most missing codes and the worst SNDR over the seeds for the specification's rows, and INL, ENOB and SFDR as reported figures. Histogram DNL and INL (`tcl/histogram.tcl`) leave out the two end codes and take INL from the end-point line. The sine fit (`tcl/sinefit.tcl`) is a three-parameter least-squares fit at the known frequency, and SFDR comes from a DFT of the same record. Both have tests in `tests/`.

The adc bench runs the model at its own corner, with parameters from its own block runs and nominal arrays, on the same 8 inputs, dithers and trim word as its transistor conversions, and prints `model_error_lsb`, the largest distance between the model's mean code and the transistors' at any of the 8 inputs.

## Engine sign-off

The engine has three benches of its own, each a command bench that no process corner bears on, so each runs once.

| Bench | What it runs | Figure |
|---|---|---|
| engine_bench | `benches/engine_bench_tb.sv`, a self-checking Icarus testbench of `rtl/sar_engine.sv` around the real-number model, with the typical parameter and capacitor files of `tests/cases/`. Calibration of offsets across the whole trim range of both polarities, the range ends, zero and beyond the ends, with `ready` within 160 clocks and the residue within one fine step where the model's noise is off; `code` zero until `ready` and stable from one clock before `done` rises to the next load; no `done` before `ready`; the trim word held until reset; `trim_load` falling 0, 1 and 3 clocks after `rst_n` rises; `rst_n` asserted in the middle of calibration and of a conversion; DC inputs at known codes. A second engine is driven from scripted decisions: the settling decision is never counted, four votes of nine never win and five always do, wherever they fall, and five equal votes end a step after five decisions. On 200 seeded random decision sequences, and on the decisions of every case above, the word after each clock and the `ready` edge equal those of a reference search written in the testbench, which ends each step at the fifth vote of either side | `failures`, and a line for each failure |
| engine_reset | `benches/engine_reset_tb.sv`, which starts the engine from unknown registers with the clock running and asserts `rst_n` | `unknown_outputs`, the count of output bits that are X or Z after reset |
| flow | `benches/flow.tcl`, the stock OpenROAD-flow-scripts flow of `$FLOW_HOME` on platform ihp-sg13g2 with the configuration and SDC of `flow/`, in the bench's own run folder | `setup_slack_ns` and `hold_slack_ns` from the final metrics, each checked against the final report, `route_violations` from the detailed router's report, checked against its log, `slew_slack_ns`, `capacitance_slack_pf` and `fanout_slack` from the final report's checks, and `antenna_violations` from the router's last antenna check. The bench stops with no figure on a listed slew, capacitance or fanout violator, a negative slack, an antenna violation, or a missing or garbled section |

The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell Liberty corners together, with a derate of 5 % on both edges (`set_timing_derate -early 0.95 -late 1.05`), the 14 MHz clock on `clk` and the engine's falling-edge registers. `comp` and the trim inputs arrive 10 ns after the rising clock edge at the latest, `rst_n` is bounded to 10 ns, and every output must reach its pin within 10.7 ns of the falling edge that launches it, 25 ns before the next rising edge, so that the DAC can settle before the comparator decides. Following the kit's limits, clock-tree leaves hold at most 8 sinks and the root is buffered every 50 um. In the flow run of the CI run of 87fdd06 the routed engine held 534 cells (64 flip-flops, 21 clock buffers, 64 clock inverters and 91 repair buffers) in 7488 um2 of cells on a 28,170 um2 die, with a worst slew slack of 1.77 ns, capacitance slack of 0.247 pF, fanout slack of 0 (a net drives exactly its limit of 8 loads) and no antenna violation.

## Layout

The comparator and the trim DAC are drawn in Magic by `layout/comparator.tcl` and `layout/trim_dac.tcl`, which place the kit's device generators and wire them. `make layout` writes both GDS files into `build/layout/`, and `make pictures` redraws the pictures below with KLayout. Signoff's analog configuration `signoff/comparator.toml` checks both cells for DRC and LVS, extracts their capacitance, and runs the calibrate bench on the extracted netlists. `signoff/asatrim.toml` simulates the same extracted netlists in every bench of the converter.

| Cell | Size | Area | Devices | Wiring capacitance |
|---|---|---|---|---|
| comparator | 19.2 x 81.9 um | 1571.5 um2 | 40 | 150.9 fF |
| trim_dac | 124.1 x 65.0 um | 8060.8 um2 | 246, and 41 shorted dummies | 1023.5 fF |

The comparator is placed symmetrically about one vertical axis. The tail, eight 2/1 um fingers, sits under the input quad. In the quad, each input device is split into two 5/0.2 um halves placed A B B A between two grounded dummies, so both devices share one centroid, and their drains face each other. The two loads lie above the quad in one rppd array of six 30 um segments (dummy A B B A dummy), each load being two segments in series. The neutralisation and bandwidth capacitors sit over the loads, mirrored left and right. The preamplifier outputs rise on two mirrored Metal4 lanes to the StrongARM latch, whose NMOS and PMOS rows are mirror images about the same axis. The output inverters, SR latch, output buffer and its dummy load follow in one PMOS and one NMOS row, with the clock buffer on the axis. Ground and the latch supply run along both edges, and every port is labelled on Metal3 at the left or right edge. The mirrored nodes extract within 0.2 fF of each other (pre_p 16.08 fF and pre_n 15.99 fF).

![Comparator layout](doc/comparator_layout.png)

In the trim DAC, each of the 94 current units is a long source transistor with its own switch beside it, and every unit is a separate device in the extracted netlist, so that it draws its own mismatch. Seven rows hold nine fine units each and two rows hold sixteen coarse units each, in the order fine, fine, coarse, fine, fine, fine, coarse, fine, fine from the bottom, so that the coarse rows lie symmetrically about the centre of the array. The units of each bit are spread along their rows in point-symmetric pairs, so every bit has its centroid at the centre of the array. A dummy long device closes each row at both ends, and a row of dummy long devices runs along the bottom and the top, with all their terminals on vss. The dummies have no switches, because only the long devices need like neighbours, and every device of the extracted cell costs time in every simulation. The twelve control buffers, the two polarity cascodes with their drivers, and the cascode rail with its hold capacitor share a band along the top. The polarity cascodes and their drivers are mirrored about the centre, and pre_p and pre_n leave the top edge on Metal2 with equal wiring loads (1.287 fF each).

![Trim DAC layout](doc/trim_dac_layout.png)

The sizes, areas, device counts and wiring capacitances above come from `signoff run signoff/comparator.toml --only drc,lvs,pex` on the layouts of this tree. The pre_p, pre_n and wiring figures come from the extraction runs made while drawing.

## Benches

Signoff runs the benches of `signoff/asatrim.toml` at tt_1p20V_27C, ss_1p14V_0C and ff_1p26V_85C, the calibrate bench also on 20 mismatch samples at ss_1p14V_0C and once at ss_1p14V_0C at 85 C and 1.14 V, the trim_recovery deck also at ss_1p14V_0C and ff_1p26V_85C at 85 C and 1.14 V, the three logic benches once, and the calibrate bench of `signoff/comparator.toml` at the same three corners. The locked rows lead with the power deck, the adc bench and the model, so signoff starts those first. `make check` runs the converter's configuration seven benches at a time and the analog one a bench at a time (`signoff run -j`), because the adc bench's eight conversion parts a corner and the model bench's four seeds run beside them. The decks that signoff starts run at normal priority, and so does the adc bench's calibration run, the head of its chain. The rest of the adc bench and the analog configuration's calibrate runs run at `nice -n 5`, and the converter's calibrate and model benches at `nice -n 10`, so the power deck keeps its core, the adc bench converts ahead of the runs that can wait, and those fill the cores that are left. Every simulation writes its CPU time beside its log (`NAME.time` from `/usr/bin/time` for the command benches, a line of `tcl/cpu_time.tcl` at the end of a deck's log), and `make check` ends with the table that `tcl/run_times.tcl` makes from them. The wall times in the table come from the file times of that CI run's folders, in which up to 30 simulations shared the 8 cores for the first 50 minutes, so they are longer than on an idle machine.

| Bench | Kind | What it simulates | Figures | Wall time of one run, CI run of 87fdd06 |
|---|---|---|---|---|
| calibrate | command (`benches/calibrate.tcl`) | Comparator with its trim (both extracted), bias, trim reference, cal switch, clock buffer and both capacitor arrays, with the engine in d_cosim. Two `.noise` estimates (preamplifier, and latch in its integration phase), the engine's search with that noise at the input, then input thresholds found one decision a run | offset_after_mv, offset_before_mv, calibrated, noise_uv, noise_preamp_uv, noise_latch_uv, latch_integration_ps, trim_range_mv, and on mismatch samples offset_hot_mv and calibrated_hot | 7.6 to 11.4 min |
| adc | command (`benches/adc.tcl`) | Whole circuit with the engine in d_cosim. Run 1 calibrates, while the model's parameters are measured beside it. Run 2 loads the word and converts 8 inputs over 94 % of full scale, each at offsets of -3/8, -1/8, +1/8 and +3/8 LSB, in eight parts side by side, one input a part. The real-number model then converts the same 32 inputs with the same word | ready_cycles, dc_error_lsb, model_error_lsb | 47.9 to 51.8 min (ss_1p14V_0C), its conversion parts running at about a quarter of a core each; two parts at ff_1p26V_85C ran again after a time step |
| model | command (`benches/model.tcl`) | The model's block runs at the corner (comparator noise, threshold and trim steps, tracking and sampling table, both arrays on 20 mismatch seeds), then the model in Icarus on each seed: calibration, a ramp of 32 conversions a code and 4096 conversions of a 490 kHz sine | dnl_lsb, missing_codes, sndr_db, inl_lsb, enob_bits, sfdr_db, noise_uv, tau_track_ns | 9.1 to 44.1 min, most of it waiting while the adc bench converts |
| engine_bench | command (`benches/engine_bench.tcl`) | The engine around the model in Icarus, self-checking | failures | about 5 s |
| engine_reset | command (`benches/engine_reset.tcl`) | The engine in Icarus from unknown registers | unknown_outputs | about 1 s |
| flow | command (`benches/flow.tcl`) | The engine through the stock OpenROAD flow on ihp-sg13g2 | setup_slack_ns, hold_slack_ns, route_violations | 5.3 min |
| sampling | deck | Bootstrap switches, arrays, bottom-plate switches and the comparator (extracted) with its input pair and its own bias. Residue of the 8 inputs after the ideal code | sampling_error_lsb, alpha | 3.4 to 3.5 min |
| power | deck | Whole circuit with the engine as its synthesised sg13g2 netlist in transistors, word loaded, averaged over one conversion after a warm-up conversion, with the trapezoidal rule (xmu=0.49) and steps of up to 1 ns, each supply group through its own ammeter | power_uw, power_pre_uw, power_latch_uw, power_dac_uw, power_engine_uw, printed only while converting | 53.2 min, 2711 s of CPU |
| startup | deck | Bias and trim reference on supply ramps of 1 us and 1 ms, against a forced copy, with the comparator as load | settle_us | 2.5 to 2.8 min a ramp |
| stability | deck | Trim reference loop opened at the OTA output | phase_margin_deg | about 5 s |
| trim_recovery | deck | Comparator with about 15 mV of trim, threshold after a rest and after a full-scale decision | trim_recovery_mv, trim_rest_mv | 5.1 to 6.0 min |

The CPU time of every simulation in the CI run of commit 87fdd06, as `tcl/run_times.tcl` printed it at the end of `make check`, is below. A part is a log's name less its number, so `convert` holds the eight conversion parts of each corner, and `_shifted` marks a run again after a time step. The table sums to 690.7 CPU-minutes of the 700.6 that `/usr/bin/time` gave for `make check`; the rest is the build, the flow (5.3 minutes of wall time), signoff's own DRC, LVS and extraction, and the Icarus runs of the two logic benches, which the table does not time.

| Bench | Part | Runs | CPU minutes | Longest run, CPU minutes |
|---|---|---|---|---|
| adc | convert | 24 | 229.2 | 12.91 |
| adc | calibrate | 3 | 29.9 | 11.01 |
| adc | sampling | 3 | 10.5 | 3.57 |
| adc | convert4_shifted | 1 | 9.5 | 9.48 |
| adc | convert7_shifted | 1 | 9.3 | 9.31 |
| adc | trim_steps | 3 | 4.8 | 1.72 |
| adc | threshold | 3 | 2.6 | 0.90 |
| adc | noise | 3 | 1.2 | 0.44 |
| adc | tracking | 3 | 1.2 | 0.40 |
| adc | latch_noise | 3 | 0.0 | 0.01 |
| adc | arrays_nominal | 3 | 0.0 | 0.01 |
| adc | model | 3 | 0.0 | 0.00 |
| calibrate | search | 27 | 148.3 | 6.53 |
| calibrate | thresholds | 26 | 63.6 | 3.36 |
| calibrate | noise | 27 | 10.5 | 0.47 |
| calibrate | search_shifted | 2 | 10.2 | 5.17 |
| calibrate | latch_noise | 27 | 0.4 | 0.02 |
| power | deck | 1 | 45.2 | 45.21 |
| model | model_seed | 60 | 17.5 | 0.31 |
| model | sampling | 3 | 10.8 | 3.69 |
| model | trim_steps | 3 | 4.8 | 1.79 |
| model | threshold | 3 | 2.6 | 0.87 |
| model | tracking | 3 | 1.2 | 0.43 |
| model | noise | 3 | 1.2 | 0.43 |
| model | arrays_seed | 60 | 0.6 | 0.01 |
| model | latch_noise | 3 | 0.0 | 0.01 |
| model | arrays_nominal | 3 | 0.0 | 0.01 |
| trim_recovery | deck | 3 | 17.7 | 6.20 |
| model, fault array_plate_unit_missing | model_seed | 20 | 5.9 | 0.32 |
| model, fault array_plate_unit_missing | sampling | 1 | 3.8 | 3.77 |
| model, fault array_plate_unit_missing | trim_steps | 1 | 1.7 | 1.67 |
| model, fault array_plate_unit_missing | threshold | 1 | 1.0 | 0.95 |
| model, fault array_plate_unit_missing | noise | 1 | 0.5 | 0.45 |
| model, fault array_plate_unit_missing | tracking | 1 | 0.4 | 0.41 |
| model, fault array_plate_unit_missing | arrays_seed | 20 | 0.2 | 0.01 |
| model, fault array_plate_unit_missing | latch_noise | 1 | 0.0 | 0.01 |
| model, fault array_plate_unit_missing | arrays_nominal | 1 | 0.0 | 0.01 |
| startup | deck | 6 | 13.2 | 2.28 |
| startup, fault bias_startup_removed | deck | 6 | 12.9 | 2.40 |
| sampling | deck | 3 | 10.2 | 3.52 |
| trim_recovery, fault trim_polarity_swapped | deck | 1 | 8.0 | 8.05 |
| stability | deck | 3 | 0.1 | 0.05 |
| all | | 373 | 690.7 | |

The whole-circuit benches start from the operating point, because the `startup` bench covers the bias, and hold reset for 3 clocks. The power deck releases reset a quarter clock after the operating point, whose reset already holds every register of the engine, so its warm-up is 3 clocks shorter. Noise figures are `.noise` estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The calibrate bench estimates the preamplifier's noise over its whole band, and the latch's noise over its integration phase, referred to the input through the preamplifier gain. It turns the sum into a seeded `trrandom` source at the comparator input during the engine's search.

The calibrate bench's search and the adc bench's calibration run stop at the first time point after `ready` has risen (ngspice `stop when`) and read the word there, two clocks after the engine set its last bit; a run whose `ready` never rises fails, 162 clocks after reset release. The command benches run their whole-circuit transients (the calibrate bench's search, the adc bench's calibration run and conversions) at `reltol=1e-3` and `abstol=1e-10` with steps of up to 2 ns, and a run that stops on a time step is run again with the step limit at 1.9 ns, which changes the sequence of steps at the same tolerance, then at `reltol=1e-4`, and then with the step held to 0.2 ns. The thresholds run at the full tolerance with steps of up to 200 ps. Each threshold search (`tcl/threshold.tcl`, and its copy in the trim recovery deck) tests the grid point nearest the expected threshold, steps away with a doubling step until the decision changes, and bisects that bracket down to one cell of the grid (39 uV in the calibrate bench, 4.9 uV in the trim recovery deck). The calibrate bench reads each decision 8.5 ns after the clock edge, in a 10 ns run, because at the full trim code the latch can take 7 ns to resolve when hot; the trim recovery deck reads 32 ns after it. A threshold carries a numerical uncertainty of about 0.2 mV, because the operating point before each decision is converged only to within about 70 uV. The design log records the check of each setting against the one it replaced.

## Crossed corners

`make crossed` runs each block's shortest benches (calibrate, trim_recovery, sampling, startup and stability) with nominal devices at eight crossings that the specification's ranges allow: ss_1p14V_0C, ss_1p14V_85C, ff_1p14V_85C, ff_1p26V_0C, sf_1p14V_27C, fs_1p14V_27C, and the passives against the transistors (ss_1p14V_0C with bcs resistors and capacitors, ff_1p26V_85C with wcs). Its configuration is `sweeps/crossed.toml`, which CI does not run; it includes the converter's configuration less the rows that hold a locked corner at 85 C and 1.14 V, which make writes to `build/crossed-converter.toml`, since those points are crossings of the list already. `doc/corners.rst` holds the table of its last run, on the tree of commit e03cfe7 with the comparator and trim DAC extracted (15.1 minutes on 8 cores, with nothing else running). Every row was met at every crossing: offset after calibration at most 0.41 mV, sampling error at most 0.139 LSB, bias settling at most 0.169 us, phase margin at least 65.2 degrees, trim range at least 33.05 mV, threshold shift after a full-scale decision at most 0.3125 mV (ff_1p26V_85C with wcs passives), and threshold with the trim word 1_01101_000000 at least 13.36 mV. Two cases had failed before and were mended (design log). The threshold shift after a full-scale decision was 1.094 mV at ff_1p14V_85C, 0.879 mV at ff_1p26V_85C with wcs passives and 0.850 mV at ss_1p14V_85C on the tree of a843cb1: a full-scale decision coupled charge into the trim DAC's gate lines, and each line now has 3.76 pF of cap_cmim in the trim reference in place of 38 fF. The trim range was 28.4 mV at ss_1p14V_85C, because the threshold search read each decision 3.5 ns after the clock edge, before the latch had resolved at the full trim code; it now reads at 8.5 ns. The rows `trim_recovery_hot` (slow and fast at 85 C and 1.14 V) and `trim_range_hot` (slow at 85 C and 1.14 V) in `signoff/asatrim.toml` now hold those crossings in CI. The fast corner with wcs passives is no locked corner, so only `make crossed` holds it, and `signoff/pending` says so. The run before, on the tree of e2b1756, had given the same figures but for the sampling error (at most 0.134 LSB), because the sampling bench then biased the comparator from an ideal current instead of its own bias block (design log).

## Known limitations

- CI is over its budget of 45 minutes and 360 CPU-minutes. The CI run of commit 87fdd06 took 110.0 minutes of wall time for `make check` (6600 s) and 700.6 CPU-minutes (41888 s user and 150 s system) on this machine. Its table of CPU time by bench and part (below) puts most of it in the adc bench's 24 conversion parts (about 9 CPU-minutes each) and the 34 calibrate runs, whose time steps are dominated by the trim DAC's 287 extracted transistors and, in the whole circuit, by the 432 transistors of the bottom-plate switches. The power deck (53.2 minutes, 2711 s of CPU) and the adc bench (up to 51.8 minutes) run longer than a third of their 60-minute time-out. The later CI run of commit 01c6b57 took 93.0 minutes (5578 s) and 652.9 CPU-minutes (39021 s user and 150 s system), with the power deck at 48.9 minutes and the adc bench at up to 48.6 minutes, each timed from the first to the last file written in its run folder, so the budget and the third of the time-out are still missed. About one whole-circuit transient in eight or ten stops on "timestep too small" at or just after a rising clock edge and is run again, for a cause not found (design log, current tolerance); two conversion parts at ff_1p26V_85C did in that run.
- A measured threshold carries a numerical uncertainty of about 0.2 mV, because the decision near the threshold depends on the path by which ngspice found the operating point before it (design log, threshold search).
- The threshold shift after a full-scale decision at ff, 1.26 V, 85 C with wcs passives (0.3125 mV in `make crossed` on the tree of e2b1756, comparator and trim DAC extracted, the other blocks schematic) is held only by that target, outside CI, because no locked corner reaches that crossing.
- The 3.76 pF on each trim gate line takes 5000 um2 of cap_cmim, about 60 % of the trim DAC's area, which the trim reference's layout will have to find.
- The comparator and the trim DAC are simulated from their extracted layouts (capacitance only, no wire resistance). Every other block is still schematic, with estimated wire loads, and the analog configuration's calibrate bench includes those schematics itself.
- The comparator's layout script generates each device size once with the kit's generator and places that cell for every device of the size. The trim DAC's script calls the generator once per device.
- The preamplifier gain is 4.99 at ff_1p26V_85C, just under its design target of 5 to 8 (a `signoff sim` of a scratch `.noise` deck that is not in the repository, schematic). No specification row depends on it, and the offset and noise rows are met there.
- Without its start-up branch the bias stays dead at ss_1p14V_0C on both ramps and at tt_1p20V_27C on the 1 ms ramp, but starts from leakage at ff_1p26V_85C (`signoff sim` of the start-up bench on a patched copy, schematic). The planted fault is caught at the slow corner.
- Devices of the bootstrap switch whose bulk sits on an internal node need isolated p-wells in the layout, whose junctions are not in the schematic.
- The power deck simulates the engine as its Yosys netlist in transistors, which drives its 64 flip-flop clocks from one inverter. The routed engine has a clock tree of 21 buffers, whose power the deck does not hold.
- The model's sampling table holds the sampling bench's 8 inputs over +-0.752 V and is extended linearly beyond them, to the ramp's ends at about +-0.86 V. Its comparator noise is the `.noise` estimate, drawn afresh at each decision, and its threshold at word zero carries the threshold search's numerical uncertainty of about 0.2 mV.
- The model's histogram has 32 conversions a code, so its DNL carries the ramp's own spread of a few hundredths of an LSB and the comparator noise. Over noise seeds 1 to 9 alone, the model's worst DNL on seed 1's arrays moved between 0.12 and 0.25 LSB (Icarus runs of the model at tt_1p20V_27C with the parameters of the CI run of cf06d0d, design log).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. The first lines of each patch say that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| Trim DAC wired to the preamplifier outputs the wrong way round | `tests/faults/trim_polarity_swapped.patch` | `trim_direction` |
| Start-up branch of the bias left out | `tests/faults/bias_startup_removed.patch` | `bias_startup` |
| One half of the input quad's XMin_p wired to pre_p instead of pre_n in the layout script | `tests/faults/layout_quad_drain.patch` | `lvs` of the comparator, in `signoff/comparator.toml` |
| Weight-2 plate of the capacitor array built from one unit | `tests/faults/array_plate_unit_missing.patch` | `model_missing_codes_typical`, the model's missing codes at tt_1p20V_27C, so that one model run shows the fault |
| `done` raised at the edge that loads `code` | `tests/faults/done_with_code.patch` | `logic_bench` |
| Settling decision after each trim change counted as a vote | `tests/faults/vote_settling_counted.patch` | `logic_bench` |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE block a file, and the levels `comparator_trim` and `asatrim_core` |
| `layout/` | Magic scripts that draw the comparator and the trim DAC, and the picture script |
| `rtl/` | The engine and its co-simulation wrapper, and their make rules |
| `model/` | The real-number model of the analog core, and the top level that puts the engine around it |
| `benches/` | Every bench: the plain ngspice decks, the command-bench scripts (`calibrate.tcl`, `adc.tcl`, `model.tcl`, `engine_bench.tcl`, `engine_reset.tcl`, `flow.tcl`) and their Icarus testbenches |
| `tcl/` | The library the benches share: deck pieces, ngspice and model runs, the model's parameter runs, measurement code (end-point error, histogram DNL and INL, sine fit), synthesis, netlist conversion, the crossed-corner report and the datasheet plots |
| `flow/` | The engine's OpenROAD-flow-scripts configuration, constraints and hooks |
| `tests/` | Tests of the measurement code, their cases, and the planted faults |
| `signoff/` | The locked limits, the two configurations and the open items |
| `sweeps/` | The crossed-corner configuration behind `make crossed`, which CI does not run |
| `doc/` | Datasheet and its plots, design review, design log, crossed corners and the layout pictures |
| `demo/` | The configuration behind `make demo` |
