* -----------------------------------------------------------------------------
* cells.spice  stress case cells, inverter listed last
* -----------------------------------------------------------------------------

.subckt stage in out clk
xnpn dnw pw in sky130_fd_pr__npn_05v5_w1p00l1p00
ddnw 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=100 pj=40
xcap a clk sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmp1 out a a out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 $ pumped node to output
xmn1 a clk in pw sky130_fd_pr__nfet_g5v0d10v5 w={ 5 * 1 } l=0.5
.ends stage

.subckt kedro_mini vdd out en
+ params: wn=1
xstage2 mid out ph stage
xstage1 vdd mid ph stage
xinv en ph vdd inverter

* Nested definition, seen from kedro_mini only
.subckt inverter a y vdd
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w = 1 l = 0.15 ; spaced parameters
xmn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends inverter
.ends kedro_mini
