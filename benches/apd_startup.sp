KEDRO APD start-up from 0 V, steady window, restart after 15 us disabled
* -----------------------------------------------------------------------------
* apd_startup.sp  Start-up, regulation, disable and restart of the 6 V variant
* -----------------------------------------------------------------------------
* The variant has no regulation bench of its own. Its mean, ripple and PCE
* come from the steady window of this run, from 55 us to the disable.

.include $ROOT/cells/kedro_apd.spice
.include $ROOT/cells/kedro_loads.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_stage_hv.spice
.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_skip.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_div_apd.spice

.param vdd=1.8
.param rload=1.2meg
.param tdisable=85u
.param tstop=110u
.option method=gear reltol=1e-4 klu

* ============================================================================
* Sources
* ============================================================================

* supply ramped from 0 V, so the start is a real power-up
vdd    VDD   0     pwl(0 0 0.2u {vdd})

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enable at 1 us, low for 15 us from tdisable; the restart's worst stress comes
* within its first 5 us
ven    ENS   0     pwl(0 0 1u 0 1.002u {vdd} {tdisable} {vdd} {tdisable + 2n} 0 {tdisable + 15u} 0
+                      {tdisable + 15.002u} {vdd})
ren    ENS   EN    1k

* reference, 10 kOhm source
vref   REFS  0     1.2
rref   REFS  VREF  10k

* ============================================================================
* Pump and load
* ============================================================================

* 6.0 V into 1.2 MOhm is the 5 uA load
xdut   VDD   0     CLK   EN    VREF  VOUT  kedro_apd
rload  VOUT  0     {rload}
cres   VOUT  0     100p

* every node discharged at power-up
.ic v(VOUT)=0 v(xdut.TAP)=0
.ic v(xdut.OUT1)=0 v(xdut.OUT2)=0 v(xdut.OUT3)=0 v(xdut.OUT5)=0 v(xdut.OUT6)=0 v(xdut.OUT7)=0
.ic v(xdut.A1)=0 v(xdut.B1)=0 v(xdut.A2)=0 v(xdut.B2)=0 v(xdut.A3)=0 v(xdut.B3)=0 v(xdut.A4)=0 v(xdut.B4)=0
.ic v(xdut.A5)=0 v(xdut.B5)=0 v(xdut.A6)=0 v(xdut.B6)=0 v(xdut.A7)=0 v(xdut.B7)=0 v(xdut.A8)=0 v(xdut.B8)=0
.ic v(xdut.PW1)=0 v(xdut.PW2)=0 v(xdut.PW3)=0 v(xdut.PW4)=0 v(xdut.PW5)=0 v(xdut.PW6)=0 v(xdut.PW7)=0 v(xdut.PW8)=0

.tran 10n {tstop} 0 uic

.control
set num_threads=1
run
write waves.raw
.endc

.end
