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

Headroom detector held BIASOK low at 125 C and 1.62 V
   At 125 C and 1.62 V, with 10 mismatch samples at each of tt, ss_cold and ff_hot, the wake bench never raised READY in sample 6 at any of the three corners on either macro, and on the ground macro sample 5 at ff_hot missed its second wake (``signoff sim signoff/sylis.toml wake --corner tt,ss_cold,ff_hot --samples 10 --at temp=125 --at vdd=1.62``, and the same on signoff/sylis_gnd.toml, on the sources of commit 45a8f48, 2026-12-25). BIASOK stayed low because the headroom detector found no headroom.

   Cause. The replica of one preamplifier half ran at 1 uA from half a mirror unit, through an NMOS diode and tail 0.5 um wide and an input device of W 1 um, L 0.5 um. These narrow devices drew about 12% more than their share (load drop 0.784 V, mean of 30 samples at tt, 125 C, 1.98 V, against 0.702 V now), so the replica read the tail about 70 mV below the preamplifier's own, and their mismatch spread the drop with a sigma of 6.2% (49 mV). The comparator's offset moved the release with a sigma of 13 mV more. At 1.62 V the replica's tail stood 19 to 37 mV above the 0.21 V reference in the median of 20 samples at each of the five 125 C corners (tt, ss and ff with their own passives, ss with res and cap low, ff with res and cap high), and from -48 to +93 mV over the samples. These figures come from a scratch deck, not one of the project's benches: the bias block on the release bench's ramp and loads, printing the replica's nodes at 1.62 V and at the top of the ramp (``signoff sim`` on a scratch configuration, 20 or 30 samples).

   Fix. The replica runs at 2 uA from two whole mirror units, through a W 4 um, L 6 um diode and tail at the preamplifier tail's current density, a W 4 um, L 1 um input device at the input pair's density, and fifteen loads. The comparator's pair is W 16 um, L 2 um, with W 1 um, L 8 um loads. The 0.16 V PTAT reference is unchanged. In the same scratch deck the replica's tail reads 0.289 to 0.315 V at 1.62 V at the five 125 C corners without mismatch, where the preamplifier's tail reads 0.301 to 0.323 V (the project's headroom bench, ``signoff sim CONFIG headroom --samples 0 --at temp=125 --at vdd=1.62`` with the same scratch configuration as CONFIG, which includes signoff/sylis.toml and adds the two crossed-passive corners, 2026-12-25). The drop's sigma is 2.2%, most of it the reference current's own mismatch, which the preamplifier shares; the comparator adds 5 mV. At 1.62 V the replica's tail now stands 64 to 146 mV above the reference over 30 samples at each 125 C corner. On the release bench BIASOK rises at 1.407 to 1.576 V over 30 samples at each of the five corners and four temperatures (release at a low supply, below), and the wake rows at 125 C and 1.62 V give READY 3.90 to 4.15 us after PD falls on both macros, every first decision right. The wake bench with 10 samples also gives every first decision right and READY 3.70 to 3.85 us at -40 C and 1.62 V at tt, ss_cold, ff_hot and ss with res and cap low, and 4.00 to 4.10 us at 125 C and 1.62 V with ff and res and cap high, on both macros, and 3.60 to 3.70 us at -40 C and 1.98 V on the supply macro (``--at temp=-40 --at vdd=1.62`` and the same on signoff/review/crossings.toml and crossings_gnd.toml, 2026-12-25). It was not run with mismatch at 125 C and 1.98 V, nor at -40 C and 1.98 V on the ground macro, where BIASOK rises with the supply at least 0.4 V above its highest sampled release. The startup bench gives BIASOK 0.56 to 0.78 us after PD falls there over 10 samples a corner (``signoff sim signoff/sylis.toml startup --corner tt,ss_cold,ff_hot --samples 10 --at temp=125 --at vdd=1.62``, 2026-12-25). The bias block draws 2.1 uA more at tt (startup bench, ``signoff sim signoff/sylis.toml startup --corner tt,ss_cold,ff_hot --samples 0`` on both versions, 2026-12-25: 20.26 against 18.16 uA).

False steps on mirror currents
   Trapezoidal integration put false steps of up to 7% on the bias block's output currents. Its block benches use Gear integration.

Sequencer mapped to low-power cells
   Yosys chose lpflow isolation cells, which carry extra supply pins that the cell netlist does not wire. They are excluded with ``-dont_use``.

Review runs
-----------

The stability bench and the chain, fbswitch, headroom and settling review benches run on sylis_core, fed by sylis_bias, sylis_dac and sylis_phase, with PHASE, LCLK and PD from bench sources through resistors. The figures below come from ``signoff sim signoff/sylis.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`` on 2026-12-24, with the drawn preamplifier's extraction and 1.5 pF input capacitors, unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figures
   * - headroom
     - tt, ss_cold, ff_hot
     - stored level 1.281, 1.227 and 1.271 V, tail VDS 0.552, 0.466 and 0.587 V (preamplifier) and 0.546, 0.457 and 0.582 V (stage 2), A1*A2 75.7, 66.7 and 78.9
   * - settling
     - tt, ss_cold, ff_hot
     - settled fraction s 0.900, 0.754 and 0.948, residue at AZ2 release 5.8, 2.5 and 6.1 uV
   * - fbswitch
     - tt, ss_cold, ff_hot
     - feedback switch at most 1.12, 1.41 and 1.12 kohm around the stored level
   * - chain
     - tt, ss_cold, ff_hot
     - no wrong decision at inputs of 0.1 to 5 mV of either sign
   * - stability
     - tt, ss_cold, ff_hot
     - loop gain 10.07, 9.17 and 10.61, unity gain at 34.9, 26.0 and 44.8 MHz, phase margin 109.3, 110.8 and 108.4 deg
   * - dac
     - tt, ss_cold, ff_hot
     - step 1.003, 0.788 and 1.324 mV, plate time constants at code 4 of 2.16, 2.53 and 1.92 ns (VTH), equal on SNP within 0.01 ns
   * - phase
     - tt, ss_cold, ff_hot
     - loaded by the extracted preamplifier, stage 2 and the latch: AZ2 released 8.07, 10.64 and 6.90 ns after AZ1, compare window 14.8, 11.3 and 16.4 ns, least break-before-make gap 0.61, 0.88 and 0.47 ns, 15.3, 13.8 and 17.7 uA
   * - bias_pd
     - ff_hot
     - bias block 6.5 nA in power-down, start-up branch 0.38 nA (``make review`` of 2026-12-23)
   * - seq_cosim
     - tt
     - READY at 3.835 us with PD falling at 0.2 us, on the planned cycle, 0.88 CPU s per simulated us for the sequencer alone (``make review`` of 2026-12-23)
   * - seq_gl
     - ff_hot
     - synthesised sequencer as kit cells, READY on the same cycle as the RTL, 0.054 uA of leakage with PD high (``make review`` of 2026-12-23)

Before the five benches were moved onto the real blocks, the stability bench gave phase margins of 107.9, 109.7 and 106.5 deg, and the settling bench, with the switch lines on the timing plan's own edges, gave s of 0.947, 0.927 and 0.963. The lower settled fraction at ss_cold comes from the phase generator, which closes the compare switches at 28.8 ns there, so 11.2 ns of compare remain.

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

Residual offset of the drawn cell
   The preamplifier bench (sylis_preamp configuration) reads the output step from the end of auto-zero to the end of compare with equal plates, and divides it by the gain from a 2 mV strap step two cycles later. The locked row runs its 30 samples at every corner. ``signoff run signoff/sylis_preamp.toml`` at commit 6625f4b gave -0.332 to 0.299 mV at tt, -0.430 to 0.394 mV at ss_cold and -0.354 to 0.328 mV at ff_hot (mean -/+ 3 sigma), so ss_cold keeps 0.07 mV of margin.

DRC faults while drawing
   The first drawings failed on contacts overlapping where the guard ring's horizontal and vertical tap strips crossed, on cuts 0.175 um wide because each cut edge was snapped to the 5 nm grid on its own, on pfet poly contacts 0.19 um from the p+ diffusion (licon.9 with psdm.5a asks for 0.235 um), on mcon columns reaching the ends of their met1 straps, on a tail drain via overlapping a pair source via, and on met3 pads under the minimum area. The guard ring's vertical strips now stop between the horizontal ones, cut centres are snapped before the edges are drawn, pfet poly contacts sit 0.32 um from the diffusion, the mcon columns stop 0.06 um short of the strap ends, the two straps share one via, and met3 pads are 0.5 um square. The sense switch drains first had no met1 strap to the plate bar, which LVS showed as platep split in two nets.

Junction areas
   The netlist's ad, as, pd and ps follow the drawing. The feedback nfets' drain and source strips are 0.49 um wide to line up with the pfets above them, and the two sense switches share one SENSE_P strip.

Layout fault
   The planted fault routes gp along the AZ1_B track on met3 for about 14 um on the left half only. DRC and LVS still pass. AZ1_B then couples 0.86 fF to gp against 0.33 fF to gn, and the residual offset of the preamplifier bench moves to 0.61, 0.53 and 0.74 mV at tt, ss_cold and ff_hot (``signoff sim signoff/sylis_preamp.toml preamp --samples 0`` on a patched copy), beyond the 0.5 mV limit.

Drawn stage 2, latch and DAC
----------------------------

Stage 2, the latch and the threshold DAC are drawn by ``layout/sylis_stage2.py``, ``layout/sylis_latch.py`` and ``layout/sylis_dac.py``. The four layout scripts import their boxes, cuts, contact rows, finger rows, via stacks, MIM and poly resistor shapes from ``layout/draw.py``, and the preamplifier and stage 2 take their common tail mirror rows from ``layout/amplifier.py``. The kit's standard cells in the latch and the DAC are placed as references to the kit's own GDS, which the script reads at build time. Each cell passes DRC in KLayout and Magic and LVS in its own configuration, and signoff/sylis.toml simulates all four drawn cells from their extractions (capacitance only). The row figures below come from the clean-clone CI run of commit d73cf1b on 2026-12-24, and the couplings from ``signoff extract`` on the same drawings. A paragraph that quotes another run names it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Extracted wiring (fF)
     - Locked row, 30 samples at tt
   * - sylis_stage2
     - 82.4 x 41.5
     - 100
     - -0.257 to 0.200 mV
   * - sylis_latch
     - 19.1 x 38.2
     - 89
     - -0.229 to 0.213 mV
   * - sylis_dac
     - 74.7 x 45.6
     - 266
     - 0.079 mV worst code error (tt, no samples)

Stage 2
   The drawing follows the preamplifier. The tail mirror is the same row of fingers, the pair is dummy, A A B B B B A A, dummy, the two 76 um loads run side by side between dummy strips inside a p-tap guard ring, and the reset pfets and the 11 um output capacitors are mirrored about the vertical axis. AZ2 and AZ2_B cross the whole cell on met2. AZ2 drives no device in stage 2 and is carried across both halves as a port. The extraction gives these couplings:

   .. list-table::
      :header-rows: 1

      * - Line
        - OUTP (fF)
        - OUTN (fF)
        - dp (fF)
        - dn (fF)
      * - AZ2
        - 0.0092
        - 0.0092
        - 0.0907
        - 0.0907
      * - AZ2_B
        - 0.0693
        - 0.0693
        - 0.1270
        - 0.1270

   The bottom-plate nets dp and dn carry 8.5 and 8.3 fF to ground, where the schematic had estimated 30 fF and 5 fF of wiring each.

