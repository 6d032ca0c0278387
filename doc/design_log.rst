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

Sampling path and DAC
---------------------

Boost capacitor bottom plate dipped to -0.25 V at the start of tracking
   The bottom plate floated while the boost capacitor shared its charge with the switch gate, and the kick device saw 1.51 V from gate to source. The bottom plate is now released only from a delayed hold signal, and its pull-down is 5 um wide.

Cascode node of the gate discharge path reached 1.38 V at ff_1p26V_85C
   With its gate at vdd, the cascode leaked more than the gate-off device below it. The cascode gate now comes from a five-diode divider at 0.95 V (0.16 uA at ff_1p26V_85C).

Cascode bias node kicked to 1.72 V
   The step on the first cascode node coupled into the bias node. A 98 fF cap_cmim holds it.

Cascode drain to source at 1.4 to 1.5 V during gate discharge
   The lower node fell faster than the upper one. 14 fF was added on the lower node, the upper cascode was made half as wide as the lower one, and the cascode bias was raised.

Input pulled at the sampling instant, 1.0 LSB without the comparator
   The hold edge grounded the boost bottom plate and the switch well while devices gated by the boosted gate still tied them to the input. Both are now grounded only after the switch is off, and a PMOS lifts the boost switch's gate to the boosted plate as the gate falls.

Injected charge that depended on the input, 0.63 LSB without the comparator
   A slow gate fall made the split of the channel charge depend on vin. The gate-off device and its cascode became 4 um wide, and the error fell to 0.012 LSB.

MSB plate return to vcm took 23.4 ns at ss_1p14V_0C
   The vcm transmission gate has little overdrive at 0.7 V. The transmission gates became 1.5 times the width of the reference switches, and the return takes 15.8 ns.

Comparator clock edges of 138 ps at ss_1p14V_0C
   The clock buffer was undersized for the latch clock. It was upsized, and the edges are 97 ps.

Operating point failed with mismatch models
   The top plates floated at the operating point. The sampling bench starts with the calibration switch closed for 10 ns.

Sampling error of 0.45 to 0.49 LSB from the comparator
   The Miller and gate charge of the 10/0.2 um input pair is drawn from the floating top plates and is not linear when the pair is steered (0.012 LSB with the comparator removed). Each input now drives the opposite preamplifier output through a 5 fF cap_cmim, which cancels the gate-drain charge of its pair device. The sampling bench gives 0.041 LSB at tt_1p20V_27C.

Engine
------

vlnggen stopped with MODDUP
   ngspice took ``--top-module`` as its own option. The option was dropped, because Verilator finds the top module itself.

sample, cal, up and dn stayed low in co-simulation
   The vlnggen shim reads output bits with a shift on an int, so every output bit above 31 was lost. The wrapper's output was split into a 12-bit and a 32-bit vector, which keeps the node order of the instance.

d_cosim ran on with no engine
   In a deck run by hand ``$ROOT`` was not expanded, and d_cosim only printed "failed to load". The command benches write the library's full path, and every bench checks that ``ready`` rises.

Output redirection inside a control block
   ``>`` inside a ``let`` expression is taken as output redirection. Control blocks use ``gt`` and ``lt``.

Yosys reported every output as undriven
   The cell pin directions were unknown. The Liberty is read with ``read_liberty -lib`` before ``read_slang``.

One clock inverter per flip-flop
   dfflibmap gave each of the 64 falling-edge flip-flops its own clock inverter. ``opt_merge`` after dfflibmap leaves one shared inverter.

Gate-level transient far too slow
   ngspice caps the step at tstep, and ``tran 0.1n`` on the gates had not finished 2 us after 15 minutes. The gates run with ``tran 1n``.

Benches
-------

Hot threshold measured with the wrong trim word
   In the calibrate bench the loop over the threshold cases reused the variable that held the word found by the engine, so the 85 C threshold was taken at the full code (+39.9 mV). The loop variable was renamed.

Engine search too slow for the CI budget
   The search of 140 clocks took 8 minutes, because the trim DAC's 245 transistors dominate the device evaluation and the tolerance forced about 320 time points a clock. The search now runs with ``reltol=1e-3`` and a 2 ns step limit (41 s for 2 us instead of 80 s), and the thresholds of the word it finds are measured at the full tolerance of 1e-4.

Wrong polarity on one mismatch sample
   Sample 11 at ss_1p14V_0C (raw offset -3.3 mV) calibrated to the zero word and kept 3.3 mV. The top plates floated through reset and sat near 0 V, and the cal switch, sized for leakage alone, had a time constant of about 165 ns on 3.3 pF. The two plates still differed by 12 mV to 4 mV during the polarity votes, so the votes saw the settling and not the offset. The engine now holds ``cal`` high through reset, and the cal switch has wider gates and an equaliser from ``top_p`` to ``top_n``. The same sample now calibrates to 0.02 mV.

Runs stopped with "timestep too small"
   Whole-circuit runs stopped at rising clock edges, where the latch regenerates from a near-exact balance, in 2 of 23 calibrate runs and in several conversion runs. A shunt of 1 TOhm on every node removed most of them. A run at ``reltol=1e-3`` that still stops is rerun once at ``reltol=1e-4``, which went through in every case tried.

Operating point failed with the top plates held equal
   Once ``cal`` held both plates at vcm through reset, the comparator's SR latch, which holds while the clock is low, had a metastable operating point as well as its two stable ones. A rerun at ``reltol=1e-4`` failed at the operating point itself, and signoff noted that the power run's operating point needed the transient fallback. Every deck that holds the comparator now has ``.nodeset v(comp)=0``, which only picks the side the latch starts from. The next CI run had no operating-point failure.

Trim word lost in the trim-recovery deck
   The first version altered the trim sources before ``reset``, which restores the deck's own values, so the threshold came out near zero instead of about 15 mV. The deck now sets the word with its own sources and alters only the input.

Whole-circuit conversions too slow for the CI budget
   The 462 clocks of 32 conversions took about 40 minutes at ``reltol=1e-3``, and a single run at ``reltol=1e-4`` had not finished after 60 minutes. The conversions now run as four parts of two inputs each, side by side, each in its own ngspice process, at ``reltol=1e-3``. One part of eight conversions at tt_1p20V_27C was run again at ``reltol=1e-4`` (17 minutes) and gave the same eight codes.

Power deck stopped on a time step after the supply split
   With each supply group fed from its own source behind 0.1 Ohm, the power deck stopped on "timestep too small" at node vdd_pre after 0.79 us at tt_1p20V_27C, at ``reltol=1e-4`` as well as at ``1e-3``. The cause is not established: the deck with one supply and a zero-volt ammeter for each group, which it now uses, also stopped at 0.79 us at ``reltol=1e-3``, and at ``reltol=1e-4`` it was still running past that time when a 60-minute limit stopped it on a busy machine. No run of the power deck with the drawn cells has finished yet.

Latch integration time not found on the extracted comparator
   The noise deck took the end of integration from ``out_a`` falling to half the supply. With the extracted comparator the latch resolved the other way at tt_1p20V_27C, ``out_a`` returned high, and the measure failed. It now takes the lower of the two outputs.

