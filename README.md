# KEDRO

KEDRO is a regulated 5.0 V charge pump for the photodiode reverse bias of an
optical-link receiver, on SKY130. It runs from 1.62 to 1.98 V and -40 to 85 C.
Two parallel chains of three cross-coupled charge-transfer stages multiply
the supply by four. Each stage keeps its NMOS pair in a deep n-well pocket
whose p-well follows the lower pumped node, so the upper stages see no body
effect. A comparator with about 3 mV of hysteresis watches a res_xhigh_po
divider of the output against a 1.2 V reference. The divider's speed-up
capacitors count the string's own capacitance to the substrate, so the tap
follows the output through a start-up ramp and the output does not overshoot. A pulse-skip gate passes a
clock edge to the first chain's phase generator whenever charge is wanted,
and to the second chain's only from the fourth edge that the first chain
takes in a burst, so a short burst moves half packets. Every block is
hand-written SPICE on the kit's devices. Every block is drawn by its own
script: `layout/kedro_stage.py`, `layout/kedro_comp.py`, `layout/kedro_div.py`,
`layout/kedro_clkgen.py` and `layout/kedro_skip.py`.

A second top cell, `kedro_apd`, biases an avalanche photodiode at 6.0 V with
the same pins. Its chains have four stages on the same skip gate, clock
generators and comparator, and its divider taps 5 of 25 units. The fourth
stage of each chain, `kedro_stage_hv`, keeps its PMOS n-well inside its deep
n-well, so no n-well meets the substrate at 6.0 V. The 5.0 V pump is
unchanged.

```
           VDD                                                          VOUT
            |                                                            |
CLK ->[kedro_skip]-GCLK-->[kedro_clkgen]=PH1,PH2=>[stage 1]->[stage 2]->[stage 3]-+-> 100 pF, 1 MOhm
          ^ REQ   -GCLK2->[kedro_clkgen]=PH3,PH4=>[stage 4]->[stage 5]->[stage 6]-+
          |                                                                      |
          |                                                                 [kedro_div]
      [kedro_comp] <------------------------ TAP (0.24 VOUT) --------------------+
          ^ VREF 1.2 V
```

## 1. Results

The figures below come from `make signoff` in the clean-clone `.ci/run`
at commit ce527d2 (every configuration in `signoff/`, one ngspice run for
each testbench, corner and sample). Every block is drawn and simulated
from its extracted netlist (capacitance only), with the stages' well
junctions and pocket bipolars beside them and estimated wires between the
blocks. The view column calls this "every block extracted". The regulation and load regulation testbenches start from
every node of the pump as a start-up run at the same corner leaves it
(`make state`). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every row at every corner
with its margin, the curves and the model sweeps.

| Row | Limit | tt | slow_cold | fast_hot | View | Testbench |
|---|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 4.990 | 4.988 | 4.993 | every block extracted | regulation |
| Mean output, 10 mismatch samples (V) | 4.85 to 5.15 | 4.978 to 5.011 | | | every block extracted | regulation |
| Ripple (mV) | at most 150 | 96.0 | 103.7 | 105.4 | every block extracted | regulation |
| PCE at 5 uA (%) | at least 35, stretch 55 at tt | 55.06 | 61.04 | 41.51 | every block extracted | regulation |
| Supply current at 5 uA (uA) | at most 60 at tt | 24.7 | | | every block extracted | regulation |
| Start-up to 2 % (us) | at most 100 at slow_cold | 28.3 | 39.3 | 23.8 | every block extracted | startup |
| Stress margin, start from discharged nodes (V) | at least 0 | 0.211 | 0.337 | 0.045 | every block extracted | startup |
| Load regulation, 0 to 10 uA (%) | at most 2 | 0.68 | 0.88 | 0.59 | every block extracted | loadreg |
| No-load supply current (uA) | stretch, at most 5 | 2.34 | 1.95 | 7.20 | every block extracted | loadreg |
| Supply current with EN low (uA) | aim at most 1 | 0.58 | 0.51 | 4.75 | every block extracted | startup |
| Model agreement (%) | at most 2 | 0.94 | 1.70 | 1.07 | model and every block extracted | model |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high
resistors and MIM) and fast_hot (ff, 1.98 V, 85 C, low resistors and MIM).
The start-up figures at tt and fast_hot are printed for information, as the
row is set at slow_cold. The start-up peaks at 5.075, 5.052 and 5.047 V
at tt, slow_cold and fast_hot, against aims of 5.10 V at slow_cold and
5.15 V elsewhere. The stress margin is that of a start from discharged
nodes: `startup` sets every pump node to 0 V before EN, and its run takes
in regulation and a restart after 20 us disabled. No testbench starts the
5.0 V pump from the state that it settles to with EN low. The APD variant,
enabled from that state, pulls its held plate further below VSS on the
first plate edges, and `apd_enable` gives 0.015 V at fast_hot against
0.034 V from discharged nodes (the datasheet, section 7). The PCE at tt
meets its 55 % stretch by 0.06 points. The drawn skip gate and clock
generator cost about 0.9 uA of supply at tt in wiring, and the clock
generator's plate pull-down and the comparator's tail were trimmed to win
it back (the datasheet, section 2). The no-load current
misses its stretch goal at fast_hot, where the plate pull-ups leak and the
drawn skip gate's clock tree adds its wiring, and is on `signoff/pending`.
The supply current with EN low is printed by `startup` over 85 to 100 us
and misses its 1 uA aim at fast_hot for the same reasons. The long
testbenches use KLU and the default truncation tolerance, which read the
PCE 0.3 to 0.6 points higher than the sparse solver with `trtol=1` (the
design review, R9).

