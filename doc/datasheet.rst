SYLIS supply-current monitor
============================

SYLIS is a built-in supply-current monitor macro for SKY130. It senses the current in a 1.8 V supply strap through the strap's own resistance, a 1 ohm run of met5 between the supply pad and the core rail, and raises FLAG when the drop across the strap exceeds a threshold set by three static code pins. The threshold is 1 mV a code step at 27 C and is proportional to absolute temperature, so it follows the strap's own temperature coefficient and the trip current stays nearly constant. The comparator is auto-zeroed in every cycle of a 20 MHz clock, and FLAG follows a step of the strap current within two cycles. A power-down pin stops every bias current, and the macro returns to a defined state with READY low each time it wakes. A second macro, sylis_gnd, watches the ground-return strap in the same way; its chapter below gives its pins, where it differs and its figures.

The macro is built from a weak-inversion beta-multiplier reference, a resistor-string threshold DAC, an NMOS-input preamplifier with input offset storage, a second stage with output offset storage, a StrongARM latch, a phase generator, and a SystemVerilog sequencer synthesised to sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V. Tied at the pad end of the strap, so the macro's own current does not flow in the strap.
   * - VSS
     - supply
     - Ground.
   * - SENSE_P
     - analog input
     - Kelvin line to the pad end of the strap. It carries the DAC current, about 1 uA at 27 C.
   * - SENSE_N
     - analog input
     - Kelvin line to the core end of the strap. It carries no DC current.
   * - CLK
     - digital input
     - 20 MHz compare clock, 50% duty cycle.
   * - PD
     - digital input
     - Power-down, active high. Asynchronous.
   * - CODE0, CODE1, CODE2
     - digital input
     - Static threshold code, CODE2 the most significant bit. Code 0 is a zero threshold.
   * - FLAG
     - digital output
     - High while the last decision found the strap drop above the threshold. Updated on the falling edge of CLK. Low while READY is low.
   * - READY
     - digital output
     - Rises with the first valid FLAG after a wake. Low in power-down and while the bias is not running.

Operation
---------

Threshold
~~~~~~~~~

The reference makes a PTAT current of about 1 uA at 27 C, set by n*VT*ln 8 across a res_high_po resistor. The DAC passes a mirrored copy of that current through a string of seven res_high_po units of the same kind and width, and CODE selects the tap. The threshold is therefore a resistor ratio times n*VT*ln 8, close to code x 1 mV x T/300 K, and is free of the absolute sheet resistance. A replica string and tap tree put SENSE_N behind the same series resistance as the DAC tap, so ripple common to both strap ends stays common at the comparator.

Comparison cycle
~~~~~~~~~~~~~~~~

Every cycle of CLK is one auto-zero phase and one compare phase.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time from CLK rising
     - Event
   * - 0
     - The latch decides on the inputs held from the compare phase. The preamplifier's sense switches connect both input capacitors to SENSE_P, and its feedback switches close.
   * - 25 ns (CLK falls)
     - The feedback switches open and the input offset is held on the input capacitors. The sequencer registers the decision into FLAG.
   * - 30.9 to 32.6 ns
     - The second stage's reset switches open, 5.6 to 7.0 ns after the feedback switches (2.0 to 2.2 of the stages' time constants), and store the preamplifier's residue.
   * - 32.2 to 34.9 ns
     - The compare switches connect the input capacitors to the DAC tap and to SENSE_N. The preamplifier amplifies the strap drop less the threshold.
   * - 50 ns
     - Next decision.

The compare switches close 8.0 ns after CLK falls at tt, 9.9 ns at ss_cold and 7.2 ns at ff_hot, as measured on the chain by the model bench in the CI run of commit c4dbc6c. A strap step that settles on the strap before the compare switches close is seen by the next decision. A later step is decided one cycle later, so the worst latency from a step to FLAG is just under two cycles.

FLAG and READY
~~~~~~~~~~~~~~

FLAG and READY change only on the falling edge of CLK, 25 ns after the decision that they report. They are therefore stable at every rising edge of CLK. FLAG is low whenever READY is low. The macro drives both through kit cells, and both are also forced low by the macro while the bias is not running.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

