# Lilvane

Lilvane is a trimmed low-offset clocked comparator for SKY130, the decision element of a baseband SAR ADC. It resolves
1 mV within 4 ns at a 50 MHz clock from 1.62 to 1.98 V, -40 to 85 C and an input common mode of 0.3 to 0.6 V. A
recycling folded-cascode preamplifier with a PMOS input drives a StrongARM latch and an SR stage. A 5-bit trim DAC
splits each of its units like the input pair's signal, into a folding node and out of the other side's mirror diode,
so its shift does not depend on how far the mirrors recover before a decision, and the trim holds from 25 to 50 MHz
and from 40 to 60 % duty ("Trip point across clocks"). In test mode an on-die counter lets the production tester find
the trim code of each die from the ones it counts over 64 decisions, and the trip point is half a step lower, so that
the tester's search ends on the code nearest zero. A fast mode, selected by pin `fast`, runs from a 100 MHz clock with
a trim code of its own ("Fast mode"). Its decision at the slow corner is not yet within 2 ns.

The datasheet, "Lilvane datasheet" in `doc/`, gives the pins, operating conditions, electrical table, timing, test
mode and the tester's trim procedure, with the main curves.

```
 inp ──┐                  vip ┐                                     ap/an          lp/ln
       ├─[test switches]──    ├─[preamplifier, recycling folded cascode]──[StrongARM latch]──[SR]── outp, outn
 inn ──┘   test            vin ┘        ▲ foldp/foldn, gatep/gaten           ▲ clk                   │
 trim[4:0], test ────[trim DAC]──────────┘                                                           ▼
 ibias ──────────────[bias]── vbp, vbl, vcasn, vcasp                        rst_n ──[test counter]── ones[6:0], done
 fast ───── fast mode: 100 MHz clock and its own trim code, reaching no block yet
```

In test mode the switches connect both preamplifier inputs to inp alone and cut inn off, so the tester's two drivers
need not agree. The trip point rises with the trim code.

The preamplifier's K mirrors are large, for offset and for the input pair's headroom at low common mode, so their
diode nodes are slow. Once the latch has decided, the SR stage raises a flag that shorts the two diode nodes and the
two folding nodes until the clock falls. A large input therefore leaves no memory for the next decision, and the
mirrors have the 10 ns of the reset phase to settle on the next input. The trim benches measure the trip point in
this clocked operation, the second of two cycles at the same input.

The input pair's b halves reach the folding nodes only through the K mirrors, which recover part way in the reset
phase, while the a halves reach them directly. The trim DAC therefore splits each unit in the proportion of the two
halves' transconductance: a fold unit (0.556 of the unit) is steered into foldp or foldn, as an a half's current,
and a sink unit (0.444) is steered out of the other side's diode node, gaten or gatep, which the mirror turns into a
b half's current. A bit high sends its group into foldn and out of gaten, which raises the trip point. The trim then
acts as an input voltage would, whatever the recovery, and the sink lowers the diode current rather than raising it,
which keeps the b halves' headroom. A group is one unit device with mult = 2^k, because the kit's corner shift of the
threshold follows a device's whole width, which made multi-finger groups unequal at the skewed corners ("Design
failures"). In test mode half a unit, split in the same way, moves from the n side, where it balances a fixed half
unit, to the p side, and the trip point falls by half a step at every code. No current source is switched on or off
when test changes.

## Timing

| Parameter | Value |
|---|---|
| Clock | 50 MHz, high 10 ns to evaluate, low 10 ns to reset, in test mode |
| Clock in use | 25 to 50 MHz, 40 to 60 % duty (rows `trip_clock_shift` and `trimmed_clock_shift`) |
| Decision valid after the rising clock edge, 1 mV overdrive | at most 4 ns (2.11 ns at ss, -40 C, extracted core, row `decision_time` in the results below) |
| Input change after the rising clock edge, from a 1 kohm source with a 100 ps edge | at most 8 ns, and no later than 2 ns before the clock falls (6 ns at 40 % duty) |
| Clock in fast mode | 100 MHz, high 5 ns to evaluate, low 5 ns to reset, in test mode too |
| Decision valid after the rising clock edge in fast mode, 1 mV overdrive | at most 2.0 ns, not met (2.04 ns at ss, -40 C, extracted core, row `decision_time_fast`) |
| Input change after the rising clock edge in fast mode | at most 2 ns ("Fast mode") |

