SISAL reference buffer bench
.include ../spice/refbuf.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through its 50 ohm source, with the sampler's hold on REF
Vsrc src 0 sin(0.35 0.3 250meg)
Rsrc src ref 50
Chold ref vss {20f*cscale}

Vsense ref ref_in 0
Xdut vdd vss ref_in refclk refbuf

* logic clock load
Cload refclk vss {5f*cscale}

* start from a discharged coupling node to show the self-bias settling
.ic v(xdut.in)=0

.option method=trap
.tran 1p 60n 0 10p

.meas tran t_ref when v(ref)=0.35 rise=1 td=51.5n
.meas tran t_clk when v(refclk)='vdd/2' rise=1 td=51.5n
.meas tran delay_ps param='(t_clk-t_ref)*1e12'
.meas tran t_ref_early when v(ref)=0.35 rise=1 td=19.5n
.meas tran t_clk_early when v(refclk)='vdd/2' rise=1 td=19.5n
.meas tran start_error_ps param='(t_clk_early-t_ref_early)*1e12-delay_ps'
.meas tran t_high trig v(refclk) val='vdd/2' rise=1 td=51.5n targ v(refclk) val='vdd/2' fall=1 td=51.5n
.meas tran duty_pct param='t_high/4e-9*100'
.meas tran t_r10 when v(refclk)='0.1*vdd' rise=1 td=51.5n
.meas tran t_r90 when v(refclk)='0.9*vdd' rise=1 td=51.5n
.meas tran rise_ps param='(t_r90-t_r10)*1e12'
.meas tran t_f90 when v(refclk)='0.9*vdd' fall=1 td=51.5n
.meas tran t_f10 when v(refclk)='0.1*vdd' fall=1 td=51.5n
.meas tran fall_ps param='(t_f10-t_f90)*1e12'
.meas tran power_mw avg par('-vdd*i(vdd)*1e3') from=52n to=60n
.meas tran ref_load_ua rms par('i(vsense)*1e6') from=52n to=60n

.end
