.subckt detector x1p x1n vref clk det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ibias vdd vss
xcf hold_hi hold_sf cmpck cf vdd vss dcomp
xbf fast cf vdd vss sg13g2_buf_1
.ends detector