The crossings of the specification's ranges are rows of their own in
`signoff/crossings.toml`, with the specification's limits. Each regulation
run there ends after 45 us.

| Row | Limit | weak | hot_mim_high | cold_mim_high | hot_low_supply | View |
|---|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 4.980 | 5.000 | 4.999 | 4.982 | every block extracted |
| Ripple (mV) | at most 150 | 97.6 | 116.4 | 104.6 | 106.8 | every block extracted |
| Load regulation, 0 to 10 uA (%) | at most 2 | 0.79 | | | | every block extracted |

The crossing corners are weak (ss, 1.62 V, -40 C, high resistors, low MIM),
hot_mim_high (ff, 1.98 V, 85 C, low resistors, high MIM), cold_mim_high (ss,
1.98 V, -40 C, high resistors and MIM) and hot_low_supply (ff, 1.62 V, 85 C,
low resistors and MIM).

Each drawn block has a configuration of its own, of kind analog, with zero
DRC errors in Magic and KLayout, an LVS match in netgen, a planted layout
fault that LVS catches, and one row on the extracted block alone.

| Block | Row | Limit | tt | slow_cold | fast_hot | View |
|---|---|---|---|---|---|---|
| `kedro_stage` | mean output over VDD, IN at VDD, 5 uA | at least 1.6 | 1.740 | 1.788 | 1.690 | extracted |
| `kedro_comp` | release after a 2 mV step on a 12 mV/us ramp (ns) | at most 400 | 303 | 349 | 261 | extracted |
| `kedro_div` | tap error through a 45 us ramp to 5 V (% of 5 V) | at most 1 | 0.073 | 0.153 | 0.130 | extracted |
| `kedro_clkgen` | held plate below VSS while the other plate falls (mV) | at most 37 | 24.8 | 16.5 | 32.5 | extracted |
| `kedro_skip` | gated clock toggles off from the REQ pattern | at most 0 | 0 | 0 | 0 | extracted |

The APD variant has the rows of `signoff/kedro_apd.toml`, the
specification's limits applied to 6.0 V. Its mean, ripple and PCE come from
the steady window of the start-up run, into 1.2 MOhm and 100 pF. The
start-up run sets every pump node to 0 V before EN. `apd_enable` instead
starts from the operating point with the supply up and EN low, which is how
the variant rests before it is enabled, and judges the first 12 us after
EN. The rows were met in the same run, with every block drawn and
extracted.

