Lilvane datasheet
=================

Lilvane is a trimmed low-offset clocked comparator for SKY130, the decision element of a SAR ADC. A recycling
folded-cascode preamplifier with a PMOS input drives a StrongARM latch and an SR stage. A 5-bit trim DAC moves the
trip point by about 0.8 mV a code, over more than 10 mV each way (rows ``trim_step`` and ``trim_range`` below). Each
of its units splits like the input pair's signal, into a folding node and out of the other side's mirror diode, so
the trim holds at any clock from 25 to 50 MHz and any duty cycle from 40 to 60 % (rows ``trip_clock_shift`` and
``trimmed_clock_shift``). In test mode both preamplifier inputs see the inp pin alone, the trip point is half a step
lower, and an on-die counter counts the ones over 64 decisions at each trim code that the tester sets, so the tester
finds each die's code without reading outp at speed.
After each decision the SR stage raises a flag that equalizes the preamplifier's mirror and folding nodes until the
clock falls, so a large input leaves no memory for the next decision.

::

    inp ──┐                  vip ┐                                     ap/an          lp/ln
          ├─[test switches]──    ├─[preamplifier, recycling folded cascode]──[StrongARM latch]──[SR]── outp, outn
    inn ──┘   test            vin ┘        ▲ foldp/foldn, gatep/gaten           ▲ clk                   │
    trim[4:0], test ────[trim DAC]──────────┘                                                           ▼
    ibias ──────────────[bias]── vbp, vbl, vcasn, vcasp                        rst_n ──[test counter]── ones[6:0], done

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - One supply for the analog blocks and the counter
   * - inp, inn
     - in
     - Inputs. outp is high when inp is above inn
   * - clk
     - in
     - Clock. The latch evaluates while clk is high and resets while it is low
   * - ibias
     - in
     - 10 uA reference current, pushed into the pin
   * - trim[4:0]
     - in
     - Trim code. The trip point rises with the code
   * - test
     - in
     - Test mode. Both preamplifier inputs follow inp, inn is cut off, and the trip point is half a step lower
   * - fast
     - in
     - Fast mode, 1.8 V logic. High for a 100 MHz clock and the fast-mode trim code, low for normal mode. It reaches
       no block yet (see "Fast mode"). Change it only between conversions, in the reset phase
   * - outp, outn
     - out
     - Decision, valid after the rising clock edge and held through reset
   * - rst_n
     - in
     - Counter reset, active low
   * - ones[6:0], done
     - out
     - Ones over 64 decisions after each change of trim, and their validity

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 0.3 to 0.6 V
   * - Clock
     - 25 to 50 MHz, 40 to 60 % duty cycle
   * - Clock in test mode
     - 50 MHz, 50 % duty cycle
   * - Clock in fast mode, in use and in test mode
     - 100 MHz, 50 % duty cycle
   * - Input source, as in every bench
     - 1 kohm with 100 ps edges
   * - Load on outp and outn, as in every bench
     - 20 fF

Electrical characteristics
--------------------------

