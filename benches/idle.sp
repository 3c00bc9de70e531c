culspike idle: power-up with the idle tone, margin and late spikes
.param rip=0 rip_on=1 rip_cycles=1 bias_at=0
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

* idle tone, 10 mV peak at 1 kHz from t = 0
vin ins 0 sin(0.9 10m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(xdut.thr) v(in)
tran 200n 10m 0 2u uic
wrdata idle.dat v(spike) v(xdut.thr) v(in)
.endc
.end
