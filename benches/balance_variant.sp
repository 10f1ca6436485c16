* balance bench: tpLH - tpHL and edge energy of each cell driven by a copy of itself
* the balance bench of spx_inv_1 alone, written by span.drift (python -m span.drift --write-deck); edit the generator, not this file
.options reltol=0.001
vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 100p 20p 20p 980p 2000p)

* spx_inv_1, standard load 11.5 fF
xspx_inv_1_std_drive clock spx_inv_1_std_in vdd 0 spx_inv_1
cspx_inv_1_std_drive spx_inv_1_std_in 0 1.15e-14
vspx_inv_1_std spx_inv_1_std_vdd 0 {vdd}
xspx_inv_1_std_dut spx_inv_1_std_in spx_inv_1_std_out spx_inv_1_std_vdd 0 spx_inv_1
xspx_inv_1_std_load spx_inv_1_std_out spx_inv_1_std_end vdd 0 spx_inv_1
cspx_inv_1_std spx_inv_1_std_out 0 1.15e-14
xspx_inv_1_half_drive clock spx_inv_1_half_in vdd 0 spx_inv_1
cspx_inv_1_half_drive spx_inv_1_half_in 0 1.15e-14
vspx_inv_1_half spx_inv_1_half_vdd 0 {vdd}
xspx_inv_1_half_dut spx_inv_1_half_in spx_inv_1_half_out spx_inv_1_half_vdd 0 spx_inv_1
xspx_inv_1_half_load spx_inv_1_half_out spx_inv_1_half_end vdd 0 spx_inv_1
cspx_inv_1_half spx_inv_1_half_out 0 5.75e-15
xspx_inv_1_double_drive clock spx_inv_1_double_in vdd 0 spx_inv_1
cspx_inv_1_double_drive spx_inv_1_double_in 0 1.15e-14
vspx_inv_1_double spx_inv_1_double_vdd 0 {vdd}
xspx_inv_1_double_dut spx_inv_1_double_in spx_inv_1_double_out spx_inv_1_double_vdd 0 spx_inv_1
xspx_inv_1_double_load spx_inv_1_double_out spx_inv_1_double_end vdd 0 spx_inv_1
cspx_inv_1_double spx_inv_1_double_out 0 2.3e-14

.tran 1p 8100p 0 5p
.meas tran spx_inv_1_std_lh trig v(spx_inv_1_std_in) val='vdd/2' fall=3 targ v(spx_inv_1_std_out) val='vdd/2' rise=3
.meas tran spx_inv_1_std_hl trig v(spx_inv_1_std_in) val='vdd/2' rise=3 targ v(spx_inv_1_std_out) val='vdd/2' fall=3
.meas tran spx_inv_1_mismatch_ps param='(spx_inv_1_std_lh-spx_inv_1_std_hl)*1e12'
.meas tran spx_inv_1_std_in_settled_low when v(spx_inv_1_std_in)='0.01*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_inv_1_std_in_settled_high when v(spx_inv_1_std_in)='0.99*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_inv_1_std_in_settled_ps param='min(5.1e-09-spx_inv_1_std_in_settled_low, 6.1e-09-spx_inv_1_std_in_settled_high)*1e12'
.meas tran spx_inv_1_std_out_settled_high when v(spx_inv_1_std_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_inv_1_std_out_settled_low when v(spx_inv_1_std_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_inv_1_std_out_settled_ps param='min(5.1e-09-spx_inv_1_std_out_settled_high, 6.1e-09-spx_inv_1_std_out_settled_low)*1e12'
.meas tran spx_inv_1_tplh_ps param='spx_inv_1_std_lh*1e12'
.meas tran spx_inv_1_tphl_ps param='spx_inv_1_std_hl*1e12'
.meas tran spx_inv_1_std_qrise integ i(vspx_inv_1_std) from=4100p to=5100p
.meas tran spx_inv_1_std_qfall integ i(vspx_inv_1_std) from=5100p to=6100p
.meas tran spx_inv_1_erise_fj param='(-spx_inv_1_std_qrise*vdd - 0.5*1.15e-14*vdd*vdd)*1e15'
.meas tran spx_inv_1_efall_fj param='(-spx_inv_1_std_qfall*vdd + 0.5*1.15e-14*vdd*vdd)*1e15'
.meas tran spx_inv_1_half_lh trig v(spx_inv_1_half_in) val='vdd/2' fall=3 targ v(spx_inv_1_half_out) val='vdd/2' rise=3
.meas tran spx_inv_1_half_hl trig v(spx_inv_1_half_in) val='vdd/2' rise=3 targ v(spx_inv_1_half_out) val='vdd/2' fall=3
.meas tran spx_inv_1_mismatch_half_ps param='(spx_inv_1_half_lh-spx_inv_1_half_hl)*1e12'
.meas tran spx_inv_1_half_in_settled_low when v(spx_inv_1_half_in)='0.01*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_inv_1_half_in_settled_high when v(spx_inv_1_half_in)='0.99*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_inv_1_half_in_settled_ps param='min(5.1e-09-spx_inv_1_half_in_settled_low, 6.1e-09-spx_inv_1_half_in_settled_high)*1e12'
.meas tran spx_inv_1_half_out_settled_high when v(spx_inv_1_half_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_inv_1_half_out_settled_low when v(spx_inv_1_half_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_inv_1_half_out_settled_ps param='min(5.1e-09-spx_inv_1_half_out_settled_high, 6.1e-09-spx_inv_1_half_out_settled_low)*1e12'
.meas tran spx_inv_1_double_lh trig v(spx_inv_1_double_in) val='vdd/2' fall=3 targ v(spx_inv_1_double_out) val='vdd/2' rise=3
.meas tran spx_inv_1_double_hl trig v(spx_inv_1_double_in) val='vdd/2' rise=3 targ v(spx_inv_1_double_out) val='vdd/2' fall=3
.meas tran spx_inv_1_mismatch_double_ps param='(spx_inv_1_double_lh-spx_inv_1_double_hl)*1e12'
.meas tran spx_inv_1_double_in_settled_low when v(spx_inv_1_double_in)='0.01*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_inv_1_double_in_settled_high when v(spx_inv_1_double_in)='0.99*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_inv_1_double_in_settled_ps param='min(5.1e-09-spx_inv_1_double_in_settled_low, 6.1e-09-spx_inv_1_double_in_settled_high)*1e12'
.meas tran spx_inv_1_double_out_settled_high when v(spx_inv_1_double_out)='0.99*vdd' cross=1 from=4.1e-09 to=5.1e-09
.meas tran spx_inv_1_double_out_settled_low when v(spx_inv_1_double_out)='0.01*vdd' cross=1 from=5.1e-09 to=6.1e-09
.meas tran spx_inv_1_double_out_settled_ps param='min(5.1e-09-spx_inv_1_double_out_settled_high, 6.1e-09-spx_inv_1_double_out_settled_low)*1e12'
.end
