# Lilvane

Lilvane is a trimmed low-offset clocked comparator for SKY130, the decision element of a baseband SAR ADC. It resolves
1 mV within 4 ns at a 50 MHz clock from 1.62 to 1.98 V, -40 to 85 C and an input common mode of 0.3 to 0.6 V. A
recycling folded-cascode preamplifier with a PMOS input drives a StrongARM latch and an SR stage. A 5-bit trim DAC
steers current into the preamplifier's folding nodes, and in test mode an on-die counter lets the production tester
find the trim code of each die from the ones it counts over 64 decisions.

```
 inp ──┐                  vip ┐                                     ap/an          lp/ln
       ├─[test switches]──    ├─[preamplifier, recycling folded cascode]──[StrongARM latch]──[SR]── outp, outn
 inn ──┘   test            vin ┘        ▲ foldp/foldn                        ▲ clk                   │
 trim[4:0] ──────────[trim DAC]──────────┘                                                           ▼
 ibias ──────────────[bias]── vbp, vbl, vcasn, vcasp                        rst_n ──[test counter]── ones[6:0], done
```

In test mode the switches connect both preamplifier inputs to inp alone and cut inn off, so the tester's two drivers
need not agree. The trip point rises with the trim code.

The preamplifier's K mirrors are large, for offset and for the input pair's headroom at low common mode, so their
diode nodes are slow. Once the latch has decided, the SR stage raises a flag that shorts the two diode nodes and the
two folding nodes until the clock falls. A large input therefore leaves no memory for the next decision, and the
mirrors have the 10 ns of the reset phase to settle on the next input. The trim benches measure the trip point in
this clocked operation, the second of two cycles at the same input.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for the analog blocks and the counter |
| inp, inn | in | Inputs, common mode 0.3 to 0.6 V. outp is high when inp is above inn |
| clk | in | 50 MHz. The latch evaluates while clk is high and resets while it is low |
| ibias | in | 10 uA reference current, pushed into the pin |
| trim[4:0] | in | Trim code |
| test | in | Test mode |
| outp, outn | out | Decision, valid after the rising clock edge and held through reset |
| rst_n | in | Counter reset, active low |
| ones[6:0], done | out | Ones over 64 decisions after each change of trim, and their validity |

## Results

Figures from the clean-clone CI run of 2026-12-25 on commit 34fa31c, made by `signoff run signoff/lilvane_core.toml`
and `signoff run signoff/lilvane.toml`. The core (preamplifier, latch and SR stage) is the extracted layout in every
row that uses the whole macro: function, decision time, offset, trim, residual offset, supply current, stability and
kickback, and the preamplifier term of the noise. The bias, trim DAC and test switches stay schematic there, and the
counter runs through d_cosim or, in the supply bench, as kit cells. The sign-off tool labels those rows "schematic"
because some of their cells are. Row `preamp_headroom` runs on the preamplifier's schematic, since its device probes
do not exist in an extraction, and the latch term of the noise comes from the latch and SR schematics. Row
`core_decision_time` belongs to the core's own configuration and runs on the extracted core alone, with the bias, DAC
and test switches included from their netlists. The table is printed by `tools/results_table.py` from each run's
`spec/values.csv`. The model, logic and flow rows are not built yet and stand in `signoff/pending`. The worst corner
of a row is the kit's corner section, with the temperature and common mode that the bench set.

