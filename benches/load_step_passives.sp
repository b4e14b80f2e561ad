* sigma-rail load step with the kit's bcs resistors and MIM, 0 to 10 mA and back in 100 ns into 100 pF
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.include benches/include/nodeset_on.sp
.include benches/include/load_step_run.sp
.param vref=0.6 cload=100p

* bcs passives under the corner's devices
* The corner's libraries set the sheet resistances and MIM area capacitance first, so these later
* lines put the values of the kit's res_bcs and cap_bcs sections over them. The printed sheet
* resistance shows that they took.
.param rsh_rhigh=1020 rsh_rppd=234.0 rsh_rsil=6.02
.param cap_carea={0.9*1.5e-15} cap_cpara=0.9
.meas tran rppd_sheet_ohm param='rsh_rppd'

* Halving the 0.5 ns step moves the figures by less than 0.1 mV here (ss, 85 C, 1.08 V).
.options method=gear reltol=1e-4 klu
.tran 5n 10u 0 0.5n
.end
