KEDRO 6.0 V divider tap against the output through a 0 to 6 V ramp
* -----------------------------------------------------------------------------
* div_apd_ramp.sp  6.0 V divider tap error through a start-up ramp
* -----------------------------------------------------------------------------
* The comparator loads the tap with its input device, and the estimated wire
* to it, as in the pump. Its schematic stands in here, so this row holds the
* divider alone.

.include $ROOT/cells/kedro_div_apd.spice
.include $ROOT/cells/kedro_comp.spice
.include $ROOT/cells/kedro_loads.spice

.param vdd=1.8
.option method=gear reltol=1e-4

* ============================================================================
* Supply, reference and output ramp
* ============================================================================

* VOUT rises from 0 to 6 V in 45 us, then holds for 15 us
vdd         VDD       0         {vdd}
vens        EN_SRC    0         {vdd}
ren         EN_SRC    EN        1k
vrefs       VREF_SRC  0         1.2
rref        VREF_SRC  VREF      10k
vouts       VOUT_SRC  0         pwl(0 0 1u 0 46u 6 61u 6)
rout        VOUT_SRC  VOUT      100

* ============================================================================
* Divider and comparator
* ============================================================================

xdiv        VOUT      TAP       0         kedro_div_apd
xroute      TAP       0         kedro_loads_route
xcomp       VDD       0         EN        VREF  TAP  REQ  kedro_comp
cload       REQ       0         10f

.ic v(REQ)={vdd} v(xcomp.STAGE2)=0 v(xcomp.STAGE3)={vdd}

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1
save v(VOUT) v(TAP)
tran 20n 61u

* error of the tap, scaled to the output, against the 6 V output
let error = v(TAP)*5 - v(VOUT)
let size = abs(error)
meas tran error_max_v max size from=1u to=61u
meas tran lag_end_v find error at=46u
meas tran error_final_v find error at=61u
let ramp_error_pct = 100*error_max_v/6
let lag_end_mv = 1e3*lag_end_v
let error_final_mv = 1e3*error_final_v
print ramp_error_pct lag_end_mv error_final_mv
.endc

.end
