* -----------------------------------------------------------------------------
* kedro_loads.spice  Estimated wiring, plate parasitics and well devices
* -----------------------------------------------------------------------------
* Each kedro_loads_* subcircuit is an estimate that extraction replaces, and
* leaves the top cell once its block is drawn. Every block is drawn, so the
* top cell keeps only the wiring between blocks (kedro_loads_route, the phase
* buses of kedro_loads_clkgen and the logic nets of kedro_loads_logic), and
* kedro_loads_stage stays for the schematic block testbenches. Each kedro_wells_* subcircuit holds devices that extraction
* does not return (well junctions and the pocket bipolars), so it stays
* beside the drawn block.

* ============================================================================
* Stage
* ============================================================================

.subckt kedro_loads_stage IN OUT PH1 PH2 A B VSS

* bottom plates, metal 3 to substrate
* 0.7 % of 6.75 pF (3400 um2 at about 0.014 fF/um2)
cpb1  PH1  VSS  48f
cpb2  PH2  VSS  48f

* top-plate wiring to the switches
cwa   A    VSS  20f
cwb   B    VSS  20f

* stage to stage wiring
cwi   IN   VSS  15f
cwo   OUT  VSS  15f

.ends kedro_loads_stage

* wiring between drawn blocks, about 150 um of metal 3
.subckt kedro_loads_route NET VSS
cwire NET  VSS  15f
.ends kedro_loads_route

.subckt kedro_wells_stage PW OUT A B VSS

* NMOS pocket: p-well PW inside a deep n-well at OUT
* 25 um by 20 um of p-well, 90 um of edge
xdpw  PW   OUT  sky130_fd_pr__model__parasitic__diode_pw2dn  area=500e-12  perim=90e-6
xddn  VSS  OUT  sky130_fd_pr__model__parasitic__diode_ps2dn  area=900e-12  perim=120e-6

* PMOS n-well at OUT on the substrate
* 40 um by 20 um of n-well; no n-well model in the kit, so the deep n-well
* diode stands in for it
xdnw  VSS  OUT  sky130_fd_pr__model__parasitic__diode_ps2dn  area=800e-12  perim=120e-6

* pocket npn: n+ drain at the pumped node, p-well base, deep n-well collector
* Emitter 2.9 um2 of drain diffusion against the 1 um2 device.
xqna  OUT  PW   A    VSS  sky130_fd_pr__npn_05v5_W1p00L1p00  m=3
xqnb  OUT  PW   B    VSS  sky130_fd_pr__npn_05v5_W1p00L1p00  m=3

* vertical pnp: p+ drain at the pumped node, n-well base, substrate collector
* Emitter 17.4 um2 of drain diffusion against the 11.6 um2 device.
xqpa  VSS  OUT  A    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=2
xqpb  VSS  OUT  B    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=2

.ends kedro_wells_stage

* The last stage of the 6 V chain has one deep n-well at OUT under both the
* pocket and the PMOS n-well. Its port is named DNW, which tells the stress
* measure that the PMOS bodies on that net meet the substrate only through
* the deep n-well.
.subckt kedro_wells_stage_hv PW DNW A B VSS

* NMOS pocket: p-well PW inside the deep n-well
* 8.6 um by 13.8 um of p-well as drawn
xdpw  PW   DNW  sky130_fd_pr__model__parasitic__diode_pw2dn  area=118.7e-12  perim=44.8e-6

* deep n-well under both wells, 10.8 um by 52 um
xddn  VSS  DNW  sky130_fd_pr__model__parasitic__diode_ps2dn  area=561.6e-12  perim=125.6e-6

* pocket npn
xqna  DNW  PW   A    VSS  sky130_fd_pr__npn_05v5_W1p00L1p00  m=3
xqnb  DNW  PW   B    VSS  sky130_fd_pr__npn_05v5_W1p00L1p00  m=3

* vertical pnp: p+ drain, n-well and deep n-well base, substrate collector
xqpa  VSS  DNW  A    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=2
xqpb  VSS  DNW  B    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=2

.ends kedro_wells_stage_hv

* ============================================================================
* Clock generator
* ============================================================================

.subckt kedro_loads_clkgen PH1 PH2 GCLK VSS

* phase buses to three stages, about 400 um of metal 3 each
cph1  PH1   VSS  40f
cph2  PH2   VSS  40f
cgck  GCLK  VSS  5f

.ends kedro_loads_clkgen

.subckt kedro_loads_clkgen4 PH1 PH2 GCLK VSS

* phase buses to four stages, about 530 um of metal 3 each
cph1  PH1   VSS  53f
cph2  PH2   VSS  53f
cgck  GCLK  VSS  5f

.ends kedro_loads_clkgen4

* ============================================================================
* Skip gate and comparator
* ============================================================================

.subckt kedro_loads_logic REQ EN CLK VSS

creq  REQ   VSS  5f
cen   EN    VSS  10f
cclk  CLK   VSS  10f

.ends kedro_loads_logic
