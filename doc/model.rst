Behavioural model
=================

The model is Lilvane in equations, with one parameter file per corner and common mode. Each parameter is a figure
that one block simulation gives, so the model can be rebuilt at any corner without a transistor run. It serves three
ends. Row ``model_trip_error`` is the check of its trip points against the transistors' across the trim codes,
``make yield`` runs the production tester's trim procedure on far more dies than a transistor bench could, and the
model gives the trip point at any reset time, for the trim's move between clocks. The model is ``model/lilvane.py``
(class ``Comparator``, read from JSON by ``load``). It refuses a missing or unknown key, a value of the wrong type, a
value that is not finite, and a value that must be positive but is not. It never fills in a default.

Trim DAC and trip point
-----------------------

Each unit of the trim DAC is split the way the input pair's signal is. Its fold part enters a folding node directly,
as the a half's current does. Its sink part leaves a diode node of the K mirrors, whose output carries it to the
other side's folding node, as it carries the b half's signal. Group :math:`k` is :math:`2^k` units. When bit
:math:`k` of code :math:`c` is 1, the group's fold current :math:`I_{f,k}` enters foldn and its sink current
:math:`I_{s,k}` leaves gaten. When the bit is 0 they use foldp and gatep. Half a unit (:math:`I_{tf}`, :math:`I_{ts}`)
is steered by ``test``, to the minus side in normal mode and to the plus side in test mode, and another half unit
(:math:`I_{bf}`, :math:`I_{bs}`) stays on the plus side. With :math:`T` equal to 1 in test mode, the DAC's
differential currents are

.. math::

   \Delta I_f(c, T) = \sum_{k=0}^{4} I_{f,k} \, (2 b_k(c) - 1) + (1 - 2T) \, I_{tf} - I_{bf}, \qquad
   \Delta I_s(c, T) = \sum_{k=0}^{4} I_{s,k} \, (2 b_k(c) - 1) + (1 - 2T) \, I_{ts} - I_{bs}.

The nominal model takes the held half unit equal to the steered one, so the two cancel in normal mode. In test mode
the steered half unit joins the held one on the plus side, which moves every trip point down by half a step. At the
decision the mirror has recovered the share :math:`r` of its static gain :math:`M`, so the DAC's current at the
folding nodes is

.. math::

   I_\mathrm{DAC}(c, T) = \Delta I_f(c, T) + r M \, \Delta I_s(c, T).

The trip point at the reference code :math:`c_\mathrm{ref} = 16` is the clocked trip point :math:`V_\mathrm{ref}` of
the block simulations. Another code moves it through the clocked transconductance :math:`G_c`, and the bow bends the
result a little at the ends of the range.

.. math::

   V_\mathrm{lin}(c, T) = V_\mathrm{ref} + k \, \frac{I_\mathrm{DAC}(c, T) - I_\mathrm{DAC}(c_\mathrm{ref}, 0)}{G_c},
   \qquad
   V_\mathrm{trip}(c, T) = V_\mathrm{lin} \left(1 + q V_\mathrm{lin} + \kappa V_\mathrm{lin}^2\right).

:math:`k` is the DAC's factor at the decision, and :math:`q` and :math:`\kappa` the bow, both in "Bow and DAC factor"
below. The step is the span of the end codes over 31 steps, and the middle lies halfway between codes 15 and 16, as
``measure/figures.py`` takes it. The range is the smaller of the two distances from the middle to the end codes.

.. math::

   \mathrm{step} = \frac{V_\mathrm{trip}(31) - V_\mathrm{trip}(0)}{31}, \qquad
   \mathrm{range} = \min\bigl(V_\mathrm{trip}(31) - V_\mathrm{mid},\; V_\mathrm{mid} - V_\mathrm{trip}(0)\bigr).

With exactly binary groups and no bow the step is :math:`2 k (I_{f,0} + r M I_{s,0}) / G_c`, and both sides of the
range are :math:`15.5` steps. A simulation that gives unequal sides shows what the model leaves out.

Recovery and reset time
-----------------------

Each side of the input pair is an a half, whose drain feeds a folding node, and a b half, whose drain feeds the
diode of a K:1 mirror that pulls the other folding node. The equalizer shorts the diode nodes and the folding nodes
from the decision until the clock falls, and the mirrors recover through the reset phase. At the next decision the
mirrored part of the transconductance has returned by the share :math:`r`, while the direct part is whole.

