* -----------------------------------------------------------------------------
* kedro_skip.spice  Double-edge pulse-skip gate for two pump chains
* -----------------------------------------------------------------------------
* Five double-edge flip-flops, each two latches of opposite transparency and
* a multiplexer on the buffered clock, hold GCLK, GCLK before the last CLK
* edge, whether GCLK toggled at the two edges before that, and GCLK2. Chain
* 2 counts GCLK's own toggles, so only the GCLK latches decide what REQ was
* at earlier edges. EN low sets the storage node of every latch high, which
* clears every output.
*
* Each latch stores on its input node, which a weak inverter drives at all
* times and the input transmission gate overpowers while the latch is open.
* A latch closed by a clocked feedback gate left that node floating during
* the clock edge, and feedthrough lifted it 0.13 V above VDD at fast_hot.
*
* Every node that its own clock or input edges kicked past a rail at fast_hot
* carries a MOS gate capacitor, drain and source tied to a rail and inverted
* at the level where the node is kicked. The figures beside them come from
* the block with two clock generators and 20 pF phases at fast_hot, where
* VDD is 1.98 V and the rating allows every node -0.07 to 2.05 V. Together
* they add 0.7 ns to the CLK to GCLK delay at slow_cold.
*
* Every latch node is driven at all times, so whole-pump decks hold their
* state at the default chgtol (all 73 GCLK edges of a 70 us regulation run
* at tt within 2.1 ns of a CLK edge). With the floating nodes of the first
* design they needed chgtol=1e-16.

.subckt kedro_skip VDD VSS CLK EN REQ GCLK GCLK2

* ============================================================================
* Clock, enable and request
* ============================================================================

* Unit gates (nfet 0.42/0.15, pfet 1.0/0.15) are the inverter of the delay
* tables, 0.077 ns at fan-out 4 in the slow_cold table. The latch gates use
* the hvt PMOS at the unit width against leakage at fast_hot.
* The request path keeps the standard PMOS to hold its setup time short.

* clock delay, two inverters of 0.5 um length
* The delay moves the latches' sampling instant after the request path, so a
* REQ edge 0.5 ns ahead of a CLK edge is seen at that edge in either
* direction. Without it the latches closed before a falling REQ arrived.
xcd1n  CD1    CLK    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1p  CD1    CLK    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcd2n  CD2    CD1    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2p  CD2    CD1    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* CD1's slow edge kicked CD2 to 2.066 and -0.067 V, now 2.039 and -0.052 V.
xccdn  VSS    CD2    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58
xccdp  VDD    CD2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* clock buffer, three units
* CKB drives 11 um of gate and CK 7 um, fan-out 2.6 and 1.6.
xckbn  CKB    CD2    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xckbp  CKB    CD2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
xckn   CK     CKB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xckp   CK     CKB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58

* EN_PUMP = EN and REQ
xpbn1  PUMPB  REQ    PS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbn2  PS     EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbp1  PUMPB  EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpbp2  PUMPB  REQ    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmpn  PUMP   PUMPB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmpp  PUMP   PUMPB  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* PS floats while EN is low, and EN's fall kicked it to -0.113 V, now -0.022 V.
* With EN and REQ swapped in the stack, REQ's fall kicked it to -0.125 V.
xcps   VDD    PS     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* GCLK toggle
* ============================================================================

