# KEDRO

KEDRO is a regulated 5.0 V charge pump for the photodiode reverse bias of an
optical-link receiver, on SKY130. It runs from 1.62 to 1.98 V and -40 to 85 C.
Two parallel chains of three cross-coupled charge-transfer stages multiply
the supply by four. Each stage keeps its NMOS pair in a deep n-well pocket
whose p-well follows the lower pumped node, so the upper stages see no body
effect and the source junctions stay within 0.4 V of forward bias. A comparator with about
3 mV of hysteresis watches a res_xhigh_po divider of the output against a
1.2 V reference. A pulse-skip gate passes a clock edge to the first chain's
phase generator whenever charge is wanted, and to the second chain's only
from the fourth edge that the first chain takes in a burst, so a short burst
moves half packets. Every
block is hand-written SPICE on the kit's devices, and the stage is drawn by
`layout/kedro_stage.py`.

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

The figures below come from the clean-clone `.ci/run` at commit 2be0fce
(every configuration in `signoff/`, one ngspice run for each testbench,
corner and sample). The stages are drawn and simulated from their extracted
netlist (capacitance only), with the well junctions and pocket bipolars
beside them. The clock generators, skip gate, comparator and divider are
simulated on the schematic with estimated wire loads. The view column says
which. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every
row at every corner with its margin, the curves and the model sweeps.

| Row | Limit | tt | slow_cold | fast_hot | View | Testbench |
|---|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 4.985 | 4.987 | 4.993 | extracted stages | regulation |
| Mean output, 10 mismatch samples (V) | 4.85 to 5.15 | 4.965 to 5.002 | | | extracted stages | regulation |
| Ripple (mV) | at most 150 | 95.4 | 111.3 | 98.2 | extracted stages | regulation |
| PCE at 5 uA (%) | at least 35, stretch 55 at tt | 55.2 | 62.4 | 42.9 | extracted stages | regulation |
| Supply current at 5 uA (uA) | at most 60 at tt | 25.5 | | | extracted stages | regulation |
| Start-up to 2 % (us) | at most 100 at slow_cold | 44.8 | 57.4 | 38.3 | extracted stages | startup |
| Stress margin (V) | at least 0 | 0.217 | 0.285 | 0.049 | extracted stages | startup |
| Load regulation, 0 to 10 uA (%) | at most 2 | 1.16 | 1.09 | 0.38 | extracted stages | loadreg |
| No-load supply current (uA) | stretch, at most 5 | 1.58 | 1.22 | 6.45 | extracted stages | loadreg |
| Model agreement (%) | at most 2 | 0.92 | 1.68 | 1.06 | model and extracted stages | model |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high
resistors and MIM) and fast_hot (ff, 1.98 V, 85 C, low resistors and MIM).
The start-up figures at tt and fast_hot are printed for information, as the
row is set at slow_cold. The no-load current misses its stretch goal at
fast_hot, where the plate drivers leak, and is on `signoff/pending`. The
ripple of the mismatch samples is not a row; the ten give 88.5 to
103.1 mV. Before the skip gate counted GCLK's own toggles, sample 1 reached
189.5 mV in one burst (clean-clone runs at commits e909dc9 and 55dba82,
extracted stages; the failures list, item 32).

The crossings of the specification's ranges are rows of their own in
`signoff/crossings.toml`, with the specification's limits. Each regulation
run there ends after 60 us.

| Row | Limit | weak | hot_mim_high | cold_mim_high | hot_low_supply | View |
|---|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 4.977 | 4.988 | 4.987 | 4.982 | extracted stages |
| Ripple (mV) | at most 150 | 87.8 | 92.4 | 96.0 | 95.1 | extracted stages |
| Load regulation, 0 to 10 uA (%) | at most 2 | 1.03 | | | | extracted stages |

The crossing corners are weak (ss, 1.62 V, -40 C, high resistors, low MIM),
hot_mim_high (ff, 1.98 V, 85 C, low resistors, high MIM), cold_mim_high (ss,
1.98 V, -40 C, high resistors and MIM) and hot_low_supply (ff, 1.62 V, 85 C,
low resistors and MIM).