AZ2 coupled more to the upper load
   In the first drawing AZ2 coupled 0.455 fF to dp against 0.362 fF to dn, because its track ran nearest the upper load row and that row's strap, while AZ2 itself shielded AZ2_B. A grounded met2 strap now runs over the top side of the load ring, which makes both 0.0907 fF.

Guard ring contacts off the grid
   The side contact columns of the stage 2 guard ring were centred on half a grid step, so each snapped contact left 0.185 um gaps (ct.2 and mcon.2). The ring's top now sits 0.705 um above the last load row instead of 0.7 um.

Stage 2 layout fault
   A bench run at tt with no mismatch and a capacitor from AZ2_B to one latch input gave -0.028, -0.190, -0.500 and -0.943 mV of residual offset for 0, 1, 3 and 6 fF, about -0.155 mV per fF, so the row sees about 1.6 fF of unequal AZ2_B coupling and not a few tenths of a fF. The planted fault brings AZ2_B down from above on a met5 strap across the OUTP capacitor only. DRC and LVS still pass, AZ2_B then couples 3.00 fF to OUTP against 0.077 fF to OUTN, and the row moves to -0.746 to -0.248 mV.

Latch
   Each half of the latch mirrors the other with the p and n sides exchanged. The input pair, the nmos cross-coupled pair and the pmos cross-coupled pair are each split over two rows that swap sides, so each pair has a common centroid, and the input pair has end dummies. The clock device sits on the axis. The precharge devices, the two kit inverters and the two kit NOR gates are mirrored about the axis, with kit tap cells at both ends of the logic row and on the axis. The netlist's tail has two fingers and the cross-coupled devices four, at the same total width. The extraction gives LCLK 0.983 and 0.959 fF to op and on, 0.321 and 0.320 fF to dp and dn, and 0.0309 fF to each input. The total capacitance of op and on is 25.63 and 25.62 fF, and of dp and dn 18.79 fF each.

Latch offset at its inputs
   The latch-alone bench drives the drawn latch as stage 2 does (37 kohm source resistors, 11 um output capacitors and reset pfets to VDD on AZ2_B, clocks from sylis_phase) and searches the input difference at which DEC turns. ``make latch-alone`` runs it. On the first balanced drawing its 30 samples at tt gave a mean of -0.31 mV and a sigma of 3.86 mV, and the same bench with no mismatch -1.1 mV against 0.01 mV on the schematic. The unequal loads behind the -1.1 mV were removed later (offset at every corner, latch sides balanced), and the figures at each corner are given there.

Latch riser links
   The first extraction gave -7.7 mV of systematic offset at the latch inputs. The four met4 links that join each net's left and right risers crossed the rows at different heights and picked up different neighbours (dn to op 2.39 fF against dp to on 2.00 fF). The links now run in their own zone below the cell, in the order op, dp, dn, on between two ground strips, with every riser carried through the whole zone. The offset fell to -1.1 mV, for about 5 fF more on op and on. The same move brought LCLK to dp and dn from 0.230 and 0.213 fF to equal.

Latch layout fault
   At the latch, LCLK coupling onto op costs about 33 mV per fF, a plain load on op about 8.6 mV per fF and on dp about 6.3 mV per fF. The planted fault widens the left LCLK riser to 0.6 um on met4 over the op riser for about 26 um. DRC and LVS still pass, LCLK gains 1.16 fF to op, and the latch's own offset at tt moved from -1.1 to +22.0 mV on the first balanced drawing. The sampled row moved to 0.094 to 0.526 mV, so the fault was caught with only 0.026 mV to spare, and it now aims at the latch's own row without mismatch (CI on two cores, below). A 0.3 um riser gave +19.6 mV at the latch and would not be seen, which is what a row referred to the comparator's input allows.

DAC
   The seven string units and their seven replica units are interleaved in one row of res_high_po units (w 1.41 um, l 3.14 um, current along y), with a dummy unit at each end. The replica half is the string half turned over and moved one column, so the two tap trees are mirror images offset by one unit, and each tree's wiring to its own units is identical. The diode, the sink and the sink's dummy share one diffusion with dummies at the ends, each as two fingers of 2 um (the netlist now gives nf=2 at the same W and L), so every drain sits between two sources. The code buffers are kit inverters placed beside the array. R_REF in sylis_bias is to be drawn with its current in the same direction as the units. The extracted couplings of the buffered code lines to the string side and the replica side agree within 0.007 fF, and the code pins themselves couple to neither side. CODE0's buffered lines couple 0.063 to 0.065 fF to each odd or even tap, and code2_b and code2_t 0.053 and 0.056 fF to both VTH and SNP.

   The DAC bench (``signoff run signoff/sylis_dac.toml``) reads SNP minus VTH 1 ns before a decision, three cycles after each code is set, with zero strap current, in sylis_core fed by sylis_bias and loaded by the preamplifier's compare switches and input capacitors:

   .. list-table::
      :header-rows: 1

      * - Code
        - 0
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
      * - SNP - VTH (mV)
        - 0.0020
        - 0.9987
        - 1.9937
        - 2.9862
        - 3.9760
        - 4.9620
        - 5.9445
        - 6.9212

   The error grows about as the square of the code, to 0.079 mV at code 7. The review DAC bench, which reads the taps with the compare switches open, gives 0.9987 mV a step, so the loss appears only while the plates are connected in the compare phase. Its cause, the preamplifier's Miller current through the plate paths, is given under offset at every corner.

DAC coupling at the array
   Magic extracts coupling to about 8 um sideways. The code risers first sat 5 um from the first string unit, which gave code2_t 84 aF to tap1 against 2 aF to rep1, and the tap7 and rep7 down-runs passed through the replica tree's code lines, 0.085 against 0.028 fF from code2_b. The buffers and risers, the down-runs and the sink were moved more than 8 um from the array and the code lines, and every code track now ends the same distance past its tree.

DAC drawing faults
   The first DRC runs failed on met1 spacing between the IB_DAC pad and the diode strip, met1 area on the clamp drain, a met2 notch at the buffer jumper and licon spacing on the sink tap rail, whose contact row was centred off the 5 nm grid. The pad was moved, the strip lengthened, the jumper widened to its via pad and the rail end put on a 0.1 um grid.

DAC layout fault
   LVS compares resistor W and L, so a unit shorted, paralleled or shortened fails LVS (a dummy in parallel showed as W 2.82, a shortened body as L 2.64). LVS merges fingers and compares total width only, so the planted fault draws the diode as one 4 um finger while the sink keeps two 2 um fingers. DRC and LVS pass, the sink current falls by about 10%, code 7 reads 6.262 mV, and the row moves from 0.079 to 0.738 mV.

Netlist fault of the DAC no longer simulated
   The planted circuit fault of the models configuration swapped code0_t and code0_b on the DAC's tap tree in its netlist. Once signoff/sylis.toml simulated the DAC from its extraction, the patched netlist no longer reached any bench, and a run of that fault alone reported that no item of function_tt went from pass to fail. The circuit fault now wires CODE0 and CODE1 to the DAC in the wrong order in sylis_core, which stays a netlist, and function_tt catches it.

Plate loads of the DAC benches
   The model's DAC deck and the review DAC bench loaded each plate with an estimated 150 fF to ground, against 9.3 fF extracted on the preamplifier. Both now load the DAC with the extracted preamplifier, held in its compare phase. The model's DAC step moved from 0.99793 to 0.99869 mV and its trip error at tt stayed 0.0058 mV. The model figures come from ``signoff sim signoff/sylis.toml model --corner tt --samples 0`` before and after the change. The review bench's plate time constant at code 4 fell from 2.09 to 0.78 ns, and the time to settle within 0.1 mV from 9.5 to 5.0 ns (``signoff sim signoff/sylis.toml dac --corner tt --samples 0``, before the change with the DAC netlist already stripped of its wire estimates, and after it with the preamplifier's AZ1 lines driven through 1 kohm).

Offset spread with the drawn latch
   With all four cells drawn, the offset row at tt gives -0.383 to 0.265 mV (sigma 0.108 mV), against -0.154 to 0.202 mV (sigma 0.059 mV) with only the preamplifier drawn and -0.296 to 0.310 mV with the preamplifier and the latch drawn (``signoff sim ... offset --corner tt --samples 30`` on scratch copies of signoff/sylis.toml with fewer layout entries, 2026-12-24). The drawn latch therefore accounts for most of the wider spread. Its extraction adds about 17 fF to each of dp and dn and 24 fF to each of op and on over the schematic's estimates. The offset budget under offset at every corner separates the terms by runs.

Main job on a fresh clone
   ``make`` on a fresh clone failed with "there is no file build/gds/sylis_preamp.gds", because the channel target built the sequencer but not the layout that signoff/sylis.toml simulates. The channel and signoff targets now depend on the layouts of every drawn cell, and ``.ci/run`` runs ``make`` on its clean checkout before ``make check``.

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

Crossings
---------

Each block's shortest bench was run once at the four crossings of signoff/review/crossings.toml by ``make crossings`` on 2026-12-24, with the extracted preamplifier and 1.5 pF input capacitors (``signoff sim signoff/review/crossings.toml BENCH --corner C --samples 0``). The crossings are ss at -40 C and 1.98 V with res and cap high, ff at 125 C and 1.62 V with res and cap low, ss at -40 C and 1.62 V with res and cap low, and ff at 125 C and 1.98 V with res and cap high. The sequencer in d_cosim was also run there, and the bias block's own benches are given under the release at a low supply. The runs were made before the supply detector and the output gating were added to the bias block and the macro, except the trip run at ff, 125 C, 1.62 V, which had both. Neither change acts on these benches while the supply stays at its final value, apart from the time at which READY rises.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, -40 C, rc low
     - ff, 125 C, rc high
   * - dac: code 4 and step (mV), VTH and SNP time constants (ns)
     - 3.347, 0.837, 2.27 and 2.28
     - 5.108, 1.277, 2.06 and 2.06
     - 3.174, 0.793, 2.16 and 2.16
     - 5.289, 1.322, 2.33 and 2.34
   * - phase: AZ2 after AZ1, compare window, least gap (ns), current (uA)
     - 8.80, 14.09, 0.65, 17.4
     - 7.42, 15.42, 0.57, 13.7
     - 7.44, 14.91, 0.67, 12.7
     - 10.15, 12.87, 0.64, 19.4
   * - headroom: stored level (V), tail VDS (V), A1*A2
     - 1.554, 0.743 and 0.734, 77.2
     - 0.959, 0.327 and 0.322, 68.5
     - 1.225, 0.454 and 0.445, 59.7
     - 1.267, 0.598 and 0.594, 89.7
   * - settling: settled fraction, residue (uV)
     - 0.856, 10.2
     - 0.933, -1.0
     - 0.943, 0.8
     - 0.784, 9.5
   * - stability: loop gain, unity gain (MHz), phase margin (deg)
     - 9.87, 28.3, 108.2
     - 9.85, 40.7, 109.3
     - 8.95, 41.6, 113.6
     - 10.96, 28.5, 106.3
   * - fbswitch: stored level (V), switch at most (kohm)
     - 1.555, 0.82
     - 0.960, 1.83
     - 1.227, 1.41
     - 1.268, 1.13
   * - chain: threshold (mV), wrong decisions
     - 3.348, 0
     - 5.111, 0
     - 3.176, 0
     - 5.291, 0
   * - seq_cosim: READY (us), first flag wrong
     - 3.835, 0
     - 3.835, 0
     - 3.836, 0
     - 3.835, 0
   * - trip: trip ratio, wrong decisions
     - 1.076, 0
     - 0.964, 0
     - not run
     - not run

