* -----------------------------------------------------------------------------
* kedro_div.spice  Output divider, 25 equal units tapped at 6
* -----------------------------------------------------------------------------

.subckt kedro_div VOUT TAP VSS

* resistor string, bottom six units below TAP
* Each unit is 0.81 MOhm (2 kOhm/sq, 0.69 um by 257 um), so the string draws
* 0.25 uA at 5 V and tt and 0.29 uA at the low resistor corner. The unit is
* 4.6 times the area of a 0.35 um one of the same value, which takes the
* string's share of the output offset sigma from 13 to 6 mV.
xr1   R1    VSS   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr2   R2    R1    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr3   R3    R2    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr4   R4    R3    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr5   R5    R4    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr6   TAP   R5    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr7   R7    TAP   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr8   R8    R7    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr9   R9    R8    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr10  R10   R9    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr11  R11   R10   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr12  R12   R11   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr13  R13   R12   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr14  R14   R13   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr15  R15   R14   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr16  R16   R15   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr17  R17   R16   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr18  R18   R17   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr19  R19   R18   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr20  R20   R19   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr21  R21   R20   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr22  R22   R21   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr23  R23   R22   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr24  R24   R23   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr25  VOUT  R24   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257

* speed-up capacitors, 7 units above the tap and 20 below
* The pair nulls the tap's fast error with the string's own poly capacitance
* (about 18 fF a unit) and the comparator's gate counted, which the 6 to 19
* ratio of the string left 0.19 V low at the end of a start-up ramp. Seven
* over twenty is met by one unit size, tuned on the extracted divider's ramp.
* Top plates face TAP, so the bottom plates' substrate capacitance loads
* VOUT and VSS instead.
xctop  TAP   VOUT  sky130_fd_pr__cap_mim_m3_1  w=10.1 l=10.1 m=7
xcbot  TAP   VSS   sky130_fd_pr__cap_mim_m3_1  w=10.1 l=10.1 m=20

.ends kedro_div
