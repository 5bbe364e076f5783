SISAL bias bench
.include ../spice/bias.sp

* supply ramp from zero
Vdd vdd 0 pwl(0 0 100n {vdd})
Vss vss 0 0

* enable driver, off between 300 and 350 ns
Vctl ctl 0 pwl(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0)
Nctlp en ctl vdd vdd pmos_rvt l=20n nfin=2
Nctln en ctl vss vss nmos_rvt l=20n nfin=2

Xdut vdd vss en ibota ibprop vpl vpm vph bias

* receiving diodes
Vsota ibota dota 0
Vsprop ibprop dprop 0
Nlota dota dota vss vss nmos_rvt l=20n nfin=2
Nlprop dprop dprop vss vss nmos_rvt l=20n nfin=2

* preset switches, held open, onto the integrator's output load
Nswl vpl vss vout vss nmos_rvt l=20n nfin=2
Nswm vpm vss vout vss nmos_rvt l=20n nfin=2
Nswh vph vss vout vss nmos_rvt l=20n nfin=2
Cout vout vss {50f*cscale}

.option method=trap

.meas tran i_ota_ua avg par('i(vsota)*1e6') from=260n to=300n
.meas tran i_prop_ua avg par('i(vsprop)*1e6') from=260n to=300n
.meas tran vpl avg v(vpl) from=260n to=300n
.meas tran vpm avg v(vpm) from=260n to=300n
.meas tran vph avg v(vph) from=260n to=300n
.meas tran power_mw avg par('-v(vdd)*i(vdd)*1e3') from=260n to=300n
.meas tran power_off_uw avg par('-v(vdd)*i(vdd)*1e6') from=320n to=350n
.meas tran i_restart_ua avg par('i(vsprop)*1e6') from=420n to=450n

* start-up times, to 95 percent of the settled output current
* The step is held to 5 ps because a sharp enable edge aborts the run with a
* vanishing time step when the simulator is left to take longer ones.
.control
tran 1p 450n 0 5p
meas tran settled avg i(vsota) from=260n to=300n
let level = 0.95*settled
meas tran t_ramp when i(vsota)=$&level cross=1
meas tran t_en when i(vsota)=$&level td=350n cross=1
let startup_ns = t_ramp*1e9
let restart_ns = (t_en-350e-9)*1e9
echo "startup_ns = $&startup_ns"
echo "restart_ns = $&restart_ns"
.endc

.end
