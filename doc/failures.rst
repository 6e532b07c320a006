KEDRO design failures
=====================

Each failure met while bringing the pump up on transistors and drawing its
blocks is listed with its cause and its fix. Figures name the testbench and
corner that showed them, and come from the schematic with estimated loads
unless an item names a drawn and extracted block.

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

11. Skip gate latches flipping between clock edges
--------------------------------------------------

In the whole pump at tt (``benches/regulation.sp``), GCLK toggled up to five
times in 145 us at instants up to 380 ns away from any CLK edge, with no
input of the skip gate moving. Every latch node changed within one time step
while the comparator output was slewing elsewhere in the circuit, so both
bursts of two transfers and a 186 mV ripple followed. The skip gate's nodes
hold less charge than ngspice's default chgtol, so the step control never
shortened the step for them, and at the default reltol the solver settled the
latches in their other state. A maximum step of 2 ns did not cure it. The pump
testbenches now run with ``reltol=1e-4 chgtol=1e-16``, and the regulation runs
show every GCLK edge within 1 ns of a CLK edge at the three corners. The run
time doubled, to about 7 minutes for a regulation run on one thread.

12. Skip gate latches losing state in their own testbench
---------------------------------------------------------

The first skip gate testbench counted 8, 9 or 14 of 16 expected toggles
depending on the time step, with delays scattered from 0.17 to 0.5 ns. The
cause was the same chgtol limit as above, and ``trtol=1 chgtol=1e-16`` made
the results independent of the step.

13. Runt risk from a metastable skip latch
------------------------------------------

A REQ edge within femtoseconds of a CLK edge leaves a latch stalled within
6 mV of a plain inverter's threshold at every corner, so a runt could reach
GCLK. A Schmitt trigger now follows the multiplexer, with thresholds that
bracket the stalled level at every corner (``benches/blocks/skip.sp``).

14. Plate sense node kicked past VDD
------------------------------------

After the time step was tightened, the start-up run at fast_hot showed the
plate sense outputs rising to 2.3 V, and to 2.5 V once the skewed inverter
was made weaker. The NAND's output edge kicked the sense node through the
NAND input devices, and the weak skewed PMOS could not hold it. The sense is
now a chain: a small skewed inverter, then two ordinary inverters that drive
the NAND. A 1 um by 1 um PMOS gate capacitor on the skewed node holds the
plate edge's kick to about 0.05 V, against 0.15 V below ground without it.
The both-low time is 0.69 to 1.35 ns at the three corners
(``benches/blocks/clock.sp``).

15. Stack nodes kicked past the rails at fast_hot
-------------------------------------------------

With VDD at 1.98 V a 1.8 V device has 0.12 V of margin, and floating stack
nodes in the skip gate's clocked feedback inverters, NOR gates and Schmitt
trigger, and in the clock generator's NAND gates, were kicked 0.15 to 0.2 V
past the rails by their own gate edges. The clock generator's NAND gates now
have the fast plate-sense input on the top device. The skip gate's latches
use an inverter and a transmission gate for feedback, the NOR and NAND gates
have their static inputs (RST, EN) next to the rail, so their stack nodes are
held, and the Schmitt trigger's stack nodes carry 1 um by 1 um gate
capacitors. The transmission-gate feedback regenerates more slowly at
slow_cold than the clocked inverter did, which the Schmitt trigger covers.

16. Operating point above the supply at start-up
------------------------------------------------

The start-up run began from an operating point with every stage node held at
0 V by initial conditions, and PH2 sat at 2.68 V at the first time point at
fast_hot, which alone failed the stress row. The start-up testbench now ramps
VDD from 0 V in 0.2 us with every node discharged, which is a real power-up.

17. Skip gate latch node above the rating at fast_hot
-----------------------------------------------------

