* libcheck point: tpLH - tpHL of spx_clkbuf_4 and spx_inv_1 between table entries, a straight ramp into a capacitor
vsupply vdd 0 {vdd}

* spx_clkbuf_4: 28.284 ps from 20% to 80% (a 47.14 ps ramp) into 31.749 fF
vclkbuf clkbuf_in 0 pulse(0 {vdd} 100p 47.14p 47.14p 1952.86p 4000p)
xclkbuf clkbuf_in clkbuf_out vdd 0 spx_clkbuf_4
cclkbuf clkbuf_out 0 31.749f

* spx_inv_1: 56.569 ps from 20% to 80% (a 94.282 ps ramp) into 8.132 fF
vinv inv_in 0 pulse(0 {vdd} 100p 94.282p 94.282p 1905.718p 4000p)
xinv inv_in inv_out vdd 0 spx_inv_1
cinv inv_out 0 8.132f

.tran 1p 8.2n 0 1p

* second period of each source
.meas tran clkbuf_lh trig v(clkbuf_in) val='vdd/2' rise=2 targ v(clkbuf_out) val='vdd/2' rise=2
.meas tran clkbuf_hl trig v(clkbuf_in) val='vdd/2' fall=2 targ v(clkbuf_out) val='vdd/2' fall=2
.meas tran spx_clkbuf_4_point_mismatch_ps param='(clkbuf_lh-clkbuf_hl)*1e12'
.meas tran inv_lh trig v(inv_in) val='vdd/2' fall=2 targ v(inv_out) val='vdd/2' rise=2
.meas tran inv_hl trig v(inv_in) val='vdd/2' rise=2 targ v(inv_out) val='vdd/2' fall=2
.meas tran spx_inv_1_point_mismatch_ps param='(inv_lh-inv_hl)*1e12'
.end