The input must change to its next value no later than 8 ns after the rising edge, 2 ns before the clock falls. A
small input of one sign that arrives at the clock's fall or later, right after a large input of the other sign, can
be decided wrongly, because the equalizer releases the mirrors at the fall while the old input still cuts the b half
of the input pair off. A SAR must therefore take outp once it is valid, 4 ns after the rising edge, and switch its
DAC by 8 ns and 2 ns before the clock falls. Logic that takes outp on the falling edge and only then switches its DAC
is too late. The requirement comes from `make input_timing` (bench `input_timing`, the extracted core at the five
corners and both common-mode ends, 2026-12-25): every decision was right with the input changing up to 9 ns after the
edge, and the first wrong ones came at 10 ns. The function bench changes its inputs 8 ns after each edge, so rows
`function_typical` and `function` guard the requirement. "Input timing" in `doc/` holds the sweep. That sweep ran at
50 % duty on the DAC before its split. At 40 % duty the clock falls 8 ns after the rising edge, and a small input
that changed then, right after a large one of the other sign, was decided wrongly at fs, 85 C, 1.62 V, so the input
must change by 6 ns there.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog blocks and the counter |
| inp, inn | in | Inputs, common mode 0.3 to 0.6 V. outp is high when inp is above inn |
| clk | in | 50 MHz. The latch evaluates while clk is high and resets while it is low |
| ibias | in | 10 uA reference current, pushed into the pin |
| trim[4:0] | in | Trim code |
| test | in | Test mode |
| fast | in | Fast mode at 100 MHz with its own trim code, changed only between conversions |
| outp, outn | out | Decision, valid after the rising clock edge and held through reset |
| rst_n | in | Counter reset, active low |
| ones[6:0], done | out | Ones over 64 decisions after each change of trim, and their validity |

## Results

Figures from the clean-clone CI run of 2026-12-26 on commit a26020a, made by `signoff run
signoff/lilvane_core.toml` and `signoff run signoff/lilvane.toml`. The core (preamplifier, latch and SR stage) is the
extracted layout in every row that uses the whole macro: function, decision time, offset, trim, residual offset,
supply current, stability, kickback, the trip point across clocks, test mode's shift and the model's agreement, and
the preamplifier term of the noise. The bias, trim DAC and test switches stay schematic there, and the counter runs
through d_cosim or, in the supply bench, as kit cells. The sign-off tool labels those rows "schematic" because some of
their cells are. Row `preamp_headroom` runs on the preamplifier's schematic, since its device probes do not exist in
an extraction, and the latch term of the noise comes from the latch and SR schematics. Row `core_decision_time`
belongs to the core's own configuration and runs on the extracted core alone, with the bias, DAC and test switches
included from their netlists. The logic rows are Icarus simulations and the flow rows come from the OpenROAD flow's
reports at its slow and fast Liberty views, so they have no process corner, and the tool files them under the
typical one. Rows `trim_step_min`, `preamp_headroom`, `trip_clock_shift`, `test_shift` and `trimmed_clock_shift` are
the project's own. The table is printed by `tools/results_table.py` from the `spec/values.csv` of both
configurations. The worst corner of a row is the kit's corner section, with the temperature and common mode that the
bench set. The datasheet, "Lilvane datasheet", gives the same figures with the source of each.

