culspike comparator: trip points, hysteresis, offset and delay
* inp ramps 0.85 -> 0.95 -> 0.85 V over 4 ms; then it steps from 50 mV short of
* each trip point to 10 mV past it. the comparator has its own supply ammeter.
* a mismatch sample runs the ramp alone: only the offset has a sample row
.param mode=0 vlo=0.85 vhi=0.86 vfh=0.9 vfl=0.84
.csparam mismatch={MC_MM_SWITCH}

vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
vamm vdd vddc 0
vrefs vrefs 0 0.5
.param ibias_pin=50n
ib ibias 0 {ibias_pin}
cb ibias 0 1p
vinn inns 0 0.9
rinn inns inn 1k
* mode 0: the ramp; mode 1: the steps, with levels set from the ramp's trip points
vramp inps inpm pwl(0 {0.85*(1-mode)} 1m {0.85*(1-mode)} 3m {0.95*(1-mode)} 5m {0.85*(1-mode)})
vstep inpm 0 pwl(0 {mode*vlo} 1m {mode*vlo} 1.0001m {mode*vhi} 1.2m {mode*vhi} 1.2001m {mode*vfh} 1.4m {mode*vfh} 1.4001m {mode*vfl})
rinp inps inp 1k

xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd 0 bias_tree
xcmp inp inn out pb_comp nb_comp vddc 0 comparator
xpg out ph1 ph1e ph2 ph2e spike nb_pg vdd 0 pulse_gen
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
tran 1u 6m 0 5u uic
wrdata comp_ramp.dat v(inp) v(out)
meas tran trip_rise_v find v(inp) when v(out)=0.9 rise=1 from=1m
meas tran trip_fall_v find v(inp) when v(out)=0.9 fall=1 from=3m
meas tran idd avg i(vamm) from=0.8m to=1m
let hyst_mv = (trip_rise_v - trip_fall_v)*1000
let offset_mv = ((trip_rise_v + trip_fall_v)/2 - 0.9)*1000
let idd_na = idd*1e9
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "idd_na = $&idd_na"

* steps: from 50 mV short of each trip point to 10 mV past it
if mismatch = 0
let lo = trip_rise_v - 0.05
let hi = trip_rise_v + 0.01
let fh = trip_fall_v + 0.05
let fl = trip_fall_v - 0.01
alterparam mode = 1
alterparam vlo = $&lo
alterparam vhi = $&hi
alterparam vfh = $&fh
alterparam vfl = $&fl
reset
tran 50n 1.6m 0 1u uic
meas tran t_rise when v(out)=0.9 rise=1 from=1m
meas tran t_fall when v(out)=0.9 fall=1 from=1.4m
let delay_rise_us = (t_rise - 1.00005m)*1e6
let delay_fall_us = (t_fall - 1.40005m)*1e6
let delay_us = delay_rise_us
if delay_fall_us > delay_rise_us
  let delay_us = delay_fall_us
end
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "delay_us = $&delay_us"
end
.endc
.end
