KEDRO regulated 5 V charge pump
===============================

1. Description
--------------

KEDRO supplies the 5.0 V reverse bias of a photodiode from the 1.8 V core
supply of a SKY130 receiver. It works from 1.62 to 1.98 V and from -40 to
85 C, into 1 MOhm and a 100 pF reservoir, with no trim. Two parallel chains
of three cross-coupled charge-transfer stages multiply the supply by four. A
comparator with about 3 mV of hysteresis compares a res_xhigh_po divider of
the output with a 1.2 V reference, and a pulse-skip gate passes clock edges
to the first chain while charge is wanted. The divider's speed-up
capacitors count the string's own capacitance to the substrate, so the tap
follows the output through a start-up ramp within 0.2 % of 5 V. The second chain joins only from
the fourth edge that the first chain takes in a burst, so a short burst
moves half packets and a long one the full charge. A variant with four
stages a chain biases an avalanche photodiode at 6.0 V on the same cells
(section 7).

The pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V, the plate drivers, logic and comparator
   * - VSS
     - ground
     - substrate and every p-tap ring
   * - CLK
     - input
     - 1 MHz clock, 1.8 V logic levels
   * - EN
     - input
     - high enables the pump; low holds the gated clocks at their levels,
       clears the skip gate's history and turns the comparator off
   * - VREF
     - input
     - 1.2 V reference; the output regulates to VREF times 25/6
   * - VOUT
     - output
     - 5.0 V bias, with the 100 pF reservoir and the load outside the block

2. Electrical characteristics
-----------------------------

The table below lists every row of the specification at each corner and
crossing, with its limit, its margin and the view that produced it. The
pump figures come from the whole sign-off run named in section 5, with the
stages, the comparator and the divider drawn and extracted (capacitance
only), estimated wires between them, and the clock generators and skip gate
on their schematics with estimated wire loads. The drawn blocks' own rows
come from their extracted netlists alone. The model rows come from the model
testbench of the same run. The rows that begin "APD" are the APD
variant's, the specification's limits applied to 6.0 V (section 7), with
its fourth stages and divider drawn and extracted too. The corners are tt
(1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, high resistors and MIM), fast_hot (ff, 1.98 V, 85 C, low
resistors and MIM), and the crossings weak (ss, 1.62 V, -40 C, low MIM),
hot_mim_high (ff, 1.98 V, 85 C, high MIM), cold_mim_high (ss, 1.98 V, -40 C,
high MIM) and hot_low_supply (ff, 1.62 V, 85 C, low MIM).

.. include:: datasheet_rows.rst

Two rows are the project's, for the planted faults. The model's regulated
mean, 4.85 to 5.15 V, is 5.017, 5.032 and 5.022 V at tt, slow_cold and
fast_hot in the model testbench of the run. The skip gate's toggle count
against its REQ pattern (``benches/blocks/skip.sp``, schematic skip gate)
is off by no toggle at any corner.

The model's ripple is the worst case of its burst rules (band, last packet,
the share of the next packet inside the release delay and one half period of
droop), so it lies above the transistor figure.

The start-up peaks at 5.076 V at tt, 5.056 V at slow_cold and
5.047 V at fast_hot in the same run, against aims of 5.10 V at
slow_cold and 5.15 V elsewhere (``vout_peak_v`` of ``startup``, before the
disable). The extracted comparator's trip points lie 1.60 and -1.62 mV from
VREF at tt, 1.29 and -1.20 mV at slow_cold and 1.94 and -1.98 mV at
fast_hot, so its hysteresis is 3.22, 2.49 and 3.92 mV at the tap, 13.4,
10.4 and 16.3 mV at the output (``benches/blocks/comp_step.sp`` in the same
run).

Design runs outside the sign-off give the rest of the characteristics. They
use ``design/kedro_design.toml`` with the same drawn blocks, and
were run with the circuit of commit a3095ab, which is that of d48b858. The
start-up at the four crossings (``make startup-crossings``) is given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - weak
     - hot_mim_high
     - cold_mim_high
     - hot_low_supply
   * - Start-up peak (V), aim at most 5.15
     - 5.040
     - 5.065
     - 5.063
     - 5.037
   * - Start-up to 2 % (us)
     - 48.3
     - 19.8
     - 24.8
     - 36.8
   * - Stress margin (V)
     - 0.375
     - 0.046
     - 0.038
     - 0.403

The ripple grows with the load, because a long burst brings both chains in
and the droop over the comparator's release grows with the load current.
1 MOhm is the specification's load, so only that column is a row (``make
ripple-load``, tt, 70 us runs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Load
     - divider alone
     - 5 uA (1 MOhm)
     - 10 uA (500 kOhm)
   * - Ripple (mV)
     - 93.1
     - 97.3
     - 164.2
   * - Mean output (V)
     - 5.033
     - 4.985
     - 4.964
   * - Longest burst (transfers)
     - 1
     - 5
     - 10

