Model sweeps
============

The long sweeps run on the real-number model (model/sylis_model.sv) in Icarus, with the parameters that the model bench extracts from the block runs at each corner. ``make sweep`` runs ``signoff sim signoff/sylis.toml model --corner tt,ss_cold,ff_hot --samples 0`` and then ``scripts/model_sweep.py`` on each corner's parameter file. It writes build/sweep/CORNER/thresholds.csv and build/sweep/CORNER/flag_probability.csv, which are not committed. It also runs the transistor code bench at each corner, with its search windows scaled by T/300 K. The figures below come from ``make sweep`` at commit f2ae423 on 2026-12-24.

Parameters
----------

The DAC step and its temperature slope come from the DAC tap voltage of sylis_bias with sylis_dac at the corner's temperature and 10 K from it. The model is linear in temperature, so at the far end of the range a corner's curve is an extrapolation over up to 165 K of that slope. The offset and the compare window come from a code 0 search on sylis_core, and the input noise from the noise bench's estimate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Reference temperature (C)
     - 27
     - -40
     - 125
   * - DAC step (mV a code)
     - 1.0025
     - 0.7868
     - 1.3264
   * - Step slope (uV/K a code)
     - 2.922
     - 2.622
     - 3.122
   * - Residual offset (uV)
     - 2.1
     - 3.9
     - 2.2
   * - Input noise (uV rms, estimate)
     - 112.8
     - 96.1
     - 135.9
   * - PHASE falling to compare (ns)
     - 10.27
     - 13.73
     - 8.64
   * - LCLK to latch clock (ns)
     - 0.19
     - 0.25
     - 0.15
   * - PD falling to BIASOK (us)
     - 0.269
     - 0.333
     - 0.264

A PTAT step would rise by 3.34 uV/K a code at tt. The measured slope is 12% lower, so the threshold falls from 1.04 to 0.97 of 1 mV*T/300 K a code between -40 C and 125 C.

Threshold against temperature
-----------------------------

Every code from 0 to 7 was searched, noise-free, at every 5 C from -40 C to 125 C (16 search steps from zero to three times the code 4 threshold). No search missed its threshold. The ratio below is the threshold over code x 1 mV x T/300 K, over all codes 1 to 7 and all 34 temperatures.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Code 4 at -40 C (mV)
     - Code 4 at 27 C (mV)
     - Code 4 at 125 C (mV)
     - Least ratio
     - Greatest ratio
   * - tt
     - 3.229
     - 4.012
     - 5.158
     - 0.971
     - 1.041
   * - ss_cold
     - 3.151
     - 3.854
     - 4.882
     - 0.920
     - 1.017
   * - ff_hot
     - 3.247
     - 4.084
     - 5.308
     - 1.000
     - 1.047

The code 4 value at 27 C is interpolated between the 25 C and 30 C points. Every ratio lies inside the 0.7 to 1.4 of the trip point row, which the transistors must meet with mismatch at each corner's own temperature.

Model against the code bench
----------------------------

At each corner's own temperature the model's threshold for every code from 0 to 7 lies within 10.2 uV of the transistor trip point of the code bench on sylis_core with the extracted preamplifier (tt within 4.5 uV, ss_cold within 5.3 uV, ff_hot within 10.2 uV, at code 2). The code bench searches in nine steps over a window of 2.05 mV, so its own resolution is 4 uV. The model_trip row holds the model to the transistors at code 4 only, within 0.3 mV.

Flag probability near the threshold
-----------------------------------

At the code 4 threshold and the corner's own temperature, 400 decisions with noise were made at each of 33 strap drops spread over four input noise sigmas either side of the noise-free trip point.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Noise-free trip (mV)
     - 50% point above it (uV)
     - Sigma of the flag curve (uV)
     - Input noise (uV)
   * - tt
     - 4.0122
     - 6.75
     - 106.4
     - 112.8
   * - ss_cold
     - 3.1513
     - 5.74
     - 90.6
     - 96.1
   * - ff_hot
     - 5.3079
     - 8.12
     - 128.1
     - 135.9

The sigma is half the distance between the 15.9% and 84.1% points. With 400 decisions a point, the 50% point is known to about 6 uV, so the shift from the noise-free trip point is within the sampling error, and the sigma reproduces the input noise to within 6%.
