# SYLIS

SYLIS is a pair of built-in current monitor macros on SKY130. Each senses the current in a strap by the strap's own resistance, a 1 ohm run of met5, and raises FLAG within two cycles of a 20 MHz compare clock when the millivolt drop across the strap exceeds a threshold set by three static code pins (1 mV a step at 27 C). The threshold is a PTAT current from a beta-multiplier reference through a string of res_high_po units, so it rises with temperature as the metal strap does. The comparator is auto-zeroed every cycle: a preamplifier with input offset storage, a second stage with output offset storage and a StrongARM latch. A SystemVerilog sequencer counts the wake-up after the power-down pin PD falls, runs the auto-zero and compare phases, and raises READY with the first valid decision.

- **sylis**, the supply-current monitor, watches a 1.8 V supply strap between the supply pad and the core rail. Its threshold hangs below the supply, and its preamplifier and stage 2 have NMOS input pairs.
- **sylis_gnd**, the ground-return monitor, watches the ground strap between the core's ground rail and the ground pad, where the return current lifts the core's ground above the pad. Its threshold hangs above the pad's ground, its sense and compare switches are NMOS, and its preamplifier and stage 2 have pfet_01v8_lvt input pairs in their own n-wells. Its bias block, latch, phase generator and sequencer are the supply monitor's own cells.

## Block diagrams

sylis, the supply-current monitor:

```
 pad ──R 1 ohm met5── core rail                  CLK   PD
  │                      │                        │     │
SENSE_P               SENSE_N                 ┌───┴─────┴────┐
  │  ┌──────────┐        │                    │  sylis_seq   │──► FLAG, READY
  ├──┤sylis_dac ├─VTH──┐ │                    │  (d_cosim)   │◄── BIASOK
  │  │ + replica├─SNP─┐│ │                    └──┬────────▲──┘
  │  └────┬─────┘     ▼▼ ▼                  PHASE│     DEC│
  │   IB_DAC     ┌──────────────┐  ┌────────┐  ┌──┴───────┴─┐
  │  ┌─────────┐ │ sylis_preamp ├─►│ stage2 ├─►│ sylis_latch │
  │  │sylis_bias├►│ IOS, switches│  │  OOS   │  └──────▲──────┘
  │  └─────────┘ └──────▲───────┘  └───▲────┘         │ LCLK_L
  └── (SENSE_P also feeds the plates)  │               │
                 AZ1, SAZ_B, CMP_B     AZ2 ─── sylis_phase
```

sylis_gnd, the ground-return monitor; the cells shared with sylis are sylis_bias, sylis_latch, sylis_phase and the sequencer with its buffers (sylis_control):

```
 core ground ──R 1 ohm met5── ground pad (VSS)                 CLK   PD
       │                          │                             │     │
    SENSE_C                    SENSE_R                     ┌────┴─────┴────┐
       │   ┌───────────┐          │                        │ sylis_control │──► FLAG, READY
       │   │sylis_gdac ├─VTHG─┐   │                        │ (sylis_seq)   │◄── BIASOK
       └──►│ + replica ├─SNC─┐│   │                        └──┬────────▲───┘
           └────┬──────┘     ▼▼   │                      PHASE│     DEC│
            IB_DAC     ┌───────────────┐  ┌──────────────┐  ┌─┴────────┴───┐
 sylis_bias ──────────►│ sylis_gpreamp ├─►│ sylis_gstage2├─►│ sylis_latch  │
                       │ PMOS pair, IOS│  │ PMOS pair,OOS│  └──────▲───────┘
                       └──────▲────────┘  └──────▲───────┘         │ LCLK_L
            (SENSE_R also feeds the plates)      │                 │
                       AZ1, SAZ_B, CMP_B        AZ2 ───────── sylis_phase
```

