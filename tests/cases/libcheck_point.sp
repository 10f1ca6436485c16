* libcheck point: tpLH - tpHL of spx_clkbuf_4 and spx_inv_1 between table entries, the library's edges into a capacitor
vsupply vdd 0 {vdd}

* the rising and falling edges of lib/spx_edges.toml as (time from 50% in
* 20% to 80% times, share of the swing), stretched here by the slew; the
* outer points hold each edge flat, because pwl() extrapolates its ends
.param rise_at=1n fall_at=4n

* spx_clkbuf_4: 28.284 ps from 20% to 80% into 31.749 fF
.param clkbuf_slew=28.284p
bclkbuf clkbuf_in 0 v = {vdd} * (pwl((time-rise_at)/clkbuf_slew, -1e6,0, -0.86091,0, -0.81970,0.01, -0.78607,0.02, -0.70691,0.05, -0.60618,0.1, -0.52134,0.15, -0.44354,0.2, -0.29611,0.3, -0.15028,0.4, 0.00000,0.5, 0.16014,0.6, 0.33888,0.7, 0.55646,0.8, 0.69586,0.85, 0.88008,0.9, 1.17701,0.95, 1.55390,0.98, 1.83409,0.99, 2.11244,0.995, 2.75608,1, 1e6,1)
+ - pwl((time-fall_at)/clkbuf_slew, -1e6,0, -0.91639,0, -0.87711,0.01, -0.84370,0.02, -0.76177,0.05, -0.65319,0.1, -0.55991,0.15, -0.47407,0.2, -0.31280,0.3, -0.15662,0.4, 0.00000,0.5, 0.16110,0.6, 0.33218,0.7, 0.52593,0.8, 0.64196,0.85, 0.78774,0.9, 1.01179,0.95, 1.28816,0.98, 1.49220,0.99, 1.69520,0.995, 2.16799,1, 1e6,1))
xclkbuf clkbuf_in clkbuf_out vdd 0 spx_clkbuf_4
cclkbuf clkbuf_out 0 31.749f

* spx_inv_1: 56.569 ps from 20% to 80% into 8.132 fF
.param inv_slew=56.569p
binv inv_in 0 v = {vdd} * (pwl((time-rise_at)/inv_slew, -1e6,0, -0.86091,0, -0.81970,0.01, -0.78607,0.02, -0.70691,0.05, -0.60618,0.1, -0.52134,0.15, -0.44354,0.2, -0.29611,0.3, -0.15028,0.4, 0.00000,0.5, 0.16014,0.6, 0.33888,0.7, 0.55646,0.8, 0.69586,0.85, 0.88008,0.9, 1.17701,0.95, 1.55390,0.98, 1.83409,0.99, 2.11244,0.995, 2.75608,1, 1e6,1)
+ - pwl((time-fall_at)/inv_slew, -1e6,0, -0.91639,0, -0.87711,0.01, -0.84370,0.02, -0.76177,0.05, -0.65319,0.1, -0.55991,0.15, -0.47407,0.2, -0.31280,0.3, -0.15662,0.4, 0.00000,0.5, 0.16110,0.6, 0.33218,0.7, 0.52593,0.8, 0.64196,0.85, 0.78774,0.9, 1.01179,0.95, 1.28816,0.98, 1.49220,0.99, 1.69520,0.995, 2.16799,1, 1e6,1))
xinv inv_in inv_out vdd 0 spx_inv_1
cinv inv_out 0 8.132f

.tran 0.2p 7n 0 0.2p

.meas tran clkbuf_lh trig v(clkbuf_in) val='vdd/2' rise=1 targ v(clkbuf_out) val='vdd/2' rise=1
.meas tran clkbuf_hl trig v(clkbuf_in) val='vdd/2' fall=1 targ v(clkbuf_out) val='vdd/2' fall=1
.meas tran spx_clkbuf_4_point_mismatch_ps param='(clkbuf_lh-clkbuf_hl)*1e12'
.meas tran inv_lh trig v(inv_in) val='vdd/2' fall=1 targ v(inv_out) val='vdd/2' rise=1
.meas tran inv_hl trig v(inv_in) val='vdd/2' rise=1 targ v(inv_out) val='vdd/2' fall=1
.meas tran spx_inv_1_point_mismatch_ps param='(inv_lh-inv_hl)*1e12'
.end
