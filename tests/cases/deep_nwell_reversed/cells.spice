* -----------------------------------------------------------------------------
* cells.spice  deep n-well cases, well subcircuit before the stages
* -----------------------------------------------------------------------------

.subckt wells_hv DNW vss
xddn vss DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=100e-12 perim=40e-6
.ends wells_hv

.subckt stage_hv in out clk
xmp1 out a a out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
xmn1 a clk in pw sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends stage_hv

.subckt stage in out clk
xmp1 out a a out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
xmn1 a clk in pw sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends stage

.subckt kedro_hv vdd out en
xwell2 out 0 wells_hv
xstage3 vdd hi en stage
xstage2 mid out en stage_hv
xstage1 vdd mid en stage
.ends kedro_hv
