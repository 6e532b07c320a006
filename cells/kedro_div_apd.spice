* -----------------------------------------------------------------------------
* kedro_div_apd.spice  6.0 V output divider, 25 equal units tapped at 5
* -----------------------------------------------------------------------------

.subckt kedro_div_apd VOUT TAP VSS

* resistor string, bottom five units below TAP
* Each unit is 0.81 MOhm (2 kOhm/sq, 0.69 um by 257 um), so the string draws
* 0.30 uA at 6 V and tt and 0.35 uA at the low resistor corner. The unit is
* 4.6 times the area of a 0.35 um one of the same value, which takes the
* string's share of the output offset sigma from 18 to 8 mV.
xr1   R1    VSS   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr2   R2    R1    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr3   R3    R2    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr4   R4    R3    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr5   TAP   R4    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr6   R6    TAP   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
xr7   R7    R6    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=257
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

* speed-up capacitors, 6 units above the tap and 22 below
* The pair nulls the tap's fast error with the string's own poly capacitance
* (about 18 fF a unit) and the comparator's gate counted, which the 5 to 20
* ratio of the string left 0.22 V low at the end of a start-up ramp. At a
* one-in-five tap the null needs four lower units for each upper one, less
* a fixed 2.4 units of the 10.1 um side, so whole counts of that unit stay
* half a unit off. The side was grown to 11.2 um, where six over 22 holds,
* and tuned on the extracted divider's ramp.
* Top plates face TAP, so the bottom plates' substrate capacitance loads
* VOUT and VSS instead.
xctop  TAP   VOUT  sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2 m=6
xcbot  TAP   VSS   sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2 m=22

.ends kedro_div_apd
