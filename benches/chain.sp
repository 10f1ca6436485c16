* chain bench: duty-cycle distortion after four cells in series
* written by span.benches (python -m span.benches); edit the generator, not this file
.options reltol=0.001
vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 100p 20p 20p 480p 1000p)

* spx_inv_1, shaping cell then 4 in series
xspx_inv_1_0 clock spx_inv_1_n0 vdd 0 spx_inv_1
cspx_inv_1_0 spx_inv_1_n0 0 1.15e-14
xspx_inv_1_1 spx_inv_1_n0 spx_inv_1_n1 vdd 0 spx_inv_1
cspx_inv_1_1 spx_inv_1_n1 0 1.15e-14
xspx_inv_1_2 spx_inv_1_n1 spx_inv_1_n2 vdd 0 spx_inv_1
cspx_inv_1_2 spx_inv_1_n2 0 1.15e-14
xspx_inv_1_3 spx_inv_1_n2 spx_inv_1_n3 vdd 0 spx_inv_1
cspx_inv_1_3 spx_inv_1_n3 0 1.15e-14
xspx_inv_1_4 spx_inv_1_n3 spx_inv_1_n4 vdd 0 spx_inv_1
cspx_inv_1_4 spx_inv_1_n4 0 1.15e-14
xspx_inv_1_5 spx_inv_1_n4 spx_inv_1_end vdd 0 spx_inv_1

* sg13g2_inv_1, shaping cell then 4 in series
xsg13g2_inv_1_0 sg13g2_inv_1_n0 clock vdd 0 sg13g2_inv_1
csg13g2_inv_1_0 sg13g2_inv_1_n0 0 1.15e-14
xsg13g2_inv_1_1 sg13g2_inv_1_n1 sg13g2_inv_1_n0 vdd 0 sg13g2_inv_1
csg13g2_inv_1_1 sg13g2_inv_1_n1 0 1.15e-14
xsg13g2_inv_1_2 sg13g2_inv_1_n2 sg13g2_inv_1_n1 vdd 0 sg13g2_inv_1
csg13g2_inv_1_2 sg13g2_inv_1_n2 0 1.15e-14
xsg13g2_inv_1_3 sg13g2_inv_1_n3 sg13g2_inv_1_n2 vdd 0 sg13g2_inv_1
csg13g2_inv_1_3 sg13g2_inv_1_n3 0 1.15e-14
xsg13g2_inv_1_4 sg13g2_inv_1_n4 sg13g2_inv_1_n3 vdd 0 sg13g2_inv_1
csg13g2_inv_1_4 sg13g2_inv_1_n4 0 1.15e-14
xsg13g2_inv_1_5 sg13g2_inv_1_end sg13g2_inv_1_n4 vdd 0 sg13g2_inv_1

* spx_inv_4, shaping cell then 4 in series
xspx_inv_4_0 clock spx_inv_4_n0 vdd 0 spx_inv_4
cspx_inv_4_0 spx_inv_4_n0 0 4.49e-14
xspx_inv_4_1 spx_inv_4_n0 spx_inv_4_n1 vdd 0 spx_inv_4
cspx_inv_4_1 spx_inv_4_n1 0 4.49e-14
xspx_inv_4_2 spx_inv_4_n1 spx_inv_4_n2 vdd 0 spx_inv_4
cspx_inv_4_2 spx_inv_4_n2 0 4.49e-14
xspx_inv_4_3 spx_inv_4_n2 spx_inv_4_n3 vdd 0 spx_inv_4
cspx_inv_4_3 spx_inv_4_n3 0 4.49e-14
xspx_inv_4_4 spx_inv_4_n3 spx_inv_4_n4 vdd 0 spx_inv_4
cspx_inv_4_4 spx_inv_4_n4 0 4.49e-14
xspx_inv_4_5 spx_inv_4_n4 spx_inv_4_end vdd 0 spx_inv_4

* sg13g2_inv_4, shaping cell then 4 in series
xsg13g2_inv_4_0 sg13g2_inv_4_n0 clock vdd 0 sg13g2_inv_4
csg13g2_inv_4_0 sg13g2_inv_4_n0 0 4.49e-14
xsg13g2_inv_4_1 sg13g2_inv_4_n1 sg13g2_inv_4_n0 vdd 0 sg13g2_inv_4
csg13g2_inv_4_1 sg13g2_inv_4_n1 0 4.49e-14
xsg13g2_inv_4_2 sg13g2_inv_4_n2 sg13g2_inv_4_n1 vdd 0 sg13g2_inv_4
csg13g2_inv_4_2 sg13g2_inv_4_n2 0 4.49e-14
xsg13g2_inv_4_3 sg13g2_inv_4_n3 sg13g2_inv_4_n2 vdd 0 sg13g2_inv_4
csg13g2_inv_4_3 sg13g2_inv_4_n3 0 4.49e-14
xsg13g2_inv_4_4 sg13g2_inv_4_n4 sg13g2_inv_4_n3 vdd 0 sg13g2_inv_4
csg13g2_inv_4_4 sg13g2_inv_4_n4 0 4.49e-14
xsg13g2_inv_4_5 sg13g2_inv_4_end sg13g2_inv_4_n4 vdd 0 sg13g2_inv_4

