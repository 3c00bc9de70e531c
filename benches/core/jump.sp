culspike jump on the flat extracted core: one packet from a step of u, with and without supply ripple
* the flat extraction names the pulse generator's busy net xpg_busy
.control
set busy_node = xdut.xcore.xpg_busy
.endc
.param levels=0
.include benches/jump_body.spice
.end