The table gives each row of the specification with its limit, its value at the typical corner (tt, 27 C, 1.80 V)
and its worst value over the five corners with the corner, temperature and common mode where it occurs. The figures
come from the clean-clone CI run of 2026-12-26 on commit a26020a, which ran ``signoff run`` on both
configurations. Rows ``trip_clock_shift``, ``trimmed_clock_shift`` and ``test_shift`` are the project's own, beside
the specification's. In the rows marked "extracted core" the preamplifier, latch and SR stage are the extracted layout,
while the bias, trim DAC and test switches are schematics with estimated wire loads. The sign-off tool labels those
rows "schematic", because some of their cells are. The logic and flow rows have no process corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Worst at
     - Fast mode, worst
     - Source
   * - ``function_typical``
     - at most 0
     - 0
     - 0
     - tt_027C_1v80 vcm=0.3
     - 
     - extracted core
   * - ``function``
     - at most 0
     - 0
     - 0
     - tt_027C_1v80 vcm=0.3
     - 0 (at most 0) at tt_027C_1v80 vcm=0.3
     - extracted core
   * - ``decision_time``
     - at most 4 ns
     - 0.8418 ns
     - 2.11 ns
     - ss_m40C_1v62 temp=-40 vcm=0.6
     - 2.037 ns (at most 2 ns) at ss_m40C_1v62 temp=-40 vcm=0.6
     - extracted core
   * - ``offset_sigma``
     - at most 2.5 mV
     - 1.906 mV
     - 1.906 mV
     - tt_027C_1v80 vcm=0.45, sigma of 30 samples
     - 
     - extracted core
   * - ``trim_range``
     - at least 10 mV
     - 11.67 mV
     - 11.32 mV
     - fs_085C_1v62 temp=-40 vcm=0.3
     - 11.21 mV (at least 10 mV) at fs_085C_1v62 temp=-40 vcm=0.3
     - extracted core
   * - ``trim_step``
     - at most 1 mV
     - 0.8612 mV
     - 0.8724 mV
     - ff_085C_1v98 temp=85 vcm=0.6
     - 0.874 mV (at most 1 mV) at ff_085C_1v98 temp=85 vcm=0.6
     - extracted core
   * - ``residual_offset``
     - at most 0.8 mV
     - 0.4385 mV
     - 0.5722 mV
     - ff_085C_1v98 temp=85 vcm=0.45 sample 4
     - 0.415 mV (at most 0.8 mV) at fs_085C_1v62 temp=85 vcm=0.45 sample 5
     - extracted core
   * - ``input_noise``
     - at most 250 uV
     - 116.1 uV
     - 119.2 uV
     - fs_085C_1v62 temp=85 vcm=0.45
     - 119.2 uV (at most 250 uV) at fs_085C_1v62 temp=85 vcm=0.45
     - extracted core, latch schematic
   * - ``supply_current``
     - at most 350 uA
     - 238.6 uA
     - 238.6 uA
     - tt_027C_1v80 vcm=0.45
     - 269.6 uA (at most 500 uA) at tt_027C_1v80 vcm=0.45
     - extracted core
   * - ``preamp_stability``
     - at least 60 deg
     - 66.27 deg
     - 64.25 deg
     - sf_m40C_1v98 temp=85 vcm=0.45
     - 
     - extracted core
   * - ``model_trip_error``
     - at most 0.3 mV
     - 0.0345 mV
     - 0.0519 mV
     - fs_085C_1v62 vcm=0.45
     - 0.077 mV (at most 0.3 mV) at fs_085C_1v62 vcm=0.45
     - model against extracted core
   * - ``logic_bench``
     - at most 0
     - no corner
     - 0
     - logic simulation
     - 
     - RTL
   * - ``logic_reset``
     - at most 0
     - no corner
     - 0
     - logic simulation
     - 
     - RTL and synthesised gates
   * - ``flow_violations``
     - at most 0
     - no corner
     - 0
     - detailed route
     - 
     - OpenROAD flow
   * - ``flow_setup_slack``
     - at least 0 ns
     - no corner
     - 0.1 ns
     - slow and fast Liberty views
     - 
     - OpenROAD flow
   * - ``flow_hold_slack``
     - at least 0 ns
     - no corner
     - 0.24 ns
     - slow and fast Liberty views
     - 
     - OpenROAD flow
   * - ``kickback``
     - at most 0.5 (stretch) mV
     - 17.74 mV
     - 29.78 mV
     - fs_085C_1v62 vcm=0.3
     - 
     - extracted core
   * - ``mode_change``
     - 
     - 
     - 
     - 
     - 9 ns (at most 1000 ns) at tt_027C_1v80 vcm=0.45
     - extracted core
   * - ``trim_step_min``
     - at least 0.01 mV
     - 0.7492 mV
     - 0.7254 mV
     - fs_085C_1v62 temp=-40 vcm=0.3
     - 0.7182 mV (at least 0.01 mV) at fs_085C_1v62 temp=-40 vcm=0.3
     - extracted core
   * - ``preamp_headroom``
     - at least 50 mV
     - 121 mV
     - 60.76 mV
     - fs_085C_1v62 temp=85 vcm=0.3
     - 
     - preamplifier schematic
   * - ``trip_clock_shift``
     - at most 0.2 mV
     - 0.0366 mV
     - 0.0806 mV
     - fs_085C_1v62 vcm=0.45
     - 
     - extracted core
   * - ``test_shift``
     - at most 0.1 step
     - 0.0275 step
     - 0.0308 step
     - ff_085C_1v98 vcm=0.45
     - 
     - extracted core
   * - ``trimmed_clock_shift``
     - at most 0.2 mV
     - 0.1124 mV
     - 0.1541 mV
     - ff_085C_1v98 temp=85 vcm=0.45 sample 4
     - 
     - extracted core
   * - ``core_decision_time``
     - at most 4 ns
     - 0.8341 ns
     - 2.11 ns
     - ss_m40C_1v62 vcm=0.6
     - 
     - extracted core

