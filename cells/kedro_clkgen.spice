* -----------------------------------------------------------------------------
* kedro_clkgen.spice  Non-overlapping phases with split plate drivers
* -----------------------------------------------------------------------------
* Each plate driver is enabled by a NOR of its own clock release and the other
* plate, so a phase starts to rise only once the other plate is below the NOR
* threshold (0.43 to 0.47 VDD at every corner), whatever the driver delays. The
* plate drives the NOR directly, which leaves no weak sense node for the gate
* edges to kick. Delays below are from the inverter delay tables at tt (0.055
* ns at fan-out 4), with fan-out taken as gate width driven over gate width.

.subckt kedro_clkgen VDD VSS GCLK PH1 PH2

* ============================================================================
* Clock buffer
* ============================================================================

* input and one release for each phase (RL1 high holds PH1 low)
* High-threshold PMOS here, because these edges come before the plate edges and
* set no gap.
xi0n   GB    GCLK  VSS  VSS  sky130_fd_pr__nfet_01v8         w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p   GB    GCLK  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n   G     GB    VSS  VSS  sky130_fd_pr__nfet_01v8         w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p   G     GB    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1n   RL1   G     VSS  VSS  sky130_fd_pr__nfet_01v8         w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1p   RL1   G     VDD  VDD  sky130_fd_pr__pfet_01v8_hvt     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2n   RL2   GB    VSS  VSS  sky130_fd_pr__nfet_01v8         w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2p   RL2   GB    VDD  VDD  sky130_fd_pr__pfet_01v8_hvt     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* PH1 driver
* ============================================================================

* enable: RL1 low and PH2 low
* The plate input is next to the output, so the stack node drains to about
* one threshold through it before that plate rises and kicks it upward.
xe1p1  M1    RL1   VDD  VDD  sky130_fd_pr__pfet_01v8         w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xe1p2  X1    PH2   M1   VDD  sky130_fd_pr__pfet_01v8         w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xe1n1  X1    PH2   VSS  VSS  sky130_fd_pr__nfet_01v8         w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xe1n2  X1    RL1   VSS  VSS  sky130_fd_pr__nfet_01v8         w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drivers, one for each output device
* Fan-out 3 into the pull-up and 6 into the pull-down. The pull-down gate
* rises on 3 um only, which slows the falling plate so that the held plate can
* absorb the kick. With 12 um the falling edge, coupled through the stage
* switches and p-wells, pulled the held plate 80 mV below ground at fast_hot.
* The pull-up gate falls on 5 um, so the pull-up takes the held plate as its
* pull-down lets go, while the stages still pull it below ground, most on the
* first edges after EN.
xu1n   UP1   X1    VSS  VSS  sky130_fd_pr__nfet_01v8         w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1p   UP1   X1    VDD  VDD  sky130_fd_pr__pfet_01v8         w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd1n   DN1   X1    VSS  VSS  sky130_fd_pr__nfet_01v8         w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd1p   DN1   X1    VDD  VDD  sky130_fd_pr__pfet_01v8         w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* plate driver
* Three plates of 6.75 pF and the 40 fF bus. The pull-down is sized to hold
* its plate while the other one falls: each falling plate kicks the held one
* through the stage switches and p-well capacitors, and at fast_hot 65 um let
* it dip 98 mV below ground, which put 2.12 V across the pull-up's gate and
* drain. Its gate is most of the driver's switched charge, so it is no wider
* than that allows: each 16 um finger less saves about 0.1 uA of supply at
* tt. The pull-up, about 120 Ohm or 360 Ohm for each stage, holds the PMOS
* drains within 0.39 V of OUT at fast_hot. Regular PMOS at minimum length,
* because a high-threshold one raised the backward charge from 6.9 to 9.1 %
* at fast_hot, and one 0.18 um long cost 0.11 points of PCE at tt.
* Both are drawn as a few wide fingers, six of 16 um and three of 10 um.
xo1n   PH1   DN1   VSS  VSS  sky130_fd_pr__nfet_01v8         w=16   l=0.15 m=6  ad=4.64 as=4.64 pd=32.58 ps=32.58
xo1p   PH1   UP1   VDD  VDD  sky130_fd_pr__pfet_01v8         w=10   l=0.15 m=3  ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* PH2 driver
* ============================================================================

* enable
xe2p1  M2    RL2   VDD  VDD  sky130_fd_pr__pfet_01v8         w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xe2p2  X2    PH1   M2   VDD  sky130_fd_pr__pfet_01v8         w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xe2n1  X2    PH1   VSS  VSS  sky130_fd_pr__nfet_01v8         w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xe2n2  X2    RL2   VSS  VSS  sky130_fd_pr__nfet_01v8         w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drivers
xu2n   UP2   X2    VSS  VSS  sky130_fd_pr__nfet_01v8         w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2p   UP2   X2    VDD  VDD  sky130_fd_pr__pfet_01v8         w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2n   DN2   X2    VSS  VSS  sky130_fd_pr__nfet_01v8         w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd2p   DN2   X2    VDD  VDD  sky130_fd_pr__pfet_01v8         w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* plate driver
xo2n   PH2   DN2   VSS  VSS  sky130_fd_pr__nfet_01v8         w=16   l=0.15 m=6  ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2p   PH2   UP2   VDD  VDD  sky130_fd_pr__pfet_01v8         w=10   l=0.15 m=3  ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends kedro_clkgen
