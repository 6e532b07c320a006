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
to the first chain while charge is wanted. The second chain joins only from
the fourth edge that the first chain takes in a burst, so a short burst
moves half packets and a long one the full charge.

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
     - high enables the pump; low resets the skip gate and turns the
       comparator off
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
pump figures come from the clean-clone ``.ci/run`` named in section 5, with
the stages drawn and extracted (capacitance only) and every other block on
its schematic with estimated wire loads. The model rows come from the model
testbench of the same run. The corners are tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, high resistors and MIM), fast_hot (ff, 1.98 V, 85 C, low
resistors and MIM), and the crossings weak (ss, 1.62 V, -40 C, low MIM),
hot_mim_high (ff, 1.98 V, 85 C, high MIM), cold_mim_high (ss, 1.98 V, -40 C,
high MIM) and hot_low_supply (ff, 1.62 V, 85 C, low MIM).

.. include:: datasheet_rows.rst

The model's ripple is the worst case of its burst rules (band, last packet,
the share of the next packet inside the release delay and one half period of
droop), so it lies above the transistor figure.

Design runs outside the sign-off give the rest of the characteristics.
With 40 mismatch samples at each corner, the 3-sigma output offset from the
comparator and divider is 34.8 mV at tt, 32.8 mV at slow_cold and 37.5 mV
at fast_hot, with the centre of the trip points 5.5 to 6.2 mV below 5.0 V
(``make offset``, schematic). With tt devices and both passives at their
high or low corner, every block works and every row is met (the design
review, section 3). The largest source-to-well forward bias of a stage
switch is 0.39 V over the corners and crossings (``benches/blocks/stage.sp``,
schematic stages). The ripple is a row at the corners only; the ten
mismatch samples of the run in section 5 give 88.5 to 103.1 mV. A REQ edge
swept across a CLK edge in 98 steps at each corner (``make race`` at commit
2be0fce, ``benches/blocks/skip_race.sp``, schematic skip gate) never brings
the second chain in before the fourth edge that the first chain takes.

3. Typical curves
-----------------

The first two figures are the transistor runs at tt of the run in section
5, with the stages extracted, drawn by ``scripts/plot_curves.py`` (``make
curves`` makes the same runs on their own). The output overshoots to about
5.2 V at the end of the ramp and settles with the divider's 19 us time
constant. The start-up run enables the pump with the reservoir at 0 V,
disables it at 90 us and enables it again at 110 us.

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
device column and the two p-well coupling capacitors under them. It is clean
in Magic's and KLayout's DRC and matches its schematic in netgen.

.. image:: kedro_stage.png

The blocks take the areas in the table below. Only the stage is drawn, and
the other figures are estimates from the device sizes.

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
   * - Comparator
     - 12,000
     - estimate, most of it the 6.4 mm res_high_po bias string
   * - Divider and speed-up capacitors
     - 12,100
     - estimate
   * - Two clock generators and the skip gate
     - 2,000
     - estimate
   * - Whole pump, with 30 % for wiring
     - 104,000
     - estimate

5. Run times
------------

The figures of this datasheet come from the clean-clone ``.ci/run`` at
commit 2be0fce on 8 cores, with an empty HOME. The three sign-off
configurations ran side by side, so up to 13 ngspice runs of one thread each
shared the cores, and the whole run took 35.8 minutes (221 CPU minutes). The
earlier clean-clone runs took 58.7 minutes at commit e909dc9 and 44.5
minutes at commit 55dba82, with the skip gate before item 32 of the failures
list. The table below gives the time of one run of each testbench in it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Testbench
     - Simulated
     - Time for one run
   * - regulation (pump rows)
     - 70 us
     - 423 to 745 s
   * - regulation (crossing rows)
     - 60 us
     - 610 to 718 s
   * - startup
     - 130 us
     - 770 to 840 s
   * - loadreg (pump rows)
     - 140 us
     - 491 to 512 s
   * - loadreg (weak crossing)
     - 140 us
     - 903 s
   * - model, three decks
     - 2 x 12 us and 60 us
     - 74 to 80 s
   * - stage_alone, with DRC, LVS and extraction
     - 20 us
     - 3 s for the rows

The three planted circuit faults ran after the pump rows and took
8.1 minutes; each was caught. Design runs outside the sign-off are not timed here.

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
tt, 0.020 at slow_cold and 0.122 at fast_hot (model testbench of the run in
section 5).

The publication's pump runs free. KEDRO regulates by skipping pulses: the
comparator and skip gate pass whole clock edges only while the divided output
is below the reference, so the output holds 5.0 V from no load to beyond
10 uA and the supply current follows the load.