The drawn stage has a configuration of its own, `signoff/kedro_stage.toml`,
with zero DRC errors in Magic and KLayout, an LVS match in netgen, and one
row on the extracted stage alone: its mean output over VDD with IN at VDD and
a 5 uA load, at least 1.6, gives 1.740, 1.788 and 1.690 at tt, slow_cold and
fast_hot.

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
`$PDK_ROOT`, Magic, netgen and KLayout for the drawn stage, and Python 3.11
with numpy, gdstk, matplotlib and pytest. `.ci/run` installs what is missing
and runs `make test`, which draws the stage first.

Outside CI, `make datasheet` remakes the plots of the datasheet (the stage
picture, `make sweeps` for the model sweeps and `make curves` for the
transistor curves), `make offset` runs the mismatch runs of the output
offset, `make race` sweeps a REQ edge across a CLK edge at the skip gate,
and `make blocks` the block testbenches at the three corners.
`scripts/datasheet_table.py` writes the datasheet's row table from the
`build/signoff` folder of a whole sign-off run.

## 3. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `kedro_stage`, `kedro_clkgen`, `kedro_skip`, `kedro_div`, `kedro_comp`, the top cell `kedro`, and the estimated loads and well devices |
| `benches/` | the sign-off testbenches `regulation`, `startup`, `loadreg` and `stage_alone` |
| `benches/model/` | the stage and free-running chain decks of the model testbench |
| `benches/blocks/` | block testbenches for design work, run by `make blocks` |
| `pump_measure/` | waveform measurements used after each testbench run |
| `pump_model/` | the charge-transfer model, its testbench `model` and its sweeps (`make sweeps`) |
| `scripts/` | `gmid_tables.py`, which writes `tables/`, `blockrun.py` for block runs, `offset_runs.py` for the mismatch runs of the output offset, `race_runs.py` for the skip gate's REQ edge sweep, `plot_curves.py` and `datasheet_table.py` for the datasheet |
| `layout/` | `kedro_stage.py`, which draws the stage as GDS, and the script for its picture |
| `signoff/` | the configurations (`kedro`, `crossings`, `kedro_stage`), the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review and the design failures met |

## 4. Run times

Each testbench run takes one ngspice thread. The times below were taken in
the clean-clone `.ci/run` at commit 2be0fce, on 8 cores with an empty HOME
and the three configurations running side by side, so up to 13 runs shared
the cores. The whole `.ci/run` took 35.8 minutes (221 CPU minutes). The
three planted circuit faults of `signoff/kedro.toml` ran after its rows,
8.1 minutes, and each was caught. Every row was met, and every
configuration printed SIGNOFF PASS. The earlier clean-clone runs took 58.7
minutes at commit e909dc9 and 44.5 minutes at commit 55dba82, with the
skip gate before item 32 of the failures list and otherwise the same
circuit. At commit e8017e5, which changed only documents and a fault's
note, the run took 35.4 minutes and gave the same figures.

| Testbench | Simulated | Time for one run |
|---|---|---|
| regulation (kedro) | 70 us | 423 to 745 s |
| regulation (crossings) | 60 us | 610 to 718 s |
| startup | 130 us | 770 to 840 s |
| loadreg (kedro) | 140 us | 491 to 512 s |
| loadreg (crossings) | 140 us | 903 s |
| model, three decks | 2 x 12 us, 60 us | 74 to 80 s |
| stage_alone, with DRC, LVS and extraction | 20 us | 3 s for the rows |

## 5. Area

The drawn stage is 142.0 um by 63.0 um, 8,939 um2, and the six stages take
53,600 um2. The rest is not drawn. An estimate from the device sizes gives
about 12,000 um2 for the comparator, most of it the 6.4 mm res_high_po bias
string, about 12,100 um2 for the divider and its speed-up capacitors, and
about 2,000 um2 for the two clock generators and the skip gate. With 30 %
for wiring the whole pump comes to about 0.104 mm2, an estimate.