| Row | Limit | tt | slow_cold | fast_hot | weak | View | Testbench |
|---|---|---|---|---|---|---|---|
| Mean output (V) | 5.82 to 6.18 | 5.991 | 5.995 | 5.992 | | every block extracted | apd_startup |
| Ripple (mV) | at most 150 | 99.1 | 113.1 | 105.9 | | every block extracted | apd_startup |
| PCE at 5 uA (%) | at least 35 | 54.0 | 59.4 | 41.6 | | every block extracted | apd_startup |
| Start-up to 2 % (us) | at most 100 at slow_cold | 36.3 | 50.8 | 30.3 | | every block extracted | apd_startup |
| Stress margin, start from discharged nodes (V) | at least 0 | 0.210 | 0.337 | 0.034 | | every block extracted | apd_startup |
| Stress margin enabled from EN low (V) | at least 0 | 0.208 | 0.343 | 0.015 | | every block extracted | apd_enable |
| Stress margin in regulation (V) | at least 0 at tt | 0.212 | | | | every block extracted | apd_steady |
| Load regulation, 0 to 10 uA (%) | at most 2 at weak | | | | 0.671 | every block extracted | apd_loadreg |
| `kedro_stage_hv`: mean output over VDD, IN at VDD, 5 uA | at least 1.6 | 1.740 | 1.788 | 1.690 | | extracted | stage_alone_hv |
| `kedro_div_apd`: tap error through a 45 us ramp to 6 V (% of 6 V) | at most 1 | 0.079 | 0.130 | 0.163 | | extracted | div_apd_ramp |

The stress margin of the variant is set outside the stages, as in the
5.0 V pump. The fourth stage's devices see at most 2.74 V across any
terminal pair (fast_hot, start-up). With the fourth stage instanced as the plain
stage, its PMOS n-well meets the substrate at 6.0 V and the margin in
regulation falls to -0.504 V, which the planted fault `apd_stage4_plain`
shows. The datasheet's section 7 gives the variant in full, with the model's
sweeps for four stages.

Two rows of `signoff/kedro.toml` are the project's, for the planted faults:
the model's regulated mean, 4.85 to 5.15 V, which the model testbench gives
as 5.019, 5.035 and 5.024 V at tt, slow_cold and fast_hot, and the skip
gate's toggle count against its REQ pattern (`benches/blocks/skip.sp`,
extracted skip gate), no toggle off at any corner.

The extracted comparator's hysteresis is 3.86, 2.99 and 4.69 mV at the tap
at tt, slow_cold and fast_hot (`benches/blocks/comp_step.sp` in the same
run). Design runs outside CI, on the drawn blocks, give the rest, and the
datasheet gives them in full:

| Design run | Circuit | Result |
|---|---|---|
| `make startup-crossings` (the runs of `make state`) | commit ad110fc | peaks 5.040 to 5.121 V, start-up 19.8 to 48.3 us, stress margin 11.1 mV at cold_mim_high to 408.9 mV |
| `make startup-rails`, fast_hot | commit ce527d2 | stress margin 1.6 mV with 1 nH and 0.5 Ohm in each rail |
| `make disturb`, tt and fast_hot | commit d4cc00c | peaks at most 5.076 V; ripple 140 to 144 mV at tt and 180 to 184 mV at fast_hot after an EN pulse, 104 and 112 mV with VREF ripple |
| `make apd-10ua`, weak | commit d4cc00c | the APD variant reaches 2 % of its final output into 10 uA after 85.8 us |
| `make ripple-load`, tt | commit a3095ab | 93.1, 97.3 and 164.2 mV with the divider alone, 5 uA and 10 uA |
| `make offset` | commit a3095ab | 3 sigma 33.7, 32.8 and 36.5 mV about a mean 4.0 to 4.5 mV low |

The runs at commits d4cc00c and a3095ab were made before the clock
generator and skip gate were drawn and have not been repeated. The EN pulse
misses the 150 mV ripple aim of the disturbance runs at fast_hot, the
stress margin misses its 50 mV aim at fast_hot, hot_mim_high,
cold_mim_high and with the rail impedance, and the supply current with EN
low misses its 1 uA aim at fast_hot. The design review lists them as open
items.

![Drawn stage](doc/kedro_stage.png)

## 2. Set-up and use

Two commands do everything on a fresh machine. The first runs the main job,
the whole pump in regulation at the typical corner, and prints its figures.
The second passes the tests: the measurement tests, then `signoff run` on
every configuration in `signoff/`.