Threshold shift after a full-scale decision too large when hot
   An earlier ``make crossed`` on the extracted comparator and trim DAC gave 1.147 mV at ff_1p14V_85C, 0.894 mV at ff_1p26V_85C with wcs passives and 0.869 mV at ss_1p14V_85C, and the run on the tree of a843cb1 gave 1.094, 0.879 and 0.850 mV, against 0.78 mV, while every cold and typical crossing stayed under 0.23 mV. The trim_recovery deck had been held at ss_1p14V_0C only, where the trim sinks have the least headroom, so the hot case was not seen. A probe of the deck at ff_1p14V_85C (comparator and trim DAC extracted, as in every run of this entry, the other blocks schematic) with the word 1_01101_000000 (threshold at rest 14.358 mV) showed the cause: the negative full-scale decision pulls ``pre_p`` to 0.12 V, and with it the drain node of the trim DAC's sinks from 0.376 to 0.12 V, so the units that are on fall into triode and couple charge through their gate capacitance into the coarse gate line ``tcoarse`` (0.268 V). Hot, the units run in weak inversion, where a few millivolts on the gate change their current by percents. ``tcoarse`` rose by 17.2 mV at 80 ns and was still 5.5 mV high at the next decision (107 ns), and ``tfine`` by 3.3 mV. The trim reference held each gate line with a 5 x 5 um cap_cmim, 38.3 fF. With the full trim_recovery deck at ff_1p14V_85C, gate-line capacitors of 40 x 40, 50 x 50 and 60 x 60 um gave shifts of 0.503, 0.278 and 0.239 mV (after the negative decision 14.861, 14.636 and 14.495 mV, after the positive one 14.089, 14.109 and 14.119 mV), each with the rest threshold unchanged at 14.358 mV. Each gate line now has a 50 x 50 um cap_cmim, 3.758 pF by an ngspice AC run. The two capacitors take 5000 um2, about 60 % of the trim DAC's area, which the trim reference's layout will have to find when it is drawn. ``make crossed`` on the tree of e2b1756 then gave 0.054 to 0.313 mV at every crossing, worst 0.3125 mV at ff_1p26V_85C with wcs passives, 0.278 mV at ff_1p14V_85C and 0.171 mV at ss_1p14V_85C, with the bias settling (at most 0.169 us), the loop's phase margin (at least 65.2 degrees) and the rest thresholds as before. The rows ``trim_recovery_hot`` in ``signoff/asatrim.toml`` hold the slow and fast corners at 85 C and 1.14 V. The fast corner with wcs passives is not a locked corner, so ``make crossed`` alone holds it.

Model and logic
---------------

Each entry is a failure met while building the real-number model, its bench and the engine's benches and flow. The block runs are ``signoff sim signoff/asatrim.toml model --corner tt_1p20V_27C`` (comparator and trim DAC extracted, the other blocks schematic).

Two seeds gave the same MSB capacitance
   The first model run stopped because seeds 5 and 14 gave the same MSB capacitance, 1.61812 pF. ngspice's ``echo`` prints six digits, and the MSB plate's mismatch (0.5 % a unit over 256 units, about 0.5 fF) is only a few steps of the sixth digit, so two of 20 seeds met. The array runs now ``print`` each capacitance, which gives eleven digits, and the check stays.

SNDR of 30.7 dB
   The first sine gave 30.7 dB with residuals of up to 24 codes that followed the slope of the sine. The bench's clock toggled every 35.714 ns at a time precision of 1 ps, so a conversion took 999.992 ns instead of 1 us, and over 4096 samples the 2007-cycle sine slipped 0.1 rad against the fit. The model and its benches now run at a time precision of 1 fs, and the same run gave 60.9 dB.

Ramp converted on every other frame
   ``done`` rises on the falling edge that starts the next frame, the edge at which ``sample`` rises. The bench waited for ``sample`` after each ``done`` and so skipped a frame a conversion. It now sets each input just after the ``done`` of the frame before.

INL printed as the last code's
   The first tt run printed ``inl_lsb = -0.0000``, because the loop that writes the curve file reused the name of the worst INL. The loop has names of its own.

Threshold that did not follow a new offset
   The engine bench set the model's offset during reset, with the trim word zero before and after, and the polarity vote still saw the old threshold, because the model took the threshold again only when the word changed. It now takes it again when the offset or the polarity step changes.

Model 0.75 LSB from the transistors at the ends of the range
   ``signoff sim signoff/asatrim.toml adc --corner tt_1p20V_27C`` gave ``model_error_lsb = 0.7500``: the model's mean codes ran from 0.75 LSB below the transistors' at -0.752 V to 0.5 LSB above at +0.752 V, a span 1.25 LSB wider. The model took alpha from a small-signal AC run (0.98246) and sampled the input with a gain of one, with only the table's bend from the end-point line. The sampling bench's own move of every plate from vcm to a reference gives alpha 0.98129, because the comparator's input capacitance changes with the top-plate voltage, and its sampled value, residue plus ideal code, is 0.26 % below the input at the ends (-0.75006 V for -0.752 V). The model now takes the sampling bench's alpha for the arrays and the whole error of the sampled value as its table, offset and gain included. Run on that adc run's inputs, word and parameter files with these two changes, the model came within 0.5 LSB of the transistors at every input.

Model 1.0 LSB from the transistors at ff_1p26V_85C
   In the CI run of cf06d0d the adc bench gave ``model_error_lsb = 1.0000`` at ff_1p26V_85C, at its limit, against 0.5000 at tt_1p20V_27C: the model's mean codes ran from 0.75 LSB above the transistors' at -0.752 V to 1.0 LSB below at +0.752 V, a span 1.75 LSB narrower. The off-state leakage of a sampling switch was ruled out (5.7 pA at ff_1p26V_85C with 0.376 V across it, about 4 aC over a conversion). The sampling bench, whose circuit the model's block runs reuse, biased the comparator's tail from an ideal 6.9 uA current into a diode, where the converter biases it from its constant-gm ``bias`` block, which gives more current at ff_1p26V_85C, and the input pair's capacitance follows the current. A copy of that run's sampling deck at ff_1p26V_85C with the ``bias`` block in place of the ideal current gave alpha 0.977939 instead of 0.979478, and 0.977941 with the trim DAC and trim reference added as well, so the trim DAC plays no part. With that alpha and that copy's table, the model came within 0.25 LSB of the transistors at ff_1p26V_85C, on the run's inputs, word and parameter files. The sampling bench now biases the comparator from the ``bias`` block, which also removes an ideal source standing in for a block of the converter.

Flow hold repair at its buffer limit
   A clock uncertainty of 0.2 ns applied to hold as well as setup made hold repair stop at its buffer limit. The SDC now gives 0.2 ns to setup and 0.05 ns to hold.

Clock root over the fanout limit
   With ``CTS_BUF_DISTANCE`` at 100 the root clock buffer drove 16 loads against the Liberty limit of 8. At 50 the routed engine has no slew, capacitance or fanout violation. The flow bench met its setup, hold and route figures in that state, so it now also fails on any listed violator, a negative slew, capacitance or fanout slack, or an antenna violation after detailed routing. A copy of the tree with ``CTS_BUF_DISTANCE`` at 100 gave ``clkbuf_0_clk/X`` with 16 loads against 8 (fanout slack -8), and the bench stopped with no figure on that violator.

Cut parameter file ran on built-in values
   A parameter file cut from 46 to 17 lines, given without ``+capacitors``, ran through calibration and conversion on the model's built-in typical values (``tests/test_model.tcl`` against the earlier model). The model now holds no values of its own. ``check_parameters`` stops with ``$fatal`` naming every parameter that no file gave, the model bench stops without ``+capacitors``, and the model stops at its first decision if the check has not passed. The engine bench loads the typical parameter and capacitor files of ``tests/cases/``.

