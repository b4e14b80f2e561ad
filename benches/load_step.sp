* sigma-rail load step, 0 to 10 mA and back in 100 ns into 100 pF
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.include benches/include/nodeset_on.sp
.include benches/include/load_step_run.sp
.param vref=0.6 cload=100p

* KLU gave the figures of the default solver on this deck, in 55 to 95 % of its time (ss, one point).
* The 5 ns step reads the undershoot about 1 mV low at ss, 85 C, 1.08 V (148.1 mV against
* 149.2 mV at 0.5 ns on the design of b6fe0a4); load_step_passives runs the thinnest points at 0.5 ns.
.options method=gear reltol=1e-4 klu
.tran 5n 10u
.end
