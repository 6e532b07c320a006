* -----------------------------------------------------------------------------
* kedro_stage.spice  Cross-coupled charge-transfer stage, one half chain
* -----------------------------------------------------------------------------
* The NMOS pair sits in its own deep n-well pocket, whose p-well PW follows the
* lower pumped node. The deep n-well and the PMOS n-well are at OUT. The
* pocket's junctions and parasitic bipolars are in kedro_wells_stage, and the
* grounded p-tap ring between the wells is the VSS port.

.subckt kedro_stage IN OUT PH1 PH2 A B PW VSS

* pump capacitors
* 6.75 pF each, half of the 13.5 pF that carries 10.25 uA at the weak end,
* because two chains run in parallel and the second only joins long bursts.
* Each is drawn as four units of 28.9 x 28.9 um, which with their longer edge
* match one 58 x 58 um plate within 0.6 % at every MIM corner.
xca  A  PH1  sky130_fd_pr__cap_mim_m3_1  w=28.9 l=28.9 m=4
xcb  B  PH2  sky130_fd_pr__cap_mim_m3_1  w=28.9 l=28.9 m=4

* recharge switches
* 5 V devices because the gate sees VDD plus the stage excess against the
* diffusion. W 10 um gives 2 kOhm at 1.1 V drive, slow_cold (ron table,
* nfet_g5v0d10v5, 20 kOhm um at VGS 1.1 V), the same time constant as the
* full chain.
xmna  A  B  IN  PW  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5      ad=4    as=2    pd=20.8  ps=10.4
xmnb  B  A  IN  PW  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5      ad=4    as=2    pd=20.8  ps=10.4

* p-well switches
* Each ties PW to the node that is low while the other is high. In the
* both-low gap the falling node drops below PW before the other node is a
* threshold above it, so PW follows only through the junction. W 4 um brings
* PW down sooner once the switch turns on (stage 3 at fast_hot 0.50 -> 0.43 V).
xmwa  A  B  PW  PW  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5      ad=1.6  as=1.6  pd=8.8   ps=8.8
xmwb  B  A  PW  PW  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5      ad=1.6  as=1.6  pd=8.8   ps=8.8

* p-well coupling to the plates
* The falling plate pulls PW down by about 0.6 V through the gap, where no
* switch holds it, and the rising plate returns it. 0.1 pF each against about
* 0.1 pF of p-well junction.
xcpa  PW  PH1  sky130_fd_pr__cap_mim_m3_1  w=20 l=2.35
xcpb  PW  PH2  sky130_fd_pr__cap_mim_m3_1  w=20 l=2.35

* transfer switches, n-well at OUT
* The 5 V PMOS threshold is near 1.1 V at slow_cold, so the end-of-transfer
* drive is close to threshold there. W 60 um keeps the switch near 1 kOhm
* once the drive passes 1.3 V (ron table, pfet_g5v0d10v5, 56 kOhm um at
* 1.3 V, slow_cold). Each is drawn as two fingers of 30 um that share their
* drain, and the middle OUT source is shared with the twin, so the areas and
* perimeters below are per finger and the source's exceed the drain's.
xmpa  A  B  OUT  OUT  sky130_fd_pr__pfet_g5v0d10v5  w=30 l=0.5 m=2 ad=6    as=9    pd=30.4  ps=45.6
xmpb  B  A  OUT  OUT  sky130_fd_pr__pfet_g5v0d10v5  w=30 l=0.5 m=2 ad=6    as=9    pd=30.4  ps=45.6

.ends kedro_stage