Loaded names kept in a queue of strings
   The first completeness check kept the names read in a queue of strings. Icarus 13 printed "get_word(vvp_vector4_t) not implemented for 16vvp_queue_string", compared nothing, and let a cut file run. Each parameter now has its own flag.

Model bench counted one clock too many to ready
   The model bench read ``ready`` in the time step of the falling edge that sets it, before the update, and printed 125 for a ``ready`` that rose at the 124th edge. It now reads 1 ns after each edge.

Engine bench blind to the vote
   A copy of the engine whose majority was one vote passed every offset check of the engine bench, with residues of at most 0.479 mV, because the model's 151.5 uV of noise is small beside the 1.56 mV limit. The bench now also drives a second engine from scripted decisions and checks each calibration edge by edge against a reference search, and that copy fails 1202 checks (first: "settling decision never counted: four then five, arrangement 0: ready rose at falling edge 28, the reference search at 124").

Model's worst DNL moved with the shorter calibration
   With calibration decided at the fifth vote, the model's worst DNL at tt_1p20V_27C rose from 0.2519 LSB (CI run of d2c311c) to 0.3141 LSB on seed 12 (``signoff sim signoff/asatrim.toml model --corner tt_1p20V_27C`` on a copy of the changed tree). The shorter calibration takes fewer noise draws, so every later draw of the histogram's comparator noise moves. With the same parameter files the nine-vote engine gave seed 12 0.2207 LSB and seed 7 0.2468 LSB, where the new engine gives 0.3141 and 0.1895. Only those two seeds were compared. This is the noise realization's spread that the README's known limitations describe, and the row's limit is 0.5 LSB.

Layout
------

Each entry is a failure met while drawing the comparator and the trim DAC, found by signoff's DRC, LVS or extraction on ``make build/layout/CELL.gds``.

First DRC passed on an empty top cell
   ``magic::gencell_makecell`` left the edit window on the last generated device, so the top cell held no instances and had nothing to check. Every device cell is now generated before the top cell is loaded, and instances are placed into it by name.

rppd loads not extracted as resistors
   Magic writes no EXTBlock (111/0) over rppd and reads a resistor back only under it. The comparator script sets ``MASKHINTS_EXTBLOCK`` on the top cell, the resistor poly grown by 0.18 um. The hint is read in microns, and a first try in internal units wrote nothing.

Metal minimum area at stacked vias (M2.d, M3.d)
   Pads of 0.3 um at the stacked vias to the edge lanes were under the minimum area. Stacks use 0.4 um pads, and the short vcas riser of the trim DAC's cascode PMOS was lengthened.

Gate contacts too close in two-finger short devices (M1.b)
   Two-finger 0.13 um devices with separate gates put their gate contacts too close. The latch tail is drawn as two mirrored single-finger halves, and the SR pull-up stack is joined on its own track.

Gate via too close to the drain and source vias (M2.b)
   The generator's 0.5 um wide, 0.13 um long devices place their gate via1 0.12 um from the drain and source vias, even alone. They are drawn with ``viagate 0``, and the gate is lifted 0.4 um on Metal1 to a via of its own, with a bar as wide as the via pad to avoid a 0.145 um notch.

Preamplifier outputs unbalanced after the first extraction
   pre_p and pre_n came out at 13.9 and 14.7 fF, and out_a and out_b at 10.2 and 9.4 fF, from the order of the tracks. Tail tracks now lie on both sides of the output tracks, a ground shield runs above the input gate tracks, mirrored tracks have equal lengths, and the quad drains face each other. The outputs are now 16.08 and 15.99 fF, and 9.79 and 9.58 fF.

Polarity driver well too close to the cascode (NW.d)
   The n-well of the trim DAC's polarity drivers was 0.295 um from the polarity cascode's N+ active, against 0.31 um. The drivers moved out to 3.0 um from the centre.

Polarity driver PMOS extracted as a lateral pnp
   The vcas well was 2.0 um wide. Magic's GDS puts nBuLay under a well with an n-tap, and the kit's reader takes such a well narrower than 2.28 um as a pnpMPA. The driver wells are 2.6 um wide.

MIM landing via too close to the bottom plate (M5.b)
   The cap_cmim bottom plate reaches beyond its 5 um capacitor area, so the TopVia1 pad sat 0.2 um from it, against 0.21 um. The via moved 0.4 um further out.

Extraction that never finished
   A sign error left a driver gate line 0.02 um short of the cascode gate contact. Magic computed an infinite coupling capacitance across the gap, and ext2spice looped on it. The gate line now overlaps the contact.

Coarse bits grouped on one side
   Sorting unit pairs by distance put every t10 unit in one half of each coarse row, because the coarse rows are not centred on the array. The coarse units now follow a ruler sequence along the row, mirrored in the second coarse row, so every bit has its centroid at the centre of the array. This was found by reading the placement, not by signoff.

CI budget
---------

The numerics below were each checked once against the setting they replace, on the run named, with ``ngspice -b`` on a copy of the deck that signoff wrote. The machine ran other simulations at the same time, so the CPU times compare the two settings and are not the times of an idle run.

Calibration search with steps of up to 5 ns
   ngspice caps the transient step at the print step, so the search took at least 36 steps a clock even while nothing moved. Letting the step grow to 5 ns between clock edges was checked on the search deck at ss_1p14V_0C (nominal devices): the present setting took 597 s of CPU and found 0_00000_000001 with ``ready`` at 9.0727 us, and the new one took 396 s and found the same word at the same time. In the first whole CI run after the change, with the comparator and trim DAC extracted, three of the first five mismatch samples then stopped on "timestep too small" (at 0.39, 2.04 and 3.04 us) and were run again at ``reltol=1e-4``. The search keeps its 2 ns step.

Threshold bisection with the step capped at 50 ps
   Each bisection step is an operating point and a 10 ns transient. The step may now grow to 200 ps. On the thresholds deck at ss_1p14V_85C, all four thresholds were equal to the last bit at both settings (-0.0586, -0.0195, -34.2383 and +34.2383 mV), and the CPU time fell from 319 s to 255 s. The operating point with gmin stepping takes about half of each step, and nodesets on the bias and trim reference did not shorten it.

Timestep failures with trtol kept at 7
   ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, and ``set xtrtol=7`` keeps the usual value. On the calibrate bench's search it cut the CPU time from 597 s to 416 s with the same ``ready`` time, but the adc bench's calibration run at ss_1p14V_0C then stopped on "timestep too small" at 9.75 us (and a 1.2 us copy at 0.32 us), where the latch regenerates. Every deck keeps ngspice's own trtol.

