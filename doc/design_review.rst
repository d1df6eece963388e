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
     - The skewed sections are locked corners now (``fs_085C_1v62``, ``sf_m40C_1v98``), row ``preamp_headroom``
       holds every signal-path device 50 mV above saturation there, and the crossings are recorded in
       ``doc/crossings.rst``. See R1 below.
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
     - ``decision_time`` and every other row that uses the whole macro run on the extracted core, and
       ``signoff/lilvane_core.toml`` runs DRC, LVS, extraction and row ``core_decision_time``.
   * - 10
     - CPU time of the trim and residual benches, at 1.5 to 2.2 s per 40 ns of the circuit and 10 s to load models.
     - high
     - Each search runs in one ngspice session, each step an operating point in reset and one 5 ns evaluation.
     - The CI wall time, recorded in the README.
   * - S1
     - A +300 mV input for 20 ns, then -1 mV 15 ns before the edge. The b half of the input pair cuts off, its diode
       decays, and the missing current could make the latch repeat the old decision. A 50 mV overdrive hides this.
     - high
     - First a keep-alive current of about 3.5 uA held each diode on with a small diode. The larger diodes that the
       headroom later needed are cleared by a diode equalizer instead (N2, E1 to E5), and the keep-alive is gone.
       Bench ``preamp_block`` gives at most 0.03 mV of memory 15 ns after 300 mV at the five corners on the
       schematic. The function bench uses 300 mV.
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

Review of the first landing
---------------------------

The first landing was run at the kit's skewed sections, at the other ends of temperature and supply, and with 100
offset samples. Four cases failed or were close.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim step 1.29 mV at fs, 85 C, 1.62 V, vcm 0.3. The b halves of the input pair had 81 mV of drain voltage
       against 96 mV of saturation voltage, the loads were in triode and the common-mode device carried 0.6 uA.
     - high
     - The mirror diodes are 56 / 0.7 instead of 16 / 1, which puts them about 70 mV lower, and the folding nodes
       are set by a resistor so they stay near 0.2 V over temperature. The fixed load carries less than the smallest
       cascode current, so the common-mode devices keep 4 to 16 uA at every corner.
     - Row ``preamp_headroom`` (bench ``headroom``, VDS minus VDSAT of every signal-path device, at least 50 mV, at
       five corners, both temperatures and both common-mode ends); trim rows at ``fs_085C_1v62``.
   * - R2
     - Offset sigma 2.40 mV in CI against 2.5, the mirrors about as large as the input devices.
     - medium
     - Each group's share was measured (bench ``offset_share``) and the cut spread over the input pair, the mirrors
       and the loads, with the keep-alive sources removed. ``doc/offset.rst`` has the shares and the choices.
     - Row ``offset_sigma``; ``make montecarlo`` (100 samples, seed 1), recorded in ``doc/offset.rst``.
   * - R3
     - Step ratio of 1.45 over the corners against the 1.55 that the trim limits leave.
     - medium
     - The step was measured at the five corners in clocked operation and the DAC ratio centred on 0.80 mV.
     - Rows ``trim_range`` and ``trim_step``; the ratio and margins in the README.
   * - R4
     - ``.ci/run`` installed into whatever ``python3`` came first, which a distribution may refuse.
     - low
     - CI makes a virtual environment under ``build/`` and puts it first on PATH.
     - CI on a clean clone.

