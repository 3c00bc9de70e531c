pulse generator timing and supply charge

* supply: corner vdd through 1 ohm, separate sources for bias and pulse_gen
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd_r 1
vbt vdd_r vdd_bt 0
vpg vdd_r vdd_pg 0

* bias
.param ibias_pin=50n
ibias ibias 0 {ibias_pin}
cib ibias 0 1p
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd_bt 0 bias_tree

* trigger: a lone 5 us pulse, 300 us held high, then a 10 ns pulse with 2 ns edges
vtrig trig_src 0 pwl(0 0 200u 0 200.02u {vdd} 205u {vdd} 205.02u 0
+ 300u 0 300.02u {vdd} 600u {vdd} 600.02u 0
+ 700u 0 700.002u {vdd} 700.01u {vdd} 700.012u 0)
rtrig trig_src trig 1k

* vdd/2 for the edge measures
.csparam half = {vdd/2}

xdut trig ph1 ph1e ph2 ph2e spike nb_pg vdd_pg 0 pulse_gen

* loads
cl1 ph1 0 10f
cl2 ph1e 0 10f
cl3 ph2 0 10f
cl4 ph2e 0 10f
cl5 spike 0 10f

.control
set num_threads=1
save v(ph1) v(ph1e) v(ph2) v(ph2e) v(spike) i(vpg) v(xdut.busy)
tran 10n 760u uic

* first firing
meas tran ph1e_fall when v(ph1e)=half fall=1 td=199u
meas tran ph1_fall when v(ph1)=half fall=1 td=199u
meas tran ph2_rise when v(ph2)=half rise=1 td=199u
meas tran ph2e_fall when v(ph2e)=half fall=1 td=199u
meas tran ph2_fall when v(ph2)=half fall=1 td=199u
meas tran ph1_rise when v(ph1)=half rise=1 td=199u

* re-firing under a held trigger
meas tran refire_1 when v(ph2)=half rise=1 td=299u
meas tran refire_2 when v(ph2)=half rise=2 td=299u

* supply current and charge
meas tran idle_current avg i(vpg) from=150u to=199u
meas tran firing_charge integ i(vpg) from=199u to=260u

let ph2_us = (ph2_fall - ph2_rise)/1u
let refractory_us = (refire_2 - refire_1)/1u
let gap_rise = ph2_rise - ph1_fall
let gap_fall = ph1_rise - ph2_fall
let nonoverlap_ns = gap_rise/1n
if gap_fall < gap_rise
  let nonoverlap_ns = gap_fall/1n
end
let ph2e_lead_ns = (ph2_fall - ph2e_fall)/1n
let early_ns = (ph1_fall - ph1e_fall)/1n
let static_na = idle_current/1n
let charge_pc = (firing_charge - idle_current*61u)/1p

* spikes: rising edges of spike across vdd/2
let high = v(spike) gt half
let points = length(high)
let rising = high[1,points-1] gt high[0,points-2]
let edge_time = time[1,points-1]
let in_long = (edge_time gt 299u) and (edge_time lt 640u)
let in_idle = edge_time lt 199u
let in_short = (edge_time gt 699u) and (edge_time lt 760u)
let in_fired = edge_time gt 199u
let spikes_long = mean(rising * in_long) * (points - 1)
let spikes_idle = mean(rising * in_idle) * (points - 1)
let spikes_short = mean(rising * in_short) * (points - 1)
let spikes_fired = mean(rising * in_fired) * (points - 1)

* one busy edge and one ph1e opening a spike: the sensor once rang at each release
let busy_high = v(xdut.busy) gt half
let busy_rising = busy_high[1,points-1] gt busy_high[0,points-2]
let ph1e_low = v(ph1e) lt half
let ph1e_opening = ph1e_low[1,points-1] gt ph1e_low[0,points-2]
let busy_rises = mean(busy_rising * in_fired) * (points - 1)
let ph1e_opens = mean(ph1e_opening * in_fired) * (points - 1)
let extra_edges = busy_rises + ph1e_opens - 2 * spikes_fired

echo "ph2_us = $&ph2_us"
echo "refractory_us = $&refractory_us"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "ph2e_lead_ns = $&ph2e_lead_ns"
echo "early_ns = $&early_ns"
echo "static_na = $&static_na"
echo "charge_pc = $&charge_pc"
echo "spikes_long = $&spikes_long"
echo "spikes_idle = $&spikes_idle"
echo "spikes_short = $&spikes_short"
echo "extra_edges = $&extra_edges"
.endc
.end
