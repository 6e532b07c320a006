KEDRO design failures
=====================

Each failure met while bringing the pump up on transistors is listed with its
cause and its fix. Figures name the testbench and corner that showed them, and
all come from the schematic with estimated loads.

1. Plate edges jumped by the time step
--------------------------------------

The first open-loop run (``benches/blocks/pump_open.sp``, tt) showed both
phases switching within one 0.55 ns time step, so the both-low time read
7 ps and the phase order could not be judged. A free plate moves in about
0.1 ns, because it is loaded only by its top-plate parasitics until a switch
conducts, and the default truncation tolerance let the step control pass over
it. Every pump testbench now sets ``trtol=1``, which resolved the edges and
moved the mean output by under 1 %.

2. Phases switching together
----------------------------

With the resolved edges, PH2 started to rise before PH1 had fallen below
0.3 VDD, because the plate sense inverter tripped near mid-rail and the next
phase's gate and taper delay was shorter than the falling edge. The sense
inverters were skewed low (2 um NMOS, 0.42 um PMOS), so each phase starts only
once the other plate is well down. The both-low time is now 0.4 to 0.75 ns at
the three corners (``benches/blocks/stage.sp``).

3. Rising plate overshooting the stage output
---------------------------------------------

With an 80 by 5 um pull-up the rising pumped node overshot OUT by 0.33 V at
tt, open loop, because the plate swung freely past the point where the PMOS
switch began to conduct. The pull-up was cut to 12 by 5 um, about 180 Ohm for
each stage. The rising node then follows its switch, and the overshoot fell to
0.15 V with no change in output voltage and 2.5 uA less supply current.

4. Comparator hysteresis node floating to 5 V
---------------------------------------------

The first start-up run (``benches/startup.sp``, tt) gave a stress margin of
-2.9 V on the comparator's hysteresis current sink. The steering switches were
NMOS devices with their gates at VDD and the load nodes 0.35 V below VDD, so
both were off and the sink's drain floated. The steering switches are now
transmission gates. The hysteresis stayed at 2.4 to 3.8 mV and the release
delay at 171 to 233 ns (``benches/blocks/comp_step.sp``).

5. Trapezoidal ringing past the rails
-------------------------------------

After the comparator fix, start-up still showed a stress margin of -0.98 V at
fast_hot, on a NAND stack node of the skip gate that read 2.95 V. The node
values alternated in sign from one time point to the next before the jump,
which is trapezoidal ringing, and the same NAND alone stayed within the rails.
The pump testbenches now integrate with Gear's method.

6. Comparator latch too slow to release
---------------------------------------

A latching cross-coupled load (ratio 1.05) for the comparator's hysteresis
released in 605 ns at tt and did not trip within 10 mV at slow_cold
(``benches/blocks/comp_step.sp``). The idle load node sits near VDD and must
fall about 0.9 V on a small excess current before the loads regenerate. The
cross-coupled loads are now 0.79 of the diode loads, for gain only, and the
hysteresis is set by a steered current of 1.6 to 1.8 % of the tail.

7. Comparator output inverter drawing 3.7 uA
--------------------------------------------

A plain inverter on the second-stage output drew 3.7 uA at tt with the tap
0.7 mV inside the hysteresis band, because that node rests between the rails
near a trip point. A current-starved inverter limited the current but added
-2.0 mV of offset at tt and -3.7 mV at fast_hot. The second stage was turned
round and a half-size replica of the mirror branch now makes the decision, so
the systematic offset is near zero and the comparator draws 1.02 uA at tt.

8. Comparator leakage at fast_hot
---------------------------------

With minimum-length output PMOS devices the comparator drew 52.8 nA with EN
low at fast_hot. A length of 0.35 um brought this to 0.56 nA.

9. Hysteresis current not tracking the tail
-------------------------------------------

A 0.42 um wide hysteresis sink ran from 1.8 % of the tail at slow_cold to
2.9 % at fast_hot. A 1 um by 20 um device holds 1.6 to 1.8 % at every corner.

10. Comparator testbench start glitch
-------------------------------------

An initial condition on REQ alone, with the internal nodes inconsistent, made
REQ glitch low about 50 ns into the delay run. The testbench now sets the
internal decision nodes too, and holds the input for 2 us before the ramp.
