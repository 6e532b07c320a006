* -----------------------------------------------------------------------------
* kedro_clkgen.spice  Non-overlapping phases with tapered plate drivers
* -----------------------------------------------------------------------------
* Each phase may rise only once the other has been seen low at its own plate
* node, so the phases never overlap whatever the driver delays.

.subckt kedro_clkgen VDD VSS GCLK PH1 PH2

* input buffer
xi0n  GB   GCLK  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p  GB   GCLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xi1n  G    GB    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xi1p  G    GB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ============================================================================
* PH1 side
* ============================================================================

* gate: G high and PH2 seen low
* The plate sense input is on top. It falls fast while G is low, and on the
* bottom device it kicked the stack node 0.2 V below ground.
xn1p1 N1   G     VDD  VDD  sky130_fd_pr__pfet_01v8  w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xn1p2 N1   F2    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xn1n1 N1   F2    S1   VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xn1n2 S1   G     VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* taper into the plates
* Four per stage (inverter delay table, 0.055 ns at fan-out 4, tt). The
* plates swing freely until the stage switches conduct, and then load the
* driver with 41 pF. The pull-down is strong so the falling plate leaves the
* both-low gap quickly. The pull-up is kept weak (about 60 Ohm, 180 Ohm for
* each stage) so the rising node follows its switch instead of overshooting
* OUT. Open loop at tt this held the PMOS source junction to 0.15 V, against
* 0.33 V with a pull-up of 80 by 5 um.
xa1n  X1   N1    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 m=2  ad=1.16 as=1.16 pd=8.58  ps=8.58
xa1p  X1   N1    VDD  VDD  sky130_fd_pr__pfet_01v8  w=4   l=0.15 m=6  ad=1.16 as=1.16 pd=8.58  ps=8.58
xa2n  Y1   X1    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 m=8  ad=1.16 as=1.16 pd=8.58  ps=8.58
xa2p  Y1   X1    VDD  VDD  sky130_fd_pr__pfet_01v8  w=5   l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa3n  PH1  Y1    VSS  VSS  sky130_fd_pr__nfet_01v8  w=5   l=0.15 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa3p  PH1  Y1    VDD  VDD  sky130_fd_pr__pfet_01v8  w=5   l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* plate sense, high once PH1 is low
* The first inverter is skewed low by its long PMOS, so the other phase starts
* only once this plate is well down. It drives only a small inverter, because
* the nodes that follow are kicked by the NAND's output, and a weak skewed
* stage there let its node rise 0.5 V past VDD at fast_hot. The PMOS gate
* capacitor holds the 0.1 ns plate edge's kick through the inverter to
* 0.05 V, against 0.15 V below ground without it.
xf1n  F1A  PH1   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf1p  F1A  PH1   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1   VDD  F1A   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
xg1n  F1B  F1A   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1p  F1B  F1A   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xh1n  F1   F1B   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xh1p  F1   F1B   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ============================================================================
* PH2 side
* ============================================================================

* gate: G low and PH1 seen low
xn2p1 N2   GB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xn2p2 N2   F1    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xn2n1 N2   F1    S2   VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xn2n2 S2   GB    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* taper
xb1n  X2   N2    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 m=2  ad=1.16 as=1.16 pd=8.58  ps=8.58
xb1p  X2   N2    VDD  VDD  sky130_fd_pr__pfet_01v8  w=4   l=0.15 m=6  ad=1.16 as=1.16 pd=8.58  ps=8.58
xb2n  Y2   X2    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 m=8  ad=1.16 as=1.16 pd=8.58  ps=8.58
xb2p  Y2   X2    VDD  VDD  sky130_fd_pr__pfet_01v8  w=5   l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb3n  PH2  Y2    VSS  VSS  sky130_fd_pr__nfet_01v8  w=5   l=0.15 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb3p  PH2  Y2    VDD  VDD  sky130_fd_pr__pfet_01v8  w=5   l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* plate sense
xf2n  F2A  PH2   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf2p  F2A  PH2   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2   VDD  F2A   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
xg2n  F2B  F2A   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2p  F2B  F2A   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xh2n  F2   F2B   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xh2p  F2   F2B   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends kedro_clkgen
