KEDRO regulation at 1 MOhm and 100 pF
* -----------------------------------------------------------------------------
* regulation.sp  Whole pump in regulation, steady or disturbed
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro.spice
.include $ROOT/cells/kedro_loads.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_skip.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_div.spice

.param vdd=1.8
.param tstop=45u
.param rload=1meg
* Trapezoidal ringing drove floating stack nodes a volt past the rails. The
* comparator's hysteresis is a few millivolts at the tap, so reltol stays at
* 1e-4. KLU and the default truncation tolerance take about half the CPU of
* the sparse solver with trtol=1. They read the supply current about 1 %
* lower and move a stress margin by up to 20 mV (the design review, R9).
.option method=gear reltol=1e-4 klu

* disturbances for design runs, none in sign-off
.param tdist=20u
.param en_low=0
.param vref_ripple=0
.param istep=0

* ============================================================================
* Sources
* ============================================================================

* supply
vdd    VDD   0     {vdd}

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enabled, as at the end of start-up, then low for en_low from tdist,
* 1 kOhm source
.param en_dip={en_low > 0 ? 0 : vdd}
ven    ENS   0     pwl(0 {vdd} {tdist} {vdd} {tdist + 2n} {en_dip}
+                      {tdist + max(en_low, 4n)} {en_dip} {tdist + max(en_low, 4n) + 2n} {vdd})
ren    ENS   EN    1k

* reference with vref_ripple peak to peak at 100 kHz from 10 us, 10 kOhm source
vref   REFS  0     sin(1.2 {vref_ripple / 2} 100k 10u)
rref   REFS  VREF  10k

* ============================================================================
* Pump and load
* ============================================================================

xdut   VDD   0     CLK   EN    VREF  VOUT  kedro
rload  VOUT  0     {rload}
cres   VOUT  0     100p

* load step of istep at tdist
iload  VOUT  0     pwl(0 0 {tdist} 0 {tdist + 0.1u} {istep})

* every pump node as at the end of a start-up at this corner
.include $ROOT/benches/state/kedro_state.spice

.tran 10n {tstop} 0 uic

.control
set num_threads=1
if pump_state_found <> 1
  echo error: no start-up state for this corner in kedro_state.spice
  quit 1
end
save v(VOUT) v(EN) v(CLK) v(xdut.GCLK) v(xdut.GCLK2) v(xdut.PH1) v(xdut.PH2) v(xdut.REQ) i(vdd)
save v(xdut.OUT4) v(xdut.OUT5) v(xdut.A4) v(xdut.B4) v(xdut.A5) v(xdut.B5) v(xdut.A6) v(xdut.B6)
run
write waves.raw
.endc

.end
