culspike jump: one packet from a step of u, with and without supply ripple
.param levels=0
.control
set busy_node = xdut.xcore.xpg.busy
.endc
.include benches/jump_body.spice
.end