* spx_buf_2, shaping cell then 4 in series
xspx_buf_2_0 clock spx_buf_2_n0 vdd 0 spx_buf_2
cspx_buf_2_0 spx_buf_2_n0 0 2.27e-14
xspx_buf_2_1 spx_buf_2_n0 spx_buf_2_n1 vdd 0 spx_buf_2
cspx_buf_2_1 spx_buf_2_n1 0 2.27e-14
xspx_buf_2_2 spx_buf_2_n1 spx_buf_2_n2 vdd 0 spx_buf_2
cspx_buf_2_2 spx_buf_2_n2 0 2.27e-14
xspx_buf_2_3 spx_buf_2_n2 spx_buf_2_n3 vdd 0 spx_buf_2
cspx_buf_2_3 spx_buf_2_n3 0 2.27e-14
xspx_buf_2_4 spx_buf_2_n3 spx_buf_2_n4 vdd 0 spx_buf_2
cspx_buf_2_4 spx_buf_2_n4 0 2.27e-14
xspx_buf_2_5 spx_buf_2_n4 spx_buf_2_end vdd 0 spx_buf_2

* sg13g2_buf_2, shaping cell then 4 in series
xsg13g2_buf_2_0 sg13g2_buf_2_n0 clock vdd 0 sg13g2_buf_2
csg13g2_buf_2_0 sg13g2_buf_2_n0 0 2.27e-14
xsg13g2_buf_2_1 sg13g2_buf_2_n1 sg13g2_buf_2_n0 vdd 0 sg13g2_buf_2
csg13g2_buf_2_1 sg13g2_buf_2_n1 0 2.27e-14
xsg13g2_buf_2_2 sg13g2_buf_2_n2 sg13g2_buf_2_n1 vdd 0 sg13g2_buf_2
csg13g2_buf_2_2 sg13g2_buf_2_n2 0 2.27e-14
xsg13g2_buf_2_3 sg13g2_buf_2_n3 sg13g2_buf_2_n2 vdd 0 sg13g2_buf_2
csg13g2_buf_2_3 sg13g2_buf_2_n3 0 2.27e-14
xsg13g2_buf_2_4 sg13g2_buf_2_n4 sg13g2_buf_2_n3 vdd 0 sg13g2_buf_2
csg13g2_buf_2_4 sg13g2_buf_2_n4 0 2.27e-14
xsg13g2_buf_2_5 sg13g2_buf_2_end sg13g2_buf_2_n4 vdd 0 sg13g2_buf_2

* spx_clkbuf_4, shaping cell then 4 in series
xspx_clkbuf_4_0 clock spx_clkbuf_4_n0 vdd 0 spx_clkbuf_4
cspx_clkbuf_4_0 spx_clkbuf_4_n0 0 4.49e-14
xspx_clkbuf_4_1 spx_clkbuf_4_n0 spx_clkbuf_4_n1 vdd 0 spx_clkbuf_4
cspx_clkbuf_4_1 spx_clkbuf_4_n1 0 4.49e-14
xspx_clkbuf_4_2 spx_clkbuf_4_n1 spx_clkbuf_4_n2 vdd 0 spx_clkbuf_4
cspx_clkbuf_4_2 spx_clkbuf_4_n2 0 4.49e-14
xspx_clkbuf_4_3 spx_clkbuf_4_n2 spx_clkbuf_4_n3 vdd 0 spx_clkbuf_4
cspx_clkbuf_4_3 spx_clkbuf_4_n3 0 4.49e-14
xspx_clkbuf_4_4 spx_clkbuf_4_n3 spx_clkbuf_4_n4 vdd 0 spx_clkbuf_4
cspx_clkbuf_4_4 spx_clkbuf_4_n4 0 4.49e-14
xspx_clkbuf_4_5 spx_clkbuf_4_n4 spx_clkbuf_4_end vdd 0 spx_clkbuf_4

* sg13g2_buf_4, shaping cell then 4 in series
xsg13g2_buf_4_0 sg13g2_buf_4_n0 clock vdd 0 sg13g2_buf_4
csg13g2_buf_4_0 sg13g2_buf_4_n0 0 4.49e-14
xsg13g2_buf_4_1 sg13g2_buf_4_n1 sg13g2_buf_4_n0 vdd 0 sg13g2_buf_4
csg13g2_buf_4_1 sg13g2_buf_4_n1 0 4.49e-14
xsg13g2_buf_4_2 sg13g2_buf_4_n2 sg13g2_buf_4_n1 vdd 0 sg13g2_buf_4
csg13g2_buf_4_2 sg13g2_buf_4_n2 0 4.49e-14
xsg13g2_buf_4_3 sg13g2_buf_4_n3 sg13g2_buf_4_n2 vdd 0 sg13g2_buf_4
csg13g2_buf_4_3 sg13g2_buf_4_n3 0 4.49e-14
xsg13g2_buf_4_4 sg13g2_buf_4_n4 sg13g2_buf_4_n3 vdd 0 sg13g2_buf_4
csg13g2_buf_4_4 sg13g2_buf_4_n4 0 4.49e-14
xsg13g2_buf_4_5 sg13g2_buf_4_end sg13g2_buf_4_n4 vdd 0 sg13g2_buf_4

* spx_inv_2, shaping cell then 4 in series
xspx_inv_2_0 clock spx_inv_2_n0 vdd 0 spx_inv_2
cspx_inv_2_0 spx_inv_2_n0 0 2.27e-14
xspx_inv_2_1 spx_inv_2_n0 spx_inv_2_n1 vdd 0 spx_inv_2
cspx_inv_2_1 spx_inv_2_n1 0 2.27e-14
xspx_inv_2_2 spx_inv_2_n1 spx_inv_2_n2 vdd 0 spx_inv_2
cspx_inv_2_2 spx_inv_2_n2 0 2.27e-14
xspx_inv_2_3 spx_inv_2_n2 spx_inv_2_n3 vdd 0 spx_inv_2
cspx_inv_2_3 spx_inv_2_n3 0 2.27e-14
xspx_inv_2_4 spx_inv_2_n3 spx_inv_2_n4 vdd 0 spx_inv_2
cspx_inv_2_4 spx_inv_2_n4 0 2.27e-14
xspx_inv_2_5 spx_inv_2_n4 spx_inv_2_end vdd 0 spx_inv_2

