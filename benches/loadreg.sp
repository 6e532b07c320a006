KEDRO load regulation, divider only then 10 uA
* -----------------------------------------------------------------------------
* loadreg.sp  Mean output from no load to 10 uA
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro.spice
.include $ROOT/cells/kedro_loads.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_skip.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_div.spice

.param vdd=1.8
* Trapezoidal ringing drove floating stack nodes a volt past the rails. The
* comparator's hysteresis is a few millivolts at the tap, so reltol stays at
* 1e-4. KLU and the default truncation tolerance take about half the CPU of
* the sparse solver with trtol=1. They read the supply current about 1 %
* lower and move a stress margin by up to 20 mV (the design review, R9).
.option method=gear reltol=1e-4 klu

* ============================================================================
* Sources
* ============================================================================

* supply
vdd    VDD   0     {vdd}

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enabled, as at the end of start-up
ven    ENS   0     {vdd}
ren    ENS   EN    1k

* reference, 10 kOhm source
vref   REFS  0     1.2
rref   REFS  VREF  10k

* ============================================================================
* Pump and load
* ============================================================================

xdut   VDD   0     CLK   EN    VREF  VOUT  kedro
cres   VOUT  0     100p

* 10 uA from 90 us
iload  VOUT  0     pwl(0 0 90u 0 90.1u 10u)

* every pump node as at the end of a start-up at this corner
.include $ROOT/benches/state/kedro_state.spice

.control
set num_threads=1
if pump_state_found <> 1
  echo error: no start-up state for this corner in kedro_state.spice
  quit 1
end
save v(VOUT) v(EN) v(CLK) v(xdut.GCLK) v(xdut.GCLK2) v(xdut.PH1) v(xdut.PH2) v(xdut.REQ) i(vdd)
save v(xdut.OUT4) v(xdut.OUT5) v(xdut.A4) v(xdut.B4) v(xdut.A5) v(xdut.B5) v(xdut.A6) v(xdut.B6)
tran 10n 140u 0 uic
write waves.raw
.endc

.end