While PD is high, every analog block is switched off, the start-up circuit is disabled, and the sequencer is held in reset with FLAG and READY low. The clock may run or stop in either phase.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Event
   * - PD falls
     - The reference starts. BIASOK, an internal signal, rises once the reference current passes half its value, the preamplifier has headroom and VDD is above about 1.5 V. This takes 0.38 to 0.46 us at the three corners, and 0.56 to 0.78 us at 125 C and 1.62 V over 10 mismatch samples at each of tt, ss and ff (startup bench).
   * - Reset released
     - After two rising edges of CLK with PD low and BIASOK high.
   * - Wake count
     - 64 rising edges of CLK, in which the auto-zero phase is held and the latch is kept in reset, so that no decision is made on a settling bias.
   * - First decision
     - At the rising edge that ends the first full compare phase.
   * - READY
     - Rises, together with the first FLAG, on the following falling edge, 3.75 to 3.80 us after PD falls at the three corners, and 3.90 to 4.15 us at 125 C and 1.62 V over 10 mismatch samples at each of tt, ss and ff.

A PD pulse shorter than a clock period, a supply ramp with PD low, and a later loss of the bias all reset the sequencer in the same way. On a supply ramp with PD held low, BIASOK rises between 1.48 and 1.54 V at every corner and crossing, and between 1.41 and 1.58 V over 30 mismatch samples at each of five corners and four temperatures (release bench), so READY never rises on a supply too low for the comparator chain.

Characteristics
---------------

The corners are tt (1.8 V, 27 C), ss_cold (ss transistors, res and cap high, 1.62 V, -40 C) and ff_hot (ff transistors, res and cap low, 1.98 V, 125 C). Mismatch runs use fixed seeds. The figures come from the clean-clone CI run of commit c4dbc6c on 2026-12-25. The preamplifier, stage 2, the latch and the DAC are simulated from their extracted layouts (capacitance only), and the bias block and the phase generator from their netlists with estimated junction areas and wire loads, which the table gives as the source "extracted". A range is the least and greatest value over the samples of that corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Trip point at code 4, over 4 mV x T/300 K (10 samples)
     - 0.7 to 1.4
     - 0.904 to 1.092
     - 0.889 to 1.128
     - 0.933 to 1.090
     - extracted
   * - Residual offset at code 0, mean -/+ 3 sigma (30 samples)
     - -0.5 to 0.5 mV
     - -0.275 to 0.212 mV
     - -0.283 to 0.228 mV
     - -0.346 to 0.296 mV
     - extracted
   * - Latency, step 1 mV beyond the trip point to FLAG, worst clock phase
     - 100 ns
     - 83.1 ns
     - 81.1 ns
     - 83.0 ns
     - extracted
   * - Wake, PD falling to READY with a correct first decision
     - 5 us
     - 3.75 us
     - 3.80 us
     - 3.75 us
     - extracted
   * - Wake at 125 C and 1.62 V on each corner's transistors and passives (10 samples, own row)
     - 5 us
     - 4.00 to 4.05 us
     - 4.05 to 4.15 us
     - 3.90 to 4.00 us
     - extracted
   * - Active supply current
     - 170 uA
     - 158.1 uA
     -
     -
     - extracted
   * - Power-down current, clock stopped, sequencer as kit cells
     - 5 uA
     -
     -
     - 0.098 uA
     - extracted
   * - Model trip point less transistor trip point, code 4
     - -0.3 to 0.3 mV
     - -0.0002 mV
     - -0.0005 mV
     - -0.0011 mV
     - model and extracted
   * - Wrong flags, strap current to twice the code 4 threshold and back (10 samples)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Worst trip point error, codes 0 to 7 at 27 C
     - 0.5 mV
     - 0.023 mV
     -
     -
     - extracted
   * - Phase margin, preamplifier in its auto-zero phase
     - 60 deg min.
     - 114.3 deg
     - 116.3 deg
     - 112.9 deg
     - extracted
   * - Reference start-up to within 2%
     - 2 us
     - 0.83 us
     - 0.96 us
     - 0.74 us
     - schematic (bias block)
   * - Residual offset of the drawn preamplifier alone, mean -/+ 3 sigma (30 samples)
     - -0.5 to 0.5 mV
     - -0.258 to 0.252 mV
     - -0.395 to 0.372 mV
     - -0.255 to 0.259 mV
     - preamplifier extracted, other blocks schematic
   * - Residual offset with the drawn stage 2, mean -/+ 3 sigma (30 samples)
     - -0.5 to 0.5 mV
     - -0.233 to 0.181 mV
     -
     -
     - stage 2 extracted, other blocks schematic
   * - Residual offset with the drawn latch, mean -/+ 3 sigma (30 samples)
     - -0.5 to 0.5 mV
     - -0.243 to 0.252 mV
     -
     -
     - latch extracted, other blocks schematic
   * - Worst distance of SNP - VTH from code x 1 mV, codes 0 to 7, drawn DAC
     - 0.5 mV
     - 0.031 mV
     -
     -
     - DAC extracted, other blocks schematic
   * - Residue of the drawn preamplifier alone, no mismatch
     - -0.1 to 0.1 mV (own row)
     - 0.013 mV
     - 0.008 mV
     - 0.020 mV
     - preamplifier extracted, other blocks schematic
   * - Residual offset with the drawn stage 2, no mismatch
     - -0.1 to 0.1 mV (own row)
     - -0.014 mV
     - -0.012 mV
     - -0.015 mV
     - stage 2 extracted, other blocks schematic
   * - Residual offset with the drawn latch, no mismatch
     - -0.1 to 0.1 mV (own row)
     - 0.002 mV
     - 0.023 mV
     - 0.011 mV
     - latch extracted, other blocks schematic
   * - False trips, code 1, zero strap current, 50 mV of 10 MHz common ripple (stretch)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Input noise, rms (stretch)
     - 150 uV
     - 109.5 uV
     - 93.6 uV
     - 131.6 uV
     - estimate from .noise and sampled kT/C, extracted
   * - Sequencer self-checking bench, failed checks
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Sequencer worst setup and hold slack, slow and fast Liberty, 5% derate
     - 0 ns min.
     - 1.414 and 0.169 ns
     -
     -
     - routed by the stock OpenROAD flow
   * - Sequencer routing and DRC violations
     - 0
     - 0
     -
     -
     - routed by the stock OpenROAD flow

