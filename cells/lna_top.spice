.subckt lna_top rf_in rf_out aux_en trim2 trim1 trim0 vdd vss
Xref vdd vss ib1 ib2 cgm_ref
Xbias vdd vss ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vsink vsink_aux ds_bias
Xcore vdd vss in src tank vb1 vcas lna_core
Xout vdd vss tank rf_out vg_main vg_aux vsink vsink_aux ds_out

* OFF-CORE COILS (Q 10 at 2.44 GHz)
XLg rf_in in ind_q10 l=6.8n
XLs src vss ind_q10 l=0.85n
XLt vdd tank ind_q10 l=1.7n
.ends lna_top
