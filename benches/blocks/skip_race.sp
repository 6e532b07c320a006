KEDRO pulse-skip gate, one burst whose REQ edge lies near a CLK edge
* -----------------------------------------------------------------------------
* skip_race.sp  GCLK and GCLK2 toggles of one burst, REQ rising at delta
* -----------------------------------------------------------------------------
* REQ rises delta after the CLK edge at 1501 ns (edge k = 2, CLK rising) and
* falls 250 ns after edge k = 5. GCLK toggles four times if it saw REQ at
* k = 2, else three. Chain 2 joins from GCLK's fourth toggle of a burst, so
* GCLK2 must toggle once or not at all with it. scripts/race_runs.py sweeps
* delta across the edge where the GCLK latches stop seeing REQ.

.include $ROOT/cells/kedro_skip.spice

.param delta=0

* ============================================================================
* Supplies and sources, as in skip.sp
* ============================================================================

vdd    VDD   0  {vdd}
vddl   VDDL  0  {vdd}

vclk   CLKS  0  pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk   CLKS  CLK  1k
cclk   CLK   0  10f

ven    ENS   0  pwl(0 0  200n 0  202n {vdd})
ren    ENS   EN  1k
cen    EN    0  10f

* The 2 ns ramp is centred on 1501 ns + delta, the 50 % point of CLK's edge.
vreq   REQS  0  pwl(0 0  {1500n + delta} 0  {1502n + delta} {vdd}  3250n {vdd}  3252n 0)
rreq   REQS  REQ  1k
creq   REQ   0  5f

* ============================================================================
* Gate and load, as in skip.sp
* ============================================================================

xskip  VDD   0     CLK   EN    REQ   GCLK  GCLK2  kedro_skip

cgclk  GCLK   0  20f
xldn   GB     GCLK   0     0     sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldp   GB     GCLK   VDDL  VDDL  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
cgclk2 GCLK2  0  20f
xld2n  GB2    GCLK2  0     0     sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xld2p  GB2    GCLK2  VDDL  VDDL  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* gated clocks low at the start, as in skip.sp
* The operating point holds these nodes, because the flip-flops of GCLK and
* GCLK2 have no reset and would otherwise start wherever it converges.
.include $ROOT/benches/blocks/skip_power_up.spice

* tight truncation error, as in skip.sp
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(VDD) v(GCLK) v(GCLK2)
tran 0.05n 3.6u 0 5n
let half = v(VDD)[0] / 2
let high = v(GCLK) gt half
let points = length(high)
let change = abs(high[1,points - 1] - high[0,points - 2])
let gclk_toggles = floor(mean(change) * length(change) + 0.5)
let high2 = v(GCLK2) gt half
let change2 = abs(high2[1,points - 1] - high2[0,points - 2])
let gclk2_toggles = floor(mean(change2) * length(change2) + 0.5)
print gclk_toggles gclk2_toggles
.endc

.end
