* -----------------------------------------------------------------------------
* kedro_stage_hv.spice  Last stage of the 6 V chain, n-well in deep n-well
* -----------------------------------------------------------------------------
* The devices and sizes are those of kedro_stage. Only the wells differ: one
* deep n-well at OUT holds both the NMOS pocket and the PMOS n-well, so no
* n-well meets the substrate at 6 V, and no grounded bar runs between them.
* The junctions and bipolars are in kedro_wells_stage_hv, whose DNW port
* declares the deep n-well to the stress measure.

.subckt kedro_stage_hv IN OUT PH1 PH2 A B PW VSS

* pump capacitors
* as kedro_stage, 6.75 pF each as four units of 28.9 x 28.9 um
xca  A  PH1  sky130_fd_pr__cap_mim_m3_1  w=28.9 l=28.9 m=4
xcb  B  PH2  sky130_fd_pr__cap_mim_m3_1  w=28.9 l=28.9 m=4

* recharge switches
xmna  A  B  IN  PW  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5      ad=4    as=2    pd=20.8  ps=10.4
xmnb  B  A  IN  PW  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5      ad=4    as=2    pd=20.8  ps=10.4

* p-well switches
xmwa  A  B  PW  PW  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5      ad=1.6  as=1.6  pd=8.8   ps=8.8
xmwb  B  A  PW  PW  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=0.5      ad=1.6  as=1.6  pd=8.8   ps=8.8

* p-well coupling to the plates
xcpa  PW  PH1  sky130_fd_pr__cap_mim_m3_1  w=20 l=2.35
xcpb  PW  PH2  sky130_fd_pr__cap_mim_m3_1  w=20 l=2.35

* transfer switches, n-well at OUT inside the deep n-well
xmpa  A  B  OUT  OUT  sky130_fd_pr__pfet_g5v0d10v5  w=30 l=0.5 m=2 ad=6    as=9    pd=30.4  ps=45.6
xmpb  B  A  OUT  OUT  sky130_fd_pr__pfet_g5v0d10v5  w=30 l=0.5 m=2 ad=6    as=9    pd=30.4  ps=45.6

.ends kedro_stage_hv
