KEDRO design review
===================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand calculation and short
models of the pump. Findings DR1 to DR8 came from the first review and C1 to
C5 from a second one. Their results are those of the first cut, one chain of
three 13.5 pF stages on the schematic with estimated loads. R1 to R6 came
from a review of that first cut, with the stages drawn and extracted and the
rest on the schematic. R7 and R8 came from a review of the drawn-stage pump,
and X1 to X5 from a review of the plan beyond the specification. R9 to R16
came from runs on that pump, and Y1 to Y9 from two reviews of the second
round of that plan. Their results are those of two chains of 6.75 pF
stages, each from the run that the row names, with the clock generators
and skip gate on the schematic in the runs made before they were drawn.
X4 concerns the four-stage APD variant, whose result is that of its drawn
fourth stage and divider. Y1 belongs to the drawing of the whole pump,
which is not yet built. The table below gives each failing case,
its severity, the fix, and the testbench or run that covers it, and each
figure names its testbench and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - Every stage switch sees VDD plus the stage excess between gate and
       diffusion, 2.1 to 2.9 V across the corners, above the 2.1 V rating of
       1.8 V devices. Start-up and a restart after 20 us disabled are the
       worst cases.
     - high
     - All twelve stage switches are g5v0d10v5 devices. The startup bench
       includes the restart.
     - ``startup`` testbench, ``stress_margin_v``: 0.18 V at tt, 0.32 V at slow_cold and -0.013 V at fast_hot. The 5 V
       switches see at most 2.20 V (stage 3 NMOS, drain to gate, fast_hot),
       a margin of 3.3 V, and the row is set by 1.8 V logic at VDD 1.98 V.
       ``benches/blocks/stage.sp`` prints the largest abs(V(A) - V(B)):
       1.97 V at tt, 1.73 V at slow_cold, 2.20 V at fast_hot.
   * - DR2
     - On a passed edge the rising node starts above OUT and the falling
       node below IN, which forward-biases the switch junctions and drives
       the pocket bipolars.
     - high
     - Edge shaping in the plate drivers (C4). The pull-up is weak, so the
       rising node follows its PMOS switch instead of overshooting. The
       pocket npn and vertical pnp devices are instanced in
       ``kedro_wells_stage``.
     - ``benches/blocks/stage.sp`` with VOUT held at 5.0 V, largest over the
       three stages: NMOS junctions 0.85 V at fast_hot, 0.69 V at tt and
       0.47 V at slow_cold, PMOS junctions 0.56, 0.34 and 0.23 V. Both
       missed the 0.4 V budget at fast_hot and were mended under R4. Every pump
       testbench runs with the bipolars instanced.
   * - DR3
     - The output step and the trough spread set the ripple at fast_hot
       with high MIM capacitance, while slow_cold with low MIM capacitance
       needs at least 12.3 pF to carry 10.25 uA.
     - high
     - C = 13.5 pF. The split pump is not built (C3).
     - ``regulation`` ripple 148 mV at fast_hot (low MIM). Open-loop
       load capability at 5.0 V, from ``benches/blocks/pump_open.sp`` at two
       loads: 14.0 uA at slow_cold (high MIM), 19.3 uA at tt, 22.9 uA at
       fast_hot. The crossings are in R2 and R3 and in section 3.
   * - DR4
     - The skip gate had no reset, and a 5.000 V precharge put the
       comparator mid-band, so a latch could start at mid-rail.
     - medium
     - EN low holds GCLK and GCLK2 at their levels and clears the skip
       gate's history (Y7). The regulation testbenches start from every
       node of the pump at the end of a start-up run (Y5). Every pump
       testbench prints the initial levels and fails on a level between
       20 % and 80 % of VDD.
     - ``regulation``, ``startup`` and ``loadreg`` at the three corners: all
       initial levels within 0.1 mV of a rail.
   * - DR5
     - At slow_cold one packet lifts the tap only 1 to 12 mV past the upper
       trip, so a slow release gives a second or third packet.
     - medium
     - The comparator releases within 400 ns of a 2 mV step on a 12 mV/us
       ramp at slow_cold, with about 3 mV of hysteresis.
     - ``benches/blocks/comp_step.sp``: 233 ns at slow_cold, 199 ns at tt,
       171 ns at fast_hot, with 2.4 to 3.8 mV of hysteresis. ``regulation``
       at slow_cold: at most 2 transfers in a burst, 1.31 on average.
   * - DR6
     - Both phases low for 10 ns lets the stage-3 PMOS pair return about
       4.5 pC per edge from VOUT.
     - medium
     - Each phase may rise only once the other plate is seen low, and the
       falling plate is driven hard.
     - ``benches/blocks/clock.sp`` with ``pump_measure clock``: both-low
       time 0.88 ns at tt, 1.35 ns at slow_cold, 0.69 ns at fast_hot, no
       overlap, phase order checked. ``benches/blocks/stage.sp``: backward
       charge 23 % of the forward charge at tt (25 % slow_cold, 21 %
       fast_hot), above the 10 % budget. ``regulation`` PCE 55.8 % at tt.
   * - DR7
     - The longest run and the whole CI time were close to their limits,
       and the divider drew 0.34 uA at fast_hot.
     - low
     - At most 300 us simulated in one run (195 us in ``loadreg``). The
       divider is 20.3 MOhm at tt and 17.2 MOhm at fast_hot, 0.29 uA at 5 V.
     - ``signoff run`` on 8 cores: regulation runs took 407 to 581 s
       each, start-up runs 636 to 809 s and load regulation runs 405 to
       463 s, each on one thread. The whole run took 34.9 minutes with other
       simulations sharing the machine, and 29.9 minutes as ``.ci/run``
       alone in a fresh clone.
   * - DR8
     - ngspice drops the temperature coefficient of res_xhigh_po, so a
       bias resistor of that type runs high when cold.
     - low
     - The comparator bias uses res_high_po.
     - ``benches/blocks/resistor_tc.sp`` at the three corners: res_high_po
       0.972 of its 27 C value at -40 C and 1.033 at 85 C. The divider's
       res_xhigh_po unit (0.811 MOhm at tt) reads 1.000 at both, which
       confirms the dropped coefficient. The divider ratio is unaffected.
   * - C1
     - The pocket bipolars lived only in the estimated load instance, which
       is deleted once the stage is drawn, so the extracted run would lose
       the substrate current.
     - high
     - Well junctions and bipolars are in ``kedro_wells_stage``, which stays
       beside the drawn stage. Only ``kedro_loads_stage`` is deleted.
     - Netlist structure in ``cells/kedro.spice``.
   * - C2
     - Load regulation and model agreement passed on any negative error.
     - medium
     - ``vout_change_pct`` is the magnitude of the change. The model's
       ``unreg_err_pct`` will be a magnitude too.
     - ``tests/test_cli.py``: a drop and a rise both give +2.0 %. The model
       is not built yet.
   * - C3
     - No single pump capacitor meets both ripple and load regulation at
       the MIM crossings.
     - high
     - Not built. The corners of the specification pair slow_cold with high
       MIM and fast_hot with low MIM, where 13.5 pF meets both rows.
     - Built as R2: two chains of 6.75 pF, the second joining from the
       fourth edge of a burst.
   * - C4
     - The planned wells rule out well switching, and a 3 ns both-low limit
       leaves edge shaping to nobody.
     - high
     - The plate drivers shape the edge. A plate swings freely until its
       switches conduct, so the edge is fast through the gap and slow once
       charge flows.
     - As DR2 and DR6. The PMOS side meets 0.4 V at tt and slow_cold only,
       and the NMOS side at slow_cold only, so the case stays open.
   * - C5
     - A passed falling edge after an odd number of held edges moves no
       charge, because the gated clock is already low.
     - medium
     - Every CLK edge toggles GCLK when EN and REQ are high, and leaves it
       otherwise (a double-edge toggle flip-flop).
     - ``benches/blocks/skip.sp`` with odd and even held counts, and
       ``regulation``: every burst holds whole toggles, at most 2 at
       slow_cold.
   * - R1
     - Stress at fast_hot, -0.013 V in start-up: the skip gate latch node
       LX floated while the clock moved and was kicked 0.13 V above VDD.
     - high
     - Every latch stores on a node that a weak inverter drives at all
       times, EN low set every storage node (since Y7 only those of the
       skip gate's history), and each node kicked past a
       rail carries a MOS gate capacitor. The stress measure also judges
       each PMOS n-well against the substrate.
     - Skip gate with two clock generators at fast_hot: every node within
       -0.052 and 2.043 V, margin 0.057 V (-0.017 V before the
       capacitors). ``startup`` in the clean-clone ``.ci/run`` at commit e909dc9: stress
       margin 0.212 V at tt, 0.285 V at slow_cold and 0.049 V at fast_hot.
       At fast_hot the plate driver pull-up set it first (4.9 mV), and after
       the p-well capacitors of R4 it went to -22.5 mV. The larger held-plate
       pull-down of item 29 of the failures list gives 49 mV, now set by a
       release NMOS of the clock generator (drain to source 2.051 V), 1 mV
       short of the 50 mV aim (0.217 / 0.285 / 0.0493 V at commit
       2be0fce). ``tests/test_stress.py``
       covers the n-well pair.
   * - R2
     - Ripple at the high-MIM crossings: 171 mV at ff, 1.98 V, 85 C and
       176 mV at ss, 1.98 V, -40 C, one transfer per burst.
     - high
     - Two chains of three 6.75 pF stages. Chain 2 is clocked from the
       fourth passed edge of a burst, so short bursts move half packets
       (from the third edge at first, see item 30 of the failures list).
       The skip gate counts GCLK's own toggles, so a REQ edge at a CLK
       edge cannot bring chain 2 in early (item 32).
     - ``signoff/crossings.toml`` in the clean-clone ``.ci/run`` at commit
       e909dc9: ripple 92.4 mV at ff, 1.98 V, 85 C with high MIM and 96.0 mV
       at ss, 1.98 V, -40 C with high MIM (171 and 176 mV with one chain,
       166 mV at the first of them with chain 2 joining on the second
       edge), 87.8 mV at the weak crossing and 95.1 mV at ff, 1.62 V, 85 C;
       the same four figures again at commit 2be0fce. ``make race`` at
       commit 2be0fce: no early join in 98 REQ edge positions at each of
       tt, slow_cold and fast_hot (42 to 52 of them with the skip gate
       before item 32).
   * - R3
     - The weak crossing (ss, 1.62 V, -40 C, low MIM) must keep its
       strength while the packet shrinks.
     - high
     - Kept as rows: mean output and ripple at every crossing, load
       regulation at the weak crossing.
     - Before, one chain: load regulation 1.09 %. After, in the same
       ``.ci/run``: load regulation 1.03 % and mean output 4.977 V at the
       weak crossing. Open-loop capability at 5.0 V, both chains on every
       edge (``benches/blocks/pump_open.sp``, schematic stages): 11.0 uA.
   * - R4
     - NMOS junctions forward biased by 0.85 V and PMOS by 0.56 V at
       fast_hot, backward charge 21 to 25 % of the forward charge.
     - high
     - The p-well is a stage port held at the lower pumped node by two
       cross-gated NMOS; the n-well and deep n-well stay at OUT. The
       backward charge came from both PMOS conducting in the both-low gap,
       not from the pocket npn, so each phase is now released by the other
       plate directly.
     - ``benches/blocks/stage.sp`` (schematic stages): backward charge
       7.5 % at tt, 8.4 % at slow_cold, 6.9 % at fast_hot (8.2 % at tt
       with the extracted stage). NMOS forward bias 0.41, 0.28 and 0.50 V,
       PMOS 0.31, 0.23 and 0.39 V. The NMOS side still missed 0.4 V at
       fast_hot and at ss, 1.98 V, -40 C (0.57 V), so the p-well switches
       were widened to 4 um and each p-well couples to both plates through
       0.1 pF. After that, NMOS 0.29, 0.19 and 0.38 V, PMOS 0.29, 0.22 and
       0.36 V, at most 0.39 V at the four crossings and the two passive
       extremes, and backward charge 8.0, 9.1 and 7.3 %. ``regulation`` PCE: 57.8 % at tt, 64.7 % at slow_cold and 44.4 % at fast_hot (55.8, 61.9 and 39.2 % with one chain).
   * - R5
     - No-load supply current 9.7 uA at fast_hot, from leakage of the
       plate drivers and logic.
     - low
     - hvt PMOS in the skip gate latches and in the clock generator's
       input and release gates. The output stages stay unstacked and at
       minimum length, because hvt output PMOS raised the backward charge
       from 6.9 to 9.1 % at fast_hot.
     - Clock generator static current at fast_hot 1.46 uA (6.5 uA
       before). ``loadreg`` no-load current in the clean-clone ``.ci/run``
       at commit 2be0fce: 6.45 uA at fast_hot, 1.58 uA at tt and 1.22 uA
       at slow_cold (1.59 uA at tt at commit e909dc9). The
       larger held-plate pull-down of item 29 added about 0.3 uA, and the
       stretch row still misses at fast_hot. With the drawn comparator and
       divider (``make signoff`` at commit d48b858): 6.50, 1.58 and
       1.21 uA.
   * - R6
     - CI took 31.5 minutes before the drawn stages and crossing rows.
     - medium
     - Testbenches end once their figures settle (regulation 60 us,
       start-up 115 us, load regulation 140 us), each transfer switch is
       drawn as two fingers, and the configurations run side by side.
     - ``.ci/run`` in a fresh clone with an empty HOME, at commit c638286:
       49.8 minutes on 8 cores, with another sign-off run sharing the
       machine for its first 30 minutes. At commit e909dc9, with the model
       testbench, the fifth skip gate flip-flop and the third planted fault,
       58.7 minutes alone on 8 cores (crossing regulation runs 1244 to
       1363 s against 723 to 804 s before). At commit 55dba82, with the
       same circuit, 44.5 minutes alone on 8 cores (291 CPU minutes,
       crossing regulation runs 834 to 997 s), with every row met and
       every planted fault caught. At commit 2be0fce, with the skip gate of
       item 32, 35.8 minutes (221 CPU minutes, crossing regulation runs 610
       to 718 s). Runs of the same circuit and decks have differed by a
       third, so the whole run is kept well inside the hour rather than at
       its edge.
   * - R7
     - Start-up overshoot. The output peaked at 5.215 V at slow_cold and
       5.307 V at ff, 1.98 V, 85 C with high MIM, because TAP x 25/6 lagged
       the output by about 0.18 V at the end of the ramp. The peak set the
       slow_cold stress margin and added about 12 us of start-up.
     - medium
     - The speed-up pair counts the string's own capacitance (X1): 7 units
       above the tap and 20 below, top plates on TAP, one unit side tuned
       on the extracted divider. The divider is drawn and simulated
       extracted.
     - ``signoff/kedro_div.toml``, ``ramp_error`` on the extracted divider:
       0.078 % at tt, 0.157 % at slow_cold, 0.128 % at fast_hot (at most
       1 %). ``startup`` in ``make signoff`` at commit d48b858: peak
       5.076, 5.056 and 5.047 V, start-up 28.3, 39.3 and
       23.8 us (44.8, 57.4 and 38.3 us before), stress margin 0.375 V at
       slow_cold (0.285 V before).
   * - R8
     - Ripple at 10 uA, about 157 mV at tt and 160 mV at the weak crossing,
       because long bursts bring both chains in and the droop over the
       comparator delay grows with the load. 1 MOhm is the binding load.
     - low
     - None required. The datasheet gives the ripple at no load, 5 uA and
       10 uA.
     - ``make ripple-load`` (``regulation`` at tt, drawn blocks extracted,
       circuit of commit a3095ab): 93.1 mV with the divider alone, 97.3 mV at
       5 uA, 164.2 mV at 10 uA.
   * - X1
     - A speed-up pair sized against a lumped tap load leaves a 7 % error
       in the tap's fast ratio, because the string's 0.44 to 0.52 pF to the
       substrate is spread over 24 inner nodes. The slow_cold peak would
       only fall to about 5.15 V.
     - high
     - (C_top - C_u/6)/(C_top + C_bot + C_tap + (C_u + C_l)/3) = 6/25, met
       with 7 and 20 equal units, whose size is the free parameter.
     - ``benches/div_ramp.sp``, lag at the end of the ramp: 153, 189 and
       115 mV with the 6 to 19 pair (schematic), 13.6, 18.7 and 7.3 mV
       with 9.7 um units and -1.0, -3.7 and 2.9 mV with 10.1 um units
       (extracted divider), at tt, slow_cold and fast_hot. Row as R7.
   * - X2
     - At ss, 1.98 V, -40 C with high MIM the start-up burst is long, so
       the edge that crosses the trip moves both chains, about 142 mV, and
       the peak may pass 5.10 V whatever the divider.
     - medium
     - Aim: the peak is at most 5.10 V at slow_cold and 5.15 V at tt,
       fast_hot and the four crossings.
     - ``vout_peak_v`` of ``startup`` at the three corners as R7.
       ``make startup-crossings`` (circuit of commit a3095ab): 5.040 V weak,
       5.065 V hot_mim_high, 5.063 V cold_mim_high, 5.037 V
       hot_low_supply, start-up 48.3, 19.8, 24.8 and 36.8 us.
   * - X3
     - Once the divider is drawn, a divider fault that patches only the
       schematic changes nothing that is simulated, and no fault would move
       a model figure.
     - medium
     - ``divider_tap_7`` and ``divider_unit_short`` patch the schematic and
       ``layout/kedro_div.py`` alike, and the divider is rebuilt for them.
       The second moves the model's divider ratio and regulated mean. Each
       drawn block has a layout fault caught by LVS. The circuit faults
       fail short rows: ``divider_tap_7`` the divider's ``ramp_error``,
       ``divider_unit_short`` the model's ``model_function`` and
       ``skip_select_inverted`` the skip gate's ``skip_edges``.
     - ``make signoff`` at commit d48b858, with the circuit faults aimed at
       ``function_tt``: 4.360 V with ``divider_tap_7``, 5.553 V with
       ``divider_unit_short``, 6.231 V with ``skip_select_inverted``
       (4.85 to 5.15 V). Aimed at the short rows (``signoff sim`` in
       patched copies): ramp error 11.2 to 14.1 %, model mean 5.695 V with
       a divider ratio of 0.2118 at tt, and 14 toggles off at every corner.
       LVS fails with ``divider_wrong_tap_strap`` (TAP strapped one unit
       high) and ``comp_steer_gate_swap`` (a steering switch gate on
       REQ).
   * - X4
     - In the APD variant the fourth stage's PMOS bodies sit at 6.0 V. The
       stress measure judged every PMOS body against the substrate (margin
       -0.50 V), and neither the schematic nor an extraction of capacitance
       says which n-well sits on a deep n-well. Merging the wells in the
       shared stage would change the 5.0 V pump and break its grounded bar.
     - medium
     - ``kedro_stage_hv``, a second cell drawn by the stage script, with one
       deep n-well under the pocket and the PMOS n-well and no grounded bar
       over it. Its well subcircuit ``kedro_wells_stage_hv`` names the deep
       n-well as a port ``DNW``; the stress measure excuses a PMOS body
       from the substrate check only on a net wired to such a port. The
       5.0 V stage is unchanged.
     - pytest cases each way in ``tests/test_stress.py`` (a declared body
       at 6 V passes, an undeclared one fails, both orders). ``.ci/run`` at
       commit 85b89e9: ``stress_margin_v`` of ``apd_startup``
       0.226, 0.375 and 0.046 V at tt, slow_cold and fast_hot, set outside
       the stages, with 8 PMOS bodies on a declared deep n-well; 0.227 V in
       regulation (``apd_steady``, tt), and -0.504 V there with the fourth
       stage planted as the plain stage (``apd_stage4_plain``). The fourth
       stage's devices see at most 2.76 V on any pair and its nodes A and B
       at most 2.20 V apart (fast_hot, restart), against the reviewer's
       3.9 V estimate. The APD rows are met at every corner (the
       datasheet, section 7). ``tests/test_layout_wells.py`` reads the
       drawn fourth stage and finds no n-well beyond its deep n-well's
       enclosure; with the deep n-well under the pocket only
       (``stage_hv_deep_under_pocket_only``) it finds 425 um2.
   * - X5
     - The four-stage variant and the drawn blocks add long runs, projecting
       47 to 72 minutes of CI against 32 to 49.
     - medium
     - The drawn blocks' rows use their own short testbenches, and the
       crossing start-ups, the load sweep and the offset are make targets
       with recorded results. The variant's mean, ripple and PCE come from
       the steady window of its start-up runs, so it adds five runs: three
       start-ups, the load regulation at weak and a 12 us run in
       regulation for its fault. Regulation runs end at 60 us and start-up
       runs 15 and 10 us after the restart.
     - Before the variant, ``make signoff`` at commit d48b858 took 46.5
       minutes, with two design runs sharing the machine for ten of them,
       and ``.ci/run`` on a clean clone at commit 4fed4b1 41.0 minutes,
       with design runs sharing its last 15. With the variant, ``.ci/run``
       on a clean clone took 50.4 minutes at commit 44e3a73 and 45.0
       minutes at commit 85b89e9 with the shorter runs, on 8 cores with
       nothing else running. The faults fail short rows, which took 115 s
       for the pump and 77 s for the variant after their rows.
   * - R9
     - CI cost: 48.7 minutes and 367 CPU minutes on 8 cores at commit
       f8f4e6e, because about 28 long runs shared the cores. A 2-core
       machine would need about 184 minutes against the 120 of a CI run.
     - high
     - ``make signoff`` starts no more runs than cores (``nproc``, bounded
       by the memory at 1 GB a run), five eighths for the main
       configuration and the rest for the others in turn. The long
       testbenches use KLU and the default truncation tolerance. No row,
       corner or sample is dropped.
     - ``.ci/run`` on a clean clone at commit f1c9680: 17.1 minutes
       and 105.4 CPU minutes (``time``), every configuration SIGNOFF
       PASS. The README gives the table of runs. On the circuit of commit
       d4cc00c, KLU and the default truncation tolerance read the supply
       current about 1 % lower and the PCE 0.3 to 0.6 points higher than
       the sparse solver with ``trtol=1``, and move the stress margin by
       up to 9 mV at the corners and by 20 mV at cold_mim_high, where they
       read it lower.
   * - R10
     - EN low for 1 us in steady regulation at tt: VOUT droops to 4.914 V,
       and chain 2 lifts it to 5.123 V in one edge. EN falling passed one
       plate edge (5.086 V).
     - medium
     - The regulation testbenches start from the pump's state after
       start-up (Y5), and EN low holds the gated clocks (Y7).
     - ``make disturb`` (design runs, drawn blocks extracted, circuit of
       commit d4cc00c): EN low for 0.5 and 1 us peaks at 5.056 and 5.039 V
       at tt and 5.076 and 5.057 V at fast_hot, against the 5.10 V aim.
       The span from 15 to 45 us is 140 and 144 mV at tt and 180 and
       184 mV at fast_hot, against the 150 mV aim, which fast_hot misses
       (section 2).
   * - R11
     - 5 mV of VREF ripple at 100 kHz at tt: 219 mV of ripple and a
       5.139 V peak from the bench's chain-2 precharge.
     - medium
     - As R10.
     - ``make disturb``, same runs: peaks 5.037 V at tt and 5.045 V at
       fast_hot, ripple 103.6 and 111.7 mV.
   * - R12
     - Stress away from the corners: 32.7 mV at cold_mim_high in start-up
       and 33.1 mV at fast_hot with 1 nH and 0.5 Ohm in each rail.
     - medium
     - Recorded by ``make startup-crossings`` and ``make startup-rails``.
       Three attempts at the 50 mV aim: ENB routed away from the
       comparator's STAGE2 (failure 51), the plate pull-down's gate driver
       cut to 3 um, and PUMP and PUMPB kept apart in the skip gate
       (failure 52).
     - ``make state`` on the circuit of commit fc547aa: 336.3, 43.9, 10.9
       and 409.0 mV at weak, hot_mim_high, cold_mim_high and
       hot_low_supply, 45.2 mV at fast_hot, each short one set in the skip
       gate (QLX at 2.041 V, SA at 2.089 V at cold_mim_high). With the
       rails (``make startup-rails``) 4.9 mV. Open item (section 2).
   * - R13
     - The APD variant into 10 uA at the weak crossing takes about 88 us to
       start.
     - low
     - Stated in the datasheet.
     - ``make apd-10ua`` (circuit of commit d4cc00c): 85.8 us to within
       2 %, peak 6.022 V.
   * - R14
     - The model's supply current at 5 uA was 9 to 23 % low and its PCE 4
       to 12 points high, because it left out the static current.
     - medium
     - The model testbench simulates the comparator, the skip gate and
       both clock generators with their stages held (``static.sp``), and
       adds that current.
     - Model testbench and ``regulation`` of R9's run at tt, slow_cold and
       fast_hot: supply current 23.6, 24.5 and 28.0 uA against 24.9, 24.3
       and 29.1 uA, PCE 59.2, 63.8 and 45.5 % against 55.7, 61.9 and
       42.9 %, with 0.91, 0.71 and 4.70 uA of static current (the
       datasheet, section 3).
   * - R15
     - Enabled from its EN-low state, the APD variant put 2.102 V on a
       clock generator plate pull-up at fast_hot.
     - low
     - Pull-up gate driver NMOS from 4 to 5 um (failure 53).
     - ``apd_enable`` in the datasheet's run: 15.0 mV at fast_hot.
   * - R16
     - In the whole pump the pocket p-well rises over 0.4 V above its
       stage's lowest n+ node after EN, at every corner.
     - low
     - Open; R4's 0.39 V holds in ``stage.sp`` only.
     - ``startup`` at commit 687929d, every block extracted.
   * - Y1
     - ``kedro_core`` as the only listed cell would hide the leaf cells
       from the model and block testbenches.
     - high
     - For the drawing of the whole pump.
     - Not yet built.
   * - Y2
     - 34 whole-pump runs and Magic's one device a finger would take the
       CI past 200 CPU minutes.
     - high
     - The job count and the solver settings are set here (R9). The clock
       generator's plate drivers are six NMOS fingers of 16 um and three
       PMOS fingers of 10 um, 48 MOS devices in its extraction.
     - One extracted ``regulation`` at tt with the first drawn clock
       generator took 131 CPU seconds against 121 with its schematic. The
       clean-clone ``.ci/run`` at commit 30cfa52, every block drawn: 25.4
       minutes and 148.8 CPU minutes.
   * - Y3
     - A restart moved into a run of its own would leave the locked
       stress row without its worst case.
     - medium
     - The disable and restart stay in ``startup``.
     - ``startup`` of R9's run: stress margin 226.1, 383.9 and 47.0 mV at
       tt, slow_cold and fast_hot. At fast_hot it is set 2 ns after the
       restart, by 2.053 V from drain to source of the comparator's
       STAGE2 load PMOS.
   * - Y4
     - A clock track beside a kick-capped skip gate node lifts it past
       2.1 V at fast_hot.
     - medium
     - Every clock net of the drawn skip gate has rail tracks and grounded
       risers on both sides, and the tracks and riser columns beside the
       latch storage nodes, the multiplexer outputs, PUMP and PUMPB stay
       empty.
     - ``signoff/kedro_skip.toml`` (skip gate extracted): the kick-capped
       nodes peak at 2.047 V (AA) at fast_hot, every toggle count right at
       the three corners. In ``startup`` at fast_hot QLX peaks at 2.041 V.
   * - Y5
     - The regulation testbenches started chain 2 at 3 VDD, so the first
       long burst dumped about 130 mV.
     - high
     - Every node of the pump starts as at the end of a start-up run at
       the same corner, typed out by ``scripts/pump_state.py`` (``make
       state``), with EN high, so the testbench continues that run.
     - ``make disturb``: with the plates held, the idle chain's nodes
       drift by at most 2.6 uV/us at tt and 2.5 uV/us at fast_hot, and
       its first edge adds 39.6 mV at tt and 45.2 mV at fast_hot, against
       39.8 and 47.1 mV for the first chain's edge before it (load step
       to 10 uA).
   * - Y6
     - A second comparator threshold for chain 2 fails the ripple or load
       regulation row on about 9 % of parts.
     - high
     - No second threshold. The join rule is unchanged, because the one
       aim missed, the EN pulse's span at fast_hot, is set by the droop
       while EN is low.
     - R10's runs.
   * - Y7
     - EN falling drove a high gated clock low and passed one plate edge.
     - high
     - EN low holds GCLK and GCLK2 through their selects and clears the
       history latches.
     - ``benches/blocks/skip.sp`` with an EN fall while both gated clocks
       are high: no toggle while EN is low and none off against the
       pattern (27 and 8 toggles) at tt, slow_cold and fast_hot;
       ``skip_select_inverted`` still fails ``skip_edges`` (27 toggles
       off).
   * - Y8
     - A copy of the comparator would cost the PCE stretch row at tt.
     - medium
     - No second comparator (Y6).
     - PCE stretch row at tt in R9's run: 55.71 %.
   * - Y9
     - Shortened windows alone leave about 275 CPU minutes.
     - high
     - As R9.
     - R9's run.

