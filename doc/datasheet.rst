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
pump figures come from the whole sign-off run named in section 5, with
every block drawn and extracted (capacitance only) and estimated wires
between the blocks. The drawn blocks' own rows come from their extracted
netlists alone. The model rows come from the model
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

The start-up peaks at 5.040 V at tt, 5.061 V at slow_cold and
5.047 V at fast_hot in the same run, against aims of 5.10 V at
slow_cold and 5.15 V elsewhere (``vout_peak_v`` of ``startup``, before the
disable). The extracted comparator's trip points lie 1.60 and -1.62 mV from
VREF at tt, 1.29 and -1.20 mV at slow_cold and 1.94 and -1.98 mV at
fast_hot, so its hysteresis is 3.22, 2.49 and 3.92 mV at the tap, 13.4,
10.4 and 16.3 mV at the output (``benches/blocks/comp_step.sp`` in the same
run).

Design runs outside the sign-off give the rest of the characteristics. They
use ``design/kedro_design.toml`` with the same drawn blocks. The start-up
at the four crossings comes from the start-up runs of ``make state`` at
commit 2057e2a, whose circuit is that of the sign-off run, and is given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - weak
     - hot_mim_high
     - cold_mim_high
     - hot_low_supply
   * - Start-up peak (V), aim at most 5.15
     - 5.039
     - 5.064
     - 5.087
     - 5.037
   * - Start-up to 2 % (us)
     - 48.3
     - 19.8
     - 24.8
     - 36.8
   * - Stress margin (mV), aim at least 50
     - 372.1
     - 46.8
     - 17.4
     - 408.2

The stress margin at cold_mim_high is set by 2.083 V from drain to source
of a stack PMOS in chain 2's clock generator during the start-up. With
``trtol=1`` and the sparse solver the same run gives 37.1 mV there, set by
that clock generator's inverter NMOS, so the figure depends on the solver
by 20 mV. With 1 nH and 0.5 Ohm in each supply rail (``make
startup-rails``, fast_hot, circuit of commit d4cc00c) the on-chip supply
swings from 1.742 to 2.021 V and the ground from -0.088 to 0.149 V during
the plate edges, and the margin falls to 4.7 mV (7.0 mV with ``trtol=1``),
set by 2.095 V across the skip gate's CK buffer PMOS. Both aims are open
items of the design review.

The regulation testbenches start from every node of the pump as a start-up
run at the same corner leaves it (``benches/state/``, typed out by ``make
state``), with EN high, so they continue that run and their figures settle
from the first microsecond. ``make disturb`` disturbs the same state at
20 us (circuit of commit d4cc00c). The figures span 15 to 45 us, so the
steady bursts before and after the disturbance count too. The aims at
1 MOhm are a peak of at most 5.10 V and a ripple of at most 150 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Disturbance
     - Peak at tt (V)
     - Ripple at tt (mV)
     - Peak at fast_hot (V)
     - Ripple at fast_hot (mV)
   * - None, 5 to 45 us
     - 5.032
     - 85.9
     - 5.037
     - 94.4
   * - EN low for 0.5 us
     - 5.056
     - 140.1
     - 5.076
     - 180.1
   * - EN low for 1 us
     - 5.039
     - 144.4
     - 5.057
     - 184.2
   * - 5 mV of VREF ripple at 100 kHz, peak to peak
     - 5.037
     - 103.6
     - 5.045
     - 111.7
   * - Load step from 5 to 10 uA
     - 5.057
     - 153.9
     - 5.067
     - 157.1

Every peak meets its aim. The EN pulses miss the ripple aim at fast_hot,
because the output droops for the whole pulse and for the comparator's
wake-up after it. EN rises at 20.5 us and REQ at 21.27 us, so the first
edge passes at 21.75 us with the output at 4.896 V, 85 mV below its level
when EN fell. The fourth edge of that burst brings chain 2 in and lifts the
peak 39 mV above the steady one. With no packet from chain 2 the 1 us
pulse would still span 164 mV, from the steady peak of 5.037 V to its
trough of 4.873 V, so a later join of chain 2 cannot meet the aim, and the
rule is left as it is. The load step runs at 10 uA, where the ripple is
not a row.

The ripple at 1 MOhm is built from the lines below (tt and fast_hot). The
packets come from the load step runs, in which chain 2 joins after idling
since the start-up. Its first edge moves a packet within 2 mV of the first
chain's, so an idle chain carries no stored excess.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Line
     - tt (mV)
     - fast_hot (mV)
   * - First chain, one edge, the edge before chain 2 joins
     - 39.8
     - 47.1
   * - Idle chain, its first edge (join step less the first chain's)
     - 39.6
     - 45.2
   * - Droop over half a clock period at 5 uA
     - 25
     - 25
   * - Hysteresis at the output (``comp_step``)
     - 13.4
     - 16.3
   * - Idle chain's drift with its plates held (``make disturb``, 5 to
       45 us, largest of OUT4, OUT5, A4, B4, A5 and B5)
     - 0.0026 per us
     - 0.0025 per us
   * - Ripple at 1 MOhm, undisturbed
     - 85.9
     - 94.4