Every row holds at the crossings, and no block stops working. Two planned figures are missed. The settled fraction is 0.784 at ff, 125 C, 1.98 V with res and cap high, and the compare window 12.9 ns there, against 0.85 and 15 ns (see the phase generator's margins under open points). The stored level at ff, 125 C, 1.62 V, 0.959 V, stays inside the 0.89 to 1.55 V of the plan, with 0.32 V of tail VDS.

Release at a low supply
-----------------------

BIASOK also waits for a supply detector in sylis_bias. Four of the reference's PMOS mirror units (W 2 um, L 4 um) in series, with their gates grounded, work against a sink of I_REF mirrored from the loop, so the detector trips only when VDD exceeds the mirror's VSG at four times its current density. That is about 0.25 V above the supply at which the loop leaves its starved region, and at 1.5 V the reference is within 4% of its final value at every corner. The PMOS threshold falls with temperature while the PTAT current rises, so this detector alone trips between 1.41 and 1.54 V at every corner and crossing. A quarter of the sink is switched off once the detector trips, which gives 70 to 80 mV of hysteresis. The sink carries no current in power-down. The detector adds 0.8 uA of active current at tt (107.3 against 106.5 uA) and 1.25 nA of power-down leakage at ff_hot.

.. list-table::
   :header-rows: 1

   * - Case
     - BIASOK rises at
     - BIASOK falls at
   * - tt
     - 1.489 V
     - 1.406 V
   * - ss_cold
     - 1.481 V
     - 1.412 V
   * - ff_hot
     - 1.499 V
     - 1.438 V (headroom detector)
   * - ss, -40 C (``--at vdd=1.98``)
     - 1.484 V
     - 1.407 V
   * - ff, 125 C (``--at vdd=1.62``)
     - 1.498 V
     - 1.442 V (headroom detector)
   * - ss, -40 C, res and cap low
     - 1.536 V
     - 1.463 V
   * - ff, 125 C, res and cap high
     - 1.478 V (headroom detector)
     - 1.436 V (headroom detector)

The figures come from the release bench (``signoff sim signoff/sylis.toml release --corner C --samples 0``, and the last four from ``signoff sim signoff/review/crossings.toml release``), 2026-12-25, with the headroom detector as it now is (failure note on the headroom detector at 125 C and 1.62 V). The highest release, 1.536 V, lies 84 mV below the lowest supply. With 30 mismatch samples at each of these five corners and each of -40, 27, 85 and 125 C (the same benches with ``--samples 30 --at temp=-40,27,85,125 --at vdd=1.98``), BIASOK rises at 1.407 to 1.576 V, at least 44 mV below the lowest supply. Before the two detectors BIASOK rose when the start-up finished, at 1.13, 1.24 and 1.03 V (tt, ss_cold, ff_hot), with the reference at about 30% of its final value, and the phase generator left 2.7 ns of compare at ss_cold and 1.3 V. With the supply held where BIASOK now first rises, the ramp bench gives correct flags at 1.5155, 1.5005 and 1.5155 V at tt, ss_cold and ff_hot (``--at hold=1``), and the phase generator leaves 9.3 ns of compare at ss_cold and 1.5 V. On the plain ramp READY rises with correct flags at every corner, at ff_hot with 1.62 V and with the passives crossed at 1.62 V.

Held-supply sweep
   ``make ramp-sweep`` ramps VDD from 0 with PD low to a level between 1.0 and 1.6 V and holds it there. The table was printed by ``make ramp-table`` from the 21 runs of 2026-12-24 on the schematic preamplifier. A level passes when READY stays low for the whole run, or when every flag is correct. The sweep was run again on 2026-12-25 at commit 6e5149a with the ramp bench's largest step raised from 0.5 to 1 ns (gear integration): every level gave the same result, READY low up to 1.4 V at every corner, including ss_cold at 1.0 V, and correct flags after 67 cycles at 1.5 and 1.6 V.

   .. list-table::
      :header-rows: 1

      * - Held at
        - tt
        - ss_cold
        - ff_hot
      * - 1.0 V
        - READY low
        - READY read high once, before the output gate; READY low after it
        - READY low
      * - 1.1 to 1.4 V
        - READY low
        - READY low
        - READY low
      * - 1.5 V
        - flags correct, 67 cycles
        - flags correct, 67 cycles
        - flags correct, 67 cycles
      * - 1.6 V
        - flags correct, 67 cycles
        - flags correct, 67 cycles
        - flags correct, 67 cycles

READY read high at ss_cold and 1.0 V
   In the first sweep the ramp bench, which reads READY against half the final supply (0.5 V here), saw READY at 0.50001 V at 0.935 us, with VDD at 0.887 V and BIASOK at 0.027 V. At that supply the ss, -40 C logic does not switch yet and every sequencer node sits near 0.56 of VDD, while BIASOK is held low by the bias block's own gate, whose pull-down sees the full supply on its gate. FLAG and READY now leave the macro through a NOR gate with the inverse of BIASOK, so both are pulled low whenever BIASOK is low. The rerun of that case (``signoff sim signoff/sylis.toml ramp --corner ss_cold --at hold=0 --at hold_vdd=1.0``) gave no early READY, with 0.42 V the highest READY while BIASOK was low. The same bench held where BIASOK first rises at ss_cold (``--at hold=1``) still raised READY after 67 cycles with correct flags.

Detector too strong
   A single grounded-gate pfet of W 0.5 um, L 4 um against a sink of I_REF never pulled its node low, which stayed 0.2 to 0.3 V below VDD from 0.9 to 1.8 V at tt (throwaway slow-ramp deck). The narrow device was far stronger than a quarter of the W 2 um unit it had been sized from. It was replaced by four mirror units in series.

BIASOK glitch at the end of the start-up
   With the supply frozen where BIASOK first rose (ramp bench, tt, hold=1), the first detector released at 1.245 V. The detector node sits at VDD while the loop carries no current, so BIASOK rose as the start-up's sense node fell, before the sink could pull the node low. A minimum nfet gated by the start-up signal now clears the node while the start-up injects.

Ramp bench time step
   With 1 ns steps the sequencer's counter flops race. Below about 1.3 V the wake count came out one short, and at ss_cold held at 1.5 V READY never rose in 5.7 us, while with 0.25 ns steps the same case raised READY 3.35 us after BIASOK. The bench uses 0.5 ns steps and prints the number of clock cycles from BIASOK to READY (wake_cycles), which was 67 in all 34 runs that raised READY. The supply ramps to 1.2 V in 1 us and then at 0.15 V/us. The six CI runs of the bench took 2680 CPU s against 3768 s before, with other work sharing the machine.

Release threshold bench
   A slow supply ramp in the startup bench, to read the release threshold, cost 50 CPU s against 0.6 s. It was moved to a bench of its own (release), with 20 ns steps.

Model, sequencer bench and flow
-------------------------------

Sequencer reset at time zero
   With PD high from time zero and no edge on it, the asynchronous reset of ``always_ff @(... or negedge reset_n)`` never fired in plain Icarus, because the continuous assignment of reset_n settled before the flops' processes were waiting for its edge. The flops stayed unknown until the first clock edge, and the reset test counted 902 unknown outputs (``python3 scripts/logic_bench.py`` on the earlier sequencer). Under d_cosim the outputs had been correct from time zero. reset_n is now made by ``always_comb``, which runs once at time zero after every process has started, and the reset test finds no unknown output. The synthesised netlist is unchanged.

Output gating broke the ramp at ff_hot
   A first mend also gated PHASE, LCLK, FLAG and READY with reset_n. The logic benches passed, but on the ramp bench at ff_hot READY never rose. Both synchroniser flops lost their state together on one clock edge at 6.33 us, 0.1 us after the supply reached 1.98 V, with reset_n and D high, so the count started again three times. The same netlist with 0.25 ns steps, or in gear integration at 0.5 ns, raised READY after 67 cycles (throwaway copies of the run's deck, ff_hot, hold=0). The fault is in the trapezoidal integration of the kit flops at 0.5 ns steps, which the earlier netlist had escaped by chance. The reset test passes without the output gating, so the gating was left out, and the ramp bench now runs in gear integration, which also took 194 against 279 CPU s for that run.

Temperature slope of the DAC step
   The model bench first printed the DAC tap and the pad voltage separately. ngspice prints six significant digits, so each voltage near 1.8 V was known to 10 uV, against a change of about 0.2 mV of the code 7 tap drop over the 10 K of the slope. The bench now takes the difference in ngspice before printing it.

Parameters the model takes
   The model decides on the mean strap drop over the compare window against the threshold, so it needs no gain of the chain. The latch offset over the chain's gain is already part of the residual offset that the code 0 search measures on the transistors.

Code bench away from 27 C
   The code bench searches each code within 1 mV of code x 1 mV, so at ff_hot codes 5 to 7 fell outside it (``make sweep``). Its windows now scale by the deck parameter window, 1 in the code row's own run, which ``make sweep`` sets to T/300 K at the other corners.

Stock flow's DRC deck
   The platform's KLayout DRC deck asks for four threads. flow/run.sh runs a copy of it with one thread, since CI shares the machine with the simulations, and fails if the copy has no thread line to set.

Ground-return monitor
---------------------

sylis_gnd is sylis turned over: sylis_gdac hangs the threshold above the ground pad, sylis_gpreamp and sylis_gstage2 have pfet_01v8_lvt input pairs in their own n-wells with res_high_po loads to ground, and the bias block, the drawn latch, the phase generator and the sequencer are the supply macro's. Both tops share spice/sylis_control.spice, the sequencer with its buffers and output gating, whose sequencer view is the co-simulated RTL or the kit cells, whichever file a bench includes. The review figures below are from ``signoff sim signoff/sylis_gnd.toml BENCH --corner C --samples 0`` at the three corners and ``signoff sim signoff/review/crossings_gnd.toml BENCH --corner C --samples 0`` at the four crossings, on the schematics of the ground macro's own cells with the drawn latch extracted, 2026-12-25, with the final sizes. The row figures are from ``signoff run signoff/sylis_gnd.toml`` on the same sources, 2026-12-25, unless they say otherwise.

Benches of both macros
   Each bench's control script is in benches/lib and serves both macros; a bench of either is a short deck of its netlist, its strap and the nodes the script reads. The strap includes make a node ``sdrop``, the strap drop as the benches read it (pad end above core end in strap.inc, core ground above the ground pad in gstrap.inc). A first run read ``v(drop)``, which a control vector of the same name hid, as in the note on ``ready`` above, and every trip search failed with index warnings; the node is named ``sdrop`` for that reason. Where a script reads the two plates it takes their sources from the deck (plate_p and plate_n: VTH and SNP in sylis, SNC and VTHG in sylis_gnd), so the threshold and the plate step have one formula for both. The supply macro's trip ratio at tt was 0.98776 before and after the move.

Sign of the ground preamplifier (design review case 20)
   The compare switches take VTHG to the n-side plate and SNC to the p-side plate. The chain bench, which now ends with a zero strap drop and with twice the threshold after its seven decisions at +/-0.3, +/-1, +/-5 and +0.1 mV around the code 4 threshold, gives all nine decisions right at tt, ss_cold and ff_hot and at the four crossings: FLAG low at zero drop and high at twice the threshold. On a copy with tests/faults/gpreamp_threshold_on_p_plate.patch applied, which puts the threshold back on the p-side plate as in sylis_preamp, the chain bench at tt gets all nine wrong, and the fault fails gnd_function_tt in the sign-off run.

Headroom and release (design review cases 18 and 19)
   Both PMOS pairs have their n-wells on VDD (see the sizing below). The headroom bench gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - stored level, V
        - preamplifier tail VDS, V
        - stage 2 tail VDS, V
        - BIASOK rises at, V
        - tail VDS there, preamplifier / stage 2, V
      * - tt
        - 0.749
        - 0.452
        - 0.407
        - 1.490
        - 0.234 / 0.193
      * - ss_cold
        - 0.552
        - 0.313
        - 0.278
        - 1.482
        - 0.212 / 0.179
      * - ff_hot
        - 1.046
        - 0.536
        - 0.478
        - 1.499
        - 0.219 / 0.171
      * - ss, -40 C, 1.98 V, res and cap high
        - 0.615
        - 0.557
        - 0.521
        - 1.484
        - 0.212 / 0.179
      * - ff, 125 C, 1.62 V, res and cap low
        - 0.964
        - 0.309
        - 0.253
        - 1.498
        - 0.219 / 0.171
      * - ss, -40 C, 1.62 V, res and cap low
        - 0.551
        - 0.301
        - 0.264
        - 1.536
        - 0.234 / 0.199
      * - ff, 125 C, 1.98 V, res and cap high
        - 1.055
        - 0.546
        - 0.492
        - 1.478
        - 0.212 / 0.166

   The tail VDS in the compare phase differs from the auto-zero value by less than 6 mV. The release columns are from the release bench of benches/gnd, a 30 us ramp of VDD with PD low that prints each tail VDS when BIASOK rises, run with the bias block as it now is (``signoff sim signoff/sylis_gnd.toml release`` and the same on signoff/review/crossings_gnd.toml, ``--samples 0``, 2026-12-25). The other columns were not rerun with it, since the detector does not bear on them. Every tail keeps at least 0.15 V where BIASOK rises, the least being stage 2's 0.166 V at ff, 125 C with res and cap high, so no PMOS replica is ANDed into BIASOK. The ramp rows held where BIASOK first rises pass at the three corners.

Feedback switch of the ground preamplifier
   The stored level of the ground preamplifier is 0.55 V at ss_cold and 0.96 to 1.06 V at ff, 125 C, where the NMOS switch of the first cut, W 1.5 um with its body at ground, has a VGS of only 0.57 V at 1.62 V: 400 kohm in a small deck of the switch alone, against the 2 kohm of the plan. A transmission gate replaced it, with a pfet_01v8_lvt on AZ1_B in its well on VDD, as in sylis_preamp. At W 1.5 um (NMOS) and 4 um (PMOS) the fbswitch bench of benches/gnd, which sweeps a second preamplifier's switch on the channel's own AZ1 lines, gave 5.13 kohm within 0.1 V of the stored level at ss_cold and 2.66 kohm at ff, 125 C, 1.62 V. At 4 um and 6 um it gives 0.85, 1.46 and 0.86 kohm at tt, ss_cold and ff_hot, and at most 1.60 kohm at the crossings (ff, 125 C, 1.62 V). The settled fraction and the offset moved by little: s 0.754 to 0.749 at ss_cold with the gate.

Gain and settling of the pmos chain (design review cases 21 and 31)
   The first sizes followed the plan's first figures: 40 uA in the preamplifier with W 120 um, L 1 um at about 0.17 uA/um and 0.7 V of load drop, and stage 2 at 30 uA with W 80 um, L 0.5 um and 0.6 V. The settling bench gave A1*A2 of only 36, 34 and 29 at tt, ss_cold and ff_hot (the plan needs about 70), and s of 0.886, 0.754 and 0.936. A1 is measured from the plate step, so it holds the input coupling C_IN over C_IN plus the pair's gate capacitance, about 0.8 here against 0.93 in sylis, and stage 2 at L 0.5 um has gm/gds of only about 25. Six more sizings were then run with the settling and headroom benches at the three corners:

   .. list-table::
      :header-rows: 1

      * - Sizing
        - A1, tt / ss_cold / ff_hot
        - A1*A2
        - s
        - A1*A2*s
      * - first
        - 6.82 / 6.67 / 5.93
        - 35.9 / 33.8 / 29.2
        - 0.886 / 0.754 / 0.936
        - 31.8 / 25.5 / 27.3
      * - A: preamplifier drop 0.8 V, stage 2 L 0.75 um with 0.5 pF output capacitors
        - 7.60 / 7.44 / 6.51
        - 48.3 / 43.8 / 44.2
        - 0.758 / 0.609 / 0.832
        - 36.6 / 26.7 / 36.8
      * - B: preamplifier 60 uA, W 180 um, 26.7 kohm; stage 2 W 60 um, L 0.5 um
        - 6.96 / 6.94 / 5.81
        - 39.1 / 37.3 / 33.6
        - 0.929 / 0.809 / 0.965
        - 36.3 / 30.2 / 32.4
      * - C: B with the preamplifier pair at L 0.5 um, stage 2 drop 0.75 V
        - 6.25 / 6.27 / 4.04
        - 39.7 / 38.8 / 21.4
        - 0.984 / 0.915 / 0.999
        - 39.1 / 35.5 / 21.4
      * - D: B with stage 2 at W 40 um, L 1 um and 0.7 V
        - 6.96 / 6.94 / 5.81
        - 48.3 / 47.0 / 40.0
        - 0.857 / 0.712 / 0.918
        - 41.4 / 33.5 / 36.7
      * - E: D with stage 2 at 45 uA and W 60 um
        - 6.96 / 6.94 / 5.81
        - 48.2 / 47.0 / 39.9
        - 0.811 / 0.678 / 0.878
        - 39.1 / 31.9 / 35.0
      * - F (kept): D with both pairs' n-wells on VDD instead of on their tails, and the feedback transmission gate
        - 7.45 / 7.24 / 7.18
        - 54.2 / 50.7 / 53.0
        - 0.892 / 0.749 / 0.927
        - 48.3 / 38.0 / 49.1

   E shows that the preamplifier's output, loaded by stage 2's gate and its Miller capacitance, is the slow pole, and C that a short preamplifier pair buys speed but loses A1 at ff_hot. In D the pair's VSD in auto-zero, which equals its VSG since gate and drain are joined, was too small at ff_hot for saturation: A1 5.81 there. With the n-wells on VDD the body effect raises the VSG by about 0.14 V at ff_hot, and A1 rises to 7.18 for about 0.1 V less tail VDS (table above). The offset row with D at ff_hot was -0.51 to 0.57 mV (sigma 0.18 mV, 30 samples, full sign-off run of D), outside the 0.5 mV; with F it is -0.393 to 0.417 mV (sigma 0.135 mV). F is kept. A1*A2*s stays at 38.0 to 49.1 against the aim of 60, s is 0.749 at ss_cold against 0.85, and at the crossings s is 0.705 at ff, 125 C, 1.98 V with res and cap high (A1*A2*s 38.9 to 56.0 at the four crossings). The ground macro therefore holds the specification's 0.5 mV and not the 0.30 mV aim, as the plan allows below A1*A2*s of 60, and signoff/pending keeps the settling figures as an open row with these seven sizings as its attempts.

   The settling bench now also prints A1*A2, A1*A2*s and the AZ2 delay counted in the preamplifier's output time constant, taken as the time from the compare switches closing to 63% of the preamplifier's final output step. With time constants of 6.44, 6.50 and 6.56 ns at tt, ss_cold and ff_hot, AZ2 opens 1.25, 1.64 and 1.05 of them after AZ1, and 1.07 to 1.48 at the crossings, against the two of the plan. The same measure gives 1.63 time constants of 5.01 ns for the supply macro at tt (settling bench of signoff/sylis.toml). The residue of the release alone, with no plate step, stays below 0.4 uV at the input at every corner and crossing, so the early AZ2 costs no offset that the bench can see.

Threshold step of sylis_gdac
   The code bench at tt gives a step of 0.966 mV a code and a worst code error of 0.263 mV, against 0.055 mV in sylis. At the operating point with code 7 the bias block's IB_DAC is 0.963 uA and the turn-round sources 0.981 uA, 1.8% more, through the longer VSD of its output device; sylis_dac's sink, whose drain sits near VDD, gains a few percent more than that, and the unit resistance was set with it. The row is met at 0.263 mV against 0.5 mV; the transient step, 1.6% below the operating point's, is not yet explained.

Pmos chain resized for gain and bandwidth (design review case 31)
   A1 is the share of the plate step that reaches the gates times the gain from the gates to the drains. With the pair at W 180, L 1 (about 0.40 pF of gate at tt and 0.51 pF hot) only 0.77 of the plate step reached the gates at tt and 0.70 at ff, 125 C, 1.62 V, and the preamplifier's output, loaded by stage 2's gate and Miller capacitance and its own drains, was the slow pole. The load drop cannot rise much, because at the 1.44 V release at ff, 125 C with res and cap high the preamplifier's tail had only 0.221 V, and stage 2's drop is held by its pair's VSD at ff, 125 C, 1.62 V. The preamplifier's pair was therefore moved to W 100, L 0.75 (a third of the gate capacitance, gm/ID 15 at 26 uA, A1 held although gm/gds falls from 56 to 35) and its load to 27.5 kohm. Stage 2 was first resized too, to W 60, L 0.75 with 52 kohm and 1 pF output capacitors, which raised A1*A2 to 62.6, 56.7 and 62.9 at tt, ss_cold and ff_hot with the old phases. With the retimed phases that stage 2 widened the offset row at ff_hot to -0.475 to 0.597 mV, beyond the 0.5 mV limit, and the variants gave at ff_hot (``signoff sim signoff/sylis_gnd.toml offset --corner ff_hot --samples 30``): both cells as before -0.364 to 0.465 mV, the old preamplifier with the new stage 2 -0.487 to 0.607 mV, the new stage 2 with its 0.5 pF capacitors -0.464 to 0.588 mV, a W 135 preamplifier pair with the new stage 2 -0.474 to 0.595 mV, and the new preamplifier with the old stage 2 -0.334 to 0.427 mV. The new stage 2 pair is therefore the cause, and stage 2 keeps W 40, L 1, 46.7 kohm and 0.5 pF. Both cells with the old sizes missed s at ff, 125 C, 1.98 V with res and cap high (0.789). The input capacitors stay at 1.5 pF and the sense and compare switches at W 3 (2 pF and W 4 were tried with the new pair). The turn-rounds follow the bias block's new outputs: the preamplifier's pmos diode is two 4.5 um fingers at 5 uA and its tail twenty-four (60 uA), stage 2's diode two fingers at 5 uA and its tail twelve (30 uA). About 25 sizings were run before on scratch copies with the old phases at tt, ss_cold and two hot crossings, each changing only the sizes named:

   .. list-table::
      :header-rows: 1

      * - Trial
        - A1*A2, tt / ss_cold / ff 1.62 V low / ff 1.98 V high
        - tau_fit, ns, same order
      * - preamplifier L 0.5, W 90
        - 48.6 / 46.4
        - 2.64 / 2.90
      * - stage 2 load 64.6 kohm
        - 70.4 / 67.2 / 27.1 / 41.3
        - 4.29 / 4.75 / 3.94 / 4.85
      * - preamplifier L 0.75, W 135, stage 2 L 0.75, W 60, 52 kohm
        - 57.1 / 51.8 / 46.3 / 64.6
        - 3.26 / 3.60 / 3.30 / 4.13
      * - the same, stage 2 L 1, W 80
        - 69.0 / 61.4 / 57.9 / 79.9
        - 4.50 / 4.86 / 4.62 / 5.75
      * - preamplifier 68 uA, W 153, 23.6 kohm, stage 2 L 1, W 60, 52 kohm, 2 pF and 1 pF
        - 65.8 / 59.6 / 54.1 / 75.6
        - 3.79 / 4.13 / 3.89 / 4.91
      * - kept pair sizes with 2 pF input capacitors
        - 62.6 / 56.7 / 51.9 / 71.0
        - 3.21 / 3.51 / 3.28 / 4.08

   Below L 0.75 the pair's gm/gds takes back what the input divider gains, a stage 2 load of 56 kohm or more loses gain at ff, 125 C, 1.62 V, an L 1 stage 2 gives 8 to 12% more A1*A2 for 20 to 36% more time constant, and 2 pF input capacitors give about 4% more gain. No sizing reached A1*A2 of 70 at ff, 125 C, 1.62 V with the hot crossing at res and cap high under 3.9 ns. With the retimed phase generator the settling bench gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - tau_fit, ns
        - AZ2 delay, fitted time constants
        - s
        - A1
        - A1*A2
        - A1*A2*s
        - stored level, V
      * - tt
        - 3.12
        - 1.88
        - 0.972
        - 7.52
        - 54.5
        - 52.9
        - 0.768
      * - ss_cold
        - 3.27
        - 2.11
        - 0.944
        - 7.31
        - 50.9
        - 48.1
        - 0.564
      * - ff_hot
        - 3.08
        - 1.79
        - 0.979
        - 7.25
        - 53.4
        - 52.3
        - 1.085
      * - ss, -40 C, 1.98 V, res and cap high
        - 3.05
        - 2.00
        - 0.973
        - 8.07
        - 62.6
        - 60.9
        - 0.624
      * - ff, 125 C, 1.62 V, res and cap low
        - 3.20
        - 1.82
        - 0.969
        - 6.55
        - 44.2
        - 42.9
        - 1.000
      * - ss, -40 C, 1.62 V, res and cap low
        - 2.51
        - 2.10
        - 0.991
        - 6.96
        - 45.6
        - 45.2
        - 0.564
      * - ff, 125 C, 1.98 V, res and cap high
        - 3.98
        - 1.86
        - 0.903
        - 7.88
        - 63.5
        - 57.3
        - 1.094

   s is at least 0.903 everywhere, against 0.85. AZ2 opens only 1.79 to 1.88 time constants after AZ1 at tt, ff_hot and the hot crossings, because the phase generator follows the supply macro's faster stages. A1*A2*s reaches 60 only at ss, -40 C, 1.98 V, and is 42.9 to 57.3 elsewhere, so the ground macro keeps the specification's 0.5 mV and not the 0.30 mV aim, and signoff/pending says so. Every pmos tail keeps at least 0.23 V in auto-zero at every corner and crossing, and the feedback gate stays within 1.64 kohm of the stored level (headroom and fbswitch benches on these cells). Where BIASOK rises the tails kept at least 0.139 V (stage 2 at ff, 125 C, 1.98 V with res and cap high) while the headroom replica was first scaled with half its current and BIASOK rose at 1.407 V there. With the headroom replica of these sizes at its real current BIASOK rose at 1.596 V at that crossing and the tails kept 0.272 and 0.224 V (release bench). With the headroom detector as it now is (failure note on the headroom detector at 125 C and 1.62 V) BIASOK rises there at 1.478 V and the tails keep 0.212 and 0.166 V, and at least as much at the other corners and crossings (headroom and release, above).

Rows of the ground macro
   ``signoff run signoff/sylis_gnd.toml`` ended SIGNOFF PASS on 2026-12-25 at commit 6e5149a, every row met and the planted fault caught, in 717 s on eight cores and 4145 CPU s (69.1 CPU-minutes, ``/usr/bin/time``), and gave the same figures in the clean-clone CI runs of 6e5149a and e4c5d2b. The trip ratio at code 4 is 0.871 to 1.015, 0.853 to 0.987 and 0.894 to 1.035 at tt, ss_cold and ff_hot (10 samples each). The residual offset at code 0 is -0.318 to 0.330, -0.309 to 0.305 and -0.393 to 0.417 mV (mean -/+ 3 sigma of 30 samples; sigma 0.108, 0.102 and 0.135 mV), so ff_hot keeps 0.083 mV of margin. The latency is 83.2, 81.1 and 85.1 ns, the wake 3.65, 3.70 and 3.60 us, the active current 136.7 uA at tt and the power-down current 0.096 uA at ff_hot. The model, run with the ground macro's own block parameters, trips -0.0003, 0.0463 and 0.0019 mV from the transistors. The function rows make no wrong decision, the worst code error at 27 C is 0.263 mV, the phase margin 98.1, 98.6 and 97.7 degrees, and the stretch rows give no false trip under 50 mV of ground bounce and 83.2, 70.3 and 100.1 uV of input noise. Held where BIASOK first rises (1.515, 1.515 and 1.530 V), the ramp rows give no early READY and no wrong first flag. The same run before the feedback transmission gate was widened (W 1.5 and 4 um) gave -0.377 to 0.397 mV at ff_hot and -0.372 to 0.351 mV at ss_cold.

Stability and the crossings
   The auto-zero loop's phase margin is 97.7 to 98.6 degrees at the three corners and 96.3 to 98.6 degrees at the four crossings (stability bench, loop gain 8.9 to 10.6). Every bench of the ground macro's own blocks ran once at the four crossings by ``make crossings`` (headroom, settling, release, fbswitch, stability and chain): every tail keeps its 0.15 V, every chain decision is right, and s and A1*A2*s stay short of the plan as above. The ground DAC's threshold at code 4 is 2.995 to 5.206 mV there (chain bench).


Offset at every corner
----------------------

The offset rows of both macros run 30 samples at each of tt, ss_cold and ff_hot. Before the changes below, the supply macro's row gave -0.383 to 0.265, -0.43 to 0.29 and -0.40 to 0.28 mV there, with 0.07 mV of margin at ss_cold. The compare phase also reached only s = 0.774 of A1*A2 at ss_cold. The figures in this chapter come from ``signoff sim signoff/sylis.toml BENCH --corner C --samples 0`` and ``signoff sim signoff/review/crossings.toml BENCH --corner C --samples 0`` (and the same for sylis_gnd.toml and crossings_gnd.toml), 2026-12-25, on the sources of the commit that carries this chapter, unless a paragraph names another run.

Stage bandwidth and the AZ2 delay
   The settling bench now fits two equal poles to the settled fraction over the compare window, solving 1 - exp(-x)(1 + x) = s, and prints their time constant (tau_fit_ns), the AZ2 delay counted in it (az2_delay_fit) and the half cycle that two time constants of AZ2 delay and 3.4 of compare would need beside the measured switch overheads (half_cycle_ns). On the old sizes the fitted time constant was 3.67, 3.96 and 3.42 ns at tt, ss_cold and ff_hot, and AZ2 opened 2.22, 2.71 and 2.04 of them after AZ1. The half cycle needed 22.0, 24.4 and 20.2 ns of the 25 ns. ss_cold therefore lost its compare time to an AZ2 delay that grew faster than the stages slowed.

   Bandwidth was bought with current at the same gain first. The preamplifier's load went from 27.5 to 22 kohm (l 57 to 45.3) with 5 uA into its mirror (50 uA of tail), and stage 2's from 37 to 27.7 kohm (l 76 to 57.5) with 4 uA (40 uA). The bias block gained one 1 uA output unit for each. The fitted time constant fell to 3.08, 3.31 and 2.88 ns, with A1*A2 70.7, 61.0 and 74.0.

   The AZ2 delay is a res_high_po and MIM charge sensed by a restore inverter. At ss_cold the old delay was 1.32 times the tt delay, against 1.08 for the stages' time constant, because the inverter's output fell slowly once its input passed the trip point (1.83 ns from mid-supply to the inverter's output at ss_cold, 0.71 ns at tt). A shorter, faster restore inverter (w 1 and 1.5, l 0.5) made it worse (1.42), because its trip point at ss_cold rose above mid-supply. A strong pfet in the restore inverter trips high at tt and ff and near mid-supply at ss, -40 C, which offsets the slower gates there, and its gate becomes most of the timing capacitance. On the phase generator alone with estimated loads, p widths of 6, 10, 14 and 20 um gave ss_cold to tt ratios of 1.24, 1.19, 1.17 and 1.10 and ff_hot to tt ratios of 0.92, 0.93, 0.95 and 0.99. The restore inverter is now w 14 (pfet) and 0.84 (nfet) at l 1, the pull-up pfet w 3, and the resistor l 37 (34 kohm) with the 45 fF capacitor. Its crowbar current raises the phase generator's supply current from 16.8 to 19.2 uA at tt (phase bench). Break-before-make keeps 0.47 to 0.88 ns at the three corners, and AZ2 opens 31.4, 32.6 and 30.9 ns after CLK rises at tt, ss_cold and ff_hot, against 33.6, 36.3 and 32.3 ns before.

   An earlier attempt on the old stages only shortened xr_late from l 118 to l 70. s reached 0.850 at ss_cold, but AZ2 then opened 5.6 ns after AZ1 at tt and the offset at tt widened from -0.275 to 0.287 mV to -0.314 to 0.330 mV, so it was not kept (design review case 30).

   Stage 2's current then rose to 5 uA into its mirror (50 uA) at the same load, for 17% more A2 (attempt 2 below), and the preamplifier's to 6 uA (60 uA) with its load at 18.3 kohm (l 37.5), the same 0.55 V drop, because its own row failed at ss_cold (preamplifier row at ss_cold, below). The bias block's headroom replica of one preamplifier half follows the preamplifier: 1 uA through thirty 18.3 kohm loads, an input device of a thirtieth (w 1, l 0.5), and a tail of a sixtieth (w 0.5, l 1.5) mirrored from a half unit through a diode of the same density (w 0.5, l 3). BIASOK then rises at 1.48 to 1.54 V at the cold corners and crossings and at 1.575 to 1.597 V at the hot ones, where the replica now sets it (release bench), against 1.44 to 1.54 V before. That leaves 23 mV below the 1.62 V supply at ff, 125 C, 1.98 V with res and cap high, and the replica has not been run with mismatch. The settling and phase benches give:

   .. list-table::
      :header-rows: 1

      * - Corner
        - tau_fit, ns
        - AZ2 delay, fitted time constants
        - s
        - A1
        - A1*A2
        - A1*A2*s
        - half cycle needed, ns
      * - tt
        - 2.97
        - 2.01
        - 0.978
        - 8.53
        - 80.9
        - 79.1
        - 18.1
      * - ss_cold
        - 3.22
        - 2.18
        - 0.947
        - 7.98
        - 71.3
        - 67.5
        - 20.4
      * - ff_hot
        - 2.74
        - 2.04
        - 0.988
        - 8.72
        - 82.1
        - 81.2
        - 16.5
      * - ss, -40 C, 1.98 V, res and cap high
        - 3.19
        - 1.94
        - 0.967
        - 8.53
        - 82.1
        - 79.3
        - 19.3
      * - ff, 125 C, 1.62 V, res and cap low
        - 2.74
        - 2.15
        - 0.985
        - 8.13
        - 71.3
        - 70.2
        - 16.9
      * - ss, -40 C, 1.62 V, res and cap low
        - 2.55
        - 2.10
        - 0.990
        - 7.54
        - 62.9
        - 62.2
        - 16.4
      * - ff, 125 C, 1.98 V, res and cap high
        - 3.48
        - 2.15
        - 0.938
        - 9.38
        - 96.3
        - 90.3
        - 20.7

   AZ2 opens 2.01 to 2.18 fitted time constants after AZ1 at the three corners and 1.94 to 2.15 at the crossings, and s is at least 0.938 everywhere, against 0.85. At ff, 125 C, 1.62 V the preamplifier's stored level is 0.969 V with 0.315 V of tail VDS, and at ss, -40 C, 1.62 V with res and cap low the tails keep 0.43 V (headroom bench). The feedback switch is at most 1.41 kohm within 0.1 V of the stored level at ss_cold (fbswitch bench). The latency row stays at 83.1 ns.

Preamplifier row at ss_cold
   With the preamplifier at 50 uA and 22 kohm, the preamplifier's own row failed at ss_cold (-0.589 to 0.477 mV against 0.5 mV, sigma 0.178 mV, ``signoff run signoff/sylis_preamp.toml``), while it had passed with the 60 uA of attempt 3 below. Its bench reads the preamplifier's output step from the end of auto-zero to the decision, which the chain's stage 2 stores but the row does not, and much of it is what the auto-zero loop has not settled when AZ1 opens. That part falls exponentially with the loop's gm over C_IN, so 20% more gm shrinks it far more than 20%. At 60 uA with the load cut to 18.3 kohm, so that the drop and the headroom stay, the row at ss_cold gave -0.345 to 0.359 mV (sigma 0.117 mV, ``signoff sim signoff/sylis_preamp.toml preamp --corner ss_cold --samples 30``), and the phase generator's resistor went from l 43 to l 37 to keep AZ2 at two of the faster time constants.

Offset budget
   scripts/offset_budget.py (``make offset-budget``) runs the offset bench with its 30 samples and then reruns each sample's deck with the kit's mismatch turned off everywhere except in one block. The kit's device subcircuits read mismatch_factor from the scope they are instanced in, so a ``.param mismatch_factor=1`` inside one block's subcircuit, under a global 0, turns its mismatch on alone, and every random draw keeps its place in the sequence. With all six blocks turned on the rerun gives the signoff figure to every digit (sample 1 at tt, -0.0699723 mV). The same bench without mismatch gives the systematic part, and benches/memory.sp (``make review``) the memory of the previous input: the offset searched with each decision one cycle after a decision 2 mV above threshold and then 2 mV below, half the difference printed as memory_mv.

   On the old sizes at tt (commit d81b1f3, before the latch was balanced), the chain's 30 samples gave a mean of -0.059 mV and a sigma of 0.108 mV. The preamplifier's mismatch alone gave a sigma of 0.064 mV, the latch's 0.081 mV, stage 2's 0.0066 mV, the DAC's 0.0041 mV and the bias block's and phase generator's together 0.0038 mV, 0.104 mV as a root sum of squares. The drawn latch alone has a sigma of 3.86 mV at its inputs, which through A1*A2*s of 67.8 predicts 0.057 mV, so in the chain the latch counts 1.4 times what the latch-alone bench predicts. Its layout offset also counts more. Without mismatch the chain gave -0.046, -0.055 and -0.049 mV at tt, ss_cold and ff_hot, and -0.022, -0.005 and -0.015 mV with only the latch balanced (``signoff sim signoff/sylis.toml offset --samples 0`` on copies of d81b1f3 and of the latch's balanced drawing), so the latch's -1.1 mV moved the input by 0.024 to 0.050 mV against 0.016 mV predicted. The sigma doubled when the latch was drawn because the latch's share is about as large as the preamplifier's. With the latch simulated from its schematic on the same sources (a scratch copy of the configuration without the latch's layout entry, the same script), the chain's sigma at tt was 0.084 mV, the preamplifier's share 0.064 mV and the latch's 0.042 mV. Drawing the latch therefore doubled its own share, from 0.042 to 0.081 mV, while the preamplifier's stayed at 0.064 mV. The mean of -0.059 mV at tt was mostly the systematic part (-0.046 mV), and the rest lies within the 0.020 mV standard error of a 30-sample mean. Balancing the latch removed 0.024 to 0.050 mV of the systematic part at the three corners, and the faster stages with the retimed AZ2 most of what was left: the final sizes give -0.014, -0.005 and -0.006 mV without mismatch.

   The budget below was measured on attempt 3's sizes (preamplifier 60 uA at 22 kohm, stage 2 50 uA, the latch balanced), which differ from the kept sizes only in the preamplifier's load, 22 against 18.3 kohm (a 0.66 against a 0.55 V drop, so about 13% more A1). It was not rerun on the kept sizes. The commands were ``python3 scripts/offset_budget.py sylis --corner C --groups preamp,stage2,latch``, 30 samples at each corner with the whole chain in the same run, 2026-12-25, and memory came from benches/memory.sp on the same sizes:

   .. list-table::
      :header-rows: 1

      * - Term, 3 sigma or shift, mV
        - Plan
        - tt
        - ss_cold
        - ff_hot
      * - latch mismatch alone, through A1*A2*s
        - 0.18
        - 0.142
        - 0.167
        - 0.147
      * - stage 2 mismatch alone (its switch injection and its pair)
        - 0.03
        - 0.020
        - 0.028
        - 0.022
      * - preamplifier mismatch alone (its unstored residue)
        - 0.03
        - 0.153
        - 0.151
        - 0.159
      * - memory, offset shift per 2 mV of previous decision
        - 0.05
        - 0.052
        - 0.082
        - 0.021
      * - systematic, no mismatch
        - 0.1
        - -0.014
        - -0.005
        - -0.006
      * - root sum of squares of the three shares
        -
        - 0.210
        - 0.227
        - 0.218
      * - whole chain, 3 sigma
        - 0.36 to 0.4
        - 0.194
        - 0.186
        - 0.203
      * - whole chain, mean
        -
        - -0.007
        - -0.000
        - -0.005
      * - A1*A2*s (settling bench)
        - 60 or more
        - 89.5
        - 75.3
        - 92.4
      * - half cycle needed, ns
        - 25
        - 19.6
        - 21.9
        - 17.9

   The planned figures are those of the architecture's budget (3 sigma): latch 0.18 mV, stage 2's switch injection 0.03 mV, the preamplifier's unstored residue 0.03 mV, memory 0.05 mV and systematic 0.1 mV. On the supply macro the preamplifier's share is five times its plan and now the largest random term with the latch's. The shares do not add exactly: the search takes discrete steps, and the memory of the previous decision makes its result depend on its path, so single samples cluster at the search's grid points (five of thirty at ss_cold at +0.052 mV). The whole chain less the sum of the shares reaches 0.065 mV in one sample at ss_cold. Memory fell with the faster stages, from 0.092, 0.118 and 0.038 mV at tt, ss_cold and ff_hot on the old sizes with the balanced latch (commit 72e9456) to 0.052, 0.082 and 0.021 mV on attempt 3's sizes and 0.048, 0.075 and 0.013 mV on the kept ones. The ground macro's is larger, 0.156, 0.168 and 0.110 mV (0.152, 0.166 and 0.102 mV on its old sizes). A probe run at tt with no mismatch, a 2 mV step for one cycle and then none, located it on attempt 3's sizes and the ground macro's first resizing: the stored gate difference after auto-zero moved by only 14 (ground) and 18 uV (supply), about 1% of the gate step, while the latch inputs just before the next decision differed by 12.1 mV (ground) and 8.4 mV (supply) between a previous step up and down, of which 2.5 and 2.8 mV were already there before AZ2 opened. Most of the memory is therefore after the preamplifier's gates, in stage 2 and the latch inputs, and four times wider reset switches on the ground stage 2 did not change it (0.176 against 0.172 mV). It has not been traced further.

   The ground macro's budget was measured at ff_hot, its worst corner, on the kept sizes (``python3 scripts/offset_budget.py sylis_gnd --corner ff_hot --groups preamp,stage2,latch``, 2026-12-25), and not at tt and ss_cold. The whole chain gave a mean of 0.047 mV and a sigma of 0.129 mV (-0.340 to 0.435 mV), the systematic part 0.002 mV, and the shares of the preamplifier, stage 2 and the latch 0.080, 0.058 and 0.095 mV of sigma (3 sigma 0.24, 0.17 and 0.28 mV against the plan's 0.03, 0.03 and 0.18 mV), with a memory of 0.110 mV and A1*A2*s of 52.3. Each share is about twice the supply macro's: the latch is seen through 52.3 against 81.2, and stage 2's share, tied to its pair (a W 60, L 0.75 pair widened the row at ff_hot, above), is eight times the supply macro's.

