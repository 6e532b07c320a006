KEDRO unregulated output, one chain with skipping disabled
* -----------------------------------------------------------------------------
* pump_free.sp  Unregulated output, one chain with skipping disabled
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_div.spice
.include $ROOT/cells/kedro_loads.spice

.param vdd=1.8 vstart=5.5
.option trtol=1 method=gear reltol=1e-4

* ============================================================================
* Supply, clock and load
* ============================================================================

* The bench clock drives the clock generator through 1 kOhm in place of the
* skip gate, so every edge is passed.
vdd     VDD    0     {vdd}
vclk    CLKS   0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk    CLKS   GCLK  1k
rload   VOUT   0     1meg
cres    VOUT   0     100p

* ============================================================================
* One chain as in the top cell
* ============================================================================

xclkgen VDD    0     GCLK  PH1   PH2   kedro_clkgen
xstage1 VDD    OUT1  PH1   PH2   A1    B1    PW1  0  kedro_stage
xstage2 OUT1   OUT2  PH1   PH2   A2    B2    PW2  0  kedro_stage
xstage3 OUT2   VOUT  PH1   PH2   A3    B3    PW3  0  kedro_stage
xroute1 OUT1   0     kedro_loads_route
xroute2 OUT2   0     kedro_loads_route
xwell1  PW1    OUT1  A1    B1    0     kedro_wells_stage
xwell2  PW2    OUT2  A2    B2    0     kedro_wells_stage
xwell3  PW3    VOUT  A3    B3    0     kedro_wells_stage
xloadck PH1    PH2   GCLK  0     kedro_loads_clkgen
xdiv    VOUT   TAP   0     kedro_div
xroute  TAP    0     kedro_loads_route

* output precharged to the model's figure, stages and divider at their shares
.ic v(VOUT)={vstart} v(OUT1)={vdd+(vstart-vdd)/3} v(OUT2)={vdd+2*(vstart-vdd)/3}
.ic v(A1)={vdd} v(B1)={vdd} v(PW1)={vdd}
.ic v(A2)={vdd+(vstart-vdd)/3} v(B2)={vdd+(vstart-vdd)/3} v(PW2)={vdd+(vstart-vdd)/3}
.ic v(A3)={vdd+2*(vstart-vdd)/3} v(B3)={vdd+2*(vstart-vdd)/3} v(PW3)={vdd+2*(vstart-vdd)/3}
.ic v(TAP)={6*vstart/25}
.ic v(xdiv.R1)={1*vstart/25} v(xdiv.R2)={2*vstart/25} v(xdiv.R3)={3*vstart/25} v(xdiv.R4)={4*vstart/25} v(xdiv.R5)={5*vstart/25} v(xdiv.R7)={7*vstart/25}
.ic v(xdiv.R8)={8*vstart/25} v(xdiv.R9)={9*vstart/25} v(xdiv.R10)={10*vstart/25} v(xdiv.R11)={11*vstart/25} v(xdiv.R12)={12*vstart/25} v(xdiv.R13)={13*vstart/25}
.ic v(xdiv.R14)={14*vstart/25} v(xdiv.R15)={15*vstart/25} v(xdiv.R16)={16*vstart/25} v(xdiv.R17)={17*vstart/25} v(xdiv.R18)={18*vstart/25} v(xdiv.R19)={19*vstart/25}
.ic v(xdiv.R20)={20*vstart/25} v(xdiv.R21)={21*vstart/25} v(xdiv.R22)={22*vstart/25} v(xdiv.R23)={23*vstart/25} v(xdiv.R24)={24*vstart/25}

* ============================================================================
* Analysis
* ============================================================================

* The output settles with (R_out parallel 1 MOhm) times 100 pF, about 17 us,
* and the last 10 us are averaged.
.control
set num_threads=1
save v(VOUT)
tran 10n 60u 0 uic
meas tran vout_v avg v(VOUT) from=50u to=60u
meas tran early_v avg v(VOUT) from=40u to=50u
let drift_mv = (vout_v - early_v)*1e3
print vout_v drift_mv
.endc

.end