The input noise of a clocked circuit cannot be simulated in ngspice's transient analysis. The figure is an estimate made from a .noise analysis of the preamplifier in each phase and the sampled kT/C of the input capacitors.

The macro's own supply rows, a supply ramp with PD low to the final supply and one held where BIASOK first rises, give no READY while BIASOK is low and correct first flags at every corner.

Curves
------

The curves are drawn by scripts/datasheet_plots.py (``make datasheet-plots``) from the values and run logs of signoff/sylis.toml in the clean-clone CI run of commit c4dbc6c, the run of the tables above, and from ``make sweep`` and ``make supply`` in the same clone, 2026-12-25. ``make supply`` stopped after its active bench, because the active current at ff_hot, 226.8 uA, is outside the 170 uA that the row holds at tt only, and its power-down bench was then run with the same command line. The code bench and the supply benches at corners other than their rows' own are records, not rows.

.. figure:: datasheet_threshold.png

   Threshold against die temperature for codes 1 to 7, from the model with the parameters of each corner (lines), and the transistor trip points of the code bench at that corner's temperature (dots). Records of ``make sweep``.

.. figure:: datasheet_trip.png

   Trip point at code 4 over mismatch, ten samples at each corner, with the limits.

.. figure:: datasheet_latency.png

   Latency from a strap step 1 mV beyond the part's own trip point to FLAG, against the time of the step after the previous decision. The decisions are 50 ns apart.

.. figure:: datasheet_flag_probability.png

   Flag probability at code 4 against the strap drop beyond the noise-free trip point, from the model with the estimated input noise, 400 decisions a point. Records of ``make sweep``.

.. figure:: datasheet_current.png

   Active supply current and power-down current at each corner, with their limits (dashed). Records of ``make supply``: 158.1, 115.6 and 226.8 uA active, and 0.0010, 0.0008 and 0.098 uA in power-down, at tt, ss_cold and ff_hot. The rows bind the active current at tt and the power-down current at ff_hot.

