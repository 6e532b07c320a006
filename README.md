# KEDRO

KEDRO is a regulated 5.0 V charge pump for the photodiode reverse bias of an
optical-link receiver, on SKY130. It runs from 1.62 to 1.98 V and -40 to 85 C.
Two parallel chains of three cross-coupled charge-transfer stages multiply
the supply by four. Each stage keeps its NMOS pair in a deep n-well pocket
whose p-well follows the lower pumped node, so the upper stages see no body
effect and the source junctions stay within 0.4 V of forward bias. A comparator with about
3 mV of hysteresis watches a res_xhigh_po divider of the output against a
1.2 V reference. The divider's speed-up capacitors count the string's own
capacitance to the substrate, so the tap follows the output through a
start-up ramp and the output does not overshoot. A pulse-skip gate passes a
clock edge to the first chain's phase generator whenever charge is wanted,
and to the second chain's only from the fourth edge that the first chain
takes in a burst, so a short burst moves half packets. Every block is
hand-written SPICE on the kit's devices. The stage, the comparator and the
divider are drawn by `layout/kedro_stage.py`, `layout/kedro_comp.py` and
`layout/kedro_div.py`.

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

The figures below come from `make signoff` at commit d48b858 (every
configuration in `signoff/`, one ngspice run for each testbench, corner and
sample). The stages, the comparator and the divider are drawn and simulated
from their extracted netlists (capacitance only), with the stages' well
junctions and pocket bipolars beside them and estimated wires between the
blocks. The view column calls this "drawn blocks extracted". The clock
generators and the skip gate are simulated on the schematic with estimated
wire loads. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every row at every corner
with its margin, the curves and the model sweeps.

| Row | Limit | tt | slow_cold | fast_hot | View | Testbench |
|---|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 4.984 | 4.984 | 4.988 | drawn blocks extracted | regulation |
| Mean output, 10 mismatch samples (V) | 4.85 to 5.15 | 4.973 to 4.996 | | | drawn blocks extracted | regulation |
| Ripple (mV) | at most 150 | 97.3 | 104.5 | 106.6 | drawn blocks extracted | regulation |
| PCE at 5 uA (%) | at least 35, stretch 55 at tt | 55.1 | 61.5 | 43.0 | drawn blocks extracted | regulation |
| Supply current at 5 uA (uA) | at most 60 at tt | 25.0 | | | drawn blocks extracted | regulation |
| Start-up to 2 % (us) | at most 100 at slow_cold | 28.3 | 39.3 | 23.8 | drawn blocks extracted | startup |
| Stress margin (V) | at least 0 | 0.226 | 0.375 | 0.046 | drawn blocks extracted | startup |
| Load regulation, 0 to 10 uA (%) | at most 2 | 1.15 | 1.14 | 0.53 | drawn blocks extracted | loadreg |
| No-load supply current (uA) | stretch, at most 5 | 1.58 | 1.21 | 6.50 | drawn blocks extracted | loadreg |
| Model agreement (%) | at most 2 | 0.92 | 1.68 | 1.06 | model and drawn blocks extracted | model |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high
resistors and MIM) and fast_hot (ff, 1.98 V, 85 C, low resistors and MIM).
The start-up figures at tt and fast_hot are printed for information, as the
row is set at slow_cold. The start-up peaks at 5.076, 5.056 and 5.047 V
at tt, slow_cold and fast_hot, against aims of 5.10 V at slow_cold and
5.15 V elsewhere (5.215 V at slow_cold before the divider was compensated).
The
no-load current misses its stretch goal at fast_hot, where the plate drivers
leak, and is on `signoff/pending`. The ripple of the mismatch samples is not
a row; the ten give 95.4 to 107.0 mV.

The crossings of the specification's ranges are rows of their own in
`signoff/crossings.toml`, with the specification's limits. Each regulation
run there ends after 60 us.

| Row | Limit | weak | hot_mim_high | cold_mim_high | hot_low_supply | View |
|---|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 4.975 | 4.989 | 4.986 | 4.978 | drawn blocks extracted |
| Ripple (mV) | at most 150 | 102.4 | 117.9 | 121.2 | 102.5 | drawn blocks extracted |
| Load regulation, 0 to 10 uA (%) | at most 2 | 1.03 | | | | drawn blocks extracted |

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
| `kedro_comp` | release after a 2 mV step on a 12 mV/us ramp (ns) | at most 400 | 264 | 303 | 229 | extracted |
| `kedro_div` | tap error through a 45 us ramp to 5 V (% of 5 V) | at most 1 | 0.078 | 0.157 | 0.128 | extracted |

Two rows of the project were added to `signoff/kedro.toml` after that run,
for the planted faults: the model's regulated mean, 4.85 to 5.15 V, which
the model testbench of the run gives as 5.017, 5.032 and 5.022 V at tt,
slow_cold and fast_hot, and the skip gate's toggle count against its REQ
pattern, no toggle off, which `benches/blocks/skip.sp` gives at every corner
(`signoff sim`, schematic skip gate).

