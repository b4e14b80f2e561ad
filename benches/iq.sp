* sigma-rail quiescent current at zero load, from a transient
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

.options method=gear reltol=1e-4
.save v(vout) i(vin)
.tran 50n 20u
.meas tran isupply avg i(vin) from=15u to=20u
.meas tran iq_ua param='-1e6 * isupply'
.meas tran vout_v avg v(vout) from=15u to=20u
.end
