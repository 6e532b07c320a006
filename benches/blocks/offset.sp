KEDRO output trip points through the divider and comparator
* -----------------------------------------------------------------------------
* offset.sp  Output trip points through the divider and comparator
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_div.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_loads.spice

* ============================================================================
* Supply, reference and output ramp
* ============================================================================

* VOUT rises from 4.90 to 5.10 V and falls back, 2 mV/us, which moves the tap
* 0.48 mV/us. The divider's lag adds to the upper trip and takes from the
* lower one by the same amount, so the centre of the two holds the offset.
vdd         VDD       0         {vdd}
vens        EN_SRC    0         {vdd}
ren         EN_SRC    EN        1k
vrefs       VREF_SRC  0         1.2
rref        VREF_SRC  VREF      10k
vouts       VOUT      0         pwl(0 4.9 5u 4.9 105u 5.1 205u 4.9)

* ============================================================================
* Divider, comparator and their loads
* ============================================================================

xdiv        VOUT      TAP       0         kedro_div
xroute      TAP       0         kedro_loads_route
xcomp       VDD       0         EN        VREF  TAP  REQ  kedro_comp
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
save v(VOUT) v(TAP) v(REQ)
tran 50n 205u

let req_init_v = v(REQ)[0]
let tap_init_v = v(TAP)[0]
if req_init_v > 0.4*half & req_init_v < 1.6*half
  echo "offset: failed, REQ starts between 20% and 80% of VDD"
end

* REQ falls once VOUT passes the upper trip and rises below the lower one
let t_upper_s = -1
let t_lower_s = -1
meas tran t_upper_s when v(REQ)=$&half fall=1
meas tran t_lower_s when v(REQ)=$&half rise=1
let vout_upper_v = 1e9
let vout_lower_v = 1e9
if t_upper_s > 0 & t_lower_s > 0
  meas tran vout_upper_v find v(VOUT) at=$&t_upper_s
  meas tran vout_lower_v find v(VOUT) at=$&t_lower_s
else
  echo "offset: failed, REQ did not trip on both ramps"
end
let vout_centre_v = (vout_upper_v + vout_lower_v)/2
let vout_band_mv = (vout_upper_v - vout_lower_v)*1e3
print tap_init_v vout_upper_v vout_lower_v vout_centre_v vout_band_mv
.endc

.end
