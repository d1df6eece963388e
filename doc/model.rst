Behavioural model
=================

The model is Lilvane in equations, with one parameter file per corner. Each parameter is a figure that one block
simulation gives, so the model can be rebuilt at any corner without a transistor run. It serves two ends. Row
``model_trip_error`` is the check of its trip points against the transistors' across the trim codes, and
``make yield`` runs the production tester's trim procedure on far more dies than a transistor bench could. The model
is ``model/lilvane.py`` (class ``Comparator``, read from JSON by ``load``). It refuses a missing or unknown key, a
value of the wrong type, a value that is not finite, and a value that must be positive but is not. It never fills in a
default.

Trip point, step and range
--------------------------

Trim code :math:`c` has bits :math:`b_k(c)`, group 0 first. Group :math:`k` steers its whole current :math:`I_k`
into foldn when its bit is 1 and into foldp when it is 0, so the differential current is

.. math::

   \Delta I(c) = \sum_{k=0}^{4} I_k \, (2 b_k(c) - 1).

The trip point rises with the code from the clocked trip point at the reference code, through the clocked
transconductance into the folding nodes.

.. math::

   V_\mathrm{trip}(c) = V_\mathrm{trip}(c_\mathrm{ref})
   + \frac{\Delta I(c) - \Delta I(c_\mathrm{ref})}{G_{m,\mathrm{clocked}}}.

The step is the span of the end codes over 31 steps, and the middle lies halfway between codes 15 and 16, as
``measure/figures.py`` takes it. The range is the smaller of the two distances from the middle to the end codes.

.. math::

   \mathrm{step} = \frac{V_\mathrm{trip}(31) - V_\mathrm{trip}(0)}{31}, \qquad
   \mathrm{range} = \min\bigl(V_\mathrm{trip}(31) - V_\mathrm{mid},\; V_\mathrm{mid} - V_\mathrm{trip}(0)\bigr).

With :math:`I_k = 2^k I_\mathrm{unit}` the step is :math:`2 I_\mathrm{unit} / G_{m,\mathrm{clocked}}`. Since
:math:`\Delta I(15) = -\Delta I(16)` for any group currents, both sides of the range equal
:math:`\sum_k I_k / G_{m,\mathrm{clocked}}` in the model. A simulation that gives unequal sides shows a DAC effect
that the model leaves out, such as the folding nodes' voltage moving the unit currents.

Recovery
--------

Each side of the input pair is an a half, whose drain feeds a folding node, and a b half, whose drain feeds the
diode of a K:1 mirror that pulls the other folding node. The halves from the preamplifier's operating point are
scaled so that they add up to the operating point's :math:`G_{m,\mathrm{static}}`. The equalizer leaves the mirrors
only partly recovered at the latch's sampling instant, and the recovery :math:`r` is the share of the mirrored part
that has returned.

.. math::

   s = \frac{G_{m,\mathrm{static}}}{g_{m,a} + K g_{m,b}}, \qquad
   r = \frac{G_{m,\mathrm{clocked}} - s \, g_{m,a}}{s \, K g_{m,b}}, \qquad
   G_{m,\mathrm{clocked}} = s \, (g_{m,a} + r K g_{m,b}).

The model refuses a parameter set whose recovery falls outside 0 to 1, since the three transconductances then
disagree.

Offset
------

