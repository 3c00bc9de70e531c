* the ripple bench's netlist and runs; the deck that includes it sets busy_node
* 50 mV pp, 100 kHz, 5 ns edges from 8 to 13 ms; again at 200 mV pp when
* strong = 1 (the deck sets it). benches/post/figures.py counts the spikes
.param rip=50m rip_on=8m rip_cycles=500 bias_at=0
.csparam strong={strong}
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

vin ins 0 sin(0.9 10m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v($busy_node)
tran 200n 13m 0 2u uic
let busy = v($busy_node)
wrdata ripple_50mv.dat v(spike) busy
if strong = 1
alterparam rip=200m
reset
tran 200n 13m 0 2u uic
let busy = v($busy_node)
wrdata ripple_200mv.dat v(spike) busy
end
.endc
