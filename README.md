# KEDRO

KEDRO is a regulated 5.0 V charge pump for the photodiode reverse bias of an
optical-link receiver, on SKY130. It runs from 1.62 to 1.98 V and -40 to 85 C.
Three cross-coupled charge-transfer stages multiply the supply by four. Each
stage keeps its NMOS pair in a deep n-well pocket with the p-well at the stage
input, so the upper stages see no body effect. A comparator with about 3 mV of
hysteresis watches a res_xhigh_po divider of the output against a 1.2 V
reference. A pulse-skip gate passes a clock edge to the non-overlapping phase
generator only when charge is wanted. Every block is hand-written SPICE on the
kit's devices.

```
           VDD                                                   VOUT
            |                                                     |
CLK ->[kedro_skip]->[kedro_clkgen]=PH1,PH2=>[stage 1]->[stage 2]->[stage 3]-+-> 100 pF, 1 MOhm
          ^ REQ                                                             |
          |                                                            [kedro_div]
      [kedro_comp] <------------------ TAP (0.24 VOUT) ---------------------+
          ^ VREF 1.2 V
```

## 1. Results

The figures below come from one `signoff run` of `signoff/kedro.toml`, on
the schematic with estimated wire loads, well junctions and pocket bipolars,
one ngspice run for each testbench and corner. Nothing has been drawn or
extracted yet.

| Row | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| Mean output (V) | 4.85 to 5.15 | 5.004 | 4.997 | 5.011 | regulation |
| Mean output, 10 mismatch samples (V) | 4.85 to 5.15 | 4.976 to 5.021 | | | regulation |
| Ripple (mV) | at most 150 | 129 | 122 | 148 | regulation |
| PCE at 5 uA (%) | at least 35 | 55.8 | 61.9 | 39.2 | regulation |
| Supply current at 5 uA (uA) | at most 60 at tt | 24.7 | 25.0 | 32.3 | regulation |
| Start-up to 2 % (us) | at most 100 at slow_cold | 30.3 | 42.3 | 25.2 | startup |
| Stress margin (V) | at least 0 | 0.18 | 0.32 | -0.013 | startup |
| Load regulation, 0 to 10 uA (%) | at most 2 | 1.73 | 1.33 | 0.65 | loadreg |
| No-load supply current (uA) | stretch, at most 5 | 1.29 | 0.98 | 9.70 | loadreg |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high
resistors and MIM) and fast_hot (ff, 1.98 V, 85 C, low resistors and MIM).
The stress row misses at fast_hot by 13 mV, on a 1.8 V device of the skip
gate. The model, the drawn stage and the datasheet are not built. These and
the missed budgets are listed in `signoff/pending`.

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
`$PDK_ROOT`, Python 3.11 with numpy, and pytest. `.ci/run` installs what is
missing and runs `make test`.

## 3. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `kedro_stage`, `kedro_clkgen`, `kedro_skip`, `kedro_div`, `kedro_comp`, the top cell `kedro` and the estimated loads |
| `benches/` | the sign-off testbenches `regulation`, `startup` and `loadreg` |
| `benches/blocks/` | block testbenches for design work, run by `make blocks` |
| `pump_measure/` | waveform measurements used after each testbench run |
| `scripts/` | `gmid_tables.py`, which writes `tables/`, and `blockrun.py` for block runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review and the design failures met |

## 4. Run times

Each testbench run takes one ngspice thread. The times below were taken in
the `signoff run` that gave the results above, on 8 cores with all runs in
parallel.

| Testbench | Simulated | Time for one run |
|---|---|---|
| regulation | 125 us | 407 to 581 s |
| startup | 150 us | 636 to 809 s |
| loadreg | 195 us | 405 to 463 s |
| whole `signoff run`, 19 runs and 2 planted faults | | 34.9 min |

The whole run took 24.1 minutes for the specification rows and 10.7 minutes
for the two planted faults, with other simulations sharing the machine for
part of the time. A later run of `.ci/run` alone on the same 8 cores, in a
fresh clone, took 29.9 minutes in all (19.5 for the rows, 10.3 for the
faults), just inside the 30-minute aim. The solver tolerances that keep the
skip gate's latches intact doubled every run.
