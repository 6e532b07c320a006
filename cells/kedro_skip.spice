* -----------------------------------------------------------------------------
* kedro_skip.spice  Double-edge pulse-skip gate
* -----------------------------------------------------------------------------
* Two latches of opposite transparency and a multiplexer on the buffered clock
* form a double-edge flip-flop that toggles GCLK when EN_PUMP is high. EN low
* clears both latch outputs through their NOR gates, which sets every node.
*
* Decks that contain this cell need `.option trtol=1 chgtol=1e-16`. With the
* defaults ngspice steps across a clock edge in one step, because every node
* here holds less charge than chgtol, and the latches then lose their state.

.subckt kedro_skip VDD VSS CLK EN REQ GCLK

* ============================================================================
* Clock, enable and request
* ============================================================================

* Unit gates (nfet 0.42/0.15, pfet 1.0/0.15) are the inverter of the delay
* tables, 0.077 ns at fan-out 4 in the slow_cold table, ample for 1 MHz.

* clock buffer
xckbn  CKB    CLK    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckbp  CKB    CLK    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xckn   CK     CKB    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckp   CK     CKB    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* reset
xrstn  RST    EN     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp  RST    EN     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* EN_PUMP = EN and REQ
xpbn1  PUMPB  REQ    PS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbn2  PS     EN     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbp1  PUMPB  EN     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpbp2  PUMPB  REQ    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpmpn  PUMP   PUMPB  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmpp  PUMP   PUMPB  VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* next-state select, D = GCLK when EN_PUMP is high, else GCLKB
* Minimum transmission gates, because D only has to settle within half a period.
xdgn   D      PUMP   GCLK   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdgp   D      PUMPB  GCLK   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbn   D      PUMPB  GCLKB  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbp   D      PUMP   GCLKB  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Latch transparent while CLK is low
* ============================================================================

* input gate, minimum
xlin   LX     CKB    D      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlip   LX     CK     D      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR with RST
xlnn1  LY     LX     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnn2  LY     RST    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnp1  LN     RST    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlnp2  LY     LX     LN     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* feedback inverter and gate, closed while CLK is high
* A clocked inverter here regenerated faster at slow_cold, but its stack
* nodes floated and were kicked 0.2 V past the rails at fast_hot.
xlfn   LF     LY     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlfp   LF     LY     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlkn   LX     CK     LF     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlkp   LX     CKB    LF     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ============================================================================
* Latch transparent while CLK is high
* ============================================================================

* input gate, minimum
xhin   HX     CK     D      VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip   HX     CKB    D      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR with RST
xhnn1  HY     HX     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnn2  HY     RST    VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnp1  HN     RST    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhnp2  HY     HX     HN     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* feedback inverter and gate, closed while CLK is low
xhfn   HF     HY     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhfp   HF     HY     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xhkn   HX     CKB    HF     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhkp   HX     CK     HF     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ============================================================================
* Multiplexer and output
* ============================================================================

* selects the latch that holds, minimum gates
xmln   M      CK     LY     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp   M      CKB    LY     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn   M      CKB    HY     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhp   M      CK     HY     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger on M. A latch left metastable by a REQ edge at a CLK edge
* holds M within 6 mV of a unit inverter's threshold at every corner, so a
* plain inverter here could pass a runt. The hysteresis keeps GCLK at its old
* level until the latch has resolved. Feedback widths set the thresholds:
*
*   corner      low      high     stalled latch
*   tt          0.64 V   1.20 V   0.89 V
*   slow_cold   0.47 V   1.16 V   0.78 V
*   fast_hot    0.75 V   1.30 V   0.98 V
xsp2   SP     M      VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsp1   GCLKB  M      SP     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xspf   SP     GCLKB  VSS    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsn2   SN     M      VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1   GCLKB  M      SN     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnf   SN     GCLKB  VDD    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate capacitors on the stack nodes, inverted where each node is kicked
* (SN near ground, SP near VDD), hold the kick from M's edge to about 0.05 V.
xcsn   VDD    SN     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58
xcsp   VSS    SP     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58

* driver, twice the unit inverter, 20 fF and the clock generator input are
* about nine unit loads
xodn   GCLK   GCLKB  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xodp   GCLK   GCLKB  VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends kedro_skip
