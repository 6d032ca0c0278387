Crossed corners
===============

The blocks of the comparator, the sampling path, the bias and the trim reference were simulated at crossings of process, supply, temperature and passives that the specification's ranges allow, beyond the three locked corners, with nominal devices. Each block's shortest benches ran once at each crossing. The runs simulated the extracted layouts of comparator, trim_dac, and the schematics of bias, bootstrap_switch, cal_switch, cdac_array, clock_buffer, dac_switch, trim_reference.

This file is written by ``tcl/corners_table.tcl`` from the run folders of these commands, a later run taking the place of an earlier one for the rows that it measures:

- ``signoff sim sweeps/crossed.toml calibrate trim_recovery sampling startup stability --corner ss_1p14V_0C,ss_1p14V_85C,ff_1p14V_85C,ff_1p26V_0C,sf_1p14V_27C,fs_1p14V_27C,ss_1p14V_0C_bcs,ff_1p26V_85C_wcs --samples 0``

Summary
-------

Each row is held to its limit at every crossing. Worst names the crossing of the worst figure, and Status is signoff's verdict over all of them, in its own words, which name the netlist "schematic" in this kind of configuration even where a cell is extracted. A row that is not measured had no run that finished.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Comparator offset after calibration, magnitude, nominal devices
     - at most 1.56
     - 0.4102
     - mV
     - ff_1p26V_85C_wcs
     - 0.0195
     - 0.4102
     - met on the schematic
   * - Comparator offset before trim, nominal devices, reported only
     - no limit
     - 0.8789
     - mV
     - ss_1p14V_0C
     - 0.5664
     - 1.3086
     - measured on the schematic (stretch)
   * - Comparator offset after calibration within 0.5 LSB, nominal devices
     - at most 0.78
     - 0.4102
     - mV
     - ff_1p26V_85C_wcs
     - 0.0195
     - 0.4102
     - met on the schematic (stretch)
   * - Comparator input-referred noise, rms, a .noise estimate, reported only
     - no limit
     - 140.3
     - uV
     - ss_1p14V_0C
     - 140.3
     - 193.3
     - measured on the schematic (stretch)
   * - Bias settling after the supply ramp, fast and slow ramps
     - at most 5
     - 0.16887
     - us
     - ss_1p14V_85C ramp_us=1
     - 0
     - 0.16887
     - met on the schematic
   * - Phase margin of the trim reference loop
     - at least 60
     - 65.216
     - deg
     - ff_1p26V_0C
     - 65.216
     - 73.459
     - met on the schematic
   * - Top-plate residue of the 8 DC inputs from a straight line, gate charge of the comparator included
     - at most 0.25
     - 0.1386
     - LSB
     - ss_1p14V_0C
     - 0.03892
     - 0.1386
     - met on the schematic
   * - Input-referred threshold shift at the full trim code, the smaller polarity
     - at least 30
     - 33.047
     - mV
     - ff_1p26V_85C_wcs
     - 33.047
     - 42.148
     - met on the schematic
   * - Threshold shift after a full-scale decision with about 15 mV of trim, the worse sign
     - at most 0.78
     - 0.3125
     - mV
     - ff_1p26V_85C_wcs
     - 0.053711
     - 0.3125
     - met on the schematic
   * - Input threshold with the trim word 1_01101_000000 (about +15 mV) after a rest, so the trim moves the threshold the way the engine expects
     - at least 10
     - 13.362
     - mV
     - ff_1p26V_85C_wcs
     - 13.362
     - 15.603
     - met on the schematic

Figures by corner
-----------------

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_1p14V_0C
     - ss_1p14V_85C
     - ff_1p14V_85C
     - ff_1p26V_0C
     - sf_1p14V_27C
     - fs_1p14V_27C
     - ss_1p14V_0C_bcs
     - ff_1p26V_85C_wcs
   * - ``offset_calibrated``
     - mV
     - 0.0586
     - 0.1758
     - 0.0195
     - 0.1367
     - 0.2148
     - 0.0195
     - 0.1367
     - 0.4102
   * - ``offset_before_trim``
     - mV
     - 0.8789
     - 0.5664
     - 1.152
     - 1.27
     - 0.8789
     - 0.957
     - 0.8008
     - 1.309
   * - ``offset_calibrated_stretch``
     - mV
     - 0.0586
     - 0.1758
     - 0.0195
     - 0.1367
     - 0.2148
     - 0.0195
     - 0.1367
     - 0.4102
   * - ``comparator_noise``
     - uV
     - 140.3
     - 168.7
     - 193.3
     - 143.5
     - 152.1
     - 153.9
     - 147.9
     - 165.2
   * - ``bias_startup ramp_us=1``
     - us
     - 0.03221
     - 0.1689
     - 0.01022
     - 0.01805
     - 0.02228
     - 0.1676
     - 0.0224
     - 0.02013
   * - ``bias_startup ramp_us=1000``
     - us
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_reference_stability``
     - deg
     - 71.57
     - 73.46
     - 69.01
     - 65.22
     - 69.47
     - 69.88
     - 67.11
     - 71.92
   * - ``sampling_error``
     - LSB
     - 0.1386
     - 0.123
     - 0.03892
     - 0.04456
     - 0.09329
     - 0.09235
     - 0.09805
     - 0.1014
   * - ``trim_range``
     - mV
     - 38.32
     - 34.73
     - 42.15
     - 36.29
     - 36.13
     - 36.29
     - 37.11
     - 33.05
   * - ``trim_recovery``
     - mV
     - 0.05371
     - 0.1709
     - 0.2783
     - 0.07324
     - 0.05371
     - 0.05859
     - 0.05371
     - 0.3125
   * - ``trim_direction``
     - mV
     - 15.6
     - 14.09
     - 14.36
     - 15.3
     - 14.79
     - 15.02
     - 15.32
     - 13.36