With the start-up testbench shortened to 150 us, so that the whole sign-off
run fits its time, the stress margin at fast_hot fell from +6 mV to -13 mV.
The latch input node LX of the skip gate is kicked 0.13 V above VDD (1.98 V)
by feedthrough from the clock edges on its two transmission gates, at an
instant that the longer run did not hit. In the skip gate's own testbench
the worst node stays 15 mV inside the rating, with or without gate capacitors
on the latch nodes, so the event needs the whole pump to show. The fix is
item 21.

18. Ripple at the high-MIM crossings
------------------------------------

With one chain of 13.5 pF the whole pump gave 171 mV of ripple at ff,
1.98 V, 85 C with high MIM and low resistors, and 176 mV at ss, 1.98 V,
-40 C with high MIM (``regulation`` under ``signoff sim`` at those corners).
Every burst was a single transfer, so the packet itself was too large. A
single smaller capacitor could not keep the weak crossing (ss, 1.62 V,
-40 C, low MIM), whose 10 uA load needs at least 12.3 pF. The pump is now two
chains of three stages of 6.75 pF. The skip gate clocks the second chain only
from the third passed edge of a burst, so a short burst moves half a packet
and a long one the full charge (items 19 and 20).

19. Second chain joining on the second edge
-------------------------------------------

The first two-chain skip gate clocked chain 2 from the second passed edge of
a burst. At ff, 1.98 V, 85 C with high MIM, a third of the bursts needed a
second edge, because half a packet from a low trough did not lift the tap
past the upper trip before the next edge. That second edge then moved a full
packet, and the ripple was 166 mV (``signoff/crossings.toml``, schematic
stage). Chain 2 now joins from the third edge, so a two-edge burst moves two
half packets.

20. Backward charge in the both-low gap
---------------------------------------

``benches/blocks/stage.sp`` showed 21 to 25 % of the forward charge flowing
back from VOUT on every edge. Switching the p-well to the lower pumped node
moved it by under 1 %, so the pocket npn was not the cause. The waveforms at
tt showed 3 to 7 mA from VOUT into both pumped nodes of stage 3 during the
0.8 ns after the falling plate had reached ground and before the other plate
started to rise, while both PMOS switches were fully on. The gap came from
the skewed plate-sense chain and the NAND gate. Each phase is now released by
a NOR gate whose input is the other plate itself, and the pull-up and
pull-down of each plate driver have their own gate drivers. The both-low time
fell to 0.20 to 0.36 ns and the backward charge to 6.9 to 8.4 % at the three
corners. The phases do not overlap at any of the five corners run.

21. Skip gate latch nodes floating during a clock edge
------------------------------------------------------

The latch input node LX was left floating while the clock moved (item 17).
Every latch now stores on a node that a weak inverter drives at all times,
behind an always-on long transmission gate, and the input gate overpowers it
while the latch is open. EN low set every storage node high directly (since
item 47, only the history latches). The remaining kicks from gate overlap
capacitance, up to 0.14 V above VDD on the Schmitt outputs, are held by MOS
gate capacitors on each kicked node.

22. NMOS junctions forward biased against the p-well
----------------------------------------------------

With the p-well tied to the stage input, a falling pumped node sat up to
0.85 V below it at fast_hot (``benches/blocks/stage.sp``) and drove the
pocket npn. The p-well is now a stage port held at the lower pumped node by
two 1 um cross-gated NMOS switches. In the both-low gap both are off, so the
falling node charges only the small p-well. The forward bias fell to 0.49 V
with the old clock generator, and 0.41 to 0.50 V with the new one.

23. Extracted stage slowing the pump runs
-----------------------------------------

The first drawn stage had twelve PMOS fingers of 10 um, which extraction
returns as twelve devices. The stage testbench ran 1.7 times slower on the
extracted netlist than on the schematic, and a whole-pump regulation run took
23 minutes. Each transfer switch is now drawn as two fingers of 30 um, and the
extracted stage runs 1.15 times slower than the schematic.

24. Pump runs past their time limit
-----------------------------------