Reading of the next step
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Scaling the unit current moves every corner alike, so centring alone cannot give 10.5 mV of range and 0.95 mV
       of step together with a ratio of 1.45.
     - medium
     - The headroom repair brought the static ratio to 1.32. The step is centred in clocked operation and the ratio
       and both margins are recorded.
     - Trim rows at five corners; the README's trim figures.
   * - N2
     - Cutting the offset in the mirrors alone needs five times the gate area, a 3 ns diode time constant and about
       0.3 mV of memory after 50 mV.
     - high
     - Confirmed: 80 / 1 diodes left 7.7 mV of memory after 300 mV. The cut is spread over the input pair (W 180),
       the mirrors and the loads, and a diode equalizer clears the memory (see E1 to E5).
     - Row ``preamp_headroom``; bench ``preamp_block`` (memory); the table in ``doc/offset.rst``; the overdrive
       sequence of bench ``function``.
   * - N3
     - The flat extracted core breaks the stability bench's probe inside ``lilvane_preamp`` and the noise bench's
       latch instances.
     - high
     - The stability bench puts its probe into the flat core at the net that joins two resistors to gates. The noise
       bench takes its latch and SR from their schematics, which stay listed as cells, and probes the core's own
       nets. The headroom and offset-share benches use the preamplifier's schematic.
     - Rows ``preamp_stability`` and ``input_noise``, run on the extracted core.
   * - N4
     - The core's own configuration needs the bias and DAC, or a quarter more current flows in the cascodes.
     - medium
     - Its bench includes the bias, trim DAC and test-switch schematics from ``build/xschem`` as plain SPICE, with the
       DAC at code 16.
     - Row ``core_decision_time`` of ``signoff/lilvane_core.toml``.
   * - N5
     - CI time once every row runs the extracted core, and a layout fault that keeps every size passes LVS.
     - medium
     - The core extracts to about 200 devices. The layout fault wires one input unit to the other half, which LVS
       sees in both devices' widths.
     - The CI wall time in the README; ``tests/faults/layout_input_unit_crossed.patch``, caught by ``lvs``.

Review of the changed preamplifier
----------------------------------

The diode equalizer changes the preamplifier's topology, so a reviewer who had no part in it read the change and ran
its own cases on the schematic before the layout followed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the folding-node level set by a resistor, fast NMOS with high-resistance passives at 85 C leaves M11 and
       M12 with 40 to 49 mV of margin. No locked corner pairs them.
     - medium
     - The resistor is 21 um instead of 25, which gives at least 84 mV at those crossings.
     - Bench ``headroom`` at the crossings ``ff_085C_1v98_rchigh`` and ``sf_085C_1v98_rchigh`` in
       ``doc/crossings.rst``.
   * - E2
     - The trip-point benches start from an operating point, where the diode nodes hold their full differential. In
       clocked operation they were equalized and have 10 ns to recover, so the offset moves by up to 0.1 mV and the
       step grows by 4 to 5 %.
     - medium
     - The benches refine each trip point they report by a clocked search (the second of two cycles at the same
       input): both middle codes in ``offset``, the trimmed code in ``residual``, codes 0, 15, 16 and 31 in
       ``trim``, whose static steps are scaled by the clocked span. The mirrors were made faster to shrink the
       effect.
     - Rows ``offset_sigma``, ``trim_range``, ``trim_step``, ``residual_offset`` and ``decision_time``.
   * - E3
     - Kickback at large inputs: 0.36 mV at 50 mV and 3.25 mV at 300 mV, against 0.04 and 0.03 mV without the
       equalizer, because the equalizer pulls the conducting side's folding node down from near the common source at
       the decision, which takes the conducting input device out of triode (see "Design failures").
     - low
     - The kickback bench holds 1, 50 and 300 mV and the stretch row reports the largest. It stays unmet at
       300 mV.
     - Stretch row ``kickback``.
   * - E4
     - The design reasons beside the sizes in the script that then typed out three leaf cells described the old
       sizes.
     - low
     - Rewritten with the sizes. The drawn cells of D3 keep them beside the devices.
     - Reading.
   * - E5
     - The stability bench failed once the core was taken from its layout.
     - medium
     - As N3.
     - Row ``preamp_stability``.

The reviewer also ran and found sound: the decision flag rises only after the latch outputs split, 2.2 ns after the
edge at 1 mV at ss, -40 C and 3.5 ns at 2 uV, and an undecided latch leaves the switches open. The trip point moves by
at most 10 uV after a 300 mV or 50 mV input at three corners, the switches' charge adds about 7 uV at the pins at
1 mV, and the headroom at the locked corners is at least 60 mV.

