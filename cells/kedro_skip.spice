* -----------------------------------------------------------------------------
* kedro_skip.spice  Double-edge pulse-skip gate for two pump chains
* -----------------------------------------------------------------------------
* Five double-edge flip-flops, each two latches of opposite transparency and
* a multiplexer on the buffered clock, hold GCLK, GCLK before the last CLK
* edge, whether GCLK toggled at the two edges before that, and GCLK2. Chain
* 2 counts GCLK's own toggles, so only the GCLK latches decide what REQ was
* at earlier edges.
*
* EN low holds GCLK and GCLK2 at their present levels and clears the history.
* The GCLK and GCLK2 flip-flops carry no reset, because a gated clock forced
* to a fixed level while it is high would pass one plate edge. Their selects
* hold them instead, since EN_PUMP is low. The latches of GCLK before the
* last edge turn transparent to GCLK, so no toggle is recorded, and the two
* toggle-history flip-flops are set to no toggle. A burst after EN rises
* therefore starts from the held levels, and chain 2 joins from its fourth
* edge. The gated clocks power up at whatever level their latches start in.
* From 0 V with the supply ramp of the start-up decks they come up high, and
* the block decks start them low (benches/blocks/skip_power_up.spice).
*
* Each latch stores on its input node, which a weak inverter drives at all
* times and the input transmission gate overpowers while the latch is open,
* so no storage node floats through a clock edge, where feedthrough would
* lift it past VDD.
*
* Every node that its own clock or input edges would kick past a rail at fast_hot
* carries a MOS gate capacitor, drain and source tied to a rail and inverted
* at the level where the node is kicked. The peaks beside them come from the
* block with two clock generators and 20 pF phases at fast_hot, where VDD is
* 1.98 V and the rating allows every node -0.07 to 2.05 V. Together they add
* 0.7 ns to the CLK to GCLK delay at slow_cold.
*
* Every latch node is driven at all times, so whole-pump decks hold their
* state at the default chgtol (all 73 GCLK edges of a 70 us regulation run
* at tt within 2.1 ns of a CLK edge, before EN held the gated clocks).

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
* direction. Without it the latches close before a falling REQ arrives.
xcd1n  CD1    CLK    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1p  CD1    CLK    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcd2n  CD2    CD1    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2p  CD2    CD1    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* CD2 against CD1's slow edge, 2.039 and -0.052 V peaks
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

* PS is pulled high while EN is low, so it never floats in the hold. EN is
* the lower device, so REQ's edges do not reach PS. The capacitor holds EN's
* fall, which kicks PS below ground before the pull-up turns on, to -0.020 V.
xpsp   PS     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcps   VDD    PS     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58

* EN inverted, for the hold gates of the GCLK history latches
xenbn  ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp  ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* GCLK toggle
* ============================================================================

* next-state select, D = GCLK when EN_PUMP is high, else its inverse GN
* The hold while EN is low comes from this select alone.
* The PMOS is a unit wide, because D writes the latches against their keepers.
* GN comes from its own inverter, because the Schmitt output's stacked pull-up
* writes the latches too slowly for a REQ edge 0.5 ns ahead of CLK at slow_cold.
xgnn   GN     GCLK   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp   GN     GCLK   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xdgn   D      PUMP   GCLK   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdgp   D      PUMPB  GCLK   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xdbn   D      PUMPB  GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbp   D      PUMP   GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* D, 2.021 V peak
xcd    VSS    D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is low
* The keeper is a unit inverter behind an always-on long transmission gate
* (nfet 0.42/2, hvt pfet 0.42/1), weak enough that one transmission gate from
* a driven node writes LX at slow_cold. The gate is never switched by LY,
* whose edges would couple onto LX through long keeper devices.
* The input PMOS is a unit wide because it pulls LX up against the keeper.
xlin   LX     CKB    D      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlip   LX     CK     D      VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlyn   LY     LX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlyp   LY     LX     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlkn   LK     LY     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkp   LK     LY     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlrn   LX     VDD    LK     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlrp   LX     VSS    LK     VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LX against the write gate's clock edges, 2.030 V peak
xclx   VSS    LX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
xhin   HX     CK     D      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip   HX     CKB    D      VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhyn   HY     HX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyp   HY     HX     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhkn   HK     HY     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhkp   HK     HY     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhrn   HX     VDD    HK     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhrp   HX     VSS    HK     VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HX, 2.033 V peak
xchx   VSS    HX     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=1.1  ad=0.29   as=0.29   pd=2.58 ps=2.58

* selects the latch that holds, minimum gates
xmln   M      CK     LY     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp   M      CKB    LY     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn   M      CKB    HY     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhp   M      CK     HY     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M, 2.025 V peak
xcm    VSS    M      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.75 ad=0.145  as=0.145  pd=1.58 ps=1.58

