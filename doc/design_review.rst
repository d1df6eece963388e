Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan. They worked
concrete cases through it by hand with the kit's model cards, and the plan was corrected for each finding. A second
review of the plan later added three cases (S1 to S3), each of which was then tried on the circuit. The table keeps the
failing case, its severity, the fix, and the run in this project that can show it. A bench named here is a
``[[bench]]`` of ``signoff/lilvane.toml`` and a row is one of its ``[[spec]]`` rows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim range at -40 C. The plan's ratio gave a step of 0.63 to 0.71 mV at 27 C, and gm/I rises 12 to 17 % when
       cold, so the range fell to 8.5 to 9.7 mV.
     - high
     - The DAC ratio N is set from a simulation of gm/I at -40 C and 85 C, aiming at 0.82 mV at 27 C.
     - ``trim_range`` and ``trim_step`` at -40 C and 85 C on every corner; bench ``gmid_block``.
   * - 2
     - A +1 mV decision 15 ns after a -50 mV input. Large K-mirror diodes gave a 5.7 ns diode-node time constant and
       about 2.4 mV of memory.
     - high
     - The mirrors take 1.0 mV of the offset budget and about 25 um2 per diode. Memory 15 ns after a large input must
       stay under 0.3 mV.
     - The overdrive sequence of bench ``function`` (rows ``function_typical`` and ``function``).
   * - 3
     - A capacitor across each feedback resistor, needed with a full-size load on the common-mode loop, slowed the
       output to 3.4 ns and left about 2 mV of memory. At 50 mV one cascode cuts off.
     - high
     - Only a quarter of each load follows the resistor midpoint, so the loop needs no capacitor. Recovery from
       cut-off is simulated.
     - ``preamp_stability``; the overdrive sequence of bench ``function``.
   * - 4
     - Test mode at codes 0 and 31. Steering a group to foldp when its bit is 1 makes the trip point fall as the code
       rises, so the counts come out inverted.
     - medium
     - Each group steers to foldn when its bit is 1.
     - Row ``trim_step_min`` (the smallest step must be positive); the expected counts of bench ``function``; the
       planted fault ``trim_steering_swapped.patch``, caught by ``function_typical``.
   * - 5
     - vcm 0.3 V with fast PMOS and slow NMOS at 85 C and 1.62 V. The input pair's drain-source voltage falls under
       what it needs, and no locked corner reaches this case.
     - medium
     - The skewed section is chosen by its parameters and run among the crossings. The input pair's wells are tied
       to vdd, so the body effect lifts the common source and gives the pair about 0.1 V more drain voltage.
     - Closed in later work. The crossing runs are not made yet, and ``crossings`` stands in ``signoff/pending``.
   * - 6
     - Residual offset at ss 85 C and ff -40 C on a sample whose correction crosses the MSB carry, with small DAC
       units.
     - medium
     - The residual row runs each corner at both temperature extremes, and the units are sized for 1.5 % one sigma.
     - ``residual_offset``, 10 samples at each corner and temperature extreme.
   * - 7
     - ff at 85 C and vcm 0.3 V. The b halves of the input pair enter triode with a 0.59 V diode, Gm falls by a third
       and the hot step passes 1.0 mV.
     - medium
     - The input pair's wells are tied to vdd, which keeps the b halves saturated. Bench ``trimdac_block`` at ff,
       85 C and vcm 0.3 gives a step of 0.95 mV on the schematic. The trim rows run at both common-mode ends.
     - ``trim_range`` and ``trim_step`` at vcm 0.3 and 0.6.
   * - 8
     - Breaking the common-mode loop with a large L and C takes the gate capacitance off the resistor midpoint and
       reads about 90 degrees on a loop that has 45 to 54.
     - medium
     - The loop gain is measured by double injection, with the loading in place.
     - Bench ``stability`` (double injection in ``measure/loopgain.py``, tested against a loop of known gain).
   * - 9
     - Decision time must come from the extracted core, and kind models runs no extraction.
     - medium
     - The drawn core gets a ``layout`` key and an analog configuration of its own.
     - Closed in later work, once the core is drawn. Row ``decision_time`` is met on the schematic today, and
       ``layout`` stands in ``signoff/pending`` until the extracted core is run.
   * - 10
     - CPU time of the trim and residual benches, at 1.5 to 2.2 s per 40 ns of the circuit and 10 s to load models.
     - high
     - Each search runs in one ngspice session, each step an operating point in reset and one 5 ns evaluation.
     - The CI wall time, recorded in the README.
   * - S1
     - A +300 mV input for 20 ns, then -1 mV 15 ns before the edge. The b half of the input pair cuts off, its diode
       decays, and the missing current could make the latch repeat the old decision. A 50 mV overdrive hides this.
     - high
     - A keep-alive current of about 3.5 uA holds each diode on, and the diode is small. Bench ``preamp_block`` gives
       0.007 mV of memory 15 ns after 300 mV at the typical corner on the schematic. The function bench uses 300 mV.
     - The overdrive sequence of bench ``function`` at +-50 mV and +-300 mV (rows ``function_typical`` and
       ``function``); the memory figures of bench ``preamp_block``.
   * - S2
     - Test mode with both pins driven by a tester whose drivers differ by 2 mV. A shunt switch alone leaves most of
       the difference across the inputs, and a bench that drives both pins equally counts right without any switch.
     - high
     - Series switches cut inn off in test mode and a shunt joins vip to vin, so only inp drives the preamplifier.
       The function bench drives only inp in test mode, with inn held 50 mV away.
     - Test mode of bench ``function``; bench ``testsw_block``.
   * - S3
     - A bisection bracket of +-1.28 mV about the expected trip point clips a true offset of 5 mV to 1.28 mV, so
       the offset and trim rows could pass on a bad circuit.
     - high
     - The search evaluates both ends first, widens the wrong end until they decide differently, and fails if they
       never do. The untrimmed offset search starts at +-10 mV.
     - ``measure/search.py`` and its tests in ``tests/test_search.py``; benches ``offset``, ``trim`` and
       ``residual``.