2. Open items
-------------

The stress margin at fast_hot is 46.0 mV against the 50 mV aim
(``.ci/run`` at commit 85b89e9), set by 2.054 V across a 1.8 V PMOS of the
comparator, and 45.9 mV in the APD variant, set by the same voltage from
drain to gate of a clock generator output PMOS. The no-load current misses its
stretch goal at fast_hot and is on the pending list. With its mean error
added, the output offset of the drawn blocks is 0.9 mV over its 40 mV
budget at fast_hot (section 3). The divider's guard ring encloses an empty
area of about 40 um by 160 um above the capacitor array, which a floor plan
of the whole pump can use.

The well subcircuit of the 5.0 V stage, ``kedro_wells_stage``, still gives
the pocket's p-well junction an estimated 500 um2 and 90 um, against
118.7 um2 and 44.8 um as drawn, which ``kedro_wells_stage_hv`` uses. The
estimate overstates that junction's capacitance and leakage; the 5.0 V pump
is left as signed off. A deep n-well drawn under the pocket alone in the
fourth stage, which would leave the PMOS n-well on the substrate at 6.0 V,
passes every sign-off check: with the layout of commit cc72826 so changed
(``signoff run signoff/kedro_stage_hv.toml --only drc,lvs,pex,spec``), Magic's and KLayout's DRC accepted it, netgen matched it
because the wells are not devices of the schematic, and the stage's row
passed, while the stress row still sees the declared port. The project's
own check in ``tests/test_layout_wells.py`` reads the drawn cell and fails
on any n-well beyond the deep n-well's enclosure, and the same slip is
planted as ``stage_hv_deep_under_pocket_only``. A grounded bar left over
the deep n-well is caught by Magic's DRC only; KLayout's deck of the kit
accepts it (the planted fault ``stage_hv_ground_bar_over_deep`` in
``.ci/run`` at commit 85b89e9).

