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

Figures from the clean-clone CI run of 2026-12-25 on commit 1c6f001, made by `signoff run signoff/lilvane.toml` on
the schematic: the xschem netlists of the leaf cells, the hand-written levels above, and the counter through d_cosim
or, in the supply bench, as kit cells. No layout is drawn, so no figure comes from an extracted layout. The table is
printed by `tools/results_table.py` from the run's `spec/values.csv`. The model, logic and flow rows are not built yet
and stand in `signoff/pending`. The worst corner of a row is the kit's corner section, with the temperature and common
mode that the bench set.

| Row | Limit | Unit | Typical corner | Worst | Worst at | Netlist |
|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| function | at most 0 |  | 0 | 0 | tt_027C_1v80 vcm=0.3 | schematic |
| decision_time | at most 4 | ns | 0.4967 | 0.9633 | ss_m40C_1v62 temp=-40 vcm=0.6 | schematic |
| offset_sigma | at most 2.5 | mV | 2.399 | 2.399 | tt_027C_1v80 vcm=0.45, sigma of 30 samples | schematic |
| trim_range | at least 10 | mV | 11.08 | 10.84 | ss_m40C_1v62 temp=-40 vcm=0.3 | schematic |
| trim_step | at most 1 | mV | 0.9177 | 0.96 | ff_085C_1v98 temp=85 vcm=0.3 | schematic |
| residual_offset | at most 0.8 | mV | 0.381 | 0.4649 | ss_m40C_1v62 temp=85 vcm=0.45 sample 2 | schematic |
| input_noise | at most 250 | uV | 205 | 213.4 | ff_085C_1v98 temp=85 vcm=0.45 | schematic |
| supply_current | at most 350 | uA | 224.9 | 224.9 | tt_027C_1v80 vcm=0.45 | schematic |
| preamp_stability | at least 60 | deg | 74.87 | 71.74 | ss_m40C_1v62 temp=85 vcm=0.45 | schematic |
| model_trip_error | at most 0.3 | mV | not run | | | |
| logic_bench | at most 0 |  | not run | | | |
| logic_reset | at most 0 |  | not run | | | |
| flow_violations | at most 0 |  | not run | | | |
| flow_setup_slack | at least 0 | ns | not run | | | |
| flow_hold_slack | at least 0 | ns | not run | | | |
| kickback | at most 0.5 (stretch) | mV | 0.1198 | 0.1568 | ff_085C_1v98 vcm=0.3 | schematic |
| trim_step_min | at least 0.01 | mV | 0.7133 | 0.6922 | ss_m40C_1v62 temp=-40 vcm=0.3 | schematic |

The CI wall time of that run was 418 s on 8 cores, of which the rows took 381 s and the planted fault 34 s. The run
ended SIGNOFF OPEN with every miss in `signoff/pending`.

## Use

```
make sim     # the whole circuit at the typical corner, printing its decisions and test-mode counts
make test    # builds everything, runs the measurement code's tests and the whole sign-off
```

The tools are ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys, Python 3.11 with numpy, scipy and
pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine. `make
test` ends with `signoff run signoff/lilvane.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss is listed, with its reason, in `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | Leaf cells and symbols. Bias, preamplifier and trim DAC are typed out by `xschem/generate/cells.py` |
| `spice/` | The core (`lilvane_core.spice`), the macro (`lilvane.spice`) and the counter's d_cosim view |
| `rtl/` | The test counter and its build rules |
| `benches/` | One deck or script per bench of `signoff/lilvane.toml`, and the block benches |
| `measure/` | Trip-point search, loop gain and figure extraction used by the benches |
| `tests/` | Tests of the measurement code |
| `doc/` | Design review, design failures |
