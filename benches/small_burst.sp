culspike small burst: 120 mV peak from 15 ms, first full window
.param rip=0 rip_on=1 rip_cycles=1 bias_at=0
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

vtone ins nb1 sin(0.9 10m 1k)
vburst nb1 0 sin(0 110m 1k 15m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike)
tran 500n 30m 0 2u uic
wrdata small_burst.dat v(spike)
.endc
.end
