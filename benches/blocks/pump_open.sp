KEDRO open-loop pump, both chains clocked on every edge
* -----------------------------------------------------------------------------
* pump_open.sp  Open-loop pump into 1 MOhm and 100 pF
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_div.spice
.include $ROOT/cells/kedro_loads.spice


* supply and clock
vdd   VDD  0  {vdd}
vclk  CLKS 0  pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  CLKS GCLK 1k

* dut, both chains on the same gated clock
xclkgen  VDD   0     GCLK  PH1   PH2   kedro_clkgen
xclkgen2 VDD   0     GCLK  PH3   PH4   kedro_clkgen
xstage1  VDD   OUT1  PH1   PH2   A1    B1    PW1  0  kedro_stage
xstage2  OUT1  OUT2  PH1   PH2   A2    B2    PW2  0  kedro_stage
xstage3  OUT2  VOUT  PH1   PH2   A3    B3    PW3  0  kedro_stage
xstage4  VDD   OUT4  PH3   PH4   A4    B4    PW4  0  kedro_stage
xstage5  OUT4  OUT5  PH3   PH4   A5    B5    PW5  0  kedro_stage
xstage6  OUT5  VOUT  PH3   PH4   A6    B6    PW6  0  kedro_stage
xload1   VDD   OUT1  PH1   PH2   A1    B1    0  kedro_loads_stage
xload2   OUT1  OUT2  PH1   PH2   A2    B2    0  kedro_loads_stage
xload3   OUT2  VOUT  PH1   PH2   A3    B3    0  kedro_loads_stage
xload4   VDD   OUT4  PH3   PH4   A4    B4    0  kedro_loads_stage
xload5   OUT4  OUT5  PH3   PH4   A5    B5    0  kedro_loads_stage
xload6   OUT5  VOUT  PH3   PH4   A6    B6    0  kedro_loads_stage
xwell1   PW1   OUT1  A1    B1    0  kedro_wells_stage
xwell2   PW2   OUT2  A2    B2    0  kedro_wells_stage
xwell3   PW3   VOUT  A3    B3    0  kedro_wells_stage
xwell4   PW4   OUT4  A4    B4    0  kedro_wells_stage
xwell5   PW5   OUT5  A5    B5    0  kedro_wells_stage
xwell6   PW6   VOUT  A6    B6    0  kedro_wells_stage
xloadck  PH1   PH2   GCLK  0     kedro_loads_clkgen
xloadck2 PH3   PH4   GCLK  0     kedro_loads_clkgen
xdiv     VOUT  TAP   0     kedro_div

* load
rload VOUT 0 {rload}
cres  VOUT 0 100p

.param rload=1meg
.option trtol=1 method=gear reltol=1e-4 chgtol=1e-16
.ic v(OUT1)={2*vdd} v(OUT2)={3*vdd} v(VOUT)={4*vdd-1} v(TAP)={0.24*(4*vdd-1)}
.ic v(A1)={vdd} v(B1)={vdd} v(A2)={2*vdd} v(B2)={2*vdd} v(A3)={3*vdd} v(B3)={3*vdd}
.ic v(OUT4)={2*vdd} v(OUT5)={3*vdd} v(PW1)={vdd} v(PW2)={2*vdd} v(PW3)={3*vdd}
.ic v(A4)={vdd} v(B4)={vdd} v(A5)={2*vdd} v(B5)={2*vdd} v(A6)={3*vdd} v(B6)={3*vdd}
.ic v(PW4)={vdd} v(PW5)={2*vdd} v(PW6)={3*vdd}

* figures over the last 20 us
.meas tran vout_mean_v avg v(VOUT) from=40u to=60u
.meas tran vout_pp_mv  pp  v(VOUT) from=40u to=60u
.meas tran out1_v      avg v(OUT1) from=40u to=60u
.meas tran out2_v      avg v(OUT2) from=40u to=60u
.meas tran idd_ua      avg par('-1e6*i(vdd)') from=40u to=60u
.meas tran fwd_p3_v    max par('v(A3)-v(VOUT)') from=40u to=60u
.meas tran fwd_n3_v    max par('v(PW3)-v(B3)') from=40u to=60u
.meas tran fwd_p1_v    max par('v(A1)-v(OUT1)') from=40u to=60u
.meas tran fwd_n1_v    max par('v(PW1)-v(B1)') from=40u to=60u
.meas tran dab3_v      max par('abs(v(A3)-v(B3))') from=40u to=60u
.meas tran t_ph1_fall  when v(PH1)='vdd/2' fall=last
.meas tran t_ph2_rise  when v(PH2)='vdd/2' rise=last
.meas tran t_ph2_fall  when v(PH2)='vdd/2' fall=last
.meas tran t_ph1_rise  when v(PH1)='vdd/2' rise=last
.meas tran gap12_ns    param='(t_ph2_rise-t_ph1_fall)*1e9'
.meas tran gap21_ns    param='(t_ph1_rise-t_ph2_fall)*1e9'
.meas tran ph1_fall_ns trig v(PH1) val='0.9*vdd' fall=last targ v(PH1) val='0.1*vdd' fall=last
.meas tran ph2_rise_ns trig v(PH2) val='0.1*vdd' rise=last targ v(PH2) val='0.9*vdd' rise=last
.meas tran t_ph1_lo    when v(PH1)='0.1*vdd' fall=last
.meas tran t_ph2_up    when v(PH2)='0.1*vdd' rise=last

.control
set num_threads=1
tran 10n 60u 0 uic
write waves.raw v(VOUT) v(A3) v(B3) v(OUT2) v(PH1) v(PH2)
.endc
.end
