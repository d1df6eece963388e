Crossings
=========

Each block's shortest bench ran once at the crossings that the specification's ranges allow outside the five locked
corners: slow and hot, fast at low supply at both temperature ends, the skewed sections at their other ends, and
passives against transistors. ``make crossings`` runs them from ``crossings/lilvane_crossings.toml``, which adds these
corners to the sign-off configuration. Every block worked at every crossing and met every row that its bench feeds,
so no case was added as a row. The one failure found at the crossings, M11 and M12 at fast NMOS with high-resistance
passives (40 mV of margin), was found in the review of the changed preamplifier and mended before these runs (see
``doc/design_review.rst``, E1).

The runs were made on 2026-12-25. The first four crossings ran with ``make crossings`` on commit d837d9e, the last four
and the trim DAC bench at all eight on commit 34fa31c, whose only circuit change is the DAC ratio. The counter bench
at fs, -40 C timed out in the first run, which a CI job at higher priority had starved, and passed when run again.

The preamplifier, trim DAC, latch, test-switch and counter benches run on their schematics. The stability and
decision benches run on the extracted core. Benches that feed a row with a temperature sweep (headroom, stability,
decision) run each crossing at -40 C and at 85 C, and the tables give the worse of the two. The others run at the
crossing's own temperature. The step and range are static figures of bench ``trimdac_block``; in clocked operation
the step is 1.5 to 3.5 % larger.

Preamplifier
------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Headroom (mV)
     - Smallest CMFB current (uA)
     - Memory after 300 mV (mV)
     - Gain
     - Time constant (ns)
     - Output common mode (V)
     - Phase margin (deg)
   * - ss, 85 C, 1.62 V, high R and C
     - 127
     - 8.5
     - 0.014
     - 31.7
     - 2.50
     - 0.90
     - 64.1
   * - ff, -40 C, 1.62 V, low R and C
     - 91
     - 6.9
     - 0.008
     - 27.9
     - 2.12
     - 0.94
     - 69.4
   * - ff, 85 C, 1.62 V, low R and C
     - 91
     - 6.9
     - 0.019
     - 24.6
     - 2.58
     - 1.06
     - 69.4
   * - fs, -40 C, 1.98 V
     - 99
     - 5.9
     - 0.006
     - 33.0
     - 2.06
     - 1.36
     - 68.4
   * - sf, 85 C, 1.62 V
     - 105
     - 9.9
     - 0.016
     - 29.4
     - 2.52
     - 0.85
     - 65.2
   * - ss, -40 C, 1.62 V, low R and C
     - 86
     - 7.0
     - 0.007
     - 26.1
     - 2.15
     - 0.79
     - 69.1
   * - ff, 85 C, 1.98 V, high R and C
     - 84
     - 9.5
     - 0.013
     - 34.2
     - 2.41
     - 1.39
     - 63.5
   * - sf, 85 C, 1.98 V, high R and C
     - 84
     - 11.7
     - 0.012
     - 35.3
     - 2.38
     - 1.19
     - 62.1

Trim DAC, latch, test switches, counter and the whole core
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static step (mV)
     - Static range (mV)
     - Latch and SR decision (ns)
     - Latch errors
     - Test-mode short (mV)
     - Switch resistance at 0.6 V (ohm)
     - Counter errors
     - Decision, extracted core (ns)
     - Clocked trip at code 16 (mV)
   * - ss, 85 C, 1.62 V, high R and C
     - 0.810
     - 12.55
     - 0.94
     - 0
     - 2e-06
     - 282
     - 0
     - 2.23
     - 0.29
   * - ff, -40 C, 1.62 V, low R and C
     - 0.719
     - 11.14
     - 0.75
     - 0
     - -1e-06
     - 147
     - 0
     - 0.93
     - 0.21
   * - ff, 85 C, 1.62 V, low R and C
     - 0.835
     - 12.95
     - 0.70
     - 0
     - 2e-06
     - 198
     - 0
     - 0.93
     - 0.21
   * - fs, -40 C, 1.98 V
     - 0.724
     - 11.22
     - 0.72
     - 0
     - -1e-06
     - 102
     - 0
     - 0.71
     - 0.27
   * - sf, 85 C, 1.62 V
     - 0.809
     - 12.54
     - 0.78
     - 0
     - 2e-06
     - 210
     - 0
     - 1.84
     - 0.28
   * - ss, -40 C, 1.62 V, low R and C
     - 0.697
     - 10.81
     - 1.10
     - 0
     - -1e-06
     - 218
     - 0
     - 2.10
     - 0.25
   * - ff, 85 C, 1.98 V, high R and C
     - 0.847
     - 13.13
     - 0.61
     - 0
     - 4e-07
     - 121
     - 0
     - 0.63
     - 0.23
   * - sf, 85 C, 1.98 V, high R and C
     - 0.819
     - 12.70
     - 0.64
     - 0
     - 4e-07
     - 129
     - 0
     - 0.72
     - 0.25