| Row | Limit | Unit | Typical corner | Worst | Worst at | Netlist |
|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| function | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| decision_time | at most 4 | ns | 0.8418 | 2.11 | ss_m40C_1v62 temp=-40 vcm=0.6 | schematic |
| offset_sigma | at most 2.5 | mV | 1.906 | 1.906 | tt_027C_1v80 vcm=0.45, sigma of 30 samples | schematic |
| trim_range | at least 10 | mV | 11.67 | 11.32 | fs_085C_1v62 temp=-40 vcm=0.3 | schematic |
| trim_step | at most 1 | mV | 0.8612 | 0.8724 | ff_085C_1v98 temp=85 vcm=0.6 | schematic |
| residual_offset | at most 0.8 | mV | 0.4385 | 0.5722 | ff_085C_1v98 temp=85 vcm=0.45 sample 4 | schematic |
| input_noise | at most 250 | uV | 116.1 | 119.2 | fs_085C_1v62 temp=85 vcm=0.45 | schematic |
| supply_current | at most 350 | uA | 238.6 | 238.6 | tt_027C_1v80 vcm=0.45 | schematic |
| preamp_stability | at least 60 | deg | 66.27 | 64.25 | sf_m40C_1v98 temp=85 vcm=0.45 | schematic |
| model_trip_error | at most 0.3 | mV | 0.0345 | 0.0519 | fs_085C_1v62 vcm=0.45 | schematic |
| logic_bench | at most 0 |  | 0 | 0 | tt_027C_1v80 | configured |
| logic_reset | at most 0 |  | 0 | 0 | tt_027C_1v80 | configured |
| flow_violations | at most 0 |  | 0 | 0 | tt_027C_1v80 | configured |
| flow_setup_slack | at least 0 | ns | 0.1 | 0.1 | tt_027C_1v80 | configured |
| flow_hold_slack | at least 0 | ns | 0.24 | 0.24 | tt_027C_1v80 | configured |
| kickback | at most 0.5 (stretch) | mV | 17.74 | 29.78 | fs_085C_1v62 vcm=0.3 | schematic |
| function_fast | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| supply_current_fast | at most 500 | uA | 269.6 | 269.6 | tt_027C_1v80 vcm=0.45 | schematic |
| mode_change | at most 1000 | ns | 9 | 9 | tt_027C_1v80 vcm=0.45 | schematic |
| trim_step_min | at least 0.01 | mV | 0.7492 | 0.7254 | fs_085C_1v62 temp=-40 vcm=0.3 | schematic |
| preamp_headroom | at least 50 | mV | 121 | 60.76 | fs_085C_1v62 temp=85 vcm=0.3 | schematic |
| trip_clock_shift | at most 0.2 | mV | 0.0366 | 0.0806 | fs_085C_1v62 vcm=0.45 | schematic |
| test_shift | at most 0.1 | step | 0.0275 | 0.0308 | ff_085C_1v98 vcm=0.45 | schematic |
| trimmed_clock_shift | at most 0.2 | mV | 0.1124 | 0.1541 | ff_085C_1v98 temp=85 vcm=0.45 sample 4 | schematic |
| decision_time_fast | at most 2 | ns | 0.8481 | 2.037 | ss_m40C_1v62 temp=-40 vcm=0.6 | schematic |
| trim_range_fast | at least 10 | mV | 11.6 | 11.21 | fs_085C_1v62 temp=-40 vcm=0.3 | schematic |
| trim_step_fast | at most 1 | mV | 0.8582 | 0.874 | ff_085C_1v98 temp=85 vcm=0.6 | schematic |
| trim_step_fast_min | at least 0.01 | mV | 0.7449 | 0.7182 | fs_085C_1v62 temp=-40 vcm=0.3 | schematic |
| residual_offset_fast | at most 0.8 | mV | 0.3646 | 0.415 | fs_085C_1v62 temp=85 vcm=0.45 sample 5 | schematic |
| input_noise_fast | at most 250 | uV | 116.1 | 119.2 | fs_085C_1v62 temp=85 vcm=0.45 | schematic |
| model_trip_error_fast | at most 0.3 | mV | 0.0229 | 0.077 | fs_085C_1v62 vcm=0.45 | schematic |
| core_decision_time | at most 4 | ns | 0.8341 | 2.11 | ss_m40C_1v62 vcm=0.6 | layout |

The core's configuration ended SIGNOFF PASS, and the main configuration SIGNOFF OPEN, so the main configuration is
not signed off: row `decision_time_fast` (2.037 ns at ss, -40 C, vcm 0.6 against 2.0 ns) stands in
`signoff/pending`, the only row there ("Fast mode"). The core's configuration ran DRC with the KLayout deck and
Magic's full rules, LVS, extraction, its row and the layout fault, which LVS caught. The main configuration met every
other row but the stretch row `kickback`, and its three planted faults were caught: the trim steering by
`function_typical` (5 wrong decisions), the swapped trim bits by `model_trip_error` (6.0 to 6.9 mV at the five
corners) and the counter's short skip by `logic_bench` (312 failures). Every normal-mode figure equals that of the
clean-clone run of commit 217db70, which ended SIGNOFF PASS for both configurations, but the counter's flow figures,
now timed at 100 MHz, and the supply current, 0.5 uA lower with the counter's done taken from a flop of its own.

