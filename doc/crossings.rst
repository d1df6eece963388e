Crossings
=========

Each block's shortest bench ran once at the crossings that the specification's ranges allow outside the five locked
corners: slow and hot, fast at low supply at both temperature ends, the skewed sections at their other ends, and
passives against transistors. ``make crossings`` runs them from ``crossings/lilvane_crossings.toml``, which adds these
corners to the sign-off configuration. Every block worked at every crossing and met every row that its bench feeds,
so no case was added as a row. The smallest headroom, 76 mV at ff and sf, 85 C, 1.98 V with high-resistance
passives, is in the mirror cascodes, 8 mV less than before the split DAC, whose sinks lower the diode nodes. The
one failure found at the crossings, M11 and M12 at fast NMOS with high-resistance passives (40 mV of margin), was
found in the review of the changed preamplifier and mended before these runs ("Design review", "Review of the
changed preamplifier", case E1).

The runs were made with ``make crossings`` on 2026-12-26, on the split trim DAC of commit 1624f02. The decision
bench's runs at the last crossings took the threshold search's new starting point of commit 535e0ef, which moves
only where the search begins. The counter bench at gate level is the slowest, and the whole set took about two
hours on four cores shared with other runs.

The preamplifier, trim DAC, latch, test-switch and counter benches run on their schematics. The stability and
decision benches run on the extracted core. Benches that feed a row with a temperature sweep (headroom, stability,
decision) run each crossing at -40 C and at 85 C, and the tables give the worse of the two. The others run at the
crossing's own temperature. The step and range are static figures of bench ``trimdac_block``; in clocked operation
the step was 1.5 to 3.5 % larger before the split DAC and is within 0.5 % of the static one since.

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
     - 135
     - 7.4
     - 0.029
     - 31.7
     - 2.75
     - 0.91
     - 64.4
   * - ff, -40 C, 1.62 V, low R and C
     - 100
     - 6.0
     - 0.015
     - 27.9
     - 2.32
     - 0.95
     - 69.6
   * - ff, 85 C, 1.62 V, low R and C
     - 100
     - 6.0
     - 0.034
     - 24.6
     - 2.82
     - 1.07
     - 69.6
   * - fs, -40 C, 1.98 V
     - 105
     - 4.8
     - 0.014
     - 33.0
     - 2.28
     - 1.37
     - 69.1
   * - sf, 85 C, 1.62 V
     - 104
     - 9.1
     - 0.031
     - 29.5
     - 2.75
     - 0.85
     - 65.2
   * - ss, -40 C, 1.62 V, low R and C
     - 94
     - 6.1
     - 0.015
     - 26.2
     - 2.35
     - 0.80
     - 69.3
   * - ff, 85 C, 1.98 V, high R and C
     - 76
     - 8.8
     - 0.027
     - 34.2
     - 2.64
     - 1.40
     - 64.1
   * - sf, 85 C, 1.98 V, high R and C
     - 77
     - 10.8
     - 0.026
     - 35.3
     - 2.61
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
     - 0.839
     - 13.01
     - 0.94
     - 0
     - 2e-06
     - 282
     - 0
     - 2.11
     - 0.29
   * - ff, -40 C, 1.62 V, low R and C
     - 0.755
     - 11.70
     - 0.75
     - 0
     - -1e-06
     - 147
     - 0
     - 0.92
     - 0.21
   * - ff, 85 C, 1.62 V, low R and C
     - 0.849
     - 13.16
     - 0.70
     - 0
     - 2e-06
     - 198
     - 0
     - 0.92
     - 0.21
   * - fs, -40 C, 1.98 V
     - 0.775
     - 12.01
     - 0.72
     - 0
     - -1e-06
     - 102
     - 0
     - 0.72
     - 0.28
   * - sf, 85 C, 1.62 V
     - 0.829
     - 12.85
     - 0.78
     - 0
     - 2e-06
     - 210
     - 0
     - 1.78
     - 0.29
   * - ss, -40 C, 1.62 V, low R and C
     - 0.755
     - 11.70
     - 1.10
     - 0
     - -1e-06
     - 218
     - 0
     - 2.00
     - 0.27
   * - ff, 85 C, 1.98 V, high R and C
     - 0.857
     - 13.29
     - 0.61
     - 0
     - 4e-07
     - 121
     - 0
     - 0.63
     - 0.22
   * - sf, 85 C, 1.98 V, high R and C
     - 0.839
     - 13.00
     - 0.64
     - 0
     - 4e-07
     - 129
     - 0
     - 0.73
     - 0.25