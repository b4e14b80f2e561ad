* sigma-rail quiescent current at zero load, DC, for its sensitivity to each transistor's threshold
* scripts/iq_sensitivity.py puts a 0 V source in series with every gate and appends the control
* part that steps each source by that device's threshold sigma in turn, at the marker line below.
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.include benches/include/nodeset_on.sp
.param vref=0.6

* enabled from the start: the operating point, not the wake, is what is asked
ven en 0 {vdd}
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

* @control
.end
