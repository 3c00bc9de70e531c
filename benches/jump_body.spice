* the jump bench's netlist and runs; the deck that includes it sets busy_node,
* the pulse generator's busy net as the netlist under test names it
* u steps by 80 mV at 8 ms for 20 us, longer than the comparator's slowest
* delay at 30 mV overdrive, so exactly one packet fires; benches/post/figures.py
* fits the decay and removes the step's own leak charge. with levels = 1 the
* quiet run is repeated with u at 0.65 and 1.15 V, for v0 against the
* threshold level (the datasheet's curve; no row reads it).
* a mismatch sample runs the quiet packet alone: only v0 has a sample row
.param rip=0 rip_on=7m rip_cycles=200 bias_at=0 ubase=0.9
.csparam mismatch={MC_MM_SWITCH}
.csparam levels={levels}
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

vin ins 0 pwl(0 {ubase} 8m {ubase} 8.0001m {ubase+0.08} 8.0201m {ubase+0.08} 8.0202m {ubase})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(spike) v(in) v(xdut.thr) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) v($busy_node)
tran 200n 16m 0 2u uic
let busy = v($busy_node)
wrdata jump_quiet.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) busy
echo "mismatch_sample $&mismatch" > jump_sample.txt
if mismatch = 0
alterparam rip=50m
reset
tran 200n 16m 0 2u uic
let busy = v($busy_node)
wrdata jump_ripple.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) busy
if levels = 1
alterparam rip=0
alterparam ubase=0.65
reset
tran 200n 16m 0 2u uic
let busy = v($busy_node)
wrdata jump_low.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) busy
alterparam ubase=1.15
reset
tran 200n 16m 0 2u uic
let busy = v($busy_node)
wrdata jump_high.dat v(xdut.thr) v(in) v(spike) v(xdut.vg) v(vref) v(xdut.xcore.ph2e) busy
end
end
.endc
