Design notes
============

Each design failure met while the channel was built is kept here with its cause and fix. Figures name the bench and corner of the ``signoff sim`` run that showed them.

Channel
-------

Trip point grew with the code
   The first codes run at tt gave trip points of 0 to 7.44 mV for codes 0 to 7, a slope 6.3% above 1 mV a code, and a worst error of 0.44 mV against the 0.5 mV of the function_tt row. The DAC step itself was 1.003 mV (dac bench, tt). The VTH plate is driven through k units of the tap string and three tree switches, the SENSE_N plate through one dummy unit and three switches. The compare-switch kick on the VTH plate therefore decayed with a time constant of up to 3.1 ns against 1.2 ns, and the unsettled part still weighted the decision, so the threshold grew with the string resistance. The dummy unit was replaced by a full replica of the string and of the tap tree, carrying no current, so both plates see the same resistance and kick at every code. The codes bench at tt then gave a worst error of 0.029 mV, and the offset bench at tt with 30 samples dropped from a 3 sigma spread of -1.10 to 0.96 mV to -0.27 to 0.33 mV.

Co-simulation time reversal
   The trip bench at tt failed with "time reversal ... in Icarus Shim VPI" at every clock edge once the comparator was active. ngspice backs up by 5 to 8 ps after a rejected time step, and the shim reports any backup longer than one tick of the Verilog time precision, which was 1 ps. The sequencer and its wrapper now use a precision of 100 ps. The digital edges are placed to 100 ps, which is small against the 4 ns and 8 ns phase delays.

Control variable hid a node
   In the benches' control scripts a variable named ``ready`` hid the node vector ``ready``, so ``v(ready)[n-1]`` indexed a scalar and every trip run failed. The variable is now ``is_ready``.

Blocks
------

Latch repeated its last decision
   The NAND set-reset gates loaded the two regenerating nodes unequally depending on the stored state, so the latch kept its previous decision at small inputs. Each regenerating node now drives a kit inverter, and the set-reset latch is made of NOR gates.

Latch offset
   The first StrongARM latch had an offset sigma of about 25 mV. With its inputs reset to VDD the input pair runs at a large overdrive, where its current-factor mismatch dominates. The input pair was enlarged to W 16 um, L 1 um, the cross-coupled pairs to W 4 um, L 0.5 um, and the tail was made weaker, which gave about 4.6 mV over 10 mismatch samples at tt, from a throwaway latch deck with a 1 mV search step that is not one of the project's benches.

Feedback switch too weak
   With W 3 um the pfet_01v8_lvt feedback switch reached 3.6 kohm at the ss_cold stored level. It was widened to 6.5 um (1.23 kohm from the switch table at ss_cold).

Stage 2 output storage drifted
   At ff_hot the latch-side level held by the stage 2 reset switches leaked by about 10% over 150 ns, which gave a settled fraction above 1 (settling bench, first stage 2). The reset switches were lengthened to L 0.5 um.

Phase generator nets merged
   An internal node ``az1`` and the port ``AZ1`` were one net, because ngspice ignores case, and AZ1 only reached 0.24 V. The internal gate nodes were renamed.

AZ2 delay spread
   The AZ2 delay varied by a factor of 2.3 between ss_cold and ff_hot, because slow falling edges met restoring inverters whose threshold rises at ss. Every slow edge is now a rising one, and the restoring inverters are PMOS-heavy so that their threshold offsets the slower RC at ss. The spread fell to 1.55 (phase bench: 10.6 ns at ss_cold, 6.9 ns at ff_hot).

Phase generator leakage
   With L 0.15 um logic the phase generator leaked 2.6 uA in its held state at ff_hot. Its short devices were moved to L 0.2 um (18 nA). Both figures come from a throwaway held-state deck, not a project bench. Four pull-up devices of the AZ gates are still at L 0.15 um, which the sizing report lists.

Start-up never injected
   A long-L NMOS leaker stack gated from PD kicked the start-up sense node above the logic threshold at wake, and its distributed RC was slow. The start-up now compares two NMOS copies of the loop current against a PMOS leaker, with the sense node clamped to VDD in power-down.

