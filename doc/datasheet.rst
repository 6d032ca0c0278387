ASATRIM datasheet
=================

ASATRIM is one column of a column-parallel image-sensor readout. It is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2, built from the 1.2 V sg13_lv devices. At reset release it measures and cancels its own comparator offset, so that the offset from column to column, seen as fixed-pattern noise, stays within one LSB across the array. The same successive-approximation engine then converts.

The input is sampled on the top plates of a binary-weighted cap_cmim array through bootstrapped switches. The bottom plates move between vcm, vrefp and vrefn, so the comparator common mode stays at 0.7 V. The comparator is a resistively loaded preamplifier followed by a StrongARM latch and an SR latch. A trim DAC with a polarity bit, a 5-bit coarse and a 6-bit fine current sink injects into the preamplifier outputs. Its step is set by a resistor ratio. A column's own offset still moves with temperature, so a word found cold can leave a column outside 1 LSB when hot.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Resolution
     - 10 bits, offset binary
   * - Conversion rate
     - 1 MS/s from a 14 MHz clock, 14 clocks a conversion
   * - Input
     - 1.6 Vpp differential full scale around 0.7 V, through 2 kOhm each side
   * - Supply
     - 1.14 to 1.26 V on three groups at the same voltage
   * - Temperature
     - 0 to 85 C
   * - Offset calibration
     - 76 to 124 clocks after reset release (about 87 with the comparator's noise), or a stored trim word loaded in 2 clocks
   * - Power at 1 MS/s, tt_1p20V_27C
     - 144.63 uW, logic included
   * - Drawn cells
     - comparator (1571.5 um2) and trim DAC (8060.8 um2), the other blocks not yet drawn

Block diagram
-------------

::

   vinp --2k--[bootstrap_switch]--+-- top_p --[cdac_array]-- bp<8:0> --[dac_switch]-- vrefp vcm vrefn
                                  |   [cal_switch] ties top_p and top_n to vcm
   vinn --2k--[bootstrap_switch]--+-- top_n --[cdac_array]-- bn<8:0> --[dac_switch]-- vrefp vcm vrefn
   top_p, top_n --> [comparator_trim: comparator + trim_dac] --> comp --> engine
   [bias] --> preamp tail        [trim_reference] --> trim_dac unit currents
   clk --> [clock_buffer] --> comparator clock, engine clock
   engine --> sample, cal, up<8:0>, dn<8:0>, trim<11:0>, code<9:0>, done, ready

The analog top level is ``asatrim_core`` in ``cells/asatrim_core.spice``, and the engine is ``rtl/sar_engine.sv``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - Pixel-column signal, 1.6 Vpp differential full scale around 0.7 V, driven through 2 kOhm each
   * - vrefp, vrefn, vcm
     - in
     - References, each from a 10 ohm source. vcm = 0.70 V, vrefp = 1.1200 V, vrefn = 0.2800 V
   * - clk
     - in
     - 14 MHz with 100 ps edges, from a 50 ohm source
   * - rst_n
     - in
     - Active low, asserted asynchronously. Hold it low for 10 us after the supply is valid
   * - trim_load
     - in
     - Read at the second falling clock edge after ``rst_n`` rises. High loads ``trim_in`` and skips calibration. Ignored afterwards
   * - trim_in<11:0>
     - in
     - Trim word to load, {polarity, coarse<4:0>, fine<5:0>}
   * - code<9:0>
     - out
     - Conversion result, offset binary. Loaded one clock before ``done`` rises and held for the 13 clocks after
   * - done
     - out
     - High for one clock per conversion, never before ``ready``
   * - ready
     - out
     - Rises when calibration ends or the trim word is loaded. Falls only at reset
   * - trim<11:0>
     - out
     - Trim word in use, same format as ``trim_in``. Held until the next reset
   * - vdd_pre
     - supply
     - Preamplifier loads, bias, trim reference and trim DAC. 1.14 to 1.26 V
   * - vdd_latch
     - supply
     - StrongARM latch, SR latch, comparator and engine clock buffers, at the same voltage as vdd_pre
   * - vdd_dac
     - supply
     - Bottom-plate switches and their drivers, sampling switches and cal switch, at the same voltage
   * - vss
     - supply
     - Ground and substrate

The engine has a separate supply in the testbenches. You can route the three supply groups of ``asatrim_core`` apart, so that the latch does not disturb the preamplifier. The power deck feeds each group from its own source, and the other testbenches tie them together.

Operation
---------

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Hold ``rst_n`` low for 10 us after the supply is valid, so that the bias and the trim reference have settled. Keep ``trim_load`` low and release ``rst_n`` with the clock running. The engine then holds ``cal`` high, which ties both top plates to vcm and to each other, so the comparator sees zero input. It first decides the polarity with the trim at zero, then tries each coarse and each fine bit from the MSB down. Each step takes one settling clock, whose decision is never counted, and then decisions until one side holds five votes. The majority of nine is then decided, so the word is exactly the one that all nine votes would give. A clear step ends after five decisions, and only a threshold inside the comparator's noise takes all nine. ``ready`` rises between the 76th and the 124th falling clock edge after ``rst_n`` rises.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Phase
     - Clocks
   * - Reset synchroniser
     - 2
   * - Polarity, trim at zero
     - 6 to 10
   * - Coarse, 5 bits
     - 30 to 50
   * - Fine, 6 bits
     - 36 to 60
   * - Finish, ``ready`` rises
     - 2
   * - Total
     - 76 to 124 (limit 160)

Transient devices are silent, so the whole-circuit calibration of the adc bench sees only clear votes: its ``ready_cycles`` reads 77.77 clocks, five decisions a step, whatever the design (``signoff sim signoff/asatrim.toml adc --corner tt_1p20V_27C``, extracted comparator and trim DAC). The calibrate bench's search carries a seeded noise source sized from the comparator's ``.noise`` estimate, so its ``search_cycles`` is the figure you will meet: 86.8 clocks at tt_1p20V_27C in ``signoff sim signoff/asatrim.toml calibrate --corner tt_1p20V_27C --samples 0``. The rows ``search_cycles`` and ``search_cycles_mismatch`` hold it to 160 clocks at every corner and on the 20 mismatch samples.

Conversion frame
~~~~~~~~~~~~~~~~

A conversion takes 14 clocks, so the converter runs at 1 MS/s from the 14 MHz clock. The comparator decides while ``clk`` is high, and the engine registers on the falling edge, so each decision and each DAC move get half a cycle (35.7 ns).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Clocks
     - Action
   * - 1
     - Bottom plates return to vcm. ``code`` of the conversion just finished is loaded at the start of this clock
   * - 3
     - ``sample`` high, and the top plates track the input. ``done`` is high during the first of these clocks
   * - 10
     - One decision a clock, D9 first with no DAC move, then one capacitor pair moves per decision (256 down to 1)

Capture ``code`` at the rising edge of ``done``. The code is stable from one clock before that edge until 13 clocks after it. Tracking starts at the same falling clock edge as ``done`` and ends three clocks later, and that edge is the sampling instant. The code that the next ``done`` marks is the conversion of this sample, 11 clocks (786 ns) after the sampling instant. The first frame after ``ready`` gives no ``done``, because no code has been loaded yet.

Trim word
~~~~~~~~~

The trim word has the format {polarity, coarse<4:0>, fine<5:0>}. Read it from ``trim<11:0>`` once ``ready`` is high, and store it if you want to skip calibration at a later reset. A stored word applies near the temperature at which it was found. A reset with ``trim_load`` low calibrates again, which is needed after the die has warmed wherever every column must stay within 1 LSB. To load it, drive the word on ``trim_in<11:0>`` and set ``trim_load`` high. Both must be stable from one clock before ``rst_n`` rises until ``ready`` is high. The engine reads them at the second falling clock edge after ``rst_n`` rises, and ``ready`` rises at that same edge. ``trim_load`` is ignored afterwards.

The adc testbench converts with the word loaded this way, holding ``trim_load`` and ``trim_in`` static through the run. The engine testbench drops ``trim_load`` 0, 1 and 3 clocks after ``rst_n`` rises. Dropped 0 or 1 clock after, it is low when the engine reads it, so the engine calibrates and ``ready`` rises at the edge that the testbench's reference search gives for the decisions the engine read. Dropped 3 clocks after, it is read high, the word is loaded and ``ready`` rises at the second falling edge.

The trim step follows the ratio of the bias and trim resistors, so it holds roughly over temperature, but a column's untrimmed offset does not, and no fixed word can follow that. In the CI runs of d2c311c and 01c6b57, with the comparator and the trim DAC extracted, 20 mismatch samples calibrated at ss_1p14V_0C kept every offset within 1.56 mV at 85 C with the same words, at most 1.387 mV. That is what those 20 samples gave, not a bound. In a run on other mismatch draws, a column calibrated at 0 C has been seen above 1.56 mV at 85 C with its word. What holds is a share of at least 19 of 20 columns within 1.56 mV, which the specification sets where the column is calibrated and the project's own row holds at 85 C with the word found at 0 C. A stored word was not tested at another supply voltage. The word 1_01101_000000 (polarity 1, coarse 13) moves the input threshold by +15.60 mV at ss_1p14V_0C in the same two runs.

References
----------

The top-plate parasitics attenuate the DAC by alpha = C_array / (C_array + C_parasitic), while the input is sampled unattenuated. The reference span is therefore widened by 1/alpha, as in section II.A of "Design Considerations and Experimental Verification of a 10.5mW 1GS/s Hybrid ADC for Portable Wireless Devices" (Zahrai, Zlochisti, Le Dortz, Onabajo). The sampling testbench measures alpha from a charge-division move, with the comparator biased from its own bias block. In the CI run of d2c311c it gave 0.9809 at tt_1p20V_27C, 0.9832 at ss_1p14V_0C (wcs capacitors) and 0.9779 at ff_1p26V_85C (bcs capacitors), with the comparator extracted and the arrays schematic. The comparator's input capacitance grows with its tail current, so alpha is lowest where the bias gives the most current.

The span must let 1.6 Vpp fill at most 98 % of the code range where alpha is lowest (span at least 0.8334 V), and keep the code range 2 x span x alpha below 1.68 V where alpha is highest (span at most 0.8547 V), so that a histogram ramp reaches every code. Set vcm = 0.70 V, vrefp = 1.1200 V and vrefn = 0.2800 V (span 0.840 V), each from a source of 10 ohm or less. The LSB is then 2 x 0.840 V x alpha / 1024, 1.610 mV at tt_1p20V_27C. The specification counts 1.56 mV as one LSB of offset.

In ``make demo`` on the tree of 0ee1cc3 (tt_1p20V_27C, word loaded, comparator and trim DAC extracted), the differential inputs -0.4 V, 0 V and +0.4 V converted to the codes 264, 511 and 759.

Figures
-------

Each figure below with a limit is a row that ``signoff run signoff/asatrim.toml`` holds to it, and the offset after calibration is held by ``signoff run signoff/comparator.toml`` as well. Figures marked reported are printed and gate nothing. The limits on the trim range, the threshold shift, the threshold with a trim word, the top-plate residue and the offset at 85 C are the project's own, and the other limits are the specification's. The Source column says what was simulated. Extracted layout means that the comparator and the trim DAC were simulated from their extracted netlists (capacitance only), and every other block from its schematic with estimated wire loads. Note that signoff's own table calls these figures "on the schematic" in the converter's configuration, because its other blocks are schematic. A dash marks a corner at which the row is not run. Rows at 85 C and 1.14 V use the process and passives of the column's corner at that temperature and supply.

Every figure comes from the CI run of commit d2c311c. The model's figures are the worst over 20 seeds of capacitor mismatch at each corner, with the model's parameters measured at that corner on the extracted comparator and trim DAC and the other blocks' schematics, as described under Real-number model below.

.. list-table::
   :header-rows: 1
   :widths: 28 13 11 11 11 13 13

   * - Figure
     - Limit
     - tt_1p20V_27C
     - ss_1p14V_0C
     - ff_1p26V_85C
     - Source
     - Run
   * - Offset after calibration, nominal devices (mV)
     - at most 1.56, stretch 0.78
     - 0.1367
     - 0.1367
     - 0.2539
     - extracted layout
     - CI 87fdd06, both configurations
   * - Mismatch samples calibrated to within 1.56 mV
     - at least 19 of 20
     - --
     - 20 of 20
     - --
     - extracted layout
     - CI d2c311c
   * - Offset after calibration, worst of 20 mismatch samples (mV)
     - stretch, at most 0.78
     - --
     - 0.1367
     - --
     - extracted layout
     - CI d2c311c
   * - Mismatch samples within 1.56 mV at 85 C with the word found at 0 C
     - at least 19 of 20
     - --
     - 20 of 20, at most 1.387 mV
     - --
     - extracted layout
     - CI d2c311c
   * - Offset before trim, nominal devices (mV)
     - reported
     - 1.0352
     - 0.8789
     - 1.1133
     - extracted layout
     - CI 87fdd06
   * - Offset before trim, 20 mismatch samples, sigma (mV)
     - reported
     - --
     - 4.45 (-12.25 to +7.44)
     - --
     - extracted layout
     - CI d2c311c
   * - Comparator noise, rms, a ``.noise`` estimate of preamplifier and latch (uV)
     - reported
     - 151.5
     - 140.3
     - 173.4
     - extracted layout
     - CI 87fdd06
   * - Latch part of that estimate, referred to the input (uV)
     - reported
     - 47.8
     - 42.9
     - 60.4
     - extracted layout
     - CI 87fdd06
   * - Trim range, the smaller polarity (mV)
     - at least 30
     - 36.25
     - 38.32
     - 33.75
     - extracted layout
     - CI 87fdd06
   * - Trim range at 85 C and 1.14 V (mV)
     - at least 30
     - --
     - 34.73
     - --
     - extracted layout
     - CI d2c311c
   * - Threshold with the trim word 1_01101_000000 (mV)
     - at least 10
     - --
     - 15.60
     - --
     - extracted layout
     - CI d2c311c
   * - Threshold shift after a full-scale decision (mV)
     - at most 0.78
     - --
     - 0.0537
     - --
     - extracted layout
     - CI d2c311c
   * - Threshold shift after a full-scale decision at 85 C and 1.14 V (mV)
     - at most 0.78
     - --
     - 0.1709
     - 0.2783
     - extracted layout
     - CI d2c311c
   * - Clock cycles from reset release to ``ready``
     - at most 160
     - 77.77
     - 79.77
     - 75.77
     - extracted layout
     - CI 87fdd06
   * - Worst of 8 DC inputs from the end-point line, word loaded (LSB)
     - at most 1 at tt, 2 elsewhere
     - 0.1429
     - 0.1786
     - 0.1071
     - extracted layout
     - CI 87fdd06
   * - Top-plate residue of the 8 DC inputs from a straight line (LSB)
     - at most 0.25
     - 0.0909
     - 0.1386
     - 0.0459
     - extracted layout
     - CI 87fdd06
   * - Power at 1 MS/s, logic included (uW)
     - at most 400
     - 144.63
     - --
     - --
     - extracted layout
     - CI 87fdd06
   * - Bias settling after a 1 us supply ramp (us)
     - at most 5
     - 0.038
     - 0.032
     - 0.011
     - extracted layout
     - CI d2c311c
   * - Bias settling after a 1 ms supply ramp (us)
     - at most 5
     - 0, settled within the ramp
     - 0, settled within the ramp
     - 0, settled within the ramp
     - extracted layout
     - CI d2c311c
   * - Phase margin of the trim reference loop (deg)
     - at least 60
     - 69.316
     - 71.5663
     - 68.1535
     - schematic
     - CI 87fdd06
   * - DNL, histogram, magnitude (LSB)
     - at most 0.5 at the worst corner
     - 0.3141
     - 0.2518
     - 0.3089
     - model
     - CI 87fdd06
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - model
     - CI d2c311c
   * - SNDR at 490 kHz and 1 MS/s, sine fit (dB)
     - at least 57 at the worst corner, stretch 60
     - 60.301
     - 60.181
     - 60.257
     - model
     - CI 87fdd06
   * - INL, magnitude (LSB)
     - reported
     - 0.4073
     - 0.4477
     - 0.4273
     - model
     - CI 87fdd06
   * - ENOB at 490 kHz (bits)
     - reported
     - 9.724
     - 9.704
     - 9.717
     - model
     - CI 87fdd06
   * - SFDR at 490 kHz (dB)
     - reported
     - 72.74
     - 69.26
     - 72.53
     - model
     - CI 87fdd06
   * - Model against transistors on the 8 DC codes (LSB)
     - at most 1
     - 0.25
     - 0.25
     - 0.25
     - model and extracted layout
     - CI 87fdd06
   * - Failures of the self-checking engine testbench
     - 0
     - 0
     - --
     - --
     - RTL around the model
     - CI d2c311c
   * - Unknown outputs after reset, Icarus
     - 0
     - 0
     - --
     - --
     - RTL
     - CI d2c311c
   * - Worst setup slack of the routed engine, slow and fast Liberty, 5 % derate (ns)
     - at least 0
     - 8.8018
     - --
     - --
     - routed engine
     - CI 87fdd06
   * - Worst hold slack of the routed engine, slow and fast Liberty, 5 % derate (ns)
     - at least 0
     - 0.1211
     - --
     - --
     - routed engine
     - CI 87fdd06
   * - Detailed-route violations of the engine
     - 0
     - 0
     - --
     - --
     - routed engine
     - CI d2c311c

The logic rows do not depend on a process corner, so they are listed under tt_1p20V_27C alone. The noise figures are ``.noise`` estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. A measured threshold carries a numerical uncertainty of about 0.2 mV, from the path by which ngspice finds the operating point before each decision.

Power
~~~~~

The power deck simulates the whole circuit with the engine as its synthesised sg13g2 netlist in transistors and the trim word loaded. It averages over one conversion after a warm-up conversion, with each supply group measured through a separate ammeter.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Supply group
     - Contents
     - Power at tt_1p20V_27C (uW)
   * - vdd_pre
     - Preamplifier loads, bias, trim reference and trim DAC
     - 104.80
   * - vdd_latch
     - StrongARM latch, SR latch and clock buffers
     - 2.89
   * - vdd_dac
     - DAC switching, with the reference sources
     - 2.31
   * - Engine
     - Synthesised engine in transistors
     - 34.41
   * - Total
     -
     - 144.41 (limit 400)

These figures come from the extracted layout (as defined above) in the CI run of d2c311c. The power deck simulates the engine as its Yosys netlist, which drives its 64 flip-flop clocks from one inverter. The routed engine has a clock tree of 21 buffers, whose power is not in these figures.

Offset of the mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plot below shows the comparator offset of the 20 mismatch samples at ss_1p14V_0C before trim (signed) and after calibration (magnitude), with the band of one LSB. It is drawn from the calibrate testbench's sample runs in the CI run of d2c311c, with the comparator and the trim DAC extracted.

.. figure:: datasheet_offsets.png
   :alt: Comparator offset of 20 mismatch samples before trim and after calibration

   Comparator offset of 20 mismatch samples at ss_1p14V_0C, CI run d2c311c.

Linearity and spectrum
~~~~~~~~~~~~~~~~~~~~~~

The plots below come from the real-number model in the CI run of d2c311c. The first shows DNL and INL against code for the seed of capacitor mismatch with the worst DNL, at the corner with the worst DNL. The second shows the output spectrum of the seed with the worst SNDR, at the corner with the worst SNDR, for a 490.0 kHz input at -0.5 dBFS, 4096 samples at 1 MS/s with no window.

.. figure:: datasheet_linearity.png
   :alt: DNL and INL against code, model

   DNL and INL of the model, worst seed and corner, CI run d2c311c.

.. figure:: datasheet_spectrum.png
   :alt: Output spectrum at 490 kHz, model

   Output spectrum of the model at 490 kHz, worst seed and corner, CI run d2c311c.

Real-number model
-----------------

The linearity and the spectrum come from a real-number SystemVerilog model of the analog core (``model/asatrim_model.sv``) with the engine ``rtl/sar_engine.sv`` around it, run in Icarus Verilog, so calibration and conversion in the model are the engine's own. At each corner the model bench first measures the model's parameters on the transistors: the comparator's threshold at word zero and the step of every trim bit, its noise as a ``.noise`` estimate of preamplifier and latch, the tracking time constant of the sampling switches with their 2 kOhm sources, the sampled value's error at the sampling testbench's 8 inputs together with its alpha, and the capacitance of every plate of both arrays on 20 seeds of capacitor mismatch, each unit with its own draw. It then runs calibration, a ramp with 32 conversions a code and a 490 kHz sine on each seed, and reports the worst seed. The adc testbench runs the same model at its own corner on its own 8 DC inputs and trim word, and in the CI run of d2c311c the model's mean codes came within 0.25 LSB of the transistors' (extracted layout) at every corner.

Layout
------

The comparator and the trim DAC are drawn in Magic from the kit's device generators. In the CI run of d2c311c both cells were clean in DRC, and LVS matched 40 devices and 10 ports in the comparator and 246 devices and 18 ports in the trim DAC.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 24 22

   * - Cell
     - Size
     - Area
     - Devices
     - Wiring capacitance
   * - comparator
     - 19.2 x 81.9 um
     - 1571.5 um2
     - 40
     - 150.9 fF
   * - trim_dac
     - 124.1 x 65.0 um
     - 8060.8 um2
     - 246, and 41 shorted dummies
     - 1023.5 fF

The input pair of the comparator is a common-centroid quad with dummies, placed symmetrically about the cell's vertical axis with its loads and the latch. The trim DAC spreads the units of every bit in point-symmetric pairs, so each bit has its centroid at the centre of the array.

.. figure:: comparator_layout.png
   :alt: Comparator layout

   Comparator layout.

.. figure:: trim_dac_layout.png
   :alt: Trim DAC layout

   Trim DAC layout.

The other blocks are not drawn yet. When you place them, note that the devices of the bootstrap switch whose bulk sits on an internal node need isolated p-wells, whose junctions are not in the schematic. The trim reference holds each of its two trim gate lines with 3.76 pF of cap_cmim, 5000 um2 in all, which its layout must find room for.

Sign-off
--------

The sign-off command is ``signoff``. Run ``signoff run signoff/asatrim.toml`` for the converter and ``signoff run signoff/comparator.toml`` for the drawn cells, from the root of the project. Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that every failure is listed in ``signoff/pending``. In the CI run of d2c311c both configurations ended ``SIGNOFF PASS``, with every planted fault caught.

Plots
-----

``make datasheet`` draws the plots of this page into ``doc/`` with gnuplot, from the folder of a finished sign-off run (``build/signoff/asatrim`` after ``make signoff``). Set ``DATASHEET_RUN`` to read another run's folder, ``DATASHEET_LABEL`` to name that run in the plot titles, and ``DATASHEET_PLOTS`` to draw some of ``linearity``, ``spectrum`` and ``offsets``. The target stops if gnuplot is missing, which the Debian package ``gnuplot-nox`` provides. The generator stops on a missing file or a line it cannot read, and names both. The plots above were drawn with::

   make datasheet DATASHEET_RUN=<sign-off folder of the CI run> DATASHEET_LABEL="CI run d2c311c"