The drawn comparator releases 50 to 70 ns later than its schematic, and
asserts later too, so the output droops a few millivolts further below the
lower trip before a burst starts. At the high-MIM crossings, where half a
packet is about the width of the band, the first half packet then lands
short of the upper trip more often and a second one follows. The ripple
there is 117.9 and 121.2 mV, against 98.1 and 96.1 mV with the schematic
comparator and the drawn divider (``regulation`` at hot_mim_high and
cold_mim_high under ``signoff sim``, circuit of commit d48b858). At
fast_hot it is 106.6 mV, against 98.2 mV at commit 2be0fce. Every ripple
row keeps at least 28 mV of margin. A faster comparator would recover it.

At the restart, ENB's falling edge kicked the comparator's STAGE2 node to
-73 mV through 0.36 fF of wiring, which set the stress margin at fast_hot
to 47 mV. ENB now runs on the far track of its channel (failure 51).

The ripple row is judged at the corners only. The ten mismatch samples at
tt give 95.4 to 107.0 mV (``make signoff`` at commit d48b858).

An EN pulse of 0.5 or 1 us in regulation at fast_hot spans 180 and 184 mV
from 15 to 45 us, against the 150 mV aim of the disturbance runs (R10).
The output droops while EN is low and for the comparator's 0.8 us wake-up
after it, and with no packet from chain 2 the 1 us pulse would still span
164 mV, so the join rule is not the remedy. A comparator that keeps its
bias through a short disable would shorten the droop, at the cost of the
standby current. These runs were made on the circuit of commit d4cc00c and
have not been repeated with the drawn clock generator and skip gate.

