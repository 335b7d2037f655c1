Bench CPU time
==============

CI must end within its 120 minutes on a machine of two cores, so the whole of ``.ci/run`` is held to 200 CPU-minutes, the user plus system time of all its processes, and to 150 CPU-minutes with the configurations of the supply macro alone. With the ground macro's configuration, CI on eight cores is also held to 30 minutes. ``.ci/run`` prints its elapsed time and that CPU time as its last line, from bash's ``times``. ``make signoff`` runs the configurations one at a time, the longest first, each with ``-j`` set to the number of cores, so no more simulations run at once than there are cores. OpenROAD in the flow bench runs on one thread. The analysis time that ngspice prints is read from each run's log. Under a load of more runs than cores it follows elapsed time and is not a CPU time, and even with one run a core it is only close to one. The CPU times below come from ``/usr/bin/time`` or from ``times``.

Clean-clone CI run
------------------

The clean-clone ``.ci/run`` of commit c4dbc6c on 2026-12-25, which adds the wake rows at 125 C and 1.62 V on both macros (30 wake runs each) and the resized headroom detector, took 4913 s (81.9 minutes) and 35241 CPU s (587.3 CPU-minutes) on the otherwise idle eight-core machine, as its last line printed, against the 200 CPU-minutes held. Every configuration ended SIGNOFF PASS and every planted fault was caught. Its steps took 2112 s (signoff/sylis.toml), 2030 s (signoff/sylis_gnd.toml), 161, 196, 256 and 84 s (the preamplifier, stage 2, latch and DAC configurations), and its spec checks 15517 and 14883 s of ngspice analysis time in all, of which the wake bench took 4299 and 4582 s in 33 runs each. Most of the rise came from the machine: on it, after the run, the offset bench at tt alone took 75.8, 50.7, 40.6 and 48.5 CPU s in four runs one after another, two of them on the sources of commit 0a54b6e, against 27.1 s in the table of runs measured alone below, and two copies of the same run, one of each version, took 6089 time points each. At the recorded 52.7 CPU s a wake run, the 60 added runs cost about 53 CPU-minutes.

The clean-clone ``.ci/run`` of commit f88deb1 on 2026-12-25, with the faster stages, the retimed phase generator and the balanced latch, took 2062 s (34.4 minutes) and 12735 CPU s (212.2 CPU-minutes) on the otherwise idle eight-core machine, 12.2 CPU-minutes over the 200 held, mostly in the two macros' spec checks (884 and 769 s against 671 and 557 s at 05970bf). Every configuration ended SIGNOFF PASS and every planted fault was caught. A first clean-clone run of the same commit, made while offset budget runs, ``make supply`` and ``make sweep`` shared the machine (about 15 simulations on 8 cores), gave the same figure in every row but took 3024 s and 14183 CPU s (236.4 CPU-minutes), above the 200 CPU-minutes held: under that load each run's CPU time grows with its elapsed time, as for ngspice's analysis time below. Its spec checks took 1642 s (signoff/sylis.toml) and 853 s (signoff/sylis_gnd.toml). The tables below are from e4c5d2b.

The clean-clone ``.ci/run`` of commit e4c5d2b on 2026-12-25, on eight cores with an empty HOME, took 1604 s (26.7 minutes) and 9926 CPU s (165.4 CPU-minutes), as its last line printed. The run of commit 05970bf after it, whose noise and release benches drive their pins through resistors, took 1561 s (26.0 minutes) and 9626 CPU s (160.4 CPU-minutes), with the same figure in every row; the tables below are from e4c5d2b. Every configuration ended SIGNOFF PASS, every planted fault was caught, and signoff/pending held the ground macro's two open rows. The run before it, of commit 6e5149a, the first with the ground macro built, took 1824 s (30.4 minutes) and 10855 CPU s (180.9 CPU-minutes) with the same figures in every row; the change between them is the ramp bench's step, below. The run of signoff/sylis_gnd.toml alone at commit 6e5149a took 717 s and 4145 CPU s (69.1 CPU-minutes) under ``/usr/bin/time``. The clean-clone run of commit e111227, before the ground macro was built, took 1212 s (20.2 minutes) and 7493 CPU s (124.9 CPU-minutes); the two runs before it, of commits 849597d and 7fad8d7, took 19.4 and 20.5 minutes and 122.0 and 124.9 CPU-minutes. The runs of the same benches differ by about 5% in CPU time from one CI run to the next on this machine. The clean-clone CI run of commit 3dc1c44 with the offset rows at every corner had used 314 CPU-minutes in 44.1 minutes (architecture, section "Benches and CPU").