```
make pump
make test
```

`signoff` is a required tool. It is the project's sign-off command and is
installed on the build machines, not by this repository. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list. The other tools are ngspice 45 with the SKY130 kit under
`$PDK_ROOT`, Magic, netgen and KLayout for the drawn blocks, and Python 3.11
with numpy, gdstk, matplotlib and pytest. `.ci/run` installs what is missing
and runs `make test`, which draws the blocks first.

Outside CI, `make datasheet` remakes the plots of the datasheet (the layout
pictures, `make sweeps` for the model sweeps and `make curves` for the
transistor curves). The design runs use `design/kedro_design.toml`,
which no CI run reads:

| Target | Runs |
|---|---|
| `make state` | the start-up at every corner and crossing, then `scripts/pump_state.py`, which types out every pump node for the regulation testbenches into `benches/state/` |
| `make startup-crossings` | the start-up at the four crossings |
| `make startup-rails` | the start-up at fast_hot with 1 nH and 0.5 Ohm in each supply rail |
| `make disturb` | regulation at tt and fast_hot with an EN pulse of 0.5 and 1 us, 5 mV of VREF ripple at 100 kHz, or a load step from 5 to 10 uA |
| `make apd-10ua` | the APD variant's start-up into 10 uA at the weak crossing |
| `make ripple-load` | regulation at tt with the divider alone, 5 uA and 10 uA |
| `make offset` | the mismatch runs of the output offset |
| `make race` | a REQ edge swept across a CLK edge at the skip gate |
| `make blocks` | the block testbenches at the three corners |

`make sweeps` also draws the model's sweeps for the APD variant.
`scripts/datasheet_table.py` writes the datasheet's row table and
`scripts/run_times.py` the table of run times from the `build/signoff`
folder of a whole sign-off run.

## 3. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `kedro_stage`, `kedro_clkgen`, `kedro_skip`, `kedro_div`, `kedro_comp`, the top cell `kedro`, the APD variant's `kedro_stage_hv`, `kedro_div_apd` and top cell `kedro_apd`, and the estimated loads and well devices |
| `benches/` | the sign-off testbenches `regulation`, `startup`, `loadreg`, `stage_alone` and `div_ramp`, the APD variant's `apd_startup`, `apd_steady`, `apd_enable`, `apd_loadreg`, `stage_alone_hv` and `div_apd_ramp`, and the design run `startup_rails` |
| `benches/state/` | the pump's node voltages after start-up at each corner, generated by `make state` |
| `benches/model/` | the stage, static-current and free-running chain decks of the model testbench |
| `benches/blocks/` | block testbenches, run by `make blocks`; `comp_step`, `clkgen` and `skip` are also the comparator's, clock generator's and skip gate's sign-off testbenches |
| `pump_measure/` | waveform measurements used after each testbench run |
| `pump_model/` | the charge-transfer model, its testbench `model` and its sweeps (`make sweeps`) |
| `scripts/` | `gmid_tables.py`, which writes `tables/`, `blockrun.py` for block runs, `offset_runs.py` for the mismatch runs of the output offset, `race_runs.py` for the skip gate's REQ edge sweep, `pump_state.py` for the start-up state, `plot_curves.py`, `datasheet_table.py` and `run_times.py` for the datasheet |
| `layout/` | `kedro_stage.py`, `kedro_comp.py`, `kedro_div.py`, `kedro_clkgen.py` and `kedro_skip.py`, which draw the blocks as GDS (the stage and divider scripts also draw `kedro_stage_hv` and `kedro_div_apd`), their shared layers and shapes in `drawing.py`, and `kedro_png.py` for the pictures |
| `signoff/` | the configurations (`kedro`, `crossings`, `kedro_stage`, `kedro_comp`, `kedro_div`, `kedro_clkgen`, `kedro_skip`, and for the APD variant `kedro_apd`, `kedro_stage_hv`, `kedro_div_apd`), the locked limits and the pending list |
| `design/` | the design runs' configuration, which no CI run reads |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review and the design failures met |

## 4. Run times