The stress margin misses its 50 mV aim at fast_hot (44.9 mV), at
hot_mim_high (43.4 mV) and at cold_mim_high (11.1 mV) in start-up, set by
a clock generator plate pull-up at the first two and by a kick-capped node
of the drawn skip gate at cold_mim_high, and with 1 nH and 0.5 Ohm
in each rail (1.6 mV, ``make startup-rails`` on the circuit of commit
ce527d2), where the on-chip supply and ground bounce
during the plate edges (R12, three recorded attempts). The skip gate's kick
capacitors were sized at fast_hot on the schematic, so they need sizing
again on the extracted cell at cold_mim_high, and the rail case needs about
60 pF of decoupling between the on-chip rails, which belongs in the floor
plan of the whole pump. Every locked stress row is met.

The supply current with EN low, aimed at 1 uA, is 0.58 and 0.51 uA at tt
and slow_cold and 4.75 uA at fast_hot (``startup`` of the clean-clone
``.ci/run`` at commit ce527d2). At
fast_hot it is the 85 C off-current of the clock generators' 30 um plate
pull-ups, about 0.8 uA each, the skip gate's regular-threshold PMOS and its
clock tree, which still toggles with EN low. A 0.18 um pull-up cut its part
to 34 nA and met the no-load stretch row (4.73 uA), but cost 0.11 points of
PCE at tt, which the PCE stretch row cannot spare once the skip gate is
drawn (failure 50). The no-load stretch row stays open.