No usable leaker at ss
   A single minimum NMOS leaker passed 3 to 6 uA, and the kit's ss model of W 0.42 um, L 20 um fails with "Pclm not positive" for both standard devices. Two pfet_01v8_lvt devices in series (W 0.42 um, L 20 um) are used instead, 0.3 to 1.1 uA over the corners.

False BIASOK on a supply ramp
   On a 1 us ramp the leaker is off below about 1 V, so the sense node read "running" and BIASOK rose at 1.0 to 1.3 V at ss_cold. The LVT leaker and a 140 fF gate capacitor from the sense node to VDD fixed it.

BIASOK without preamplifier headroom
   A reference that is nearly supply-independent passes half its current long before the preamplifier can work. A headroom detector, a 1 uA replica of one preamplifier half in unity feedback whose tail VDS is compared with a PTAT reference of about 0.16 V, is ANDed into BIASOK and disabled by PD. On the startup bench's 1 us ramp BIASOK now rises at VDD = 1.79 V at tt and 1.62 V at ss_cold.

False steps on mirror currents
   Trapezoidal integration put false steps of up to 7% on the bias block's output currents. Its block benches use Gear integration.

Sequencer mapped to low-power cells
   Yosys chose lpflow isolation cells, which carry extra supply pins that the cell netlist does not wire. They are excluded with ``-dont_use``.

Review runs
-----------

The runs that the design review names were made with ``make review`` on 2026-12-23 (``signoff sim`` of each bench, no mismatch), on the circuits of the first full sign-off run.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figures
   * - headroom
     - ff_hot at 1.62 V
     - stored level 0.945 V, tail VDS 0.314 V (preamplifier) and 0.308 V (stage 2), A1*A2 69.3
   * - headroom
     - ss_cold at 1.98 V
     - stored level 1.537 V, tail VDS 0.728 V and 0.720 V, A1*A2 77.8
   * - settling
     - tt, ss_cold, ff_hot
     - settled fraction s 0.947, 0.927 and 0.963, residue at AZ2 release below 0.01 uV
   * - fbswitch
     - ss_cold, tt
     - feedback switch at most 1.53 kohm and 1.16 kohm around the stored level (1.19 V and 1.26 V)
   * - chain
     - tt, ss_cold, ff_hot
     - no wrong decision at inputs down to 0.1 mV
   * - dac
     - tt, ss_cold, ff_hot
     - step 1.003, 0.788 and 1.324 mV, plate time constants at code 4 of 2.16 and 2.16 ns (VTH and SNP) at tt
   * - phase
     - tt, ss_cold, ff_hot
     - AZ2 released 8.1, 10.6 and 6.9 ns after AZ1, least break-before-make gap 0.67, 0.97 and 0.52 ns, 17.0, 15.5 and 19.3 uA
   * - bias_pd
     - ff_hot
     - bias block 6.5 nA in power-down, start-up branch 0.38 nA
   * - seq_cosim
     - tt
     - READY at 3.835 us with PD falling at 0.2 us, on the planned cycle, 0.88 CPU s per simulated us for the sequencer alone
   * - seq_gl
     - ff_hot
     - synthesised sequencer as kit cells, READY on the same cycle as the RTL, 0.054 uA of leakage with PD high
   * - ramp
     - tt, ss_cold
     - VDD ramped from 0 with PD low, to 1 V in 2 us and then at the final supply over 20 us: BIASOK at 1.13 and 1.24 V, READY 3.37 and 3.34 us later at 1.43 and 1.51 V, never before BIASOK, flags correct at twice and at half the threshold (rerun after the review runs with 0.1 ns steps)

In the first full sign-off run, with eight runs sharing the machine, the trip bench's first sample took 20.1, 22.3 and 19.0 CPU seconds per simulated microsecond in the wake count at tt, ss_cold and ff_hot, and 43.3, 43.1 and 36.2 while comparing.

Open points
-----------