The table is generated. ``python3 -m tools.results_table --datasheet`` printed it from the ``spec/values.csv`` of
both configurations.

The offset before trim has a sigma of 1.56 mV over 100 mismatch samples at the typical corner (``make montecarlo``
of 2026-12-26, seed 1, extracted core, clocked), and 1.91 mV over the 30 samples of CI. The noise is an estimate,
because ngspice has no periodic noise analysis and its devices are silent in a transient. It adds the preamplifier's
output noise from ``.noise``, referred to the input by its gain, and the latch input pair's channel noise over its
integration time, referred through the same gain. The stretch row ``kickback`` is not met. After a large input the
folding node of the conducting side rests near the common source, with its input device in triode, and at each
decision the equalizer pulls it down. In the same CI run (bench ``kickback``, extracted core, five corners, vcm 0.3
and 0.6), after a 300 mV input the conducting input drew up to 37.6 fC an event through 1 kohm, and up to 3.13 mV of
differential error was left at the next decision, both at fs, 85 C, vcm 0.3 (15.1 fC and 1.77 mV at the typical
corner). "Design failures" records the cause.

Fast mode
---------

Fast mode runs the comparator from a 100 MHz clock with a trim code of its own, and leaves the input pair, the bias
and the trim DAC as they are. Raising the input pair's current would lower its gm/I, so the step would grow and a
trimmed die would move, and the DAC's unit gate follows a bias change only within 0.2 to 0.4 us. The faster decision
was to come from the latch and SR stage alone. Three tries at devices that ``fast`` switches in there lost more to
their drawn wiring than they gained, and shorter wiring of the latch's outputs, which gave 1.94 ns, moved the trip
point through the clock's unequal coupling into them, so none was kept ("Design failures"). In this release ``fast``
reaches no block, fast mode is the circuit of normal mode at 100 MHz, and its decision at 1 mV takes 2.04 ns at ss,
-40 C, vcm 0.6, against the 2.0 ns of row ``decision_time_fast``, which stays open.

With 5 ns of reset the mirrors recover less of their signal at the decision, so each die's trip point moves with
its mismatch between the modes. The tester therefore finds a code in each mode ("Test mode and trim"), and every
fast-mode row of the electrical table is taken with fast mode's code. A change of ``fast`` needs no settling: row
``mode_change`` found every decision right from the first one after the change.

.. list-table::
   :header-rows: 1

   * - Mode
     - Clock
     - Supply current, typical corner, trim at full code
     - Energy per decision
   * - Normal
     - 50 MHz
     - 238.6 uA
     - 8.59 pJ
   * - Fast
     - 100 MHz
     - 269.6 uA
     - 4.85 pJ