.. math::

   G(r) = G_d + r \, G_m, \qquad G_m = \frac{G_s - G_c}{1 - r_0}, \qquad G_d = G_c - r_0 \, G_m

:math:`G_s` is the static transconductance, where the mirrors are whole, and :math:`G_c = G(r_0)` the clocked one at
50 MHz, 10 ns of reset. The recovery :math:`r_0` is measured on its own: the clocked transresistance from a current
into a diode node over the one from a current into a folding node, divided by the same ratio at the operating point,
:math:`M`. The recovery after a reset of length :math:`t` follows one time constant, fitted from :math:`r` at 10 ns
and at 8 ns of reset.

.. math::

   r(t) = 1 - (1 - r_0) \, e^{-(t - t_0) / \tau_r}, \qquad t_0 = 10\,\mathrm{ns}

The split is what holds the trim across clocks. The DAC's term
:math:`k (\Delta I_f + r M \Delta I_s) / (G_d + r G_m)` does not depend on :math:`r` when
:math:`I_{f,k} / G_d = M I_{s,k} / G_m` for every group, that is when the sink carries :math:`G_m / (M G_d)` of the
fold current. The DAC's sink unit carries 0.794 of its fold unit, against 0.744 to 0.798 for that ratio over the five
corners, so in the model the trim's own part of the move between clocks stays within 10 uV at the end codes.