.. list-table::
   :header-rows: 1

   * - Step of ``.ci/run``
     - Elapsed s, e4c5d2b
     - Elapsed s, 6e5149a
     - ngspice analysis s, all runs, e4c5d2b
   * - installs, sequencer, layouts, Python tests and the main job
     - 52
     - 40
     - 30
   * - signoff/sylis.toml
     - 674
     - 716
     - 4259 in its spec check
   * - signoff/sylis_gnd.toml
     - 596
     - 728
     - 3510 in its spec check
   * - signoff/sylis_preamp.toml
     - 63
     - 80
     - 327
   * - signoff/sylis_stage2.toml
     - 88
     - 121
     - 453
   * - signoff/sylis_latch.toml
     - 97
     - 102
     - 479
   * - signoff/sylis_dac.toml
     - 34
     - 37
     - 13

In the run of 6e5149a the 30.4 minutes were 0.4 minutes over the 30 minutes held for eight cores. Most of the excess was a tail: in both macros' spec checks the ramp runs, the project's own rows, start last, after the locked rows, and ran for 195 to 271 s of analysis time each with the other cores idle (ground macro: started 390 to 424 s into its spec check of 650 s). The order of the runs within a configuration is signoff's. The ramp bench therefore now steps at most 1 ns instead of 0.5 ns, with the gear integration that its decks set. On copies of the two versions run side by side, four runs at once on the idle machine, a ground ramp run at tt held where BIASOK rises took 177 CPU s against 242, and a supply one at ss_cold 197 against 254 (``/usr/bin/time``). All nine ramp runs of CI, and the 21 runs of ``make ramp-sweep`` held at 1.0 to 1.6 V at the three corners, gave the same verdicts, BIASOK levels, READY times to four digits and 67 wake cycles as with 0.5 ns (design notes, held-supply sweep). The CI run of e4c5d2b, after the change, took 158 s of analysis time for its longest ground ramp run and 189 s for its longest supply one.

Runs measured alone
-------------------

Each run was made by ``signoff sim CONFIG BENCH --corner C --samples 0`` under ``/usr/bin/time`` on the eight-core machine, with at most one other such run beside it, on 2026-12-24 at commit 849597d. The trip bench was measured with its deck of commit e111227, and the wake, active and ripple benches at that commit on 2026-12-25. The command's CPU time includes about 4 s of signoff's own work before the simulation (the extraction of the drawn cells), which ``signoff run`` makes once for all runs. The runs in CI count the spec check and the planted faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU s, command
     - ngspice analysis s
     - Runs in CI
   * - trip
     - tt
     - 36.5, 40.7
     - 31.7, 35.5
     - 31
   * - offset
     - tt
     - 27.1
     - 21.3
     - 90
   * - offset
     - ss_cold
     - 26.9
     - 21.0
     -
   * - latency
     - tt
     - 64.7
     - 59.3
     - 3
   * - wake
     - tt
     - 52.7
     - 47.2
     - 3
   * - active
     - tt
     - 44.5
     - 39.0
     - 1
   * - powerdown
     - ff_hot
     - 30.5
     - 24.5
     - 1
   * - ripple
     - tt
     - 46.0
     - 41.4
     - 3
   * - codes
     - tt
     - 47.8
     - 42.4
     - 3
   * - model
     - tt
     - 55.9
     - 45.8
     - 3
   * - noise
     - tt
     - 6.2
     - 0.6
     - 3
   * - stability
     - tt
     - 4.5
     - 0.5
     - 3
   * - startup
     - tt
     - 2.5
     - 0.7
     - 3
   * - ramp, hold = 0
     - ss_cold
     - 310.2
     - 303.4
     - 3
   * - ramp, hold = 1
     - ss_cold
     - 346.3
     - 339.2
     - 3
   * - preamp
     - tt
     - 11.4
     - 6.0
     - 96
   * - preamp
     - ss_cold
     - 10.9
     - 4.9
     -
   * - stage2
     - tt
     - 20.4
     - 14.9
     - 36
   * - latch
     - tt
     - 21.5
     - 15.5
     - 36
   * - dac
     - tt
     - 21.2
     - 15.1
     - 2

Changes and what they saved
---------------------------

