KEDRO start-up from 0 V and restart after 20 us disabled
* -----------------------------------------------------------------------------
* startup.sp  Start-up, disable and restart of the whole pump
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

* supply ramped from 0 V, so the start is a real power-up
vdd    VDD   0     pwl(0 0 0.2u {vdd})

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enable at 1 us, low from 80 us to 100 us; the restart's worst stress comes
* within its first 5 us
ven    ENS   0     pwl(0 0 1u 0 1.002u {vdd} 80u {vdd} 80.002u 0 100u 0 100.002u {vdd})
ren    ENS   EN    1k

* reference, 10 kOhm source
vref   REFS  0     1.2
rref   REFS  VREF  10k

* ============================================================================
* Pump and load
* ============================================================================

xdut   VDD   0     CLK   EN    VREF  VOUT  kedro
rload  VOUT  0     1meg
cres   VOUT  0     100p

* every node discharged at power-up
.ic v(VOUT)=0 v(xdut.TAP)=0 v(xdut.OUT1)=0 v(xdut.OUT2)=0 v(xdut.OUT4)=0 v(xdut.OUT5)=0
.ic v(xdut.A1)=0 v(xdut.B1)=0 v(xdut.A2)=0 v(xdut.B2)=0 v(xdut.A3)=0 v(xdut.B3)=0
.ic v(xdut.A4)=0 v(xdut.B4)=0 v(xdut.A5)=0 v(xdut.B5)=0 v(xdut.A6)=0 v(xdut.B6)=0
.ic v(xdut.PW1)=0 v(xdut.PW2)=0 v(xdut.PW3)=0 v(xdut.PW4)=0 v(xdut.PW5)=0 v(xdut.PW6)=0

.control
set num_threads=1
tran 10n 115u 0 uic
write waves.raw
.endc

.end
