* slew bench: tpLH - tpHL of each clock buffer over its input edge and load
* written by span.benches (python -m span.benches); edit the generator, not this file
.options reltol=0.001
vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 100p 20p 20p 980p 2000p)

* spx_clkbuf_4, standard load 44.9 fF
xspx_clkbuf_4_std_drive clock spx_clkbuf_4_std_in vdd 0 spx_clkbuf_4
cspx_clkbuf_4_std_drive spx_clkbuf_4_std_in 0 4.49e-14
vspx_clkbuf_4_std spx_clkbuf_4_std_vdd 0 {vdd}
xspx_clkbuf_4_std_dut spx_clkbuf_4_std_in spx_clkbuf_4_std_out spx_clkbuf_4_std_vdd 0 spx_clkbuf_4
xspx_clkbuf_4_std_load spx_clkbuf_4_std_out spx_clkbuf_4_std_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_std spx_clkbuf_4_std_out 0 4.49e-14
xspx_clkbuf_4_half_drive clock spx_clkbuf_4_half_in vdd 0 spx_clkbuf_4
cspx_clkbuf_4_half_drive spx_clkbuf_4_half_in 0 4.49e-14
vspx_clkbuf_4_half spx_clkbuf_4_half_vdd 0 {vdd}
xspx_clkbuf_4_half_dut spx_clkbuf_4_half_in spx_clkbuf_4_half_out spx_clkbuf_4_half_vdd 0 spx_clkbuf_4
xspx_clkbuf_4_half_load spx_clkbuf_4_half_out spx_clkbuf_4_half_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_half spx_clkbuf_4_half_out 0 2.245e-14
xspx_clkbuf_4_double_drive clock spx_clkbuf_4_double_in vdd 0 spx_clkbuf_4
cspx_clkbuf_4_double_drive spx_clkbuf_4_double_in 0 4.49e-14
vspx_clkbuf_4_double spx_clkbuf_4_double_vdd 0 {vdd}
xspx_clkbuf_4_double_dut spx_clkbuf_4_double_in spx_clkbuf_4_double_out spx_clkbuf_4_double_vdd 0 spx_clkbuf_4
xspx_clkbuf_4_double_load spx_clkbuf_4_double_out spx_clkbuf_4_double_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_double spx_clkbuf_4_double_out 0 8.98e-14
vspx_clkbuf_4_ramp20_std_source spx_clkbuf_4_ramp20_std_in 0 pulse(0 {vdd} 100p 33.3333p 33.3333p 966.667p 2000p)
xspx_clkbuf_4_ramp20_std_dut spx_clkbuf_4_ramp20_std_in spx_clkbuf_4_ramp20_std_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp20_std_load spx_clkbuf_4_ramp20_std_out spx_clkbuf_4_ramp20_std_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp20_std spx_clkbuf_4_ramp20_std_out 0 4.49e-14
vspx_clkbuf_4_ramp20_half_source spx_clkbuf_4_ramp20_half_in 0 pulse(0 {vdd} 100p 33.3333p 33.3333p 966.667p 2000p)
xspx_clkbuf_4_ramp20_half_dut spx_clkbuf_4_ramp20_half_in spx_clkbuf_4_ramp20_half_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp20_half_load spx_clkbuf_4_ramp20_half_out spx_clkbuf_4_ramp20_half_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp20_half spx_clkbuf_4_ramp20_half_out 0 2.245e-14
vspx_clkbuf_4_ramp20_double_source spx_clkbuf_4_ramp20_double_in 0 pulse(0 {vdd} 100p 33.3333p 33.3333p 966.667p 2000p)
xspx_clkbuf_4_ramp20_double_dut spx_clkbuf_4_ramp20_double_in spx_clkbuf_4_ramp20_double_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp20_double_load spx_clkbuf_4_ramp20_double_out spx_clkbuf_4_ramp20_double_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp20_double spx_clkbuf_4_ramp20_double_out 0 8.98e-14
vspx_clkbuf_4_ramp80_std_source spx_clkbuf_4_ramp80_std_in 0 pulse(0 {vdd} 100p 133.333p 133.333p 866.667p 2000p)
xspx_clkbuf_4_ramp80_std_dut spx_clkbuf_4_ramp80_std_in spx_clkbuf_4_ramp80_std_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp80_std_load spx_clkbuf_4_ramp80_std_out spx_clkbuf_4_ramp80_std_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp80_std spx_clkbuf_4_ramp80_std_out 0 4.49e-14
vspx_clkbuf_4_ramp80_half_source spx_clkbuf_4_ramp80_half_in 0 pulse(0 {vdd} 100p 133.333p 133.333p 866.667p 2000p)
xspx_clkbuf_4_ramp80_half_dut spx_clkbuf_4_ramp80_half_in spx_clkbuf_4_ramp80_half_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp80_half_load spx_clkbuf_4_ramp80_half_out spx_clkbuf_4_ramp80_half_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp80_half spx_clkbuf_4_ramp80_half_out 0 2.245e-14
vspx_clkbuf_4_ramp80_double_source spx_clkbuf_4_ramp80_double_in 0 pulse(0 {vdd} 100p 133.333p 133.333p 866.667p 2000p)
xspx_clkbuf_4_ramp80_double_dut spx_clkbuf_4_ramp80_double_in spx_clkbuf_4_ramp80_double_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp80_double_load spx_clkbuf_4_ramp80_double_out spx_clkbuf_4_ramp80_double_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp80_double spx_clkbuf_4_ramp80_double_out 0 8.98e-14
vspx_clkbuf_4_ramp200_std_source spx_clkbuf_4_ramp200_std_in 0 pulse(0 {vdd} 100p 333.333p 333.333p 666.667p 2000p)
xspx_clkbuf_4_ramp200_std_dut spx_clkbuf_4_ramp200_std_in spx_clkbuf_4_ramp200_std_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp200_std_load spx_clkbuf_4_ramp200_std_out spx_clkbuf_4_ramp200_std_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp200_std spx_clkbuf_4_ramp200_std_out 0 4.49e-14
vspx_clkbuf_4_ramp200_half_source spx_clkbuf_4_ramp200_half_in 0 pulse(0 {vdd} 100p 333.333p 333.333p 666.667p 2000p)
xspx_clkbuf_4_ramp200_half_dut spx_clkbuf_4_ramp200_half_in spx_clkbuf_4_ramp200_half_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp200_half_load spx_clkbuf_4_ramp200_half_out spx_clkbuf_4_ramp200_half_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp200_half spx_clkbuf_4_ramp200_half_out 0 2.245e-14
vspx_clkbuf_4_ramp200_double_source spx_clkbuf_4_ramp200_double_in 0 pulse(0 {vdd} 100p 333.333p 333.333p 666.667p 2000p)
xspx_clkbuf_4_ramp200_double_dut spx_clkbuf_4_ramp200_double_in spx_clkbuf_4_ramp200_double_out vdd 0 spx_clkbuf_4
xspx_clkbuf_4_ramp200_double_load spx_clkbuf_4_ramp200_double_out spx_clkbuf_4_ramp200_double_end vdd 0 spx_clkbuf_4
cspx_clkbuf_4_ramp200_double spx_clkbuf_4_ramp200_double_out 0 8.98e-14