The APD variant started into 10 uA (6.0 V into 600 kOhm) at the weak
crossing, where that load is close to its capacity, reaches 2 % of its
final output after 85.8 us and peaks at 6.022 V (``make apd-10ua``,
circuit of commit d4cc00c).

The ripple grows with the load, because a long burst brings both chains in
and the droop over the comparator's release grows with the load current.
1 MOhm is the specification's load, so only that column is a row (``make
ripple-load``, tt, 70 us runs from the former bench precharge, circuit of
commit a3095ab).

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

With 40 mismatch samples at each corner (``make offset``, circuit of
commit a3095ab, whose divider is that of the sign-off run and whose
comparator had an 11 um tail), the output offset from the comparator and divider has a sigma of 11.2, 10.9 and
12.2 mV at tt, slow_cold and fast_hot, so 3 sigma is 33.7, 32.8 and
36.5 mV, about a centre 4.3, 4.0 and 4.5 mV below 5.0 V. With tt devices
and both passives at their high or low corner, every block works and every
row is met (the design review, section 3, schematic blocks). The largest
source-to-well forward bias of a stage switch is 0.39 V over the corners
and crossings (``benches/blocks/stage.sp``, schematic stages). The ripple
is a row at the corners only; the ten mismatch samples of the sign-off run
give 82.9 to 96.9 mV. A REQ edge swept across a CLK edge in 98 steps at each
corner (``make race`` at commit 2be0fce, ``benches/blocks/skip_race.sp``,
schematic skip gate) never brings the second chain in before the fourth
edge that the first chain takes. That sweep was made before EN held the
gated clocks and has not been run since. The hold took the EN pull-ups off
the GCLK and GCLK2 latches and added hold gates, off while EN is high, to
the latches of GCLK before the last edge, so only their loads on the latch
nodes differ while the pump runs.

3. Typical curves
-----------------

The first two figures are the transistor runs at tt of ``make curves`` on
the circuit and testbenches of the run in section 5 (commit f1c9680), with
the drawn blocks extracted, drawn by ``scripts/plot_curves.py``. The burst
plot starts from the pump's state after start-up. The output rises to
the upper trip with one packet of overshoot and holds there, because the
tap follows the ramp. The start-up run enables the pump with the reservoir
at 0 V, disables it at 80 us and enables it again at 100 us.

.. image:: curve_startup.png

.. image:: curve_bursts.png

The sweeps below come from the model, with the parameters that the model
testbench fitted at each corner in ``make sweeps`` at commit f1c9680, the
same as in the run of section 5 (``python3 -m pump_model.sweeps``). Each
point holds 5.0 V while the pump can, and shows the unregulated output of
both chains beyond that. The efficiency counts the load power only,
against the supply current of the stages and clock generators and the
static current of the comparator, the skip gate and the held clock
generators, which the model testbench takes from a block run at each
corner and holds fixed over each sweep.

The model's supply current and PCE at 5 uA come within 6 % and 3.5 points
of the regulation runs at every corner, as the table below shows (model
testbench and ``regulation`` of the run in section 5). The static current
is the comparator's and that of the skip gate and both clock generators
with their plates held, from the model testbench's block run at the same
corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure at 5 uA
     - tt
     - slow_cold
     - fast_hot
   * - Static current in the model (uA)
     - 0.91
     - 0.71
     - 4.70
   * - Supply current, model (uA)
     - 23.64
     - 24.50
     - 28.00
   * - Supply current, transistors (uA)
     - 24.94
     - 24.26
     - 29.06
   * - PCE, model (%)
     - 59.2
     - 63.8
     - 45.5
   * - PCE, transistors (%)
     - 55.7
     - 61.9
     - 42.9

Without the static current the model gave 22.7, 23.8 and 23.3 uA and a PCE
4 to 12 points high (model testbench at commit f8f4e6e). The stage run's
switching loss already holds one clock generator's leakage while its edges
pass, so the model counts an estimated 0.6 uA of the static current twice
at fast_hot and 0.02 uA at the other corners.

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