The supply current is mostly the bias and the preamplifier's, which do not change with the clock, so a decision
costs less energy in fast mode. The figures are rows ``supply_current`` and ``supply_current_fast`` of the CI run
above at 1.80 V, and the energy is the current times the supply divided by the clock.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock
     - 25 to 50 MHz, high 40 to 60 % of the period to evaluate, low for the rest to reset
   * - Clock in test mode
     - 50 MHz, high 10 ns, low 10 ns
   * - Decision valid after the rising clock edge, 1 mV overdrive
     - at most 4 ns, worst 2.11 ns at ss, -40 C, 1.62 V, vcm 0.6 V, extracted core
   * - Input change after the rising clock edge
     - at most 8 ns, and no later than 2 ns before the clock falls (6 ns at 40 % duty)
   * - Clock in fast mode
     - 100 MHz, high 5 ns to evaluate, low 5 ns to reset
   * - Decision valid after the rising clock edge in fast mode, 1 mV overdrive
     - at most 2.0 ns, not met: worst 2.04 ns at ss, -40 C, 1.62 V, vcm 0.6 V, extracted core
   * - Input change after the rising clock edge, fast mode
     - at most 2 ns
   * - Counter samples outp
     - on the falling clock edge

Both modes, with outp valid at the slow corner and the latest input change from a 1 kohm source:

.. code-block:: text

   Normal mode, 50 MHz              0        4        8   10                20 ns
   clk                              ┌────────────────────┐                   ┌──
                                 ───┘                    └───────────────────┘
   outp, outn                    ═══╳════════╪══ valid, held through reset ══╳══
                                             2.11 ns worst
   input                         ════════════════════╳═══ next value ═══════════
                                                     by 8 ns

   Fast mode, 100 MHz               0      2    5         10 ns
   clk                              ┌──────────┐         ┌──
                                 ───┘          └─────────┘
   outp, outn                    ═══╳═════╪══ valid ═════╳══
                                          2.04 ns worst
   input                         ══════╳═══ next value ═════
                                     by 2 ns

The input must change to its next value no later than 8 ns after the rising edge, 2 ns before the clock falls. A
small input of one sign that arrives at the clock's fall or later, right after a large input of the other sign, can
be decided wrongly, because the equalizer releases the mirrors at the fall while the old input still cuts half of the
input pair off. A SAR must therefore take outp once it is valid and switch its DAC by 8 ns and 2 ns before the clock
falls. Logic that takes outp on the falling edge and only then switches its DAC is too late. ``make input_timing`` of
2026-12-25 (bench ``input_timing``, extracted core, five corners, vcm 0.3 and 0.6 V) found every decision right with
the input changing up to 9 ns after the edge, and the first wrong ones at 10 ns. "Input timing" holds the sweep. The
function bench changes its inputs 8 ns after each edge, so rows ``function_typical`` and ``function`` guard the
requirement. The sweep ran at 50 MHz and 50 % duty with the trim DAC before its split. At 40 % duty the clock falls
8 ns after the rising edge, and a small input that changed then, right after a large one of the other sign, was decided
wrongly at fs, 85 C, 1.62 V, so the input must change by 6 ns there.

In fast mode the input must change no later than 2 ns after the rising edge. ``make input_timing_fast`` of
2026-12-26 ran the same bench at 100 MHz with fast high, with change times from 1 to 6.5 ns in steps of 0.5 ns
(extracted core, five corners, vcm 0.3 and 0.6 V). Every decision was right with the input changing up to 2.5 ns
after the edge, and up to 3 to 4 ns at most corners. The requirement is one step of the sweep earlier, as in normal
mode. Through 1 kohm the pins need about 4.5 ns to come within 0.1 mV of a new input, and the mirrors have only the
5 ns of the reset phase to recover. At the slow corner the decision of 1 mV is valid 2.04 ns after the edge, so a
SAR cannot take outp and switch its DAC within 2 ns there. Fast mode needs a later input window before its timing
can be met at every corner. The function bench changes its fast-mode inputs 2 ns after each edge, so row
``function_fast`` guards the requirement. The fast pin reaches no block, so the sweep is that of the circuit of
normal mode at 100 MHz.

The trim holds across the clock range. Bench ``clock`` finds the nominal die's clocked trip points at codes 0, 16
and 31 at 50 MHz and 50 % duty, then at 25 MHz and at 50 MHz with 40 % and 60 % duty, and row ``trip_clock_shift``
holds the largest move to 0.2 mV. Bench ``residual`` does the same for each trimmed mismatch sample at 60 % duty, the
shortest reset, for row ``trimmed_clock_shift``. Outside CI, ``make clock_10mhz`` of 2026-12-26 (extracted core,
vcm 0.45 V) moved the same trip points from 50 MHz to 10 MHz by at most 0.08 mV, at ff, 85 C and at fs, 85 C.