Attempts at 0.30 mV
   Each attempt is the offset row's bench with its 30 samples at each corner (``signoff sim signoff/sylis.toml offset --corner tt,ss_cold,ff_hot --samples 30``), mean -/+ 3 sigma at tt, ss_cold and ff_hot:

   .. list-table::
      :header-rows: 1

      * - Sizes
        - tt, mV
        - ss_cold, mV
        - ff_hot, mV
        - A1*A2*s at tt, ss_cold, ff_hot
      * - before (d81b1f3)
        - -0.383 to 0.265
        - -0.43 to 0.29
        - -0.40 to 0.28
        - 67.8, 49.2, 75.1
      * - 1: preamplifier 50 uA at 22 kohm, stage 2 40 uA at 27.7 kohm, AZ2 retimed
        - -0.310 to 0.240
        - -0.320 to 0.261
        - -0.326 to 0.256
        - 68.4, 56.6, 72.6
      * - 2: stage 2 at 50 uA, A2 up by 17%
        - -0.287 to 0.257
        - -0.306 to 0.294
        - -0.353 to 0.333
        - 80.0, 67.1, 82.9
      * - 2 with the balanced latch
        - -0.261 to 0.271
        - -0.255 to 0.272
        - -0.324 to 0.353
        -
      * - 3: preamplifier at 60 uA, load drop 0.66 V, A1 up by 13% (not kept)
        - -0.255 to 0.263
        - -0.234 to 0.257
        - -0.264 to 0.282
        - 89.5, 75.3, 92.4
      * - kept: 2 with the balanced latch and the preamplifier at 60 uA and 18.3 kohm (0.55 V), AZ2 at 34 kohm (the row)
        - -0.224 to 0.206
        - -0.216 to 0.213
        - -0.297 to 0.281
        - 79.1, 67.5, 81.2

   Attempt 3 met 0.30 mV at every corner but was not kept. Its 0.66 V load drop leaves the preamplifier's tail 0.235 V at ff, 125 C, 1.62 V, and once the bias block's headroom replica was scaled to that preamplifier (1 uA through thirty 22 kohm loads, its tail at the new density), BIASOK no longer rose at all at that crossing and rose only at 1.74 V at ff_hot (release bench). A first scaling of the replica fed its tail half the current and let BIASOK rise at 1.41 V, and the rows of attempt 3 in ``signoff run`` (-0.200 to 0.198 mV at the three corners, active current 154.2 uA) were made with that wrong replica. The kept sizes therefore keep the 0.55 V drop and take attempt 3's current with a lower load, with the replica at the preamplifier's real density and the detector's 0.16 V reference. With attempt 2's 50 uA and 22 kohm the row gave -0.195 to 0.205, -0.202 to 0.201 and -0.255 to 0.293 mV, but the preamplifier's own row failed (preamplifier row at ss_cold, above). The kept sizes give -0.224 to 0.206, -0.216 to 0.213 and -0.297 to 0.281 mV (``signoff run signoff/sylis.toml``, 2026-12-25), within the 0.30 mV aim at every corner, with only 0.003 mV to spare at ff_hot. That margin is smaller than the spread of a 30-sample bound itself: the chain of attempt 3 gave bounds 0.06 to 0.08 mV apart in two 30-sample runs whose mismatch draws were shifted by the replica's change to the bias block's device count (the replica does not touch the chain), and the kept sizes gave -0.324 to 0.353 mV at ff_hot before the replica was added. Each attempt was therefore judged also by A1*A2*s and s, and the aim is met by the row's run, not by a margin that survives another draw. The change to the headroom detector then took fourteen devices out of the bias block, and in the clean-clone CI run of commit c4dbc6c the same chain gave -0.275 to 0.212, -0.283 to 0.228 and -0.346 to 0.296 mV, outside the aim at ff_hot (signoff/pending). The chain's circuit is unchanged: without mismatch the offset bench at tt gives -0.013988 mV on both versions, while samples 1 and 2 at ff_hot give -0.007 and 0.061 mV before and -0.219 and -0.040 mV after (``signoff sim signoff/sylis.toml offset --corner ff_hot --samples 2`` on both versions, 2026-12-25), so each seed now draws other values. A latch with more area was not tried, since the drawn latch was balanced in the same work and the preamplifier's share is as large as the latch's.

