KEDRO pulse-skip gate, edge patterns and hold at 1 MHz
* -----------------------------------------------------------------------------
* skip.sp  Pulse-skip gate toggles, pulse widths and hold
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

* EN low at power-up, from 12.301 to 13.751 us over three CLK edges, and
* from 18.201 to 18.401 us between two edges
ven    ENS   0  pwl(0 0  200n 0  202n {vdd}  12300n {vdd}  12302n 0  13750n 0  13752n {vdd}
+                   18200n {vdd}  18202n 0  18400n 0  18402n {vdd})
ren    ENS   EN  1k
cen    EN    0  10f

* REQ pattern. CLK edges (50%) lie at 501 ns + k * 500 ns, rising for even k.
* GCLK toggles at the 27 passed CLK edges. GCLK2 toggles only where the three
* edges before also passed, at k = 9 to 13, 30, 35 and 39. EN falls twice
* while both gated clocks are high, the second time with chain 2 joined, and
* neither fall nor the CLK edges while EN is low may move them. Each burst
* after EN rises must wait for its fourth edge before GCLK2 toggles. The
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
*   24 to 26   high while EN is low, held                    high
*   27 to 30   high, GCLK2 joins at k = 30                   high
*   31         low, skipped                                  high
*   32 to 35   high, GCLK2 joins at k = 35                   high
*   36 to 39   high, GCLK2 joins at k = 39 after EN's pulse  high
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
+                 12250n 0    12251n {vdd}  15750n {vdd}  15751n 0
+                 16250n 0    16251n {vdd}  20250n {vdd}  20251n 0)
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
* Power-up
* ============================================================================

* The run starts with uic, with CLK and EN low.
.include $ROOT/benches/blocks/skip_power_up.spice

* The supplies start at their level as well. Otherwise uic counts them as 0 V
* when it charges the capacitors, and the extracted wiring to VDD kicks every
* node that starts high towards twice the supply at the first step, which the
* fast_hot run of the extracted cell cannot take.
.ic v(VDD)={vdd} v(VDDL)={vdd}

* ============================================================================
* Run and figures
* ============================================================================

* tight truncation error, see the note in kedro_skip.spice
* Gear integration, as in the whole-pump decks, because the trapezoidal rule
* failed to take the first step from the uic start at fast_hot.
.option chgtol=1e-16 trtol=1 method=gear

.control
set num_threads=1
save v(VDD) v(GCLK) v(GCLK2) v(CLK) v(EN) i(vdd)
save v(xskip.cd1) v(xskip.cd2) v(xskip.ckb) v(xskip.ck) v(xskip.ps) v(xskip.pumpb) v(xskip.pump) v(xskip.enb)
save v(xskip.gn) v(xskip.d) v(xskip.lx) v(xskip.ly) v(xskip.lk) v(xskip.hx) v(xskip.hy) v(xskip.hk) v(xskip.m)
save v(xskip.sp) v(xskip.sn) v(xskip.gclkb)
save v(xskip.qlx) v(xskip.qly) v(xskip.qhx) v(xskip.qhy) v(xskip.qm) v(xskip.qb) v(xskip.qa)
save v(xskip.t) v(xskip.tb) v(xskip.ta)
save v(xskip.rlx) v(xskip.rly) v(xskip.rhx) v(xskip.rhy) v(xskip.rm) v(xskip.rb) v(xskip.ra) v(xskip.sc)
save v(xskip.slx) v(xskip.sly) v(xskip.shx) v(xskip.shy) v(xskip.sm) v(xskip.sb) v(xskip.sa)
save v(xskip.qr) v(xskip.qrb) v(xskip.qra) v(xskip.and) v(xskip.ab) v(xskip.aa)
save v(xskip.g2n) v(xskip.e2) v(xskip.d2) v(xskip.l2x) v(xskip.l2y) v(xskip.l2k) v(xskip.h2x) v(xskip.h2y) v(xskip.h2k)
save v(xskip.m2) v(xskip.sp2) v(xskip.sn2) v(xskip.gclk2b)
tran 0.1n 20.6u 0 5n uic

let supply = v(VDD)[0]
let half = supply / 2
let failures = 0

* logic nodes, then the Schmitt stack nodes, which sit a threshold from a rail
set nodes = ( xskip.cd2 xskip.ps xskip.enb xskip.gn xskip.d xskip.lx xskip.ly xskip.hx xskip.hy xskip.m xskip.gclkb GCLK )
set nodes = ( $nodes xskip.qlx xskip.qly xskip.qhx xskip.qhy xskip.qm xskip.qb xskip.qa xskip.t xskip.tb xskip.ta )
set nodes = ( $nodes xskip.rlx xskip.rly xskip.rhx xskip.rhy xskip.rm xskip.rb xskip.ra xskip.sc )
set nodes = ( $nodes xskip.slx xskip.sly xskip.shx xskip.shy xskip.sm xskip.sb xskip.sa )
set nodes = ( $nodes xskip.qr xskip.qrb xskip.qra xskip.and xskip.ab xskip.aa )
set nodes = ( $nodes xskip.g2n xskip.e2 xskip.d2 xskip.l2x xskip.l2y xskip.h2x xskip.h2y xskip.m2 xskip.gclk2b GCLK2 )
set stacks = ( xskip.sp xskip.sn xskip.sp2 xskip.sn2 )

