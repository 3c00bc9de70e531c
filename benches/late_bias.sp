culspike late bias: the supply at 0, the bias 2 ms later, idle tone
* with ibias absent every line is off and x drifts on 10 pF; the channel must
* start from there without a spike from 5 ms after the bias and settle to its
* idle margin by 10 ms after it (benches/post/figures.py late_bias)
.param rip=0 rip_on=1 rip_cycles=1 bias_at=2m
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

vin ins 0 sin(0.9 10m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(xdut.thr) v(in)
tran 200n 12m 0 2u uic
wrdata late_bias.dat v(spike) v(xdut.thr) v(in)
.endc
.end