* Schmitt trigger on M
* A latch left metastable by a REQ edge at a CLK edge holds M near a plain
* inverter's threshold, so the hysteresis keeps GCLK at its old level until
* the latch has resolved. Feedback widths set the thresholds, and the gate
* capacitors hold the kick on the stack nodes from M's edge.
* While M crosses the hysteresis zone both stacks are nearly off, so M's edge
* kicks GCLKB and drags the stack nodes SP and SN. The capacitors on GCLKB
* and on the stacks hold GCLKB to 2.029 and -0.038 V, SP to 2.043 V and SN
* to -0.052 V.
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
* GCLK's own toggles, and REQ is sampled once, by the GCLK latches. A REQ
* edge at a CLK edge that those latches miss therefore cannot bring chain 2
* in on GCLK's third toggle. The GCLK2 select still reads REQ at the current
* edge, so a REQ edge there can give GCLK2 one toggle more or less than GCLK,
* but only once GCLK has toggled at the three edges before.
* The input is GN, which moves four gates after the CLK edge, as D does for
* the GCLK latches, so these latches close before it changes.
* While EN is low a second transmission gate, sized as the clocked one, keeps
* both latches open to GN. GP then equals the held GCLK and T stays low, so
* a burst after EN rises starts with no toggle recorded. A reset to a fixed
* level would record a toggle whenever GCLK is held high.

* latch transparent while CLK is low
xqlin  QLX    CKB    GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlip  QLX    CK     GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlen  QLX    ENB    GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlep  QLX    EN     GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlyn  QLY    QLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlyp  QLY    QLX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlkn  QLK    QLY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlkp  QLK    QLY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqlrn  QLX    VDD    QLK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqlrp  QLX    VSS    QLK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QLX, 2.029 V peak
xcqlx  VSS    QLX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
xqhin  QHX    CK     GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhip  QHX    CKB    GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhen  QHX    ENB    GN     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhep  QHX    EN     GN     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhyn  QHY    QHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhyp  QHY    QHX    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhkn  QHK    QHY    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhkp  QHK    QHY    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqhrn  QHX    VDD    QHK    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqhrp  QHX    VSS    QHK    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QHX, 2.035 V peak
xcqhx  VSS    QHX    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* multiplexer, QM = GP, GCLK before the last edge
xqmln  QM     CK     QLY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqmlp  QM     CKB    QLY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqmhn  QM     CKB    QHY    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqmhp  QM     CK     QHY    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QM, 2.019 V peak
xcqm   VSS    QM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.8  ad=0.29   as=0.29   pd=2.58 ps=2.58

* two inverters, so the GCLK2 select changes well after its latches close
xqbn   QB     QM     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbp   QB     QM     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqan   QA     QB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqap   QA     QB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* QB and QA, 2.022 V peak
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

* T and TA carry gate capacitors of the size on QA, TB that on QB
xct    VSS    T      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xctb   VSS    TB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
xcta   VSS    TA     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* Toggle two edges back
* ============================================================================

* TB moves at least four gates after the CLK edge (QM, QB, QA or the GCLK
* path, then T and TB), so these latches close before the new value arrives.
* EN low sets both storage nodes high, so RM records no toggle.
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
* EN low sets both storage nodes high, as for RM.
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
* below then writes the latches through two gates, as for GCLK, because a
* third gate in series writes them too weakly against their keepers at
* slow_cold.
x1gn   QR     RA     TA     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1gp   QR     RB     TA     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x1ln   QR     RB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1bn   QRB    QR     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1bp   QRB    QR     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x1an   QRA    QRB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1ap   QRA    QRB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* QR's capacitor is the longer one against EN's fall, which clears RM while
* TA still holds QR high, 2.038 V peak.
xcqr   VSS    QR     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.8  ad=0.29   as=0.29   pd=2.58 ps=2.58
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
* three edges moves half packets, and a burst that two half packets leave
* just short of the upper trip ends on a third half packet.
* EN low, or a cleared history, leaves both paths on G2N, so GCLK2 holds.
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

* E2 and D2, 2.026 and 2.024 V peaks
xce2   VSS    E2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcd2   VSS    D2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is low
x2lin  L2X    CKB    D2     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lip  L2X    CK     D2     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lyn  L2Y    L2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lyp  L2Y    L2X    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lkn  L2K    L2Y    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lkp  L2K    L2Y    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2lrn  L2X    VDD    L2K    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2lrp  L2X    VSS    L2K    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* L2X, 2.031 V peak
xcl2x  VSS    L2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29   as=0.29   pd=2.58 ps=2.58

* latch transparent while CLK is high
x2hin  H2X    CK     D2     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hip  H2X    CKB    D2     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hyn  H2Y    H2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hyp  H2Y    H2X    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hkn  H2K    H2Y    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hkp  H2K    H2Y    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
x2hrn  H2X    VDD    H2K    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2hrp  H2X    VSS    H2K    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* H2X, 2.035 V peak
xch2x  VSS    H2X    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=1.1  ad=0.29   as=0.29   pd=2.58 ps=2.58

* multiplexer
x2mln  M2     CK     L2Y    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2mlp  M2     CKB    L2Y    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2mhn  M2     CKB    H2Y    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2mhp  M2     CK     H2Y    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2, 2.027 V peak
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