Latch sides balanced
   A comparison of the drawn latch with its own mirror image about the axis showed three parts that are not mirrored, and every extracted difference between the two sides came from one of them. The four riser links below the cell are stacked op, dp, dn, on, and only the lowest had a ground strip beside it. On that account on had 0.119 fF more to VSS than op, op 0.038 fF more to dp and dn than on had to dn and dp, and LCLK 0.024 fF more to op than to on. Reversing the link order reversed the signs, which located the cause. A ground strip now runs 0.8 um outside each outer link on met1 over a tap, on met2 and on met4, with every riser carried under both. The INP and INN tracks between the input pair rows cross, which cannot be mirrored, and the lower track saw the tail bus while the upper saw the drain runs above (0.017 fF more to tail on INP, 0.016 fF more to VSS on INN). A met2 tail guard now runs outside each track, tied to the tail column on the axis. The crossing of qb and DEC between the NOR gates is left as drawn: both are static while the latch regenerates, their sums onto op and on agree within 0.0014 fF, and averaging them in the extracted netlist moved the latch by 0.005 mV. The change adds 1.5 fF to op and on, 0.68 fF to dp and dn and 0.39 fF to INP and INN, and the cell's area falls from 728.6 to 720.9 um2.

   .. list-table::
      :header-rows: 1

      * - Extracted pair, fF
        - Before
        - After
      * - op and on to VSS
        - 5.5976 / 5.7162
        - 7.0025 / 7.0023
      * - dn to op and dp to on
        - 3.5083 / 3.4701
        - 3.5436 / 3.5436
      * - LCLK to op and on
        - 0.9826 / 0.9590
        - 0.9532 / 0.9530
      * - op and on to tail
        - 0.0902 / 0.0724
        - 0.0728 / 0.0726
      * - INP and INN to tail
        - 1.2118 / 1.1946
        - 1.7350 / 1.7368
      * - INP and INN to VSS
        - 1.0013 / 1.0169
        - 1.0041 / 1.0014

   ``make latch-alone`` now runs two rows of signoff/review/latch_alone.toml at tt, ss_cold and ff_hot, the latch alone without mismatch and its sigma over 30 samples. It gives 0.016, -0.022 and 0.055 mV without mismatch (-1.124, -0.915 and -1.348 mV before, 0.013, -0.009 and 0.018 mV on the schematic) and a sigma of 3.77, 3.39 and 3.93 mV (run of 2026-12-25, 8 min 45 s with two workers). The latch row gives -0.215 to 0.227 mV (-0.229 to 0.213 mV before), and the latch's own row without mismatch 0.002, 0.023 and 0.019 mV. The planted fault, LCLK widened over the op riser, still adds 1.14 fF to op and moves the latch alone from +0.016 to +21.7 mV at tt, and the row without mismatch to 0.31, 0.29 and 0.35 mV, outside its 0.1 mV bound by at least 0.188 mV. These latch figures come from ``signoff run signoff/sylis_latch.toml`` and ``make latch-alone`` on the balanced latch with the preamplifier and stage 2 of commit d81b1f3.