* sg13g2_buf_4, standard load 44.9 fF
xsg13g2_buf_4_std_drive sg13g2_buf_4_std_in clock vdd 0 sg13g2_buf_4
csg13g2_buf_4_std_drive sg13g2_buf_4_std_in 0 4.49e-14
vsg13g2_buf_4_std sg13g2_buf_4_std_vdd 0 {vdd}
xsg13g2_buf_4_std_dut sg13g2_buf_4_std_out sg13g2_buf_4_std_in sg13g2_buf_4_std_vdd 0 sg13g2_buf_4
xsg13g2_buf_4_std_load sg13g2_buf_4_std_end sg13g2_buf_4_std_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_std sg13g2_buf_4_std_out 0 4.49e-14
xsg13g2_buf_4_half_drive sg13g2_buf_4_half_in clock vdd 0 sg13g2_buf_4
csg13g2_buf_4_half_drive sg13g2_buf_4_half_in 0 4.49e-14
vsg13g2_buf_4_half sg13g2_buf_4_half_vdd 0 {vdd}
xsg13g2_buf_4_half_dut sg13g2_buf_4_half_out sg13g2_buf_4_half_in sg13g2_buf_4_half_vdd 0 sg13g2_buf_4
xsg13g2_buf_4_half_load sg13g2_buf_4_half_end sg13g2_buf_4_half_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_half sg13g2_buf_4_half_out 0 2.245e-14
xsg13g2_buf_4_double_drive sg13g2_buf_4_double_in clock vdd 0 sg13g2_buf_4
csg13g2_buf_4_double_drive sg13g2_buf_4_double_in 0 4.49e-14
vsg13g2_buf_4_double sg13g2_buf_4_double_vdd 0 {vdd}
xsg13g2_buf_4_double_dut sg13g2_buf_4_double_out sg13g2_buf_4_double_in sg13g2_buf_4_double_vdd 0 sg13g2_buf_4
xsg13g2_buf_4_double_load sg13g2_buf_4_double_end sg13g2_buf_4_double_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_double sg13g2_buf_4_double_out 0 8.98e-14
vsg13g2_buf_4_ramp20_std_source sg13g2_buf_4_ramp20_std_in 0 pulse(0 {vdd} 100p 33.3333p 33.3333p 966.667p 2000p)
xsg13g2_buf_4_ramp20_std_dut sg13g2_buf_4_ramp20_std_out sg13g2_buf_4_ramp20_std_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp20_std_load sg13g2_buf_4_ramp20_std_end sg13g2_buf_4_ramp20_std_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp20_std sg13g2_buf_4_ramp20_std_out 0 4.49e-14
vsg13g2_buf_4_ramp20_half_source sg13g2_buf_4_ramp20_half_in 0 pulse(0 {vdd} 100p 33.3333p 33.3333p 966.667p 2000p)
xsg13g2_buf_4_ramp20_half_dut sg13g2_buf_4_ramp20_half_out sg13g2_buf_4_ramp20_half_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp20_half_load sg13g2_buf_4_ramp20_half_end sg13g2_buf_4_ramp20_half_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp20_half sg13g2_buf_4_ramp20_half_out 0 2.245e-14
vsg13g2_buf_4_ramp20_double_source sg13g2_buf_4_ramp20_double_in 0 pulse(0 {vdd} 100p 33.3333p 33.3333p 966.667p 2000p)
xsg13g2_buf_4_ramp20_double_dut sg13g2_buf_4_ramp20_double_out sg13g2_buf_4_ramp20_double_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp20_double_load sg13g2_buf_4_ramp20_double_end sg13g2_buf_4_ramp20_double_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp20_double sg13g2_buf_4_ramp20_double_out 0 8.98e-14
vsg13g2_buf_4_ramp80_std_source sg13g2_buf_4_ramp80_std_in 0 pulse(0 {vdd} 100p 133.333p 133.333p 866.667p 2000p)
xsg13g2_buf_4_ramp80_std_dut sg13g2_buf_4_ramp80_std_out sg13g2_buf_4_ramp80_std_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp80_std_load sg13g2_buf_4_ramp80_std_end sg13g2_buf_4_ramp80_std_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp80_std sg13g2_buf_4_ramp80_std_out 0 4.49e-14
vsg13g2_buf_4_ramp80_half_source sg13g2_buf_4_ramp80_half_in 0 pulse(0 {vdd} 100p 133.333p 133.333p 866.667p 2000p)
xsg13g2_buf_4_ramp80_half_dut sg13g2_buf_4_ramp80_half_out sg13g2_buf_4_ramp80_half_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp80_half_load sg13g2_buf_4_ramp80_half_end sg13g2_buf_4_ramp80_half_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp80_half sg13g2_buf_4_ramp80_half_out 0 2.245e-14
vsg13g2_buf_4_ramp80_double_source sg13g2_buf_4_ramp80_double_in 0 pulse(0 {vdd} 100p 133.333p 133.333p 866.667p 2000p)
xsg13g2_buf_4_ramp80_double_dut sg13g2_buf_4_ramp80_double_out sg13g2_buf_4_ramp80_double_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp80_double_load sg13g2_buf_4_ramp80_double_end sg13g2_buf_4_ramp80_double_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp80_double sg13g2_buf_4_ramp80_double_out 0 8.98e-14
vsg13g2_buf_4_ramp200_std_source sg13g2_buf_4_ramp200_std_in 0 pulse(0 {vdd} 100p 333.333p 333.333p 666.667p 2000p)
xsg13g2_buf_4_ramp200_std_dut sg13g2_buf_4_ramp200_std_out sg13g2_buf_4_ramp200_std_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp200_std_load sg13g2_buf_4_ramp200_std_end sg13g2_buf_4_ramp200_std_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp200_std sg13g2_buf_4_ramp200_std_out 0 4.49e-14
vsg13g2_buf_4_ramp200_half_source sg13g2_buf_4_ramp200_half_in 0 pulse(0 {vdd} 100p 333.333p 333.333p 666.667p 2000p)
xsg13g2_buf_4_ramp200_half_dut sg13g2_buf_4_ramp200_half_out sg13g2_buf_4_ramp200_half_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp200_half_load sg13g2_buf_4_ramp200_half_end sg13g2_buf_4_ramp200_half_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp200_half sg13g2_buf_4_ramp200_half_out 0 2.245e-14
vsg13g2_buf_4_ramp200_double_source sg13g2_buf_4_ramp200_double_in 0 pulse(0 {vdd} 100p 333.333p 333.333p 666.667p 2000p)
xsg13g2_buf_4_ramp200_double_dut sg13g2_buf_4_ramp200_double_out sg13g2_buf_4_ramp200_double_in vdd 0 sg13g2_buf_4
xsg13g2_buf_4_ramp200_double_load sg13g2_buf_4_ramp200_double_end sg13g2_buf_4_ramp200_double_out vdd 0 sg13g2_buf_4
csg13g2_buf_4_ramp200_double sg13g2_buf_4_ramp200_double_out 0 8.98e-14