With two chains, the extracted stages and the larger skip gate, a 70 us
regulation run took more than 30 minutes on a loaded machine, and the
sign-off command stopped every run of the crossings and the first regulation
runs at its 30-minute limit. A 6 us profile of the regulation testbench at tt
took 46 s of simulation with ``reltol=1e-4 chgtol=1e-16``, 11 s with the
default chgtol and 5 s with the default reltol. Whole 70 us runs at tt gave
84.1 mV of ripple and 4.982 V of mean output with both tight tolerances
(1140 s, three runs sharing the machine), 84.2 mV and 4.983 V with the
default chgtol (351 s), and 135 mV with the default reltol, whose step error
is comparable to the comparator's hysteresis. In all three every GCLK edge
lay within 2.2 ns of a CLK edge, because every skip gate latch node is now
driven. The pump testbenches now run with ``reltol=1e-4`` and the default
chgtol, and each testbench may take up to 60 minutes.

25. Stage-3 p-well forward biased in the both-low gap
-----------------------------------------------------

After the p-well switches, the NMOS junctions of stage 3 still reached
0.50 V at fast_hot and 0.57 V at ss, 1.98 V, -40 C
(``benches/blocks/stage.sp``). In the gap the falling node drops about 0.9 V
below the stage input, while the switch that would tie the p-well to it is
gated by the other node, which still sits at the input. That switch turns on
only once the drop exceeds its threshold, so until then the p-well follows
through the junction. Switches 4 um wide instead of 1 um gave 0.43 and
0.49 V. Each p-well now also couples to both plates through a 0.1 pF MIM
capacitor, so the falling plate pulls the p-well down through the gap and
the rising plate returns it. The largest forward bias is 0.39 V over the
three corners and the four crossings, and the backward charge rose from
7.5 to 8.0 % at tt.

26. Output offset above its budget
----------------------------------

Design runs of the output trip points with 40 mismatch samples
(``benches/blocks/offset.sp``, ``make offset``) gave a 3-sigma offset of
49 mV at tt against the 40 mV budget. The divider's 0.35 um units gave
13 mV of the 16.5 mV sigma. The units are now 0.69 um by 257 um, 4.6 times
the area for the same 0.81 MOhm, and the 3-sigma offset is 32.8 to 37.5 mV
over the three corners.

27. Skip gate testbench reading nodes it did not save
-----------------------------------------------------

After the skip gate was rebuilt, the mid-rail check of
``benches/blocks/skip.sp`` listed two storage nodes that its save lines did
not keep, and ngspice printed an error for each while the count read zero.
The save lines now hold every node that the check reads, and the check
covers the rebuilt gate's four flip-flops.

28. Divider nodes left at zero by the precharge
-----------------------------------------------

The regulation and load regulation testbenches start from initial conditions
and set only the output and the tap. With the larger divider units, whose
poly holds about 17 fF to the substrate at every node, the other 23 string
nodes started at zero and drew enough charge from the tap to hold it low, so
the pump regulated near 5.10 V and drifted down with the divider's 19 us time
constant. At ff, 1.98 V, 85 C with high MIM, a 60 us run gave 143.7 mV of
ripple and 5.033 V of mean output, most of it from the drift. Every string
node now starts at its share of the precharge, and the precharge is 4.98 V
instead of 4.9 V, so the output rises only a few tens of millivolts into
the band.

29. Held plate kicked below ground through the p-well capacitors
----------------------------------------------------------------

With the p-well coupling capacitors of item 25, each falling plate also
reached the held plate through the two capacitors in series, and at
fast_hot the held plate dipped 98 mV below ground while the Miller kick of
its enable lifted the pull-up gate 45 mV above VDD. The stress margin in
start-up fell from 4.4 mV to -22.5 mV, on the plate driver's pull-up PMOS
(``startup``, fast_hot). A slower pull-down gate alone gave -14.1 mV. The
pull-down output device now holds its plate with 160 um instead of 65 um,
and its gate rises on 4 um while a 12 um NMOS turns it off, so the falling
edge is no faster than before. Its size was set by start-up runs at
fast_hot with 90, 110, 130 and 140 um: 13.4, 28.7, 39.5 and 45.5 mV of
margin.

