* -----------------------------------------------------------------------------
* kedro.spice  KEDRO regulated 5 V charge pump, top cell
* -----------------------------------------------------------------------------
* Leaf blocks come from their own files. The estimated loads and the well
* devices are in kedro_loads.spice. Every block is drawn, so only the wiring
* between blocks is estimated here.
* Chain 2 is clocked by GCLK2, which toggles only from the fourth passed edge
* of a burst, so a short burst delivers half a packet.

.subckt kedro VDD VSS CLK EN VREF VOUT

* ============================================================================
* Regulation loop
* ============================================================================

xdiv     VOUT  TAP   VSS                      kedro_div
xcomp    VDD   VSS   EN    VREF  TAP   REQ    kedro_comp
xskip    VDD   VSS   CLK   EN    REQ   GCLK  GCLK2  kedro_skip
xclkgen  VDD   VSS   GCLK  PH1   PH2          kedro_clkgen
xclkgen2 VDD   VSS   GCLK2 PH3   PH4          kedro_clkgen

* ============================================================================
* Pump, chain 1 on PH1 and PH2
* ============================================================================

xstage1  VDD   OUT1  PH1   PH2   A1    B1    PW1   VSS  kedro_stage
xstage2  OUT1  OUT2  PH1   PH2   A2    B2    PW2   VSS  kedro_stage
xstage3  OUT2  VOUT  PH1   PH2   A3    B3    PW3   VSS  kedro_stage

* ============================================================================
* Pump, chain 2 on PH3 and PH4
* ============================================================================

xstage4  VDD   OUT4  PH3   PH4   A4    B4    PW4   VSS  kedro_stage
xstage5  OUT4  OUT5  PH3   PH4   A5    B5    PW5   VSS  kedro_stage
xstage6  OUT5  VOUT  PH3   PH4   A6    B6    PW6   VSS  kedro_stage

* ============================================================================
* Estimated loads and well devices
* ============================================================================

xroute1  OUT1  VSS                              kedro_loads_route
xroute2  OUT2  VSS                              kedro_loads_route
xroute4  OUT4  VSS                              kedro_loads_route
xroute5  OUT5  VSS                              kedro_loads_route
xwell1   PW1   OUT1  A1    B1    VSS              kedro_wells_stage
xwell2   PW2   OUT2  A2    B2    VSS              kedro_wells_stage
xwell3   PW3   VOUT  A3    B3    VSS              kedro_wells_stage
xwell4   PW4   OUT4  A4    B4    VSS              kedro_wells_stage
xwell5   PW5   OUT5  A5    B5    VSS              kedro_wells_stage
xwell6   PW6   VOUT  A6    B6    VSS              kedro_wells_stage
xloadck  PH1   PH2   GCLK  VSS                    kedro_loads_clkgen
xloadck2 PH3   PH4   GCLK2 VSS                    kedro_loads_clkgen
xroutetp TAP   VSS                              kedro_loads_route
xloadlg  REQ   EN    CLK   VSS                    kedro_loads_logic

.ends kedro