With 40 mismatch samples at each corner (``make offset``), the output
offset from the comparator and divider has a sigma of 11.2, 10.9 and
12.2 mV at tt, slow_cold and fast_hot, so 3 sigma is 33.7, 32.8 and
36.5 mV, about a centre 4.3, 4.0 and 4.5 mV below 5.0 V. With tt devices
and both passives at their high or low corner, every block works and every
row is met (the design review, section 3, schematic blocks). The largest
source-to-well forward bias of a stage switch is 0.39 V over the corners
and crossings (``benches/blocks/stage.sp``, schematic stages). The ripple
is a row at the corners only; the ten mismatch samples of the sign-off run
give 95.2 to 105.6 mV. A REQ edge swept across a CLK edge in 98 steps at each
corner (``make race`` at commit 2be0fce, ``benches/blocks/skip_race.sp``,
schematic skip gate) never brings the second chain in before the fourth
edge that the first chain takes.

3. Typical curves
-----------------

The first two figures are the transistor runs at tt of the run in section
5, with the drawn blocks extracted, drawn by ``scripts/plot_curves.py``
(``make curves`` makes the same runs on their own). The output rises to
the upper trip with one packet of overshoot and holds there, because the
tap follows the ramp. The start-up run enables the pump with the reservoir
at 0 V, disables it at 80 us and enables it again at 100 us.

.. image:: curve_startup.png

.. image:: curve_bursts.png

The sweeps below come from the model, with the parameters that the model
testbench of the same run fitted at each corner (``python3 -m
pump_model.sweeps``; ``make sweeps`` makes the testbench runs too). Each
point holds 5.0 V while the pump can, and shows the unregulated output of
both chains beyond that. The efficiency counts the load power only, against the supply
current of the stages and clock generators, and leaves out the comparator's
1 uA.

.. image:: model_load.png

.. image:: model_frequency.png

.. image:: model_supply.png

.. image:: model_efficiency_map.png

The last figure is an estimate of the ripple that reaches a receiver. The
model's output waveform at tt and 5 uA is coupled through a 0.5 pF
photodiode into a transimpedance amplifier input of 200 Ohm. The transient
is noiseless and the model is not a periodic noise analysis, so the lines
show where the ripple sits in frequency, not its noise floor.

.. image:: model_ripple_spectrum.png

4. Layout and area
------------------

The stage is drawn by ``layout/kedro_stage.py``. The NMOS pair and its p-well
switches sit in a deep n-well pocket, the PMOS pair in its own n-well, both
inside a grounded p-tap ring, with the two MIM arrays mirrored about the
device column and the two p-well coupling capacitors under them.

.. image:: kedro_stage.png

The comparator is drawn by ``layout/kedro_comp.py``. The devices stand in
two rows that face a middle channel, where every gate is contacted. The
input pair is split into two 5 um fingers a side in the order TAP, VREF,
VREF, TAP, between dummies, and the loads (five 3.2 um fingers) and
cross-coupled loads (four 3.175 um fingers) are interdigitated, so the
finger count sets their 0.79 ratio. The fast nets (the load nodes, STAGE2
and STAGE3) are joined by straps over the rows, and the other nets are put
on the channels' tracks by a left-edge assignment in the script. The 16
res_high_po bias units run as parallel strips along the cell with a dummy at
each end, and a grounded p-tap ring surrounds the block.

.. image:: kedro_comp.png

The divider is drawn by ``layout/kedro_div.py``. The 25 res_xhigh_po units
stand in one row with a dummy at each end, strapped in series at alternate
ends, with TAP at the foot of the string. The 27 speed-up capacitor units
form a 3 by 9 common-centroid array beside the foot, the 7 upper units
point-symmetric about its centre. The top plates join TAP through short m4
stubs in the row gaps, which keeps the tap's wiring to 47.5 fF. A grounded
p-tap ring surrounds the block.

.. image:: kedro_div.png

Each drawn block is clean in Magic's and KLayout's DRC and matches its
schematic in netgen. The blocks take the areas in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um2)
     - Basis
   * - Stage, 142.0 um by 63.0 um
     - 8,939
     - drawn
   * - Six stages
     - 53,600
     - drawn
   * - Comparator, 467.3 um by 19.3 um
     - 8,996
     - drawn, most of it the 6.4 mm res_high_po bias string
   * - Divider and speed-up capacitors, 77.9 um by 264.4 um
     - 20,607
     - drawn, with an empty 40 um by 160 um area above the array
   * - Two clock generators and the skip gate
     - 2,000
     - estimate
   * - Whole pump, with 30 % for wiring
     - 110,000
     - estimate

5. Run times
------------