Each testbench run takes one ngspice thread. `make signoff` starts no more
runs at once than `nproc` gives cores (fewer if the memory holds less than
1 GB a run), five eighths of them for `signoff/kedro.toml` and the rest for
the other configurations one after another, so each run has a core to
itself. The clean-clone `.ci/run` at commit ce527d2, on 8 cores with nothing
else running, took 34.8 minutes and 195.9 CPU minutes (user and system, as
`time` prints them), with every row met, every planted fault caught and
every configuration SIGNOFF PASS. That is over the 30 minutes that CI aims
at. Each whole-pump testbench took 26 to 36 % more minutes in all than in
the run at commit 30cfa52, whose circuit differs only in one gate driver of
the clock generator, and the three `apd_enable` runs added 5.1 minutes.
The table below gives its runs, written by `scripts/run_times.py`, longest
first. A run's wall time is about its CPU time, since no run shares a core.
With the clock generators and skip gate extracted, each whole-pump run
takes 30 to 50 % longer than with their schematics.

| Configuration | Testbench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|---|
| kedro | regulation | 13 | 3.4 to 4.7 | 50.9 |
| kedro_apd | apd_startup | 3 | 9.4 to 13.0 | 32.5 |
| kedro | startup | 3 | 8.4 to 10.7 | 28.3 |
| kedro | loadreg | 3 | 6.5 to 8.5 | 22.5 |
| crossings | regulation | 4 | 3.2 to 4.2 | 14.5 |
| crossings | loadreg | 1 | 7.5 | 7.5 |
| kedro_apd | apd_loadreg | 1 | 7.3 | 7.3 |
| kedro | model (fault divider_unit_short) | 3 | 1.7 to 2.0 | 5.7 |
| kedro | model | 3 | 1.7 to 1.9 | 5.6 |
| kedro_apd | apd_enable | 3 | 1.5 to 2.0 | 5.1 |
| kedro_skip | skip | 3 | 1.2 to 1.3 | 3.9 |
| kedro | skip | 3 | 1.0 to 1.3 | 3.4 |
| kedro | skip (fault skip_select_inverted) | 3 | 0.8 to 1.0 | 2.8 |
| kedro_apd | apd_steady | 1 | 1.1 | 1.1 |
| kedro_apd | apd_steady (fault apd_stage4_plain) | 1 | 0.9 | 0.9 |
| kedro_clkgen | clkgen | 3 | 0.1 | 0.3 |
| kedro_div | div_ramp (fault divider_tap_7) | 3 | 0.1 | 0.3 |
| kedro_div_apd | div_apd_ramp | 3 | 0.1 | 0.3 |
| kedro_div | div_ramp | 3 | 0.1 | 0.2 |
| kedro_comp | comp_step | 3 | 0.0 to 0.1 | 0.2 |
| kedro_stage_hv | stage_alone_hv | 3 | 0.0 | 0.1 |
| kedro_stage | stage_alone | 3 | 0.0 | 0.1 |
| all | | 69 | | 193.5 |

On a 2-core machine the same runs take about half their CPU minutes in
wall time, inside the 120 minutes of a CI run.

## 5. Area

Every block is drawn, and the blocks take the areas below. The whole pump is
not drawn yet, so its figure is an estimate.

| Block | Size (um) | Area (um2) | Basis |
|---|---|---|---|
| Stage | 142.0 by 63.0 | 8,939 | drawn |
| Six stages | | 53,600 | drawn |
| Comparator | 467.3 by 19.3 | 8,996 | drawn, most of it the 6.4 mm res_high_po bias string |
| Divider and speed-up capacitors | 77.9 by 264.4 | 20,607 | drawn |
| Clock generator | 36.0 by 77.0 | 2,770 | drawn |
| Two clock generators | | 5,540 | drawn |
| Skip gate | 52.4 by 78.9 | 4,134 | drawn |
| Whole pump, with 30 % for wiring | | 121,000 | estimate |
| APD variant: fourth stage | 142.0 by 63.0 | 8,939 | drawn |
| APD variant: divider and speed-up capacitors | 81.2 by 264.4 | 21,479 | drawn |
| APD variant: whole, eight stages, with 30 % for wiring | | 145,000 | estimate |

The divider's guard ring encloses an empty area of about 40 um by 160 um
above its capacitor array, which a floor plan of the whole pump can use.
