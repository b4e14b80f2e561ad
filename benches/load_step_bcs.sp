* sigma-rail load step with the kit's bcs resistors and MIM, 0 to 10 mA and back in 100 ns into 100 pF
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.include benches/include/nodeset_on.sp
.include benches/include/nodeset_n2.sp
.include benches/include/load_step_run.sp
.include benches/include/passives_bcs.sp
.param vref=0.6 cload=100p

* Halving the 0.25 ns step moves the figures by 0.02 mV here (ss, 85 C, 1.08 V), halving 0.5 ns
* by 0.03 mV. With 30 fF across Rz halving 0.5 ns moved the undershoot by 0.2 mV, so 0.25 ns is kept.
.options method=gear reltol=1e-4 klu
.tran 5n 10u 0 0.25n
.end