The trim step in clocked operation spans 0.725 mV (fs, -40 C, vcm 0.3, where the range is the smallest, 11.32 mV) to
0.872 mV (ff, 85 C, vcm 0.6), a ratio of 1.20 against the 1.55 that the two limits leave, where the DAC before the
split spanned 0.70 to 0.924 mV. The clocked step is within 0.5 % of the static one at every corner, because the trim
no longer depends on the mirrors' recovery. The static trip points of the trim bench come from the latch's threshold
(below), and in this run they agreed with searches at codes 0 and 31 within 5 uV at every corner, temperature and
common mode, against a search resolution of 10 uV. Test mode lowered the trip point by 0.469 to 0.477 of a step at
codes 0, 16 and 31 (row `test_shift`), short of the half but within the tenth of a step that the row allows. The
stretch row `kickback` is unmet. After a large input the folding node of the conducting side rests near the common
source, with its input device in triode, and at each decision the equalizer pulls it down by 0.73 V. The conducting
input then draws 11.7 fC through its 1 kohm source, and 0.93 mV of differential error is left at the next decision
(bench `kickback`'s deck on the schematic at tt_027C_1v80, vcm 0.45, before the split DAC, and "Design failures").
In this run the bench printed up to 37.6 fC and 3.13 mV at fs, 85 C, vcm 0.3 on the extracted core. `make
montecarlo` of 2026-12-26 gave an offset sigma of 1.56 mV over 100 samples with seed 1, on the extracted core in
clocked operation ("Offset, headroom and mirror speed"). Each block's shortest bench at the crossings outside the
locked corners is recorded in "Crossings", run again on the split DAC.

## Trip point across clocks

A trimmed die must keep its trim at any clock that a SAR uses, so two rows of the project follow the clocked trip
point away from 50 MHz at 50 % duty, the clock of the trim benches and of the tester. Bench `clock` finds the nominal
die's trip points at codes 0, 16 and 31 at that reference, and again at 25 MHz and at 50 MHz with 40 % and 60 % duty
(12 and 8 ns of reset), each search starting from the reference's trip point with a 10 uV step. Row
`trip_clock_shift` holds the largest move to 0.2 mV at the five corners. Bench `residual` also finds each trimmed
mismatch sample's trip point at its computed code at 60 % duty, the shortest reset, for row `trimmed_clock_shift`.
It leaves out 25 MHz and 40 % duty because it runs 100 times in CI (see "Cost of CI").

With the DAC that steered its units into the folding nodes alone, bench `clock` moved code 31 by +0.41 mV at 60 %
duty and by -0.29 mV at 25 MHz at the typical corner (extracted core, vcm 0.45), and a trimmed sample moved by 0.265
mV. The split DAC takes the mirrors' recovery out of the trim's shift. In the CI run of the results the nominal die
moved by at most 0.037 mV at tt, 0.022 mV at ss, -40 C, 0.021 mV at sf, -40 C, 0.079 mV at ff, 85 C and 0.081 mV at
fs, 85 C (row `trip_clock_shift`), the largest at code 31 and 25 MHz. The 100 trimmed samples moved by at most 0.154 mV
at 60 % duty (row `trimmed_clock_shift`, ff, 85 C, sample 4), and by 0.030 mV at the median: mismatch that reaches the
latch through the mirrors still moves each die a little with the recovery. "Behavioural model" sets the model's moves
beside the transistors'. Once outside CI, `make clock_10mhz` (bench `clock_10mhz`, extracted core, vcm 0.45,
2026-12-26) moved the trip points at codes 0, 16 and 31 from 50 MHz to 10 MHz at 50 % duty by at most 0.04 mV at tt,
0.023 mV at ss, -40 C, 0.08 mV at ff, 85 C, 0.08 mV at fs, 85 C and 0.03 mV at sf, -40 C. The script of bench `clock`
run once through `signoff sim` with the clock 10/5 (100 MHz, 5 ns of reset) at fs, 85 C moved them by at most 0.16 mV
and left the step at 0.845 mV against 0.852 mV at 50 MHz, where the DAC before the split went from 0.861 to 1.026 mV.

## Fast mode