DAC compare-phase loss
   The loss comes from the preamplifier, not from the DAC. When the compare switches close at zero strap current, the VTH plate steps by the threshold and the SNP plate does not move. The preamplifier output then moves by about 8.5 mV a code (59 mV at code 7) with its own time constant of about 6.4 ns, and is still moving 1 ns before the decision. The gate-drain capacitance of the input pair pulls charge from the gates as the output moves, and that charge is drawn from the plates through the input capacitors and the compare switches. At the reading, the p plate draws 0.8 to 0.9 nA a code less than the n plate (3.1 nA at code 4, 6.4 nA at code 7). Each plate sees 2.51 kohm of tap tree and compare switch plus 1.003 kohm for every string unit between its tap and SENSE_P or SENSE_N. The current grows with the code and so does the resistance it flows through, so the loss grows about as the square of the code.

   The loss needs a plate step that differs between the two plates, so it is absent at the trip point. There the strap drop equals the threshold, both plates make the same step through equal resistances, the preamplifier output does not move, and no Miller current flows. The code bench shows the trip points stepping by 1.000 mV from code 1 to code 7, within its search step of 16 uV, with no term in the square of the code. The DAC bench reads the plates with zero strap current, which is the condition that shows the loss.

   The runs read SNP minus VTH 1 ns before the decision and subtract the same difference read 16 ns earlier, at the end of auto-zero, when the compare switches are open. Each candidate was removed in turn on a scratch copy.

   .. list-table::
      :header-rows: 1

      * - Run
        - Code 0 (mV)
        - Code 4 (mV)
        - Code 7 (mV)
      * - drawn DAC and preamplifier as in the DAC bench
        - -0.0009
        - -0.0206
        - -0.0730
      * - strap drop equal to the threshold (1 mV a code)
        - -0.0009
        - -0.0003
        - +0.0006
      * - p plate held during auto-zero at the DC level of VTH, so neither plate makes a step
        - -0.0008
        - -0.0004
        - -0.0016
      * - ideal compare switches (600 ohm, no charge injection)
        - -0.0008
        - -0.0185
        - -0.0633
      * - input pair drains held by a cascode at 1.45 V, so no Miller current
        - -0.0009
        - +0.0004
        - +0.0001
      * - DAC alone with ideal 150 fF plates and 600 ohm switches
        - 0.0000
        - +0.0002
        - -0.0057

   The other candidates were ruled out as follows.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Code 0
        - Code 4
        - Code 7
      * - string drop SENSE_P to tap7 at the end of auto-zero (mV)
        - 6.9906
        - 6.9905
        - 6.9905
      * - IB_DAC (V)
        - 0.659680
        - 0.659680
        - 0.659679
      * - output resistance at VTH, 100 nA drawn (ohm)
        - 2513.6
        - 6525.7
        - 9533.9
      * - output resistance at SNP, 100 nA drawn (ohm)
        - 2513.6
        - 6518.6
        - 9522.3
      * - plate current at the reading, VTH and SNP (nA)
        - 27.38 and 27.27
        - 17.35 and 20.45
        - 62.49 and 68.90
      * - preamplifier output PRE_P minus PRE_N at the reading (mV)
        - -0.06
        - -34.1
        - -59.3

   The sink current does not move with the code, and the two trees differ by at most 11.6 ohm. The common part of the plate current, 11 to 27 nA at the reading, therefore gives at most 0.3 uV across that difference. The charge injection of the compare switches accounts for about an eighth of the loss. The differential plate current times the path resistance gives 0.0003, 0.020 and 0.061 mV at codes 0, 4 and 7, against the 0.0009, 0.0206 and 0.0730 mV that were read. Single current samples carry about 10 nA of ringing in common, so they give the size and not an exact figure. A DAC alone with plain plates settles, and the loss disappears once the input pair drains are held still. The Miller current of the preamplifier input pair is therefore the cause.

   At the other corners the loss at code 7 is -0.154 mV at ss_cold (threshold 5.48 mV) and -0.049 mV at ff_hot (threshold 9.24 mV). At ss_cold, a strap drop of 1 mV a code lies 0.11 mV a code above the threshold. The residue then falls to +0.023 mV at code 7, in proportion to what is left of the differential step. At ff_hot the string drop at the end of auto-zero falls from 9.2648 mV at code 0 to 9.2487 mV at code 7. A small code-dependent DC term therefore appears at 125 C. It is outside the tt row and was not traced further.

   The design is left as it is. The loss cannot be removed in the DAC. The part that goes as the square of the code flows through c times R_U, and R_U is set by the 1 mV step and I_DAC. Wider tree switches would shrink only the 2.51 kohm part, and halving it would take an estimated eighth off the code 7 figure (not simulated) at the cost of more switch charge and a redrawn tree. Cascoding the preamplifier input pair removes the loss in the scratch run, but it changes another drawn cell and needs headroom between the stored level and the tail, which the low-supply crossing does not have to spare (stored level 0.959 V and tail VDS 0.33 V at ff, 125 C, 1.62 V). The threshold that the comparator trips at is unaffected in any case. The row keeps 0.42 mV of margin.

   These runs were made on scratch copies of the old sizes (commit d81b1f3) at tt with ``signoff sim --samples 0``, 2026-12-25, and read SNP minus VTH 1 ns before the decision less the same difference at the end of auto-zero. With the faster preamplifier of this chapter the DAC row (the worst of codes 0 to 7 at tt) gives 0.031 mV against 0.078 mV before (``signoff run signoff/sylis_dac.toml``, 2026-12-25).