The clock generator is drawn by ``layout/kedro_clkgen.py`` as two mirrored
halves, PH2 below and PH1 above, with VSS rails along the top and bottom
edges and the VDD rail through the middle. The logic stands on the left as
columns of NMOS and PMOS islands that share their gates. Each plate driver
is a few wide fingers in its own ring: six NMOS fingers of 16 um in a p-tap
ring and three PMOS fingers of 10 um in their own n-well and n-tap ring,
since Magic returns one device a finger. The phase leaves each driver on an
m2 and m3 bus between the two rings to a 3 um m3 strip on the right edge,
which the stage buses meet. The drivers' phase stripes stay on li with m1
only under the bus bars, which keeps the phase's wiring to 47 fF.

.. image:: kedro_clkgen.png

The skip gate is drawn by ``layout/kedro_skip.py`` as four row pairs, each a
PMOS row in an n-well over an NMOS row, every second pair mirrored so that
neighbouring pairs share a rail. Its device tables follow the schematic a
diffusion at a time. Gates are contacted in each pair's middle channel, and
each net takes one m2 track a channel and one m4 riser across the pairs.
Every clock net (CLK, CD1, CD2, CK, CKB, GCLK, GCLK2, GCLKB and GCLK2B) has
a rail track on both sides of its tracks and a grounded riser on both sides
of its riser, and the tracks and riser columns beside the latch storage
nodes, the multiplexer outputs, PUMP and PUMPB are left empty, because the
kick-capped nodes peak within 53 mV of the 2.1 V rating at fast_hot. Every kick
capacitor of the schematic is a MOS device in the drawing.

.. image:: kedro_skip.png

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
   * - Clock generator, 36.0 um by 77.0 um
     - 2,770
     - drawn
   * - Two clock generators
     - 5,540
     - drawn
   * - Skip gate, 52.4 um by 78.9 um
     - 4,134
     - drawn
   * - Whole pump, with 30 % for wiring
     - 121,000
     - estimate

5. Run times
------------

The figures of this datasheet come from ``make signoff`` in the clean-clone
``.ci/run`` at commit f1c9680 on 8 cores, with nothing else running. It
took 17.1 minutes and 105.4 CPU minutes (user and system, as ``time``
prints them). ``make signoff`` starts no more ngspice runs than cores, five
eighths of them for the main configuration and the rest for the other
configurations one after another, so each run has a core to itself and its
wall time is about its CPU time. The table below gives the runs of each
testbench, written by ``scripts/run_times.py``.

.. list-table::
   :header-rows: 1
   :widths: 18 36 10 18 18

   * - Configuration
     - Testbench
     - Runs
     - Minutes a run
     - Minutes in all
   * - kedro
     - regulation
     - 13
     - 2.0 to 2.6
     - 29.1
   * - kedro_apd
     - apd_startup
     - 3
     - 5.5 to 6.3
     - 17.5
   * - kedro
     - startup
     - 3
     - 4.7 to 5.3
     - 15.1
   * - kedro
     - loadreg
     - 3
     - 3.6 to 4.4
     - 11.7
   * - crossings
     - regulation
     - 4
     - 1.7 to 2.3
     - 7.8
   * - kedro
     - model
     - 3
     - 1.4 to 1.6
     - 4.6
   * - kedro
     - model (fault divider_unit_short)
     - 3
     - 1.4 to 1.5
     - 4.5
   * - crossings
     - loadreg
     - 1
     - 4.2
     - 4.2
   * - kedro_apd
     - apd_loadreg
     - 1
     - 3.8
     - 3.8
   * - kedro
     - skip
     - 3
     - 0.7 to 0.8
     - 2.3
   * - kedro
     - skip (fault skip_select_inverted)
     - 3
     - 0.6
     - 1.7
   * - kedro_apd
     - apd_steady
     - 1
     - 0.6
     - 0.6
   * - kedro_apd
     - apd_steady (fault apd_stage4_plain)
     - 1
     - 0.6
     - 0.6
   * - kedro_div
     - div_ramp (fault divider_tap_7)
     - 3
     - 0.0 to 0.1
     - 0.2
   * - kedro_div
     - div_ramp
     - 3
     - 0.0 to 0.1
     - 0.2
   * - kedro_div_apd
     - div_apd_ramp
     - 3
     - 0.0 to 0.1
     - 0.2
   * - kedro_comp
     - comp_step
     - 3
     - 0.0 to 0.1
     - 0.1
   * - kedro_stage
     - stage_alone
     - 3
     - 0.0
     - 0.1
   * - kedro_stage_hv
     - stage_alone_hv
     - 3
     - 0.0
     - 0.1
   * - all
     -
     - 60
     -
     - 104.3