* sg13g2_inv_2, shaping cell then 4 in series
xsg13g2_inv_2_0 sg13g2_inv_2_n0 clock vdd 0 sg13g2_inv_2
csg13g2_inv_2_0 sg13g2_inv_2_n0 0 2.27e-14
xsg13g2_inv_2_1 sg13g2_inv_2_n1 sg13g2_inv_2_n0 vdd 0 sg13g2_inv_2
csg13g2_inv_2_1 sg13g2_inv_2_n1 0 2.27e-14
xsg13g2_inv_2_2 sg13g2_inv_2_n2 sg13g2_inv_2_n1 vdd 0 sg13g2_inv_2
csg13g2_inv_2_2 sg13g2_inv_2_n2 0 2.27e-14
xsg13g2_inv_2_3 sg13g2_inv_2_n3 sg13g2_inv_2_n2 vdd 0 sg13g2_inv_2
csg13g2_inv_2_3 sg13g2_inv_2_n3 0 2.27e-14
xsg13g2_inv_2_4 sg13g2_inv_2_n4 sg13g2_inv_2_n3 vdd 0 sg13g2_inv_2
csg13g2_inv_2_4 sg13g2_inv_2_n4 0 2.27e-14
xsg13g2_inv_2_5 sg13g2_inv_2_end sg13g2_inv_2_n4 vdd 0 sg13g2_inv_2

* spx_inv_8, shaping cell then 4 in series
xspx_inv_8_0 clock spx_inv_8_n0 vdd 0 spx_inv_8
cspx_inv_8_0 spx_inv_8_n0 0 8.98e-14
xspx_inv_8_1 spx_inv_8_n0 spx_inv_8_n1 vdd 0 spx_inv_8
cspx_inv_8_1 spx_inv_8_n1 0 8.98e-14
xspx_inv_8_2 spx_inv_8_n1 spx_inv_8_n2 vdd 0 spx_inv_8
cspx_inv_8_2 spx_inv_8_n2 0 8.98e-14
xspx_inv_8_3 spx_inv_8_n2 spx_inv_8_n3 vdd 0 spx_inv_8
cspx_inv_8_3 spx_inv_8_n3 0 8.98e-14
xspx_inv_8_4 spx_inv_8_n3 spx_inv_8_n4 vdd 0 spx_inv_8
cspx_inv_8_4 spx_inv_8_n4 0 8.98e-14
xspx_inv_8_5 spx_inv_8_n4 spx_inv_8_end vdd 0 spx_inv_8

* sg13g2_inv_8, shaping cell then 4 in series
xsg13g2_inv_8_0 sg13g2_inv_8_n0 clock vdd 0 sg13g2_inv_8
csg13g2_inv_8_0 sg13g2_inv_8_n0 0 8.98e-14
xsg13g2_inv_8_1 sg13g2_inv_8_n1 sg13g2_inv_8_n0 vdd 0 sg13g2_inv_8
csg13g2_inv_8_1 sg13g2_inv_8_n1 0 8.98e-14
xsg13g2_inv_8_2 sg13g2_inv_8_n2 sg13g2_inv_8_n1 vdd 0 sg13g2_inv_8
csg13g2_inv_8_2 sg13g2_inv_8_n2 0 8.98e-14
xsg13g2_inv_8_3 sg13g2_inv_8_n3 sg13g2_inv_8_n2 vdd 0 sg13g2_inv_8
csg13g2_inv_8_3 sg13g2_inv_8_n3 0 8.98e-14
xsg13g2_inv_8_4 sg13g2_inv_8_n4 sg13g2_inv_8_n3 vdd 0 sg13g2_inv_8
csg13g2_inv_8_4 sg13g2_inv_8_n4 0 8.98e-14
xsg13g2_inv_8_5 sg13g2_inv_8_end sg13g2_inv_8_n4 vdd 0 sg13g2_inv_8

* spx_inv_16, shaping cell then 4 in series
xspx_inv_16_0 clock spx_inv_16_n0 vdd 0 spx_inv_16
cspx_inv_16_0 spx_inv_16_n0 0 1.742e-13
xspx_inv_16_1 spx_inv_16_n0 spx_inv_16_n1 vdd 0 spx_inv_16
cspx_inv_16_1 spx_inv_16_n1 0 1.742e-13
xspx_inv_16_2 spx_inv_16_n1 spx_inv_16_n2 vdd 0 spx_inv_16
cspx_inv_16_2 spx_inv_16_n2 0 1.742e-13
xspx_inv_16_3 spx_inv_16_n2 spx_inv_16_n3 vdd 0 spx_inv_16
cspx_inv_16_3 spx_inv_16_n3 0 1.742e-13
xspx_inv_16_4 spx_inv_16_n3 spx_inv_16_n4 vdd 0 spx_inv_16
cspx_inv_16_4 spx_inv_16_n4 0 1.742e-13
xspx_inv_16_5 spx_inv_16_n4 spx_inv_16_end vdd 0 spx_inv_16

