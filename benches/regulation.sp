KEDRO regulation at 1 MOhm and 100 pF
* -----------------------------------------------------------------------------
* regulation.sp  Whole pump in steady regulation
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro.spice
.include $ROOT/cells/kedro_loads.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_skip.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_div.spice

.param vdd=1.8
.param tstop=60u
.param rload=1meg
* The plate edges take about 0.1 ns, which the default step control jumps.
* Trapezoidal ringing drove floating stack nodes a volt past the rails. The
* comparator's hysteresis is a few millivolts at the tap, so reltol stays at
* 1e-4. Every skip gate latch node is now driven, so chgtol is left at its
* default, which makes the run three times faster.
.option trtol=1 method=gear reltol=1e-4

* ============================================================================
* Sources
* ============================================================================

* supply
vdd    VDD   0     {vdd}

* 1 MHz clock, 2 ns edges, 1 kOhm source
vclk   CLKS  0     pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk   CLKS  CLK   1k

* enable after the reset has settled, 1 kOhm source
ven    ENS   0     pwl(0 0 1u 0 1.002u {vdd})
ren    ENS   EN    1k

* reference, 10 kOhm source
vref   REFS  0     1.2
rref   REFS  VREF  10k

* ============================================================================
* Pump and load
* ============================================================================

xdut   VDD   0     CLK   EN    VREF  VOUT  kedro
rload  VOUT  0     {rload}
cres   VOUT  0     100p

* reservoir precharged below the band, stages at k VDD
* The precharge sits just below the band, and every divider node starts at
* its share of it. The string's node capacitance shares charge with the tap
* as the output rises, and that error settles with the divider's 19 us time
* constant, so a 4.9 V start shifted the trip points through the window.
.ic v(VOUT)=4.98 v(xdut.TAP)=1.1952
.ic v(xdut.xdiv.R1)=0.1992 v(xdut.xdiv.R2)=0.3984 v(xdut.xdiv.R3)=0.5976 v(xdut.xdiv.R4)=0.7968 v(xdut.xdiv.R5)=0.996 v(xdut.xdiv.R7)=1.3944
.ic v(xdut.xdiv.R8)=1.5936 v(xdut.xdiv.R9)=1.7928 v(xdut.xdiv.R10)=1.992 v(xdut.xdiv.R11)=2.1912 v(xdut.xdiv.R12)=2.3904 v(xdut.xdiv.R13)=2.5896
.ic v(xdut.xdiv.R14)=2.7888 v(xdut.xdiv.R15)=2.988 v(xdut.xdiv.R16)=3.1872 v(xdut.xdiv.R17)=3.3864 v(xdut.xdiv.R18)=3.5856 v(xdut.xdiv.R19)=3.7848
.ic v(xdut.xdiv.R20)=3.984 v(xdut.xdiv.R21)=4.1832 v(xdut.xdiv.R22)=4.3824 v(xdut.xdiv.R23)=4.5816 v(xdut.xdiv.R24)=4.7808
.ic v(xdut.OUT1)={2*vdd} v(xdut.OUT2)={3*vdd} v(xdut.OUT4)={2*vdd} v(xdut.OUT5)={3*vdd}
.ic v(xdut.A1)={vdd}   v(xdut.B1)={vdd}   v(xdut.PW1)={vdd}
.ic v(xdut.A2)={2*vdd} v(xdut.B2)={2*vdd} v(xdut.PW2)={2*vdd}
.ic v(xdut.A3)={3*vdd} v(xdut.B3)={3*vdd} v(xdut.PW3)={3*vdd}
.ic v(xdut.A4)={vdd}   v(xdut.B4)={vdd}   v(xdut.PW4)={vdd}
.ic v(xdut.A5)={2*vdd} v(xdut.B5)={2*vdd} v(xdut.PW5)={2*vdd}
.ic v(xdut.A6)={3*vdd} v(xdut.B6)={3*vdd} v(xdut.PW6)={3*vdd}

.tran 10n {tstop} 0 uic

.control
set num_threads=1
save v(VOUT) v(EN) v(CLK) v(xdut.GCLK) v(xdut.PH1) v(xdut.PH2) v(xdut.REQ) i(vdd)
run
write waves.raw v(VOUT) v(EN) v(CLK) v(xdut.GCLK) v(xdut.PH1) v(xdut.PH2) v(xdut.REQ) i(vdd)
.endc

.end
