* -----------------------------------------------------------------------------
* kedro_stage.spice  Cross-coupled charge-transfer stage
* -----------------------------------------------------------------------------
* The NMOS pair sits in its own deep n-well pocket with the p-well at IN, so the
* upper stages see no body effect. The PMOS pair has its n-well at OUT. The
* pocket's junctions and parasitic bipolars are in kedro_wells_stage, and the
* grounded p-tap ring between the wells is the VSS port.

.subckt kedro_stage IN OUT PH1 PH2 A B VSS

* pump capacitors
* 13.5 pF each at 2 fF/um2 nominal: the slow-switching output resistance
* 3/(2 f C) = 111 kOhm carries 10.25 uA at slow_cold, and the step per
* transfer stays near 115 mV at fast_hot on the 100 pF reservoir.
xca  A  PH1  sky130_fd_pr__cap_mim_m3_1  w=82 l=82
xcb  B  PH2  sky130_fd_pr__cap_mim_m3_1  w=82 l=82

* recharge switches, p-well at IN
* 5 V devices because the gate sees VDD plus the stage excess against the
* diffusion. W 20 um gives 1.0 kOhm at 1.1 V drive, slow_cold
* (ron table, nfet_g5v0d10v5, 20 kOhm um at VGS 1.1 V).
xmna  A  B  IN  IN  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 m=2  ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb  B  A  IN  IN  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 m=2  ad=2.9 as=2.9 pd=20.58 ps=20.58

* transfer switches, n-well at OUT
* The 5 V PMOS threshold is near 1.1 V at slow_cold, so the end-of-transfer
* drive is close to threshold there. W 120 um keeps the switch near 0.5 kOhm
* once the drive passes 1.3 V (ron table, pfet_g5v0d10v5, 133 kOhm um at
* 1.2 V and 56 kOhm um at 1.3 V, slow_cold) at a top-plate load of about 2%.
xmpa  A  B  OUT  OUT  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb  B  A  OUT  OUT  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends kedro_stage
