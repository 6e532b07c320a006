KEDRO pulse-skip gate, edge patterns and reset at 1 MHz
* -----------------------------------------------------------------------------
* skip.sp  Pulse-skip gate toggles, pulse widths and reset
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_skip.spice

* ============================================================================
* Supplies and sources
* ============================================================================

vdd    VDD   0  {vdd}
vddl   VDDL  0  {vdd}

vclk   CLKS  0  pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk   CLKS  CLK  1k
cclk   CLK   0  10f

ven    ENS   0  pwl(0 0  200n 0  202n {vdd}  12300n {vdd}  12302n 0  13750n 0  13752n {vdd})
ren    ENS   EN  1k
cen    EN    0  10f

* REQ pattern. CLK edges (50%) lie at 501 ns + k * 500 ns, rising for even k.
* The 18 expected GCLK edges are 17 passed CLK edges and the EN reset. GCLK2
* toggles only where the three edges before also passed, at k = 9 to 13, and
* the EN reset returns it low, so the burst at k = 27 and 28 leaves it. The
* short low pulses at 4.75 and 6.25 us fall between edges.
*
*   k          REQ                                           GCLK after
*   1          high for one edge (falling)                   high
*   3, 4       high for two edges                            high
*   6 to 13    high for eight edges, low at 4.75 and 6.25 us high
*   12         rose at 6.35 us, GCLK high after k = 11       low
*   15         high for one edge, k = 16 skipped             low
*   17         rose at 8.75 us, GCLK low after k = 15        high
*   19         rises 0.5 ns before the edge                  low
*   20         falls 0.5 ns before the edge, skipped         low
*   22         rises 0.5 ns before the edge                  high
*   23         falls 0.5 ns before the edge, skipped         high
*   24 to 26   high while EN is low from 12.301 us           low
*   27, 28     high, EN high again at 13.751 us              low
vreq   REQS  0  pwl(0 0
+                   750n 0      751n {vdd}   1250n {vdd}   1251n 0
+                  1750n 0     1751n {vdd}   2750n {vdd}   2751n 0
+                  3250n 0     3251n {vdd}   4750n {vdd}   4751n 0
+                  4850n 0     4851n {vdd}   6250n {vdd}   6251n 0
+                  6350n 0     6351n {vdd}   7250n {vdd}   7251n 0
+                  7750n 0     7751n {vdd}   8250n {vdd}   8251n 0
+                  8750n 0     8751n {vdd}   9250n {vdd}   9251n 0
+                 10000n 0    10001n {vdd}  10500n {vdd}  10501n 0
+                 11500n 0    11501n {vdd}  12000n {vdd}  12001n 0
+                 12250n 0    12251n {vdd}  14750n {vdd}  14751n 0)
rreq   REQS  REQ  1k
creq   REQ   0  5f

* ============================================================================
* Gate and load
* ============================================================================

xskip  VDD   0     CLK   EN    REQ   GCLK  GCLK2  kedro_skip

* first gate of each clock generator on its own supply
cgclk  GCLK   0  20f
xldn   GB     GCLK   0     0     sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldp   GB     GCLK   VDDL  VDDL  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
cgclk2 GCLK2  0  20f
xld2n  GB2    GCLK2  0     0     sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xld2p  GB2    GCLK2  VDDL  VDDL  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ============================================================================
* Run and figures
* ============================================================================

* tight truncation error, see the note in kedro_skip.spice
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(VDD) v(GCLK) v(GCLK2) v(CLK) v(EN) i(vdd) v(xskip.lx) v(xskip.ly) v(xskip.hx) v(xskip.hy) v(xskip.m) v(xskip.d) v(xskip.gclkb)
save v(xskip.qlx) v(xskip.qly) v(xskip.qhx) v(xskip.qhy) v(xskip.qm) v(xskip.e2) v(xskip.d2)
save v(xskip.l2x) v(xskip.l2y) v(xskip.h2x) v(xskip.h2y) v(xskip.m2) v(xskip.gclk2b)
save v(xskip.rlx) v(xskip.rly) v(xskip.rhx) v(xskip.rhy) v(xskip.rm) v(xskip.and)
save v(xskip.slx) v(xskip.sly) v(xskip.shx) v(xskip.shy) v(xskip.sm) v(xskip.qr)
save v(xskip.t) v(xskip.tb) v(xskip.ta)
tran 0.1n 15u 0 5n

let supply = v(VDD)[0]
let half = supply / 2
let failures = 0

