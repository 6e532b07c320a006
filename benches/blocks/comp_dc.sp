KEDRO comparator supply current, headroom and disable
* -----------------------------------------------------------------------------
* comp_dc.sp  Comparator supply current, headroom and disable
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_comp.spice

* ============================================================================
* Supply and inputs
* ============================================================================

* EN falls at 20 us. TAP sits at VREF, inside the hysteresis band, so the
* decision is the one set by .ic below.
vdd         VDD       0         {vdd}
vsense      VDD       VDD_COMP  0
vens        EN_SRC    0         pwl(0 {vdd} 20u {vdd} 20.01u 0)
ren         EN_SRC    EN        1k
vrefs       VREF_SRC  0         1.2
rref        VREF_SRC  VREF      100k
cref        VREF      0         1p
vtaps       TAP_SRC   0         1.2
rtap        TAP_SRC   TAP       100k
ctap        TAP       0         1p

* ============================================================================
* Comparator and skip gate load
* ============================================================================

xcomp       VDD_COMP  0  EN  VREF  TAP  REQ  kedro_comp
cload       REQ       0         10f
xload_n     LOAD_OUT  REQ  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xload_p     LOAD_OUT  REQ  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

.ic v(REQ)={vdd} v(xcomp.STAGE2)=0 v(xcomp.STAGE3)={vdd}
.csparam half={vdd/2}

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1
save vsense#branch v(REQ) v(xcomp.TAIL) v(xcomp.LOAD_TAP) v(xcomp.LOAD_REF)
tran 20n 40u

* enabled window
let on_current_a = 1e9
let tail_v = 1e9
let load_tap_v = 1e9
let load_ref_v = 1e9
meas tran on_current_a avg vsense#branch from=10u to=20u
meas tran tail_v find v(xcomp.TAIL) at=19u
meas tran load_tap_v find v(xcomp.LOAD_TAP) at=19u
meas tran load_ref_v find v(xcomp.LOAD_REF) at=19u

* disabled window
let off_current_a = 1e9
let req_off_level = 1e9
meas tran off_current_a avg vsense#branch from=30u to=40u
meas tran req_off_level find v(REQ) at=40u

* figures
let idd_ua = on_current_a*1e6
let idd_off_na = off_current_a*1e9
let headroom_tail_v = tail_v
let headroom_pair_v = min(load_tap_v, load_ref_v) - tail_v
let req_off_v = req_off_level
let req_init_v = v(REQ)[0]
let missing = (on_current_a = 1e9) + (tail_v = 1e9) + (load_tap_v = 1e9) + (load_ref_v = 1e9) + (off_current_a = 1e9) + (req_off_level = 1e9)
if missing > 0
  echo "comp_dc: failed, a measurement is missing"
end
if req_init_v > 0.4*half & req_init_v < 1.6*half
  echo "comp_dc: failed, REQ starts between 20% and 80% of VDD"
end
print idd_ua idd_off_na headroom_tail_v headroom_pair_v req_off_v req_init_v
.endc

.end
