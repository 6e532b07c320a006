KEDRO APD enabled from the state it holds with EN low
* -----------------------------------------------------------------------------
* apd_enable.sp  First edges of the 6 V variant after EN
* -----------------------------------------------------------------------------
* The transient starts from the operating point with the supply up and EN
* low, which is where the pump rests before it is enabled. No pump node gets
* an initial condition. The first plate edges after EN pull the held plate
* furthest below VSS from this state.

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

* supply settled before the run
vdd    VDD   0     {vdd}

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enable at 2 us
ven    ENS   0     pwl(0 0 2u 0 2.002u {vdd})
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

.control
set num_threads=1
tran 10n 14u

* A latch left between the rails by the operating point is no EN-low state
let supply = v(vdd)[0]
let held = v(xdut.gclk)[0] / supply
let held2 = v(xdut.gclk2)[0] / supply
if (held > 0.1 & held < 0.9) | (held2 > 0.1 & held2 < 0.9)
  echo error: the operating point leaves a gated clock between the rails
  quit 1
end
write waves.raw
.endc

.end