Open points
-----------

Memory of the previous decision
   The offset after a decision 2 mV above threshold differs from that after one 2 mV below by 0.026 to 0.15 mV on the supply macro and 0.22 to 0.34 mV on the ground macro (memory bench, twice the printed memory_mv). Most of it lies after the preamplifier's gates (offset at every corner), and its cause is not found. It moves the offset search's result with the path it takes.

BIASOK with mismatch
   The release bench was run with 30 mismatch samples at five corners and four temperatures, and the wake bench with 10 samples at 1.62 V at both ends of the temperature range (the wake rows, and the failure note on the headroom detector at 125 C and 1.62 V). The ramp rows, held where BIASOK first rises, run without mismatch only, so no first decision is simulated at the lowest sampled release, 1.407 V at ff, 85 C with res and cap high.

Offset budget runs
   The supply macro's budget table was measured on attempt 3's sizes, not on the kept 18.3 kohm load, and the ground macro's budget only at ff_hot.

Fingers on the extraction
   The extraction simulates each finger as its own device, where the schematic has one device with nf. At ss_cold the preamplifier then runs at 26.3 uA of tail current against 29.9 uA on the schematic, while at tt the two agree. The stability bench first read gm from one nf=4 copy of the input device, which carries 1.5% more current than the four drawn fingers at ss_cold, and in a loop gain of 10 that error became 13% (10.6 against 9.2). The bench now reads gm from copies of the four drawn fingers.

