culspike ripple: idle tone under square supply ripple
.control
set busy_node = xdut.xcore.xpg.busy
.endc
.param strong=1
.include benches/ripple_body.spice
.end