* initial levels
let gclk_init_v = v(GCLK)[0]
let gclk2_init_v = v(GCLK2)[0]
let midrail = 0
foreach node xskip.lx xskip.ly xskip.hx xskip.hy xskip.m xskip.d xskip.gclkb GCLK xskip.qlx xskip.qly xskip.qhx xskip.qhy xskip.qm xskip.t xskip.tb xskip.ta xskip.rlx xskip.rly xskip.rhx xskip.rhy xskip.rm xskip.slx xskip.sly xskip.shx xskip.shy xskip.sm xskip.qr xskip.and xskip.e2 xskip.d2 xskip.l2x xskip.l2y xskip.h2x xskip.h2y xskip.m2 xskip.gclk2b GCLK2
  let level = v($node)[0]
  if level > 0.2 * supply
    if level < 0.8 * supply
      let midrail = midrail + 1
    end
  end
end
let init_midrail_nodes = midrail

* toggle count
let high = v(GCLK) gt half
let points = length(high)
let change = abs(high[1,points - 1] - high[0,points - 2])
let toggles = floor(mean(change) * length(change) + 0.5)
let toggles_expected = 18
let high2 = v(GCLK2) gt half
let change2 = abs(high2[1,points - 1] - high2[0,points - 2])
let toggles2 = floor(mean(change2) * length(change2) + 0.5)
let toggles2_expected = 6
let toggle_errors = abs(toggles - toggles_expected) + abs(toggles2 - toggles2_expected)

* pulse widths and CLK to GCLK delay
let shortest = 1
let delay_max = 0
let delay_min = 1
let clocked = 0
let index = 1
while index <= toggles
  let crossing = -1
  meas tran crossing when v(GCLK)=$&half cross=$&index > /dev/null
  if crossing < 0
    let failures = failures + 1
  end
  if index > 1
    let width = -1
    let before = index - 1
    meas tran width trig v(GCLK) val=$&half cross=$&before targ v(GCLK) val=$&half cross=$&index > /dev/null
    if width < 0
      let failures = failures + 1
    end
    if width < shortest
      let shortest = width
    end
  end
  let edge = floor((crossing - 501n) / 500n)
  if edge >= 0
    let count = edge + 1
    let lag = -1
    meas tran lag trig v(CLK) val=$&half cross=$&count targ v(GCLK) val=$&half cross=$&index > /dev/null
    if lag < 0
      let failures = failures + 1
    end
    if lag < 100n
      let clocked = clocked + 1
      if lag > delay_max
        let delay_max = lag
      end
      if lag < delay_min
        let delay_min = lag
      end
    end
  end
  let index = index + 1
end
let gclk_min_pulse_ns = shortest * 1e9
let delay_ns = delay_max * 1e9
let delay_min_ns = delay_min * 1e9
let clocked_toggles = clocked

* GCLK2 pulse widths and CLK to GCLK2 delay
let shortest = 1
let delay_max = 0
let index = 1
while index <= toggles2
  let crossing = -1
  meas tran crossing when v(GCLK2)=$&half cross=$&index > /dev/null
  if crossing < 0
    let failures = failures + 1
  end
  if index > 1
    let width = -1
    let before = index - 1
    meas tran width trig v(GCLK2) val=$&half cross=$&before targ v(GCLK2) val=$&half cross=$&index > /dev/null
    if width < 0
      let failures = failures + 1
    end
    if width < shortest
      let shortest = width
    end
  end
  let edge = floor((crossing - 501n) / 500n)
  if edge >= 0
    let count = edge + 1
    let lag = -1
    meas tran lag trig v(CLK) val=$&half cross=$&count targ v(GCLK2) val=$&half cross=$&index > /dev/null
    if lag < 0
      let failures = failures + 1
    end
    if lag < 100n
      if lag > delay_max
        let delay_max = lag
      end
    end
  end
  let index = index + 1
end
let gclk2_min_pulse_ns = shortest * 1e9
let delay2_ns = delay_max * 1e9

* reset
let gclk_after_reset_v = -1
let gclk_max_reset_v = -1
meas tran gclk_after_reset_v find v(GCLK) at=12351n > /dev/null
meas tran gclk_max_reset_v max v(GCLK) from=12310n to=13751n > /dev/null
let reset_delay = -1
meas tran reset_delay trig v(EN) val=$&half fall=1 targ v(GCLK) val=$&half fall=1 td=12290n > /dev/null
let reset_delay_ns = reset_delay * 1e9
let gclk2_after_reset_v = -1
let gclk2_max_reset_v = -1
meas tran gclk2_after_reset_v find v(GCLK2) at=12351n > /dev/null
meas tran gclk2_max_reset_v max v(GCLK2) from=12310n to=13751n > /dev/null

* supply
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=0 to=15u > /dev/null
let idd_ua = -idd_avg * 1e6

let meas_failures = failures
print gclk_init_v init_midrail_nodes toggles toggles_expected clocked_toggles toggle_errors
print gclk2_init_v toggles2 toggles2_expected gclk2_min_pulse_ns delay2_ns gclk2_after_reset_v gclk2_max_reset_v
print gclk_min_pulse_ns delay_ns delay_min_ns gclk_after_reset_v gclk_max_reset_v reset_delay_ns idd_ua meas_failures
.endc
.end
