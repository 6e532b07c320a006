KEDRO clock generator held-plate undershoot and both-low time
* -----------------------------------------------------------------------------
* clkgen.sp  Held-plate undershoot and both-low time
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_loads.spice

.option trtol=1 method=gear reltol=1e-4 chgtol=1e-16

* ============================================================================
* Supply, clock and stages
* ============================================================================

* GCLK rises at 0.5 us + k * 1 us, which drops PH2 and then raises PH1
vdd      VDD   0     {vdd}
vclk     CLKS  0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk     CLKS  GCLK  1k

vout     VOUT  0     5.0

xclkgen  VDD   0     GCLK  PH1   PH2   kedro_clkgen
xstage1  VDD   OUT1  PH1   PH2   A1    B1    PW1  0  kedro_stage
xstage2  OUT1  OUT2  PH1   PH2   A2    B2    PW2  0  kedro_stage
xstage3  OUT2  VOUT  PH1   PH2   A3    B3    PW3  0  kedro_stage
xload1   VDD   OUT1  PH1   PH2   A1    B1    0  kedro_loads_stage
xload2   OUT1  OUT2  PH1   PH2   A2    B2    0  kedro_loads_stage
xload3   OUT2  VOUT  PH1   PH2   A3    B3    0  kedro_loads_stage
xwell1   PW1   OUT1  A1    B1    0  kedro_wells_stage
xwell2   PW2   OUT2  A2    B2    0  kedro_wells_stage
xwell3   PW3   VOUT  A3    B3    0  kedro_wells_stage
xloadck  PH1   PH2   GCLK  0     kedro_loads_clkgen

.ic v(OUT1)={vdd+(5-vdd)/3} v(OUT2)={vdd+2*(5-vdd)/3}
.ic v(A1)={vdd} v(B1)={vdd} v(A2)={vdd+(5-vdd)/3} v(B2)={vdd+(5-vdd)/3}
.ic v(A3)={vdd+2*(5-vdd)/3} v(B3)={vdd+2*(5-vdd)/3}
.ic v(PW1)={vdd} v(PW2)={vdd+(5-vdd)/3} v(PW3)={vdd+2*(5-vdd)/3}
.csparam half={vdd/2}

* ============================================================================
* Analysis
* ============================================================================

* The third period is measured: PH1 is held while PH2 falls at 2.5 us, and
* PH2 is held while PH1 falls at 3.0 us.
.control
set num_threads=1
save v(GCLK) v(PH1) v(PH2)
tran 0.5n 3.1u

meas tran t_ph2_fall when v(PH2)=$&half fall=last
meas tran t_ph1_rise when v(PH1)=$&half rise=last
meas tran t_ph1_fall when v(PH1)=$&half fall=last
meas tran t_ph2_rise when v(PH2)=$&half rise=last
meas tran ph1_min_v min v(PH1) from=2.5u to=$&t_ph1_rise
meas tran ph2_min_v min v(PH2) from=3.0u to=$&t_ph2_rise

let both_low_12_ns = (t_ph2_rise - t_ph1_fall)*1e9
let both_low_21_ns = (t_ph1_rise - t_ph2_fall)*1e9
let ph1_undershoot_mv = -ph1_min_v*1e3
let ph2_undershoot_mv = -ph2_min_v*1e3
let undershoot_mv = max(ph1_undershoot_mv, ph2_undershoot_mv)
print both_low_12_ns both_low_21_ns ph1_undershoot_mv ph2_undershoot_mv undershoot_mv
.endc

.end