Conversions with the step capped at 1 ns
   The conversion parts ran with the step capped at 1 ns. Part 0 of the adc bench at ss_1p14V_0C (schematic, word 1_00000_000000 from the bench's own calibration run, eight conversions of -0.752 V and -0.537 V) gave the codes 46 46 47 47 179 179 180 180 with the cap at 1 ns (1383 s of CPU), with the cap at 2 ns (1252 s) and at ``reltol=1e-4`` with the cap at 1 ns (2416 s). The conversions now let the step grow to 2 ns. With the step allowed to grow to 5 ns and trtol kept at 7, the same part stopped on "timestep too small" at 0.89 us.

Power deck numerics
   The power deck runs the engine as 297 sg13g2 cells in transistors, and takes about half an hour. At ``reltol=1e-3`` it stopped on "timestep too small" at 0.79 us (1.07 us with separate supply sources), at ``reltol=1e-3`` with the step allowed to grow to 5 ns at 0.36 us, and at ``reltol=1e-4`` with the step allowed to grow to 2 ns at 1.36 us, each time just after a falling clock edge. It keeps ``reltol=1e-4`` and a 1 ns step, which passed in the first landing's CI run. Every change tried failed, so the power run stays over a third of its 60-minute time-out.

Calibrate runs three times slower with the drawn cells
   In the first whole CI run with the comparator and trim DAC extracted, the calibrate bench's search alone took 11 to 13 minutes with eleven simulations on the 8 cores, where a whole calibrate run on the schematic had taken 5.5 to 5.8 minutes in the first landing's CI run. With the adc bench's conversion parts on top, the power deck would have kept about half a core and run into its 60-minute time-out. The command benches now run ngspice at a lower priority (``nice -n 10``), so that the decks signoff starts itself keep their cores. The drawn cells were not the main cause. On an idle machine, 30 clocks of the search deck at tt_1p20V_27C took 122 s of CPU with the extracted cells, 103 s with the schematic comparator and trim DAC, 105 s with the extracted cells less their 86 shorted dummies, and 120 s without the wiring capacitors. Device evaluation is 90 % of the transient time, and 90 of the 133 time points a clock fall in the 2.5 ns after the two clock edges. The factor of three came from the load and from the machine.

Calibrate run over its 40-minute time-out after a retry
   In the same CI run, mismatch sample 4 at ss_1p14V_0C stopped on "timestep too small" in the search at 2 ns steps as well as at 5 ns, and its rerun at ``reltol=1e-4`` was still running, 29 minutes later with eleven simulations on the cores, when the run reached the calibrate bench's 40-minute time-out. The calibrate benches now have 60 minutes.

Faster transient settings stopped on a time step
   Three settings of the whole-circuit transients were tried against the present one (gear, trtol of 1, steps of up to 2 ns, ``reltol=1e-3``). The trapezoidal rule with ``set xtrtol=7`` and 5 ns steps took 281 s of CPU instead of 468 s on the search of mismatch sample 4 at ss_1p14V_0C, which the present setting stops on at 7.108 us, and found 1_00110_010011 with ``ready`` at 9.0728 us. On eight mismatch samples at tt_1p20V_27C three of its searches stopped on "timestep too small", and so did part 0 of the adc conversions at ss_1p14V_0C, at 8.25 us. Of the same samples, gear with ``xtrtol=7`` and 5 ns steps stopped on samples 1 and 2, the trapezoidal rule with trtol of 1 and 5 ns steps on sample 2, and with ``xtrtol=3`` on samples 4 and 5, and the other runs of these three settings were stopped unfinished. A run that stops is run again, so at these rates none of them saves time, and the transients keep the present setting. The failures come 0 to 1 ns after a rising clock edge. An input band of 0.47 to 0.67 V on the bridge into the engine, in place of one threshold at half the supply, left the failure of sample 4 at the same time, and ideal resistors in place of the comparator's rppd loads moved it to the clock edge at 2.036 us, so neither is its cause. A likelier cause is the sub-picosecond time constants of the bench's small source resistors (1 Ohm supply, 50 Ohm clock, 100 Ohm controls) against gate loads, on which the trapezoidal rule rings: the copy of mismatch sample 4 at tt_1p20V_27C that stopped at 2.322 us with the trapezoidal rule, ``xtrtol=7`` and 5 ns steps went through to 2.5 us with those resistors replaced by shorts. The specification wants real source impedances, so the shorts were not kept, and a realistic load on those nodes has not been tried.

Threshold search from the expected value
   Each threshold was a bisection of 12 decisions over +-80 mV, each decision an operating point and a 10 ns transient. The search now tests the grid point nearest the expected threshold, steps away with a doubling step until the decision changes, and bisects that bracket, so for decisions that are monotonic in the input it ends in the same 39 uV cell as the bisection, in 6 to 12 decisions. The decision is read 3.5 ns after the clock edge in a 5 ns run instead of a 10 ns one. At tt_1p20V_27C, with the word of the CI run of b3aae73, the four thresholds equal that run's (+1.035, +0.254, -35.723 and +37.363 mV) after 30 decisions instead of 48, in 171 s of CPU. On mismatch samples 1 and 3 at ss_1p14V_0C the zero word and the found word equal that run's (sample 1: -2.676 and +0.020 mV, sample 3: +4.863 and +0.059 mV), and so does the hot threshold of sample 3 (-0.254 mV), each deck in 126 s of CPU. The hot threshold of sample 1 came out at -0.293 mV instead of -0.098 mV. A decision within a few cells of the threshold depends on the path by which ngspice found the operating point before it, because that operating point is only converged to within ``reltol=1e-4`` of the node voltages, about 70 uV, more than one cell: skipping the plain Newton iterations (``.option noopiter``) moved the zero word's threshold at tt_1p20V_27C from +1.035 to +0.918 mV, and a nodeset on both nodes of the SR latch did not fix the result. So a threshold carries a numerical uncertainty of about 0.2 mV with either search. ``noopiter`` (12 % less CPU) was not kept. The search has its own tests in ``tests/test_threshold.tcl``.

Trim recovery bisections with the step capped at 100 ps
   The trim recovery deck ran three bisections of 15 decisions, each an operating point and a 140 ns transient with the step capped at 100 ps. It now searches from the expected threshold as above, on the same 4.9 uV grid, and lets the step grow to 500 ps. At ss_1p14V_0C the old deck gave thresholds of 15.603, 15.7446 and 15.5591 mV (rest, after the negative and after the positive kick) and a recovery of 0.1416 mV, in 22 minutes with ten simulations on the cores. The new deck gave 15.6079, 15.7446 and 15.564 mV and 0.1367 mV in 348 s of CPU. With the step capped at 200 ps it gave the same recovery (476 s), and at 1 ns 0.1221 mV, so 500 ps is the largest cap that keeps the figure.

Shorter conversion parts
   Each conversion part ran one frame longer than needed. The done edge of a part's last conversion comes 15 clocks after its frame starts, so the part now stops one clock after it. Up to that time the deck is unchanged, so it gives the same codes, and the part is 14 of 133 clocks shorter. No separate run was made of this change. The calibrate bench's search likewise stops at clock 130 instead of 134, three clocks after ``ready``.

Dummy switches in the trim DAC
   Every dummy unit of the trim DAC was drawn as its long device and its switch, all terminals on vss. LVS drops them, but the extracted netlist keeps them, and ngspice evaluates them at every time point of every bench that holds the trim DAC. The dummies are now the long devices alone, so the extracted cell holds 245 transistors and 41 dummies instead of 82. Only the long devices need like neighbours. DRC and LVS stay clean, and the wiring capacitance is 1023.5 fF instead of 1024.2 fF (``signoff run signoff/comparator.toml --only drc,lvs,pex``).

Power deck over its 60-minute time-out with the drawn cells
   ``signoff sim`` of the power deck at tt_1p20V_27C with the drawn cells had not finished after its 60-minute time-out, with up to ten simulations on the cores. The deck holds about 4300 transistors, 3426 of them in the engine's 297 cells, and each Newton iteration took about 80 ms. Copies of the deck run to 1.5 us took 2498 s of CPU with the present setting (gear, ``reltol=1e-4``, steps of up to 1 ns) and 1686 s with the trapezoidal rule (20053 iterations instead of 31325). The trapezoidal rule with steps of up to 2 ns stopped on a time step at 1.072 us at node vdd, and at the same time at node vrefn with the supply resistor replaced by a short. Gear at ``reltol=1e-3`` with that short stopped at 0.50 us at node clk. Gear with steps of up to 2 ns and that short had not reached 1.5 us after 25 minutes of CPU. The deck now runs with the trapezoidal rule and 1 ns steps, and stops at 2.5 us instead of 2.6 us, because the second done comes at 2.43 us. The whole deck with this setting was first run in the CI run recorded in the README.

Rerun at reltol=1e-4 failed at its operating point
   In the CI run of 0d77a53 the search at ff_1p26V_85C stopped on "timestep too small" at 4.18 us in both configurations, with the trim DAC's dummy switches gone, where the CI run of b3aae73 had gone through. Its rerun at ``reltol=1e-4`` then failed at the operating point with "Too many analog/event-driven solution alternations", and the retry gave up, because it only went on after a time-step failure, so the calibrate bench failed at that corner. The first rerun now keeps the tolerance and moves the step limit from 2 to 1.9 ns, which changes the sequence of steps and costs one run instead of two, and every rerun goes on to the next when it fails in any way. On the search at ff_1p26V_85C (``signoff sim signoff/comparator.toml calibrate``) the 1.9 ns rerun went through, with the word 0_00001_000001 and an offset after calibration of 0.4492 mV. On part 1 of the adc conversions at ff_1p26V_85C, which stopped at 0.89 us, the 1.9 ns rerun stopped as well, at 8.04 us after 14 minutes, and its rerun at ``reltol=1e-4`` had not finished when this was written. So the 1.9 ns rerun does not mend every case.

Conversion parts rerun one after another
   In the same CI run, part 1 of the adc conversions at ff_1p26V_85C stopped on a time step at 0.89 us, but its rerun could start only after part 0 had ended, about half an hour later, because the bench waited for the parts in order. Each part now runs in its own process (``tcl/run_deck.tcl``) with its own reruns, so a part that stops is run again at once.


Current tolerance raised to 100 pA
   About one whole-circuit transient in eight stops with "timestep too small ... cause unrecorded" at a rising clock edge or up to 1.2 ns after it, with the step cut to 2.5e-21 s. Part 1 of the adc conversions at ff_1p26V_85C, from the CI run of 0d77a53, stops so at 0.893 us, where the clock's rising edge starts and every node is at rest, so a copy of it run to 1.2 us (97 s) served as the test case. No Newton iteration converged there at any step from 10 ps down to 2e-20 s. "Cause unrecorded" means that every node voltage and branch current passed its test and a device's own convergence test failed. The run stopped at the same time with 100 iterations a step instead of 10, with gmin at 1e-15, with the trapezoidal rule, with ``minbreak`` at 1 or 10 ps, with an input band of 0.53 to 0.73 V on the bridges into the engine, with 100 pF on the supply node, and with ``abstol`` at 10 pA or 1 nA instead of 1 pA. It went through with ``abstol`` at 100 pA, with the clock moved by 1 ps, with 20 fF on the clock node, and with ``chgtol=1e-16`` (three times the CPU time). At 100 pA the searches of mismatch sample 13 at ss_1p14V_0C (stopped at 2.036 us) and of ff_1p26V_85C (4.179 us) from the same CI run went through as well, but a copy of the search at tt_1p20V_27C with its noise draws moved onto the falling clock edge stopped at 6.537 us, and at 1 nA the ff search stopped at 7.536 us. So no setting tried removes the failures. They depend on the sequence of steps, and the reruns stay. The cause was not found.

   The whole-circuit transients of the command benches, and the trim recovery deck, now run with ``abstol=1e-10`` because it is faster: the two searches above covered 1.44 and 1.21 times as much simulated time per CPU second as at 1 pA, run side by side. The change was checked against the present setting on copies of the CI run's decks: the whole search of sample 13 found that run's word 1_00011_010001 with ``ready`` at 9.0727 us (448 s of CPU, where the CI run had needed a rerun at ``reltol=1e-4``), the search at ff_1p26V_85C found the word 0_00001_000001 of its earlier 1.9 ns rerun (400 s), part 0 of the conversions at tt_1p20V_27C gave the CI run's codes 45 45 46 46 178 178 179 179 (1001 s), and part 1 at ff_1p26V_85C went through to 8.5 us (939 s, codes 311 311 311 312 444 445 445 445). ``signoff sim signoff/comparator.toml calibrate --corner tt_1p20V_27C`` gave an offset after calibration of 0.2539 mV, and ``signoff sim signoff/asatrim.toml adc --corner tt_1p20V_27C`` gave ``ready`` after 123.77 clocks and a DC error of 0.1429 LSB, each as in the CI run. The trim recovery deck gave 15.603 mV at rest and a recovery of 0.1367 mV at ss_1p14V_0C, as before, and at ff_1p26V_0C, where it had stopped on a time step in ``make crossed``, it now gives 0.156 mV (``signoff sim sweeps/crossed.toml trim_recovery --corner ff_1p26V_0C``). The power deck keeps 1 pA: with 100 pA and the trapezoidal rule it stopped at node vdd, at 2.07 us with 1 ns steps, at 1.64 us with 2 ns steps, and at 0.93 us with ``reltol=1e-3``.

Faster settings tried again with the new tolerance
   With ``abstol=1e-10`` the trapezoidal rule with 2 ns steps still stopped on both searches above (sample 13 at 2.25 us, ff_1p26V_85C at 6.32 us), and gear with 5 ns steps stopped on the search at ff_1p26V_85C at 6.89 us. The trapezoidal rule with 5 ns steps went through both in 356 and 340 s of CPU, against 448 and 400 s, but found 0_00001_000100 at ff_1p26V_85C instead of 0_00001_000001. None of them was kept.

Conversion parts of one input each
   With four parts of two inputs, each part ran 119 clocks after the 150-clock calibration run, so the adc bench took 53 minutes at tt_1p20V_27C in the CI run of 0d77a53 and reached its time-out at ss_1p14V_0C and ff_1p26V_85C, where a part had stopped on a time step. It now runs eight parts of one input each, 63 clocks long, side by side. Each part starts again from reset with the word loaded, so the bench spends 28 clocks more a corner. ``signoff sim signoff/asatrim.toml adc --corner tt_1p20V_27C`` gave ``ready`` after 123.77 clocks and a DC error of 0.1429 LSB, as in that CI run, in 30.7 minutes and 91.6 CPU-minutes with up to 16 simulations on the cores. In the CI run of bcbb261 the bench took 32.3, 43.8 and 39.0 minutes at tt, ss and ff, none of its runs was run again, and the whole CI run took 85.3 minutes and 629.2 CPU-minutes, against 113.7 minutes and 710.6 CPU-minutes before.

Trim range read before the latch resolved, hot
   ``make crossed`` on the tree of a843cb1 (comparator and trim DAC extracted, as in every run of this entry, the other blocks schematic) gave a trim range of 28.4 mV at ss_1p14V_85C, under its 30 mV, where the crossed run before the threshold search from the expected value had given 34.65 mV. The threshold of the full positive code came out at -27.832 mV after 12 decisions, and on six of them ``comp`` stood between 0.47 and 0.88 V, against a supply of 1.14 V, when it was read 3.5 ns after the clock edge. With the full trim current the latch resolves slowly at that crossing, so the decision read at that time is not the latch's final one, and the search found the wrong cell. At the three locked corners the trim range is unchanged (36.25, 38.32 and 33.75 mV). The engine reads ``comp`` 35.7 ns after the edge, so the bench's read time is at fault, not the circuit. A copy of that run's thresholds deck with a 20 ns run a decision, read at 19.5 ns (after the 10 ns high phase of its clock, from the SR latch), gave the same zero and loaded thresholds (+0.566 and +0.176 mV), every decision at a rail, and -34.160 and +35.371 mV at the full codes, a trim range of 34.73 mV, in 157 s of CPU. The search now reads each decision at 9.5 ns in a 10 ns run, 8.5 ns after the clock edge and before the clock falls, and ``tests/test_threshold.tcl`` holds a latch that decides only 6 ns after the clock edge. ``make crossed`` on the tree of e2b1756 gave 34.727 mV at ss_1p14V_85C, the thresholds of the 20 ns copy, and 38.32 mV at ss_1p14V_0C as before. At ff_1p14V_85C it gave 42.148 mV where the 3.5 ns read had given 33.79 mV, so the early read had been wrong there as well. A copy of that thresholds deck with a 20 ns run a decision, read at 19.5 ns, gave the same four thresholds (+1.152, -0.020, -40.996 and +48.301 mV) in 128 s of CPU. The row ``trim_range_hot`` holds the slow corner at 85 C and 1.14 V.

Where the calibrate search spends its time
   The search deck of ``signoff/comparator.toml`` at tt_1p20V_27C (comparator and trim DAC extracted, the other blocks schematic), run with ``rusage all`` on an otherwise idle machine, took 389 s of wall time: 69138 Newton iterations over 21124 time points (17258 accepted, 3866 rejected) on 2601 equations. Loading the devices took 338 of the 384 s of the transient, factoring 20 s and solving 6.3 s, so device evaluation sets the cost and a faster matrix solver can save at most about 7 %. KLU (``.option klu``) failed at the operating point with a singular matrix at an internal node of an rppd load. A clock takes about 129 time points, about 45 of them in the nanosecond after each clock edge and about 2 in each 3.6 ns between edges, where the 2 ns step limit holds. The extracted comparator and trim DAC hold 334 transistors (245 in the trim DAC and 41 dummies), against about 65 in the other blocks of the deck, so the trim DAC takes about 70 % of the device evaluations. Sharing one switch between the units of each trim bit would remove 83 transistors, about 18 % of a calibrate run and 12 % of an adc run. It needs the trim DAC's schematic and layout drawn again and every trim row run again, and was not done.

Calibration run of the adc bench ended at clock 130
   The adc bench's calibration run stopped at 150 clocks, where ``ready`` rises at clock 127 and the word is read two clocks later. It now stops at 130 clocks. A copy of the tt_1p20V_27C calibration run of the CI run of bcbb261 (comparator and trim DAC extracted, the other blocks schematic) stopped at 130 clocks found the same word, 0_00000_010110, with ``ready`` at 9.072708 us, in 669 s of CPU.

Threshold decision read early and read again when unresolved
   Before the read time of the threshold search was moved (see the trim range entry above), a search that read ``comp`` at 4.5 ns and ran the decision again for 20 ns only when ``comp`` stood between the rails was tried at ss_1p14V_85C (comparator and trim DAC extracted, the other blocks schematic). It gave a trim range of 29.063 mV (-28.496 mV at the full positive code, +40.996 mV at the full negative code). An unresolved StrongARM sits in its start state, so ``comp`` is at a rail before it resolves: at the full positive code ``comp`` was about 0 V at 4.5 ns for inputs of -34.1 and -32 mV, but 1.14 V at 8 ns, and -28.5 mV gave 0.11 V at 4.5 ns. Every decision of that probe had resolved by 8 ns. A rail at the read time does not show a resolved latch, so the variant was rejected, and the search reads every decision at 9.5 ns.

Power deck stopped on a time step after the gate-line capacitors
   ``signoff sim signoff/asatrim.toml power --corner tt_1p20V_27C`` on the tree of e2b1756 (comparator and trim DAC extracted, as in every run of this entry and the next, the other blocks schematic), with 3.76 pF on each trim gate line, stopped on "timestep too small" at node vdd at 2.07 us, after 1182 s of CPU, where the CI run of bcbb261 had gone through. Copies of that deck (trapezoidal rule, 1 ns steps, ``reltol=1e-4``, 1 pA), each changed in one way and run side by side with four or five others, gave: ``xmu=0.49`` went through in 1286 s of CPU, 144.414 uW (104.803, 2.888, 2.310 and 34.414 uW by group, code 542); ``xmu=0.45`` went through in 1390 s, 144.424 uW; ``xmu=0.40`` stopped at 0.43 us; a supply resistor of 1 Ohm in place of 0.1 Ohm stopped at 1.07 us; and 100 pF on the supply node stopped at 1.29 us. The CI run of bcbb261 had given 144.529 uW. The copies also measured the frame from the first rising edge of ``sample`` to the second (0.43 to 1.43 us, the first conversion after reset): 144.697 uW with the plain rule, 144.758 uW with ``xmu=0.49`` and 144.740 uW with ``xmu=0.45``. The deck now runs with ``xmu=0.49``, a trapezoidal rule with a trace of damping. Measuring that first frame and stopping at 1.5 us would have saved about 40 % of the run, but the plan averages the power between two rising edges of ``done`` after one warm-up conversion, and the deck keeps that window. In the CI run of 528d604 the deck gave the same 144.414 uW in 22.2 minutes, and a copy of it took 1262 s of CPU on a machine that ran only ``make demo`` beside it, still over a third of its 60-minute time-out.

Faster power deck settings tried again with the damped rule
   Copies of the power deck of the CI run of 528d604 (trapezoidal rule with ``xmu=0.49``, 1 ns steps, ``reltol=1e-4``, 1 pA, 1262 s of CPU alone) were run with one change each, five side by side. ``reltol=1e-3`` stopped on a time step at node vdd at 0.86 us, ``abstol=1e-10`` at 0.57 us, both together at 0.86 us, and steps of up to 2 ns at 0.29 us. Steps of up to 1.5 ns went through, 144.446 uW against 144.414 uW, but in 1268 s of CPU, because the error control, not the step limit, sets the steps. None was kept, and the power deck stays over a third of its time-out.

Model runs four times slower than the engine
   A ramp of 2000 conversions took 1.95 s in Icarus, where the engine alone took 0.13 s for as many clocks, because the model summed nine plates in a loop at every change of ``up`` or ``dn`` and the trim bits at every decision. The plate shifts are now worked out once per parameter file and summed in one written-out expression, and the threshold only when the word changes, which brought the same ramp to 0.36 s. The codes of the two versions were not compared.

Sine stepped over the end of tracking only
   The sine bench stepped the input every 2 ns through the whole 214 ns of tracking. It now steps it over the last 80 ns, about ten time constants, because the plate forgets what came before. On seed 7 at tt_1p20V_27C (parameters of the model bench's run) the whole window gave 60.13 dB and 71.1 dB SFDR in 5.5 s of CPU, and the last 80 ns gave 60.24 dB and 72.0 dB in 3.2 s. About a quarter of the codes differ by one, because the last input step lies 1.0 ns before the hold instead of 1.3 ns, a fixed delay of a few picoseconds that the fit's phase takes up. The two SNDR figures differ by no more than the fit's own spread over 4096 samples (about 0.1 dB).

Array runs without the top-plate loads
   An AC run of both arrays with the sampling switches, cal switch and comparator on the top plates took 5.7 s of CPU a seed, almost all of it loading the transistor models, and 0.3 s without them. Each seed now runs the arrays alone. The loads were first measured once in such a run with nominal capacitors and added to every seed's parasitic, and now come from the sampling bench's alpha (see the entries on the model's distance from the transistors).

Trim step sweep at 1 mV
   The DC sweep that finds the preamplifier crossing of each trim word moved from 0.5 mV to 1 mV points. At tt_1p20V_27C the crossings of the zero word, the polarity bit, the fine LSB, the coarse MSB and the fine MSB with polarity 1 agree to within 1 nV (for example -40.2317 and -40.2323 uV for the fine LSB), The deck at 0.5 mV took 46 s with two other simulations on the cores and the one at 1 mV 69 s with ten, so the time saved was not measured. The sweep has half the points.

Tracking run with 0.1 ns steps
   The step run that measures the tracking time constant was a 120 ns transient with 0.02 ns steps, 64 s. It is now 60 ns with steps of up to 0.1 ns, 23 s with ten simulations on the cores, and gives 8.2450 ns against 8.2457 ns.

Noise draws skipped far from the threshold
   The model drew the comparator's noise at every decision, which took a quarter of its time in Icarus. A decision more than eight sigma from the threshold is now taken without a draw. On seed 1's arrays at tt_1p20V_27C (parameters of the CI run of cf06d0d) the ramp and sine of one seed took 7.2 s of CPU instead of 9.0 s. The draws left out change the noise sequence, so the figures move within their spread over noise seeds: on noise seeds 1 to 9 the worst DNL was 0.122 to 0.247 LSB before and 0.189 to 0.252 LSB after, and the worst INL 0.214 to 0.333 LSB before and 0.260 to 0.337 LSB after.

Model bench run one step after another
   In the CI run of cf06d0d the model bench took 9.4 to 10.3 minutes a corner in the spec stage, and its planted fault took 13.5 minutes, because signoff runs a fault's corners two at a time and the bench ran its block runs and its 20 seeds one after another. The noise, comparator and sampling runs now go side by side, each group in its own process, and the seeds four at a time. ``signoff sim signoff/asatrim.toml model --corner ff_1p26V_85C`` then took 2.9 minutes and 6.4 CPU-minutes on a machine that ran one other simulation, with the same parameters as that CI run's (threshold +1.230 mV, tracking 7.06 ns, noise 173.4 uV) but alpha 0.97794 from the sampling bench's new bias.

CI run of cf06d0d over its budget
   ``.ci/run`` on a clean clone of cf06d0d with an empty HOME passed, both configurations ended ``SIGNOFF PASS``, and every fault was caught, but ``make check`` took 75.5 minutes (4531 s) and 515.5 CPU-minutes (30839 s user, 92 s system), against 60 minutes and 400 CPU-minutes. The spec stage took 61.6 minutes and the faults 13.5. The CI run of 528d604 had taken 41.6 minutes and 310.2 CPU-minutes, and the parts added since (the model bench and its fault at three corners, the adc bench's parameter runs, the flow and the engine benches) come to about 60 CPU-minutes by their own run times. A copy of the power deck from this run took 1392 s of CPU on a machine that ran the model bench beside it for a few minutes, against 1262 s in the last session, so the machine was not much slower. The rest is the cost of sharing the cores: the load average stood at 15 to 20 on 8 cores while the adc bench's 24 conversion parts ran beside the power deck and the model bench, and the power deck took 32.4 minutes where it takes 23 alone. signoff starts the calibrate bench's 31 runs first, because its rows lead the specification, so the adc bench and the power deck, the two longest chains, started 18 to 24 minutes into the run.

CI run of d2c311c at its wall budget
   With the model bench's steps side by side, the noise shortcut and the sampling bench's own bias, ``.ci/run`` on a clean clone of d2c311c with an empty HOME passed with ``SIGNOFF PASS`` on both configurations and every fault caught. ``make check`` took 60.0 minutes (3599 s) and 442.2 CPU-minutes (26460 s user, 74 s system). The spec stage took 52.2 minutes and the faults 7.4 minutes (13.5 before). The model bench took 4.2 to 4.5 minutes a corner. The adc bench took 28.2 to 33.5 minutes and the power deck 27.4 minutes, both over a third of their 60-minute time-out, and both started 16 to 19 minutes into the run, behind the calibrate runs. The CPU budget of 400 minutes is missed, and the wall budget is met by one second, so a slower machine will miss it.


Calibration decided at the fifth vote
   Every calibration step counted nine votes, so calibration took 124 clocks whatever the decisions. Each step now ends at the vote that brings either count to five, which gives the same word from the same decisions. On the calibrate bench's search at tt_1p20V_27C (``signoff sim signoff/asatrim.toml calibrate --corner tt_1p20V_27C --samples 0``, comparator and trim DAC extracted, the other blocks schematic), the nine-vote engine reached ``ready`` after 123.8 clocks with the word 0_00000_010101 in 366 s of CPU, and a copy of the same deck run by ``ngspice -b`` with the new engine after 86.8 clocks with 0_00000_011000 in 294 s, with other simulations on the machine in both runs. The words differ by three fine steps, 0.1 mV, because the seeded noise source draws once a clock, so a shorter step moves every later draw. The same bench on a copy of the changed tree gave an offset after calibration of 0.137 mV, against 0.2539 mV before. The adc bench's calibration run at tt_1p20V_27C, whose transistors are silent, now reaches ``ready`` after 77.77 clocks instead of 123.77, and its conversions gave the DC error of 0.1429 LSB and the model error of 0.25 LSB of the CI run of d2c311c.

Calibration runs ran to a fixed clock
   The search and the adc bench's calibration run both ran to clock 130. They now stop at the first time point after ``ready`` crosses half the supply (ngspice ``stop when``), and the word is read at that crossing, two clocks after the engine set its last bit. The latest end is 162 clocks after reset release, past the 160 that ``ready`` may take, so a run whose ``ready`` never rises still fails on its missing measure. The adc run at tt_1p20V_27C above stopped at 5.787 us and read 0_00000_010110.

Damped trapezoidal rule on the search
   The search deck at tt_1p20V_27C with the new engine ran with ``method=trap xmu=0.49``, the setting of the power deck, in 259 s of CPU against 294 s for gear, and found the same word after 80.8 clocks instead of 86.8, its noise votes having fallen otherwise. It was not kept, because the trapezoidal settings tried earlier (above) stopped on a time step on three of eight mismatch samples, and one rerun costs more than the 12 % saved.

Capacitor fault ran the model three times
   The planted fault ``array_plate_unit_missing`` was aimed at ``model_missing_codes``, so signoff ran the model bench at all three corners for it, each about 12 CPU-minutes (12.2 at tt_1p20V_27C, 5.5 minutes of wall time). The project row ``model_missing_codes_typical`` holds the same figure at tt_1p20V_27C only, and the fault is aimed at it, so one model run shows the fault.

Conversion parts side by side
   The adc bench starts eight conversion parts at once and the model bench four seeds, beside signoff's own runs, so the cores carry more simulations than they have. Part 0 of the conversions at tt_1p20V_27C took 560 s of CPU beside up to eleven other simulations and 528 s alone, so the crowding costs about 6 % of CPU time.

adc bench heading for its time-out
   A whole ``.ci/run`` of the tree of 9b07650 on a clean clone was stopped after 34 minutes, because the adc bench could not end within its 60-minute time-out. The locked rows now lead with the power deck, the adc bench and the model, so all of them started at once, and every command bench ran its ngspice at ``nice -n 10``. The adc bench's calibration run at ff_1p26V_85C took 571 s of CPU in 1781 s, those at tt and ss had not ended after 30 minutes, and the 24 conversion parts then ran at 0.27 of a core each (36 s of CPU in 134 s), against about 530 s of CPU that a part needs on this machine. The calibrate and model runs, which can wait, shared the cores equally with the adc bench's. The adc bench now runs its calibration run at the priority of signoff's decks and every other run at ``nice -n 5``, between the decks and the other command benches at 10, so that the power deck keeps a core and the adc bench takes most of the rest while it converts. signoff runs seven benches of the converter at once and one of the analog configuration, down from eight and two, so that fewer calibrate runs start early and wait, and the model bench's time-out is 60 minutes, since its runs wait while the adc bench converts. The run also gave 571 s of CPU for the adc calibration run at ff_1p26V_85C, 10.4 CPU-minutes for the three model sampling runs and 17.1 for the 60 model seeds, and 12.8 for the six startup runs.

Analog configuration's first calibrate run near its time-out
   In the CI run of 87fdd06 the adc bench ended 51.8 minutes after it started at ss_1p14V_0C and the power deck after about 52 minutes, each within its 60-minute time-out. The analog configuration's first calibrate run (ss_1p14V_0C), which started with them at ``nice -n 10``, waited while the adc bench converted and ended after 54.8 minutes. Its runs now run at the adc bench's priority (``ASATRIM_NICE=5`` in the Makefile), which takes about one core in 25 from the conversion parts. In the same run, once the adc bench had ended, six converter benches and one analog bench left a core idle, so the converter now runs seven at once, which at the start are the power deck, the three adc runs and the three model runs. Both changes were made after that run and have not been through a whole CI run.

Model's sampling run failed on the deck's CPU time line
   Each deck now ends with ``shell tclsh $ROOT/tcl/cpu_time.tcl``, which prints the CPU time of its ngspice, because ngspice's ``rusage`` reports the wall time only. The model's block runs reuse the sampling deck in a command bench, where signoff does not put in ``$ROOT``, and ngspice stopped with "ROOT: no such variable" (``signoff sim signoff/asatrim.toml adc --corner tt_1p20V_27C``). The model's parameter runs now put in the project's root themselves.

Flow bench over a third of its time-out
   With other simulations on the machine the flow bench took 4.1 to 5.3 minutes, over a third of its 15-minute time-out. Its time-out is now 30 minutes.

Power deck over a third of its time-out
   On this machine the power deck took 2400 s at tt_1p20V_27C (ngspice's total analysis time, which is wall time, with the run holding about 99 % of a core) (``signoff sim signoff/asatrim.toml power --corner tt_1p20V_27C``, with other simulations on the machine), 144.414 uW as in the CI run of d2c311c. Released from reset a quarter clock after the operating point instead of after 3.25 clocks, and ended at 2.25 us, 35 ns after the second rising edge of ``done``, it gave 144.406 uW (104.80, 2.8875, 2.3088 and 34.41 uW by group, the same code 542 and 14 clocks a frame) in 2137 s, and 31571 Newton iterations against 34694, a count that no load changes. The operating point already holds every register of the engine in reset, so the three clocks of reset were spent on nothing. The deck keeps the trapezoidal rule with ``xmu=0.49`` and 1 ns steps. On the shortened deck, ``trtol=20`` stopped on a time step at node ``vdd`` at 1.00 us, KLU and ``reltol=1e-3`` with ``trtol=0.7`` both at 1.86 us, and gear at ``reltol=1e-3``, ``abstol=1e-10`` with steps of up to 2 ns at 1.68 us. The deck stays over a third of its 60-minute time-out.

Power deck time steps traced to the engine's clock
   The shortened power deck at ``reltol=1e-3`` with ``trtol=0.7``, which had stopped at 1.858 us, was run again by hand with every node saved from 1.835 us. It stopped at the same time point after the same number of iterations, so the failure is repeatable. Up to the falling clock edge at 1.857 us the steps were 1 ns, the step limit. After the edge the engine's inverted clock ``n__001_``, which one ``sg13g2_inv_1`` drives into the clock pins of all 64 flip-flops, rose at about 0.9 V/ns. At the last accepted point (1.858068 us) the internal ``clkneg`` of every flip-flop stood between 0.62 and 0.65 V, so 64 clock inverters were in their high-gain region at once. The next step did not converge, and no shorter step converged down to 1.25e-21 s, while the kit's OSDI resistors warned of voltages beyond their ``vmax``. As read in ngspice's source, OSDI devices have no predictor and are evaluated at the last Newton iterate, and a step that fails is retried from that iterate, so one divergent step can end the run. Node ``vdd`` is named only because it is the first unknown that the convergence test checks. The four runs of the shortened deck that stopped did so 0.85 to 0.96 ns after a clock edge.

   Counted in Newton iterations a microsecond, gear at ``reltol=1e-3`` and ``abstol=1e-10`` with steps of up to 2 ns took about 30 % fewer than the shortened deck, ``trtol=20`` about 5 % fewer, ``reltol=1e-3`` with ``trtol=0.7`` as many, and KLU about 22 % more, but each of them stopped. A longer first Newton attempt (``itl4``) was prepared and not run.

Word read at the stop fell outside the data
   In the CI run of 87fdd06 the search of the calibrate bench at ss_1p14V_0C at 85 C and 1.14 V stopped when ``ready`` rose, as it should, but ngspice then printed "Too many iterations without convergence" for the step after the stop, and every read of the word at the rising edge of ``ready`` failed with "out of interval". The run failed, and with it the row ``trim_range_hot``. The engine sets its last trim bit two clocks before ``ready``, so the word is now read one clock before that edge, clear of the last time points. The failed search deck, run again by ``ngspice -b`` with that read, stopped and printed the same message, and read the word 0_00000_001101 with ``ready`` after 84.8 clocks (334 s of CPU). ``signoff sim signoff/asatrim.toml calibrate --corner ss_1p14V_0C --samples 0`` on the mended tree then gave a trim range of 34.727 mV at 85 C and 1.14 V, and at ss_1p14V_0C itself the CI run's offset after calibration (0.1367 mV), search length (85.8 clocks) and trim range (38.32 mV).

Hot calibrate run queued last
   In the CI run of 87fdd06 the calibrate run at ss_1p14V_0C at 85 C and 1.14 V, the longest calibrate run, started 91 minutes into the run, after every other spec run had been queued, because its row came late among the project rows. Its row now leads them, so the run is queued ahead of the sampling and trim recovery decks. This change has not been through a whole CI run.
