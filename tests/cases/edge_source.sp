* edge source: the rising and falling output edges of spx_clkbuf_4 on its standard load, driven by a copy of itself
vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 133.33p 133.33p 1.8667n 4n)
xdrive in drive vdd 0 spx_clkbuf_4
cdrive drive 0 44.9f
xdut drive out vdd 0 spx_clkbuf_4
cload out 0 44.9f

.tran 0.2p 8.2n 0 0.2p

* the second period; the kick before each edge stays on the far side of the rail
.meas tran rise_05 when v(out)='0.05*vdd' rise=2
.meas tran rise_20 when v(out)='0.2*vdd' rise=2
.meas tran rise_50 when v(out)='0.5*vdd' rise=2
.meas tran rise_80 when v(out)='0.8*vdd' rise=2
.meas tran rise_95 when v(out)='0.95*vdd' rise=2
.meas tran rise_98 when v(out)='0.98*vdd' rise=2
.meas tran fall_05 when v(out)='0.95*vdd' fall=2
.meas tran fall_20 when v(out)='0.8*vdd' fall=2
.meas tran fall_50 when v(out)='0.5*vdd' fall=2
.meas tran fall_80 when v(out)='0.2*vdd' fall=2
.meas tran fall_95 when v(out)='0.05*vdd' fall=2
.meas tran fall_98 when v(out)='0.02*vdd' fall=2
.meas tran rise_slew_ps param='(rise_80-rise_20)*1e12'
.meas tran fall_slew_ps param='(fall_80-fall_20)*1e12'
.meas tran rise_05_slews param='(rise_05-rise_50)/(rise_80-rise_20)'
.meas tran rise_20_slews param='(rise_20-rise_50)/(rise_80-rise_20)'
.meas tran rise_80_slews param='(rise_80-rise_50)/(rise_80-rise_20)'
.meas tran rise_95_slews param='(rise_95-rise_50)/(rise_80-rise_20)'
.meas tran rise_98_slews param='(rise_98-rise_50)/(rise_80-rise_20)'
.meas tran fall_05_slews param='(fall_05-fall_50)/(fall_80-fall_20)'
.meas tran fall_20_slews param='(fall_20-fall_50)/(fall_80-fall_20)'
.meas tran fall_80_slews param='(fall_80-fall_50)/(fall_80-fall_20)'
.meas tran fall_95_slews param='(fall_95-fall_50)/(fall_80-fall_20)'
.meas tran fall_98_slews param='(fall_98-fall_50)/(fall_80-fall_20)'
.end
