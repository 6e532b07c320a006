* -----------------------------------------------------------------------------
* kedro_loads.spice  Estimated wiring, plate parasitics and well devices
* -----------------------------------------------------------------------------
* Each kedro_loads_* subcircuit is an estimate that extraction replaces, and is
* deleted once its block is drawn. Each kedro_wells_* subcircuit holds devices
* that extraction does not return (well junctions and the pocket bipolars), so
* it stays beside the drawn block.

* ============================================================================
* Stage
* ============================================================================

.subckt kedro_loads_stage IN OUT PH1 PH2 A B VSS

* bottom plates, metal 3 to substrate
* 0.7 % of 13.5 pF (6700 um2 at about 0.014 fF/um2)
cpb1  PH1  VSS  95f
cpb2  PH2  VSS  95f

* top-plate wiring to the switches
cwa   A    VSS  30f
cwb   B    VSS  30f

* stage to stage wiring
cwi   IN   VSS  20f
cwo   OUT  VSS  20f

.ends kedro_loads_stage

.subckt kedro_wells_stage IN OUT A B VSS

* NMOS pocket: p-well at IN inside a deep n-well at OUT
* 40 um by 25 um of p-well, 130 um of edge
xdpw  IN   OUT  sky130_fd_pr__model__parasitic__diode_pw2dn  area=1000e-12 perim=130e-6
xddn  VSS  OUT  sky130_fd_pr__model__parasitic__diode_ps2dn  area=1500e-12 perim=160e-6

* PMOS n-well at OUT on the substrate
* 70 um by 25 um of n-well; no n-well model in the kit, so the deep n-well
* diode stands in for it
xdnw  VSS  OUT  sky130_fd_pr__model__parasitic__diode_ps2dn  area=1750e-12 perim=190e-6

* pocket npn: n+ drain at the pumped node, p-well base, deep n-well collector
* Emitter 5.8 um2 of drain diffusion against the 1 um2 device.
xqna  OUT  IN   A    VSS  sky130_fd_pr__npn_05v5_W1p00L1p00  m=6
xqnb  OUT  IN   B    VSS  sky130_fd_pr__npn_05v5_W1p00L1p00  m=6

* vertical pnp: p+ drain at the pumped node, n-well base, substrate collector
* Emitter 34.8 um2 of drain diffusion against the 11.6 um2 device.
xqpa  VSS  OUT  A    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=3
xqpb  VSS  OUT  B    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=3

.ends kedro_wells_stage

* ============================================================================
* Clock generator
* ============================================================================

.subckt kedro_loads_clkgen PH1 PH2 GCLK VSS

* phase buses to three stages, about 600 um of metal 3 each
cph1  PH1   VSS  60f
cph2  PH2   VSS  60f
cgck  GCLK  VSS  5f

.ends kedro_loads_clkgen

* ============================================================================
* Divider, comparator and skip gate
* ============================================================================

.subckt kedro_loads_div VOUT TAP VSS

* tap wiring and the bottom plate of the upper speed-up capacitor
ctap  TAP   VSS  12f
cout  VOUT  VSS  30f

.ends kedro_loads_div

.subckt kedro_loads_logic REQ EN CLK VSS

creq  REQ   VSS  5f
cen   EN    VSS  10f
cclk  CLK   VSS  10f

.ends kedro_loads_logic
