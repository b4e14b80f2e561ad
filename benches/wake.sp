* sigma-rail wake-up, EN to VOUT within 1 %, 1 mA into 100 pF
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
rload vout 0 900
cl vout 0 100p

.options method=gear reltol=1e-4
.save v(vout) i(vin) v(vin) v(xdut.xcore.vgn) v(xdut.xcore.vgp)
.tran 10n 10u

* The band is 1 % of the settled VOUT. A VOUT that settles more than 2 % away
* from 0.9 V never woke, so the figure is then the whole run after the edge.
.control
run
meas tran vfinal avg v(vout) from=9u to=10u
let outside = abs(v(vout) - vfinal) gt (0.01 * vfinal)
let after = time ge 1u
let last_out = vecmax(time * outside * after)
let wake_us = (last_out gt 1u) * (last_out - 1u) * 1e6
if abs(vfinal - 0.9) gt 0.018
  let wake_us = 9
end
* inrush: peak supply current after EN
let ivin = -i(vin)
meas tran inrush_a max ivin from=1u to=10u
let inrush_ma = inrush_a * 1000

* dip: largest fall of VOUT below its running peak after EN
let vout = v(vout)
let points = length(time)
let index = 0
let peak = -1
let dip = 0
while index < points
  if time[index] ge 1u
    if vout[index] gt peak
      let peak = vout[index]
    end
    if peak - vout[index] gt dip
      let dip = peak - vout[index]
    end
  end
  let index = index + 1
end
let wake_dip_mv = dip * 1000

* highest level of the amplifier's outputs after EN, against VIN
meas tran vgn_peak_v max v(xdut.xcore.vgn) from=1u to=10u
meas tran vgp_peak_v max v(xdut.xcore.vgp) from=1u to=10u
meas tran vsupply avg v(vin) from=1u to=10u
let vg_below_vin_mv = 1000 * (vsupply - max(vgn_peak_v, vgp_peak_v))
print vfinal wake_us inrush_ma wake_dip_mv vgn_peak_v vgp_peak_v vg_below_vin_mv
* the waveform for the datasheet, in this run's folder
wrdata wake_vout.txt v(vout)
.endc
.end
