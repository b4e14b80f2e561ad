* sigma-rail load step, 0 to 10 mA and back in 100 ns into 100 pF
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.include benches/include/nodeset_on.sp
.include benches/include/nodeset_n2.sp
.include benches/include/load_step_run.sp
.param vref=0.6 cload=100p

* KLU gave the figures of the default solver on this deck, in 55 to 95 % of its time (ss, one point).
* The 5 ns step reads the undershoot 4.8 mV low at ss, 85 C, 1.08 V, the thinnest point (139.9
* against 144.7 mV at 0.25 ns); a finer step at every point of these rows would cost more than
* half an hour of CI on 2 cores. load_step_bcs and load_step_trimmed run the thinnest crossings
* at 0.25 ns, and the trimmed part's step lies above this point's.
.options method=gear reltol=1e-4 klu
.tran 5n 10u
.end