CI time
   The clean-clone ``.ci/run`` of 2026-12-24 took 66 minutes, against the 30 minutes that CI aims at, while other simulations shared the machine for its first half (doc/bench_cpu.rst). Its runs took 27057 CPU s in all, of which the trip bench took 16504. Alone on the idle machine afterwards, the trip bench at tt reached the end of the wake count after 175.5 CPU s, against 308.9 s for the same point of the CI run's first sample. The extracted preamplifier costs about 1.5 times as much per run as its schematic (offset bench at tt, 76.5 against 51.7 CPU s, both under the same load).

   Cause. The trip, latency, wake, ripple and active benches run the sequencer co-simulated, and with an XSPICE device in the deck ngspice cuts trtol from its default of 7 to 1 (the log says "Reducing trtol to 1 for xspice 'A' devices"). Their ``tran 0.1n`` also caps every step at 0.1 ns, through the 3.2 us wake count in which little moves. The core benches (offset, codes, noise, stability) have no XSPICE device and run at trtol 7.

   Fix. benches/lib/wake.inc sets ``xtrtol = 7``, the variable that ngspice reads in place of that cut, and a maximum step of 1 ns; the clock, PD and strap-current edges are breakpoints. Measured with ``signoff sim signoff/sylis.toml trip --corner tt --samples 2`` and ``signoff sim signoff/sylis.toml latency wake active ripple --corner tt``, each run once as the committed benches and once with the change, on the idle machine, six runs at a time, 2026-12-24. The latency and wake runs with 1 ns steps were made later, with other work on the machine, so their CPU time is not given:

   .. list-table::
      :header-rows: 1

      * - Figure
        - trtol 1, 0.1 ns
        - trtol 7, 0.5 ns
        - trtol 7, 1 ns
      * - trip ratio, samples 1 and 2
        - 1.02886, 0.99085
        - 1.02607, 0.99522
        - 1.02607, 0.99524
      * - trip run, CPU s
        - 373, 377
        - 98, 92
        - 76, 77
      * - latency, ns
        - 83.306
        - 83.222
        - 83.072
      * - wake, us
        - 3.6475
        - 3.6475
        - 3.6474
      * - active current, uA
        - 107.90
        - 108.05
        -
      * - false trips (ripple)
        - 0
        - 0
        -
      * - latency, wake, active, ripple runs, CPU s
        - 436, 532, 362, 390
        - 135, 158, 139, 132
        -

   The trip ratio moves by 0.3% and 0.4%, against a row from 0.7 to 1.4 met at 0.896 to 1.113, and 1 ns gives the same trip ratio as 0.5 ns to four digits. Tried and not kept: a 0.5 ns step in the offset bench (already at trtol 7) moved two of four samples at tt by +10 and -14 uV, against a sigma of 49 uV, for less than half the CPU time (22 against 50 s), so the offset bench keeps its 0.1 ns. The gate-level ramp bench keeps its 0.5 ns, because its counter flops race at 1 ns. The search steps, the search windows and the ramp of the function row are unchanged.

   With a 0.5 ns step in the macro benches, the clean-clone ``.ci/run`` of commit 644df82 on the idle machine took 1938 s (32.3 minutes): 1556 s for the spec check (11046 CPU s, of which trip 4537, ramp 2804 and offset 1628), 174 s for the planted DAC fault and about 3 minutes for the preamplifier's configuration, one after the other. Two further changes followed. The macro benches take steps of up to 1 ns (76 against 95 CPU s a trip run at tt in the runs above), and ``make signoff`` runs the two configurations side by side, so that the planted faults and the preamplifier's configuration overlap the last long runs of the spec check. With both, and with the model, logic and flow benches added, ``make signoff`` at commit f2ae423 on the idle machine took 795 s, of which the spec check took 689 s (4730 CPU s, of which trip 2040 and ramp 1474) and the three planted faults 104 s (doc/bench_cpu.rst). The clean-clone ``.ci/run`` of commit 6801a37 on the idle machine took 959 s (16.0 minutes), with 824 s for the spec check (5569 CPU s) and 127 s for the planted faults, and the preamplifier's configuration beside it. It gave the same values for every row as the run above.

   With stage 2, the latch and the DAC drawn, their three configurations added, the preamplifier's row at every corner and the main job in CI, ``make check`` at commit 66b768c took 31.3 minutes on its own (13080 CPU s of user time), and the clean-clone ``.ci/run`` of commit 4914b7c, with the offset search already shortened, took 30.3 minutes. In both runs the spec check of signoff/sylis.toml was the last to end, with its six ramp runs alone on the machine for the last 5 minutes and the two code bench faults after them. Each stage 2 and latch row runs 30 offset searches for its spec check and 30 more for its planted fault, so the offset search was shortened first. It now starts after two auto-zero cycles instead of four and takes nine steps instead of eleven, 8 uV of resolution. With 30 samples at tt, the offset row moved from -0.385 to 0.262 mV to -0.383 to 0.265 mV and the stage 2 row from -0.264 to 0.204 mV to -0.257 to 0.200 mV, for about 70% of the simulated time. The code bench searches each code in seven steps instead of nine (16 uV), and ``.ci/run`` runs the main job beside ``make check`` once the sequencer and the layouts are built. The clean-clone ``.ci/run`` of commit d73cf1b then took 26.4 minutes (11095 CPU s of user time), with 1469 s for the spec check of signoff/sylis.toml and 106 s for its planted faults. The rows, corners and samples are unchanged. The run order of signoff follows the locked rows, so the project's own ramp rows cannot be started earlier.

CI on two cores
   With the offset rows at every corner, the clean-clone ``.ci/run`` of commit 3dc1c44 used 314 CPU-minutes in 44.1 minutes on eight cores (architecture, section "Benches and CPU"), which is more than two and a half hours on a machine of two cores against CI's 120 minutes. Three causes were found. ``make signoff`` started the six configurations at once, each with a worker per core, so about 30 runs shared eight cores. Each layout fault reran its row's 30 or 90 mismatch samples. The core benches without a maximum step (preamplifier, code and DAC benches, and the offset search that the offset, stage 2 and latch rows share) took tstep, 0.1 ns, as their largest step throughout.

   Fix. ``make signoff`` runs the configurations one at a time, the longest first, each with ``-j`` set to the number of cores, and the flow bench runs OpenROAD on one thread. The main job runs alone before ``make check``. The layout faults of the preamplifier, stage 2 and the latch aim at the project's own row of the same bench without mismatch at each corner, bounded at 0.1 mV, the systematic part of the offset budget. Each costs three runs instead of 90 or 30, and each is caught with at least 0.19 mV to spare (clean-clone CI runs of commits 849597d and e111227, which gave the same figures):

   .. list-table::
      :header-rows: 1

      * - Fault
        - Row, bound
        - Clean, tt / ss_cold / ff_hot
        - With the fault
      * - AZ1_B over gp (preamplifier)
        - preamp_residue_systematic, -0.1 to 0.1 mV
        - 0.014 / 0.007 / 0.023 mV
        - 0.605 / 0.527 / 0.736 mV
      * - AZ2_B over OUTP (stage 2)
        - stage2_offset_systematic, -0.1 to 0.1 mV
        - -0.022 / -0.020 / -0.015 mV
        - -0.494 / -0.561 / -0.515 mV
      * - LCLK over op (latch)
        - latch_offset_systematic, -0.1 to 0.1 mV
        - -0.006 / -0.005 / -0.006 mV
        - 0.315 / 0.288 / 0.342 mV

   The benches were then made faster, each change run before and after at one corner. A change is kept only where the figure moved by less than a tenth of its row's margin. doc/bench_cpu.rst gives the CPU time of each:

   - The trip search covers 0.4 to 1.9 times the nominal threshold in ten steps, the resolution of zero to three times it in eleven, and the function row's ramp takes nine decisions (0.3, 0.65, 1.45, 1.75, 2, 1.75, 1.45, 0.65 and 0.3 times the threshold), each outside the 0.7 to 1.4 that the row leaves unjudged, against twenty before. At tt the trip ratio went from 0.9862 to 0.98776.
   - The trip bench steps at most 2 ns instead of 1 ns. At tt the trip ratio kept all five digits, for 36.5 and 40.7 against 41.2 and 42.8 CPU s (two pairs of runs, each pair made together). The same step was tried in the other macro benches. In the clean-clone CI run of commit 7fad8d7 it moved the latency at ff_hot from 83.03 to 84.94 ns, more than a tenth of the row's 16.9 ns margin, so the latency bench keeps 1 ns. The wake, active and ripple benches also went back to 1 ns, although their figures moved less (active current 112.39 to 112.51 uA, wake and false trips unchanged), because they save only about 40 CPU s in all (analysis time 289 against 328 s in that run and the one of commit 849597d). Each macro bench now sets its own largest step.
   - The code and DAC benches step at most 0.5 ns and the preamplifier bench 0.25 ns. At tt the code error went from 0.05482 to 0.05481 mV and the DAC's from 0.07883 to 0.07756 mV. With 30 samples at ss_cold the preamplifier row went from -0.4364 to -0.4415 mV, within a tenth of its 0.064 mV margin there. With 0.5 ns it went to -0.4412 mV, but the plates' reading spread from -3.5 to 1.9 uV to -43 to 19 uV, so 0.25 ns was kept, which gives -3.8 to 6.1 uV.
   - Tried and not kept: 0.5 ns steps in the offset search. With 30 samples at ss_cold the row went from -0.4289 to -0.4752 mV, and single samples moved by up to 65 uV, against a tenth of the 0.071 mV margin, for 253 against 567 CPU s (both runs with eight simulations on the machine). The offset search keeps tstep.

   With 10 samples at ss_cold, the new trip search and ramp with 2 ns steps gave 0.924 to 1.024 against 0.921 to 1.006 before (signoff sim, both at once with four workers each). The worst sample, the row's figure, moved by 0.003, but single samples moved by up to 0.017 of the threshold (0.05 mV), which is the size of the memory term of the offset budget and of the moves of single offset samples with the time step above. A decision within about 0.05 mV of the trip point therefore depends on the previous inputs and the integration steps. The trip row keeps a margin of 0.22, and the two causes are left to the offset work, since the offset row has only 0.071 mV at ss_cold.

   Rows, corners and samples are unchanged, and so are the supply ramp, the wake count and the mismatch seeds. The ramp bench, whose six runs take about a fifth of the CPU time, keeps its 0.5 ns steps in gear integration, because its counter flops race at 1 ns.

   The clean-clone ``.ci/run`` of commit e111227 then took 20.2 minutes and 124.9 CPU-minutes on eight cores, against 314 CPU-minutes before, and printed both at its end. Every configuration kept its verdict and every planted fault was caught. Against main 3dc1c44 the worst figure of every row moved by less than a tenth of its margin. The trip row's worst went from 0.921 to 0.924, the preamplifier's from -0.436 to -0.442 mV and the DAC's from 0.079 to 0.078 mV, and the rest are unchanged in the digits that the README gives. The offset row, now judged at every corner, gives -0.383 to 0.265 mV at tt as before, -0.429 to 0.289 mV at ss_cold and -0.397 to 0.277 mV at ff_hot. doc/bench_cpu.rst has the CPU time of each bench.

Sizing report
   The sizing derivation (``make sizing``) finds the preamplifier's sense and compare switches and the DAC tree switches at 1.05 kohm at ss_cold, just above their 1 kohm rule, so the plate time constant is 1.05 ns. The reference's input device is at gm/ID 22.5 at tt, not in the 24 to 26 of deep weak inversion. Neither moves a row.

Bias current
   The reference and its two detectors draw about 5.6 uA against the 3 uA of the current budget, and I_REF is 0.963 uA at tt, so the mirror outputs are 4% below nominal. The active current row is met with margin (active bench, tt).
