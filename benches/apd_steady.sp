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
.option trtol=1 method=gear reltol=1e-4

* ============================================================================
* Sources
* ============================================================================

* supply
vdd    VDD   0     {vdd}

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enable after the reset has settled
ven    ENS   0     pwl(0 0 1u 0 1.002u {vdd})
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

* reservoir precharged below the band, each stage a quarter of the rise
* The plates start low and PH2 rises first, so each B node starts a supply
* below its stage output and each A node at its stage input. Both at the
* input let the first PH2 edge dump a volt into OUT3 and OUT7.
* Every divider node starts at its share of the precharge, because the
* string's own capacitance would otherwise share charge with the tap and
* shift the trip points for a divider time constant.
.ic v(VOUT)=5.98 v(xdut.TAP)=1.196
.ic v(xdut.xdiv.R1)=0.2392 v(xdut.xdiv.R2)=0.4784 v(xdut.xdiv.R3)=0.7176 v(xdut.xdiv.R4)=0.9568 v(xdut.xdiv.R6)=1.4352 v(xdut.xdiv.R7)=1.6744
.ic v(xdut.xdiv.R8)=1.9136 v(xdut.xdiv.R9)=2.1528 v(xdut.xdiv.R10)=2.392 v(xdut.xdiv.R11)=2.6312 v(xdut.xdiv.R12)=2.8704 v(xdut.xdiv.R13)=3.1096
.ic v(xdut.xdiv.R14)=3.3488 v(xdut.xdiv.R15)=3.588 v(xdut.xdiv.R16)=3.8272 v(xdut.xdiv.R17)=4.0664 v(xdut.xdiv.R18)=4.3056 v(xdut.xdiv.R19)=4.5448
.ic v(xdut.xdiv.R20)=4.784 v(xdut.xdiv.R21)=5.0232 v(xdut.xdiv.R22)=5.2624 v(xdut.xdiv.R23)=5.5016 v(xdut.xdiv.R24)=5.7408
.param stage_rise={(5.98-vdd)/4}
.ic v(xdut.OUT1)={vdd+stage_rise} v(xdut.OUT2)={vdd+2*stage_rise} v(xdut.OUT3)={vdd+3*stage_rise}
.ic v(xdut.OUT5)={vdd+stage_rise} v(xdut.OUT6)={vdd+2*stage_rise} v(xdut.OUT7)={vdd+3*stage_rise}
.ic v(xdut.A1)={vdd}              v(xdut.B1)={stage_rise}            v(xdut.PW1)={vdd}
.ic v(xdut.A2)={vdd+stage_rise}   v(xdut.B2)={2*stage_rise}          v(xdut.PW2)={vdd+stage_rise}
.ic v(xdut.A3)={vdd+2*stage_rise} v(xdut.B3)={3*stage_rise}          v(xdut.PW3)={vdd+2*stage_rise}
.ic v(xdut.A4)={vdd+3*stage_rise} v(xdut.B4)={4*stage_rise}          v(xdut.PW4)={vdd+3*stage_rise}
.ic v(xdut.A5)={vdd}              v(xdut.B5)={stage_rise}            v(xdut.PW5)={vdd}
.ic v(xdut.A6)={vdd+stage_rise}   v(xdut.B6)={2*stage_rise}          v(xdut.PW6)={vdd+stage_rise}
.ic v(xdut.A7)={vdd+2*stage_rise} v(xdut.B7)={3*stage_rise}          v(xdut.PW7)={vdd+2*stage_rise}
.ic v(xdut.A8)={vdd+3*stage_rise} v(xdut.B8)={4*stage_rise}          v(xdut.PW8)={vdd+3*stage_rise}

.control
set num_threads=1
tran 10n 12u 0 uic
write waves.raw
.endc

.end
