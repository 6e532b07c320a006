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
     - 1 MHz clock, 1.8 V logic levels, with 2 ns edges through 1 kOhm as
       in every testbench. A sub-nanosecond edge at 1.98 V overstresses
       the skip gate's first clock inverter.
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

The stress rows of ``startup`` and ``apd_startup`` are those of a start
from discharged nodes: both set every pump node to 0 V before EN, and run
on into regulation and a restart after 20 and 15 us disabled. Only the APD
variant has a row that starts from the state held with EN low
(``apd_enable``, section 7); no testbench starts the 5.0 V pump from that
state.

Two rows are the project's, for the planted faults. The model's regulated
mean, 4.85 to 5.15 V, is 5.019, 5.035 and 5.024 V at tt, slow_cold and
fast_hot in the model testbench of the run. The skip gate's toggle count
against its REQ pattern (``benches/blocks/skip.sp``, extracted skip gate)
is off by no toggle at any corner. In the same testbench at fast_hot the
skip gate's kick-capped nodes peak at 2.047 V (AA) and dip to -0.065 V,
inside the -0.07 to 2.05 V that the testbench allows them.

The model's ripple is the worst case of its burst rules (band, last packet,
the share of the next packet inside the release delay and one half period of
droop), so it lies above the transistor figure.

The start-up peaks at 5.075 V at tt, 5.052 V at slow_cold and
5.047 V at fast_hot in the same run, against aims of 5.10 V at
slow_cold and 5.15 V elsewhere (``vout_peak_v`` of ``startup``, before the
disable). The extracted comparator's trip points lie 1.93 and -1.93 mV from
VREF at tt, 1.55 and -1.45 mV at slow_cold and 2.34 and -2.36 mV at
fast_hot, so its hysteresis is 3.86, 2.99 and 4.69 mV at the tap, 16.1,
12.5 and 19.6 mV at the output (``benches/blocks/comp_step.sp`` in the same
run).