The reference trip point moves too. Part of the offset at code 16 enters through the mirrors (the sinks' imbalance at
code 16 and the b halves' share of the systematic offset), and that part, :math:`X_m`, follows :math:`r`. It comes
from the clocked zero at the two reset times. At a reset time :math:`t` the linear trip point is

.. math::

   V_\mathrm{lin}(c, T, t) = \frac{V_\mathrm{ref} \, G_c + (r(t) - r_0) \, X_m
   + k \bigl(I_\mathrm{DAC}(c, T) - I_\mathrm{DAC}(c_\mathrm{ref}, 0)\bigr)}{G(r(t))},

with :math:`I_\mathrm{DAC}` taken at :math:`r(t)`. The latch's threshold is taken as a fixed current at the folding
nodes, and the DAC factor and bow as independent of the reset time. ``Comparator.trip(code, test, reset_time)`` gives
the trip point at any reset time, and at 10 ns when none is given.

The halves' transconductances at the preamplifier's operating point give another form,
:math:`G_c = s (g_{m,a} + r K g_{m,b})` with :math:`s = G_s / (g_{m,a} + K g_{m,b})`, which yields :math:`r` only
through :math:`G_c`. The sinks pass the mirror, so the model takes :math:`r` from its own measurement. The halves' form
agrees with it within 0.002, gives a mirrored transconductance 1.2 to 2.3 % above :math:`G_m`, and with the measured
:math:`r` agrees on :math:`G_c` within 0.11 %. The bench prints both.

.. list-table:: Recovery, from bench ``model`` at vcm 0.45 V, extracted core, 2026-12-26
   :header-rows: 1

   * - Corner
     - :math:`r` at 10 ns
     - From the halves
     - :math:`r` at 8 ns
     - :math:`\tau_r` (ns)
     - :math:`G_m` (mS)
     - From the halves (mS)
     - :math:`G_m / (M G_d)`
   * - tt_027C_1v80
     - 0.9508
     - 0.9516
     - 0.8933
     - 2.58
     - 1.104
     - 1.123
     - 0.776
   * - ss_m40C_1v62
     - 0.9590
     - 0.9596
     - 0.9079
     - 2.48
     - 1.163
     - 1.181
     - 0.744
   * - ff_085C_1v98
     - 0.9400
     - 0.9411
     - 0.8773
     - 2.79
     - 1.071
     - 1.091
     - 0.798
   * - fs_085C_1v62
     - 0.9347
     - 0.9362
     - 0.8702
     - 2.91
     - 0.982
     - 1.005
     - 0.773
   * - sf_m40C_1v98
     - 0.9669
     - 0.9673
     - 0.9195
     - 2.25
     - 1.277
     - 1.292
     - 0.779

Bow and DAC factor
------------------

Two small effects appear once the fold and sink currents are measured exactly. Far from code 16 the core needs a
little more input than its small-signal line gives: the static zero at codes 4 and 28 lies 0.2 % further out than
the line through code 16 at the typical corner. The bench finds the static zeros at those two codes by operating
points and fits the curvature :math:`q` and the compression :math:`\kappa` to them. :math:`q` comes out below
0.002 /V at every corner and :math:`\kappa` between 17.7 and 29.1 /V², which is 43 to 52 uV at the end codes.

In clocked operation the DAC moves the preamplifier's zero a little further than its DC currents give through
:math:`G_c`, by the same share at codes 0, 8, 24 and 31 (0.5 % at fs, 85 C in a check outside the bench). The ideal
test currents that give :math:`G_c` do not show it, and its cause was not isolated. The bench takes the clocked zero
at code 28 and sets :math:`k` so that the model's move from code 16 matches it. At vcm 0.45 V :math:`k` lies between
1.0004 (ss, -40 C) and 1.0052 (fs, 85 C), worth 5 to 72 uV at the end codes.

Offset
------

Each device's share at the input is its sensitivity ratio :math:`|\partial V_\mathrm{out} / \partial V_{GS}| /
|\partial V_\mathrm{out} / \partial V_\mathrm{in}|` times its one-sigma threshold mismatch, as in
"Offset, headroom and mirror speed". The latch's input pair enters with the inverse of the preamplifier's gain as its
ratio. The shares add in power.

.. math::

   \sigma_\mathrm{offset} = \sqrt{\sum_i \left(\rho_i \, \sigma_{V_T,i}\right)^2}

A DAC unit's current mismatch is :math:`\sigma_I / I = (g_m / I_D) \, \sigma_{V_T}` of its device, for the fold unit
(pfet_01v8, 2 / 16) and the sink unit (nfet_01v8, 1 / 20) apart, 0.8 to 1.0 % for each over the corners. Group
:math:`k` is one device of :math:`2^k` units, whose mismatch the kit divides by :math:`\sqrt{2^k}`, so it draws like
:math:`2^k` units. A half unit is two units in series and draws with :math:`\sigma_I / (I \sqrt 2)`. Every sink takes
its gate from four fold units into a five-unit diode, so the sinks of a die share one more factor, of relative sigma
:math:`\sqrt{\sigma_f^2 / 4 + \sigma_s^2 / 5}`.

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
     - :math:`G_s`, the transconductance into the folding nodes at the operating point (A/V)
     - The core's operating point
   * - ``gm_clocked``
     - :math:`G_c`, the same at the latch's sampling instant at 50 MHz (A/V)
     - The clocked core simulation
   * - ``mirror_gain``
     - :math:`M`, the folding nodes' current for a current into a diode node, at the operating point
     - The core's operating point
   * - ``recovery``
     - :math:`r_0`, the share of :math:`M` at the sampling instant at 50 MHz
     - The clocked core simulation
   * - ``recovery_time_constant``
     - :math:`\tau_r`, the time constant of the recovery (s)
     - The clocked core simulation at two reset times
   * - ``reset_time``
     - :math:`t_0`, the reset phase of the clocked core simulation, 10 ns (s)
     - The bench
   * - ``offset_mirrored``
     - :math:`X_m`, the part of the offset current at code 16 that passes the mirrors (A)
     - The clocked core simulation at two reset times
   * - ``gm_a``, ``gm_b``
     - One side's a and b halves of the input pair, for the check of the halves' form (A/V)
     - The preamplifier's operating point
   * - ``mirror_ratio``
     - :math:`K`, the K mirrors' ratio of output to diode, 3
     - The schematic
   * - ``fold_currents``, ``sink_currents``
     - :math:`I_{f,0}` to :math:`I_{f,4}` and :math:`I_{s,0}` to :math:`I_{s,4}`, each group's whole fold and sink
       current, group 0 first (A)
     - The DAC simulation
   * - ``test_fold_current``, ``test_sink_current``
     - :math:`I_{tf}` and :math:`I_{ts}`, the half unit that ``test`` steers (A)
     - The DAC simulation
   * - ``fold_gm_over_id``, ``sink_gm_over_id``
     - :math:`g_m / I_D` of one fold and one sink unit device (1/V)
     - The DAC simulation
   * - ``fold_sigma_vt``, ``sink_sigma_vt``
     - One fold and one sink unit device's one-sigma threshold mismatch (V)
     - The kit's matching constants and the units' sizes
   * - ``curvature``, ``compression``
     - :math:`q` (1/V) and :math:`\kappa` (1/V²), the bow
     - The static zeros at codes 4 and 28
   * - ``dac_factor``
     - :math:`k`, the DAC's move of the clocked zero over the move that its DC currents give
     - The clocked zero at code 28
   * - ``reference_code``
     - :math:`c_\mathrm{ref}`, the code of the reference trip point, 16
     - The clocked core simulation
   * - ``trip_reference``
     - :math:`V_\mathrm{ref}`, the input at which the preamplifier's output at the latch's sampling instant is zero,
       moved by the latch's threshold (V)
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
reach the model. It drives the DAC's ``test`` input apart from the switches', so that the test shift shows with the
inputs apart.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Simulation
     - What it gives
   * - The core's operating point
     - With the clock low, the differential output for +-0.5 mV at the input, for a differential test current of
       +-0.5 uA half into foldn and half out of foldp, and for the same half into gatep and half out of gaten (a set
       bit's sink), gives the static gain :math:`A`, the transresistances, :math:`G_s = -A / R` and :math:`M`. A
       current into foldn or out of gaten must act as a lower input, else the bench stops.
   * - The static zeros at codes 4 and 28
     - The input at which the output is zero, by operating points, for the bow.
   * - The clocked core simulation
     - Each point is two clock cycles at the same input, and the output is read at the second rising edge, after
       one decision, its equalization and the reset phase. About the static zero, one step of 0.5 mV at the input,
       one of :math:`G_s \cdot 0.5` mV out of foldn and into foldp, and one of that over :math:`M` out of gatep and
       into gaten each raise the output by about the same amount, so its curvature cancels in the ratios. At 50 MHz
       (10 ns of reset) they give :math:`G_c`, :math:`r_0` and the clocked zero. With an 18 ns period and the same
       10 ns high (8 ns of reset) the two currents give :math:`r` there, hence :math:`\tau_r`, and the zero there gives
       :math:`X_m`. One more point gives the clocked zero at code 28 for :math:`k`, and one the move of the zero with
       the DAC's ``test`` high.
   * - The timed decisions
     - From the clocked zero, eight decisions alternate in sign at 0.5, 1, 2 and 5 mV, with a 20 ps step. The time
       from the clock edge until the latch's outputs are half the supply apart follows
       :math:`t_a - \tau \ln(|V - V_\mathrm{th}| / 1\,\mathrm{mV})`, and the fit gives :math:`\tau` and the
       latch's threshold :math:`V_\mathrm{th}`, which lies between the highest input that decided low and the
       lowest that decided high. The SR stage's delay from the latch's split to valid outputs is added to
       :math:`t_a` for ``latch_delay``.
   * - The DAC simulation
     - The bias and DAC alone, with both folding nodes held at the core's folding-node voltage and both diode nodes
       at its diode-node voltage. Group :math:`k` steers half the change of :math:`I_\mathrm{foldn} -
       I_\mathrm{foldp}` and half the change of the current out of gaten less that out of gatep when bit :math:`k`
       alone is set, and the test half unit half the change when ``test`` is set. ``fold_gm_over_id`` and
       ``sink_gm_over_id`` are read from the units of group 0.
   * - The preamplifier's operating point
     - The preamplifier's schematic with the bias, the DAC at code 16 and the latch and SR as its load, each gate
       moved by 1 mV in turn as bench ``offset_share`` does, and the gm of the a and b halves.
   * - The noise simulation
     - The deck of bench ``noise`` itself.

The clocked core simulation takes a 50 ps limit on its time step, as the searches do. Against 20 ps at the typical
corner it moved :math:`G_c` by 0.003 % and :math:`r_0` by 0.0001 in 0.55 of the time.

The latch's threshold is the part of the offset that the preamplifier's output does not show. At the typical corner
the sampled output is zero at 0.44 mV, and the fitted threshold puts the trip point at 0.19 mV (the transistors' is
0.22 mV). A model without it would be off by a quarter of a millivolt at every code.

The bench then loads the whole macro and finds the transistors' clocked trip points at codes 0, 15, 16 and 31, the
four that bound the transfer, each search starting from the model's trip point with a 39 uV step that doubles while
it misses, down to 10 uV. ``trip_error_mv`` is the largest difference. Since every search starts at the model's trip
point, a difference comes out as an odd multiple of 4.875 uV, and the same figure at two common modes is no slip.
The model's step, range, test shift, offset sigma, noise and decision time at 1 mV are printed beside it, with the
core's own test shift, the halves' recovery and mirrored transconductance, and the model's move of codes 0, 16 and 31
at 25 MHz and at 40 % and 60 % duty.

A run took 55 to 74 CPU seconds at the five corners (16 to 22 evaluations of the macro). The bench before the DAC
was split took 63 CPU seconds at the typical corner on the same machine and day, on the circuit of its time.

Error budget
------------

The model's error at a code is its reference error at code 16 plus its step error times the codes away from 16.
The table takes each term from bench ``model`` at each corner (vcm 0.45 V, the corner's own temperature, extracted
core with the bias, trim DAC and test switches as schematics), run by ``signoff sim signoff/lilvane.toml model
--corner CORNER -j 1`` on 2026-12-26. The offset term is the model's trip point at code 16 less the transistors'. The
step term is the step error times 15.5 codes, the end codes' share. The last three columns show what the model would
miss at the end codes without the DAC factor and without the bow, and at every code without the latch's threshold,
so each is needed to stay well within the row's 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (uV)
     - Step (uV)
     - Largest error (uV)
     - :math:`k`
     - Without :math:`k` (uV)
     - Without the bow (uV)
     - Latch threshold (uV)
   * - tt_027C_1v80
     - -34
     - 0
     - 34
     - 1.0017
     - 23
     - 44
     - -249
   * - ss_m40C_1v62
     - 15
     - -5
     - 15
     - 1.0004
     - 5
     - 45
     - -98
   * - ff_085C_1v98
     - 24
     - 5
     - 24
     - 1.0047
     - 65
     - 45
     - -305
   * - fs_085C_1v62
     - -44
     - 10
     - 54
     - 1.0052
     - 72
     - 43
     - -261
   * - sf_m40C_1v98
     - -24
     - 0
     - 34
     - 1.0007
     - 9
     - 52
     - -229

The remaining offset error, at most 44 uV, is the fit of the latch's threshold, as before the split. The step error
is at most 0.7 uV a code. The model's test shift lies within 1.0 % of the core's (0.3863 against 0.3885 mV at the
typical corner, 0.4008 against 0.4047 mV at fs, 85 C).

The planted fault ``trim_bits_swapped.patch`` wires trim bits 3 and 4 the wrong way round at the macro's DAC
instance. At the typical corner the transistors' trip points at codes 15 and 16 moved to 5.92 and -6.30 mV while the
model's stayed at -0.62 and 0.19 mV, so ``trip_error_mv`` read 6.55 mV (``signoff sim signoff/lilvane.toml model
--corner tt_027C_1v80 -j 1`` on a patched copy of commit 6a41717, 2026-12-26, 107 CPU seconds).

Trip point against reset time
-----------------------------

The mirrors recover through the reset phase, so a clock with a shorter reset phase leaves a smaller :math:`r`. The
table gives the model's move of the clocked trip point from 50 MHz at 50 % duty (10 ns of reset) to 25 MHz (20 ns),
and to 50 MHz at 40 % duty (12 ns) and at 60 % duty (8 ns), in uV. The figures are bench ``model``'s
``model_move`` lines of the runs in "Error budget" (vcm 0.45 V, extracted core, 2026-12-26). The model takes the
clock's reset phase alone, from the fall to the next rise. The transistors' columns are bench ``clock`` of the CI run
of commit 535e0ef on 2026-12-26 (vcm 0.45 V, extracted core), each trip point found to 10 uV, so a move carries up to
about 10 uV of the two searches' resolution.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 25 MHz
     - 50 MHz, 40 %
     - 50 MHz, 60 %
     - 25 MHz, transistors
     - 50 MHz, 40 %, transistors
     - 50 MHz, 60 %, transistors
   * - tt_027C_1v80
     - 0
     - -19.6
     - -11.0
     - +25.3
     - -5
     - -5
     - +14
   * -
     - 16
     - -16.3
     - -9.1
     - +21.0
     - -25
     - -15
     - +15
   * -
     - 31
     - -13.5
     - -7.6
     - +17.4
     - -30
     - -20
     - +30
   * - ss_m40C_1v62
     - 0
     - -24.2
     - -13.8
     - +32.6
     - -15
     - -17
     - +25
   * -
     - 16
     - -17.1
     - -9.8
     - +23.1
     - -15
     - -8
     - +15
   * -
     - 31
     - -10.8
     - -6.2
     - +14.6
     - -20
     - -12
     - +10
   * - ff_085C_1v98
     - 0
     - -20.9
     - -11.2
     - +24.6
     - +39
     - +25
     - -39
   * -
     - 16
     - -21.6
     - -11.6
     - +25.4
     - -25
     - -15
     - +15
   * -
     - 31
     - -22.6
     - -12.1
     - +26.6
     - -80
     - -48
     - +70
   * - fs_085C_1v62
     - 0
     - -26.1
     - -13.7
     - +29.2
     - +37
     - +25
     - -18
   * -
     - 16
     - -20.5
     - -10.8
     - +22.9
     - -25
     - -15
     - +15
   * -
     - 31
     - -15.6
     - -8.2
     - +17.4
     - -88
     - -48
     - +60
   * - sf_m40C_1v98
     - 0
     - -14.4
     - -8.7
     - +22.1
     - -15
     - -5
     - +25
   * -
     - 16
     - -12.5
     - -7.5
     - +19.3
     - -15
     - -15
     - +15
   * -
     - 31
     - -11.1
     - -6.7
     - +17.1
     - -20
     - -10
     - +20

Most of the move is common to the three codes. It is :math:`X_m`: the mirrored part of the offset at code 16 returns
less in a shorter reset. The spread between codes 0 and 31, at most 18 uV (ss, -40 C, 8 ns), is the split's
departure from :math:`G_m / (M G_d)`. A 60 % duty cycle, with 8 ns of reset, moves the trip point most.

The transistors agree with the model within about 25 uV at tt, ss and sf. At ff and fs, 85 C their code 31 moved
by -80 and -88 uV at 25 MHz and by +70 and +60 uV at 60 % duty, against the model's -23 and -16 uV and +27 and
+17 uV. There the extracted core's split departs further from the halves' ratio than the model's measured recovery
shows, and the model leaves that code-dependent part out. Every move stays within the 0.2 mV of row
``trip_clock_shift``.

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

The two sections above come from runs made before the trim DAC's units were split, with the model of that time,
and have not been repeated since.

In fast mode, at 100 MHz with 5 ns high, bench ``overdrive`` searches the clocked trip point again from the normal
one, to 10 uV, since at ss, -40 C a search to 1 uV met an input that had not decided by the end of the high phase.
It then times the same decisions at 10 mV, 1 mV and 100 uV. The model's figures come from the fast parameters of
bench ``model``. Both ran in ``make overdrive`` of 2026-12-26 on commit 5fd633c (extracted core, vcm 0.45). Each cell
gives the model's time and then the transistors', in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 mV
     - 1 mV
     - 100 uV
     - 10 uV, model
   * - tt, 27 C, 1.80 V
     - 0.68 / 0.74
     - 0.85 / 0.84
     - 1.03 / 0.98
     - 1.21
   * - ss, -40 C, 1.62 V
     - 1.37 / 1.32
     - 1.95 / 1.95
     - 2.52 / 2.41
     - 3.10
   * - ff, 85 C, 1.98 V
     - 0.53 / 0.57
     - 0.65 / 0.64
     - 0.78 / 0.73
     - 0.90
   * - fs, 85 C, 1.62 V
     - 0.82 / 0.89
     - 1.03 / 1.02
     - 1.24 / 1.19
     - 1.45
   * - sf, -40 C, 1.98 V
     - 0.59 / 0.64
     - 0.74 / 0.72
     - 0.89 / 0.84
     - 1.04

The tester's trim procedure
---------------------------

``make yield`` runs ``model/trim_yield.py`` on one parameter file per corner and common mode.

::

   python3 model/trim_yield.py FILE.json [FILE.json ...] [--dies 10000] [--seed 1]

Each die draws its offset about the systematic trip point from :math:`\sigma_\mathrm{offset}`, and its DAC's
currents as in "Offset": each group, each half unit and the sinks' shared mirror. A die's trip point at every code,
in normal and in test mode, then follows from the equations above with its own currents, so a unit's error at the
reference code moves the die's trip point there too. Left out are the reference that sets the unit current, which
scales every step of a die alike, and the mismatch of the preamplifier's transconductance.

In test mode both preamplifier inputs see the same pin, so the differential input is 0, and the test half unit moves
every trip point down by half a step. The model's half unit is 0.470 to 0.477 of a step, since two units in series
carry a little less than half a unit's current. Each decision is 1 with probability
:math:`\Phi(-V_\mathrm{trip}(c, 1) / v_n)`, and the counter's ones over 64 decisions at a code are a binomial draw.

The tester searches by five counts, MSB first, and keeps each trial bit when the count at that code reads 32 or
more. Since the count's transition falls half a step early, the search ends on the highest code whose trip point in
normal mode lies below half a step, which is the code nearest zero. The tester keeps that code for normal use, and a
die's residual is :math:`|V_\mathrm{trip}(c, 0)|` at it. Noise can move the search's choice only for a die whose trip
point lies within a few noise sigma of half a step, and it then lands on one of two codes that are both about half a
step away.

Each file starts from the same seed, so the dies' mismatch draws are alike in every file and a file's figures do not
depend on the others. The tool prints ``dies``, ``seed``, ``goal_mv`` and ``limit_mv`` once, then for each file these
figures, each name starting with the corner and common mode, such as ``tt_027C_1v80_vcm_0.45_max_mv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``step_mv``, ``test_shift_steps``
     - The nominal step (mV), and the test shift in steps
   * - ``offset_sigma_mv``, ``noise_uv``
     - :math:`\sigma_\mathrm{offset}` (mV) and :math:`v_n` (uV rms)
   * - ``fold_unit_sigma_percent``, ``sink_unit_sigma_percent``
     - One unit's relative current mismatch (%)
   * - ``mean_mv``, ``p50_mv``, ``p99_mv``, ``p99_9_mv``, ``max_mv``
     - Mean, 50th, 99th and 99.9th percentile and largest residual (mV)
   * - ``over_goal_percent``, ``over_limit_percent``
     - Share of dies whose residual exceeds 0.6 mV, the production trim's goal, and 0.8 mV, the limit of row
       ``residual_offset`` (%)
   * - ``largest_step_p50_mv``, ``largest_step_max_mv``
     - The median and the largest over the dies of each die's largest step between adjacent codes (mV)
   * - ``step_over_limit_percent``
     - Share of dies whose largest step exceeds 1.0 mV, the limit of row ``trim_step`` (%)
   * - ``carry_sigma_percent``
     - One sigma of the MSB carry's step, from code 15 to 16, over the dies, in % of the nominal step

Row ``residual_offset`` measures a different thing. Its bench finds trip points on the transistors, with no noise,
on a few mismatch samples per corner. The tester has only counts, and over many dies the noise and the DAC's
mismatch make the tail of the production residual, which the row's samples cannot show.

Yield
-----

``make yield`` ran the procedure on 10,000 dies at each corner and common mode with seed 1, from the parameters that
bench ``model`` measured there (the corner's own temperature, extracted core with the bias, trim DAC and test switches
as schematics). It ran as ``make -j 2`` of the targets ``yield_fs_085C_1v62`` and ``yield_ss_m40C_1v62`` on commit
6a41717 and of the other three corners on commit 72b44ff, which differ in no figure, on 2026-12-26, followed by the
target's own ``model/trim_yield.py`` command. The ten runs of bench ``model`` took 680 CPU seconds, and every one met
row ``model_trip_error`` (at most 54 uV). Residuals and steps are in mV, the noise in uV rms, the shares in percent,
and the MSB carry's spread in percent of the step, one sigma.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Step
     - Noise
     - Median
     - 99.9 %
     - Largest
     - Over 0.6 mV
     - Largest step
     - Steps over 1.0 mV
     - MSB carry
   * - tt_027C_1v80
     - 0.3
     - 0.813
     - 104
     - 0.20
     - 0.45
     - 0.48
     - 0.00
     - 0.932
     - 0.00
     - 3.6
   * - ss_m40C_1v62
     - 0.3
     - 0.744
     - 84
     - 0.19
     - 0.41
     - 0.43
     - 0.00
     - 0.867
     - 0.00
     - 4.1
   * - ff_085C_1v98
     - 0.3
     - 0.861
     - 118
     - 0.21
     - 0.48
     - 0.52
     - 0.00
     - 0.976
     - 0.00
     - 3.3
   * - fs_085C_1v62
     - 0.3
     - 0.867
     - 120
     - 0.22
     - 0.49
     - 0.51
     - 0.00
     - 0.980
     - 0.00
     - 3.3
   * - sf_m40C_1v98
     - 0.3
     - 0.771
     - 85
     - 0.19
     - 0.42
     - 0.48
     - 0.00
     - 0.898
     - 0.00
     - 4.0
   * - tt_027C_1v80
     - 0.45
     - 0.817
     - 105
     - 0.21
     - 0.46
     - 0.48
     - 0.00
     - 0.937
     - 0.00
     - 3.6
   * - ss_m40C_1v62
     - 0.45
     - 0.751
     - 86
     - 0.19
     - 0.42
     - 0.47
     - 0.00
     - 0.875
     - 0.00
     - 4.1
   * - ff_085C_1v98
     - 0.45
     - 0.864
     - 119
     - 0.22
     - 0.48
     - 0.51
     - 0.00
     - 0.980
     - 0.00
     - 3.3
   * - fs_085C_1v62
     - 0.45
     - 0.853
     - 119
     - 0.21
     - 0.47
     - 0.50
     - 0.00
     - 0.967
     - 0.00
     - 3.3
   * - sf_m40C_1v98
     - 0.45
     - 0.774
     - 85
     - 0.19
     - 0.43
     - 0.47
     - 0.00
     - 0.901
     - 0.00
     - 4.0

No die at any corner or common mode ends over 0.6 mV. The largest residual, 0.52 mV at ff, 85 C and vcm 0.3 V, is
0.6 of the step there, the DAC's mismatch and the noise taking it past half a step. Before the test shift the tester
had to count both codes around the transition and keep the one nearer 32, and still left up to 0.78 mV. The DAC
units' mismatch of 0.8 to 1.0 % moves the MSB carry's step by 3.3 to 4.1 % of a step, and no die has a step over
1.0 mV. The largest, 0.98 mV, is at fs, 85 C and vcm 0.3 V, where the nominal step is 0.867 mV, so the margin to the
limit of row ``trim_step`` is thin there. The reference that sets every unit's current is left out of the draw, and
its mismatch would scale all steps of a die together.

Fast mode
---------

Bench ``model`` also measures fast mode at each corner, in the same session: the clocked samples of gain,
transresistance and recovery at 100 MHz, where the 5 ns of reset give the recovery directly, the clocked zero at the
far code for the DAC's factor, the timed decisions for the latch's threshold, delay and time constant, and the noise
deck's latch term with ``fast`` high. Every other parameter is the normal mode's, since fast mode changes only the
clock. The fast parameters go to ``model_parameters_fast.json`` beside the normal ones, and row
``model_trip_error_fast`` compares the fast model's trip points at codes 0, 15, 16 and 31 with the transistors' at
100 MHz. At tt on the extracted core the recovery falls from 0.951 to 0.683 and the clocked gain from 29.0 to 20.8.

``make yield`` runs the tester's procedure a second time on the fast parameters, with ``--mode fast`` setting
``fast_`` before each figure's name: the search in test mode at 100 MHz and the code it finds kept for fast mode.
Its run of 2026-12-26 on commit b53ee10 (ten runs of bench ``model``, extracted core, seed 1, 10,000 dies) met
``model_trip_error_fast`` in every run (at most 0.120 mV) and gave the table below, in the units of the normal
mode's table. No die in either mode had a step over 1.0 mV or a residual over 0.6 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Step
     - Median
     - 99.9 %
     - Largest
     - Over 0.6 mV
     - Largest step
     - MSB carry
   * - tt_027C_1v80
     - 0.3
     - 0.809
     - 0.203
     - 0.450
     - 0.469
     - 0.00
     - 0.917
     - 3.5
   * - tt_027C_1v80
     - 0.45
     - 0.814
     - 0.204
     - 0.448
     - 0.467
     - 0.00
     - 0.923
     - 3.5
   * - ss_m40C_1v62
     - 0.3
     - 0.740
     - 0.184
     - 0.414
     - 0.455
     - 0.00
     - 0.853
     - 4.0
   * - ss_m40C_1v62
     - 0.45
     - 0.748
     - 0.185
     - 0.419
     - 0.468
     - 0.00
     - 0.862
     - 4.0
   * - ff_085C_1v98
     - 0.3
     - 0.858
     - 0.216
     - 0.479
     - 0.535
     - 0.00
     - 0.963
     - 3.2
   * - ff_085C_1v98
     - 0.45
     - 0.862
     - 0.217
     - 0.486
     - 0.533
     - 0.00
     - 0.968
     - 3.2
   * - fs_085C_1v62
     - 0.3
     - 0.847
     - 0.214
     - 0.472
     - 0.498
     - 0.00
     - 0.950
     - 3.2
   * - fs_085C_1v62
     - 0.45
     - 0.842
     - 0.213
     - 0.471
     - 0.509
     - 0.00
     - 0.945
     - 3.2
   * - sf_m40C_1v98
     - 0.3
     - 0.768
     - 0.192
     - 0.423
     - 0.444
     - 0.00
     - 0.884
     - 3.9
   * - sf_m40C_1v98
     - 0.45
     - 0.772
     - 0.193
     - 0.430
     - 0.448
     - 0.00
     - 0.889
     - 3.9
