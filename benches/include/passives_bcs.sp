* the kit's bcs resistors and MIM under the corner's devices
* The corner's libraries set these parameters first, so these later lines put the values of the
* kit's res_bcs and cap_bcs sections over them. The printed sheet resistance shows that they took.
.param rsh_rhigh=1020 rsh_rppd=234.0 rsh_rsil=6.02
.param cap_carea={0.9*1.5e-15} cap_cpara=0.9
.meas tran rppd_sheet_ohm param='rsh_rppd'
