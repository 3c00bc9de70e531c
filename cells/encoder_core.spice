.subckt encoder_core in x vg vref spike pb_comp nb_comp pb_int nb_pg vdd vss
xcmp in x trig pb_comp nb_comp vdd vss comparator
xpg trig ph1 ph1e ph2 ph2e spike nb_pg vdd vss pulse_gen
xsw a b vg vref ph1 ph1e ph2 ph2e vdd vss packet_switches
xint vref vg x pb_int ph2 vdd vss integrator_amp
xcap a b x vg cap_array
.ends encoder_core
