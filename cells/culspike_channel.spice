* nb_int has no load here; bias_tree uses it to make pb_int
.subckt culspike_channel in vref ibias spike vdd vss
xbias ibias nb_comp pb_comp nb_int pb_int nb_ota nb_pg vdd vss bias_tree
xcore in thr vg vref spike pb_comp nb_comp pb_int nb_pg vdd vss encoder_core
xota thr in vg nb_ota vdd vss leak_ota
.ends culspike_channel