First decision at a low supply (open)
   The ramp bench holds the supply where BIASOK first rises, which stands for an arbitrarily slow ramp with PD low. With the supply held, flags were wrong at every corner in the clean-clone CI run: a false flag at half the threshold at tt (held at 1.13 V) and ff_hot (1.03 V), and at ss_cold (1.26 V) the second flag at twice the threshold low and the flag at half the threshold high. On the plain ramp every flag was correct at tt, ss_cold and ff_hot, with READY at 1.43, 1.51 and 1.78 V (``signoff sim`` of the ramp bench, two-slope ramp, 0.1 ns steps).

   Two causes were found. BIASOK rises once the start-up has finished, at 1.13 V (tt), 1.24 V (ss_cold) and 1.03 V (ff_hot), and the headroom detector never holds it back on these ramps, because its PTAT reference is itself near 0 V until the loop runs. At that point the reference current is only about 30% of its final value and still depends on the supply up to about 1.4 V, so the threshold is low. In a run of the ramp bench at tt with its final supply lowered to 1.16 V, the threshold at READY was 1.42 mV against 4.0 mV and the first flag at half the nominal threshold was high. The phase generator also loses its timing at low supply: at ss_cold and 1.3 V AZ1 closed at 15.2 ns, AZ2 opened at 41.8 ns and the compare switches closed at 47.3 ns, which leaves 2.7 ns of compare (phase bench, ss_cold at 1.3 V), while the comparator chain with ideal timing decided every input there (chain bench) with tail VDS of 0.19 V (headroom run). A release condition is needed that waits for the reference to settle and tracks the logic's threshold voltages. Raising the detector's PTAT reference alone would also raise its release at ff_hot toward the 1.62 V lowest supply. The row stands on the pending list, and no attempt to meet it has been made yet.

Ramp bench time step
   The ramp bench first capped the time step at 1 ns, which was checked only on a 2 us ramp that reaches the full supply before READY. Below about 1.3 V the cap made the sequencer's counter flops race: at ss_cold the wake count came out one short, and at tt with the supply ending at 1.16 V the counter skipped its final count and READY never rose. The bench now keeps the 0.1 ns step, and to pay for it the supply ramps to 1 V in 2 us before the slow part, which keeps the release region unchanged. The held-supply figures of the first version were rerun.

Sequencer reset at time zero
   With PD high from time zero and no edge on it, the asynchronous reset of ``always_ff @(... or negedge reset_n)`` never fires in plain Icarus, so the flops stay unknown until the first clock edge. A throwaway Icarus testbench showed this, and also that a 10 ns PD pulse, PD toggled with the clock stopped high and a BIASOK collapse all reset the sequencer. Under d_cosim the outputs are correct from time zero. The reset test, which must fail on any unknown output, is not built yet, and this case must be part of it.

Phase generator margins
   At ff_hot the least break-before-make gap is 0.52 ns and AZ2 opens 6.9 ns after AZ1 (phase bench). At ss_cold the compare switches close at 38.8 ns, which leaves 11.2 ns of compare against the 15 ns of the timing plan. AZ1 and AZ1_B differ by one inverter delay. The phase generator has been run with no mismatch samples.

Input noise (stretch row)
   The noise bench at tt estimates 212 uV against the 150 uV of the stretch row. The integrated gate noise in the auto-zero phase is 202 uV, above the 93 uV of the sampled kT/C of the two input capacitors, because the loop integrates the load and switch noise over its whole bandwidth. The estimate takes the larger of the two terms and adds 66 uV of compare-phase noise over two 4 ns poles. No attempt to meet the row has been made yet.

Sizing report
   The sizing derivation (``make sizing``) finds the preamplifier's sense and compare switches and the DAC tree switches at 1.05 kohm at ss_cold, just above their 1 kohm rule, so the plate time constant is 1.05 ns. The reference's input device is at gm/ID 22.5 at tt, not in the 24 to 26 of deep weak inversion. Neither moves a row.

Bias current
   The reference and its two detectors draw about 5.6 uA against the 3 uA of the current budget, and I_REF is 0.963 uA at tt, so the mirror outputs are 4% below nominal. The active current row is met with margin (active bench, tt).