Each change was run before and after at one corner. The figures moved by less than a tenth of their rows' margins, except where a change was not kept (design notes, CI on two cores). The CPU times of a pair were measured under the same load.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Figure before, after
     - CPU s a run before, after
     - Runs in CI
     - CPU-minutes saved in CI
   * - trip search from 0.4 to 1.9 times the threshold in ten steps, function ramp of nine decisions
     - tt
     - trip ratio 0.9862, 0.98776; wrong decisions 0, 0
     - 47.4, 40.9
     - 31
     - 3.4
   * - trip bench steps of at most 2 ns instead of 1 ns
     - tt
     - trip ratio 0.98776, 0.98776
     - 41.2 and 42.8, 36.5 and 40.7
     - 31
     - 1.8
   * - code bench steps of at most 0.5 ns instead of 0.1 ns
     - tt
     - code error 0.05482, 0.05481 mV
     - 127.4, 47.3
     - 3
     - 4.0
   * - DAC bench steps of at most 0.5 ns instead of 0.1 ns
     - tt
     - code error 0.07883, 0.07756 mV
     - 47.4, 20.9
     - 2
     - 0.9
   * - preamplifier bench steps of at most 0.25 ns instead of 0.1 ns
     - ss_cold
     - row, 30 samples, -0.4364, -0.4415 mV
     - 13.3, 10.5
     - 96
     - 4.5
   * - offset search steps of at most 0.5 ns, not kept
     - ss_cold
     - row, 30 samples, -0.4289, -0.4752 mV
     - 18.9, 8.4, eight runs at once
     - 90
     - none
   * - ramp bench steps of at most 1 ns instead of 0.5 ns, gear integration
     - tt (ground macro), ss_cold (supply macro), held where BIASOK rises
     - READY at 6.401 and 6.351 us, 67 wake cycles, both before and after
     - 242 and 254, 177 and 197
     - 9
     - about 9
   * - latency bench steps of at most 2 ns, not kept
     - ff_hot
     - latency 83.03, 84.94 ns
     - analysis 61.8, 57.8 for its longest run in CI
     - 3
     - none

Each layout fault of the preamplifier, stage 2 and the latch reran its row's 90, 30 and 30 mismatch samples and now runs three, at no mismatch, which saves 87, 27 and 27 runs, or about 25 minutes of analysis time at the per-run times above with the preamplifier's earlier 0.1 ns steps. Their own no-mismatch rows add nine runs, about 1.8 minutes. Running one configuration at a time saves what the runs lost by sharing cores: the same runs cost about half as much again when six configurations ran at once on eight cores (architecture, section "Benches and CPU").

Benches in the CI run
---------------------

The tables give ngspice's analysis time of every run in the clean-clone CI run of commit e4c5d2b, with one run a core, as ``python3 scripts/bench_cpu.py build/signoff/NAME/spec`` prints it. A command bench is counted by the ngspice runs that it makes. The logic bench (Icarus) and the flow bench (OpenROAD) make none.

signoff/sylis.toml
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, all runs
     - CPU s, longest run
   * - active
     - 1
     - 41.5
     - 41.5
   * - codes
     - 1
     - 39.1
     - 39.1
   * - flow
     - 1
     - no ngspice run
     -
   * - latency
     - 3
     - 158.2
     - 54.4
   * - logic
     - 1
     - no ngspice run
     -
   * - model
     - 3
     - 132.4
     - 45.6
   * - noise
     - 3
     - 1.8
     - 0.7
   * - offset
     - 90
     - 1607.6
     - 25.0
   * - powerdown
     - 1
     - 23.5
     - 23.5
   * - ramp
     - 6
     - 989.6
     - 188.7
   * - ripple
     - 3
     - 131.8
     - 48.4
   * - stability
     - 3
     - 1.4
     - 0.5
   * - startup
     - 3
     - 2.3
     - 0.9
   * - trip
     - 30
     - 984.3
     - 41.3
   * - wake
     - 3
     - 146.0
     - 51.1
   * - all
     - 152
     - 4259
     -

signoff/sylis_gnd.toml
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, all runs
     - CPU s, longest run
   * - active
     - 1
     - 39.6
     - 39.6
   * - codes
     - 1
     - 39.6
     - 39.6
   * - latency
     - 3
     - 176.9
     - 62.2
   * - model
     - 3
     - 147.6
     - 51.4
   * - noise
     - 3
     - 2.1
     - 0.8
   * - offset
     - 90
     - 1421.0
     - 19.3
   * - powerdown
     - 1
     - 36.9
     - 36.9
   * - ramp
     - 3
     - 439.2
     - 158.2
   * - ripple
     - 3
     - 143.9
     - 49.9
   * - stability
     - 3
     - 1.9
     - 0.7
   * - trip
     - 30
     - 904.9
     - 35.0
   * - wake
     - 3
     - 156.7
     - 60.3
   * - all
     - 144
     - 3510
     -

signoff/sylis_preamp.toml
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, all runs
     - CPU s, longest run
   * - preamp
     - 93
     - 327.1
     - 4.2
   * - all
     - 93
     - 327
     -

signoff/sylis_stage2.toml
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, all runs
     - CPU s, longest run
   * - stage2
     - 33
     - 452.8
     - 16.8
   * - all
     - 33
     - 453
     -

signoff/sylis_latch.toml
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, all runs
     - CPU s, longest run
   * - latch
     - 33
     - 479.0
     - 18.8
   * - all
     - 33
     - 479
     -

signoff/sylis_dac.toml
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, all runs
     - CPU s, longest run
   * - dac
     - 1
     - 12.5
     - 12.5
   * - all
     - 1
     - 13
     -
