KEDRO static supply current with every clock edge skipped
* -----------------------------------------------------------------------------
* static.sp  Static supply current, comparator and held chains
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_skip.spice
.include $ROOT/cells/kedro_clkgen.spice
.include $ROOT/cells/kedro_stage.spice
.include $ROOT/cells/kedro_loads.spice

.param vdd=1.8 vout=5.0
.option trtol=1 method=gear reltol=1e-4

* ============================================================================
* Supplies and inputs
* ============================================================================

* The comparator has its own meter, and the other meter carries the skip
* gate, both clock generators and the inputs of the first stages. TAP sits
* 50 mV above VREF, so REQ stays low and GCLK and GCLK2 hold their levels.
* EN is low for the first 0.3 us, and CLK runs at 1 MHz from 0.5 us.
vdd     VDD       0         {vdd}
vsupc   VDD       VDDC      0
vsupl   VDD       VDDL      0
vclk    CLKS      0         pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk    CLKS      CLK       1k
ven     ENS       0         pwl(0 0 300n 0 302n {vdd})
ren     ENS       EN        1k
vrefs   VREF_SRC  0         1.2
rref    VREF_SRC  VREF      100k
cref    VREF      0         1p
vtaps   TAP_SRC   0         1.25
rtap    TAP_SRC   TAP       100k
ctap    TAP       0         1p
vouts   VOUTS     0         {vout}
rout    VOUTS     VOUT      1k

* ============================================================================
* Regulation loop and both chains as in the top cell
* ============================================================================

xcomp    VDDC  0     EN    VREF  TAP   REQ    kedro_comp
xskip    VDDL  0     CLK   EN    REQ   GCLK  GCLK2  kedro_skip
xclkgen  VDDL  0     GCLK  PH1   PH2          kedro_clkgen
xclkgen2 VDDL  0     GCLK2 PH3   PH4          kedro_clkgen

xstage1  VDDL  OUT1  PH1   PH2   A1    B1    PW1   0  kedro_stage
xstage2  OUT1  OUT2  PH1   PH2   A2    B2    PW2   0  kedro_stage
xstage3  OUT2  VOUT  PH1   PH2   A3    B3    PW3   0  kedro_stage
xstage4  VDDL  OUT4  PH3   PH4   A4    B4    PW4   0  kedro_stage
xstage5  OUT4  OUT5  PH3   PH4   A5    B5    PW5   0  kedro_stage
xstage6  OUT5  VOUT  PH3   PH4   A6    B6    PW6   0  kedro_stage

xroute1  OUT1  0     kedro_loads_route
xroute2  OUT2  0     kedro_loads_route
xroute4  OUT4  0     kedro_loads_route
xroute5  OUT5  0     kedro_loads_route
xwell1   PW1   OUT1  A1    B1    0     kedro_wells_stage
xwell2   PW2   OUT2  A2    B2    0     kedro_wells_stage
xwell3   PW3   VOUT  A3    B3    0     kedro_wells_stage
xwell4   PW4   OUT4  A4    B4    0     kedro_wells_stage
xwell5   PW5   OUT5  A5    B5    0     kedro_wells_stage
xwell6   PW6   VOUT  A6    B6    0     kedro_wells_stage
xloadck  PH1   PH2   GCLK  0     kedro_loads_clkgen
xloadck2 PH3   PH4   GCLK2 0     kedro_loads_clkgen
xroutetp TAP   0     kedro_loads_route
xloadlg  REQ   EN    CLK   0     kedro_loads_logic

* gated clocks high
* EN does not set the GCLK and GCLK2 latches, so their storage nodes start
* low here.
.ic v(xskip.LX)=0 v(xskip.HX)=0 v(xskip.L2X)=0 v(xskip.H2X)=0

* Stage nodes at their shares of VOUT, as a burst leaves them. GCLK and GCLK2
* high hold PH1 and PH3 high, so each A node is one stage step above its IN
* and each B node and p-well at IN.
.ic v(OUT1)={vdd+(vout-vdd)/3} v(OUT2)={vdd+2*(vout-vdd)/3}
.ic v(OUT4)={vdd+(vout-vdd)/3} v(OUT5)={vdd+2*(vout-vdd)/3}
.ic v(A1)={vdd+(vout-vdd)/3} v(B1)={vdd} v(PW1)={vdd}
.ic v(A4)={vdd+(vout-vdd)/3} v(B4)={vdd} v(PW4)={vdd}
.ic v(A2)={vdd+2*(vout-vdd)/3} v(B2)={vdd+(vout-vdd)/3} v(PW2)={vdd+(vout-vdd)/3}
.ic v(A5)={vdd+2*(vout-vdd)/3} v(B5)={vdd+(vout-vdd)/3} v(PW5)={vdd+(vout-vdd)/3}
.ic v(A3)={vout} v(B3)={vdd+2*(vout-vdd)/3} v(PW3)={vdd+2*(vout-vdd)/3}
.ic v(A6)={vout} v(B6)={vdd+2*(vout-vdd)/3} v(PW6)={vdd+2*(vout-vdd)/3}

* ============================================================================
* Analysis
* ============================================================================

* The window spans two whole CLK periods, so the skip gate's clock buffers
* are averaged over both edges, and each meter is also read in two halves of
* one period, which must agree. The comparator's bias settles about 1.5 us
* after EN rises, so the window starts late.
.control
set num_threads=1
save i(vsupc) i(vsupl) v(REQ) v(PH1) v(PH3)
tran 10n 4.6u

meas tran comp_early_a avg i(vsupc) from=2.4u to=3.4u
meas tran comp_late_a avg i(vsupc) from=3.4u to=4.4u
meas tran logic_early_a avg i(vsupl) from=2.4u to=3.4u
meas tran logic_late_a avg i(vsupl) from=3.4u to=4.4u
meas tran req_max_v max v(REQ) from=2.4u to=4.4u
meas tran ph1_max_v max v(PH1) from=2.4u to=4.4u
meas tran ph1_min_v min v(PH1) from=2.4u to=4.4u
meas tran ph3_max_v max v(PH3) from=2.4u to=4.4u
meas tran ph3_min_v min v(PH3) from=2.4u to=4.4u

let ph1_move_v = ph1_max_v - ph1_min_v
let ph3_move_v = ph3_max_v - ph3_min_v
let comp_ua = (comp_early_a + comp_late_a)*0.5e6
let comp_drift_pct = (comp_late_a - comp_early_a)/comp_late_a*100
let logic_ua = (logic_early_a + logic_late_a)*0.5e6
let logic_drift_pct = (logic_late_a - logic_early_a)/logic_late_a*100
print comp_ua comp_drift_pct logic_ua logic_drift_pct req_max_v ph1_min_v ph3_min_v ph1_move_v ph3_move_v
.endc

.end