The PCE at tt meets its 55 % stretch row by 0.06 points. Drawn, the skip
gate draws 0.64 uA more at tt than its schematic, through the wiring on
its clock and history nets, and the first drawn clock generator drew
0.24 uA more through the wiring on its phases (design runs of
``regulation`` at tt with each block's supply metered apart). To win that back, each plate pull-down
is 96 um instead of 160 um and the comparator's tail 9 um instead of 11 um
(failure 50), which lowered the stress margin at fast_hot by a few
millivolts and slowed the comparator's release by about 40 ns.

The ``startup`` testbench prints the supply current while EN is low, from
85 to 100 us: 0.58, 0.51 and 4.75 uA at tt, slow_cold and fast_hot, against
an aim of 1 uA. At fast_hot it is the 85 C off-current of the clock
generators' plate pull-ups, about 0.8 uA each, the regular-threshold PMOS
of the skip gate and the skip gate's clock tree, which keeps toggling while
EN is low. A 0.18 um pull-up cut its part to 34 nA and brought the no-load
current at fast_hot to 4.73 uA, inside its stretch row, but cost 0.11
points of PCE at tt, which the stretch row at tt could not spare.

Design runs outside the sign-off give the rest of the characteristics. They
use ``design/kedro_design.toml`` with the same drawn blocks. The start-up
at the four crossings comes from the start-up runs of ``make state`` at
commit ad110fc, whose circuit is that of the sign-off run, and is given
in the table below with the supply current while EN is low (85 to 100 us).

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
     - 5.064
     - 5.121
     - 5.044
   * - Start-up to 2 % (us)
     - 48.3
     - 19.8
     - 25.7
     - 36.8
   * - Stress margin (mV), aim at least 50
     - 338.4
     - 43.4
     - 11.1
     - 408.9
   * - Supply current with EN low (uA)
     - 0.46
     - 4.99
     - 0.56
     - 2.52

At hot_mim_high, as at fast_hot (44.9 mV in the sign-off run), the least
margin is on a clock generator plate pull-up, with 2.057 V from drain to
gate as its held plate dips below ground and its gate rises above VDD. The
skip gate's latch node QLX peaks at 2.041 V in both runs. At
cold_mim_high, slow devices at 1.98 V let the kicks on the skip gate's
nodes last, and SA peaks at 2.089 V, AA at 2.063 V and CK at 2.065 V. The
kick capacitors were sized at fast_hot on the schematic, and the drawn
wiring adds to the kicks. With 1 nH and 0.5 Ohm in each supply rail
(``make startup-rails``, fast_hot, circuit of commit ce527d2) the on-chip
supply and ground bounce by more than 100 mV during the plate edges, and
the margin is 1.6 mV, on a skip gate NMOS with 2.098 V from drain to
body. An ideal
capacitor between the on-chip rails brings that case to 35 mV with 30 pF,
51 mV with 60 pF and 58 mV with 100 pF (design runs on the circuit before
the plate drivers were trimmed), so the pump needs about 60 pF of
decoupling, about 7,000 um2 of MOS capacitance, which the floor plan of
the whole pump is to hold. All three are open items of the design review.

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

With 40 mismatch samples at each corner (``make offset``, circuit of commit
a3095ab, whose divider is that of the sign-off run and whose comparator had
an 11 um tail), the output offset from the comparator and divider has a
sigma of 11.2, 10.9 and 12.2 mV at tt, slow_cold and fast_hot, so 3 sigma is
33.7, 32.8 and 36.5 mV, about a centre 4.3, 4.0 and 4.5 mV below 5.0 V. With
tt devices and both passives at their high or low corner, every block works
and every row is met (the design review, section 3, schematic blocks). The
largest source-to-well forward bias of a stage switch, 0.39 V over the
corners and crossings, holds only for ``benches/blocks/stage.sp``, with
schematic stages and VOUT held at 5.0 V. In the whole pump the forward bias
exceeds 0.4 V: in the start-up runs at commit 687929d, whose circuit is that
of the run in section 5, with every block extracted, the pocket p-well rises
more than 0.4 V above the lowest n+ node of its stage at the first plate
edges after EN at every corner, and in regulation at fast_hot. The ripple is
a row at the corners only; the ten mismatch samples of the sign-off run give
82.9 to 96.9 mV. A REQ edge swept across a CLK edge in 98 steps at each
corner (``make race`` at commit 2be0fce, ``benches/blocks/skip_race.sp``,
schematic skip gate) never brings the second chain in before the fourth edge
that the first chain takes. That sweep was made before EN held the gated
clocks and has not been run since. The hold took the EN pull-ups off the
GCLK and GCLK2 latches and added hold gates, off while EN is high, to the
latches of GCLK before the last edge, so only their loads on the latch nodes
differ while the pump runs.

3. Typical curves
-----------------

The first two figures are the transistor runs at tt of ``make curves`` on
the circuit and testbenches of the run in section 5 (commit ce527d2), with
every block extracted, drawn by ``scripts/plot_curves.py``. The burst
plot starts from the pump's state after start-up. The output rises to
the upper trip with one packet of overshoot and holds there, because the
tap follows the ramp. The start-up run enables the pump with the reservoir
at 0 V, disables it at 80 us and enables it again at 100 us.

.. image:: curve_startup.png

.. image:: curve_bursts.png

The sweeps below come from the model, with the parameters that the model
testbench fitted at each corner in ``make sweeps`` on the circuit of the
run in section 5, the same as in that run
(``python3 -m pump_model.sweeps``). Each point holds 5.0 V while the pump
can, and shows the unregulated output of both chains beyond that. The efficiency counts the load power only,
against the supply current of the stages and clock generators and the
static current of the comparator, the skip gate and the held clock
generators, which the model testbench takes from a block run at each
corner and holds fixed over each sweep.

The model's supply current and PCE at 5 uA come within 6 % and 5 points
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
     - 1.02
     - 0.82
     - 5.48
   * - Supply current, model (uA)
     - 23.43
     - 24.32
     - 28.50
   * - Supply current, transistors (uA)
     - 24.69
     - 25.81
     - 30.01
   * - PCE, model (%)
     - 59.7
     - 64.3
     - 44.7
   * - PCE, transistors (%)
     - 55.1
     - 61.0
     - 41.5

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
``.ci/run`` at commit ce527d2 on 8 cores, with nothing else running. It
took 34.8 minutes and 195.9 CPU minutes (user and system, as ``time``
prints them), over the 30 minutes that CI aims at. Each whole-pump
testbench took 26 to 36 % more minutes in all than in the run at commit
30cfa52, whose circuit differs only in one gate driver of the clock
generator, and the three ``apd_enable`` runs added 5.1 minutes. ``make
signoff`` starts no more ngspice runs than cores, five eighths of them for
the main configuration and the rest for the other configurations one after
another, so each run has a core to itself and its wall time is about its
CPU time. The table below gives the runs of each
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
     - 3.4 to 4.7
     - 50.9
   * - kedro_apd
     - apd_startup
     - 3
     - 9.4 to 13.0
     - 32.5
   * - kedro
     - startup
     - 3
     - 8.4 to 10.7
     - 28.3
   * - kedro
     - loadreg
     - 3
     - 6.5 to 8.5
     - 22.5
   * - crossings
     - regulation
     - 4
     - 3.2 to 4.2
     - 14.5
   * - crossings
     - loadreg
     - 1
     - 7.5
     - 7.5
   * - kedro_apd
     - apd_loadreg
     - 1
     - 7.3
     - 7.3
   * - kedro
     - model (fault divider_unit_short)
     - 3
     - 1.7 to 2.0
     - 5.7
   * - kedro
     - model
     - 3
     - 1.7 to 1.9
     - 5.6
   * - kedro_apd
     - apd_enable
     - 3
     - 1.5 to 2.0
     - 5.1
   * - kedro_skip
     - skip
     - 3
     - 1.2 to 1.3
     - 3.9
   * - kedro
     - skip
     - 3
     - 1.0 to 1.3
     - 3.4
   * - kedro
     - skip (fault skip_select_inverted)
     - 3
     - 0.8 to 1.0
     - 2.8
   * - kedro_apd
     - apd_steady
     - 1
     - 1.1
     - 1.1
   * - kedro_apd
     - apd_steady (fault apd_stage4_plain)
     - 1
     - 0.9
     - 0.9
   * - kedro_clkgen
     - clkgen
     - 3
     - 0.1
     - 0.3
   * - kedro_div
     - div_ramp (fault divider_tap_7)
     - 3
     - 0.1
     - 0.3
   * - kedro_div_apd
     - div_apd_ramp
     - 3
     - 0.1
     - 0.3
   * - kedro_div
     - div_ramp
     - 3
     - 0.1
     - 0.2
   * - kedro_comp
     - comp_step
     - 3
     - 0.0 to 0.1
     - 0.2
   * - kedro_stage_hv
     - stage_alone_hv
     - 3
     - 0.0
     - 0.1
   * - kedro_stage
     - stage_alone
     - 3
     - 0.0
     - 0.1
   * - all
     -
     - 69
     -
     - 193.5

The long testbenches use KLU and the default truncation tolerance, which
read the PCE 0.3 to 0.6 points higher than the sparse solver with
``trtol=1`` on the same circuit. Design runs outside the sign-off are not
timed here.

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
clocks. The pocket removes the body effect at its cause. The PMOS pair
has an n-well of its own at the stage output.

The pump capacitors are MIM (cap_mim_m3_1, 2 fF/um2), with the bottom plate
on the plate driver, so the bottom plate's parasitic loads the driver and
not the pumped node. Min et al. give the pumping-node swing with the
parasitic ratio, 0.05 to 0.15 for oxide capacitors. The ratio fitted by the
model, which also carries the backward charge of the switches, is 0.103 at
tt, 0.020 at slow_cold and 0.125 at fast_hot (model testbench of the run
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
     - 5.991
     - 5.995
     - 5.992
   * - Ripple (mV)
     - at most 150
     - 99.1
     - 113.1
     - 105.9
   * - PCE at 5 uA (%)
     - at least 35
     - 54.0
     - 59.4
     - 41.6
   * - Supply current at 5 uA (uA)
     - none
     - 30.4
     - 31.0
     - 34.6
   * - Start-up to 2 % (us)
     - at most 100 at slow_cold
     - 36.3
     - 50.8
     - 30.3
   * - Start-up peak (V)
     - none
     - 6.083
     - 6.055
     - 6.066
   * - Stress margin, start from discharged nodes (V)
     - at least 0
     - 0.210
     - 0.337
     - 0.034
   * - Stress margin, 12 us from EN, enabled from the EN-low state (V)
     - at least 0
     - 0.208
     - 0.343
     - 0.015
   * - Stress margin, 2 to 12 us in regulation (V)
     - at least 0 at tt
     - 0.212
     -
     -

The load regulation from no load to 10 uA at the weak crossing (ss, 1.62 V,
-40 C, high resistors, low MIM) is 0.671 % against at most 2 %, with
2.52 uA of supply current at no load (``apd_loadreg``, which starts from
the variant's own state after start-up). The least stress margin lies
outside the stages at every corner: in the skip gate at tt and slow_cold,
as in the 5.0 V pump, and at fast_hot in the clock generator, whose plate
pull-up sees 2.066 V from drain to gate while its held plate, loaded by
four stages, dips up to 52 mV below ground. With
the fourth stage instanced as the plain ``kedro_stage`` and its wells as
the 5 V pocket's, the margin in regulation falls below zero at tt, because
the PMOS n-well meets the substrate at 6.0 V (the planted fault
``apd_stage4_plain``, which the row catches).

The start-up run sets every pump node to 0 V before EN. ``apd_enable``
starts instead from the operating point with the supply up and EN low, the
state in which the variant rests before it is enabled, raises EN at 2 us
and judges the next 12 us. With EN low the nodes on both plates of a stage
settle to the same level, so the first falling plate drives its nodes
about 2 V below the next stage's input, and the stages refill them from
the held plate's nodes. At fast_hot that first edge takes the held plate
103 mV below ground, against about 45 mV on later edges, and the least
margin, 15.0 mV, is on a clock generator plate pull-up, with 2.085 V from
drain to gate. The clock generator's pull-up gate driver is sized for this
edge (failure 53).

The fourth stage is the one that the variant adds at 6.0 V. Read from the
start-up runs above (``pump_measure stress --show``), the largest voltage
across any terminal pair of its devices is 2.40, 1.96 and 2.74 V over the
whole run at tt, slow_cold and fast_hot (source to p-well of a recharge
switch). In the run at commit f1c9680 it was 1.92, 1.63 and 2.20 V from
99 us on, in the restart after 15 us disabled, and the pumped nodes A and
B lay at most 1.84, 1.63 and 2.05 V apart in the start-up and 1.92, 1.63
and 2.20 V in the restart; these were not read again. Every figure is well
inside the 5.5 V rating of the 5 V devices. In the run at commit f1c9680
the stage inputs of the fourth stages, OUT3 and OUT7, reached at most 4.95,
4.91 and 5.01 V, so the first three stages stayed below 5.5 V on every
pair.

The drawn fourth stage and the APD divider have rows of their own, on the
extracted cell alone, in ``signoff/kedro_stage_hv.toml`` and
``signoff/kedro_div_apd.toml`` (section 2): the stage gives 1.740, 1.788
and 1.690 times VDD into 5 uA with its input at VDD, and the divider's tap
follows a 45 us ramp to 6.0 V within 0.079, 0.130 and 0.163 % of 6.0 V at
tt, slow_cold and fast_hot. Its speed-up pair is 6 units above the tap and
22 below, of 11.2 um MIM squares, by the rule of the design review (X1)
with the string's own capacitance counted.

The sweeps below come from the model with the parameters that the model
testbench fitted for the 5.0 V pump at each corner, run with four stages
and the tap at 5 of 25 units. They are the model's, not transistor runs.
In the sweeps of commit f1c9680 the model held 6.0 V to within 0.5 % up to
13.3 uA at slow_cold (high MIM) and 19.1 uA at tt. Those limits were not
read again from the present sweeps.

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