* next-state select, D = GCLK when EN_PUMP is high, else its inverse GN
* The PMOS is a unit wide, because D writes the latches against their keepers.
* GN comes from its own inverter, because the Schmitt output's stacked pull-up
* wrote the latches too slowly for a REQ edge 0.5 ns ahead of CLK at slow_cold.
xgnn   GN     GCLK   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp   GN     GCLK   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xdgn   D      PUMP   GCLK   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdgp   D      PUMPB  GCLK   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xdbn   D      PUMPB  GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbp   D      PUMP   GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* D, 2.058 V max, now 2.021 V
xcd    VSS    D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is low
* The keeper is a unit inverter behind an always-on long transmission gate
* (nfet 0.42/2, hvt pfet 0.42/1), weak enough that one transmission gate from
* a driven node writes LX at slow_cold. Long keeper devices switched by LY
* coupled LY's edges onto LX, 0.75 V below ground when EN fell at slow_cold.
* The input PMOS is a unit wide because it pulls LX up against the keeper.
* EN low pulls LX high directly rather than through a NOR on LY, whose
* stack node floated in reset and was kicked 0.16 V above VDD as EN fell.
xlin   LX     CKB    D      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlip   LX     CK     D      VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlsp   LX     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlyn   LY     LX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlyp   LY     LX     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlkn   LK     LY     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkp   LK     LY     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlrn   LX     VDD    LK     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlrp   LX     VSS    LK     VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The write gate's clock edges kicked LX to 2.078 V, now 2.030 V.
xclx   VSS    LX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
xhin   HX     CK     D      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip   HX     CKB    D      VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhsp   HX     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhyn   HY     HX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyp   HY     HX     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhkn   HK     HY     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhkp   HK     HY     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhrn   HX     VDD    HK     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhrp   HX     VSS    HK     VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HX, 2.096 V max, now 2.033 V
xchx   VSS    HX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=1.1  ad=0.29   as=0.29   pd=2.58 ps=2.58

* selects the latch that holds, minimum gates
xmln   M      CK     LY     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp   M      CKB    LY     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn   M      CKB    HY     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhp   M      CK     HY     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M, 2.061 V max, now 2.025 V
xcm    VSS    M      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.75 ad=0.145  as=0.145  pd=1.58 ps=1.58

* Schmitt trigger on M
* A latch left metastable by a REQ edge at a CLK edge holds M near a plain
* inverter's threshold, so the hysteresis keeps GCLK at its old level until
* the latch has resolved. Feedback widths set the thresholds, and the gate
* capacitors hold the kick on the stack nodes from M's edge.
* While M crosses the hysteresis zone both stacks are nearly off, so M's edge
* kicked GCLKB to 2.116 and -0.089 V and dragged SP to 2.111 V and SN to
* -0.086 V. The capacitors on GCLKB and the larger stack capacitors give
* 2.029 and -0.038 V on GCLKB, 2.043 V on SP and -0.052 V on SN.
xsp2   SP     M      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsp1   GCLKB  M      SP     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xspf   SP     GCLKB  VSS    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsn2   SN     M      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1   GCLKB  M      SN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnf   SN     GCLKB  VDD    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsn   VDD    SN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=1    ad=0.435  as=0.435  pd=3.58 ps=3.58
xcsp   VSS    SP     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=1.2  ad=0.58   as=0.58   pd=4.58 ps=4.58
xcgbn  VSS    GCLKB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=1.1  ad=0.435  as=0.435  pd=3.58 ps=3.58
xcgbp  VDD    GCLKB  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58

* driver, twice the unit inverter, for 5 fF and the clock generator input
xodn   GCLK   GCLKB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xodp   GCLK   GCLKB  VDD    VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ============================================================================
* GCLK before the previous edge, and whether it toggled there
* ============================================================================

* These latches hold GCLK as it was before the last CLK edge (GP, on QA), and
* T = GP xor GCLK is high when GCLK toggled at that edge. Chain 2 so counts
* GCLK's own toggles. A copy of the GCLK select that sampled REQ on its own
* saw a REQ edge at a CLK edge that the GCLK latches missed; chain 2 then
* joined on GCLK's third toggle and moved a full packet, 189.5 mV of ripple
* in one mismatch run at tt. The GCLK2 select still reads REQ at the current
* edge, so a REQ edge there can give GCLK2 one toggle more or less than GCLK,
* but only once GCLK has toggled at the three edges before.
* The input is GN, which moves four gates after the CLK edge, as D does for
* the GCLK latches, so these latches close before it changes.