30. Full packet at the end of a short burst
-------------------------------------------

With chain 2 joining on the third edge of a burst, the regulation testbench
at tt gave 158.6 mV of ripple on the extracted stages (161 mV with the
clock generator of item 29), and mismatch samples at tt gave 84 to 185 mV.
At tt each half packet lifts the output about 20 mV more than a half period
of droop takes, and a burst starts up to 51 mV below the upper trip, so two
half packets sometimes left the output just short of it. The third edge
then moved a full packet of about 90 mV from there, to 5.10 V. Chain 2 now
joins from the fourth edge, which needs a fifth double-edge flip-flop in the
skip gate. Three half packets always pass the upper trip at tt, and the
ripple is 99.3, 111.3 and 98.2 mV at tt, slow_cold and fast_hot.

31. Planted fault voided by a precharge on a renamed node
---------------------------------------------------------

The pump testbenches precharge every divider node by name (item 28). The
``divider_tap_7`` fault patch moved the tap by renaming the node R7, and
ngspice warned of an initial condition on a missing node, which the
sign-off command counts as a failed run. The fault then gave no value
instead of failing ``function_tt``. The patch now keeps every node name
that the testbenches precharge.

32. Chain 2 joining on the third toggle after a REQ edge at a CLK edge
----------------------------------------------------------------------

In mismatch sample 1 at tt of the regulation testbench (clean-clone runs at
commits e909dc9 and 55dba82), one burst gave 189.5 mV of ripple: REQ rose at
a CLK edge, the GCLK latches missed it, and the flip-flop that recorded the
request at the previous edge saw it, because it sampled REQ through its own
copy of the select. Chain 2 then joined on GCLK's third toggle. Across the
first two edges the output rose 42 and 40 mV, and across the third, with the
idle chain 2, 142 mV, to 5.115 V. With ``benches/blocks/skip_race.sp``
(``make race``, schematic skip gate, 98 bursts a corner) the skip gate of
commit 55dba82 did this for REQ edges from 204.3 to 272 ps after the CLK
edge at tt, from 321.7 ps to somewhere between 400 and 500 ps at slow_cold,
and from 112.5 to 164 ps at fast_hot (52, 44 and 42 of the 98 bursts). That
flip-flop now holds GCLK as it was before the last edge, and an exclusive OR
with GCLK gives whether GCLK toggled there, so chain 2 counts GCLK's own
toggles and only the GCLK latches decide what REQ was at earlier edges. The
same sweeps at commit 2be0fce found no burst that broke the rule at any of
the three corners. The GCLK2 select still reads REQ at the current edge, so
by the gate's logic a falling REQ edge at a CLK edge can give GCLK2 one
toggle more or less than GCLK, but only where GCLK toggled at the three
edges before; the sweeps move only the rising edge.

33. Skip gate nodes kicked past a rail
--------------------------------------