Decision time falls by one regeneration time constant for every factor of e that the overdrive rises. The figure
below gives it from 10 mV down to 10 uV at the five corners, transistors and model together. At ss, -40 C, 1.62 V
the extracted core decides 10 uV in 3.4 ns and the model puts 1 uV at 4.0 ns.

.. figure:: decision_time.png

   Decision time against overdrive at code 16, vcm 0.45 V. Points are the transistors (``make overdrive`` of
   2026-12-26, extracted core, the slowest of three alternating decisions), lines are the model with the parameters
   of ``make yield`` of 2026-12-26.

Test mode and trim
------------------

With test high, the test switches cut inn off and join both preamplifier inputs to inp, so the comparator's
differential input is zero and each decision shows the sign of the trip point at the code set. The counter samples
outp on each falling clock edge. After reset, after test rises and after any change of trim it skips two decisions
while the trim current settles, then counts the ones over the next 64, raises done and holds ones until the code
changes or test falls.

.. list-table::
   :header-rows: 1

   * - Event
     - Counter
   * - rst_n low, or test low
     - ones and done cleared, code taken as seen
   * - trim changes, or test rises
     - two decisions skipped, the first on the falling edge that sees the new code
   * - 64 decisions counted
     - done high, ones held until trim changes or test falls

The tester trims each die once in each mode, since each die's trip point moves with the mirrors' shorter recovery
at 100 MHz (by -0.73 to +0.61 mV over the 100 samples of the CI run). The SAR applies the code of the mode it uses.

#. Hold rst_n high, test high and inp at the common mode of use. For normal mode hold fast low with the clock at
   50 MHz, and for fast mode hold fast high with the clock at 100 MHz, both at 50 % duty.
#. Search by five counts, MSB first. Set the trial code, wait for done, and keep the trial bit when ones reads 32
   or more.
#. Keep the code found for that mode.
#. Repeat for the other mode.

The tester changes trim, test and rst_n between 1 and 2.5 ns after a rising clock edge in either mode, and strobes
ones and done at a rising edge with 2 ns of setup and 1 ns of hold. In normal mode it may change them up to 5 ns after
the edge, since the counter then has 10 ns to the falling edge that samples them. A count at 100 MHz takes 0.66 us.

The search ends on the highest code whose trip point in test mode is below zero. Test mode lowers the trip point by
half a step at every code (row ``test_shift``), so in normal mode that code's trip point lies within half a step of
zero, and the search alone finds the code nearest zero. The shift comes from half a DAC unit that ``test`` steers
from one side to the other, so no current source is switched on or off when test changes.
``make yield`` of 2026-12-26 ran the procedure on 10,000 model dies at each corner and at vcm 0.3 and 0.45 V (seed 1,
parameters that bench ``model`` measured on the extracted core at that corner and common mode), with each die's
DAC units, noise and offset drawn from the model. The production residual below is that of the model's dies. It
differs from row ``residual_offset``, whose transistor bench takes the code from the step measured at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Step (mV)
     - Median (mV)
     - 99.9 % (mV)
     - Largest (mV)
     - Largest step of any die (mV)
     - MSB carry, one sigma
   * - tt, 27 C, 1.80 V
     - 0.3 / 0.45
     - 0.813 / 0.817
     - 0.20 / 0.21
     - 0.45 / 0.46
     - 0.48 / 0.49
     - 0.93 / 0.94
     - 3.6 %
   * - ss, -40 C, 1.62 V
     - 0.3 / 0.45
     - 0.744 / 0.751
     - 0.19 / 0.19
     - 0.41 / 0.42
     - 0.43 / 0.47
     - 0.87 / 0.88
     - 4.1 %
   * - ff, 85 C, 1.98 V
     - 0.3 / 0.45
     - 0.861 / 0.864
     - 0.21 / 0.22
     - 0.48 / 0.48
     - 0.52 / 0.51
     - 0.98 / 0.98
     - 3.3 %
   * - fs, 85 C, 1.62 V
     - 0.3 / 0.45
     - 0.867 / 0.853
     - 0.22 / 0.21
     - 0.49 / 0.47
     - 0.51 / 0.50
     - 0.98 / 0.97
     - 3.3 %
   * - sf, -40 C, 1.98 V
     - 0.3 / 0.45
     - 0.771 / 0.774
     - 0.19 / 0.19
     - 0.42 / 0.43
     - 0.48 / 0.47
     - 0.90 / 0.90
     - 4.0 %