3. Crossing and mismatch runs
-----------------------------

Each block's shortest testbench was run once, outside CI, with tt devices at
1.8 V and 27 C and both passives at their high or their low corner
(``scripts/blockrun.py`` and ``signoff sim`` on a copy of the crossing rows
with these two corners, schematic stages). Every block works and every row
is met, so no row was added. The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Testbench and figure
     - passives high
     - passives low
   * - ``regulation``: mean output (V)
     - 4.999
     - 4.998
   * - ``regulation``: ripple (mV)
     - 92.9
     - 127.2
   * - ``loadreg``: load regulation (%)
     - 1.01
     - 0.81
   * - ``clock``: both-low time (ns)
     - 0.232
     - 0.232
   * - ``comp_step``: hysteresis (mV), release delay (ns)
     - 3.12, 217
     - 3.06, 179
   * - ``comp_dc``: supply current (uA)
     - 0.90
     - 1.18
   * - ``skip``: toggles of GCLK and GCLK2 against expected
     - 16 of 16, 2 of 2
     - 16 of 16, 2 of 2
   * - ``stage``: largest forward bias, NMOS and PMOS (V)
     - 0.30, 0.29
     - 0.29, 0.29
   * - ``stage``: backward charge (%)
     - 7.3
     - 8.9

With low passives the ripple is set by the bursts that reach their third
edge, where both chains move a full packet (5.075 V peak) before a long
droop to 4.948 V. The regulation and load regulation runs of this table
were made before items 25 to 30 of the failures list, with 1 um p-well
switches, no p-well coupling, 0.35 um divider units, the former plate driver
and chain 2 joining on the third edge. The stage runs were made with the
stage of item 25.

