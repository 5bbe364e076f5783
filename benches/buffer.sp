SISAL output buffer bench
.include ../spice/buffer.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdd_drv 0 {vdd}

* 6 GHz clock shaped by a ring-sized inverter, on its own supply
Vclk clk 0 pulse(0 {vdd} 0 15p 15p 68.33p 166.67p)
Ndp in clk vdd_drv vdd_drv pmos_rvt l=20n nfin=2
Ndn in clk vss vss nmos_rvt l=20n nfin=2
Cring in vss {1f*cscale}

Xdut vdd vss in out buffer

Cload out vss {50f*cscale}

* The operating point fails at the slow cold corner without a starting guess.
.nodeset v(in)={vdd} v(out)={vdd}

.option method=trap
.tran 0.2p 3n 0 1p

* edges counted from the start, which holds OUT high
.meas tran t_high trig v(out) val='vdd/2' rise=12 targ v(out) val='vdd/2' fall=13
.meas tran t_period trig v(out) val='vdd/2' rise=12 targ v(out) val='vdd/2' rise=13
.meas tran duty_pct param='t_high/t_period*100'
.meas tran in_high trig v(in) val='vdd/2' rise=12 targ v(in) val='vdd/2' fall=13
.meas tran in_duty_pct param='in_high/t_period*100'
.meas tran t_r10 when v(out)='0.1*vdd' rise=12
.meas tran t_r90 when v(out)='0.9*vdd' rise=12
.meas tran rise_ps param='(t_r90-t_r10)*1e12'
.meas tran t_f90 when v(out)='0.9*vdd' fall=12
.meas tran t_f10 when v(out)='0.1*vdd' fall=12
.meas tran fall_ps param='(t_f10-t_f90)*1e12'
.meas tran t_in when v(in)='vdd/2' fall=12
.meas tran t_out when v(out)='vdd/2' fall=12
.meas tran delay_ps param='(t_out-t_in)*1e12'
.meas tran power_mw avg par('-vdd*i(vdd)*1e3') from=1.5n to=2.8333n

.end
