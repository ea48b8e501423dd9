.subckt lna_top rf_in rf_out aux_en trim2 trim1 trim0 vdd vss
Xref vdd vss ib1 ib2 cgm_ref
Xbias vdd vss ib1 ib2 aux_en trim2 trim1 trim0 vb1 vcas vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c ds_bias
Xcore vdd vss in src tank vb1 vcas lna_core
Xout vdd vss tank rf_out vg_main vg_aux vgm_i vga_i vsink iaux so_r s5c vdd vdd ds_out
Xcoils rf_in in src tank vdd vss lna_coils
.ends lna_top

* OFF-CORE COILS (Q 10 at 2.44 GHz): the one definition, also used by benches that wire the blocks by hand
.subckt lna_coils rf_in in src tank vdd vss
XLg rf_in in ind_q10 l=6.8n     ; gate coil: tunes Cgs + Cex at 2.44 GHz
XLs src vss ind_q10 l=0.85n     ; degeneration: Re(Zin) = gm1 Ls/Ctot = 50 ohm
XLt vdd tank ind_q10 l=1.7n     ; tank coil with C1 and the followers' load
.ends lna_coils
