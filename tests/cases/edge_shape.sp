* edge shape: spx_buf_2 driven by spx_inv_1's edge, and by straight ramps of that edge's 20% to 80% slews
vsupply vdd 0 {vdd}

* driven by a cell: an 80 ps ramp into spx_inv_1, whose output drives spx_buf_2
vin in 0 pulse(0 {vdd} 0.5n 133.33p 133.33p 866.67p 2n)
xinv in edge vdd 0 spx_inv_1
cedge edge 0 1.2f
xcell edge cell_out vdd 0 spx_buf_2
ccell cell_out 0 0.5f
xcell_load cell_out cell_end vdd 0 spx_clkbuf_4
ccell_end cell_end 0 0.4f

* driven by ramps of the slews that spx_inv_1's edge has at the typical corner
vramp ramp 0 pulse(0 {vdd} 0.5n 56.77p 46.1p 900p 2n)
xramp ramp ramp_out vdd 0 spx_buf_2
cramp ramp_out 0 0.5f
xramp_load ramp_out ramp_end vdd 0 spx_clkbuf_4
cramp_end ramp_end 0 0.4f

.tran 1p 4.4n 0 1p

* second period of each source
.meas tran edge_lh trig v(edge) val='vdd/2' rise=2 targ v(cell_out) val='vdd/2' rise=2
.meas tran edge_hl trig v(edge) val='vdd/2' fall=2 targ v(cell_out) val='vdd/2' fall=2
.meas tran edge_rise_slew trig v(edge) val='0.2*vdd' rise=2 targ v(edge) val='0.8*vdd' rise=2
.meas tran edge_fall_slew trig v(edge) val='0.8*vdd' fall=2 targ v(edge) val='0.2*vdd' fall=2
.meas tran spx_buf_2_edge_mismatch_ps param='(edge_lh-edge_hl)*1e12'
.meas tran ramp_lh trig v(ramp) val='vdd/2' rise=2 targ v(ramp_out) val='vdd/2' rise=2
.meas tran ramp_hl trig v(ramp) val='vdd/2' fall=2 targ v(ramp_out) val='vdd/2' fall=2
.meas tran spx_buf_2_ramp_mismatch_ps param='(ramp_lh-ramp_hl)*1e12'
.end