In the skip gate's block testbench with two clock generators and 20 pF
phases at fast_hot (VDD 1.98 V, rating -0.07 to 2.05 V), clock and input
edges kicked these nodes past a rail before each had its MOS gate
capacitor: CD2 to 2.066 and -0.067 V, PS to -0.113 V as EN fell (and to
-0.125 V on REQ's fall while REQ was the lower device of its stack), D to
2.058 V, LX to 2.078 V, HX to 2.096 V, M to 2.061 V, GCLKB to 2.116 and
-0.089 V with the Schmitt stack nodes SP at 2.111 V and SN at -0.086 V,
QLX and QHX to 2.085 V, QM to 2.087 V, QB and QA to 2.057 and 2.078 V, E2
and D2 to 2.070 and 2.068 V, L2X to 2.081 V, H2X to 2.103 V and M2 to
2.064 V. Long keeper devices switched by LY coupled LY's edges onto LX,
0.75 V below ground as EN fell at slow_cold, and a NOR on LY for the reset
left its stack node floating, kicked 0.16 V above VDD. Each node now has a
gate capacitor sized for its kick, the keeper gate is always on, EN pulls
LX high directly and is the lower device of the PS stack. The peaks are now
2.019 to 2.043 V and -0.022 to -0.052 V, as the comment beside each
capacitor gives.

34. Tap lagging the output in start-up
--------------------------------------

In start-up the output peaked at 5.215 V at slow_cold and settled back with
the divider's 19 us time constant, which set the slow_cold stress margin
(the PMOS n-well against the substrate) and added about 12 us to the
start-up. The divider alone, ramped from 0 to 5 V in 45 us with the
comparator on the tap (``benches/div_ramp.sp`` under
``scripts/blockrun.py``, schematic), left TAP x 25/6 153, 189 and 115 mV
below the output at the end of the ramp at tt, slow_cold and fast_hot. The
6 to 19 speed-up pair matched the string's ratio but not its own poly
capacitance to the substrate, about 18 fF a unit over 24 inner nodes, nor
the comparator's gate. The pair is now 7 units above the tap and 20 below,
with the top plates on TAP, and one unit size nulls the tap's fast error
with the string counted. The unit was tuned on the extracted divider, whose
tap wiring adds to the comparator's gate: 9.7 um gave 13.6, 18.7 and 7.3 mV
of lag, and 10.1 um gives a ramp error of 0.08, 0.16 and 0.13 % of 5 V
(``signoff/kedro_div.toml``).

35. Tap wiring over the bottom plates
-------------------------------------

The first drawn divider contacted the top plates through m4 spines along
each column, over the bottom plates. Magic counts m4 over a bottom plate as
coupling, and the tap carried 73 fF of wiring (58 fF to VSS, 15 fF to
VOUT), which shifts the speed-up ratio. Each top plate now has a short m4
stub to a line in the gap between two rows, two rows to a line, and the tap
carries 47.5 fF.

36. Via cuts off the manufacturing grid
---------------------------------------

Centring a cut array in a box could put its origin on half a grid step, and
snapping each cut edge on its own then drew cuts 0.165 or 0.175 um wide.
With 8.5 um capacitor units KLayout's deck found 116 ct.1_b and 12
via2.1a_b errors. The divider script snaps the array's origin first.

37. Divider faults that patched only the schematic
--------------------------------------------------

Once the pump testbenches simulated the extracted divider, the planted
faults ``divider_tap_7`` and ``divider_unit_short``, which patched only
``cells/kedro_div.spice``, no longer changed anything that was simulated.
Each now patches the layout script too, and the sign-off command rebuilds
the divider before the fault runs. The script takes the tap node, each
unit's length and each inner node's name from tables, so a patch changes
one entry and every node that the testbenches precharge keeps its name.

38. Comparator release slowed by its finger split
-------------------------------------------------

The first drawn comparator split the loads into 4 um fingers against the
3.175 um fingers of the cross-coupled pair, and the release at slow_cold
rose from 233 to 283 ns (``benches/blocks/comp_step.sp``, schematic with the
same fingers). Splitting only the cross-coupled pair gave 653 ns. Unequal
fingers moved the load ratio towards latching. The loads are now five
fingers of 3.2 um and the cross-coupled pair four of 3.175 um, so the
finger count sets the 0.79 ratio (247 ns). The tail stays one 11 um device,
because two 5.5 um fingers cost 13 ns and 0.15 mV of hysteresis.

39. Wiring on the comparator's second stage
-------------------------------------------

STAGE2 is the comparator's slowest node: 2 fF added to it in the schematic
cost 20 ns of release at slow_cold, against 6 ns for 5 fF on each load
node. The first layout ran every source and drain out to the routing
channels and left 8.9 fF on STAGE2 and 26 fF on each load node, and the
extracted cell released in 410, 507 and 355 ns at tt, slow_cold and
fast_hot, over the 400 ns budget at slow_cold. Those nets are now joined by
m2 straps over the device rows and a short m3 riser, with their stripes
contacted on li only. STAGE2 carries 2.6 fF and the release is 264, 303 and
229 ns (``signoff/kedro_comp.toml``).

40. Hysteresis read high with REQ beside the load nodes
-------------------------------------------------------

With REQ and REQB routed through the middle channel past STAGE2 and the
load nodes, the extracted comparator's hysteresis read 4.2 mV at tt against
3.1 mV on the schematic, and the release looked shorter (250 ns), because
the testbench places its step from the measured trip point. REQ and REQB
now reach the steering switches through the outer channels, and the
extracted cell gives 3.2 mV and 264 ns.

41. APD divider counts at the 5 V unit
--------------------------------------

The APD divider, tapped at 5 of 25 units, first took the 10.1 um capacitor
unit of the 5 V divider. At a one-in-five tap the null needs four lower
units for each upper one less about 2.4 units, so whole counts of that unit
land about half a unit off. The extracted ramp error at tt was 2.01 % with
5 and 19 units, 3.38 % with 5 and 20 and 1.91 % with 6 and 23. The best
pairs, 6 and 21 or 6 and 22, met the 1 % row with 0.12 to 0.2 % left at
slow_cold (0.88 and 0.84 %). The unit side was then grown to 11.2 um, where
6 and 22 units give 0.078, 0.133 and 0.161 % at tt, slow_cold and fast_hot
(``signoff/kedro_div_apd.toml``, extracted divider).

42. APD steady run started with a volt in the last stages
---------------------------------------------------------

The first short run of the APD variant in regulation (``apd_steady``) set
both pumped nodes of each stage to the stage input. The plates start low and
PH2 rises first, so the first edge lifted every B node a supply above its
stage input, and stage 3 of each chain pushed about 1 V into OUT3 and OUT7
at once. The stage-4 pairs then read their largest voltages in the first
microsecond, which no start-up or restart reaches. Each A node now starts
at its stage input and each B node a supply below its stage output, as the
nodes stand after a PH1 half period, so the run opens in the state of
regulation.

43. Plate kick at the start of a run from initial conditions
------------------------------------------------------------

A run that opens from initial conditions with ``uic`` settles its plate
drivers and well switches in the first few steps, and the stress measure
read that kick as a stress on the clock generator: 2.03 V from gate to body
of a 1.8 V PMOS in the first 0.5 us of ``apd_steady`` at tt, a margin of
0.075 V against 0.227 V over the rest of the run. The short APD run judges
stress only after 2 us (``stress --after 2u``), past the first full clock
period, and the start-up runs, which open at rest from 0 V, judge the
whole run.

44. Sign-off run over its 50 minutes with the variant
-----------------------------------------------------

With the APD variant's five runs added, the first whole sign-off run on a
clean clone (``.ci/run`` at commit 44e3a73) took 50.4 minutes on 8 cores,
over the 50 minutes allowed. All 28 long runs shared the cores, so each
ended only near the end of the run. The regulation runs had run 70 us,
although their figures settle by 60 us (over 25 to 60 us of the same waves,
the mean moves by at most 1.4 mV, the ripple not at all and the PCE by at
most 0.11 % at the three corners), and the start-up
runs had run 15 us of restart after the restart's worst stress, which comes
within its first 5 us. The regulation runs now end at 60 us, the 5.0 V
start-up disables at 80 us and ends at 115 us, and the APD start-up ends at
110 us.

45. Regulation testbenches started from a state the pump never reaches
-----------------------------------------------------------------------

The regulation and load regulation testbenches set chain 2's OUT5, A6 and
B6 to 3 VDD, 5.40 V at tt and above the output. At 1 MOhm a burst ends by
its third edge, so chain 2 kept that charge until the first long burst,
whose fourth edge then dumped about 130 mV into the reservoir. A 1 us EN
pulse in regulation peaked at 5.123 V from that state and 5.050 V from the
end of a real start-up. The testbenches also enabled the comparator at 1 us,
and its bias settled over the whole window, so the 5 us means of the output
rose from 4.943 to 4.990 V over 60 us at tt. Every node of the pump is now
typed out by ``scripts/pump_state.py`` from the start-up runs of ``make
state`` at each corner, and the testbenches start there with EN high, so
they continue a real start-up. The 5 us means then lie within 4.988 to
4.995 V from the first microsecond, and the window runs from 5 to 45 us.

46. Pump state read before the pump had started
-----------------------------------------------

The first version of the state script read the nodes at the last instant
with both gated clocks low for 1 us. An odd burst leaves GCLK high, and at
slow_cold, cold_mim_high and hot_low_supply it rested high after every
burst of the last 70 us, so the state came from 2.3 to 2.8 us, before the
pump had started. Either level is a rest, so the script now takes the last
instant at which neither gated clock has moved for 1 us. Its first cut took
the last sample of that stretch, which at slow_cold was already on the
next edge (GCLK at 1.30 V). The instant now keeps 0.1 us from the edge that
ends the stretch and falls on a whole clock period, where CLK is low and
the testbench's clock starts.

47. EN low drove the gated clocks low
-------------------------------------

The skip gate set every latch when EN fell, which drove GCLK and GCLK2 low,
so a gated clock that was high made one plate transfer at the disable
(5.086 V in steady regulation at tt). The GCLK and GCLK2 flip-flops now have
no reset and hold through their selects, since EN_PUMP is low. The first cut
still forced the latches of GCLK before the last edge high, which recorded a
toggle whenever GCLK was held high, so chain 2 would have joined one edge
early after EN rose. Those latches now open to GN while EN is low, so no
toggle is recorded. EN's fall with chain 2 joined kicked QR to 2.049 V at
fast_hot, and its gate capacitor is now 0.8 um long (2.038 V). PS floated
while EN and REQ were both low and now has a weak pull-up.

48. Static current read negative
--------------------------------

The first static-current deck of the model testbench started every stage
node of a chain at one voltage. Charge then flowed between the nodes through
the switches for the whole run, and the supply meter read -0.75 uA. The
nodes now start where a burst leaves them, with each A node one stage step
above its input, and the deck checks that no plate moved and that each meter
agrees over two halves of its window.

49. Sign-off over its CPU budget
--------------------------------

The clean-clone ``.ci/run`` at commit f8f4e6e took 48.7 minutes and 367 CPU
minutes on 8 cores. The eight configurations started about 28 long runs at
once, and a regulation run that took 237 CPU seconds alone took about 790
with the cores shared that way. A 2-core machine would have needed about 184
minutes against the 120 that a CI run is given. ``make signoff`` now starts
no more runs than cores, five eighths of them for ``signoff/kedro.toml``
and the rest for the other configurations one after another. The long
testbenches use KLU and the default truncation tolerance, which take about
half the CPU of the sparse solver with ``trtol=1`` (the design review, R9,
gives the figures that moved), and the regulation runs end at 45 us,
since they start settled. The clean-clone ``.ci/run`` at commit 26b04c4
took 16.9 minutes and 103.6 CPU minutes.

50. Drawn skip gate cost two points of PCE
------------------------------------------

With the first drawing of the skip gate and of the clock generator, the
``regulation`` PCE at tt fell from 55.7 to 53.2 %, below the 55 % stretch
row (design runs of ``regulation`` at tt, every block extracted, with the
supply of each block metered apart). The skip gate drew 1.56 uA against
0.60 uA on its schematic, because its wiring put about 830 fF on signal
nets, 54 and 57 fF of it on CK and CKB, against about 20 fF of gate on each.
The clock generator drew 0.24 uA more than its schematic, mostly from 75 fF
of wiring on each phase, where an m3 sheet covered the whole driver. The
skip gate's tracks and risers were narrowed and re-packed (661 fF, 1.34 uA
in the pump), and the phase output became an m2 and m3 bus with li on the
drivers' phase stripes (47 fF). That left 54.1 %. The rest came from the
circuit: the clock generator's plate pull-down went from 160 to 96 um (its
gate is most of the driver's switched charge), with a 3 um gate pull-up
against the held plate's dip, and the comparator's tail from 11 to 9 um,
which saves 0.16 uA. A 0.18 um plate pull-up, which met the no-load stretch
row at fast_hot (4.73 against 6.43 uA), cost 0.11 points more at tt and was
dropped.