Review of the drawn core
------------------------

The landing with the diode equalizer and the drawn core was run again on a clean clone with an empty HOME, and a SAR
residue sequence and an overdrive sweep were run on the extracted core beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI's cost. 187 CPU minutes and 1540 s on eight cores, most of it in the trim (64) and residual (62)
       benches, and 223 CPU minutes and 6767 s (113 minutes) held to two cores against the landing's 120, before the
       model, counter and flow.
     - high
     - A static trip point is where the preamplifier's output reaches the latch's threshold, whatever the code, so
       one search at code 16 fixes the threshold and every other static trip point is an operating point or two.
       Clocked searches start from a predicted trip point and step outwards, and the timed decisions use a 20 ps
       step. No row, corner, sample, code or resolution was dropped.
     - The CPU minutes of each bench and of the whole CI in the README, and its wall time held to two cores.
       Figure ``threshold_check_uv`` of bench ``trim`` compares the threshold's trip points with searches at codes
       0, 15 and 31 at every corner.
   * - D2
     - The input changing late in the cycle after a large residue. A small input of the other sign that arrives
       at the clock's fall or later is decided wrongly, because the equalizer releases the mirrors while the old
       large input still cuts the b half off.
     - high
     - The input's timing requirement: the input must change no later than 8 ns after the rising edge. The sweep
       of bench ``input_timing`` at the five corners and both common-mode ends on the extracted core is right at
       every change time up to 9 ns. Widening the window belongs with the 2x speed option.
     - Bench ``function`` changes its inputs 8 ns after each edge (rows ``function_typical`` and ``function``);
       ``make input_timing``, recorded in ``doc/input_timing.rst``.
   * - D3
     - Every leaf cell was placed symbols joined by net labels, with no wire, and three were typed out by a script.
       The preamplifier showed 24 devices in rows, and the recycling folded cascode could not be read from it.
     - medium
     - All six leaf cells are drawn with wires, signal left to right, supplies at top and bottom, labels only for
       supplies, bias lines and ports, and the reasons for the sizes beside the devices. The preamplifier shows the
       tail over the split input pair, the folding nodes, the cascoded K = 3 mirrors with the equalizer, and the
       loads with their common-mode part. The bias, trim DAC and test-switch drawings were placed by a one-off
       script outside the project and are kept as sources from now on. The script that typed out the old cells is
       gone. The split trim DAC of a later step is typed out again, by ``xschem/trimdac_schematic.py`` committed
       beside its drawing, because its seven columns repeat one pattern, and a test checks that the drawing is the
       script's output.
     - Each cell's netlist from ``make netlists`` is byte for byte the one before, and Netgen (``netgen -batch lvs``
       with the kit's setup, old netlist against new) printed "Circuits match uniquely" for all six, 2026-12-26.
       The preamplifier's drawing is in the datasheet.
   * - D4
     - Decision time at 10 uV, ss, -40 C, 1.62 V, vcm 0.6, extracted, 3.53 to 3.60 ns. Met, but 2.2 ns at 1 mV
       leaves a 2x speed option short at the slow corner.
     - low
     - None now. The speed option must bring the extracted decision at 1 mV under about 2 ns at ss, -40 C first.
     - ``make overdrive`` and the model's decision time against overdrive in ``doc/model.rst``.

Reading of the model step
-------------------------