The figures of this datasheet come from ``make signoff`` in the clean-clone
``.ci/run`` at commit 85b89e9 on 8 cores, with nothing else running. The
eight sign-off configurations ran side by side, each starting all its runs
at once, so 28 long ngspice runs of one thread each shared the cores, and
the whole ``.ci/run`` took 45.0 minutes. The table below gives the wall
time of one run of each testbench in it, with about a quarter of a core
each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Testbench
     - Simulated
     - Time for one run
   * - regulation (pump rows)
     - 60 us
     - 1927 to 2090 s
   * - regulation (crossing rows)
     - 60 us
     - 1842 to 2100 s
   * - startup
     - 115 us
     - 2413 to 2515 s
   * - loadreg (pump rows)
     - 140 us
     - 2298 to 2339 s
   * - loadreg (weak crossing)
     - 140 us
     - 2313 s
   * - apd_startup
     - 110 us
     - 2476 to 2597 s
   * - apd_loadreg (weak crossing)
     - 110 us
     - 2288 s
   * - apd_steady
     - 12 us
     - 508 s
   * - model, three decks
     - 2 x 12 us and 60 us
     - 463 to 512 s
   * - stage_alone, stage_alone_hv, comp_step, div_ramp and div_apd_ramp,
       with DRC, LVS and extraction
     - 20 to 204 us
     - 4 to 22 s for the rows

The planted faults fail short rows (the design review, X3 and X4), which
took 115 s for the pump and 77 s for the APD variant after their rows.
The same run at commit 44e3a73, with 70 us regulation runs and start-up
runs of 130 and 115 us, took 50.4 minutes. Design runs outside the sign-off
are not timed here.

6. Changes from the 180 nm publication
--------------------------------------

KEDRO starts from the cross-coupled pump of the comparison of two-phase
voltage multipliers in 180 nm CMOS, which reached 5.17 V from 1.8 V with two
stages at 1 MHz into 1 MOhm, with 71 % PCE in 0.30 mm2. Those figures are
context, not targets. The changes below follow from the process, the supply
range and the regulated load.

Three stages instead of two, because two stages give at most three times
VDD, 4.86 V at 1.62 V, before any loss.

All twelve switches of a chain are 5 V devices (g5v0d10v5). A switch gate
sees VDD plus the stage excess against its diffusion, 2.1 to 2.9 V across
the corners, above the 2.1 V that 1.8 V devices take. The 1.8 V devices
serve where no node leaves the supply range: the clock generators, the skip
gate and the comparator.

Each stage keeps its NMOS pair in a deep n-well pocket whose p-well follows
the lower pumped node through two small switches, and couples to both plates
through 0.1 pF. The cascaded doublers of Min et al. (CCTS-1) suffer the body
effect of the upper stages, which their CCTS-2 overcomes without boosted
clocks. The pocket removes the body effect at its cause, and the followed p-well keeps the source junctions within 0.4 V of
forward bias. The PMOS pair has an n-well of its own at the stage output.

The pump capacitors are MIM (cap_mim_m3_1, 2 fF/um2), with the bottom plate
on the plate driver, so the bottom plate's parasitic loads the driver and
not the pumped node. Min et al. give the pumping-node swing with the
parasitic ratio, 0.05 to 0.15 for oxide capacitors. The ratio fitted by the
model, which also carries the backward charge of the switches, is 0.100 at
tt, 0.020 at slow_cold and 0.122 at fast_hot (model testbench of the run
in section 5).

The publication's pump runs free. KEDRO regulates by skipping pulses: the
comparator and skip gate pass whole clock edges only while the divided output
is below the reference, so the output holds 5.0 V from no load to beyond
10 uA and the supply current follows the load.

7. APD variant
--------------

``kedro_apd`` is a second top cell with the pins of ``kedro`` that biases an
avalanche photodiode at 6.0 V. Its two chains have four stages each on the
same skip gate, clock generators and comparator, and its divider
``kedro_div_apd`` taps 5 of 25 units, so VOUT is 5 VREF. The first three
stages of each chain are ``kedro_stage``. The fourth, ``kedro_stage_hv``,
has the same devices, but one deep n-well at its output holds both the NMOS
pocket and the PMOS n-well, so no n-well meets the substrate at 6.0 V and no
grounded bar runs over the deep n-well. Its well subcircuit names the deep
n-well as a port ``DNW``, and the stress measure excuses a PMOS body from the
5.5 V check against the substrate only on a net so declared. The 5.0 V pump
and its stage are unchanged.