The extracted comparator's hysteresis is 3.22, 2.49 and 3.92 mV at the tap
at tt, slow_cold and fast_hot (`benches/blocks/comp_step.sp` in the same
run). Design runs outside CI, on the drawn blocks, give the start-up at the
crossings (`make startup-crossings`: peaks 5.040 to 5.065 V, start-up 19.8
to 48.3 us), the ripple at tt with the divider alone, 5 uA and 10 uA (`make
ripple-load`: 93.1, 97.3 and 164.2 mV) and the output offset (`make offset`:
3 sigma 33.7, 32.8 and 36.5 mV about a mean 4.0 to 4.5 mV low). All three
were run with the circuit of commit a3095ab, which is that of d48b858. The
datasheet gives them in full.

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
transistor curves). The design runs use `signoff/design/kedro_design.toml`,
which no CI run reads: `make startup-crossings` runs the start-up at the
four crossings, `make ripple-load` the regulation at tt with the divider
alone, 5 uA and 10 uA, and `make offset` the mismatch runs of the output
offset. `make race` sweeps a REQ edge across a CLK edge at the skip gate,
and `make blocks` runs the block testbenches at the three corners.
`scripts/datasheet_table.py` writes the datasheet's row table from the
`build/signoff` folder of a whole sign-off run.

## 3. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `kedro_stage`, `kedro_clkgen`, `kedro_skip`, `kedro_div`, `kedro_comp`, the top cell `kedro`, and the estimated loads and well devices |
| `benches/` | the sign-off testbenches `regulation`, `startup`, `loadreg`, `stage_alone` and `div_ramp` |
| `benches/model/` | the stage and free-running chain decks of the model testbench |
| `benches/blocks/` | block testbenches, run by `make blocks`; `comp_step` is also the comparator's sign-off testbench |
| `pump_measure/` | waveform measurements used after each testbench run |
| `pump_model/` | the charge-transfer model, its testbench `model` and its sweeps (`make sweeps`) |
| `scripts/` | `gmid_tables.py`, which writes `tables/`, `blockrun.py` for block runs, `offset_runs.py` for the mismatch runs of the output offset, `race_runs.py` for the skip gate's REQ edge sweep, `plot_curves.py` and `datasheet_table.py` for the datasheet |
| `layout/` | `kedro_stage.py`, `kedro_comp.py` and `kedro_div.py`, which draw the blocks as GDS, their shared layers and shapes in `drawing.py`, and `kedro_png.py` for the pictures |
| `signoff/` | the configurations (`kedro`, `crossings`, `kedro_stage`, `kedro_comp`, `kedro_div`), the locked limits, the pending list, and the design runs' configuration in `design/` |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review and the design failures met |

## 4. Run times

Each testbench run takes one ngspice thread. The times below were taken in
`make signoff` at commit d48b858, on 8 cores with the five configurations
running side by side, so up to 16 runs shared the cores. The whole run
took 46.5 minutes (282 CPU minutes), with two design runs sharing the
machine for about ten minutes of it. Every row was met, every planted fault
was caught, and every configuration printed SIGNOFF PASS. The three planted
circuit faults were then aimed at the typical-corner function row and took
9.8 minutes after the pump rows. They now fail the short rows of the block
that each one guards: the divider's ramp row, the model's regulated mean and
the skip gate's toggle count, which take about two minutes.

| Testbench | Simulated | Time for one run |
|---|---|---|
| regulation (kedro) | 70 us | 599 to 959 s |
| regulation (crossings) | 60 us | 799 to 935 s |
| startup | 130 us | 1054 to 1164 s |
| loadreg (kedro) | 140 us | 612 to 637 s |
| loadreg (crossings) | 140 us | 1119 s |
| model, three decks | 2 x 12 us, 60 us | 103 to 145 s |
| stage_alone, comp_step and div_ramp, with DRC, LVS and extraction | 20 to 204 us | 3 to 11 s for the rows |

## 5. Area

The drawn blocks take the areas below. The two clock generators and the skip
gate are not drawn, and their figure is an estimate from the device sizes.

| Block | Size (um) | Area (um2) | Basis |
|---|---|---|---|
| Stage | 142.0 by 63.0 | 8,939 | drawn |
| Six stages | | 53,600 | drawn |
| Comparator | 467.3 by 19.3 | 8,996 | drawn, most of it the 6.4 mm res_high_po bias string |
| Divider and speed-up capacitors | 77.9 by 264.4 | 20,607 | drawn |
| Two clock generators and the skip gate | | 2,000 | estimate |
| Whole pump, with 30 % for wiring | | 110,000 | estimate |

The divider's guard ring encloses an empty area of about 40 um by 160 um
above its capacitor array, which a floor plan of the whole pump can use.