The plan for the behavioural model, its fault and the cost of CI was read against the specification before the
work began.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A fault inside the trim DAC also changes the group currents that the model measures, so model and
       transistors move together and ``model_trip_error`` does not catch it.
     - high
     - The planted fault swaps trim bits 3 and 4 at the macro's DAC instance, which the model's block simulations
       do not use. Their core simulation wires its own DAC in order.
     - ``tests/faults/trim_bits_swapped.patch``, caught by ``model_trip_error`` (6.43 mV at the typical corner).
   * - T2
     - Model parameters from schematic blocks against the extracted macro. The layout moves the clocked trip point
       and the mirrors' recovery, and at codes 0 and 31 a 2 % step error is already 0.28 mV.
     - high
     - The gains, transconductances, recovery, output offset and the latch's threshold come from the extracted
       core with the bias and DAC at fixed inputs and code 16. The latch's threshold, about -0.25 mV at the input,
       is where the timed decisions' decision time diverges. The error budget is in ``doc/model.rst``.
     - Row ``model_trip_error`` at five corners.
   * - T3
     - A CPU target of 110 minutes does not close if only the static searches get cheaper.
     - medium
     - A target of 120 CPU minutes, with the function, offset, decision and kickback benches looked at too. The
       offset and decision benches share the cheaper searches, and the decision bench's timed step is 20 ps. The
       function and kickback benches run one transient each and were kept as they are.
     - The CPU minutes by bench in the README.
   * - T4
     - The tester's trim from counts. Most dies read 64 at one code and 0 at the next, and keeping either blindly
       leaves up to a whole step.
     - medium
     - The tester counts both codes around the transition and keeps the one nearer 32.
     - ``make yield``, recorded in ``doc/model.rst``.
   * - T5
     - The model row and its fault checked at five corners only in the final CI.
     - medium
     - The model bench and its fault were run at the five corners as soon as the model worked at one.
     - ``model_trip_error``; the runs recorded in ``doc/model.rst``.

Review of the complete specification
------------------------------------

The landing that completed the specification was run on a clean clone held to two cores, and a reviewer who had no
part in it read the netlists, benches and documents and ran small decks of its own. Its cases shaped the trim that
holds across clocks and the tester's half-step shift. They keep the review's own numbers, so E1 to E5 here are other
cases than those of "Review of the changed preamplifier".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The trim held at one clock only. The DAC's current entered the folding nodes directly, while the b half's
       signal passes the K mirrors, which recover about 95 % in 10 ns of reset and 73 % in 5 ns, so the step at
       fs, 85 C went from 0.833 mV at 25 MHz to 1.026 mV at 100 MHz.
     - high
     - Each DAC unit splits like the input pair's signal, 0.556 into a folding node and 0.444 out of the other
       side's diode node through an NMOS sink, so the trim passes the same mirrors as the input.
     - Rows ``trip_clock_shift`` and ``trimmed_clock_shift``; ``make clock_10mhz``.
   * - E2
     - The 2x speed option could not be built: the step at 100 MHz broke 1.0 mV, and the extracted decision at 1 mV
       takes 2.21 ns at ss, -40 C, vcm 0.6 against the 2 ns of half a 10 ns period.
     - high
     - E1 first. The step no longer depends on the clock. Fast mode has its own rows at 100 MHz. Three tries at a
       latch and SR stage strengthened by ``fast`` gained at most 0.03 ns and slowed normal mode through their
       wiring, and shorter wiring of the latch's outputs gave 1.94 ns but moved the trip point by up to 1.4 mV
       through the clock's unequal coupling ("Design failures"), so none was kept.
     - Open. Row ``decision_time_fast`` stands in ``signoff/pending`` with the circuit of normal mode at 100 MHz.
   * - E3
     - Kickback's stated cause was wrong, and the bench gave only the single-ended peak.
     - medium
     - The documents now give the cause from a run of bench ``kickback``'s deck: the equalizer pulls the conducting
       side's folding node down from near the common source. The bench prints the differential error at the next
       decision and the charge per event beside its peak. The folding nodes' swing is not bounded, since the
       equalizer did not change.
     - Bench ``kickback`` figures ``kickback_next_decision_mv`` and ``kickback_charge_fc``; stretch row
       ``kickback``, still unmet.
   * - E4
     - Row ``residual_offset`` kept the better of the computed code and its neighbour, and the trim rows saw the
       nominal die only, while the MSB carry's step varies from die to die.
     - medium
     - The row's figure is the computed code's residual, and the neighbour's is printed beside it. ``make yield``
       prints each die's largest step from its units' mismatch and the share over 1.0 mV.
     - Row ``residual_offset``; ``make yield``.
   * - E5
     - The input must change no later than 8 ns after the rising edge, so SAR logic that takes outp at the clock's
       fall and only then switches its DAC decides wrongly.
     - medium
     - Open. A later release of the equalizer needs a delay that tracks over corners. The datasheet states the 8 ns
       requirement and how a SAR meets it.
     - ``make input_timing``; rows ``function_typical`` and ``function`` at 8 ns.
   * - E6
     - The production trim left up to a step less the noise window, 0.78 mV at ff against 0.8, and nothing for a
       die used at another clock.
     - medium
     - In test mode the trip point is half a step lower at every code, so the tester's search ends on the code
       nearest zero and the tester keeps it.
     - Row ``test_shift``; ``make yield``.