51. ENB kicked the comparator's STAGE2 below ground
---------------------------------------------------

At the restart in ``startup`` at fast_hot, ENB's fall kicked STAGE2 to
-73 mV through 0.36 fF of wiring, which put 2.053 V across the gain PMOS
and set the stress margin at 47 mV. ENB ran on the lower channel's track
next to the NMOS row, beside STAGE2 and TAP. It now takes the channel's far
track and STAGE2 the near one, which leaves 0.23 fF and -58 mV in a restart
deck of the extracted comparator alone, and cuts TAP's coupling to ENB from
0.83 to 0.17 fF.

52. PUMP kicked past the supply in the skip gate
------------------------------------------------

After the skip gate's wiring was cut, its PUMP riser ran on m4 in the column
next to PUMPB through three bands, with 6.4 fF between them. When REQ fell,
PUMPB's rise lifted PUMP to 2.081 V at fast_hot before its inverter pulled it
down, which set the stress margin at 19 mV in ``startup``. With empty
columns and tracks beside PUMP alone, PUMPB moved next to the latch node
QLX and lifted it to 2.055 V. Both now keep empty columns and tracks beside
them, as the latch storage nodes do, which leaves 0.7 fF between them and
0.9 fF from PUMPB to QLX. Shielding them as clocks instead moved another
net beside RHX and lifted it to 2.061 V in the skip gate's testbench.

