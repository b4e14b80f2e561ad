* the kit's wcs resistors and MIM under the corner's devices
* The corner's libraries set these parameters first, so these later lines put the values of the
* kit's res_wcs and cap_wcs sections over them. The printed sheet resistance shows that they took.
.param rsh_rhigh=1700 rsh_rppd=286.0 rsh_rsil=7.98
.param cap_carea={1.1*1.5e-15} cap_cpara=1.1
.meas tran rppd_sheet_ohm param='rsh_rppd'