Reading of the next two steps
-----------------------------

A reviewer who had no part in the plan read the drafts of this step and of the fast mode, ran two operating points
and the model on 10,000 dies, and estimated the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A test-mode shift with the wrong sign raises the trip point and leaves dies 1.38 mV off. Half a unit switched
       into one folding node is only a quarter step, and a source switched on by ``test`` upsets the DAC's shared
       unit gate for 10 to 20 decisions.
     - high
     - Half a unit, split like the units, is steered by ``test``: to the n side in normal mode, where it balances a
       fixed half unit on the p side, and to the p side in test mode. That moves one unit's worth of differential
       current, half a step, and no source is switched on or off.
     - Row ``test_shift`` (within a tenth of a step at codes 0, 16 and 31); ``make yield`` at both common modes.
   * - F2
     - A split DAC fixes the nominal die only. Mismatch in the a halves, mirror outputs, loads and latch is referred
       through the clocked transconductance, so each die's trip point still moves with the recovery.
     - high
     - The move is measured on the residual bench's samples at their computed codes, at 60 % duty, the shortest
       reset of the stated clocks. At 100 MHz a sample moved by up to 0.41 mV, so the tester searches in each mode
       and fast mode keeps a code of its own.
     - Rows ``trimmed_clock_shift`` and ``residual_offset_fast``.
   * - F3
     - An equalizer released a fixed delay after the fall would land 6 to 9 ns after it at ss, -40 C.
     - high
     - No change of the release. In fast mode the input must change by 2 ns after the rising edge (``make
       input_timing_fast``), before the decision is valid at the slow corners, so a SAR cannot yet wait for outp
       in fast mode there.
     - E5, open, in both modes.
   * - F4
     - The split's DC cost. A source into each diode node raised the common-mode device from 8 to 19 uA, lowered the
       output common mode from 1.18 to 1.05 V and the b halves' headroom from 55.2 to 50.6 mV.
     - high
     - The diode part is a sink, not a source, so the diode current falls. At fs, 85 C, 1.62 V, vcm 0.3 on the
       schematic the common-mode device carries 8.1 uA (a third of the load), the output common mode is 1.185 V and
       the headroom 60.7 mV.
     - Rows ``preamp_stability`` and ``preamp_headroom``.
   * - F5
     - A fast mode that raises the input pair's current changes the step and waits on the DAC's unit gate, and
       fast-mode benches of their own would add 60 to 80 CPU minutes.
     - high
     - Fast mode leaves the input pair, bias and DAC alone. Its figures come from the normal benches' sessions,
       after the normal ones.
     - The fast mode's rows; "Cost of CI" in the README.

Reading of the timing table
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At 40 % duty a small input changing at the clock's fall after a large one of the other sign was decided
       wrongly at fs, 85 C, 1.62 V.
     - medium
     - The Timing tables add 2 ns before the fall.
     - None.
