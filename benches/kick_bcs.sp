* sigma-rail load kick with the kit's bcs resistors and MIM: ringing of VOUT after a small load step
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.include benches/include/nodeset_on.sp
.include benches/include/nodeset_n2.sp
.include benches/include/kick_run.sp
.include benches/include/passives_bcs.sp
.param vref=0.6 iload=1e-3 cload=0 kick=20u

* KLU gave the figures of the default solver on this deck, in 55 to 95 % of its time (ss, one point)
.options method=gear reltol=1e-4 klu
.end