`fast` high selects fast mode: a 100 MHz clock, 5 ns to evaluate and 5 ns to reset, and a trim code of its own.
Fast mode leaves the input pair, the bias and the trim DAC alone. A larger input-pair current would lower its gm/I and
move the step, and the DAC's unit gate follows a bias change only within 0.2 to 0.4 us, so fast mode was to
strengthen the latch and SR stage instead, which take 2.04 ns at 100 MHz at ss, -40 C, vcm 0.6 against the 2.0 ns
of row `decision_time_fast`, twice the schematic's 1.07 ns. Three tries at devices switched in by `fast` (a second
clocked tail, and pull-ups that raise the SR input inverters' threshold, in a row of their own and in the SR's rows)
gained at most 0.03 ns and slowed normal mode through their drawn wiring ("Design failures"). The time is in the latch
outputs' wiring, 22 fF on each of lp and ln, most of it in tracks 24 um long across the latch's channel. A fourth
try placed the cross-coupled pairs beside the axis and gave lp and ln the top tracks of the SR stage's channel: their
wiring fell to 18.6 fF and the decision to 1.94 ns, but the first clock inverter, which stands on one side of the
axis, then coupled into ln several times more than into lp, and the nominal die's trip point at code 16 rose by up to
1.4 mV at ff, 85 C, which rows `function` and `function_fast` caught. None of the four was kept. The pin reaches no
block yet, so fast mode is the circuit of normal mode clocked at 100 MHz, and row `decision_time_fast` stands in
`signoff/pending` with its figure.

With 5 ns of reset the K mirrors recover 68 % of their signal at the decision instead of 95 %, and the clocked gain
falls from 29.0 to 20.8 (bench `model` at tt on the extracted core). Mismatch that reaches the latch through the
mirrors therefore moves each die's trip point with the mode: in the CI run of the results the 100 trimmed samples
moved by -0.73 to +0.61 mV from 50 to 100 MHz at their normal code, and 30 of them end on another code in fast mode.
The tester therefore searches in each mode, and the SAR applies the code of the mode it uses. The benches take the
fast figures in the same ngspice session as the normal ones and after them, so the normal rows' searches are
unchanged. `Comparator.set_mode` sets the pin and the clock together, and `fast_trips` searches clocked trip points in
fast mode from the normal ones, with the latch's slopes of their own.

| Row | Bench | What it does in fast mode |
|---|---|---|
| `function_fast` | function | After the normal part of the same transient, the same 15 decisions at 100 MHz with the inputs changing 2 ns after each edge, and test-mode counts at codes 0 and 31 |
| `decision_time_fast` | decision | The clocked trip point at code 16, searched from the normal one, then the timed decisions at 1 mV at 100 MHz |
| `trim_range_fast`, `trim_step_fast`, `trim_step_fast_min` | trim | Codes 16, 31, 0 and 15, each searched from its clocked trip point, and the static steps scaled by the fast span |
| `residual_offset_fast` | residual | The computed code's trip point, then the code nearest zero from it and the step, as the tester's search ends, and that code's trip point |
| `input_noise_fast` | noise | The estimate of `input_noise` again with the macro's `fast` high |
| `supply_current_fast` | supply | A second transient at 100 MHz with the trim at full code |
| `mode_change` | mode_change | Decisions of +-1 mV after +-50 mV at 50 MHz, then 40 at 100 MHz after fast rises and 20 at 50 MHz after it falls |
| `model_trip_error_fast` | model | The model's parameters in fast mode from the same block simulations at 100 MHz, and the transistors' trip points at codes 0, 15, 16 and 31 |

In fast mode the input must change no later than 2 ns after the rising edge. `make input_timing_fast` (bench
`input_timing` at 100 MHz, extracted core, five corners, vcm 0.3 and 0.6, 2026-12-26) found every decision right
with the input changing up to 2.5 ns after the edge at ss and fs, and up to 3 to 4 ns elsewhere. At the slow corner
the decision is valid only about 2 ns after the edge, so a SAR that waits for outp cannot switch its DAC in time
there: fast mode needs the later input window of case E5 before a SAR can use it at every corner.

## Behavioural model

