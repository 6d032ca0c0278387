# ASATRIM

ASATRIM is one column of a column-parallel image-sensor readout: a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 with the 1.2 V sg13_lv devices. At reset release it measures and cancels its own comparator offset, so that the column-to-column offset, seen as fixed-pattern noise, stays within one LSB across the array. The same successive-approximation engine then converts.

The sampling switches are bootstrapped and sample on the top plates of a binary-weighted cap_cmim array. The bottom plates move between vcm, vrefp and vrefn so that the comparator common mode stays at 0.7 V. The comparator is a resistively loaded preamplifier followed by a StrongARM latch and an SR latch. A polarity bit, a 5-bit coarse and a 6-bit fine current DAC inject into the preamplifier outputs, and their step is set by a resistor ratio, so a word found cold still holds hot. The engine is one SystemVerilog module, co-simulated in ngspice through d_cosim with Verilator.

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

RESULTS_TABLE

## Getting started

You need the tools of this machine's image: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Yosys with `read_slang`, tclsh 8.6, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. The project's sign-off is `signoff run` on each configuration in `signoff/`, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

To build everything and convert three DC inputs at the typical corner, printing their codes:

```
make demo
```

To run everything that CI runs (build, measurement-code tests, `signoff run` on every configuration, and the open items):

```
make check
```

`.ci/run` installs the Debian packages it needs, checks the tools and calls `make check`. Each make target stops with a message naming the tool, PDK or file that is missing.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | Pixel-column signal, 1.6 Vpp differential full scale around 0.7 V, driven through 2 kOhm each |
| vrefp, vrefn, vcm | in | References, each from a 10 ohm source. vcm = 0.70 V, vrefp = 1.1225 V, vrefn = 0.2775 V |
| clk | in | 14 MHz, 100 ps edges, from a 50 ohm source |
| rst_n | in | Active low, asynchronous assert. Hold low for 10 us after the supply is valid |
| trim_load | in | Read at the second falling clock edge after `rst_n` rises. High loads `trim_in` and skips calibration |
| trim_in<11:0> | in | {polarity, coarse<4:0>, fine<5:0>}. Keep it and `trim_load` stable from one clock before `rst_n` rises until `ready` is high |
| code<9:0> | out | Offset binary. Loaded one clock before `done` rises and held for the 13 clocks after |
| done | out | One clock high per conversion, never before `ready` |
| ready | out | Rises when calibration ends or the word is loaded, falls only at reset |
| trim<11:0> | out | Trim word in use, held until the next reset |
| vdd, vss | supply | 1.14 to 1.26 V, 0 to 85 C |

## Operation

A conversion takes 14 clocks. The comparator decides while `clk` is high, and the engine registers on the falling edge, so each decision and each DAC move get half a cycle (35.7 ns).

| Clocks | Action |
|---|---|
| 1 | Bottom plates return to vcm. `code` of the previous conversion was loaded at the start of this clock |
| 3 | `sample` high, top plates track the input. `done` is high during the first of these clocks |
| 10 | One decision a clock, D9 first with no DAC move, then one capacitor pair moves per decision (256 down to 1) |

Capture `code` at the rising edge of `done`. The first frame after `ready` gives no `done`, because no code has been loaded yet.

Calibration runs from reset release with `cal` high, so both top plates sit at vcm and the comparator sees zero input. The engine first decides the polarity with the trim at zero, then tries each coarse and each fine bit from the MSB down. Each step takes one settling clock and nine decisions, and is decided by a majority of five. `ready` rises 124 clocks after the release edge.

| Phase | Clocks |
|---|---|
| Reset synchroniser | 2 |
| Polarity, trim at zero | 10 |
| Coarse, 5 bits | 50 |
| Fine, 6 bits | 60 |
| Finish | 2 |

## References

The top-plate parasitics attenuate the DAC by alpha = C_array / (C_array + C_parasitic), while the input is sampled unattenuated. The reference span is therefore widened by 1/alpha, as in section II.A of "Design Considerations and Experimental Verification of a 10.5mW 1GS/s Hybrid ADC for Portable Wireless Devices" (Zahrai, Zlochisti, Le Dortz, Onabajo). REFERENCE_TEXT

## Benches

| Bench | Kind | Figures | Time at one corner |
|---|---|---|---|
BENCH_TABLE

The whole-circuit benches start from the operating point and hold reset for 3 clocks, because the `startup` bench covers the bias. Noise figures are `.noise` estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The calibrate bench turns that estimate into a seeded `trrandom` source at the comparator input during the engine's search.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| Trim DAC wired to the preamplifier outputs the wrong way round | `tests/faults/trim_polarity_swapped.patch` | `offset_calibrated` |
| Start-up branch of the bias left out | `tests/faults/bias_startup_removed.patch` | `bias_startup` |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE block a file, and the levels `comparator_trim` and `asatrim_core` |
| `rtl/` | The engine and its co-simulation wrapper, and their make rules |
| `benches/` | Plain ngspice decks judged by signoff |
| `tcl/` | Command benches (`calibrate.tcl`, `adc.tcl`), measurement code, synthesis and netlist conversion |
| `tests/` | Tests of the measurement code, their cases, and the planted faults |
| `signoff/` | The locked limits, the configuration and the open items |
| `doc/` | Design review and design log |
| `demo/` | The configuration behind `make demo` |
