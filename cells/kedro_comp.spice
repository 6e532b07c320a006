* -----------------------------------------------------------------------------
* kedro_comp.spice  Hysteretic comparator with resistor bias
* -----------------------------------------------------------------------------

.subckt kedro_comp VDD VSS EN VREF TAP REQ

* ============================================================================
* Enable
* ============================================================================

xen_n       ENB      EN       VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ logic minimum
xen_p       ENB      EN       VDD  VDD  sky130_fd_pr__pfet_01v8    w=0.84   l=0.35  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ long, min length leaks at fast_hot

* ============================================================================
* Bias reference
* ============================================================================

* About 6.4 MOhm sets 0.20 uA at tt. The string is broken at the top by the
* switch rather than at the diode, because a diode held low would leave the
* resistor drawing VDD/R with EN low.
xswitch     RTOP     ENB      VDD  VDD  sky130_fd_pr__pfet_01v8    w=1      l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ drop about 2 mV
xr1         RTOP     R1       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr2         R1       R2       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr3         R2       R3       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr4         R3       R4       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr5         R4       R5       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr6         R5       R6       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr7         R6       R7       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr8         R7       R8       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr9         R8       R9       VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr10        R9       R10      VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr11        R10      R11      VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr12        R11      R12      VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr13        R12      R13      VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr14        R13      R14      VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr15        R14      R15      VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xr16        R15      BIAS     VSS       sky130_fd_pr__res_high_po  w=0.35   l=400                                             $ 0.40 MOhm unit
xbias       BIAS     BIAS     VSS  VSS  sky130_fd_pr__nfet_01v8    w=4      l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ mirror reference, long for output resistance
xbias_off   BIAS     ENB      VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ logic minimum

* ============================================================================
* Input stage
* ============================================================================

* The cross-coupled loads are 0.79 of the diode width, so the stage has gain
* but never latches. A latching ratio releases too slowly, because the idle
* node sits near VDD and must fall about 0.9 V on the small excess current
* before the loads regenerate. The hysteresis comes from the steered current
* below instead.
* The tail is 2.25 times the reference, not 3, because the comparator's
* current is a large share of the pump's losses: the smaller tail saves
* 0.16 uA of supply at tt and releases about 40 ns later.
xtail       TAIL     BIAS     VSS  VSS  sky130_fd_pr__nfet_01v8    w=9      l=4     ad=2.61    as=2.61    pd=18.58  ps=18.58  $ 2.25 x reference, sets the release delay
xin_tap     LOAD_TAP TAP      TAIL VSS  sky130_fd_pr__nfet_01v8    w=10     l=2     ad=2.9     as=2.9     pd=20.58  ps=20.58  $ gm/ID 25 at L 2 um, own tt sweep, pair sigma 1.1 mV
xin_ref     LOAD_REF VREF     TAIL VSS  sky130_fd_pr__nfet_01v8    w=10     l=2     ad=2.9     as=2.9     pd=20.58  ps=20.58  $ gm/ID 25 at L 2 um, own tt sweep, pair sigma 1.1 mV
xload_tap   LOAD_TAP LOAD_TAP VDD  VDD  sky130_fd_pr__pfet_01v8    w=16     l=0.35  ad=4.64    as=4.64    pd=32.58  ps=32.58  $ V_SG 0.92 V at slow_cold, for the headroom
xload_ref   LOAD_REF LOAD_REF VDD  VDD  sky130_fd_pr__pfet_01v8    w=16     l=0.35  ad=4.64    as=4.64    pd=32.58  ps=32.58  $ V_SG 0.92 V at slow_cold, for the headroom
xcross_tap  LOAD_TAP LOAD_REF VDD  VDD  sky130_fd_pr__pfet_01v8    w=12.7   l=0.35  ad=3.683   as=3.683   pd=25.98  ps=25.98  $ 0.79 x load, gain without latching
xcross_ref  LOAD_REF LOAD_TAP VDD  VDD  sky130_fd_pr__pfet_01v8    w=12.7   l=0.35  ad=3.683   as=3.683   pd=25.98  ps=25.98  $ 0.79 x load, gain without latching

* ============================================================================
* Hysteresis
* ============================================================================

* About 10 nA at tt is steered to the side that holds the present decision,
* which moves each trip point by 1.9 mV. The device is 1 um wide rather than
* minimum, because a narrower one tracks the tail poorly across corners.
* The steering switches are transmission gates. The load nodes sit 0.7 V below
* VDD at slow_cold and higher at fast_hot, and an NMOS switch alone left HYST
* floating near VDD, where the model drifted it to 5 V in start-up.
xhyst       HYST     BIAS     VSS  VSS  sky130_fd_pr__nfet_01v8    w=1      l=20    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ 2.0 to 2.2% of the tail at every corner
xsteer_tap  LOAD_TAP REQB     HYST VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ switch, low charge
xsteer_ref  LOAD_REF REQ      HYST VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ switch, low charge
xsteerp_tap LOAD_TAP REQ      HYST VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ switch, low charge
xsteerp_ref LOAD_REF REQB     HYST VDD  sky130_fd_pr__pfet_01v8    w=0.42   l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ switch, low charge

* ============================================================================
* Second stage
* ============================================================================

* STAGE2 rises on a release, so a release only has to lift it from near VSS
* to the third-stage threshold of about 0.6 V.
xgain_tap   STAGE2   LOAD_TAP VDD  VDD  sky130_fd_pr__pfet_01v8    w=8      l=0.35  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ half of load, small drain on STAGE2
xgain_ref   MIRROR   LOAD_REF VDD  VDD  sky130_fd_pr__pfet_01v8    w=8      l=0.35  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ matches xgain_tap
xmirror_in  MIRROR   MIRROR   VSS  VSS  sky130_fd_pr__nfet_01v8    w=1      l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ gm/ID 21 at L 1 um, own tt sweep
xmirror_out STAGE2   MIRROR   VSS  VSS  sky130_fd_pr__nfet_01v8    w=1      l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ gm/ID 21 at L 1 um, own tt sweep
xhold2      STAGE2   ENB      VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ logic minimum

* ============================================================================
* Third stage and output
* ============================================================================

* The third stage is a half-size copy of the xgain_ref and xmirror_in branch
* with its gate on STAGE2, so it switches where STAGE2 equals MIRROR and both
* mirror halves see equal drain voltages. An inverter threshold there would
* add up to 4 mV of systematic offset. The copy also bounds the current while
* STAGE2 rests between the rails, as it does when TAP is within about 1 mV of
* a trip point, where a plain inverter draws microamperes.
xcopy_p     STAGE3   LOAD_REF VDD  VDD  sky130_fd_pr__pfet_01v8    w=4      l=0.35  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ half of xgain_ref
xcopy_n     STAGE3   STAGE2   VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.5    l=1     ad=0.145   as=0.145   pd=1.58   ps=1.58   $ half of xmirror_in
xhold3      STAGE3   ENB      VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ logic minimum
xout1_n     REQB     STAGE3   VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ logic minimum
xout1_p     REQB     STAGE3   VDD  VDD  sky130_fd_pr__pfet_01v8    w=0.84   l=0.35  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ long, min length leaks at fast_hot
xout2_n     REQ      REQB     VSS  VSS  sky130_fd_pr__nfet_01v8    w=0.5    l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58   $ drives the skip gate input
xout2_p     REQ      REQB     VDD  VDD  sky130_fd_pr__pfet_01v8    w=1      l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ long, min length leaks 50 nA at fast_hot

.ends kedro_comp