`model/lilvane.py` is the comparator in equations: the trip point at each code, in normal and in test mode, from the
DAC's fold and sink group currents, the sink's part reaching the folding nodes through the K mirrors at the recovery
of the clocked decision, and the clocked transconductance of the input pair; the recovery against the reset time; the
offset sigma from the device shares; the noise; and the decision time from the latch's delay and regeneration time
constant. Bench `model` takes every parameter from block simulations at the same corner: the extracted core with the
bias and DAC at fixed codes at its operating point and in clocked operation, with test currents into the folding and
diode nodes for the recovery, timed decisions at fixed overdrives for the latch, the DAC alone with its nodes held,
and the preamplifier's schematic. It then finds the transistors' clocked trip points on the whole macro at codes 0,
15, 16 and 31, starting from the model's. Row `model_trip_error` holds the difference to 0.3 mV (results below).
"Behavioural model" in `doc/` holds the equations, the error budget, the model's move of the trip point against the
reset time beside the transistors', and `make yield`: the tester's procedure on 10,000 model dies at each corner and
at vcm 0.3 and 0.45, from parameters that bench `model` measured on the extracted core. With the search in test mode
and the code it finds kept, `make yield` of 2026-12-26 left no die over 0.6 mV (largest 0.52 mV, at ff, 85 C, vcm 0.3)
and no die with a step over 1.0 mV, and the MSB carry's step varied by 3.3 to 4.1 % of a step, one sigma. In fast
mode, with the search at 100 MHz and fast mode's own parameters, the same run left no die over 0.6 mV either (largest
0.53 mV, at ff, 85 C) and none with a step over 1.0 mV.

## Test counter

`rtl/lilvane_counter.sv` samples outp on the falling clock edge. After reset, after test rises and after any change
of trim it skips two decisions, then counts the ones over the next 64, raises done and holds ones until the code
changes or test falls. Bench `logic` runs two things in Icarus. Its self-checking bench (`benches/logic_counter.py`,
cocotb) drives the counter with decisions drawn from the behavioural model for one die at the typical corner (its
offset and DAC mismatch from seed 1, the trim step and the noise), and computes the expected counts from a plain
reference of the protocol (`benches/logic_protocol.py`). Its plan covers reset, the rise and fall of test, a code
change in mid-count and on the cycle of the 64th decision, counts of 0, 64 and between, and done held until the code
changes, in 690 checks, and it prints `failures`. Its reset test (`benches/logic_reset.sv`) starts with every input
unknown, applies rst_n, and counts unknown or floating output bits over 84 samples, once on the RTL and once on the
flow's synthesised netlist with the kit's functional cell models, because Icarus hides an unreset register in RTL
(see "Design failures"). It prints `reset_unknowns`.

