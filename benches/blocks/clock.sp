KEDRO clock generator into the three stages
* -----------------------------------------------------------------------------
* clock.sp  Phase order and both-low time
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_loads.spice

.param vdd=1.8
.option trtol=1 method=gear reltol=1e-4 chgtol=1e-16

* supply and gated clock, 2 ns edges through 1 kOhm
vdd    VDD   0     {vdd}
vclk   CLKS  0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk   CLKS  GCLK  1k

* stages at the regulated output
vout   VOUT  0     5.0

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

* both-low time at each edge
.meas tran t_ph1_fall when v(PH1)='vdd/2' fall=last
.meas tran t_ph2_rise when v(PH2)='vdd/2' rise=last
.meas tran t_ph2_fall when v(PH2)='vdd/2' fall=last
.meas tran t_ph1_rise when v(PH1)='vdd/2' rise=last
.meas tran both_low_12_ns param='(t_ph2_rise-t_ph1_fall)*1e9'
.meas tran both_low_21_ns param='(t_ph1_rise-t_ph2_fall)*1e9'

.control
set num_threads=1
save v(GCLK) v(PH1) v(PH2)
tran 10n 12u
write waves.raw v(GCLK) v(PH1) v(PH2)
.endc

.end
