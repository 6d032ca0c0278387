Design log
==========

Each entry is a failure met while building the converter, with its cause and the fix. Figures come from schematic runs with ``signoff sim`` at the corner named.

Comparator and trim
-------------------

Preamplifier gain collapsed at ff_1p26V_85C
   The constant-gm tail current rises when hot, so with 19 kOhm loads the input pair went into triode and the gain fell to 1.6. The tail was cut to 8 bias units (about 60 uA), the pair changed to 10/0.2 um and the loads to 15.6 kOhm.

Preamplifier noise near its 0.2 mV budget
   The noise bandwidth was set only by the output node capacitance. A 24 fF MIM capacitor was added on each preamplifier output, and the bandwidth stays at 253 MHz or more.

Offset of 2 mV that followed the state of the SR latch
   The NAND latch loaded the two StrongARM outputs differently in each state. Inverters were added between them and the latch became a NOR latch. The offset at tt_1p20V_27C is now 0.004 mV.

Offset of 2 mV that followed the polarity bit
   About 100 fF of unit drains sat on one preamplifier output and unbalanced the kickback. The polarity switches now run as cascodes from a ``vcas`` rail, and the offset is 0.011 mV.

Fine to coarse ratio of 24 instead of 32
   The fine replica sat in deep weak inversion with 83 mV across it at ff_1p26V_85C. The fine units became 0.5/8 um, and the ratio is 30.2.

Trim reference phase margin of 53 degrees
   A 150 fF Miller capacitor was too small. It became 294 fF with a 40 kOhm nulling resistor, and the margin is 68 to 72 degrees.

Start-up bench disturbed by the comparator load
   The comparator's SR latch resolved late and moved the shared supply, and the forced copy's latch was metastable. The load got its own supply resistor, and only the bias and reference currents are judged.

Bias started from leakage without its start-up branch
   The zero-current state was not stable, so the start-up branch could be removed unnoticed. A 1 MOhm long-channel drain was added on ``nbias``. The bias now stays dead without its start-up at ss_1p14V_0C on both ramps and at tt_1p20V_27C on the 1 ms ramp, but still starts by itself at ff_1p26V_85C and at tt_1p20V_27C on the 1 us ramp.

Coarse trim step of 1.25 mV
   The trim resistor was 175 kOhm. It became 200 kOhm, and the step is 1.106 mV at tt_1p20V_27C.

Benches
-------

Hot threshold measured with the wrong trim word
   In the calibrate bench the loop over the threshold cases reused the variable that held the word found by the engine, so the 85 C threshold was taken at the full code (+39.9 mV). The loop variable was renamed.

Engine search too slow for the CI budget
   The search of 140 clocks took 8 minutes, because the trim DAC's 245 transistors dominate the device evaluation and the tolerance forced about 320 time points a clock. The search now runs with ``reltol=1e-3`` and a 2 ns step limit (41 s for 2 us instead of 80 s), and the thresholds of the word it finds are measured at the full tolerance of 1e-4.