No die ended over 0.6 mV, and no die had a step over 1.0 mV, at any corner or common mode. The largest step of a
die is its MSB carry or another carry, from the fold and sink units' mismatch (0.8 to 1.0 % one sigma a unit, each
group drawn as 2^k units). After a trim at 50 MHz the nominal die's trip point stays within 0.2 mV from 25 to
50 MHz and 40 to 60 % duty (row ``trip_clock_shift``), and each trimmed mismatch sample's stays within 0.2 mV at 60 %
duty, the shortest reset (row ``trimmed_clock_shift``). The samples were not run at 25 MHz or 40 % duty.

.. figure:: trip_curve.png

   Clocked trip point against trim code at vcm 0.45 V, all 32 codes at the five corners. Points are the
   transistors (``make trip_curves`` of 2026-12-26, extracted core), lines are the model (parameters of
   ``make yield`` of 2026-12-26). The lower panel gives the transistors less the model.

.. figure:: offset_histogram.png

   Left, the untrimmed offset of 100 mismatch samples at the typical corner (``make montecarlo`` of 2026-12-26,
   extracted core, clocked). Right, the offset left after the tester's trim on 10,000 model dies at each corner
   (``model/trim_yield.py`` with the parameters of ``make yield`` of 2026-12-26 at vcm 0.45 V, seed 1, search in
   test mode).

Test counter
------------

The counter is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow for sky130hd by
``flow/run.sh`` with a 100 MHz clock, a 5 % derate early and late, and the slow (ss, -40 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty views nearest the supply range. outp may arrive up to 2 ns after the rising edge and is taken
on the falling one. The tester changes trim, test and rst_n 1 to 2.5 ns after the rising edge and strobes ones and
done at the next rising edge. At 50 MHz every one of these paths has more time to its capture edge.
The figures below are those of the CI run on commit a26020a, timed at 100 MHz with done taken from a flop of its
own, but the cell count, which is that of the run on commit 217db70 at 50 MHz. The tightest path runs from the done
flop to its pin at the slow corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells, with 30 taps, at 50 MHz
     - 146
   * - Cell area
     - 1,279 um2
   * - Die
     - 2,791 um2
   * - Routing violations
     - 0
   * - Worst setup slack, both corners
     - 0.10 ns
   * - Worst hold slack, both corners
     - 0.24 ns

The area figures come from the flow's final report of the same run. Its self-checking bench and reset test are
described in the README's "Test counter" section.

Layout and schematics
---------------------

The core (preamplifier, latch and SR stage) is drawn by ``layout/lilvane_core.tcl`` from the kit's device
generators, in 87 by 137 um (11,900 um2), with common-centroid input pairs. It passes DRC (the KLayout deck and
Magic's full rules) and LVS in the core's sign-off configuration. The bias, trim DAC and test switches are not drawn,
since the specification asks for the core's layout alone, and the counter's layout comes from the flow.

.. figure:: lilvane_core_layout.png
   :width: 45 %

   The core's layout, from the GDS that ``make layout`` builds.

.. figure:: lilvane_preamp_schematic.png

   The preamplifier's schematic. The tail feeds the PMOS input pair, each device split into an a half and a b half.
   The b halves drive the diodes of the K = 3 NMOS mirrors, whose outputs add to the a halves' current at the
   folding nodes. Cascodes carry the folding nodes to the loads, whose common-mode part follows the resistor
   midpoint. M15 and M16 are the equalizer.

Each curve is made by ``make plots`` from the result folders that ``make trip_curves``, ``make overdrive``,
``make yield`` and ``make montecarlo`` leave in ``build/``, which it does not run again.
