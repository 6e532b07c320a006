* startup at tt
* -----------------------------------------------------------------------------
* run.sp  deck of the deep n-well declaration cases
* -----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
xdut vdd vout en kedro_hv
rload vout 0 1.2meg
cres  vout 0 100p

.control
set num_threads=1
tran 10n 2u
write waves.raw
.endc

.end