* latch transparent while CLK is low
xqlin  QLX    CKB    GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlip  QLX    CK     GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlsp  QLX    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlyn  QLY    QLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlyp  QLY    QLX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlkn  QLK    QLY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlkp  QLK    QLY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlrn  QLX    VDD    QLK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlrp  QLX    VSS    QLK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QLX, 2.085 V max, now 2.034 V
xcqlx  VSS    QLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
xqhin  QHX    CK     GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhip  QHX    CKB    GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhsp  QHX    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhyn  QHY    QHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhyp  QHY    QHX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhkn  QHK    QHY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhkp  QHK    QHY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhrn  QHX    VDD    QHK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhrp  QHX    VSS    QHK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QHX, 2.085 V max, now 2.035 V
xcqhx  VSS    QHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* multiplexer, QM = GP, GCLK before the last edge
xqmln  QM     CK     QLY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqmlp  QM     CKB    QLY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqmhn  QM     CKB    QHY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqmhp  QM     CK     QHY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QM, 2.087 V max, now 2.019 V
xcqm   VSS    QM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.8  ad=0.29   as=0.29   pd=2.58 ps=2.58

* two inverters, so the GCLK2 select changes well after its latches close
xqbn   QB     QM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbp   QB     QM     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqan   QA     QB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqap   QA     QB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* QB and QA, 2.057 and 2.078 V max, now 2.022 V
xcqb   VSS    QB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcqa   VSS    QA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* T = GP xor GCLK: GN passes while GP is high, GCLK while it is low. Both
* inputs are driven nodes, so T never floats; minimum gates, as for M.
xxgn   T      QA     GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxgp   T      QB     GN     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxcn   T      QB     GCLK   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxcp   T      QA     GCLK   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two inverters: TB feeds the next latches, TA the AND
xtbn   TB     T      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp   TB     T      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xtan   TA     TB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap   TA     TB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* T, TB and TA carry gate capacitors of the sizes on QR, QB and QA
xct    VSS    T      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xctb   VSS    TB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcta   VSS    TA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* Toggle two edges back
* ============================================================================

* TB moves at least four gates after the CLK edge (QM, QB, QA or the GCLK
* path, then T and TB), so these latches close before the new value arrives.
* latch transparent while CLK is low
xrlin  RLX    CKB    TB     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlip  RLX    CK     TB     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrlsp  RLX    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrlyn  RLY    RLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlyp  RLY    RLX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrlkn  RLK    RLY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlkp  RLK    RLY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrlrn  RLX    VDD    RLK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlrp  RLX    VSS    RLK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrlx  VSS    RLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
xrhin  RHX    CK     TB     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhip  RHX    CKB    TB     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrhsp  RHX    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrhyn  RHY    RHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhyp  RHY    RHX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrhkn  RHK    RHY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhkp  RHK    RHY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrhrn  RHX    VDD    RHK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhrp  RHX    VSS    RHK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrhx  VSS    RHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* multiplexer, RM high when GCLK toggled two edges back
xrmln  RM     CK     RLY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrmlp  RM     CKB    RLY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrmhn  RM     CKB    RHY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrmhp  RM     CK     RHY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrm   VSS    RM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.8  ad=0.29   as=0.29   pd=2.58 ps=2.58

* two inverters, as after QM
xrbn   RB     RM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp   RB     RM     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xran   RA     RB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrap   RA     RB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcrb   VSS    RB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcra   VSS    RA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* Toggle three edges back
* ============================================================================

* third inverter after RM, so these latches close before the new RM arrives
xscn   SC     RA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscp   SC     RA     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is low
xslin  SLX    CKB    SC     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslip  SLX    CK     SC     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xslsp  SLX    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xslyn  SLY    SLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslyp  SLY    SLX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xslkn  SLK    SLY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslkp  SLK    SLY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xslrn  SLX    VDD    SLK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslrp  SLX    VSS    SLK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcslx  VSS    SLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
xshin  SHX    CK     SC     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xship  SHX    CKB    SC     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xshsp  SHX    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xshyn  SHY    SHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshyp  SHY    SHX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xshkn  SHK    SHY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshkp  SHK    SHY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xshrn  SHX    VDD    SHK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrp  SHX    VSS    SHK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcshx  VSS    SHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* multiplexer, SM high when GCLK toggled three edges back
xsmln  SM     CK     SLY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmlp  SM     CKB    SLY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmhn  SM     CKB    SHY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmhp  SM     CK     SHY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsm   VSS    SM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.8  ad=0.29   as=0.29   pd=2.58 ps=2.58

