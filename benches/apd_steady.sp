KEDRO APD in regulation for 12 us, device stress
* -----------------------------------------------------------------------------
* apd_steady.sp  Device stress of the 6 V variant in regulation
* -----------------------------------------------------------------------------
* A short run at the output level, so that a faulted netlist is judged in
* minutes. The start-up runs hold the full stress row.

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
rload  VOUT  0     1.2meg
cres   VOUT  0     100p

* every pump node as at the end of a start-up at this corner
.include $ROOT/benches/state/kedro_apd_state.spice

.control
set num_threads=1
if pump_state_found <> 1
  echo error: no start-up state for this corner in kedro_apd_state.spice
  quit 1
end
tran 10n 12u 0 uic
write waves.raw
.endc

.end
