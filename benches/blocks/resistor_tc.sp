KEDRO poly resistor units over temperature
* -----------------------------------------------------------------------------
* resistor_tc.sp  Poly resistor units over temperature
* -----------------------------------------------------------------------------

* ============================================================================
* Resistor units
* ============================================================================

* Each unit carries its share of the working voltage, 80 mV for a comparator
* bias unit and 200 mV for a divider unit, because res_xhigh_po has a
* voltage coefficient.
vhigh       HIGH      0         0.08
xhigh       HIGH      0    0    sky130_fd_pr__res_high_po   w=0.35  l=400
vxhigh      XHIGH     0         0.2
xxhigh      XHIGH     0    0    sky130_fd_pr__res_xhigh_po  w=0.69  l=257

* res_xhigh_po can settle at a false operating point, so the inner nodes of
* both units start from their expected voltages.
.nodeset v(xhigh.rb)=0.08 v(xxhigh.t1)=0.2 v(xxhigh.t2)=0

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1
save vhigh#branch vxhigh#branch
dc temp -40 85 1

* indexes 0, 67 and 125 are -40, 27 and 85 C
let r_high = 0.08/(-i(vhigh))
let r_xhigh = 0.2/(-i(vxhigh))
let sweep_temp = "temp-sweep"
if sweep_temp[0] <> -40 | sweep_temp[67] <> 27 | sweep_temp[125] <> 85
  echo "resistor_tc: failed, unexpected temperature points"
end
if r_xhigh[67] < 1e3 | r_xhigh[67] > 1e7
  echo "resistor_tc: failed, res_xhigh_po operating point out of range"
end

let high_m40_kohm = r_high[0]/1e3
let high_27_kohm = r_high[67]/1e3
let high_85_kohm = r_high[125]/1e3
let high_m40_ratio = r_high[0]/r_high[67]
let high_85_ratio = r_high[125]/r_high[67]
let xhigh_m40_kohm = r_xhigh[0]/1e3
let xhigh_27_kohm = r_xhigh[67]/1e3
let xhigh_85_kohm = r_xhigh[125]/1e3
let xhigh_m40_ratio = r_xhigh[0]/r_xhigh[67]
let xhigh_85_ratio = r_xhigh[125]/r_xhigh[67]
print high_m40_kohm high_27_kohm high_85_kohm high_m40_ratio high_85_ratio
print xhigh_m40_kohm xhigh_27_kohm xhigh_85_kohm xhigh_m40_ratio xhigh_85_ratio
.endc

.end