The output offset was found from 40 mismatch samples at each corner, seeds 1
to 40 (``make offset``, ``benches/blocks/offset.sp``). The testbench ramps
the output through the divider and comparator at 2 mV/us and takes the
centre of the two trip points, so the divider's lag cancels. The budget is
40 mV at 3 sigma and the mean-output window is 150 mV. The first three rows
were run on the schematic, and the last three on the drawn comparator and
divider, extracted, with the compensated divider (circuit of commit
a3095ab).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure (mV)
     - tt
     - slow_cold
     - fast_hot
   * - Sigma, 0.35 um divider units, schematic
     - 16.5
     - 15.9
     - 17.2
   * - Sigma, 0.69 um divider units, schematic
     - 11.6
     - 10.9
     - 12.5
   * - Mean of the centre less 5.0 V, schematic
     - -6.0
     - -5.5
     - -6.2
   * - Sigma, drawn blocks
     - 11.2
     - 10.9
     - 12.2
   * - 3 sigma, drawn blocks
     - 33.7
     - 32.8
     - 36.5
   * - Mean of the centre less 5.0 V, drawn blocks
     - -4.3
     - -4.0
     - -4.5

With the mean error added, the drawn blocks give 38.0, 36.8 and 40.9 mV,
so fast_hot is 0.9 mV past the budget on that reckoning. The mean output
rows hold with at least 123 mV of margin (``make signoff`` at commit
d48b858).
