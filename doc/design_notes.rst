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

Drawn preamplifier
------------------

The preamplifier is drawn by ``layout/sylis_preamp.py`` (``make layout``), 63 um by 65 um with the 1.5 pF capacitors. The cell is mirrored about its vertical axis. From the bottom: the substrate tap rail and the tail mirror in one diffusion with dummies at both ends, the input pair as dummy, A A B B B B A A, dummy (the end dummies have gate, source and drain on the tail and are dropped by LVS), the two loads between two dummy strips inside a p-tap guard ring, one n-well with the feedback, sense and compare switch pairs mirrored about the axis, and the two input capacitors at the top. AZ1 and AZ1_B cross the whole cell on met2, and SAZ_B and CMP_B cross the switch well, so each clock line runs over both halves alike. The extraction of ``signoff extract signoff/sylis_preamp.toml sylis_preamp`` gives these couplings to the storage nodes:

.. list-table::
   :header-rows: 1

   * - Line
     - To gp (fF)
     - To gn (fF)
   * - AZ1
     - 0.0776
     - 0.0775
   * - AZ1_B
     - 0.3284
     - 0.3284
   * - CMP_B
     - 0.0220
     - 0.0220
   * - SAZ_B
     - 0.0037
     - 0.0037

The imbalance is far below the 0.11 fF that would use the whole 0.2 mV charge budget of case 13 of the design review. The extraction also puts about 42 fF of wiring in parallel with each input capacitor, and only 9.3 fF from each plate to ground against the 120 fF that the schematic had estimated.

DRC faults while drawing
   The first drawings failed on contacts overlapping where the guard ring's horizontal and vertical tap strips crossed, on cuts 0.175 um wide because each cut edge was snapped to the 5 nm grid on its own, on pfet poly contacts 0.19 um from the p+ diffusion (licon.9 with psdm.5a asks for 0.235 um), on mcon columns reaching the ends of their met1 straps, on a tail drain via overlapping a pair source via, and on met3 pads under the minimum area. The guard ring's vertical strips now stop between the horizontal ones, cut centres are snapped before the edges are drawn, pfet poly contacts sit 0.32 um from the diffusion, the mcon columns stop 0.06 um short of the strap ends, the two straps share one via, and met3 pads are 0.5 um square. The sense switch drains first had no met1 strap to the plate bar, which LVS showed as platep split in two nets.

Junction areas
   The netlist's ad, as, pd and ps follow the drawing. The feedback nfets' drain and source strips are 0.49 um wide to line up with the pfets above them, and the two sense switches share one SENSE_P strip.

Layout fault
   The planted fault routes gp along the AZ1_B track on met3 for about 14 um on the left half only. DRC and LVS still pass. AZ1_B then couples 0.86 fF to gp against 0.33 fF to gn, and the residual offset of the preamplifier bench moves to 0.61, 0.53 and 0.74 mV at tt, ss_cold and ff_hot (``signoff sim signoff/sylis_preamp.toml preamp --samples 0`` on a patched copy), beyond the 0.5 mV limit.

Input noise
-----------

Gate noise counted twice
   The noise bench first integrated the noise of v(gp, gn) in the auto-zero phase, 202 uV at tt, and took it as the noise stored when AZ1 opens. Of that, 110 uV lay above 100 MHz and came from the plates: the sense switches' thermal noise on the plate nodes reaches the gates through C_IN, which is a short at those frequencies. Opening AZ1 holds only the voltage across the capacitors, and the compare switches then replace the plates' own noise, so that part is never held. The bench now integrates the voltage across the two input capacitors. The gates' own capacitance, about a tenth of C_IN, would weigh the plate noise by 0.1, and moves the figure by under 1% at tt. The gate density at 10 MHz, for the compare-phase term, is still read on the gates. The estimate fell from 212.2 to 129.0 uV at tt and from 252.5 to 157.3 uV at ff_hot (108.9 uV at ss_cold), so ff_hot still missed the stretch row.

Input capacitors of 1.5 pF (one attempt, kept)
   Before the preamplifier was drawn, C_IN was raised from 1 pF (22 um square) to 1.5 pF (27.4 um square), with the estimated bottom plate scaled from 120 to 180 fF. On the schematic (``signoff sim signoff/sylis.toml BENCH``), the figures moved as follows.

   .. list-table::
      :header-rows: 1

      * - Figure
        - 1 pF
        - 1.5 pF
      * - input noise estimate, tt, ss_cold, ff_hot
        - 129.0, 108.9, 157.3 uV
        - 113.7, 96.7, 137.4 uV
      * - phase margin, tt, ss_cold, ff_hot
        - 107.9 deg at tt, 106.5 deg worst in the last CI run
        - 109.7, 111.5, 108.4 deg
      * - offset_code0, tt, 30 samples, mean -/+ 3 sigma
        - -0.28 to 0.29 mV (last CI run)
        - -0.21 to 0.22 mV
      * - function_tt, worst code error
        - 0.029 mV
        - 0.025 mV
      * - latency, worst of three corners
        - 85.2 ns (last CI run)
        - 85.28 ns
      * - trip ratio at code 4, no mismatch, tt, ss_cold, ff_hot
        - 1.0041, 1.0069, 0.9995
        - 1.0041, 1.0069, 0.9995
      * - preamplifier residual offset, 3 samples a corner, sigma
        - 0.142, 0.137, 0.163 mV
        - 0.108, 0.120, 0.107 mV

   The latency moved by 0.08 ns, within the bench's 0.1 ns time step, and every other binding figure kept or gained margin, so the larger capacitors were kept. The loop's unity-gain frequency fell from 56 to 38 MHz at tt and to 29.7 MHz at ss_cold, so the 21 ns of auto-zero hold about four closed-loop time constants at ss_cold. The whole-channel rows, which include the memory of the previous input, hold with that.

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

Sizing report
   The sizing derivation (``make sizing``) finds the preamplifier's sense and compare switches and the DAC tree switches at 1.05 kohm at ss_cold, just above their 1 kohm rule, so the plate time constant is 1.05 ns. The reference's input device is at gm/ID 22.5 at tt, not in the 24 to 26 of deep weak inversion. Neither moves a row.

Bias current
   The reference and its two detectors draw about 5.6 uA against the 3 uA of the current budget, and I_REF is 0.963 uA at tt, so the mirror outputs are 4% below nominal. The active current row is met with margin (active bench, tt).
