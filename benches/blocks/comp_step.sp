KEDRO comparator trip points and release delay
* -----------------------------------------------------------------------------
* comp_step.sp  Comparator trip points and release delay
* -----------------------------------------------------------------------------

.include $ROOT/cells/kedro_comp.spice

* ============================================================================
* Supply and inputs
* ============================================================================

* TAP_SRC is a six-point ramp around VREF. The first run uses a slow triangle
* to find the static trip points, and the second run is rebuilt from them.
.param v0=-10m t0=2u   t1=102u v1=10m
.param t2=202u v2=-10m t3=203u v3=-10m t4=204u v4=-10m

vdd         VDD       0         {vdd}
vens        EN_SRC    0         {vdd}
ren         EN_SRC    EN        1k
vrefs       VREF_SRC  0         1.2
rref        VREF_SRC  VREF      100k
cref        VREF      0         1p
vtaps       TAP_SRC   0         pwl(0 {1.2+v0} {t0} {1.2+v0} {t1} {1.2+v1} {t2} {1.2+v2} {t3} {1.2+v3} {t4} {1.2+v4})
rtap        TAP_SRC   TAP       100k
ctap        TAP       0         1p

* ============================================================================
* Comparator and skip gate load
* ============================================================================

xcomp       VDD  0  EN  VREF  TAP  REQ  kedro_comp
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
save v(TAP) v(VREF) v(REQ)

* static trip points on a 0.2 mV/us triangle
tran 50n 204u
let req_init_v = v(REQ)[0]
if req_init_v > 0.4*half & req_init_v < 1.6*half
  echo "comp_step: failed, REQ starts between 20% and 80% of VDD"
end
let offset = v(TAP) - v(VREF)
let t_upper_s = -1
let t_lower_s = -1
meas tran t_upper_s when v(REQ)=$&half fall=1
meas tran t_lower_s when v(REQ)=$&half rise=1
let upper_v = 1e9
let lower_v = 1e9
if t_upper_s > 0 & t_lower_s > 0
  meas tran upper_v find offset at=$&t_upper_s
  meas tran lower_v find offset at=$&t_lower_s
end
let trip_upper_mv = upper_v*1e3
let trip_lower_mv = lower_v*1e3
let hysteresis_mv = (upper_v - lower_v)*1e3
print req_init_v trip_upper_mv trip_lower_mv hysteresis_mv

* 12 mV/us ramp from below the lower trip, 2 mV step where TAP meets the upper trip
if upper_v = 1e9 | lower_v = 1e9
  echo "comp_step: failed, no trip points, release delay not run"
else
  let rate = 12e3
  let lag = 100e3*1p*rate
  let start_v = lower_v - 3m
  let step_s = 2u + (upper_v + lag - start_v)/rate
  let step_v = upper_v + lag
  let top_s = step_s + 10n
  let top_v = step_v + 2m
  let end_s = top_s + 2u
  let end_v = top_v + 2u*rate
  let stop_s = end_s + 1u
  set step_time = "$&step_s"
  alterparam v0 = $&start_v
  alterparam t0 = 2u
  alterparam t1 = $&step_s
  alterparam v1 = $&step_v
  alterparam t2 = $&top_s
  alterparam v2 = $&top_v
  alterparam t3 = $&end_s
  alterparam v3 = $&end_v
  alterparam t4 = $&stop_s
  alterparam v4 = $&end_v
  reset
  tran 2n $&stop_s

  let req_at_step_v = 1e9
  let t_release_s = -1
  meas tran req_at_step_v find v(REQ) at=$step_time
  meas tran t_release_s when v(REQ)=$&half fall=1 td=$step_time
  let release_delay_ns = 1e9
  if req_at_step_v < half
    echo "comp_step: failed, REQ fell before the step"
  else
    if t_release_s < 0
      echo "comp_step: failed, REQ did not fall after the step"
    else
      let release_delay_ns = (t_release_s - $step_time - 5n)*1e9
    end
  end
  print release_delay_ns
end
.endc

.end