* sg13g2_inv_16, shaping cell then 4 in series
xsg13g2_inv_16_0 sg13g2_inv_16_n0 clock vdd 0 sg13g2_inv_16
csg13g2_inv_16_0 sg13g2_inv_16_n0 0 1.742e-13
xsg13g2_inv_16_1 sg13g2_inv_16_n1 sg13g2_inv_16_n0 vdd 0 sg13g2_inv_16
csg13g2_inv_16_1 sg13g2_inv_16_n1 0 1.742e-13
xsg13g2_inv_16_2 sg13g2_inv_16_n2 sg13g2_inv_16_n1 vdd 0 sg13g2_inv_16
csg13g2_inv_16_2 sg13g2_inv_16_n2 0 1.742e-13
xsg13g2_inv_16_3 sg13g2_inv_16_n3 sg13g2_inv_16_n2 vdd 0 sg13g2_inv_16
csg13g2_inv_16_3 sg13g2_inv_16_n3 0 1.742e-13
xsg13g2_inv_16_4 sg13g2_inv_16_n4 sg13g2_inv_16_n3 vdd 0 sg13g2_inv_16
csg13g2_inv_16_4 sg13g2_inv_16_n4 0 1.742e-13
xsg13g2_inv_16_5 sg13g2_inv_16_end sg13g2_inv_16_n4 vdd 0 sg13g2_inv_16

