* culspike channel on its bench: supply ramp and ripple, reference, bias pull,
* input through 10 kohm, spike loaded by the counter's input.
* parameters: rip (ripple pp), rip_on, rip_cycles, ibias_pin and bias_at (when
* the bias sink starts its 10 us ramp); the deck drives node ins

* supply: 10 us ramp, then a square ripple of rip pp as two half sources
vsup vsup 0 pwl(0 0 10u {vdd})
vriph vrip1 vsup pulse(0 {rip/2} {rip_on} 5n 5n 4.995u 10u {rip_cycles})
vripl vrip2 vrip1 pulse(0 {-rip/2} {rip_on+5u} 5n 5n 4.995u 10u {rip_cycles})
rsup vrip2 vdd 1

* reference, and the bias sink: no shunt resistance, so the pin carries
* exactly ibias_pin
vrefs vrefs 0 0.5
rref vrefs vref 1k
.param ibias_pin=50n
ib ibias 0 pwl(0 0 {bias_at+1n} 0 {bias_at+10u} {ibias_pin})
cb ibias 0 1p

* input source impedance and spike load
rin ins in 10k
cspike spike 0 10f

xdut in vref ibias spike vdd 0 culspike_channel