| Row | Limit | Unit | Typical corner | Worst | Worst at | Netlist |
|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| function | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| decision_time | at most 4 | ns | 0.8463 | 2.209 | ss_m40C_1v62 temp=-40 vcm=0.6 | schematic |
| offset_sigma | at most 2.5 | mV | 1.835 | 1.835 | tt_027C_1v80 vcm=0.45, sigma of 30 samples | schematic |
| trim_range | at least 10 | mV | 11.18 | 10.86 | fs_085C_1v62 temp=-40 vcm=0.3 | schematic |
| trim_step | at most 1 | mV | 0.8686 | 0.9252 | fs_085C_1v62 temp=85 vcm=0.3 | schematic |
| residual_offset | at most 0.8 | mV | 0.4641 | 0.4641 | tt_027C_1v80 temp=85 vcm=0.45 sample 8 | schematic |
| input_noise | at most 250 | uV | 121.1 | 123.9 | fs_085C_1v62 temp=85 vcm=0.45 | schematic |
| supply_current | at most 350 | uA | 248.7 | 248.7 | tt_027C_1v80 vcm=0.45 | schematic |
| preamp_stability | at least 60 | deg | 66.01 | 64.23 | ss_m40C_1v62 temp=85 vcm=0.45 | schematic |
| model_trip_error | at most 0.3 | mV | not run | | | |
| logic_bench | at most 0 |  | not run | | | |
| logic_reset | at most 0 |  | not run | | | |
| flow_violations | at most 0 |  | not run | | | |
| flow_setup_slack | at least 0 | ns | not run | | | |
| flow_hold_slack | at least 0 | ns | not run | | | |
| kickback | at most 0.5 (stretch) | mV | 18.97 | 31.38 | fs_085C_1v62 vcm=0.3 | schematic |
| trim_step_min | at least 0.01 | mV | 0.7179 | 0.6954 | fs_085C_1v62 temp=-40 vcm=0.3 | schematic |
| preamp_headroom | at least 50 | mV | 112.4 | 55.24 | fs_085C_1v62 temp=85 vcm=0.3 | schematic |
| core_decision_time | at most 4 | ns | 0.8346 | 2.209 | ss_m40C_1v62 vcm=0.6 | layout |

The core's configuration ended SIGNOFF PASS (DRC with the KLayout deck and Magic's full rules, LVS, extraction, its
row and the layout fault). The main configuration ended SIGNOFF OPEN with every miss in `signoff/pending`. The CI wall
time was 1731 s on 8 cores, of which the main configuration's rows took 1533 s, its planted fault 101 s and the core's
configuration about 100 s. Another job ran at the lowest priority on the same machine during that run. A second
clean-clone run on commit 9346f0e, which changed only documents and the pending list, took 1551 s with nothing else
running and ended with the same two verdicts, and a third on commit 0e32b26, which shares the subcircuit lookup
of the measurement code and drops an unused method, took 1523 s with the same verdicts. A machine with 2 cores would take about four times as long.

The trim step in clocked operation spans 0.70 mV (the smallest range, 10.86 mV over 15.5 steps, at fs, -40 C, vcm 0.3)
to 0.925 mV (fs, 85 C, vcm 0.3), a ratio of 1.32 against the 1.55 that the two limits leave. That is 8.6 % of margin
on the range and 7.5 % on the step. The stretch row `kickback` is unmet: the diode equalizer kicks the inputs through
the input devices' drains, most of all after a 300 mV input (see `doc/failures.rst`). `make montecarlo` gave an
offset sigma of 1.72 mV over 100 samples with seed 1, on the extracted core in clocked operation
(`doc/offset.rst`). Each block's shortest bench at the crossings outside the locked corners is recorded in
`doc/crossings.rst`.

## Use

```
make sim         # the whole circuit at the typical corner, printing its decisions and test-mode counts
make layout      # the core's GDS in build/layout and its LVS schematic in build/lvs
make test        # builds everything, runs the measurement code's tests and both sign-off configurations
make montecarlo  # offset over 100 mismatch samples at the typical corner, outside CI
make crossings   # each block's shortest bench at the crossings outside the locked corners, outside CI
make plots       # the layout picture in doc/
```

The tools are ngspice 45 with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, Python 3.11
with numpy, scipy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
build machine. CI installs the Python packages into a virtual environment under `build/`. `make test` runs `signoff
run signoff/lilvane_core.toml` (the drawn core: DRC, LVS, extraction and its own row) and then `signoff run
signoff/lilvane.toml` (every row of the specification). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every miss is listed, with its reason, in `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells and symbols. Bias, preamplifier and trim DAC are typed out by `xschem/generate/cells.py` |
| `spice/` | The core's schematic (`lilvane_core.spice`), the macro (`lilvane.spice`) and the counter's d_cosim view |
| `layout/` | The Magic Tcl script that draws the core from the kit's device generators |
| `rtl/` | The test counter and its build rules |
| `benches/` | One deck or script per bench of the sign-off configurations, and the block benches |
| `measure/` | Trip-point search, loop gain, offset shares and figure extraction used by the benches |
| `signoff/` | The two configurations, the copy of the locked limits and the pending list |
| `crossings/` | The configuration of the crossing corners for `make crossings` |
| `tests/` | Tests of the measurement code, and the planted faults |
| `tools/` | The results table, the gate-level counter's SPICE writer and the layout picture |
| `doc/` | Design review, design failures, offset shares, crossings, the layout picture |
