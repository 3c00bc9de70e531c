culspike jump: one packet from a step of u, with and without supply ripple
* u steps by 80 mV at 8 ms for 20 us, longer than the comparator's slowest
* delay at 30 mV overdrive, so exactly one packet fires; benches/post/figures.py
* fits the decay and removes the step's own leak charge
.param rip=0 rip_on=7m rip_cycles=200
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

vin ins 0 pwl(0 0.9 8m 0.9 8.0001m 0.98 8.0201m 0.98 8.0202m 0.9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(in) v(xdut.thr) v(xdut.vg) v(vref) v(xdut.xcore.ph2e)
tran 200n 16m 0 2u uic
wrdata jump_quiet.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e)
alterparam rip=50m
reset
tran 200n 16m 0 2u uic
wrdata jump_ripple.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e)
.endc
.end
