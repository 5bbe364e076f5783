SISAL OTA gain across the control window
.include ../spice/ota.sp

Vdd vdd 0 {vdd}
Vinp inp 0 0.35
Vinn inn 0 0.35
Iota vdd ib 10u
xota vdd 0 inp inn out ib ota
Cload out 0 {20f*cscale}

.option rshunt=1e12

.control
dc Vinn 0.30 0.40 0.0002
let gain = -deriv(v(out))
meas dc gain_020 find gain when v(out)=0.2
meas dc gain_mid find gain when v(out)=0.325
meas dc gain_045 find gain when v(out)=0.45
meas dc gain_peak max gain
let edge = gain_020
if gain_045 < edge
  let edge = gain_045
end
let share = edge/gain_peak
echo "gain_edge_over_peak = $&share"
meas dc idd find i(vdd) when v(out)=0.325
let power = -idd*v(vdd)[0]*1e6
echo "power_uw = $&power"
.endc
.end
