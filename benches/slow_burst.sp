culspike slow burst: power-up, idle tone, 300 mV peak 100 Hz burst from 15 to 45 ms, idle to 80 ms
* a slow input crosses the threshold with little overdrive, where a set pulse
* that ended itself once parked the busy latch of an earlier pulse generator at
* its metastable point
.param rip=0 rip_on=1 rip_cycles=1 bias_at=0
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

* idle tone plus a burst that starts and ends at zero crossings
vtone ins nb1 sin(0.9 10m 1k)
vburst nb1 nb2 sin(0 290m 100 15m)
vstop nb2 0 sin(0 -290m 100 45m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(xdut.xcore.xpg.busy)
tran 500n 80m 0 2u uic
let busy = v(xdut.xcore.xpg.busy)
wrdata slow_burst.dat v(spike) busy
.endc
.end
