* -----------------------------------------------------------------------------
* skip_power_up.spice  Skip gate start with both gated clocks low
* -----------------------------------------------------------------------------
* For a skip gate instanced as xskip with CLK and EN low at the start. The
* gated clocks have no reset, so these nodes start the clock path, the
* selects and both flip-flops with GCLK and GCLK2 low. Under uic every other
* node starts at 0 V, where EN low clears the history latches.

.ic v(xskip.CD1)={vdd}  v(xskip.CKB)={vdd}   v(xskip.PUMPB)={vdd}
.ic v(xskip.GN)={vdd}   v(xskip.D)={vdd}     v(xskip.LX)={vdd}   v(xskip.LK)={vdd}
.ic v(xskip.HX)={vdd}   v(xskip.HK)={vdd}    v(xskip.SP)={vdd}   v(xskip.GCLKB)={vdd}
.ic v(xskip.G2N)={vdd}  v(xskip.D2)={vdd}    v(xskip.L2X)={vdd}  v(xskip.L2K)={vdd}
.ic v(xskip.H2X)={vdd}  v(xskip.H2K)={vdd}   v(xskip.SP2)={vdd}  v(xskip.GCLK2B)={vdd}