Bench `flow` runs `flow/run.sh`, which takes the counter through the stock OpenROAD-flow-scripts for sky130hd in
`build/flow`, with `flow/config.mk` and `flow/constraint.sdc`: a 100 MHz clock, fast mode's, the slow corner ss at -40
C and 1.60 V and the fast corner ff at -40 C and 1.95 V (the nearest Liberty views to the supply range, each the worse
of its temperatures on this layout), a 5 % derate early and late, outp arriving up to 2 ns after the rising edge and
taken on the falling one, and the tester's inputs 1 to 2.5 ns after the rising edge and its strobe at it. It prints
`route_violations` from the detailed router's metrics and `setup_slack_ns` and `hold_slack_ns`, the worst of both
corners, from the final report. `make` runs the flow's synthesis first, and the supply bench simulates that netlist as
kit cells, written by OpenROAD's `write_cdl` with the kit's SPICE as masters (`flow/counter_spice.tcl`). The flow's
netlist has no clock gating, which raised the supply current from 248.7 to 252.6 uA at the typical corner, before the
split DAC brought it to 239.1 uA, and 238.6 uA once done came from a flop of its own. The routed netlist, with the buffers that hold repair and the clock tree add, drew
261.3 uA in one run of the supply deck by hand. The planted fault `tests/faults/counter_short_skip.patch` restarts the
decision count one too high after a code change, so only one decision is skipped, and row `logic_bench` catches it
(312 failures in the CI run of the results, whose model die draws from the split DAC's parameters).

## Cost of CI

CI must end within the landing's 120 minutes on a machine of two cores. A static trip point is where the
preamplifier's output reaches the latch's own threshold, and that threshold does not change with the code, so the
trim, residual, offset, decision and clock benches make one search at code 16 and take every other static trip point
from one or two operating points in reset. That search starts 0.2 mV below the preamplifier's zero, where bench
`model` finds the latch's threshold. Clocked searches start from a predicted trip point: on the line through the
static trip point, from the reference's trip point at another clock, and for a mismatch sample at 60 % duty from its
own distance between static and clocked trip points. Every search then takes its next input from the latch's own
outputs, whose difference grows in proportion to the input's distance from the trip point while they regenerate: the
line through the two nearest decisions, or one decision and the slope that the session's last search left, predicts
the trip point, and the search tries just under half its resolution to either side of it. Only two decisions either
way no more than the resolution apart end a search, as before. A prediction that misses twice gives way to a bisection
or an outward step that doubles. On 20 mismatch samples of bench `residual` at the typical corner this took 248
decisions against 361 and 350 CPU seconds against 459. The timed decisions use a 20 ps step limit, and the kickback
transient a 100 ps one (its deck says what that moved). No row, corner, temperature, common mode, sample, code or
search resolution was dropped.

The two rows on the trip point across clocks cost a bench of their own (`clock`, five runs, 12 clocked searches each,
three of them at 25 MHz, where an evaluation simulates twice as long) and one more clocked search in each of the 100
runs of bench `residual`. Fast mode's rows take their figures in the normal benches' sessions, after the normal
ones: bench `function` runs on to a fast part in the same transient, `supply` runs a second transient, `decision`,
`trim` and `residual` search again at 100 MHz from the normal trip points (bench `residual` also at the code nearest
zero where that differs), `noise` runs its control block twice and `model` measures the fast parameters and searches
four more codes. Only `mode_change` is a bench of its own, a 0.6 us transient at each corner. The core's own
configuration runs bench `decision` with `--normal`, which leaves fast mode out.

The table gives each bench's CPU minutes (user plus system) over every run that its rows make, measured on
2026-12-26 on commit a26020a by `signoff sim signoff/lilvane.toml BENCH -j 3` under `/usr/bin/time`, held to three
cores of the eight-core build machine while the fourth pair of CI runs below held four others and `make overdrive`
the eighth. Beside it are the figures of commit 217db70, before fast mode, measured the same way with one core less
in use. The machine was fully loaded for the first, so the two columns differ by more than fast mode's work.

| Bench | Runs | CPU minutes | On 217db70 |
|---|---|---|---|
| function | 11 | 23.5 | 10.6 |
| decision | 20 | 13.2 | 7.2 |
| offset | 30 | 7.5 | 7.2 |
| trim | 20 | 21.6 | 13.2 |
| residual | 100 | 72.7 | 29.1 |
| noise | 10 | 1.0 | 0.6 |
| supply | 1 | 3.5 | 2.5 |
| stability | 10 | 0.3 | 0.3 |
| kickback | 10 | 1.9 | 1.8 |
| headroom | 20 | 0.2 | 0.2 |
| model | 5 | 7.2 | 4.7 |
| logic | 1 | 0.1 | 0.1 |
| flow | 1 | 1.1 | 1.3 |
| mode_change | 5 | 2.1 | |
| clock | 5 | 5.9 | 5.9 |
| all of the above | | 161.6 | 84.7 |

Beside the benches, CI builds the netlists, layout and counter (with the flow's synthesis), runs the tests, the
core's configuration (DRC, LVS, extraction, row `core_decision_time` and the layout fault) and the three planted
faults of the main configuration, whose model fault reruns bench `model` at five corners. The whole CI (`.ci/run` on
a clean clone with an empty HOME and a copy of the shared folder beside it, timed by `/usr/bin/time`) ran four times
on 2026-12-26, each time beside a clean clone of commit 6020c8f, the commit before the trip point across clocks, on
the same machine at the same time, each held to two cores of its own (`taskset -c 0,1` for the commit named,
`taskset -c 2,3` for 6020c8f):

| Run | Commit | CPU minutes | Wall time | Against 6020c8f beside it |
|---|---|---|---|---|
| First pair | 1624f02 | 135.9 | 4375 s (73 minutes) | 1.36 times |
| First pair | 6020c8f | 99.6 | 3219 s (54 minutes) | |
| Second pair | 535e0ef | 150.9 | 4818 s (80 minutes) | 1.16 times |
| Second pair | 6020c8f | 130.6 | 4185 s (70 minutes) | |
| Third pair | 217db70 | 98.7 | 3132 s (52 minutes) | 1.01 times |
| Third pair | 6020c8f | 97.5 | 3113 s (52 minutes) | |
| Fourth pair, with fast mode | a26020a | 162.4 | 5096 s (85 minutes) | 1.32 times |
| Fourth pair | 6020c8f | 123.0 | 3890 s (65 minutes) | |

The first three pairs ran the circuit without fast mode. The first ran before the searches started nearer their
answers, test mode's shift moved from bench trim to bench clock and the kickback transient took 100 ps steps, and
the second before the searches were guided by the latch's outputs. Other runs loaded the machine during the second
and the fourth pair, so the same commit 6020c8f took 99.6, 130.6, 97.5 and 123.0 CPU minutes in the four pairs. Every
run ended SIGNOFF PASS for both configurations but the fourth pair's commit a26020a, whose main configuration ended
SIGNOFF OPEN with row `decision_time_fast` pending. Held to two cores, the CI of commit 217db70 took 52 minutes and
1.01 times the CPU time of commit 6020c8f, and the CI with fast mode 85 minutes and 1.32 times, within the 90 minutes
and the 1.4 times allowed and the landing's 120 minutes. Fast mode's rows add about a third to CI's CPU time, most of
it in bench `residual`, whose 100 runs each search one or two more trip points at 100 MHz.

Commit d008d1a changed documents only. Its whole CI ran once more on 2026-12-27 on a clean clone with an empty HOME,
held to `taskset -c 0,1`, and took 154.8 CPU minutes and 4856 s (81 minutes). No shared folder stood beside that
clone, so its lock check printed N/A. The tree's `signoff/lilvane.limits.toml` is the shared lock's file as it is
now, since `rsync -c` found nothing to copy. Configuration lilvane_core ended SIGNOFF PASS and lilvane SIGNOFF OPEN
with row `decision_time_fast` pending. The bench table above is that of commit a26020a, since this run timed CI as a
whole and no bench by itself.

## Use

```
make sim         # the whole circuit at the typical corner, printing its decisions and test-mode counts
make layout      # the core's GDS in build/layout and its LVS schematic in build/lvs
make test        # builds everything, runs the measurement code's tests and both sign-off configurations
make montecarlo  # offset over 100 mismatch samples at the typical corner, outside CI
make yield       # the tester's trim on 10,000 model dies at each corner in both modes, parameters from bench model, outside CI
make overdrive   # decision time against overdrive down to 10 uV in both modes, transistors and model, outside CI
make input_timing  # the small decision after a large input against the time the input changes, outside CI
make input_timing_fast  # the same in fast mode at 100 MHz, outside CI
make crossings   # each block's shortest bench at the crossings outside the locked corners, outside CI
make trip_curves # clocked trip points of all 32 codes at five corners for the datasheet, outside CI
make clock_10mhz # the nominal die's trip points at 10 MHz against 50 MHz at five corners, outside CI
make plots       # the datasheet's curves and pictures in doc/, from the runs above, which it does not repeat
```

The tools are ngspice 45 with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd), Python 3.11 with numpy, scipy, matplotlib,
pytest and cocotb 2.1.0, ImageMagick's `convert` for `make plots`, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the build machine. CI installs the Python packages into a virtual environment under
`build/`. `make test` runs `signoff
run signoff/lilvane_core.toml` (the drawn core: DRC, LVS, extraction and its own row) and then `signoff run
signoff/lilvane.toml` (every row of the specification). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every miss is listed, with its reason, in `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells, drawn with wires, and their symbols, and `trimdac_schematic.py`, which types out the trim DAC's drawing |
| `spice/` | The core's schematic (`lilvane_core.spice`), the macro (`lilvane.spice`) and the counter's d_cosim view |
| `layout/` | The Magic Tcl script that draws the core from the kit's device generators |
| `rtl/` | The test counter and its build rules |
| `flow/` | The script, design configuration and SDC that take the counter through the stock OpenROAD flow |
| `benches/` | One deck or script per bench of the sign-off configurations, and the block benches |
| `measure/` | Trip-point search, loop gain, offset shares and figure extraction used by the benches |
| `model/` | The behavioural model, the tester's trim on model dies and its decision time against overdrive |
| `signoff/` | The two configurations, the copy of the locked limits and the pending list |
| `crossings/` | The configuration of the crossing corners for `make crossings` |
| `tests/` | Tests of the measurement code and the model, their cases, and the planted faults |
| `tools/` | The results table, the datasheet's curves and the pictures of the layout and the preamplifier |
| `doc/` | Datasheet, design review, design failures, offset shares, crossings, input timing, the behavioural model, and the datasheet's pictures |
