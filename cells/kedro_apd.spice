* -----------------------------------------------------------------------------
* kedro_apd.spice  KEDRO 6.0 V avalanche photodiode bias, top cell
* -----------------------------------------------------------------------------
* The leaf blocks are those of kedro, except the last stage of each chain and
* the divider. The last stage holds its PMOS n-well inside its deep n-well,
* because a plain n-well at 6.0 V would exceed the 5.5 V rating against the
* substrate. Stages 1 to 3 stay below 5.5 V on every terminal pair.

.subckt kedro_apd VDD VSS CLK EN VREF VOUT

* ============================================================================
* Regulation loop
* ============================================================================

xdiv     VOUT  TAP   VSS                      kedro_div_apd
xcomp    VDD   VSS   EN    VREF  TAP   REQ    kedro_comp
xskip    VDD   VSS   CLK   EN    REQ   GCLK  GCLK2  kedro_skip
xclkgen  VDD   VSS   GCLK  PH1   PH2          kedro_clkgen
xclkgen2 VDD   VSS   GCLK2 PH3   PH4          kedro_clkgen

* ============================================================================
* Pump, chain 1 on PH1 and PH2
* ============================================================================

xstage1  VDD   OUT1  PH1   PH2   A1    B1    PW1   VSS  kedro_stage
xstage2  OUT1  OUT2  PH1   PH2   A2    B2    PW2   VSS  kedro_stage
xstage3  OUT2  OUT3  PH1   PH2   A3    B3    PW3   VSS  kedro_stage
xstage4  OUT3  VOUT  PH1   PH2   A4    B4    PW4   VSS  kedro_stage_hv

* ============================================================================
* Pump, chain 2 on PH3 and PH4
* ============================================================================

xstage5  VDD   OUT5  PH3   PH4   A5    B5    PW5   VSS  kedro_stage
xstage6  OUT5  OUT6  PH3   PH4   A6    B6    PW6   VSS  kedro_stage
xstage7  OUT6  OUT7  PH3   PH4   A7    B7    PW7   VSS  kedro_stage
xstage8  OUT7  VOUT  PH3   PH4   A8    B8    PW8   VSS  kedro_stage_hv

* ============================================================================
* Estimated loads and well devices
* ============================================================================

xroute1  OUT1  VSS                              kedro_loads_route
xroute2  OUT2  VSS                              kedro_loads_route
xroute3  OUT3  VSS                              kedro_loads_route
xroute5  OUT5  VSS                              kedro_loads_route
xroute6  OUT6  VSS                              kedro_loads_route
xroute7  OUT7  VSS                              kedro_loads_route
xwell1   PW1   OUT1  A1    B1    VSS              kedro_wells_stage
xwell2   PW2   OUT2  A2    B2    VSS              kedro_wells_stage
xwell3   PW3   OUT3  A3    B3    VSS              kedro_wells_stage
xwell4   PW4   VOUT  A4    B4    VSS              kedro_wells_stage_hv
xwell5   PW5   OUT5  A5    B5    VSS              kedro_wells_stage
xwell6   PW6   OUT6  A6    B6    VSS              kedro_wells_stage
xwell7   PW7   OUT7  A7    B7    VSS              kedro_wells_stage
xwell8   PW8   VOUT  A8    B8    VSS              kedro_wells_stage_hv
xloadck  PH1   PH2   GCLK  VSS                    kedro_loads_clkgen4
xloadck2 PH3   PH4   GCLK2 VSS                    kedro_loads_clkgen4
xroutetp TAP   VSS                              kedro_loads_route
xloadlg  REQ   EN    CLK   VSS                    kedro_loads_logic

.ends kedro_apd
