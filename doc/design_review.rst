Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst corners. A second reading of the plan and the specification added two cases, numbered 12 and 13 below, the work on the drawn preamplifier added cases 14 to 16, and the sequencer's own benches added case 17. The review of the plan for the ground-return monitor holds cases 18 to 22, whose figures come from signoff/sylis_gnd.toml and its review runs. Drawing stage 2, the latch and the DAC added cases 23 to 28. The review of the plan for the offset at every corner and for CI on two cores holds cases 29 to 32, the wake with mismatch case 33, and three minor findings beside them close the table. The table keeps each finding with its severity, the fix that the circuit now carries, and the bench or run that covers it. The benches are listed in the project's sign-off configuration (signoff/sylis.toml), or are review runs made with ``make review``, whose figures are recorded in the design notes with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 6 ns stage time constants, AZ2 opened 1.3 time constants after AZ1, so up to 62% of the preamplifier's release residue was never stored, and a longer wait left a 6 ns compare window with 23% of A1*A2.
     - serious
     - Stage output time constants of about 4 ns, AZ1 closed for 21 ns, AZ2 released 8 ns after AZ1, a 15 ns compare window, latch sigma of 5 mV or less.
     - offset bench (30 samples at tt), and the settling review run, which prints the settled fraction s and the residue at AZ2 release at every corner.
   * - 2
     - At ss, -40 C the residual offset was 13.5% of the 3.11 mV cold threshold and the linear trip stack reached 30.5%.
     - serious
     - The fixes of case 1 bring the offset term to 9 to 13%.
     - trip bench at ss_cold with 10 samples.
   * - 3
     - The feedback switches were off at ss, 1.62 V, -40 C, and a 350 ohm rule sized them for a stiff output.
     - serious
     - A pfet_01v8_lvt feedback switch (L 0.35 um, W 6.5 um) with a minimum nfet beside it, sized for 2 kohm or less at the ss_cold stored level.
     - fbswitch review run at ss_cold and tt, and the stability bench at every corner.
   * - 4
     - A 0.8 V load drop became 1.06 V at 125 C, so the stored level fell to 0.56 V at ff, 1.62 V and the tails lost their headroom.
     - serious
     - A PTAT load drop of 0.55 V at 27 C.
     - headroom review run at ff_hot with 1.62 V and at ss_cold with 1.98 V, which prints the stored level, each tail VDS and A1*A2.
   * - 5
     - A decision made on the last edge of the wake hold could reach FLAG with READY high.
     - serious
     - LCLK holds the latch in reset through the wake count. The first decision is made at the edge that ends the first full compare phase.
     - wake bench at zero drop and at twice the threshold, and the co-simulation review run, which prints the READY edge. The logic bench checks the wake count, READY and the first decision cycle by cycle in Icarus around the channel model. The wake rows at 125 C and 1.62 V run 10 mismatch samples at each corner.
   * - 6
     - A supply ramp with PD low, a PD pulse shorter than a clock period, or PD toggled with the clock stopped left the sequencer unreset.
     - serious
     - PD, or BIASOK low, resets every sequencer flop asynchronously, and the release passes a two-flop synchroniser.
     - ramp bench (whole macro, sequencer as kit cells, VDD ramp with PD low) at every corner. The logic bench applies PD and BIASOK at points across a cycle, pulses shorter than a cycle and a stopped clock, and the reset test starts the sequencer in reset at time zero.
   * - 7
     - The start-up injected into the power-down clamp through the whole sleep.
     - serious
     - PD disables the start-up and its detector. The start-up senses a mirrored copy of the loop current.
     - powerdown bench at ff_hot, which prints the start-up branch current, and the startup bench from PD falling and from a supply ramp at every corner.
   * - 8
     - The benches ended before the wake count, and paying the wake in every run did not fit the CI time.
     - serious
     - Benches that judge FLAG or READY run the whole macro and pay the wake. The analog-chain benches run sylis_core with the phase clock fed from the bench.
     - trip bench, which prints the CPU seconds per simulated microsecond in the wake and while comparing.
   * - 9
     - The latency bench stepped the strap at the best clock phase.
     - serious for the bench
     - Steps at 30 to 50 ns after a decision, 2 ns apart, in one run, worst reported.
     - latency bench at every corner.
   * - 10
     - The VTH plate lagged the SENSE_N plate, so common-mode ripple became a differential error.
     - stretch row
     - SENSE_N reaches its plate through a replica of the tap string and tree, so both plate paths match at every code.
     - ripple bench at code 1 with the ripple at four phases to CLK, at every corner.
   * - 11
     - The noise estimate missed 150 uV at ff, 125 C.
     - stretch row
     - All three terms are budgeted. The row prints its miss.
     - noise bench at every corner, from .noise plus the sampled kT/C, reported as an estimate.
   * - 12
     - On a slow supply ramp with PD low, BIASOK rose near VDD = 1 V, and READY followed while the preamplifier had no headroom. With the supply held where BIASOK first rose (1.03 to 1.24 V), the reference was at 30% of its value and flags were wrong at every corner.
     - serious
     - A headroom detector, a replica of one preamplifier half whose tail VDS is compared with a PTAT reference, and a supply detector, four of the reference's PMOS mirror units against a sink of I_REF, are ANDed into BIASOK. Both are disabled by PD. The release lies between 1.48 and 1.54 V at every corner and crossing, and FLAG and READY are gated low while BIASOK is low.
     - the release bench, the startup bench, and the project's own rows on the ramp bench (whole macro, sequencer as kit cells) at every corner, ramped and held where BIASOK first rises. ``make ramp-sweep`` holds the supply at 1.0 to 1.6 V. Its one miss, READY near mid-supply at ss_cold during the ramp to 1.0 V, was removed by gating FLAG and READY with BIASOK at the macro's outputs.
   * - 13
     - The trip and latency rows are bound to the extracted circuit, and can pass on the schematic with no layout. A clock-to-gate coupling imbalance of 0.11 fF uses the whole 0.2 mV charge budget.
     - serious
     - The preamplifier, its switches and its storage capacitors are drawn mirrored about one axis, with AZ1 and AZ1_B across the whole cell and SAZ_B and CMP_B across the switch well, so each line passes both halves alike. Every bench of the sign-off configuration that holds the preamplifier simulates its extraction.
     - the preamplifier's own configuration (DRC, LVS, extraction and the residual offset row on the drawn cell), trip and latency on the extraction, and the extracted couplings in the design notes (at most 0.0001 fF apart). The planted layout fault, a 0.54 fF imbalance, is caught by the residual offset row.
   * - 14
     - Feeding the stability bench and the chain, fbswitch, headroom and settling review benches from an ideal PTAT source, controlled mirrors and timed sources hid what the real blocks do. With the phase generator's own timing, the settled fraction at ss_cold is 0.74 against the 0.85 of case 1.
     - serious for the benches
     - The five benches run on sylis_core, fed by sylis_bias, sylis_dac and sylis_phase. A shorter AZ2 delay raised the settled fraction but widened the offset spread at tt, so it was not kept.
     - the stability bench at every corner, and the review runs in the design notes. The settled fraction stands as an open point there.
   * - 15
     - The corners cross supply with process and temperature only one way, and the passives only with the transistors of the same side.
     - check
     - Each block's shortest bench is run at ss, -40 C, 1.98 V, at ff, 125 C, 1.62 V, and with the passives against the transistors (``make crossings``).
     - the crossings table in the design notes. Every row met, and the compare window and the settled fraction are short at some crossings.
   * - 16
     - The noise estimate missed the 150 uV stretch row at every corner (212 uV at tt).
     - stretch row
     - The bench counted the plates' wideband noise that the gates follow through C_IN but never hold. It now integrates the voltage across the capacitors. C_IN was raised to 1.5 pF before the preamplifier was drawn.
     - noise bench at every corner, with the attempt's figures in the design notes.
   * - 17
     - With PD high from time zero and no edge on it, the sequencer's flops stayed unknown in Icarus until the first clock edge, because the reset's continuous assignment settled before the flops waited for its edge.
     - serious for the benches
     - reset_n is made by ``always_comb``, which runs after every process has started. The synthesised netlist is unchanged.
     - the reset test (logic_reset), which counts every output still unknown after reset, and the design notes.
   * - 18
     - The ground macro's PMOS pairs, as pfet_01v8, needed about 1.09 V of VSG at ss, -40 C, which left 0.10 V of tail headroom at 1.62 V.
     - serious
     - Both pairs of the ground chain are pfet_01v8_lvt (L 1 um) in their own n-wells tied to VDD; the tails stay pfet_01v8. The feedback switches are transmission gates, since the NMOS alone had 400 kohm at ff, 125 C, 1.62 V.
     - the headroom review run of signoff/sylis_gnd.toml at every corner (``make review``) and at the four crossings (``make crossings``), which prints the stored level and each tail VDS: at least 0.301 V (preamplifier) and 0.253 V (stage 2); the fbswitch run, at most 1.60 kohm within 0.1 V of the stored level (design notes).
   * - 19
     - BIASOK could rise with the ground macro's PMOS tails in triode, since the shared headroom detector copies the NMOS half.
     - serious
     - The lvt pairs of case 18. No PMOS replica is ANDed into BIASOK, because the release run finds every tail above 0.15 V where BIASOK rises.
     - the release review run of benches/gnd at every corner and crossing (at least 0.212 V and 0.166 V where BIASOK rises at 1.478 to 1.536 V) and the project's held ramp rows of signoff/sylis_gnd.toml.
   * - 20
     - With the threshold on the p-side plate as in sylis_preamp, the ground macro would flag with no current and stay low at twice the threshold.
     - serious
     - sylis_gpreamp takes VTHG to its n-side plate and SNC to its p-side plate.
     - the chain review run at every corner and crossing (nine decisions right, among them FLAG low at zero drop and high at twice the code 4 threshold; all nine wrong with the fault applied), the function rows of signoff/sylis_gnd.toml, and the planted fault tests/faults/gpreamp_threshold_on_p_plate.patch, which gnd_function_tt catches.
   * - 21
     - PMOS pairs about three times as wide as the NMOS ones slow the ground chain's stages, so that s and the offset budget break.
     - serious
     - The ground chain is sized on pfet figures: 60 uA in the preamplifier (W 180 um, L 1 um, 26.7 kohm), and stage 2 at 30 uA with W 40 um, L 1 um and 0.5 pF output capacitors, both pairs' n-wells on VDD, from seven sizings run at three corners (design notes). Open in part: s is 0.892, 0.749 and 0.927 at tt, ss_cold and ff_hot and 0.705 at ff, 125 C, 1.98 V with res and cap high, below the 0.85 aimed at, and AZ2 opens 1.05 to 1.64 preamplifier time constants after AZ1 against two; a row of signoff/pending says so. The active current is 136.7 uA at tt.
     - the settling review run at every corner and crossing, which prints s, A1*A2, A1*A2*s and the AZ2 delay in time constants, and gnd_offset_code0 at every corner.
   * - 22
     - The ground macro's extracted rows had no drawn preamplifier, which repeats case 13.
     - serious
     - Open: sylis_gpreamp is drawn in the next step with its own analog configuration. Until then a row of signoff/pending says that the ground macro's rows are met on the schematics of its own cells, with the drawn latch extracted.
     - signoff/pending.
   * - 23
     - Stage 2, the latch and the DAC were simulated from netlists with estimated wiring, so the extracted rows covered one analog block of six, and a clock line over one output of stage 2 or one node of the latch would go unseen.
     - serious
     - The three cells are drawn with the matching of the preamplifier: pairs in common centroid with end dummies, loads side by side, capacitors, switches and the latch's logic mirrored, and AZ2, AZ2_B and LCLK across both halves alike. Their netlists lost the estimated wiring, and every bench of the models configuration simulates the four drawn cells extracted.
     - each cell's own configuration (DRC in KLayout and Magic, LVS, extraction and its locked row), the whole-chain rows of signoff/sylis.toml on the extractions, and the extracted couplings in the design notes. A planted layout fault for each cell is caught by a row of its configuration.
   * - 24
     - The latch's row is referred to the comparator's input through A1*A2*s of about 68, so a latch slip of up to about 19 mV passes it.
     - check
     - The latch's own offset at its inputs is measured apart, and its layout fault is a slip large enough to show at the input (LCLK over one regenerating node, +23 mV at the latch).
     - ``make latch-alone`` (30 samples at tt, recorded in the design notes) and the latch fault, which moves the chain's offset without mismatch to 0.29 to 0.34 mV at the three corners against the 0.1 mV bound of the latch's own no-mismatch row.
   * - 25
     - A DAC row on the resistor ratio would pass a string with one unit shorted, and LVS, which merges fingers, does not see a sink drawn with unequal fingers.
     - serious
     - The DAC row is the code error at 27 C, read on SNP minus VTH in the compare phase with the real bias and plates. The diode, the sink and its dummy share one diffusion with equal fingers.
     - the DAC's own configuration, and its fault (the diode drawn as one 4 um finger), which moves the code error from 0.078 to 0.737 mV.
   * - 26
     - Once the DAC was simulated from its extraction, the planted circuit fault in the DAC's netlist no longer reached any bench of the models configuration.
     - serious for the faults
     - The circuit fault now wires CODE0 and CODE1 to the DAC in the wrong order in sylis_core, which stays a netlist.
     - function_tt, which catches it.
   * - 27
     - ``make``, the main job, failed on a fresh clone, because it simulated the extracted preamplifier without building its layout.
     - serious
     - The channel and sign-off targets depend on every drawn cell's layout, and CI runs ``make`` on its clean checkout before ``make check``.
     - ``.ci/run``.
   * - 28
     - Three more analog configurations, the preamplifier's row at every corner and four extracted cells in every bench pushed CI past its 30 minutes (31 minutes for ``make check`` alone).
     - check
     - The offset search, which the offset, stage 2 and latch rows share, starts after two auto-zero cycles instead of four and takes nine steps instead of eleven (8 uV of resolution). Rows, corners and samples are unchanged.
     - the bench CPU record and the CI time in the design notes.
   * - 29
     - offset_code0 and gnd_offset_code0 named no corners, so signoff ran their 30 samples at tt only, where ss_cold kept 0.07 mV of margin. A repair that helped tt and hurt ss_cold would have passed.
     - serious
     - Both locked rows name tt, ss_cold and ff_hot. The offset is split into the share of each block's mismatch by scripts/offset_budget.py. The supply macro's row gives -0.224 to 0.206, -0.216 to 0.213 and -0.297 to 0.281 mV, within the 0.30 mV aim at every corner, with 0.003 mV to spare at ff_hot, and the design notes record the attempts.
     - offset_code0 and gnd_offset_code0, 30 samples at each of the three corners, and ``make offset-budget``.
   * - 30
     - The settled fraction s was 0.774 at ss_cold and 0.784 at ff, 125 C, 1.98 V with res and cap high, against 0.85, and a half cycle with AZ2 two time constants after AZ1 and 3.4 of compare did not fit where the stage time constant exceeded 4 ns.
     - serious
     - More current at the same gain in both stages (preamplifier 40 to 60 uA with its load 27.5 to 18.3 kohm, stage 2 30 to 50 uA with 37 to 27.7 kohm), which brings the fitted time constant to 3.0 to 3.5 ns at the corners and at most 3.8 ns at the crossings, and a phase generator whose AZ2 delay follows it: a strong-p restore inverter whose gate is most of the timing capacitance, a wider pull-up and a 34 kohm resistor. On the supply macro AZ2 opens 2.01 to 2.18 fitted time constants after AZ1 at the three corners and 1.94 to 2.15 at the crossings, and s is 0.947 to 0.988 at the corners and 0.938 to 0.990 at the crossings. On the ground macro s is 0.903 to 0.991 everywhere, with AZ2 1.79 to 2.11 time constants after AZ1.
     - the settling bench (a1a2, settled_s, tau_fit_ns, az2_delay_fit, half_cycle_ns) and the phase bench at every corner and crossing (``make review``, ``make crossings``), and the latency row.
   * - 31
     - The ground chain's gain does not reach A1*A2*s of 60: A = (gm/ID) x load drop, with gm/ID about 14 for the PMOS pairs.
     - serious
     - Open in part. The ground preamplifier's pair moved to W 100, L 0.75 with a 27.5 kohm load, which with the retimed phases brings s to 0.903 to 0.991 at every corner and crossing, but A1*A2*s is 52.9, 48.1 and 52.3 at tt, ss_cold and ff_hot. A resized stage 2 (W 60, L 0.75) gave more gain but widened the offset row beyond 0.5 mV at ff_hot, and was not kept. The ground macro therefore holds the specification's 0.5 mV, as the plan allows, and not the 0.30 mV aim, and signoff/pending lists it with its figures (-0.279 to 0.346, -0.238 to 0.294 and -0.340 to 0.435 mV at tt, ss_cold and ff_hot, 30 samples a corner).
     - the settling review run and gnd_offset_code0 at every corner.
   * - 32
     - A clean-clone CI with the offset rows at every corner used 314 CPU-minutes in 44.1 minutes on eight cores, more than two and a half hours on a machine of two cores against CI's 120 minutes. Six configurations ran at once with a worker per core each, and every layout fault reran its row's 30 or 90 mismatch samples.
     - serious
     - ``make signoff`` runs one configuration at a time with a worker per core, the longest first, and the flow's OpenROAD on one thread. The layout faults of the preamplifier, stage 2 and the latch aim at the project's own rows of the same bench without mismatch at each corner, bounded at 0.1 mV. The trip search covers 0.4 to 1.9 times the threshold in ten steps, the function ramp takes nine decisions, the trip bench steps at most 2 ns, and the code, DAC and preamplifier benches, which took 0.1 ns steps throughout, at most 0.5, 0.5 and 0.25 ns, each chosen by a run before and after. Rows, corners and samples are unchanged.
     - the elapsed and CPU time that ``.ci/run`` prints at its end, within 200 CPU-minutes, and doc/bench_cpu.rst.
   * - 33
     - At 125 C and 1.62 V one sample in ten kept BIASOK low: the narrow headroom replica read the tail 70 mV low, with 49 mV sigma.
     - serious
     - A 2 uA replica of 4 um devices; a larger comparator.
     - wake_hot_low_supply rows.
   * - minor
     - The drawn latch alone decided at -1.1 mV without mismatch against 0.01 mV on its schematic, because its two sides were loaded unequally (op and on to VSS 0.12 fF apart).
     - check
     - Ground strips outside both outer riser links and tail guards outside both input tracks. The latch alone now decides at 0.016, -0.022 and 0.055 mV at tt, ss_cold and ff_hot without mismatch, and every pair of couplings of the two sides agrees within 0.003 fF except the crossing of qb and DEC, which is static while the latch regenerates.
     - ``make latch-alone``, which runs the latch alone without mismatch and with 30 samples at the three corners, and latch_offset_systematic.
   * - minor
     - The turn-rounds of the ground macro carry 8 uA and the bias block draws 5.6 uA, so the current budget starts from the measured figures, not the planned 6 and 3 uA.
     - check
     - The budget starts from the measured current. The faster stages and the phase generator's restore inverter raised the supply macro's active current from 112.4 to 156.0 uA at tt, and the headroom detector of case 33 to 158.1 uA, against the 170 uA limit.
     - active_current and gnd_active_current at tt.
   * - minor
     - The added rows and the ground macro pushed CI toward 35 minutes on eight cores at the CPU time of the run before.
     - check
     - The stage 2 and latch rows keep their 30 samples at tt only, because the whole-chain offset rows already run 30 samples at every corner with the drawn cells.
     - the CPU time that ``.ci/run`` prints, and doc/bench_cpu.rst.
