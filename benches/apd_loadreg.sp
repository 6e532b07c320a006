KEDRO APD load regulation, divider only then 10 uA
* -----------------------------------------------------------------------------
* apd_loadreg.sp  Mean output of the 6 V variant from no load to 10 uA
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_apd.spice
.include $ROOT/cells/kedro_loads.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_stage_hv.spice
.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_skip.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_div_apd.spice

.param vdd=1.8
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

xdut   VDD   0     CLK   EN    VREF  VOUT  kedro_apd
cres   VOUT  0     100p

* 10 uA from 70 us
iload  VOUT  0     pwl(0 0 70u 0 70.1u 10u)

* every pump node as at the end of a start-up at this corner
.include $ROOT/benches/state/kedro_apd_state.spice

.control
set num_threads=1
if pump_state_found <> 1
  echo error: no start-up state for this corner in kedro_apd_state.spice
  quit 1
end
save v(VOUT) v(EN) v(CLK) v(xdut.GCLK) v(xdut.PH1) v(xdut.PH2) v(xdut.REQ) i(vdd)
tran 10n 110u 0 uic
write waves.raw v(VOUT) v(EN) v(CLK) v(xdut.GCLK) v(xdut.PH1) v(xdut.PH2) v(xdut.REQ) i(vdd)
.endc

.end