Each device's share at the input is its sensitivity ratio :math:`|\partial V_\mathrm{out} / \partial V_{GS}| /
|\partial V_\mathrm{out} / \partial V_\mathrm{in}|` times its one-sigma threshold mismatch, as in
"Offset, headroom and mirror speed". The latch's input pair enters with the inverse of the preamplifier's gain as its
ratio. The shares add in power.

.. math::

   \sigma_\mathrm{offset} = \sqrt{\sum_i \left(\rho_i \, \sigma_{V_T,i}\right)^2}

Each DAC unit's current mismatch is :math:`\sigma_I / I = (g_m / I_D) \, \sigma_{V_T}` of the unit device. The
units of a group draw independently, so group :math:`k` of :math:`2^k` units has a relative sigma of
:math:`\sigma_I / (I \sqrt{2^k})`.

Noise
-----

The noise is estimated as ``benches/noise.sp`` does. The preamplifier's integrated output noise
:math:`v_\mathrm{out}` is divided by its gain :math:`A`. The latch term is the channel noise of its input pair at
the peak :math:`g_{m,\mathrm{latch}}` after the clock edge over a bandwidth of :math:`1 / (2 T)`, with :math:`T` the
integration time, also divided by :math:`A`. The two add in power, with :math:`T_\mathrm{abs}` the temperature in
kelvin.

.. math::

   v_n = \frac{1}{A} \sqrt{v_\mathrm{out}^2 + \frac{2 \cdot 4 k T_\mathrm{abs} / g_{m,\mathrm{latch}}}{2 T}}

Decision time
-------------

The latch regenerates exponentially, so its decision time grows with the logarithm of the overdrive's inverse.
:math:`t_\mathrm{1mV}` is the decision time at 1 mV and :math:`\tau` the regeneration time constant.

.. math::

   t(V) = t_\mathrm{1mV} + \tau \ln \frac{1\,\mathrm{mV}}{V}

Parameters
----------

All values are in SI units, with the temperature in degrees Celsius. The source names the block simulation that
gives each one.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Name
     - Meaning
     - Source
   * - ``corner``
     - The kit's corner section, with temperature and supply, such as ``tt_027C_1v80``
     - The corner of the runs
   * - ``temperature``
     - Temperature (C)
     - The corner of the runs
   * - ``vdd``
     - Supply (V)
     - The corner of the runs
   * - ``vcm``
     - Input common mode (V)
     - The corner of the runs
   * - ``gm_static``
     - :math:`G_{m,\mathrm{static}}`, the transconductance into the folding nodes at the operating point (A/V)
     - The core's operating point
   * - ``gm_clocked``
     - :math:`G_{m,\mathrm{clocked}}`, the same at the latch's sampling instant in clocked operation (A/V)
     - The clocked core simulation
   * - ``gm_a``, ``gm_b``
     - :math:`g_{m,a}` and :math:`g_{m,b}`, one side's a and b halves of the input pair (A/V)
     - The preamplifier's operating point
   * - ``mirror_ratio``
     - :math:`K`, the K mirrors' ratio of output to diode, 3
     - The schematic
   * - ``group_currents``
     - :math:`I_0` to :math:`I_4`, the whole current that each group steers, group 0 first (A)
     - The DAC simulation
   * - ``unit_gm_over_id``
     - :math:`g_m / I_D` of one DAC unit device (1/V)
     - The DAC simulation
   * - ``unit_sigma_vt``
     - One DAC unit device's one-sigma threshold mismatch (V)
     - The kit's matching constant and the unit's size
   * - ``reference_code``
     - :math:`c_\mathrm{ref}`, the code of the reference trip point, 16
     - The clocked core simulation
   * - ``trip_reference``
     - :math:`V_\mathrm{trip}(c_\mathrm{ref})`, the input at which the preamplifier's output at the latch's sampling
       instant is zero, moved by the latch's threshold (V)
     - The clocked core simulation and the timed decisions
   * - ``offset_devices``
     - Each device's ratio :math:`\rho_i` and threshold mismatch :math:`\sigma_{V_T,i}` (V), by device name
     - The preamplifier's operating point
   * - ``preamp_output_noise``
     - :math:`v_\mathrm{out}`, the preamplifier's integrated differential output noise (V rms)
     - The noise simulation
   * - ``preamp_gain``
     - :math:`A`, the preamplifier's differential gain (V/V)
     - The noise simulation
   * - ``latch_gm``
     - :math:`g_{m,\mathrm{latch}}`, the peak transconductance of one latch input device after the clock edge (A/V)
     - The noise simulation
   * - ``latch_integration_time``
     - :math:`T`, from the clock edge until the latch's integrating node falls to mid-supply (s)
     - The noise simulation
   * - ``latch_delay``
     - :math:`t_\mathrm{1mV}`, the decision time at 1 mV (s)
     - The timed decisions
   * - ``latch_tau``
     - :math:`\tau`, the latch's regeneration time constant (s)
     - The timed decisions

``tests/cases/model_parameters_tt.json`` is a typed-in set for the tests, near the typical corner's figures, and
is no simulation result.

Block simulations
-----------------

Bench ``model`` makes every parameter at the corner that it runs, in one ngspice session, before it looks at the
whole macro. Its core deck holds the extracted core with the bias, trim DAC and test switches from their schematics,
wired as in the macro with the macro's estimated wire loads, 1 kohm sources, the clock through 1 kohm and 20 fF on
each output, at code 16. The deck wires the DAC's bits in order itself, so a slip in the macro's own wiring does not
reach the model.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Simulation
     - What it gives
   * - The core's operating point
     - With the clock low, the differential output for +-0.5 mV at the input and for a differential test current
       of +-0.5 uA, half into foldn and half out of foldp, gives the static gain :math:`A` and transresistance
       :math:`R`, and :math:`G_{m,\mathrm{static}} = -A / R`. A current into foldn must act as a lower input, else the bench stops.
   * - The clocked core simulation
     - Each point is two clock cycles at the same input, and the output is read at the second rising edge, after
       one decision, its equalization and 10 ns of release. The same inputs and test currents give
       :math:`G_{m,\mathrm{clocked}}` the same way, and the input at which the sampled output is zero.
   * - The timed decisions
     - From that input, eight decisions alternate in sign at 0.5, 1, 2 and 5 mV, with a 20 ps step. The time from
       the clock edge until the latch's outputs are half the supply apart follows
       :math:`t_a - \tau \ln(|V - V_\mathrm{th}| / 1\,\mathrm{mV})`, and the fit gives :math:`\tau` and the
       latch's threshold :math:`V_\mathrm{th}`, which lies between the highest input that decided low and the
       lowest that decided high. The SR stage's delay from the latch's split to valid outputs is added to
       :math:`t_a` for ``latch_delay``.
   * - The DAC simulation
     - The bias and DAC alone, with both folding nodes held at the core's folding-node voltage. Group :math:`k`
       steers half the change of :math:`I_\mathrm{foldn} - I_\mathrm{foldp}` when bit :math:`k` alone is set, and
       ``unit_gm_over_id`` is read from one unit device.
   * - The preamplifier's operating point
     - The preamplifier's schematic with the bias, the DAC at code 16 and the latch and SR as its load, each gate
       moved by 1 mV in turn as bench ``offset_share`` does, and the gm of the a and b halves.
   * - The noise simulation
     - The deck of bench ``noise`` itself.

The latch's threshold is the part of the offset that the preamplifier's output does not show. At the typical corner
the sampled output is zero at 0.43 mV, and the fitted threshold puts the trip point at 0.18 mV (the transistors' is
0.22 mV), about -7 mV of preamplifier output, in bench ``model`` of ``make yield`` on the extracted core. A model
without it would be off by a quarter of a millivolt at every code.

The bench then loads the whole macro and finds the transistors' clocked trip points at codes 0, 15, 16 and 31, the
four that bound the transfer, each search starting from the model's trip point with a 30 uV step that doubles while
it misses, down to 10 uV. ``trip_error_mv`` is the largest difference, and the model's step, range, offset sigma,
noise and decision time at 1 mV are printed beside it.

Error budget
------------

The model's error at a code is its reference error at code 16 plus its step error times the codes away from 16.
The table takes each term from ``make yield`` of 2026-12-25, which runs bench ``model`` at each corner (vcm 0.45 V, the
corner's own temperature) on the extracted core, with the bias, trim DAC and test switches as schematics. The
offset term is the model's trip point at code 16 less the transistors'. The step term is the step error times 15.5
codes, the end codes' share. The last two columns show what the model would miss without the mirrors' recovery
(the step taken from :math:`G_{m,\mathrm{static}}`, at the end codes) and without the latch's threshold (at every
code), so both terms are needed to stay within the row's 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (uV)
     - Step (uV)
     - Largest error (uV)
     - Recovery
     - Without recovery (uV)
     - Latch threshold (uV)
   * - tt_027C_1v80
     - -34
     - -4
     - 34
     - 0.965
     - 310
     - -248
   * - ss_m40C_1v62
     - 11
     - 34
     - 49
     - 0.971
     - 223
     - -92
   * - ff_085C_1v98
     - 19
     - -33
     - 56
     - 0.957
     - 416
     - -302
   * - fs_085C_1v62
     - -41
     - -23
     - 64
     - 0.952
     - 454
     - -261
   * - sf_m40C_1v98
     - -26
     - -22
     - 49
     - 0.977
     - 185
     - -226

The remaining offset error, at most 41 uV, is the fit of the latch's threshold. At ss, -40 C the decision time
bends away from the logarithm at 5 mV (a residue of 27 ps against 5 ps at the typical corner), and the threshold
is still within 11 uV there. The step error, at most 2.2 uV a code, comes from the transconductance at code 16 used
for inputs up to 13 mV away.

The planted fault ``trim_bits_swapped.patch`` wires trim bits 3 and 4 the wrong way round at the macro's DAC
instance. At the typical corner the transistors' trip points at codes 15 and 16 moved to 5.81 and -6.18 mV while the
model's stayed at -0.62 and 0.18 mV, so ``trip_error_mv`` read 6.43 mV (run of ``signoff sim signoff/lilvane.toml
model --corner tt_027C_1v80`` on a patched copy, 2026-12-25).

Every code
----------

Row ``model_trip_error`` compares four codes to keep CI short. ``make trip_curves`` of 2026-12-26 ran bench
``trip_curve`` at the five corners (vcm 0.45 V, extracted core with the bias, DAC and test switches as schematics,
about 4 CPU minutes a corner), which finds the clocked trip point of all 32 codes to 10 uV. Against the model with
the parameters of ``make yield`` of 2026-12-25, the transistors less the model lay within these bounds, in uV. The
datasheet plots both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest
     - Largest
     - Steps (mV)
   * - tt_027C_1v80
     - 17
     - 49
     - 0.793 to 0.806
   * - ss_m40C_1v62
     - -52
     - 31
     - 0.699 to 0.712
   * - ff_085C_1v98
     - -56
     - 4
     - 0.866 to 0.877
   * - fs_085C_1v62
     - 15
     - 63
     - 0.856 to 0.870
   * - sf_m40C_1v98
     - 6
     - 50
     - 0.728 to 0.743

The same runs show that a clocked trip point lies on a straight line through the static one, with a slope of 1.014
to 1.034 and 13 to 55 uV at zero. The trim, offset, residual and decision benches start their clocked searches
there.

Decision time against overdrive
-------------------------------

The model's decision time is the latch's delay at 1 mV plus one regeneration time constant for every factor of
:math:`e` that the overdrive falls. The transistors' figures come from bench ``overdrive``, which finds the clocked
trip point at code 16 to 1 uV with a 10 ps step limit (the time step alone moves the trip point by several
microvolts), then times the pattern of alternating decisions about it at each overdrive with the same limit and
reports the slowest. Each cell gives the model's time and then the transistors', in ns. The model's parameters come
from ``make yield`` and the transistors' from ``make overdrive`` (``signoff sim signoff/lilvane.toml overdrive
--corner CORNER --at vcm=0.45``), both of 2026-12-25 on the extracted core with the bias, trim DAC and test switches
as schematics. A run of bench ``overdrive`` takes 110 to 138 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 mV
     - 1 mV
     - 100 uV
     - 10 uV
     - 1 uV, model
     - :math:`\tau` (ps)
   * - tt, 27 C, 1.80 V
     - 0.68 / 0.73
     - 0.85 / 0.83
     - 1.01 / 0.97
     - 1.17 / 1.11
     - 1.34
     - 71
   * - ss, -40 C, 1.62 V
     - 1.38 / 1.27
     - 2.09 / 2.12
     - 2.80 / 2.57
     - 3.50 / 3.49
     - 4.21
     - 307
   * - ff, 85 C, 1.98 V
     - 0.52 / 0.57
     - 0.65 / 0.63
     - 0.77 / 0.72
     - 0.89 / 0.80
     - 1.02
     - 54
   * - fs, 85 C, 1.62 V
     - 0.82 / 0.89
     - 1.01 / 1.00
     - 1.21 / 1.17
     - 1.40 / 1.34
     - 1.59
     - 84
   * - sf, -40 C, 1.98 V
     - 0.59 / 0.63
     - 0.73 / 0.72
     - 0.88 / 0.83
     - 1.02 / 0.95
     - 1.16
     - 62

The model follows the transistors within 0.11 ns at every corner and overdrive but one. At ss, -40 C the transistors'
time grows by 0.45 ns from 1 mV to 100 uV and by 0.93 ns from 100 uV to 10 uV, which one time constant cannot follow,
so the model is 0.23 ns slow at 100 uV while it agrees within 0.03 ns at 1 mV and 10 uV. At 10 uV both give 3.5 ns,
within the specification's 4 ns, and the model puts 1 uV at 4.2 ns. The transistors' clocked trip points of these
runs, found to 1 uV, are 214, 274, 161, 245 and 190 uV in the order of the table.

The tester's trim procedure
---------------------------

``make yield`` runs ``model/trim_yield.py`` on one parameter file per corner.

::

   python3 model/trim_yield.py FILE.json [FILE.json ...] [--dies 10000] [--seed 1]

Each die draws its offset about the systematic trip point from :math:`\sigma_\mathrm{offset}`, and each DAC unit
draws its own current. A die's trip point at every code then follows from the equations above with its own group
currents, so a unit's error at the reference code moves the die's trip point there too. In test mode both
preamplifier inputs see the same pin, the differential input is 0, and each decision is 1 with probability
:math:`\Phi(-V_\mathrm{trip}(c) / v_n)`. The counter's ones over 64 decisions at a code are a binomial draw.

The tester first searches by five counts, MSB first, and keeps each trial bit when the count at that code reads 32 or
more. It then counts both codes around the transition again and keeps the one whose count is nearer 32. When both
counts are equally far, most often 64 and 0, it keeps the lower code. This last choice matters. With 0.12 mV of noise
a count lies strictly between 0 and 64 only within about 0.28 mV of the trip point, so most dies read 64 at one code
and 0 at the next, and taking the search's code blindly leaves up to a whole step. The tool prints both, so the
difference shows. A die's residual is :math:`|V_\mathrm{trip}|` at the chosen code.

Each corner starts from the same seed, so the dies' mismatch draws are alike at every corner and a corner's figures do
not depend on the other files. The tool prints ``dies``, ``seed`` and ``limit_mv`` once, then for each corner its
step, offset sigma and noise, and these figures of the residual, once for the nearer-32 rule (``nearer``) and once for
the blind choice (``blind``). Each name starts with the corner, such as ``tt_027C_1v80_nearer_p99_9_mv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``mean_mv``
     - Mean residual (mV)
   * - ``p50_mv``, ``p99_mv``, ``p99_9_mv``
     - 50th, 99th and 99.9th percentile (mV)
   * - ``max_mv``
     - Largest residual of all dies (mV)
   * - ``over_limit_percent``
     - Share of dies whose residual exceeds 0.8 mV, the limit of row ``residual_offset`` (%)

Yield
-----

``make yield`` of 2026-12-25 ran the procedure on 10,000 dies at each corner with seed 1, from the parameters that
bench ``model`` measured at that corner (vcm 0.45 V, the corner's own temperature, extracted core). Residuals are in
mV, the share of dies over 0.8 mV in percent, and the noise in uV rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Noise
     - Median
     - 99.9 %
     - Largest
     - Over 0.8 mV
     - Largest, blind
     - Over 0.8 mV, blind
   * - tt_027C_1v80
     - 0.801
     - 110
     - 0.20
     - 0.64
     - 0.72
     - 0.00
     - 0.95
     - 1.46
   * - ss_m40C_1v62
     - 0.709
     - 89
     - 0.18
     - 0.57
     - 0.67
     - 0.00
     - 0.85
     - 0.04
   * - ff_085C_1v98
     - 0.867
     - 124
     - 0.22
     - 0.67
     - 0.78
     - 0.00
     - 1.00
     - 7.47
   * - fs_085C_1v62
     - 0.859
     - 124
     - 0.22
     - 0.68
     - 0.75
     - 0.00
     - 0.99
     - 6.37
   * - sf_m40C_1v98
     - 0.736
     - 89
     - 0.19
     - 0.63
     - 0.70
     - 0.00
     - 0.86
     - 0.08

With the code nearer 32 no die at any corner exceeds 0.8 mV. Keeping the search's code blindly would leave up to
7.5 % of dies over the limit at ff, 85 C, where the step is largest. The largest residual, 0.78 mV at ff, is close
to the limit, so the procedure has little margin at the fast corners.

Row ``residual_offset`` measures something else. Its bench (``benches/residual.py``) finds each trip point on the
transistors with a search, picks the code nearest zero from the untrimmed offset and the step, and tries the neighbour
when the trimmed trip point lies past half a step, keeping whichever is nearer zero. It knows each trip point and has
no noise, so its residual stays within about half a step, on a few mismatch samples per corner. The tester only has
counts. When both counts are saturated its residual can reach a step less about 0.28 mV, and further still when a
count near the transition reads 0 or 64 by chance. Over many dies that gives the tail of the production residual,
which the row's samples cannot show.
