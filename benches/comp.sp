culspike comparator: trip points, hysteresis, offset and delay
* inn sits at vinn, or at vdd less inn_below_vdd when that is set. the trip
* points are read quasi-statically: found on a 50 uV/us ramp up and down over
* inn +- 25 mV, then each re-crossed over 4 mV at 2 uV/us (the window starts
* 2.5 mV before the ramp's reading, which is late by the ramp's delay). then
* inp steps from 50 mV short of each trip point to 10 mV past it. a mismatch
* sample runs the ramps alone: only the offset has a sample row. a dc sweep
* does not serve: in the compatibility mode that signoff runs, points inside
* the window land on either branch.
* the pulse generator's trig is held low through rpark while the trip points
* are read: a gate input draws no current, so the transfer is the same, and 2
* ms of output high would fire it fifty times. the steps drive trig
.param vinn=0.9 inn_below_vdd=0
.param below={inn_below_vdd}
.param vin={vinn + (below > 0 ? vdd - below - vinn : 0)}
.param load=0
.param ta=100u tb=1.1m tc=2.1m td=2.2m te=2.3m tf=2.4m tg=2.5m
.param va={vin-0.025} vb={vin+0.025} vc={vin-0.025} vd={vin-0.025} ve={vin-0.025}
.param vf={vin-0.025} vg={vin-0.025}
.csparam mismatch={MC_MM_SWITCH}
.csparam vin_cs={vin}
.csparam half={vdd/2}

vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
vamm vdd vddc 0
.param ibias_pin=50n
ib ibias 0 {ibias_pin}
cb ibias 0 1p
vinn inns 0 {vin}
rinn inns inn 1k
vinp inps 0 pwl(0 {va} {ta} {va} {tb} {vb} {tc} {vc} {td} {vd} {te} {ve} {tf} {vf} {tg} {vg})
rinp inps inp 1k

xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree
xcmp inp inn out pb_comp nb_comp vddc 0 comparator
rtrig out trig {load > 0 ? 1m : 1t}
rpark trig 0 {load > 0 ? 1t : 1}
xpg trig ph1 ph1e ph2 ph2e spike nb_pg vdd 0 pulse_gen
cph1 ph1 0 10f
cph1e ph1e 0 10f
cph2 ph2 0 10f
cph2e ph2e 0 10f
cspike spike 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(out) i(vamm)

* the ramps: rise found on the way up, fall on the way down
tran 1u 2.1m 0 5u uic
meas tran ramp_rise find v(inp) when v(out)=half rise=1 from=100u
meas tran ramp_fall find v(inp) when v(out)=half fall=1 from=1.1m
let r1 = ramp_rise - 2.5m
let r2 = ramp_rise + 1.5m
let f1 = ramp_fall + 2.5m
let f2 = ramp_fall - 1.5m

* the re-crossings: from low, 4 mV in 2 ms each way, the output left high in
* between
alterparam tb = 110u
alterparam tc = 2.11m
alterparam td = 2.12m
alterparam te = 2.2m
alterparam tf = 4.2m
alterparam tg = 4.21m
alterparam vb = $&r1
alterparam vc = $&r2
alterparam vd = $&f1
alterparam ve = $&f1
alterparam vf = $&f2
alterparam vg = $&f2
reset
tran 1u 4.2m 0 5u uic
wrdata comp_trip.dat v(inp) v(out)
meas tran trip_rise_v find v(inp) when v(out)=half rise=1 from=110u
meas tran trip_fall_v find v(inp) when v(out)=half fall=1 from=2.12m
let hyst_mv = (trip_rise_v - trip_fall_v)*1000
let offset_mv = ((trip_rise_v + trip_fall_v)/2 - vin_cs)*1000
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"

* steps, with the pulse generator on the output: rise at 300 us, fall at 500 us
if mismatch = 0
let s1 = trip_rise_v - 0.05
let s2 = trip_rise_v + 0.01
let s3 = trip_fall_v + 0.05
let s4 = trip_fall_v - 0.01
alterparam load = 1
alterparam ta = 300u
alterparam tb = 300.1u
alterparam tc = 400u
alterparam td = 400.1u
alterparam te = 500u
alterparam tf = 500.1u
alterparam tg = 600u
alterparam va = $&s1
alterparam vb = $&s2
alterparam vc = $&s2
alterparam vd = $&s3
alterparam ve = $&s3
alterparam vf = $&s4
alterparam vg = $&s4
reset
tran 100n 600u 0 1u uic
meas tran idd avg i(vamm) from=250u to=300u
meas tran t_rise when v(out)=half rise=1 from=300u
meas tran t_fall when v(out)=half fall=1 from=500u
let idd_na = idd*1e9
let delay_rise_us = (t_rise - 300.05u)*1e6
let delay_fall_us = (t_fall - 500.05u)*1e6
let delay_us = delay_rise_us
if delay_fall_us > delay_rise_us
  let delay_us = delay_fall_us
end
echo "idd_na = $&idd_na"
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "delay_us = $&delay_us"
end
.endc
.end