.tran 1p 8100p 0 5p
.meas tran spx_clkbuf_4_std_lh trig v(spx_clkbuf_4_std_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_std_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_std_hl trig v(spx_clkbuf_4_std_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_std_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_mismatch_ps param='(spx_clkbuf_4_std_lh-spx_clkbuf_4_std_hl)*1e12'
.meas tran spx_clkbuf_4_std_in_settled_high when v(spx_clkbuf_4_std_in)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_std_in_settled_low when v(spx_clkbuf_4_std_in)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_std_in_settled_ps param='min(5.1e-09-spx_clkbuf_4_std_in_settled_high, 6.1e-09-spx_clkbuf_4_std_in_settled_low)*1e12'
.meas tran spx_clkbuf_4_std_out_settled_high when v(spx_clkbuf_4_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_std_out_settled_low when v(spx_clkbuf_4_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_std_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_std_out_settled_high, 6.1e-09-spx_clkbuf_4_std_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_tplh_ps param='spx_clkbuf_4_std_lh*1e12'
.meas tran spx_clkbuf_4_tphl_ps param='spx_clkbuf_4_std_hl*1e12'
.meas tran spx_clkbuf_4_std_qrise integ i(vspx_clkbuf_4_std) from=4100p to=5100p
.meas tran spx_clkbuf_4_std_qfall integ i(vspx_clkbuf_4_std) from=5100p to=6100p
.meas tran spx_clkbuf_4_erise_fj param='(-spx_clkbuf_4_std_qrise*vdd - 0.5*4.49e-14*vdd*vdd)*1e15'
.meas tran spx_clkbuf_4_efall_fj param='(-spx_clkbuf_4_std_qfall*vdd + 0.5*4.49e-14*vdd*vdd)*1e15'
.meas tran spx_clkbuf_4_half_lh trig v(spx_clkbuf_4_half_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_half_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_half_hl trig v(spx_clkbuf_4_half_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_half_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_mismatch_half_ps param='(spx_clkbuf_4_half_lh-spx_clkbuf_4_half_hl)*1e12'
.meas tran spx_clkbuf_4_half_in_settled_high when v(spx_clkbuf_4_half_in)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_half_in_settled_low when v(spx_clkbuf_4_half_in)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_half_in_settled_ps param='min(5.1e-09-spx_clkbuf_4_half_in_settled_high, 6.1e-09-spx_clkbuf_4_half_in_settled_low)*1e12'
.meas tran spx_clkbuf_4_half_out_settled_high when v(spx_clkbuf_4_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_half_out_settled_low when v(spx_clkbuf_4_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_half_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_half_out_settled_high, 6.1e-09-spx_clkbuf_4_half_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_double_lh trig v(spx_clkbuf_4_double_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_double_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_double_hl trig v(spx_clkbuf_4_double_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_double_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_mismatch_double_ps param='(spx_clkbuf_4_double_lh-spx_clkbuf_4_double_hl)*1e12'
.meas tran spx_clkbuf_4_double_in_settled_high when v(spx_clkbuf_4_double_in)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_double_in_settled_low when v(spx_clkbuf_4_double_in)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_double_in_settled_ps param='min(5.1e-09-spx_clkbuf_4_double_in_settled_high, 6.1e-09-spx_clkbuf_4_double_in_settled_low)*1e12'
.meas tran spx_clkbuf_4_double_out_settled_high when v(spx_clkbuf_4_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_double_out_settled_low when v(spx_clkbuf_4_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_double_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_double_out_settled_high, 6.1e-09-spx_clkbuf_4_double_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp20_std_lh trig v(spx_clkbuf_4_ramp20_std_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp20_std_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp20_std_hl trig v(spx_clkbuf_4_ramp20_std_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp20_std_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp20_mismatch_ps param='(spx_clkbuf_4_ramp20_std_lh-spx_clkbuf_4_ramp20_std_hl)*1e12'
.meas tran spx_clkbuf_4_ramp20_std_out_settled_high when v(spx_clkbuf_4_ramp20_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp20_std_out_settled_low when v(spx_clkbuf_4_ramp20_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp20_std_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp20_std_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp20_std_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp20_half_lh trig v(spx_clkbuf_4_ramp20_half_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp20_half_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp20_half_hl trig v(spx_clkbuf_4_ramp20_half_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp20_half_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp20_mismatch_half_ps param='(spx_clkbuf_4_ramp20_half_lh-spx_clkbuf_4_ramp20_half_hl)*1e12'
.meas tran spx_clkbuf_4_ramp20_half_out_settled_high when v(spx_clkbuf_4_ramp20_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp20_half_out_settled_low when v(spx_clkbuf_4_ramp20_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp20_half_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp20_half_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp20_half_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp20_double_lh trig v(spx_clkbuf_4_ramp20_double_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp20_double_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp20_double_hl trig v(spx_clkbuf_4_ramp20_double_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp20_double_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp20_mismatch_double_ps param='(spx_clkbuf_4_ramp20_double_lh-spx_clkbuf_4_ramp20_double_hl)*1e12'
.meas tran spx_clkbuf_4_ramp20_double_out_settled_high when v(spx_clkbuf_4_ramp20_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp20_double_out_settled_low when v(spx_clkbuf_4_ramp20_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp20_double_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp20_double_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp20_double_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp80_std_lh trig v(spx_clkbuf_4_ramp80_std_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp80_std_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp80_std_hl trig v(spx_clkbuf_4_ramp80_std_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp80_std_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp80_mismatch_ps param='(spx_clkbuf_4_ramp80_std_lh-spx_clkbuf_4_ramp80_std_hl)*1e12'
.meas tran spx_clkbuf_4_ramp80_std_out_settled_high when v(spx_clkbuf_4_ramp80_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp80_std_out_settled_low when v(spx_clkbuf_4_ramp80_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp80_std_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp80_std_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp80_std_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp80_half_lh trig v(spx_clkbuf_4_ramp80_half_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp80_half_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp80_half_hl trig v(spx_clkbuf_4_ramp80_half_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp80_half_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp80_mismatch_half_ps param='(spx_clkbuf_4_ramp80_half_lh-spx_clkbuf_4_ramp80_half_hl)*1e12'
.meas tran spx_clkbuf_4_ramp80_half_out_settled_high when v(spx_clkbuf_4_ramp80_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp80_half_out_settled_low when v(spx_clkbuf_4_ramp80_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp80_half_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp80_half_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp80_half_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp80_double_lh trig v(spx_clkbuf_4_ramp80_double_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp80_double_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp80_double_hl trig v(spx_clkbuf_4_ramp80_double_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp80_double_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp80_mismatch_double_ps param='(spx_clkbuf_4_ramp80_double_lh-spx_clkbuf_4_ramp80_double_hl)*1e12'
.meas tran spx_clkbuf_4_ramp80_double_out_settled_high when v(spx_clkbuf_4_ramp80_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp80_double_out_settled_low when v(spx_clkbuf_4_ramp80_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp80_double_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp80_double_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp80_double_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp200_std_lh trig v(spx_clkbuf_4_ramp200_std_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp200_std_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp200_std_hl trig v(spx_clkbuf_4_ramp200_std_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp200_std_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp200_mismatch_ps param='(spx_clkbuf_4_ramp200_std_lh-spx_clkbuf_4_ramp200_std_hl)*1e12'
.meas tran spx_clkbuf_4_ramp200_std_out_settled_high when v(spx_clkbuf_4_ramp200_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp200_std_out_settled_low when v(spx_clkbuf_4_ramp200_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp200_std_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp200_std_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp200_std_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp200_half_lh trig v(spx_clkbuf_4_ramp200_half_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp200_half_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp200_half_hl trig v(spx_clkbuf_4_ramp200_half_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp200_half_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp200_mismatch_half_ps param='(spx_clkbuf_4_ramp200_half_lh-spx_clkbuf_4_ramp200_half_hl)*1e12'
.meas tran spx_clkbuf_4_ramp200_half_out_settled_high when v(spx_clkbuf_4_ramp200_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp200_half_out_settled_low when v(spx_clkbuf_4_ramp200_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp200_half_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp200_half_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp200_half_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp200_double_lh trig v(spx_clkbuf_4_ramp200_double_in) val='vdd/2' rise=3 targ v(spx_clkbuf_4_ramp200_double_out) val='vdd/2' rise=3
.meas tran spx_clkbuf_4_ramp200_double_hl trig v(spx_clkbuf_4_ramp200_double_in) val='vdd/2' fall=3 targ v(spx_clkbuf_4_ramp200_double_out) val='vdd/2' fall=3
.meas tran spx_clkbuf_4_ramp200_mismatch_double_ps param='(spx_clkbuf_4_ramp200_double_lh-spx_clkbuf_4_ramp200_double_hl)*1e12'
.meas tran spx_clkbuf_4_ramp200_double_out_settled_high when v(spx_clkbuf_4_ramp200_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_ramp200_double_out_settled_low when v(spx_clkbuf_4_ramp200_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_clkbuf_4_ramp200_double_out_settled_ps param='min(5.1e-09-spx_clkbuf_4_ramp200_double_out_settled_high, 6.1e-09-spx_clkbuf_4_ramp200_double_out_settled_low)*1e12'
.meas tran spx_clkbuf_4_ramp80_std_charge integ i(vspx_clkbuf_4_ramp80_std_source) from=4.1e-09 to=5.1e-09
.meas tran spx_clkbuf_4_cin_ff param='-spx_clkbuf_4_ramp80_std_charge/vdd*1e15'
.meas tran spx_clkbuf_4_slew_mismatch_ps param='max(abs(spx_clkbuf_4_mismatch_ps), max(abs(spx_clkbuf_4_mismatch_half_ps), max(abs(spx_clkbuf_4_mismatch_double_ps), max(abs(spx_clkbuf_4_ramp20_mismatch_ps), max(abs(spx_clkbuf_4_ramp20_mismatch_half_ps), max(abs(spx_clkbuf_4_ramp20_mismatch_double_ps), max(abs(spx_clkbuf_4_ramp80_mismatch_ps), max(abs(spx_clkbuf_4_ramp80_mismatch_half_ps), max(abs(spx_clkbuf_4_ramp80_mismatch_double_ps), max(abs(spx_clkbuf_4_ramp200_mismatch_ps), max(abs(spx_clkbuf_4_ramp200_mismatch_half_ps), abs(spx_clkbuf_4_ramp200_mismatch_double_ps))))))))))))'
.meas tran sg13g2_buf_4_std_lh trig v(sg13g2_buf_4_std_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_std_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_std_hl trig v(sg13g2_buf_4_std_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_std_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_mismatch_ps param='(sg13g2_buf_4_std_lh-sg13g2_buf_4_std_hl)*1e12'
.meas tran sg13g2_buf_4_std_in_settled_high when v(sg13g2_buf_4_std_in)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_std_in_settled_low when v(sg13g2_buf_4_std_in)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_std_in_settled_ps param='min(5.1e-09-sg13g2_buf_4_std_in_settled_high, 6.1e-09-sg13g2_buf_4_std_in_settled_low)*1e12'
.meas tran sg13g2_buf_4_std_out_settled_high when v(sg13g2_buf_4_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_std_out_settled_low when v(sg13g2_buf_4_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_std_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_std_out_settled_high, 6.1e-09-sg13g2_buf_4_std_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_tplh_ps param='sg13g2_buf_4_std_lh*1e12'
.meas tran sg13g2_buf_4_tphl_ps param='sg13g2_buf_4_std_hl*1e12'
.meas tran sg13g2_buf_4_std_qrise integ i(vsg13g2_buf_4_std) from=4100p to=5100p
.meas tran sg13g2_buf_4_std_qfall integ i(vsg13g2_buf_4_std) from=5100p to=6100p
.meas tran sg13g2_buf_4_erise_fj param='(-sg13g2_buf_4_std_qrise*vdd - 0.5*4.49e-14*vdd*vdd)*1e15'
.meas tran sg13g2_buf_4_efall_fj param='(-sg13g2_buf_4_std_qfall*vdd + 0.5*4.49e-14*vdd*vdd)*1e15'
.meas tran sg13g2_buf_4_half_lh trig v(sg13g2_buf_4_half_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_half_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_half_hl trig v(sg13g2_buf_4_half_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_half_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_mismatch_half_ps param='(sg13g2_buf_4_half_lh-sg13g2_buf_4_half_hl)*1e12'
.meas tran sg13g2_buf_4_half_in_settled_high when v(sg13g2_buf_4_half_in)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_half_in_settled_low when v(sg13g2_buf_4_half_in)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_half_in_settled_ps param='min(5.1e-09-sg13g2_buf_4_half_in_settled_high, 6.1e-09-sg13g2_buf_4_half_in_settled_low)*1e12'
.meas tran sg13g2_buf_4_half_out_settled_high when v(sg13g2_buf_4_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_half_out_settled_low when v(sg13g2_buf_4_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_half_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_half_out_settled_high, 6.1e-09-sg13g2_buf_4_half_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_double_lh trig v(sg13g2_buf_4_double_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_double_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_double_hl trig v(sg13g2_buf_4_double_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_double_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_mismatch_double_ps param='(sg13g2_buf_4_double_lh-sg13g2_buf_4_double_hl)*1e12'
.meas tran sg13g2_buf_4_double_in_settled_high when v(sg13g2_buf_4_double_in)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_double_in_settled_low when v(sg13g2_buf_4_double_in)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_double_in_settled_ps param='min(5.1e-09-sg13g2_buf_4_double_in_settled_high, 6.1e-09-sg13g2_buf_4_double_in_settled_low)*1e12'
.meas tran sg13g2_buf_4_double_out_settled_high when v(sg13g2_buf_4_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_double_out_settled_low when v(sg13g2_buf_4_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_double_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_double_out_settled_high, 6.1e-09-sg13g2_buf_4_double_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp20_std_lh trig v(sg13g2_buf_4_ramp20_std_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp20_std_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp20_std_hl trig v(sg13g2_buf_4_ramp20_std_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp20_std_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp20_mismatch_ps param='(sg13g2_buf_4_ramp20_std_lh-sg13g2_buf_4_ramp20_std_hl)*1e12'
.meas tran sg13g2_buf_4_ramp20_std_out_settled_high when v(sg13g2_buf_4_ramp20_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp20_std_out_settled_low when v(sg13g2_buf_4_ramp20_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp20_std_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp20_std_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp20_std_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp20_half_lh trig v(sg13g2_buf_4_ramp20_half_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp20_half_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp20_half_hl trig v(sg13g2_buf_4_ramp20_half_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp20_half_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp20_mismatch_half_ps param='(sg13g2_buf_4_ramp20_half_lh-sg13g2_buf_4_ramp20_half_hl)*1e12'
.meas tran sg13g2_buf_4_ramp20_half_out_settled_high when v(sg13g2_buf_4_ramp20_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp20_half_out_settled_low when v(sg13g2_buf_4_ramp20_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp20_half_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp20_half_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp20_half_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp20_double_lh trig v(sg13g2_buf_4_ramp20_double_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp20_double_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp20_double_hl trig v(sg13g2_buf_4_ramp20_double_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp20_double_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp20_mismatch_double_ps param='(sg13g2_buf_4_ramp20_double_lh-sg13g2_buf_4_ramp20_double_hl)*1e12'
.meas tran sg13g2_buf_4_ramp20_double_out_settled_high when v(sg13g2_buf_4_ramp20_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp20_double_out_settled_low when v(sg13g2_buf_4_ramp20_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp20_double_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp20_double_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp20_double_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp80_std_lh trig v(sg13g2_buf_4_ramp80_std_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp80_std_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp80_std_hl trig v(sg13g2_buf_4_ramp80_std_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp80_std_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp80_mismatch_ps param='(sg13g2_buf_4_ramp80_std_lh-sg13g2_buf_4_ramp80_std_hl)*1e12'
.meas tran sg13g2_buf_4_ramp80_std_out_settled_high when v(sg13g2_buf_4_ramp80_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp80_std_out_settled_low when v(sg13g2_buf_4_ramp80_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp80_std_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp80_std_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp80_std_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp80_half_lh trig v(sg13g2_buf_4_ramp80_half_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp80_half_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp80_half_hl trig v(sg13g2_buf_4_ramp80_half_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp80_half_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp80_mismatch_half_ps param='(sg13g2_buf_4_ramp80_half_lh-sg13g2_buf_4_ramp80_half_hl)*1e12'
.meas tran sg13g2_buf_4_ramp80_half_out_settled_high when v(sg13g2_buf_4_ramp80_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp80_half_out_settled_low when v(sg13g2_buf_4_ramp80_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp80_half_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp80_half_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp80_half_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp80_double_lh trig v(sg13g2_buf_4_ramp80_double_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp80_double_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp80_double_hl trig v(sg13g2_buf_4_ramp80_double_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp80_double_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp80_mismatch_double_ps param='(sg13g2_buf_4_ramp80_double_lh-sg13g2_buf_4_ramp80_double_hl)*1e12'
.meas tran sg13g2_buf_4_ramp80_double_out_settled_high when v(sg13g2_buf_4_ramp80_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp80_double_out_settled_low when v(sg13g2_buf_4_ramp80_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp80_double_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp80_double_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp80_double_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp200_std_lh trig v(sg13g2_buf_4_ramp200_std_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp200_std_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp200_std_hl trig v(sg13g2_buf_4_ramp200_std_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp200_std_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp200_mismatch_ps param='(sg13g2_buf_4_ramp200_std_lh-sg13g2_buf_4_ramp200_std_hl)*1e12'
.meas tran sg13g2_buf_4_ramp200_std_out_settled_high when v(sg13g2_buf_4_ramp200_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp200_std_out_settled_low when v(sg13g2_buf_4_ramp200_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp200_std_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp200_std_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp200_std_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp200_half_lh trig v(sg13g2_buf_4_ramp200_half_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp200_half_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp200_half_hl trig v(sg13g2_buf_4_ramp200_half_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp200_half_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp200_mismatch_half_ps param='(sg13g2_buf_4_ramp200_half_lh-sg13g2_buf_4_ramp200_half_hl)*1e12'
.meas tran sg13g2_buf_4_ramp200_half_out_settled_high when v(sg13g2_buf_4_ramp200_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp200_half_out_settled_low when v(sg13g2_buf_4_ramp200_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp200_half_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp200_half_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp200_half_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp200_double_lh trig v(sg13g2_buf_4_ramp200_double_in) val='vdd/2' rise=3 targ v(sg13g2_buf_4_ramp200_double_out) val='vdd/2' rise=3
.meas tran sg13g2_buf_4_ramp200_double_hl trig v(sg13g2_buf_4_ramp200_double_in) val='vdd/2' fall=3 targ v(sg13g2_buf_4_ramp200_double_out) val='vdd/2' fall=3
.meas tran sg13g2_buf_4_ramp200_mismatch_double_ps param='(sg13g2_buf_4_ramp200_double_lh-sg13g2_buf_4_ramp200_double_hl)*1e12'
.meas tran sg13g2_buf_4_ramp200_double_out_settled_high when v(sg13g2_buf_4_ramp200_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_ramp200_double_out_settled_low when v(sg13g2_buf_4_ramp200_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran sg13g2_buf_4_ramp200_double_out_settled_ps param='min(5.1e-09-sg13g2_buf_4_ramp200_double_out_settled_high, 6.1e-09-sg13g2_buf_4_ramp200_double_out_settled_low)*1e12'
.meas tran sg13g2_buf_4_ramp80_std_charge integ i(vsg13g2_buf_4_ramp80_std_source) from=4.1e-09 to=5.1e-09
.meas tran sg13g2_buf_4_cin_ff param='-sg13g2_buf_4_ramp80_std_charge/vdd*1e15'
.meas tran sg13g2_buf_4_slew_mismatch_ps param='max(abs(sg13g2_buf_4_mismatch_ps), max(abs(sg13g2_buf_4_mismatch_half_ps), max(abs(sg13g2_buf_4_mismatch_double_ps), max(abs(sg13g2_buf_4_ramp20_mismatch_ps), max(abs(sg13g2_buf_4_ramp20_mismatch_half_ps), max(abs(sg13g2_buf_4_ramp20_mismatch_double_ps), max(abs(sg13g2_buf_4_ramp80_mismatch_ps), max(abs(sg13g2_buf_4_ramp80_mismatch_half_ps), max(abs(sg13g2_buf_4_ramp80_mismatch_double_ps), max(abs(sg13g2_buf_4_ramp200_mismatch_ps), max(abs(sg13g2_buf_4_ramp200_mismatch_half_ps), abs(sg13g2_buf_4_ramp200_mismatch_double_ps))))))))))))'
.end
