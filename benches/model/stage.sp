KEDRO model parameters from three stages in parallel
* -----------------------------------------------------------------------------
* stage.sp  Model parameters from three stages in parallel
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_div.spice
.include $ROOT/cells/kedro_loads.spice

.param vdd=1.8 gain=1.0
.option trtol=1 method=gear reltol=1e-4

* ============================================================================
* Supply, clock and output
* ============================================================================

* The three stages share IN and OUT, so one clock generator carries the
* plates of a chain. OUT is held one stage gain above IN, and the model runs
* this testbench at two gains.
vdd     VDD    0     {vdd}
vsup    VDD    VDDC  0
vin     VDD    IN    0
vclk    CLKS   0     pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk    CLKS   GCLK  1k
vout    OUTS   0     {vdd+gain}
rprobe  OUTS   OUT   1

xclkgen VDDC   0     GCLK  PH1  PH2  kedro_clkgen
xloadck PH1    PH2   GCLK  0    kedro_loads_clkgen
xstage1 IN     OUT   PH1   PH2  A1   B1   PW1  0  kedro_stage
xstage2 IN     OUT   PH1   PH2  A2   B2   PW2  0  kedro_stage
xstage3 IN     OUT   PH1   PH2  A3   B3   PW3  0  kedro_stage
xwell1  PW1    OUT   A1    B1   0    kedro_wells_stage
xwell2  PW2    OUT   A2    B2   0    kedro_wells_stage
xwell3  PW3    OUT   A3    B3   0    kedro_wells_stage

* divider at the regulated output, for its current and ratio
vdiv    DIVS   0     5
xdiv    DIVS   TAP   0     kedro_div
xroute  TAP    0     kedro_loads_route

.ic v(A1)={vdd} v(B1)={vdd} v(PW1)={vdd} v(A2)={vdd} v(B2)={vdd} v(PW2)={vdd}
.ic v(A3)={vdd} v(B3)={vdd} v(PW3)={vdd}

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1
save i(vout) i(vsup) i(vin) i(vdiv) v(PH1) v(TAP)
tran 10n 12u

let supply = i(vsup) + i(vin)
meas tran out_a avg i(vout) from=8u to=12u
meas tran supply_a avg supply from=8u to=12u
meas tran plate_high_v max v(PH1) from=8u to=12u
meas tran plate_low_v min v(PH1) from=8u to=12u
meas tran div_a avg i(vdiv) from=8u to=12u
meas tran tap_v find v(TAP) at=12u

* An exponential transfer moves its peak current times its time constant, so
* the edge at 10.5 us gives the constant as charge over peak.
meas tran peak_a max i(vout) from=10.5u to=10.98u
meas tran edge_c integ i(vout) from=10.5u to=10.98u

let tau_s = edge_c/peak_a
let plate_v = plate_high_v - plate_low_v
let divider_a = -div_a
let ratio = tap_v/5
print out_a supply_a plate_v tau_s divider_a ratio
.endc

.end