The long testbenches use KLU and the default truncation tolerance. The same
circuit and testbenches with the sparse solver and ``trtol=1``, the setting
of every earlier sign-off run, give the figures below (``signoff sim`` of
``regulation``, ``loadreg`` and ``startup`` with the circuit of commit
d4cc00c, eight runs at once on 8 cores). The supply current reads about
1 % lower and the PCE 0.3 to 0.6 points higher. The stress margin moves by
up to 9 mV at the corners, and by 20 mV at cold_mim_high, where the looser
setting reads it lower.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, trtol=1
     - tt
     - slow_cold, trtol=1
     - slow_cold
     - fast_hot, trtol=1
     - fast_hot
   * - Mean output (V)
     - 4.9926
     - 4.9926
     - 4.9936
     - 4.9936
     - 4.9932
     - 4.9932
   * - Ripple (mV)
     - 85.8
     - 85.9
     - 103.5
     - 103.6
     - 94.4
     - 94.4
   * - PCE at 5 uA (%)
     - 55.19
     - 55.71
     - 61.27
     - 61.92
     - 42.60
     - 42.90
   * - Supply current at 5 uA (uA)
     - 25.17
     - 24.94
     - 24.51
     - 24.26
     - 29.27
     - 29.06
   * - Load regulation (%)
     - 0.704
     - 0.705
     - 0.808
     - 0.808
     - 0.529
     - 0.528
   * - No-load supply current (uA)
     - 2.26
     - 2.25
     - 1.85
     - 1.84
     - 6.44
     - 6.43
   * - Start-up to 2 % (us)
     - 27.76
     - 27.76
     - 39.25
     - 38.76
     - 23.75
     - 23.75
   * - Start-up peak (V)
     - 5.039
     - 5.040
     - 5.060
     - 5.061
     - 5.047
     - 5.047
   * - Stress margin (mV)
     - 225.7
     - 226.1
     - 375.0
     - 383.9
     - 46.1
     - 47.0
   * - Minutes a run: regulation, loadreg, startup
     - 4.4, 8.0, 11.3
     - 2.5, 3.8, 5.1
     - 4.1, 8.3, 10.8
     - 2.5, 4.4, 5.3
     - 4.0, 7.4, 10.1
     - 2.2, 3.6, 4.7

The PCE stretch row at tt is met with either setting. With ``trtol=1`` the
start-up at cold_mim_high keeps a stress margin of 37.1 mV, and the start-up
with package impedance at fast_hot 7.0 mV, against 17.4 and 4.7 mV with the
default (section 2). Design runs outside the sign-off are not timed here.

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
every block, the fourth stages and the APD divider included, drawn and
extracted (capacitance only). The mean, ripple and PCE come from the steady window of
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
     - 5.992
     - 6.003
     - 5.990
   * - Ripple (mV)
     - at most 150
     - 94.2
     - 106.1
     - 97.2
   * - PCE at 5 uA (%)
     - at least 35
     - 54.4
     - 60.1
     - 42.9
   * - Supply current at 5 uA (uA)
     - none
     - 30.1
     - 30.6
     - 34.8
   * - Start-up to 2 % (us)
     - at most 100 at slow_cold
     - 36.3
     - 50.8
     - 30.3
   * - Start-up peak (V)
     - none
     - 6.047
     - 6.060
     - 6.067
   * - Stress margin, start-up run (V)
     - at least 0
     - 0.226
     - 0.384
     - 0.047
   * - Stress margin, 2 to 12 us in regulation (V)
     - at least 0 at tt
     - 0.229
     -
     -

The load regulation from no load to 10 uA at the weak crossing (ss, 1.62 V,
-40 C, high resistors, low MIM) is 0.741 % against at most 2 %, with
2.24 uA of supply current at no load (``apd_loadreg``, which starts from
the variant's own state after start-up). The least stress margin lies
outside the stages at every corner: in the comparator at tt and fast_hot
(1.874 and 2.053 V from drain to source of a 1.8 V PMOS) and in the skip
gate at slow_cold, as in the 5.0 V pump. With
the fourth stage instanced as the plain ``kedro_stage`` and its wells as
the 5 V pocket's, the margin in regulation falls to
-0.504 V at tt, because the PMOS n-well meets the substrate at 6.0 V (the
planted fault ``apd_stage4_plain``, which the row catches).

The fourth stage is the one that the variant adds at 6.0 V. Read from the
start-up runs above (``pump_measure stress --show``), the largest voltage
across any terminal pair of its devices is 2.34, 1.87 and 2.76 V over the
whole run at tt, slow_cold and fast_hot (source to p-well of a recharge
switch), and 1.92, 1.63 and 2.20 V from 99 us on, in the restart after
15 us disabled (gate to source of a transfer switch). Its pumped nodes A
and B lie at most 1.84, 1.63 and 2.05 V apart in the start-up and 1.92,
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
     - 9,674
     - drawn
   * - Whole variant, with 30 % for wiring
     - 145,000
     - estimate
