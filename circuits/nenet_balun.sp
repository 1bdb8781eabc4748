* nenet_balun: analog top
.subckt nenet_balun vdd vss rf_in out_p out_n iref bias_on fast_charge
xcore vdd vss rf_in out_cg out_cs cg_gate cas_gate src_ref src_gate cs_ref cs_gate lna_core
xbias vdd vss iref bias_on fast_charge cg_gate cas_gate src_ref src_gate cs_ref cs_gate fol_gate bias_tree
xfol vdd vss out_cg out_cs out_p out_n fol_gate followers
xwells vdd rf_in wells
.ends nenet_balun