Ground-return monitor, sylis_gnd
--------------------------------

sylis_gnd watches the current that returns through a ground strap, a 1 ohm met5 run from the core's ground rail to the ground pad. The return current lifts the core's ground above the pad, and FLAG rises when that rise exceeds the code's threshold. It is the supply monitor turned over: the threshold hangs above the pad's ground instead of below the supply, the sense and compare switches are NMOS because the plates sit within millivolts of ground, and the preamplifier and stage 2 have pfet_01v8_lvt input pairs in their own n-wells, which keeps the substrate, tied to the bouncing core ground, off their bodies. The bias block, the latch, the phase generator and the sequencer are the supply monitor's own cells, and CLK, PD, CODE0 to CODE2, FLAG and READY work as described above.

Pins of sylis_gnd
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V.
   * - VSS
     - supply
     - Ground, tied at the pad end of the ground strap, so the macro's own current does not flow in the strap.
   * - SENSE_R
     - analog input
     - Kelvin line to the ground strap's pad end. It carries the DAC current, about 1 uA at 27 C, into the pad.
   * - SENSE_C
     - analog input
     - Kelvin line to the ground strap's core end. It carries no DC current.
   * - CLK, PD, CODE0 to CODE2, FLAG, READY
     - as sylis
     - As in the supply monitor.

Operation of sylis_gnd
~~~~~~~~~~~~~~~~~~~~~~

sylis_gdac mirrors IB_DAC from the bias block, turns it round in a PMOS mirror and sources it into the top of a 7-unit res_high_po string whose bottom is SENSE_R, so VTHG = SENSE_R + code x R_U x I_DAC, 1 mV a step at 27 C and PTAT, as in sylis_dac. A replica string and tap tree from SENSE_C, carrying no current, gives SNC with the same switch resistance. In auto-zero both plates of sylis_gpreamp sit on SENSE_R. In compare the p-side plate goes to SNC and the n-side plate to VTHG; both plates rise, so the pair sees the drop less the threshold, as in the supply monitor. Stage 2 stores the preamplifier's residue on its output capacitors, whose latch side is reset to VDD, so the latch sees the same input levels as in sylis. The timing of a cycle, the latency, the wake count, power-down and READY are those of sylis.

Where sylis_gnd differs from sylis:

- The threshold is above the pad's ground and the strap drop is the core ground's rise; the DAC sources its current into SENSE_R instead of sinking it from SENSE_P.
- The input pairs are PMOS (pfet_01v8_lvt, L 1 um) with their n-wells on VDD and pfet_01v8 tails; the feedback switches are transmission gates, since the stored level is 0.55 to 1.06 V.
- A PMOS pair reaches a gm/ID of about 14 where the NMOS pair of sylis has about 20, so the chain's gain A1 x A2 x s is 38 to 49 against about 68 in sylis. The residual offset holds the specification's 0.5 mV, but with less margin at ss_cold and ff_hot than the supply monitor's plan aims at.
- The active current is 149.0 uA at tt, against 158.1 uA for sylis: stage 2 runs 30 uA against the 50 uA of sylis, and the turn-round mirrors that feed the PMOS tails take back part of the difference.