53. Held plate left to a slow pull-up on the first edges after EN
-----------------------------------------------------------------

Enabled from the state that it holds with EN low (``apd_enable``, every
block extracted), the APD variant put 2.102 V from drain to source on a
clock generator plate pull-up at fast_hot, a stress margin of -2.5 mV. With
EN low the stage nodes of both plates settle to the same levels, so the
first falling plate drives its nodes about 2 V below the next stage's
input, and the stages refill them from the nodes of the held plate. The
held plate was handed from its pull-down to its pull-up while that pull
was still strong, and dipped 122 mV below VSS, against 45 mV on later
edges. Four stages on each plate pull harder than the 5.0 V pump's three.

Three changes to the clock generator were tried in design runs of
``apd_enable`` at fast_hot, every block extracted, each with the PCE
stretch row of ``regulation`` at tt, which stood at 55.09 %:

- The pull-down gate driver cut from 3 to 2 um, to slow the falling plate.
  The held plate was released earlier in the fall, and the margin fell to
  -15.3 mV.
- The NOR's plate NMOS widened from 6 to 12 um, which lowers its threshold
  from about 0.44 VDD to 0.40 to 0.42 VDD and releases the held plate
  later. The margin rose to 6.4 mV, but the PCE fell to 55.00 %.
- The pull-up gate driver's NMOS widened from 4 to 6 um, so the pull-up
  takes the plate as the pull-down lets go. The margin rose to 17.8 mV and
  the PCE fell to 55.02 %. With 5 um the margin is 15.0 mV and the PCE
  55.06 %, which is the fix.

With the fix the rail-impedance case (``make startup-rails``, fast_hot)
went from 4.9 to 1.6 mV of margin, still set by the same skip gate NMOS,
now with 2.098 V from drain to body. That case stays an aim, whose remedy
is decoupling between the on-chip rails.
