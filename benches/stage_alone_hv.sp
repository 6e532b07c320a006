KEDRO 6 V last stage alone, pumping from VDD into a 5 uA load
* -----------------------------------------------------------------------------
* stage_alone_hv.sp  Last stage of the 6 V chain, mean output at 5 uA
* -----------------------------------------------------------------------------
* The row's figure is the mean output over the supply. The drawn
* kedro_stage_hv, whose PMOS n-well shares the pocket's deep n-well, gives
* 1.69 to 1.79 here (extracted netlist, all three corners), and the row asks
* for at least 1.6.

.include $ROOT/cells/kedro_stage_hv.spice

.param vdd=1.8
.option trtol=1 method=gear reltol=1e-4

* ============================================================================
* Sources
* ============================================================================

vdd    VDD   0     {vdd}

* non-overlapping phases, 2 ns edges, 5 ns both low, 100 Ohm drivers
vph1   P1S   0     pulse(0 {vdd} 5n   2n 2n 491n 1u)
rph1   P1S   PH1   100
vph2   P2S   0     pulse(0 {vdd} 505n 2n 2n 491n 1u)
rph2   P2S   PH2   100

* ============================================================================
* Stage, reservoir and load
* ============================================================================

xdut   VDD   OUT   PH1   PH2   A     B     PW    0     kedro_stage_hv
cres   OUT   0     20p
iload  OUT   0     5u

* reservoir near its final level, pumped nodes at VDD
.ic v(OUT)={2*vdd-0.4} v(A)={vdd} v(B)={vdd} v(PW)={vdd}

* The mean is taken over the last five cycles, about ten reservoir time
* constants in. A parameter measure of the ratio fails when the batch run
* re-reads its measures, so the ratio is formed here.
.control
set num_threads=1
save v(OUT) v(VDD)
tran 5n 20u 0 uic
meas tran vout_mean_v avg v(OUT) from=15u to=20u
meas tran vdd_mean_v  avg v(VDD) from=15u to=20u
let vout_ratio = vout_mean_v / vdd_mean_v
print vout_ratio
.endc

.end