Characteristics of sylis_gnd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corners are those above. The figures come from ``signoff run signoff/sylis_gnd.toml`` in the clean-clone CI run of commit c4dbc6c on 2026-12-25, which ended SIGNOFF PASS. The ground monitor's own cells, sylis_gdac, sylis_gpreamp and sylis_gstage2, are simulated from their schematics with estimated wiring, the latch from its extracted layout, and the bias block and the phase generator from their netlists; the table gives this as "schematic". The trip and latency rows are met on the schematic only until sylis_gpreamp is drawn.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Trip point at code 4, over 4 mV x T/300 K (10 samples)
     - 0.7 to 1.4
     - 0.871 to 1.034
     - 0.835 to 1.029
     - 0.909 to 1.041
     - schematic
   * - Residual offset at code 0, mean -/+ 3 sigma (30 samples)
     - -0.5 to 0.5 mV
     - -0.288 to 0.268 mV
     - -0.220 to 0.240 mV
     - -0.366 to 0.367 mV
     - schematic
   * - Latency, step 1 mV beyond the trip point to FLAG, worst clock phase
     - 100 ns
     - 83.3 ns
     - 81.2 ns
     - 83.0 ns
     - schematic
   * - Wake, PD falling to READY with a correct first decision
     - 5 us
     - 3.75 us
     - 3.80 us
     - 3.75 us
     - schematic
   * - Wake at 125 C and 1.62 V on each corner's transistors and passives (10 samples, own row)
     - 5 us
     - 4.00 to 4.05 us
     - 4.05 to 4.15 us
     - 3.90 to 4.00 us
     - schematic
   * - Active supply current
     - 170 uA
     - 149.0 uA
     -
     -
     - schematic
   * - Power-down current, clock stopped, sequencer as kit cells
     - 5 uA
     -
     -
     - 0.097 uA
     - schematic
   * - Model trip point less transistor trip point, code 4
     - -0.3 to 0.3 mV
     - -0.0005 mV
     - 0.0222 mV
     - 0.0019 mV
     - schematic
   * - Wrong flags, strap current to twice the code 4 threshold and back (10 samples)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Worst trip point error, codes 0 to 7 at 27 C
     - 0.5 mV
     - 0.231 mV
     -
     -
     - schematic
   * - Phase margin, preamplifier in its auto-zero phase
     - 60 deg min.
     - 99.5 deg
     - 99.7 deg
     - 99.3 deg
     - schematic
   * - False trips, code 1, zero strap current, 50 mV of 10 MHz ripple on both ends of the ground strap (stretch)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Input noise, rms (stretch)
     - 150 uV
     - 83.9 uV
     - 70.8 uV
     - 101.2 uV
     - schematic
   * - VDD ramped with PD low and held where BIASOK first rises: early READY, wrong first flags (own rows)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic

At the four crossings of the specification's ranges every tail keeps at least 0.25 V in operation and 0.165 V where BIASOK rises, the auto-zero loop keeps at least 96 degrees of phase margin, and the chain decides right at zero drop, at twice the threshold and at 0.1 to 5 mV from it (design notes, ground-return monitor).

Behavioural model
-----------------

model/sylis_model.sv is a real-number model of the channel for Icarus. Its threshold is the code times the DAC step at the die temperature plus the residual offset. At each latch clock it compares the mean strap drop over the compare window, plus a normal noise sample with a fixed seed, with that threshold, and the synthesisable sequencer (rtl/sylis_seq.sv) inside it gives FLAG and READY their timing. The parameters are read from a file that the model bench writes from block runs at the same corner: the DAC step and its temperature slope from sylis_bias with sylis_dac, the residual offset and the compare window from a code 0 search on the chain with sylis_phase, and the input noise from the noise estimate. The code and temperature sweeps and the flag probability are recorded in the model sweeps document.

Layout
------

The preamplifier, stage 2, the latch and the threshold DAC are drawn, and every figure marked extracted is simulated with these four cells from their extracted layouts (capacitance only). The bias block and the phase generator are simulated from their netlists, and the sequencer has been placed and routed on its own by the stock OpenROAD flow. The macro has no layout yet. Every drawn cell passes DRC in KLayout and Magic and LVS in Netgen.

.. figure:: sylis_preamp_layout.png

   The preamplifier, 63 um by 65 um (4150 um2), with its input pair, loads, switches and 1.5 pF input capacitors mirrored about the vertical axis.

.. figure:: sylis_stage2_layout.png

   Stage 2, 64 um by 42 um (2653 um2): the tail mirror and the common-centroid pair at the bottom, the two loads side by side in a guard ring, the reset switches and 0.25 pF output capacitors mirrored at the top.

.. figure:: sylis_latch_layout.png

   The latch, 19 um by 38 um (721 um2): each matched pair in two rows that swap sides, the clock device on the axis, the kit inverters and NOR gates mirrored in the top row, and the links of each net's two risers below the cell between two ground strips.

.. figure:: sylis_dac_layout.png

   The threshold DAC, 75 um by 46 um (3405 um2): string and replica units interleaved in one row with end dummies, the two tap trees above and below it, the code buffers at the left, and the sink with its dummy at the bottom.