| Cell | File | Contents |
|---|---|---|
| sylis_bias | spice/sylis_bias.spice | beta multiplier (K = 8), start-up, power-down clamps, mirrors, BIASOK with a headroom detector and a supply detector |
| sylis_dac | spice/sylis_dac.spice, layout/sylis_dac.py | 7-unit tap string, NMOS sink, PMOS tap tree, replica string and tree for SENSE_N; drawn and simulated extracted |
| sylis_preamp | spice/sylis_preamp.spice, layout/sylis_preamp.py | NMOS pair, res_high_po loads, 1.5 pF MIM input capacitors, sense, compare and feedback switches; drawn with gdstk and simulated extracted |
| sylis_stage2 | spice/sylis_stage2.spice, layout/sylis_stage2.py | NMOS pair, resistor loads, MIM output capacitors, reset switches; drawn and simulated extracted |
| sylis_latch | spice/sylis_latch.spice, layout/sylis_latch.py | StrongARM latch with a set-reset latch of kit NOR gates; drawn and simulated extracted |
| sylis_phase | spice/sylis_phase.spice | release delay, AZ2 delay, break-before-make, switch and latch clock drivers |
| sylis_core | spice/sylis_core.spice | the six blocks above |
| sylis | spice/sylis.spice | sylis_core and sylis_control |
| sylis_gdac | spice/sylis_gdac.spice | NMOS mirror of IB_DAC turned round by a PMOS mirror that sources the DAC current into a 7-unit string down to SENSE_R; NMOS tap tree; replica string and tree from SENSE_C |
| sylis_gpreamp | spice/sylis_gpreamp.spice | pfet_01v8_lvt pair with a pfet_01v8 tail fed through a local NMOS turn-round, res_high_po loads to ground, 1.5 pF MIM input capacitors, NMOS sense and compare switches, transmission-gate feedback switches |
| sylis_gstage2 | spice/sylis_gstage2.spice | pfet_01v8_lvt pair, loads to ground, MIM output capacitors, PMOS reset switches to VDD on the latch side |
| sylis_gcore | spice/sylis_gcore.spice | sylis_bias, sylis_gdac, sylis_gpreamp, sylis_gstage2, sylis_latch and sylis_phase |
| sylis_gnd | spice/sylis_gnd.spice | sylis_gcore and sylis_control |
| sylis_control | spice/sylis_control.spice | the sequencer with kit buffers on every pin and the output gating, shared by both macros; its sequencer is sylis_seq in d_cosim (spice/sylis_seq_cosim.spice) or synthesised to sky130_fd_sc_hd cells (spice/sylis_seq_gl.spice), whichever file a bench includes |
| sylis_seq | rtl/sylis_seq.sv, flow/ | reset synchroniser, wake count of 64, phase gating, FLAG and READY registers; placed and routed by the stock OpenROAD flow on sky130hd |
| sylis_model | model/sylis_model.sv | real-number model of the channel around sylis_seq, for either macro, with parameters from that macro's block runs at each corner |

## Ports

sylis:

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, tied at the pad end of the strap |
| VSS | supply | ground |
| SENSE_P | input | Kelvin line to the strap's pad end, carries the DAC current |
| SENSE_N | input | Kelvin line to the strap's core end, carries no DC current |
| CLK | input | 20 MHz compare clock |
| PD | input | power-down, high while the chip sleeps |
| CODE0 to CODE2 | input | static threshold code, 1 mV a step at 27 C, code 0 is zero threshold |
| FLAG | output | high while the last decision found the drop above threshold, updated on the falling clock edge, low while READY is low |
| READY | output | rises with the first valid FLAG after wake, low in power-down |

sylis_gnd:

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, tied at the pad end of the ground strap, so the macro's own current does not flow in the strap |
| SENSE_R | input | Kelvin line to the ground strap's pad end, carries the DAC current, about 1 uA at 27 C, into the pad |
| SENSE_C | input | Kelvin line to the ground strap's core end, carries no DC current |
| CLK, PD, CODE0 to CODE2, FLAG, READY | | as in sylis |

## Results

### sylis

