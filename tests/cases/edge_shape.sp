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

* driven by a cell whose own input is the library's 80 ps edge, as a timer
* takes the input port of a netlist: the rising and falling edges of
* lib/spx_edges.toml, stretched here by the slew
.param lib_slew=80p lib_rise=0.5n lib_fall=1.5n
blib lib 0 v = {vdd} * (pwl((time-lib_rise)/lib_slew, -1e6,0, -0.86091,0, -0.81970,0.01, -0.78607,0.02, -0.70691,0.05, -0.60618,0.1, -0.52134,0.15, -0.44354,0.2, -0.29611,0.3, -0.15028,0.4, 0.00000,0.5, 0.16014,0.6, 0.33888,0.7, 0.55646,0.8, 0.69586,0.85, 0.88008,0.9, 1.17701,0.95, 1.55390,0.98, 1.83409,0.99, 2.11244,0.995, 2.75608,1, 1e6,1)
+ - pwl((time-lib_fall)/lib_slew, -1e6,0, -0.91639,0, -0.87711,0.01, -0.84370,0.02, -0.76177,0.05, -0.65319,0.1, -0.55991,0.15, -0.47407,0.2, -0.31280,0.3, -0.15662,0.4, 0.00000,0.5, 0.16110,0.6, 0.33218,0.7, 0.52593,0.8, 0.64196,0.85, 0.78774,0.9, 1.01179,0.95, 1.28816,0.98, 1.49220,0.99, 1.69520,0.995, 2.16799,1, 1e6,1))
xlib_inv lib lib_edge vdd 0 spx_inv_1
clib_edge lib_edge 0 1.2f
xlib lib_edge lib_out vdd 0 spx_buf_2
clib lib_out 0 0.5f
xlib_load lib_out lib_end vdd 0 spx_clkbuf_4
clib_end lib_end 0 0.4f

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
* the library-edge circuit has one edge of each sense
.meas tran lib_lh trig v(lib_edge) val='vdd/2' rise=1 targ v(lib_out) val='vdd/2' rise=1
.meas tran lib_hl trig v(lib_edge) val='vdd/2' fall=1 targ v(lib_out) val='vdd/2' fall=1
.meas tran lib_rise_slew trig v(lib_edge) val='0.2*vdd' rise=1 targ v(lib_edge) val='0.8*vdd' rise=1
.meas tran lib_fall_slew trig v(lib_edge) val='0.8*vdd' fall=1 targ v(lib_edge) val='0.2*vdd' fall=1
.meas tran spx_buf_2_library_mismatch_ps param='(lib_lh-lib_hl)*1e12'
.end