.tran 1p 4700p 0 5p
.meas tran spx_inv_1_duty_in_rise when v(spx_inv_1_n0)='vdd/2' rise=3
.meas tran spx_inv_1_duty_in_fall when v(spx_inv_1_n0)='vdd/2' fall=3
.meas tran spx_inv_1_duty_in_again when v(spx_inv_1_n0)='vdd/2' rise=4
.meas tran spx_inv_1_duty_in param='((spx_inv_1_duty_in_fall>spx_inv_1_duty_in_rise) ? (spx_inv_1_duty_in_fall-spx_inv_1_duty_in_rise) : (spx_inv_1_duty_in_fall-spx_inv_1_duty_in_rise+spx_inv_1_duty_in_again-spx_inv_1_duty_in_rise))/(spx_inv_1_duty_in_again-spx_inv_1_duty_in_rise)'
.meas tran spx_inv_1_duty_out_rise when v(spx_inv_1_n4)='vdd/2' rise=3
.meas tran spx_inv_1_duty_out_fall when v(spx_inv_1_n4)='vdd/2' fall=3
.meas tran spx_inv_1_duty_out_again when v(spx_inv_1_n4)='vdd/2' rise=4
.meas tran spx_inv_1_duty_out param='((spx_inv_1_duty_out_fall>spx_inv_1_duty_out_rise) ? (spx_inv_1_duty_out_fall-spx_inv_1_duty_out_rise) : (spx_inv_1_duty_out_fall-spx_inv_1_duty_out_rise+spx_inv_1_duty_out_again-spx_inv_1_duty_out_rise))/(spx_inv_1_duty_out_again-spx_inv_1_duty_out_rise)'
.meas tran spx_inv_1_dcd_pct param='abs(spx_inv_1_duty_out-spx_inv_1_duty_in)*100'
.meas tran sg13g2_inv_1_duty_in_rise when v(sg13g2_inv_1_n0)='vdd/2' rise=3
.meas tran sg13g2_inv_1_duty_in_fall when v(sg13g2_inv_1_n0)='vdd/2' fall=3
.meas tran sg13g2_inv_1_duty_in_again when v(sg13g2_inv_1_n0)='vdd/2' rise=4
.meas tran sg13g2_inv_1_duty_in param='((sg13g2_inv_1_duty_in_fall>sg13g2_inv_1_duty_in_rise) ? (sg13g2_inv_1_duty_in_fall-sg13g2_inv_1_duty_in_rise) : (sg13g2_inv_1_duty_in_fall-sg13g2_inv_1_duty_in_rise+sg13g2_inv_1_duty_in_again-sg13g2_inv_1_duty_in_rise))/(sg13g2_inv_1_duty_in_again-sg13g2_inv_1_duty_in_rise)'
.meas tran sg13g2_inv_1_duty_out_rise when v(sg13g2_inv_1_n4)='vdd/2' rise=3
.meas tran sg13g2_inv_1_duty_out_fall when v(sg13g2_inv_1_n4)='vdd/2' fall=3
.meas tran sg13g2_inv_1_duty_out_again when v(sg13g2_inv_1_n4)='vdd/2' rise=4
.meas tran sg13g2_inv_1_duty_out param='((sg13g2_inv_1_duty_out_fall>sg13g2_inv_1_duty_out_rise) ? (sg13g2_inv_1_duty_out_fall-sg13g2_inv_1_duty_out_rise) : (sg13g2_inv_1_duty_out_fall-sg13g2_inv_1_duty_out_rise+sg13g2_inv_1_duty_out_again-sg13g2_inv_1_duty_out_rise))/(sg13g2_inv_1_duty_out_again-sg13g2_inv_1_duty_out_rise)'
.meas tran sg13g2_inv_1_dcd_pct param='abs(sg13g2_inv_1_duty_out-sg13g2_inv_1_duty_in)*100'
.meas tran spx_inv_4_duty_in_rise when v(spx_inv_4_n0)='vdd/2' rise=3
.meas tran spx_inv_4_duty_in_fall when v(spx_inv_4_n0)='vdd/2' fall=3
.meas tran spx_inv_4_duty_in_again when v(spx_inv_4_n0)='vdd/2' rise=4
.meas tran spx_inv_4_duty_in param='((spx_inv_4_duty_in_fall>spx_inv_4_duty_in_rise) ? (spx_inv_4_duty_in_fall-spx_inv_4_duty_in_rise) : (spx_inv_4_duty_in_fall-spx_inv_4_duty_in_rise+spx_inv_4_duty_in_again-spx_inv_4_duty_in_rise))/(spx_inv_4_duty_in_again-spx_inv_4_duty_in_rise)'
.meas tran spx_inv_4_duty_out_rise when v(spx_inv_4_n4)='vdd/2' rise=3
.meas tran spx_inv_4_duty_out_fall when v(spx_inv_4_n4)='vdd/2' fall=3
.meas tran spx_inv_4_duty_out_again when v(spx_inv_4_n4)='vdd/2' rise=4
.meas tran spx_inv_4_duty_out param='((spx_inv_4_duty_out_fall>spx_inv_4_duty_out_rise) ? (spx_inv_4_duty_out_fall-spx_inv_4_duty_out_rise) : (spx_inv_4_duty_out_fall-spx_inv_4_duty_out_rise+spx_inv_4_duty_out_again-spx_inv_4_duty_out_rise))/(spx_inv_4_duty_out_again-spx_inv_4_duty_out_rise)'
.meas tran spx_inv_4_dcd_pct param='abs(spx_inv_4_duty_out-spx_inv_4_duty_in)*100'
.meas tran sg13g2_inv_4_duty_in_rise when v(sg13g2_inv_4_n0)='vdd/2' rise=3
.meas tran sg13g2_inv_4_duty_in_fall when v(sg13g2_inv_4_n0)='vdd/2' fall=3
.meas tran sg13g2_inv_4_duty_in_again when v(sg13g2_inv_4_n0)='vdd/2' rise=4
.meas tran sg13g2_inv_4_duty_in param='((sg13g2_inv_4_duty_in_fall>sg13g2_inv_4_duty_in_rise) ? (sg13g2_inv_4_duty_in_fall-sg13g2_inv_4_duty_in_rise) : (sg13g2_inv_4_duty_in_fall-sg13g2_inv_4_duty_in_rise+sg13g2_inv_4_duty_in_again-sg13g2_inv_4_duty_in_rise))/(sg13g2_inv_4_duty_in_again-sg13g2_inv_4_duty_in_rise)'
.meas tran sg13g2_inv_4_duty_out_rise when v(sg13g2_inv_4_n4)='vdd/2' rise=3
.meas tran sg13g2_inv_4_duty_out_fall when v(sg13g2_inv_4_n4)='vdd/2' fall=3
.meas tran sg13g2_inv_4_duty_out_again when v(sg13g2_inv_4_n4)='vdd/2' rise=4
.meas tran sg13g2_inv_4_duty_out param='((sg13g2_inv_4_duty_out_fall>sg13g2_inv_4_duty_out_rise) ? (sg13g2_inv_4_duty_out_fall-sg13g2_inv_4_duty_out_rise) : (sg13g2_inv_4_duty_out_fall-sg13g2_inv_4_duty_out_rise+sg13g2_inv_4_duty_out_again-sg13g2_inv_4_duty_out_rise))/(sg13g2_inv_4_duty_out_again-sg13g2_inv_4_duty_out_rise)'
.meas tran sg13g2_inv_4_dcd_pct param='abs(sg13g2_inv_4_duty_out-sg13g2_inv_4_duty_in)*100'
.meas tran spx_buf_2_duty_in_rise when v(spx_buf_2_n0)='vdd/2' rise=3
.meas tran spx_buf_2_duty_in_fall when v(spx_buf_2_n0)='vdd/2' fall=3
.meas tran spx_buf_2_duty_in_again when v(spx_buf_2_n0)='vdd/2' rise=4
.meas tran spx_buf_2_duty_in param='((spx_buf_2_duty_in_fall>spx_buf_2_duty_in_rise) ? (spx_buf_2_duty_in_fall-spx_buf_2_duty_in_rise) : (spx_buf_2_duty_in_fall-spx_buf_2_duty_in_rise+spx_buf_2_duty_in_again-spx_buf_2_duty_in_rise))/(spx_buf_2_duty_in_again-spx_buf_2_duty_in_rise)'
.meas tran spx_buf_2_duty_out_rise when v(spx_buf_2_n4)='vdd/2' rise=3
.meas tran spx_buf_2_duty_out_fall when v(spx_buf_2_n4)='vdd/2' fall=3
.meas tran spx_buf_2_duty_out_again when v(spx_buf_2_n4)='vdd/2' rise=4
.meas tran spx_buf_2_duty_out param='((spx_buf_2_duty_out_fall>spx_buf_2_duty_out_rise) ? (spx_buf_2_duty_out_fall-spx_buf_2_duty_out_rise) : (spx_buf_2_duty_out_fall-spx_buf_2_duty_out_rise+spx_buf_2_duty_out_again-spx_buf_2_duty_out_rise))/(spx_buf_2_duty_out_again-spx_buf_2_duty_out_rise)'
.meas tran spx_buf_2_dcd_pct param='abs(spx_buf_2_duty_out-spx_buf_2_duty_in)*100'
.meas tran sg13g2_buf_2_duty_in_rise when v(sg13g2_buf_2_n0)='vdd/2' rise=3
.meas tran sg13g2_buf_2_duty_in_fall when v(sg13g2_buf_2_n0)='vdd/2' fall=3
.meas tran sg13g2_buf_2_duty_in_again when v(sg13g2_buf_2_n0)='vdd/2' rise=4
.meas tran sg13g2_buf_2_duty_in param='((sg13g2_buf_2_duty_in_fall>sg13g2_buf_2_duty_in_rise) ? (sg13g2_buf_2_duty_in_fall-sg13g2_buf_2_duty_in_rise) : (sg13g2_buf_2_duty_in_fall-sg13g2_buf_2_duty_in_rise+sg13g2_buf_2_duty_in_again-sg13g2_buf_2_duty_in_rise))/(sg13g2_buf_2_duty_in_again-sg13g2_buf_2_duty_in_rise)'
.meas tran sg13g2_buf_2_duty_out_rise when v(sg13g2_buf_2_n4)='vdd/2' rise=3
.meas tran sg13g2_buf_2_duty_out_fall when v(sg13g2_buf_2_n4)='vdd/2' fall=3
.meas tran sg13g2_buf_2_duty_out_again when v(sg13g2_buf_2_n4)='vdd/2' rise=4
.meas tran sg13g2_buf_2_duty_out param='((sg13g2_buf_2_duty_out_fall>sg13g2_buf_2_duty_out_rise) ? (sg13g2_buf_2_duty_out_fall-sg13g2_buf_2_duty_out_rise) : (sg13g2_buf_2_duty_out_fall-sg13g2_buf_2_duty_out_rise+sg13g2_buf_2_duty_out_again-sg13g2_buf_2_duty_out_rise))/(sg13g2_buf_2_duty_out_again-sg13g2_buf_2_duty_out_rise)'
.meas tran sg13g2_buf_2_dcd_pct param='abs(sg13g2_buf_2_duty_out-sg13g2_buf_2_duty_in)*100'
.meas tran spx_clkbuf_4_duty_in_rise when v(spx_clkbuf_4_n0)='vdd/2' rise=3
.meas tran spx_clkbuf_4_duty_in_fall when v(spx_clkbuf_4_n0)='vdd/2' fall=3
.meas tran spx_clkbuf_4_duty_in_again when v(spx_clkbuf_4_n0)='vdd/2' rise=4
.meas tran spx_clkbuf_4_duty_in param='((spx_clkbuf_4_duty_in_fall>spx_clkbuf_4_duty_in_rise) ? (spx_clkbuf_4_duty_in_fall-spx_clkbuf_4_duty_in_rise) : (spx_clkbuf_4_duty_in_fall-spx_clkbuf_4_duty_in_rise+spx_clkbuf_4_duty_in_again-spx_clkbuf_4_duty_in_rise))/(spx_clkbuf_4_duty_in_again-spx_clkbuf_4_duty_in_rise)'
.meas tran spx_clkbuf_4_duty_out_rise when v(spx_clkbuf_4_n4)='vdd/2' rise=3
.meas tran spx_clkbuf_4_duty_out_fall when v(spx_clkbuf_4_n4)='vdd/2' fall=3
.meas tran spx_clkbuf_4_duty_out_again when v(spx_clkbuf_4_n4)='vdd/2' rise=4
.meas tran spx_clkbuf_4_duty_out param='((spx_clkbuf_4_duty_out_fall>spx_clkbuf_4_duty_out_rise) ? (spx_clkbuf_4_duty_out_fall-spx_clkbuf_4_duty_out_rise) : (spx_clkbuf_4_duty_out_fall-spx_clkbuf_4_duty_out_rise+spx_clkbuf_4_duty_out_again-spx_clkbuf_4_duty_out_rise))/(spx_clkbuf_4_duty_out_again-spx_clkbuf_4_duty_out_rise)'
.meas tran spx_clkbuf_4_dcd_pct param='abs(spx_clkbuf_4_duty_out-spx_clkbuf_4_duty_in)*100'
.meas tran sg13g2_buf_4_duty_in_rise when v(sg13g2_buf_4_n0)='vdd/2' rise=3
.meas tran sg13g2_buf_4_duty_in_fall when v(sg13g2_buf_4_n0)='vdd/2' fall=3
.meas tran sg13g2_buf_4_duty_in_again when v(sg13g2_buf_4_n0)='vdd/2' rise=4
.meas tran sg13g2_buf_4_duty_in param='((sg13g2_buf_4_duty_in_fall>sg13g2_buf_4_duty_in_rise) ? (sg13g2_buf_4_duty_in_fall-sg13g2_buf_4_duty_in_rise) : (sg13g2_buf_4_duty_in_fall-sg13g2_buf_4_duty_in_rise+sg13g2_buf_4_duty_in_again-sg13g2_buf_4_duty_in_rise))/(sg13g2_buf_4_duty_in_again-sg13g2_buf_4_duty_in_rise)'
.meas tran sg13g2_buf_4_duty_out_rise when v(sg13g2_buf_4_n4)='vdd/2' rise=3
.meas tran sg13g2_buf_4_duty_out_fall when v(sg13g2_buf_4_n4)='vdd/2' fall=3
.meas tran sg13g2_buf_4_duty_out_again when v(sg13g2_buf_4_n4)='vdd/2' rise=4
.meas tran sg13g2_buf_4_duty_out param='((sg13g2_buf_4_duty_out_fall>sg13g2_buf_4_duty_out_rise) ? (sg13g2_buf_4_duty_out_fall-sg13g2_buf_4_duty_out_rise) : (sg13g2_buf_4_duty_out_fall-sg13g2_buf_4_duty_out_rise+sg13g2_buf_4_duty_out_again-sg13g2_buf_4_duty_out_rise))/(sg13g2_buf_4_duty_out_again-sg13g2_buf_4_duty_out_rise)'
.meas tran sg13g2_buf_4_dcd_pct param='abs(sg13g2_buf_4_duty_out-sg13g2_buf_4_duty_in)*100'
.meas tran spx_inv_2_duty_in_rise when v(spx_inv_2_n0)='vdd/2' rise=3
.meas tran spx_inv_2_duty_in_fall when v(spx_inv_2_n0)='vdd/2' fall=3
.meas tran spx_inv_2_duty_in_again when v(spx_inv_2_n0)='vdd/2' rise=4
.meas tran spx_inv_2_duty_in param='((spx_inv_2_duty_in_fall>spx_inv_2_duty_in_rise) ? (spx_inv_2_duty_in_fall-spx_inv_2_duty_in_rise) : (spx_inv_2_duty_in_fall-spx_inv_2_duty_in_rise+spx_inv_2_duty_in_again-spx_inv_2_duty_in_rise))/(spx_inv_2_duty_in_again-spx_inv_2_duty_in_rise)'
.meas tran spx_inv_2_duty_out_rise when v(spx_inv_2_n4)='vdd/2' rise=3
.meas tran spx_inv_2_duty_out_fall when v(spx_inv_2_n4)='vdd/2' fall=3
.meas tran spx_inv_2_duty_out_again when v(spx_inv_2_n4)='vdd/2' rise=4
.meas tran spx_inv_2_duty_out param='((spx_inv_2_duty_out_fall>spx_inv_2_duty_out_rise) ? (spx_inv_2_duty_out_fall-spx_inv_2_duty_out_rise) : (spx_inv_2_duty_out_fall-spx_inv_2_duty_out_rise+spx_inv_2_duty_out_again-spx_inv_2_duty_out_rise))/(spx_inv_2_duty_out_again-spx_inv_2_duty_out_rise)'
.meas tran spx_inv_2_dcd_pct param='abs(spx_inv_2_duty_out-spx_inv_2_duty_in)*100'
.meas tran sg13g2_inv_2_duty_in_rise when v(sg13g2_inv_2_n0)='vdd/2' rise=3
.meas tran sg13g2_inv_2_duty_in_fall when v(sg13g2_inv_2_n0)='vdd/2' fall=3
.meas tran sg13g2_inv_2_duty_in_again when v(sg13g2_inv_2_n0)='vdd/2' rise=4
.meas tran sg13g2_inv_2_duty_in param='((sg13g2_inv_2_duty_in_fall>sg13g2_inv_2_duty_in_rise) ? (sg13g2_inv_2_duty_in_fall-sg13g2_inv_2_duty_in_rise) : (sg13g2_inv_2_duty_in_fall-sg13g2_inv_2_duty_in_rise+sg13g2_inv_2_duty_in_again-sg13g2_inv_2_duty_in_rise))/(sg13g2_inv_2_duty_in_again-sg13g2_inv_2_duty_in_rise)'
.meas tran sg13g2_inv_2_duty_out_rise when v(sg13g2_inv_2_n4)='vdd/2' rise=3
.meas tran sg13g2_inv_2_duty_out_fall when v(sg13g2_inv_2_n4)='vdd/2' fall=3
.meas tran sg13g2_inv_2_duty_out_again when v(sg13g2_inv_2_n4)='vdd/2' rise=4
.meas tran sg13g2_inv_2_duty_out param='((sg13g2_inv_2_duty_out_fall>sg13g2_inv_2_duty_out_rise) ? (sg13g2_inv_2_duty_out_fall-sg13g2_inv_2_duty_out_rise) : (sg13g2_inv_2_duty_out_fall-sg13g2_inv_2_duty_out_rise+sg13g2_inv_2_duty_out_again-sg13g2_inv_2_duty_out_rise))/(sg13g2_inv_2_duty_out_again-sg13g2_inv_2_duty_out_rise)'
.meas tran sg13g2_inv_2_dcd_pct param='abs(sg13g2_inv_2_duty_out-sg13g2_inv_2_duty_in)*100'
.meas tran spx_inv_8_duty_in_rise when v(spx_inv_8_n0)='vdd/2' rise=3
.meas tran spx_inv_8_duty_in_fall when v(spx_inv_8_n0)='vdd/2' fall=3
.meas tran spx_inv_8_duty_in_again when v(spx_inv_8_n0)='vdd/2' rise=4
.meas tran spx_inv_8_duty_in param='((spx_inv_8_duty_in_fall>spx_inv_8_duty_in_rise) ? (spx_inv_8_duty_in_fall-spx_inv_8_duty_in_rise) : (spx_inv_8_duty_in_fall-spx_inv_8_duty_in_rise+spx_inv_8_duty_in_again-spx_inv_8_duty_in_rise))/(spx_inv_8_duty_in_again-spx_inv_8_duty_in_rise)'
.meas tran spx_inv_8_duty_out_rise when v(spx_inv_8_n4)='vdd/2' rise=3
.meas tran spx_inv_8_duty_out_fall when v(spx_inv_8_n4)='vdd/2' fall=3
.meas tran spx_inv_8_duty_out_again when v(spx_inv_8_n4)='vdd/2' rise=4
.meas tran spx_inv_8_duty_out param='((spx_inv_8_duty_out_fall>spx_inv_8_duty_out_rise) ? (spx_inv_8_duty_out_fall-spx_inv_8_duty_out_rise) : (spx_inv_8_duty_out_fall-spx_inv_8_duty_out_rise+spx_inv_8_duty_out_again-spx_inv_8_duty_out_rise))/(spx_inv_8_duty_out_again-spx_inv_8_duty_out_rise)'
.meas tran spx_inv_8_dcd_pct param='abs(spx_inv_8_duty_out-spx_inv_8_duty_in)*100'
.meas tran sg13g2_inv_8_duty_in_rise when v(sg13g2_inv_8_n0)='vdd/2' rise=3
.meas tran sg13g2_inv_8_duty_in_fall when v(sg13g2_inv_8_n0)='vdd/2' fall=3
.meas tran sg13g2_inv_8_duty_in_again when v(sg13g2_inv_8_n0)='vdd/2' rise=4
.meas tran sg13g2_inv_8_duty_in param='((sg13g2_inv_8_duty_in_fall>sg13g2_inv_8_duty_in_rise) ? (sg13g2_inv_8_duty_in_fall-sg13g2_inv_8_duty_in_rise) : (sg13g2_inv_8_duty_in_fall-sg13g2_inv_8_duty_in_rise+sg13g2_inv_8_duty_in_again-sg13g2_inv_8_duty_in_rise))/(sg13g2_inv_8_duty_in_again-sg13g2_inv_8_duty_in_rise)'
.meas tran sg13g2_inv_8_duty_out_rise when v(sg13g2_inv_8_n4)='vdd/2' rise=3
.meas tran sg13g2_inv_8_duty_out_fall when v(sg13g2_inv_8_n4)='vdd/2' fall=3
.meas tran sg13g2_inv_8_duty_out_again when v(sg13g2_inv_8_n4)='vdd/2' rise=4
.meas tran sg13g2_inv_8_duty_out param='((sg13g2_inv_8_duty_out_fall>sg13g2_inv_8_duty_out_rise) ? (sg13g2_inv_8_duty_out_fall-sg13g2_inv_8_duty_out_rise) : (sg13g2_inv_8_duty_out_fall-sg13g2_inv_8_duty_out_rise+sg13g2_inv_8_duty_out_again-sg13g2_inv_8_duty_out_rise))/(sg13g2_inv_8_duty_out_again-sg13g2_inv_8_duty_out_rise)'
.meas tran sg13g2_inv_8_dcd_pct param='abs(sg13g2_inv_8_duty_out-sg13g2_inv_8_duty_in)*100'
.meas tran spx_inv_16_duty_in_rise when v(spx_inv_16_n0)='vdd/2' rise=3
.meas tran spx_inv_16_duty_in_fall when v(spx_inv_16_n0)='vdd/2' fall=3
.meas tran spx_inv_16_duty_in_again when v(spx_inv_16_n0)='vdd/2' rise=4
.meas tran spx_inv_16_duty_in param='((spx_inv_16_duty_in_fall>spx_inv_16_duty_in_rise) ? (spx_inv_16_duty_in_fall-spx_inv_16_duty_in_rise) : (spx_inv_16_duty_in_fall-spx_inv_16_duty_in_rise+spx_inv_16_duty_in_again-spx_inv_16_duty_in_rise))/(spx_inv_16_duty_in_again-spx_inv_16_duty_in_rise)'
.meas tran spx_inv_16_duty_out_rise when v(spx_inv_16_n4)='vdd/2' rise=3
.meas tran spx_inv_16_duty_out_fall when v(spx_inv_16_n4)='vdd/2' fall=3
.meas tran spx_inv_16_duty_out_again when v(spx_inv_16_n4)='vdd/2' rise=4
.meas tran spx_inv_16_duty_out param='((spx_inv_16_duty_out_fall>spx_inv_16_duty_out_rise) ? (spx_inv_16_duty_out_fall-spx_inv_16_duty_out_rise) : (spx_inv_16_duty_out_fall-spx_inv_16_duty_out_rise+spx_inv_16_duty_out_again-spx_inv_16_duty_out_rise))/(spx_inv_16_duty_out_again-spx_inv_16_duty_out_rise)'
.meas tran spx_inv_16_dcd_pct param='abs(spx_inv_16_duty_out-spx_inv_16_duty_in)*100'
.meas tran sg13g2_inv_16_duty_in_rise when v(sg13g2_inv_16_n0)='vdd/2' rise=3
.meas tran sg13g2_inv_16_duty_in_fall when v(sg13g2_inv_16_n0)='vdd/2' fall=3
.meas tran sg13g2_inv_16_duty_in_again when v(sg13g2_inv_16_n0)='vdd/2' rise=4
.meas tran sg13g2_inv_16_duty_in param='((sg13g2_inv_16_duty_in_fall>sg13g2_inv_16_duty_in_rise) ? (sg13g2_inv_16_duty_in_fall-sg13g2_inv_16_duty_in_rise) : (sg13g2_inv_16_duty_in_fall-sg13g2_inv_16_duty_in_rise+sg13g2_inv_16_duty_in_again-sg13g2_inv_16_duty_in_rise))/(sg13g2_inv_16_duty_in_again-sg13g2_inv_16_duty_in_rise)'
.meas tran sg13g2_inv_16_duty_out_rise when v(sg13g2_inv_16_n4)='vdd/2' rise=3
.meas tran sg13g2_inv_16_duty_out_fall when v(sg13g2_inv_16_n4)='vdd/2' fall=3
.meas tran sg13g2_inv_16_duty_out_again when v(sg13g2_inv_16_n4)='vdd/2' rise=4
.meas tran sg13g2_inv_16_duty_out param='((sg13g2_inv_16_duty_out_fall>sg13g2_inv_16_duty_out_rise) ? (sg13g2_inv_16_duty_out_fall-sg13g2_inv_16_duty_out_rise) : (sg13g2_inv_16_duty_out_fall-sg13g2_inv_16_duty_out_rise+sg13g2_inv_16_duty_out_again-sg13g2_inv_16_duty_out_rise))/(sg13g2_inv_16_duty_out_again-sg13g2_inv_16_duty_out_rise)'
.meas tran sg13g2_inv_16_dcd_pct param='abs(sg13g2_inv_16_duty_out-sg13g2_inv_16_duty_in)*100'
.end