The figures are from the clean-clone `.ci/run` of commit c4dbc6c on 2026-12-25, which took 81.9 minutes and 587.3 CPU-minutes on eight cores, over the 200 CPU-minutes held (signoff/pending; on that day the offset bench at tt ran 1.5 to 2.8 times slower alone than in the bench CPU record), with an empty HOME and ran the configurations of both macros. `signoff run signoff/sylis.toml` ended SIGNOFF PASS (20 of 20 rows met, the three planted faults caught). The four configurations of the drawn cells, sylis_preamp.toml, sylis_stage2.toml, sylis_latch.toml and sylis_dac.toml, each ended SIGNOFF PASS (DRC in KLayout and Magic, LVS, extraction, the cell's rows and its planted layout fault). In the models configuration the preamplifier, stage 2, the latch and the DAC are simulated from their extracted layouts (capacitance only), and the bias block and the phase generator from their netlists with estimated junction areas and wire loads. Rows whose bench holds the four drawn cells are marked extracted. The worst value over the corners and samples that the row names is given. doc/datasheet.rst gives each figure at each corner. The residual offset holds the plan's 0.30 mV aim at tt and ss_cold but not at ff_hot (-0.346 to 0.296 mV), where the 0.003 mV to spare of an earlier draw did not survive the bias block's new device count (signoff/pending), and the compare phase settles to at least 0.938 of A1*A2 at every corner and crossing (design notes, offset at every corner).

| Row | Limit | Result | Corners and samples | Source |
|---|---|---|---|---|
| trip_code4 | 0.7 to 1.4 x 4 mV*T/300 K | 0.889 to 1.128 | tt, ss_cold, ff_hot, 10 samples each | extracted |
| offset_code0 | -0.5 to 0.5 mV, mean -/+ 3 sigma | -0.346 to 0.296 mV | tt, ss_cold, ff_hot, 30 samples each | extracted |
| latency | at most 100 ns | 83.1 ns | tt, ss_cold, ff_hot | extracted |
| wake | at most 5 us | 3.80 us | tt, ss_cold, ff_hot | extracted |
| wake_hot_low_supply (own row) | at most 5 us | 4.15 us | tt, ss_cold, ff_hot at 125 C and 1.62 V, 10 samples each | extracted |
| active_current | at most 170 uA | 158.1 uA | tt | extracted |
| powerdown_current | at most 5 uA | 0.098 uA | ff_hot | extracted, sequencer as kit cells |
| model_trip | within 0.3 mV | -0.0011 to -0.0002 mV | tt, ss_cold, ff_hot | model against extracted |
| function | 0 wrong decisions | 0 | tt, ss_cold, ff_hot, 10 samples each | extracted |
| function_tt | at most 0.5 mV | 0.023 mV | tt | extracted |
| stability | at least 60 deg | 112.9 deg | tt, ss_cold, ff_hot | extracted |
| startup | at most 2 us | 0.96 us | tt, ss_cold, ff_hot | schematic (bias block) |
| logic_bench | 0 failed checks | 0 of 21233 | tt | RTL sequencer and channel model in Icarus |
| logic_reset | 0 unknown outputs | 0 (8704 checks) | tt | RTL sequencer in Icarus |
| flow_setup | at least 0 ns | 1.414 ns | slow and fast Liberty, 5% derate | routed by the stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.169 ns | slow and fast Liberty, 5% derate | routed by the stock OpenROAD flow |
| flow_violations | 0 | 0 | | routed by the stock OpenROAD flow |
| preamp_residual_offset | -0.5 to 0.5 mV, mean -/+ 3 sigma | -0.40 to 0.37 mV | tt, ss_cold, ff_hot, 30 samples each | drawn preamplifier extracted, other blocks schematic |
| stage2_residual_offset | -0.5 to 0.5 mV, mean -/+ 3 sigma | -0.23 to 0.18 mV | tt, 30 samples | drawn stage 2 extracted, other blocks schematic |
| latch_residual_offset | -0.5 to 0.5 mV, mean -/+ 3 sigma | -0.24 to 0.25 mV | tt, 30 samples | drawn latch extracted, other blocks schematic |
| dac_code_error | at most 0.5 mV | 0.031 mV | tt | drawn DAC extracted, other blocks schematic |
| preamp_residue_systematic (own row) | -0.1 to 0.1 mV | 0.008 to 0.020 mV | tt, ss_cold, ff_hot, no mismatch | drawn preamplifier extracted, other blocks schematic |
| stage2_offset_systematic (own row) | -0.1 to 0.1 mV | -0.015 to -0.012 mV | tt, ss_cold, ff_hot, no mismatch | drawn stage 2 extracted, other blocks schematic |
| latch_offset_systematic (own row) | -0.1 to 0.1 mV | 0.002 to 0.023 mV | tt, ss_cold, ff_hot, no mismatch | drawn latch extracted, other blocks schematic |
| no_false_trip (stretch) | 0 decisions | 0 | tt, ss_cold, ff_hot | extracted |
| input_noise (stretch) | at most 150 uV | 131.6 uV | tt, ss_cold, ff_hot | estimate from .noise and sampled kT/C, extracted |
| ramp_early_ready (own row) | 0 events | 0 | tt, ss_cold, ff_hot, ramped and held | extracted, sequencer as kit cells |
| ramp_first_flag (own row) | 0 wrong decisions | 0 | tt, ss_cold, ff_hot, ramp to 1.2 V in 1 us, then 0.15 V/us | extracted, sequencer as kit cells |
| ramp_hold_first_flag (own row) | 0 wrong decisions | 0 | tt, ss_cold, ff_hot, held at 1.503, 1.499 and 1.511 V | extracted, sequencer as kit cells |

The three rows of the drawn cells without mismatch are the project's own. They hold each cell to the systematic part of the offset budget, and its planted layout fault is judged on them. The wake row at 125 C and 1.62 V and the three ramp rows are the project's own too. The first runs the wake bench with 10 mismatch samples at each corner's transistors and passives at the hot end of the lowest supply, where the headroom detector of sylis_bias has the least margin. They ramp VDD from 0 with PD low and check the first two flags at twice the threshold and one at half the threshold. The last one holds the supply where BIASOK first rises, which stands for an arbitrarily slow ramp. BIASOK waits for a supply detector and for a replica of one preamplifier half, so it rises at 1.48 to 1.54 V at every corner and crossing, and at 1.41 to 1.58 V over 30 mismatch samples at each of five corners and four temperatures (design notes, release at a low supply). The rows of the drawn cells' own configurations simulate that cell from its extraction and the other blocks from their netlists. The model's long sweeps are recorded in doc/model_sweeps.rst. signoff/pending, which CI prints, lists what is not yet built or not yet met.

### sylis_gnd

The figures are from the same clean-clone `.ci/run` of commit c4dbc6c, in which `signoff run signoff/sylis_gnd.toml` ended SIGNOFF PASS (15 of 15 rows met, the planted fault caught). The ground monitor's own cells, sylis_gdac, sylis_gpreamp and sylis_gstage2, are simulated from their schematics, the shared latch from its extracted layout and the bias block and the phase generator from their netlists, which the table gives as "schematic": the trip and latency rows are met on the schematic only until sylis_gpreamp is drawn, and a row of signoff/pending says so. The compare phase now settles to at least 0.903 of A1*A2 at every corner and crossing, but A1*A2*s is 42.9 to 60.9 against the plan's 60, so the residual offset holds the specification's 0.5 mV but not the plan's 0.30 mV aim; signoff/pending lists it with its best figures.

| Row | Limit | Result | Corners and samples | Source |
|---|---|---|---|---|
| gnd_trip_code4 | 0.7 to 1.4 x 4 mV*T/300 K | 0.835 to 1.041 | tt, ss_cold, ff_hot, 10 samples each | schematic |
| gnd_offset_code0 | -0.5 to 0.5 mV, mean -/+ 3 sigma | -0.366 to 0.367 mV | tt, ss_cold, ff_hot, 30 samples each | schematic |
| gnd_latency | at most 100 ns | 83.3 ns | tt, ss_cold, ff_hot | schematic |
| gnd_wake | at most 5 us | 3.80 us | tt, ss_cold, ff_hot | schematic |
| gnd_wake_hot_low_supply (own row) | at most 5 us | 4.15 us | tt, ss_cold, ff_hot at 125 C and 1.62 V, 10 samples each | schematic |
| gnd_active_current | at most 170 uA | 149.0 uA | tt | schematic |
| gnd_powerdown_current | at most 5 uA | 0.097 uA | ff_hot | schematic, sequencer as kit cells |
| gnd_model_trip | within 0.3 mV | -0.0005 to 0.0222 mV | tt, ss_cold, ff_hot | model against schematic |
| gnd_function | 0 wrong decisions | 0 | tt, ss_cold, ff_hot, 10 samples each | schematic |
| gnd_function_tt | at most 0.5 mV | 0.231 mV | tt | schematic |
| gnd_stability | at least 60 deg | 99.3 deg | tt, ss_cold, ff_hot | schematic |
| gnd_no_false_trip (stretch) | 0 decisions | 0 | tt, ss_cold, ff_hot | schematic |
| gnd_input_noise (stretch) | at most 150 uV | 101.2 uV | tt, ss_cold, ff_hot | estimate from .noise and sampled kT/C, schematic |
| gnd_ramp_hold_early_ready (own row) | 0 events | 0 | tt, ss_cold, ff_hot, held at 1.505, 1.500 and 1.513 V | schematic, sequencer as kit cells |
| gnd_ramp_hold_first_flag (own row) | 0 wrong decisions | 0 | tt, ss_cold, ff_hot, held as above | schematic, sequencer as kit cells |

The wake row at 125 C and 1.62 V is the project's own, as in sylis. The two ramp rows are the project's own too: VDD ramps from 0 with PD low and is held where BIASOK first rises, the release point at which the PMOS tails have the least headroom. doc/datasheet.rst gives each figure at each corner, and the design notes the review runs at every corner and crossing.

## Setting up and running

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt (gdstk among them), and `signoff`, the sign-off tool of the project, which judges every row. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the channel at the typical corner, builds the sequencer and runs the trip bench. It prints the code 4 trip point and the FLAG sequence of the ramp to twice the threshold and back:

```
make
```

The tests, first the Python tests of the project's own measurements, then the four drawn cells' GDS from their scripts, then `signoff run` on each configuration in signoff/, one at a time and the longest first, each with a worker per core, so that no more simulations run at once than there are cores:

- sylis.toml (kind models): the whole channel with the four drawn cells extracted, the model against the transistors, the sequencer's Icarus benches and its OpenROAD flow.
- sylis_preamp.toml, sylis_stage2.toml, sylis_latch.toml and sylis_dac.toml (kind analog): DRC, LVS, extraction, the cell's locked row and its planted layout fault. The fault of the preamplifier, stage 2 and the latch is judged on the project's own row of the same bench without mismatch at each corner, which holds the cell to the systematic part of the offset budget (0.1 mV).
- sylis_gnd.toml (kind models): the ground-return monitor, its own cells from their schematics and the drawn latch extracted, the model with the ground macro's own block parameters against the transistors, and its planted circuit fault, the threshold on the wrong plate of the preamplifier, which gnd_function_tt catches.

```
make check
```

The benches of both macros are short decks in benches/ and benches/gnd/ around the control scripts of benches/lib, which serve both.

`make layout` writes the GDS of sylis_preamp, sylis_stage2, sylis_latch and sylis_dac under build/gds/, and `make layout-plots` redraws their pictures in doc/ with KLayout. `make latch-alone` measures the drawn latch's own offset at its inputs, without mismatch and over 30 samples at each corner, and `make offset-budget` splits each macro's residual offset into the shares of the preamplifier's, stage 2's and the latch's mismatch at each corner (scripts/offset_budget.py). `make sizing` rebuilds the gm/ID, switch and delay tables with ngspice and prints each derived size beside the one in the netlist. `make review` makes the review runs that doc/design_review.rst names for both macros, `make crossings` runs each block's shortest bench at the four crossings of signoff/review/crossings.toml and the ground macro's own benches at the same crossings (signoff/review/crossings_gnd.toml), and `make ramp-sweep` holds the supply at 1.0 to 1.6 V with PD low at every corner (`make ramp-table` prints its table again). `make sweep` runs the model's code, temperature and flag probability sweeps at each corner with the transistor code bench beside them, and `make supply` the active and power-down current at each corner. `make datasheet-plots` draws the datasheet's curves from the last `make signoff`, `make sweep` and `make supply`. These targets run outside CI, and their figures are recorded in the design notes, doc/model_sweeps.rst and doc/datasheet.rst. CI runs `.ci/run`, which installs the Python packages, runs the main job `make` and then calls `make check`, and prints its elapsed time and the CPU time of all its processes at its end. The whole run must stay within 200 CPU-minutes, so that it ends within CI's 120 minutes on a machine of two cores, and within 30 minutes on eight cores; doc/bench_cpu.rst records each run.

## Documents

- doc/datasheet.rst: the reference manual of both macros, with every row at each corner and the main curves.
- doc/model_sweeps.rst: the model's parameters, sweeps and its agreement with the code bench.
- doc/design_review.rst: the plan review's findings, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures with their cause and fix, and the open points.
- doc/bench_cpu.rst: the CPU time of each bench, alone and in the last clean-clone CI run, and what each change to the benches saved.
- doc/sylis_preamp_layout.png, doc/sylis_stage2_layout.png, doc/sylis_latch_layout.png and doc/sylis_dac_layout.png: the drawn cells, made from their GDS by layout/render.py.
