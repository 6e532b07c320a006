* -----------------------------------------------------------------------------
* kedro.spice  KEDRO regulated 5 V charge pump, top cell
* -----------------------------------------------------------------------------
* Leaf blocks come from their own files. The estimated loads and the well
* devices are in kedro_loads.spice.

.subckt kedro VDD VSS CLK EN VREF VOUT

* ============================================================================
* Regulation loop
* ============================================================================

xdiv     VOUT  TAP   VSS                      kedro_div
xcomp    VDD   VSS   EN    VREF  TAP   REQ    kedro_comp
xskip    VDD   VSS   CLK   EN    REQ   GCLK   kedro_skip
xclkgen  VDD   VSS   GCLK  PH1   PH2          kedro_clkgen

* ============================================================================
* Pump
* ============================================================================

xstage1  VDD   OUT1  PH1   PH2   A1    B1    VSS  kedro_stage
xstage2  OUT1  OUT2  PH1   PH2   A2    B2    VSS  kedro_stage
xstage3  OUT2  VOUT  PH1   PH2   A3    B3    VSS  kedro_stage

* ============================================================================
* Estimated loads and well devices
* ============================================================================

xload1   VDD   OUT1  PH1   PH2   A1    B1    VSS  kedro_loads_stage
xload2   OUT1  OUT2  PH1   PH2   A2    B2    VSS  kedro_loads_stage
xload3   OUT2  VOUT  PH1   PH2   A3    B3    VSS  kedro_loads_stage
xwell1   VDD   OUT1  A1    B1    VSS              kedro_wells_stage
xwell2   OUT1  OUT2  A2    B2    VSS              kedro_wells_stage
xwell3   OUT2  VOUT  A3    B3    VSS              kedro_wells_stage
xloadck  PH1   PH2   GCLK  VSS                    kedro_loads_clkgen
xloaddv  VOUT  TAP   VSS                          kedro_loads_div
xloadlg  REQ   EN    CLK   VSS                    kedro_loads_logic

.ends kedro