* power-up, EN low until 200 ns
* The first nanosecond is left out, because the uic start shares charge
* between nodes set to VDD and to 0 V and lifts GCLK briefly. A flip there
* still shows in the toggle count.
let gclk_init_v = -100
let gclk2_init_v = -100
meas tran gclk_init_v max v(GCLK) from=1n to=200n > /dev/null
meas tran gclk2_init_v max v(GCLK2) from=1n to=200n > /dev/null
if gclk_init_v < -10
  let failures = failures + 1
end
if gclk2_init_v < -10
  let failures = failures + 1
end
let midrail = 0
foreach node $nodes
  let level = -100
  meas tran level find v($node) at=190n > /dev/null
  if level < -10
    let failures = failures + 1
  end
  if level > 0.2 * supply
    if level < 0.8 * supply
      let midrail = midrail + 1
    end
  end
end
let init_midrail_nodes = midrail

* node peaks after power-up against the rating, printed as a table
* The rating is given at fast_hot. The slower edges at slow_cold take CD2,
* QRB, QRA and SA to about -0.075 V.
let peak_max = -100
let peak_min = 100
let outside = 0
echo node peak_v trough_v
foreach node $nodes $stacks
  let peak = -100
  let trough = 100
  meas tran peak max v($node) from=100n to=20.6u > /dev/null
  meas tran trough min v($node) from=100n to=20.6u > /dev/null
  if peak < -10
    let failures = failures + 1
  end
  if trough > 10
    let failures = failures + 1
  end
  if peak > peak_max
    let peak_max = peak
  end
  if trough < peak_min
    let peak_min = trough
  end
  if peak > 2.05
    let outside = outside + 1
  end
  if trough < -0.07
    let outside = outside + 1
  end
  echo $node "$&peak" "$&trough"
end
let node_peak_v = peak_max
let node_trough_v = peak_min
let nodes_outside_rating = outside

* toggle counts, whole run and between EN's edges
let tv = time
let high = v(GCLK) gt half
let points = length(high)
let change = abs(high[1,points - 1] - high[0,points - 2])
let high2 = v(GCLK2) gt half
let change2 = abs(high2[1,points - 1] - high2[0,points - 2])
let after = tv[1,points - 1]
let toggles = floor(mean(change) * length(change) + 0.5)
let toggles2 = floor(mean(change2) * length(change2) + 0.5)
let toggles_expected = 27
let toggles2_expected = 8
let bounds = vector(6)
let bounds[0] = 0
let bounds[1] = 12301n
let bounds[2] = 13751n
let bounds[3] = 18201n
let bounds[4] = 18401n
let bounds[5] = 20.6u
let expected = vector(5)
let expected[0] = 15
let expected[1] = 0
let expected[2] = 8
let expected[3] = 0
let expected[4] = 4
let expected2 = vector(5)
let expected2[0] = 5
let expected2[1] = 0
let expected2[2] = 2
let expected2[3] = 0
let expected2[4] = 1
let toggle_errors = 0
let hold_toggles = 0
let hold_toggles2 = 0
let segment = 0
while segment < 5
  let inside = (after gt bounds[segment]) * (after le bounds[segment + 1])
  let count = floor(mean(change * inside) * length(change) + 0.5)
  let count2 = floor(mean(change2 * inside) * length(change2) + 0.5)
  let toggle_errors = toggle_errors + abs(count - expected[segment]) + abs(count2 - expected2[segment])
  if expected[segment] eq 0
    let hold_toggles = hold_toggles + count
    let hold_toggles2 = hold_toggles2 + count2
  end
  let segment = segment + 1
end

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

* held levels while EN is low, both gated clocks high
let gclk_held_v = -100
let gclk2_held_v = -100
meas tran gclk_held_v find v(GCLK) at=12351n > /dev/null
meas tran gclk2_held_v find v(GCLK2) at=12351n > /dev/null
let gclk_held_min_v = -100
let gclk2_held_min_v = -100
let second = -100
let second2 = -100
meas tran gclk_held_min_v min v(GCLK) from=12301n to=13751n > /dev/null
meas tran gclk2_held_min_v min v(GCLK2) from=12301n to=13751n > /dev/null
meas tran second min v(GCLK) from=18201n to=18401n > /dev/null
meas tran second2 min v(GCLK2) from=18201n to=18401n > /dev/null
foreach figure gclk_held_v gclk2_held_v gclk_held_min_v gclk2_held_min_v second second2
  if $figure < -10
    let failures = failures + 1
  end
end
if second < gclk_held_min_v
  let gclk_held_min_v = second
end
if second2 < gclk2_held_min_v
  let gclk2_held_min_v = second2
end

* supply
let idd_avg = 100
meas tran idd_avg avg i(vdd) from=0 to=20.6u > /dev/null
if idd_avg > 10
  let failures = failures + 1
end
let idd_ua = -idd_avg * 1e6

let meas_failures = failures
print gclk_init_v gclk2_init_v init_midrail_nodes node_peak_v node_trough_v nodes_outside_rating
print toggles toggles_expected clocked_toggles toggles2 toggles2_expected hold_toggles hold_toggles2 toggle_errors
print gclk_min_pulse_ns delay_ns delay_min_ns gclk2_min_pulse_ns delay2_ns
print gclk_held_v gclk_held_min_v gclk2_held_v gclk2_held_min_v idd_ua meas_failures
.endc
.end
