Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it and reported faults they could show. A second set of cases came later from reading the plan again. Each finding below is kept with the fix that the plan now carries and the test or run that covers it. 

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 um2 input pair loses 60 to 80 fF of gate capacitance when it is steered, so the sampled top-plate charge bends by 1.5 to 2 LSB and the DC error row fails at typical.
     - serious
     - Input pair of 2 um2 per device (4 x 0.5 um). The top-node charge must stay within 0.25 LSB of a straight line over +-0.8 V.
     - ``sampling`` bench, project row ``sampling_error_lsb`` at every corner. Then ``adc`` rows ``dc_error_typical`` and ``dc_error``. The model bench runs the sampling bench's circuit again at its corner and takes the sampled value's whole error at the 8 inputs as the model's table, and ``model_agreement`` holds the model to the transistors' mean codes.
   * - R2
     - ``code`` and ``done`` changed on the same edge, so a reader capturing at the rising edge of ``done`` could read any mix of old and new bits.
     - serious
     - ``code`` is loaded at the edge that captures D0, and ``done`` rises one clock later for one clock.
     - ``adc`` bench reads ``code`` at the rising edge of ``done`` on steps between DC inputs. ``engine_bench`` checks that ``code`` is stable from one clock before every rising edge of ``done`` to the end of the frame (row ``logic_bench``), and the planted fault ``done_with_code`` raises ``done`` at the edge that loads ``code``, which that bench must catch.
   * - R3
     - A slip that leaves the trim DAC on a misspelled net lets calibration run to the full code with no effect, and every whole-circuit row still passes on nominal devices.
     - serious
     - The trim DAC meets the preamplifier outputs in one level only, ``comparator_trim``, which both the core and the calibrate bench include.
     - ``offset_calibrated_mismatch`` on 20 samples, and the planted fault ``trim_polarity_swapped`` aimed at the project row ``trim_direction`` (the threshold with a word worth about +15 mV).
   * - R4
     - With the widened reference span the 8 test inputs miss code centres, so an ideal quantizer scores anywhere up to 0.7 LSB and a small change of alpha decides ``dc_error_typical``.
     - serious
     - Each input is converted four times with offsets of -3/8, -1/8, +1/8 and +3/8 LSB and the mean code is used.
     - ``tests/test_endpoint.tcl``: an ideal quantizer at alpha 0.959 and 0.960 scores below 0.3 LSB with dither (0.21 and 0.11 LSB) and 0.43 LSB without it at 0.959. Then the ``adc`` rows.
   * - R5
     - Trim currents taken from the constant-gm bias give an input-referred step that grows 1.3 to 1.5 times from 0 to 85 C, so a column calibrated cold is off by 1.8 to 2.7 mV when hot.
     - serious
     - ``trim_reference`` forces vcm across an rppd resistor, so the step becomes a resistor ratio.
     - ``trim_reference_stability`` (``stability`` bench), and the project row ``offset_drift_hot``: samples calibrated at ss_1p14V_0C are measured at 85 C with the same word.
   * - R6
     - A synthesised engine held in reset still draws about 200 uW and passes the power row, and a dead bias passes a start-up check judged against its own final value.
     - serious
     - Power is averaged between two rising edges of ``done`` and printed only when ``ready`` is high, ``done`` comes every 14 clocks and the code is right. Start-up is judged against a fixed band around the design current.
     - ``power`` and ``startup`` benches, and the planted fault ``bias_startup_removed`` aimed at ``bias_startup``, which signoff's faults check catches (the bias stays dead without its start-up at ss_1p14V_0C). The power deck's guard is covered by case L2 below.
   * - R7
     - The quantization term used 1.6 V / 1024 instead of the converter's own LSB of 2 x span x alpha / 1024.
     - minor
     - The noise table uses 1.62 mV.
     - ``model_sndr`` at every corner. The model quantizes by itself, and its LSB of 2 x span x alpha / 1024 sets the ramp, the dBFS level and the full scale of ENOB.
   * - R8
     - The trim range falls to about 27 mV at ss_1p14V_0C.
     - minor
     - Coarse step sized for at least 30 mV at ss_1p14V_0C.
     - Project row ``trim_range`` on the ``calibrate`` bench at every corner (33.75 to 38.32 mV in the CI run of bcbb261). ``make crossed`` on the tree of a843cb1 gave 28.4 mV at ss_1p14V_85C, from decisions read before the latch had resolved; a copy of that deck reading later gave 34.73 mV. The search now reads each decision 8.5 ns after the clock edge, and ``make crossed`` on the tree of e2b1756 gave 33.05 to 42.15 mV at the eight crossings, 34.73 mV at ss_1p14V_85C. The project row ``trim_range_hot`` holds the slow corner at 85 C and 1.14 V: 34.73 mV in the CI run of 528d604, where ``trim_range`` gave 33.75 to 38.32 mV (comparator and trim DAC extracted).
   * - R9
     - The CI estimate left out the faults, the start-up runs and the build, and a power run holding reset for 10 us would take over an hour.
     - minor
     - Whole-circuit benches start from the operating point and hold reset for 3 clocks. Faults aim at short rows.
     - The table of bench times in the README. A whole CI run took 50 minutes on 8 cores, against the aim of 30, with the power bench alone at 31 minutes. With the model, its fault and the flow, the CI run of d2c311c took 60.0 minutes and 442.2 CPU-minutes, against a budget of 60 minutes and 400 CPU-minutes, and the adc bench and the power deck ran longer than a third of their time-out (``ci_budget`` in ``signoff/pending``).
   * - R10
     - A controller that drops ``trim_load`` with ``rst_n`` gets a fresh calibration instead of its stored word.
     - minor
     - ``trim_load`` and ``trim_in`` are read at the second falling edge after ``rst_n`` rises, and must be stable from one clock before ``rst_n`` rises until ``ready`` is high.
     - The ``adc`` bench loads its word this way. ``engine_bench`` drops ``trim_load`` 0, 1 and 3 clocks after ``rst_n`` rises and checks the outcome and the clock at which ``ready`` rises in each case (row ``logic_bench``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - S1
     - The adc bench converts with a nearly empty trim word, because nominal devices have almost no offset. A column that needs 15 mV of trim could see its trim sinks leave saturation while the preamplifier is fully steered, and a slow recovery of their gate line would move the next threshold by about 1.5 mV.
     - serious, if it held
     - Simulated on the comparator with its trim at a word worth about 15 mV: a full-scale decision moves the next threshold by 0.12 mV at ss_1p14V_0C (``signoff sim`` of ``trim_recovery``, schematic) and by 0.30 mV at tt_1p20V_27C in a first scratch run of the same deck, against about 1.5 mV in the estimate. The mechanism is real but small, so the design is unchanged.
     - ``trim_recovery`` bench and project row ``trim_recovery`` (at most 0.78 mV, half an LSB, at ss_1p14V_0C). ``make crossed`` on the tree of a843cb1 (extracted comparator and trim DAC) found the shift above that limit at the hot crossings, 1.094 mV at ff_1p14V_85C, 0.879 mV at ff_1p26V_85C with wcs passives and 0.850 mV at ss_1p14V_85C, so the case held when hot. Each trim gate line now has 3.76 pF of cap_cmim in place of 38 fF, and ``make crossed`` on the tree of e2b1756 gave at most 0.3125 mV at every crossing (design log). The project row ``trim_recovery_hot`` holds the slow and fast corners at 85 C and 1.14 V (0.171 and 0.278 mV in the CI run of 528d604, where ``trim_recovery`` gave 0.054 mV at ss_1p14V_0C, comparator and trim DAC extracted); the fast corner with wcs passives is held by ``make crossed`` only, as ``signoff/pending`` says.
   * - S2
     - The model would take nominal capacitor weights, which are exactly binary at every corner, so its DNL row could not see unit mismatch. The code next to mid-scale has a DNL sigma of about 16 times the unit mismatch.
     - serious
     - Held for the plan. ``cdac_array`` draws every unit as its own instance, so mismatch runs of the array give independent units. The model bench runs both arrays with the kit's capacitor mismatch section on 20 seeds at each corner, stops if two seeds give the same MSB capacitance, and prints the worst DNL and the most missing codes over the seeds.
     - Rows ``model_dnl`` and ``model_missing_codes`` of the ``model`` bench, and the planted fault ``array_plate_unit_missing`` (the weight-2 plate built from one unit), aimed at ``model_missing_codes``.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - L1
     - The calibrate bench took its noise from a ``.noise`` run of the preamplifier alone, so the StrongARM's own noise, referred to the input through a preamplifier gain of about 5, was missing from the calibration votes and from the reported comparator noise.
     - serious
     - A second ``.noise`` run holds the latch in its integration phase (clock high, both outputs held at the supply, the preamplifier outputs driven from the bench at their operating point) and senses the difference of the output currents. Its bandwidth is 1/(2T), where T is the integration time taken from a transient of the same comparator, from the clock edge until the outputs fall to half the supply. The latch part is referred to the input through the preamplifier gain and added in quadrature. The sum is labelled as an estimate of the whole comparator and sizes the search's noise source.
     - ``calibrate`` bench at every corner, figures ``noise_uv``, ``noise_preamp_uv``, ``noise_latch_uv`` and ``latch_integration_ps``.
   * - L2
     - The power deck's guard (no figure unless converting) was never tried with the engine held in reset.
     - minor
     - The copy ran the whole 2.6 us (112 CPU-minutes, on a busy machine), found no rising edge of ``done``, printed ``power_frame_clocks`` and ``power_code`` empty and "power: not converting, so no figure", and no ``power_uw``. The guard holds.
     - A scratch copy of the ``power`` deck, as ``signoff sim signoff/asatrim.toml power --corner tt_1p20V_27C`` wrote it, with ``rst_n`` held low and run by ``ngspice -b``.
   * - L3
     - The conversions ran at ``reltol=1e-3``, which was compared with ``1e-4`` on one part at tt_1p20V_27C only.
     - minor
     - Part 0 of the ``adc`` bench at ss_1p14V_0C (schematic, eight conversions of -0.752 V and -0.537 V with the word 1_00000_000000) gave 46 46 47 47 179 179 180 180 at both ``reltol=1e-3`` and ``1e-4``, and the same codes with the step allowed to grow to 2 ns, which the conversions now use. With the comparator and trim DAC extracted and the word 0_00000_010101, the same part at ``reltol=1e-3`` gave the same eight codes again. The tolerance stays at ``1e-3``. With the current tolerance raised to 100 pA, part 0 at tt_1p20V_27C gave the codes of the CI run of 0d77a53 (45 45 46 46 178 178 179 179).
     - ``ngspice -b`` on copies of that part's deck, written by ``signoff sim signoff/asatrim.toml adc --corner ss_1p14V_0C``.

Review of the built converter
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The engine bench passed an engine whose vote was broken. With the majority threshold at one vote, with only the last vote counted, or with the settling decision counted as a tenth vote, its 465 checks all passed (worst calibrated offset 0.434, 0.235 and 0.148 mV), because it judged only the word's residue against 1.56 mV and the model's noise is 150 uV.
     - serious
     - The engine bench drives ``comp`` from scripted decision patterns during calibration and compares the engine with a reference majority-of-nine search in the testbench on seeded random decision sequences.
     - ``engine_bench`` (row ``logic_bench``): scripted cases for the settling decision, four and five votes of nine and five equal votes, and 200 seeded random sequences against the reference search. A copy of the engine with a majority of one vote failed 1202 checks. The planted fault ``vote_settling_counted`` (the settling decision loaded into the count) is aimed at ``logic_bench``, and a copy with it failed 1237 checks.
   * - E2
     - The flow bench read the setup and hold slack and the route DRC count only, so a routed engine with slew, capacitance, fanout or antenna violations passed. The design log records one such state, the clock root driving 16 loads against a limit of 8.
     - serious
     - The bench reads the final report's violator list and its slew, capacitance and fanout slack, and the detailed router's last antenna check, and stops with no figure on any violation or on a missing or garbled section.
     - ``tests/test_flow.tcl`` (35 tests: each check met, at exactly zero, negative, garbled, missing and with no limit, listed violators, antenna counts before and after the last routing) and the ``flow`` bench. A copy of the tree with the clock root at 16 loads stopped the bench with no figure on ``clkbuf_0_clk/X``.
   * - E4
     - The model ran on built-in typical values when a parameter or the capacitor file was missing. A parameter file cut from 46 to 17 lines, with no ``+capacitors``, gave 60.98 dB and exit 0.
     - serious
     - Every parameter and ``+capacitors`` are mandatory, and the model stops with ``$fatal`` naming the first missing one.
     - ``tests/test_model.tcl``: a file cut to 17 lines names the 17 missing parameters, a run without ``+capacitors`` and a missing capacitor file stop, and the full files run. The engine bench loads full typical files from ``tests/cases/``.
   * - E7
     - CI took 60.0 minutes and 442.2 CPU-minutes on the developers' machine, and 102.7 minutes and 750.5 CPU-minutes on a clean clone of the same tree on another machine of this kind with nothing else running, 86 % of CI's limit of 120 minutes. The drawn blocks still to come, or a slower machine, would pass that limit.
     - serious
     - Calibration steps end at the fifth vote of either side, calibration transients stop when ``ready`` rises, the capacitor fault is aimed at a model row held at the typical corner, and the power deck is shortened. Budget of 45 minutes and 360 CPU-minutes, then 35 and 300.
     - The CI run of 87fdd06 on this machine: 110.0 minutes and 700.6 CPU-minutes, against 102.7 and 750.5 for the old tree on a machine of the same speed, with every run inside its time-out. The budget is missed and stands in ``signoff/pending`` as ``ci_budget``. The README's table of CPU time by bench and part comes from that run.
   * - E8
     - A column calibrated at 0 C read over 1.56 mV at 85 C, though documents said a cold word holds hot.
     - minor
     - Documents say a stored word applies near its calibration temperature.
     - Row ``offset_drift_hot`` (at least 19 of 20).
