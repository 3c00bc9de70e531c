culspike channel: power-up, idle tone, 300 mV burst from 15 to 45 ms, idle to 80 ms, window counter co-simulated
.param rip=0 rip_on=1 rip_cycles=1 bias_at=0
.include cells/culspike_channel.spice
.include cells/encoder_core.spice
.include benches/channel_fixture.spice

* idle tone plus a burst that starts and ends at zero crossings
vtone ins nb1 sin(0.9 10m 1k)
vburst nb1 nb2 sin(0 290m 1k 15m)
vstop nb2 0 sin(0 -290m 1k 45m)

* window counter (make cosim) on spike, still loaded by the fixture's 10 fF;
* win rises at 10, 20, ... ms, reset is released at 8 ms. clk is a digital
* oscillator, so that it forces no analog time step
vwin win 0 pulse(0 {vdd} 10m 10n 10n 5m 10m)
vrst rst_n 0 pwl(0 0 8m 0 8.00001m {vdd})
aclk 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[500k 500k]
asense [rst_n win spike] [rst_n_d win_d spike_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2}
acounter [clk rst_n_d win_d spike_d] [count7 count6 count5 count4 count3 count2 count1 count0 speech_d onset_d offset_d] counter
.model counter d_cosim simulation="$ROOT/build/cosim/window_counter_cosim.so"
aflags [speech_d onset_d offset_d] [speech onset offset] flag
.model flag dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
* with any XSPICE device ngspice lowers trtol from 7 to 1 for the whole
* circuit; xtrtol keeps the analog time steps of the run without the counter
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(spike) v(vdd) i(vsup) i(vrefs) v(xdut.xcore.xpg.busy) v(win) v(speech) v(onset) v(offset) v(in) v(xdut.thr)
tran 500n 80m 0 2u uic
let busy = v(xdut.xcore.xpg.busy)
wrdata channel.dat v(spike) v(vdd) i(vsup) i(vrefs) busy v(win) v(speech) v(onset) v(offset) v(in) v(xdut.thr)
.endc
.end