* two inverters, as after QM
xsbn   SB     SM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp   SB     SM     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsan   SA     SB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap   SA     SB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcsb   VSS    SB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcsa   VSS    SA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* GCLK2 toggle
* ============================================================================

* GCLK toggled at each of the last three edges, AND = T and RM and SM,
* buffered
* Each transmission gate passes its input while its select is high and an
* NMOS holds its output low otherwise, so no stack node floats. The select
* below then writes the latches through two gates, as for GCLK. A third gate
* in series wrote them too weakly against their keepers at slow_cold.
x1gn   QR     RA     TA     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1gp   QR     RB     TA     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x1ln   QR     RB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1bn   QRB    QR     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1bp   QRB    QR     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x1an   QRA    QRB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1ap   QRA    QRB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcqr   VSS    QR     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcqrb  VSS    QRB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcqra  VSS    QRA    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xandgn AND    SA     QRA    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandgp AND    SB     QRA    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xandln AND    SB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xabn   AB     AND    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xabp   AB     AND    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xaan   AA     AB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaap   AA     AB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcand  VSS    AND    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcab   VSS    AB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcaa   VSS    AA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* next-state select, D2 = GCLK2 when EN_PUMP is high now and GCLK toggled
* at each of the last three edges, else its inverse G2N
* Chain 2 joins only from the fourth edge of a burst, so a burst of up to
* three edges moves half packets. Joining on the third edge let a burst that
* two half packets left just short of the upper trip end with a full packet,
* 161 mV of ripple at tt.
xg2nn  G2N    GCLK2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2np  G2N    GCLK2  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xe2gn  E2     AA     GCLK2  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2gp  E2     AB     GCLK2  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xe2bn  E2     AB     G2N    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2bp  E2     AA     G2N    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xd2gn  D2     PUMP   E2     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2gp  D2     PUMPB  E2     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xd2bn  D2     PUMPB  G2N    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2bp  D2     PUMP   G2N    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* E2 and D2, 2.070 and 2.068 V max, now 2.026 and 2.024 V
xce2   VSS    E2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcd2   VSS    D2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is low
x2lin  L2X    CKB    D2     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lip  L2X    CK     D2     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lsp  L2X    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lyn  L2Y    L2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lyp  L2Y    L2X    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lkn  L2K    L2Y    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lkp  L2K    L2Y    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lrn  L2X    VDD    L2K    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lrp  L2X    VSS    L2K    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* L2X, 2.081 V max, now 2.031 V
xcl2x  VSS    L2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
x2hin  H2X    CK     D2     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hip  H2X    CKB    D2     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hsp  H2X    EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hyn  H2Y    H2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hyp  H2Y    H2X    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hkn  H2K    H2Y    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hkp  H2K    H2Y    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hrn  H2X    VDD    H2K    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hrp  H2X    VSS    H2K    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* H2X, 2.103 V max, now 2.035 V
xch2x  VSS    H2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=1.1  ad=0.29   as=0.29   pd=2.58 ps=2.58

* multiplexer
x2mln  M2     CK     L2Y    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2mlp  M2     CKB    L2Y    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2mhn  M2     CKB    H2Y    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2mhp  M2     CK     H2Y    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2, 2.064 V max, now 2.027 V
xcm2   VSS    M2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.75 ad=0.145  as=0.145  pd=1.58 ps=1.58

* Schmitt trigger on M2, as on M
x2sp2  SP2    M2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2sp1  GCLK2B M2     SP2    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2spf  SP2    GCLK2B VSS    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2sn2  SN2    M2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2sn1  GCLK2B M2     SN2    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2snf  SN2    GCLK2B VDD    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2csn  VDD    SN2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=1    ad=0.435  as=0.435  pd=3.58 ps=3.58
x2csp  VSS    SP2    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=1.2  ad=0.58   as=0.58   pd=4.58 ps=4.58
x2cgbn VSS    GCLK2B VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=1.1  ad=0.435  as=0.435  pd=3.58 ps=3.58
x2cgbp VDD    GCLK2B VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58

* driver
x2odn  GCLK2  GCLK2B VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2odp  GCLK2  GCLK2B VDD    VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends kedro_skip
