KEDRO design review
===================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand calculation and short
models of the pump. Findings DR1 to DR8 came from the first review and C1 to
C5 from a second one. The table below gives each failing case, its severity,
the fix, and the testbench or run that covers it. Figures are from the
schematic with estimated loads, and name their testbench and corner.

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
     - ``startup`` testbench, ``stress_margin_v``. The 5 V switches see at
       most 2.21 V (stage 3 NMOS, drain to gate, fast_hot), so their margin
       is 3.3 V. The row is limited by 1.8 V logic, see section 2.
       ``benches/blocks/stage.sp`` prints the largest abs(V(A) - V(B)):
       1.93 V at tt.
   * - DR2
     - On a passed edge the rising node starts above OUT and the falling
       node below IN, which forward-biases the switch junctions and drives
       the pocket bipolars.
     - high
     - Edge shaping in the plate drivers (C4). The pull-up is weak, so the
       rising node follows its PMOS switch instead of overshooting. The
       pocket npn and vertical pnp devices are instanced in
       ``kedro_wells_stage``.
     - ``benches/blocks/stage.sp`` at fast_hot with VOUT held at 5.0 V: PMOS
       junctions 0.35 V, NMOS junctions 0.64 V. The NMOS side misses the
       0.4 V budget and stays open (section 2). ``regulation`` runs with the
       bipolars instanced.
   * - DR3
     - The output step and the trough spread set the ripple at fast_hot
       with high MIM capacitance, while slow_cold with low MIM capacitance
       needs at least 12.3 pF to carry 10.25 uA.
     - high
     - C = 13.5 pF. The split pump is not built (C3).
     - ``regulation`` ripple 134 mV at fast_hot (cap low). The crossings
       outside CI have not been run yet and are on the pending list.
   * - DR4
     - The skip gate had no reset, and a 5.000 V precharge put the
       comparator mid-band, so a latch could start at mid-rail.
     - medium
     - EN low resets the skip gate with GCLK low. The reservoir is
       precharged to 4.9 V. Every pump testbench prints the initial levels
       and fails on a level between 20 % and 80 % of VDD.
     - ``regulation``, ``startup`` and ``loadreg`` at the three corners: all
       initial levels within 0.1 mV of a rail.
   * - DR5
     - At slow_cold one packet lifts the tap only 1 to 12 mV past the upper
       trip, so a slow release gives a second or third packet.
     - medium
     - The comparator releases within 400 ns of a 2 mV step on a 12 mV/us
       ramp at slow_cold, with about 3 mV of hysteresis.
     - ``benches/blocks/comp_step.sp``: 233 ns at slow_cold, 199 ns at tt,
       171 ns at fast_hot. ``regulation`` at slow_cold: at most 2 transfers
       in a burst, 1.31 on average.
   * - DR6
     - Both phases low for 10 ns lets the stage-3 PMOS pair return about
       4.5 pC per edge from VOUT.
     - medium
     - Each phase may rise only once the other plate is seen low, and the
       falling plate is driven hard. Both-low time 0.4 to 0.75 ns.
     - ``benches/blocks/stage.sp``: backward charge 20 % of the forward
       charge at tt, above the 10 % budget. ``regulation`` PCE 57.8 % at tt.
   * - DR7
     - The longest run and the whole CI time were close to their limits,
       and the divider drew 0.34 uA at fast_hot.
     - low
     - At most 300 us simulated in one run. The divider is 20.4 MOhm.
     - Run times are recorded in the datasheet with the corner work.
   * - DR8
     - ngspice drops the temperature coefficient of res_xhigh_po, so a
       bias resistor of that type runs high when cold.
     - low
     - The comparator bias uses res_high_po.
     - ``benches/blocks/resistor_tc.sp``: res_high_po 0.972 of its 27 C
       value at -40 C and 1.034 at 85 C. res_xhigh_po 1.000 at both, which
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
     - Not built. The locked corners pair slow_cold with high MIM and
       fast_hot with low MIM, where 13.5 pF meets both rows.
     - Open and listed: the crossing runs are pending.
   * - C4
     - The planned wells rule out well switching, and a 3 ns both-low limit
       leaves edge shaping to nobody.
     - high
     - The plate drivers shape the edge. A plate swings freely until its
       switches conduct, so the edge is fast through the gap and slow once
       charge flows.
     - As DR2 and DR6.
   * - C5
     - A passed falling edge after an odd number of held edges moves no
       charge, because the gated clock is already low.
     - medium
     - Every CLK edge toggles GCLK when EN and REQ are high, and leaves it
       otherwise (a double-edge toggle flip-flop).
     - ``benches/blocks/skip.sp`` with odd and even held counts, and
       ``regulation``: every GCLK edge within 1 ns of a CLK edge.

2. Open items
-------------

The stress row misses by 0.08 V at fast_hot. The limiting devices are 1.8 V
logic devices whose internal stack nodes undershoot the ground rail by about
0.2 V while VDD is 1.98 V, in the clock generator's gates and the skip gate's
clocked inverters. The 5 V switches keep 3.3 V of margin.

The NMOS junction forward bias (0.64 V at fast_hot) and the backward charge
(20 % at tt) miss their budgets. Neither is a row of the specification, but
both cost efficiency and set the pocket bipolars' current.
