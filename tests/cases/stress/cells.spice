* -----------------------------------------------------------------------------
* cells.spice  stress case cells, inverter listed first
* -----------------------------------------------------------------------------

.subckt kedro_mini vdd out en
+ params: wn=1
xinv en ph vdd inverter
xstage1 vdd mid ph stage
xstage2 mid out ph stage

* Nested definition, seen from kedro_mini only
.subckt inverter a y vdd
xmn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w = 1 l = 0.15 ; spaced parameters
.ends inverter
.ends kedro_mini

.subckt stage in out clk
xmn1 a clk in pw sky130_fd_pr__nfet_g5v0d10v5 w={ 5 * 1 } l=0.5
xmp1 out a a out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 $ pumped node to output
xcap a clk sky130_fd_pr__cap_mim_m3_1 w=30 l=30
ddnw 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=100 pj=40
xnpn dnw pw in sky130_fd_pr__npn_05v5_w1p00l1p00
.ends stage