The rows of ``signoff/kedro_apd.toml`` are the specification's limits
applied to 6.0 V. They were met in the sign-off run of section 5, with
the stages, the fourth stages, the comparator and the APD divider drawn and
extracted (capacitance only), and the clock generators and skip gate on
their schematics. The mean, ripple and PCE come from the steady window of
the start-up run, 55 to 85 us, into 1.2 MOhm and 100 pF.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Mean output (V)
     - 5.82 to 6.18
     - 5.991
     - 6.002
     - 5.989
   * - Ripple (mV)
     - at most 150
     - 94.1
     - 108.9
     - 97.8
   * - PCE at 5 uA (%)
     - at least 35
     - 53.9
     - 59.3
     - 43.0
   * - Supply current at 5 uA (uA)
     - none
     - 31.3
     - 31.0
     - 35.9
   * - Start-up to 2 % (us)
     - at most 100 at slow_cold
     - 36.3
     - 51.3
     - 30.3
   * - Start-up peak (V)
     - none
     - 6.038
     - 6.059
     - 6.066
   * - Stress margin, start-up run (V)
     - at least 0
     - 0.226
     - 0.375
     - 0.046
   * - Stress margin, 2 to 12 us in regulation (V)
     - at least 0 at tt
     - 0.227
     -
     -

The load regulation from no load to 10 uA at the weak crossing (ss, 1.62 V,
-40 C, high resistors, low MIM) is 0.590 % against at most 2 %, with
2.95 uA of supply current at no load (``apd_loadreg``). The least stress
margin lies outside the stages at every corner: in the comparator at tt
(1.874 V from drain to source of a 1.8 V PMOS), the skip gate at slow_cold
and the clock generator at fast_hot (2.054 V from drain to gate), as in the
5.0 V pump, where the comparator sees the same 2.054 V at fast_hot. With
the fourth stage instanced as the plain ``kedro_stage`` and its wells as
the 5 V pocket's, the margin in regulation falls to
-0.504 V at tt, because the PMOS n-well meets the substrate at 6.0 V (the
planted fault ``apd_stage4_plain``, which the row catches).

The fourth stage is the one that the variant adds at 6.0 V. Read from the
start-up runs above (``pump_measure stress --show``), the largest voltage
across any terminal pair of its devices is 2.39, 1.95 and 2.76 V over the
whole run at tt, slow_cold and fast_hot (source to p-well of a recharge
switch), and 1.92, 1.63 and 2.20 V from 99 us on, in the restart after
15 us disabled (gate to source of a transfer switch). Its pumped nodes A
and B lie at most 1.84, 1.63 and 2.04 V apart in the start-up and 1.92,
1.63 and 2.20 V in the restart. Every figure is well inside the 5.5 V
rating of the 5 V devices. The stage inputs of the fourth stages, OUT3 and
OUT7, reach at most 4.95, 4.91 and 5.01 V, so the first three stages stay
below 5.5 V on every pair. These figures come from the waveforms of
``apd_startup`` in the sign-off run of section 5.

The drawn fourth stage and the APD divider have rows of their own, on the
extracted cell alone, in ``signoff/kedro_stage_hv.toml`` and
``signoff/kedro_div_apd.toml`` (section 2): the stage gives 1.740, 1.788
and 1.690 times VDD into 5 uA with its input at VDD, and the divider's tap
follows a 45 us ramp to 6.0 V within 0.078, 0.133 and 0.161 % of 6.0 V at
tt, slow_cold and fast_hot. Its speed-up pair is 6 units above the tap and
22 below, of 11.2 um MIM squares, by the rule of the design review (X1)
with the string's own capacitance counted.

The sweeps below come from the model with the parameters that the model
testbench fitted for the 5.0 V pump at each corner, run with four stages
and the tap at 5 of 25 units. They are the model's, not transistor runs.
The model holds 6.0 V to within 0.5 % up to 13.3 uA at slow_cold (high
MIM) and 19.1 uA at tt.

.. image:: model_apd_load.png

.. image:: model_apd_supply.png

The fourth stage is drawn by ``layout/kedro_stage.py`` as a second cell,
142.0 um by 63.0 um like the stage, with one deep n-well of 10.8 um by
52 um under the pocket and the PMOS n-well. The divider is drawn by
``layout/kedro_div.py`` as a second cell, 81.2 um by 264.4 um. Both are
clean in Magic's and KLayout's DRC and match their schematics in netgen.
A grounded bar left over the deep n-well is caught by Magic's DRC (the
planted fault ``stage_hv_ground_bar_over_deep``), and a speed-up unit
joined to the wrong plate bus by LVS (``divider_apd_cap_wrong_bus``).

.. image:: kedro_stage_hv.png

.. image:: kedro_div_apd.png

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um2)
     - Basis
   * - Six stages and two fourth stages
     - 71,500
     - drawn, 8,939 each
   * - Comparator
     - 8,996
     - drawn
   * - APD divider, 81.2 um by 264.4 um
     - 21,479
     - drawn
   * - Two clock generators and the skip gate
     - 2,000
     - estimate
   * - Whole variant, with 30 % for wiring
     - 135,000
     - estimate
