culspike ripple on the flat extracted core: idle tone under square supply ripple
* the flat extraction names the pulse generator's busy net xpg_busy
.control
set busy_node = xdut.xcore.xpg_busy
.endc
.param strong=0
.include benches/ripple_body.spice
.end
