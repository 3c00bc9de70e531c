culspike jump at three threshold levels: one packet from a step of u at 0.65, 0.9 and 1.15 V
.param levels=1
.control
set busy_node = xdut.xcore.xpg.busy
.endc
.include benches/jump_body.spice
.end
