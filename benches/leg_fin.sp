SISAL tuning leg fin, gm against gate voltage

* The drain sits at the ring's virtual ground, about 60 mV at the 6 GHz bands
.param vds=0.06
Vd d 0 {vds}
Vg g 0 0.3
Nfin d g 0 0 nmos_slvt l=60n nfin=1

.option rshunt=1e12
.dc Vg 0.15 0.5 1m

.control
run
let id = -i(vd)
let gm = deriv(id)
let vg = v(g)
let tick = 0
let k = 0
echo vg_v gm_us id_ua
while k < length(vg)
  if abs(vg[k] - 0.15 - 0.025*tick) < 1e-4
    let gk = 1e6*gm[k]
    let ik = 1e6*id[k]
    let vk = vg[k]
    echo $&vk $&gk $&ik
    let tick = tick + 1
  end
  let k = k + 1
end

meas dc i200 find id at=0.2
meas dc i255 find id at=0.255
meas dc i325 find id at=0.325
meas dc i395 find id at=0.395
meas dc i450 find id at=0.45
meas dc g200 find gm at=0.2
meas dc g255 find gm at=0.255
meas dc g325 find gm at=0.325
meas dc g395 find gm at=0.395
meas dc g450 find gm at=0.45

* chords of the two windows
let chord_narrow = (i395 - i255)/0.14
let chord_wide = (i450 - i200)/0.25
let gm_200_us = 1e6*g200
let gm_255_us = 1e6*g255
let gm_325_us = 1e6*g325
let gm_395_us = 1e6*g395
let gm_450_us = 1e6*g450
let chord_narrow_us = 1e6*chord_narrow
let chord_wide_us = 1e6*chord_wide
let gm_255_over_chord = g255/chord_narrow
let gm_325_over_chord_narrow = g325/chord_narrow
let gm_395_over_chord = g395/chord_narrow
let gm_200_over_chord = g200/chord_wide
let gm_325_over_chord_wide = g325/chord_wide
let gm_450_over_chord = g450/chord_wide
echo gm_200_us = $&gm_200_us
echo gm_255_us = $&gm_255_us
echo gm_325_us = $&gm_325_us
echo gm_395_us = $&gm_395_us
echo gm_450_us = $&gm_450_us
echo chord_narrow_us = $&chord_narrow_us
echo chord_wide_us = $&chord_wide_us
echo gm_255_over_chord = $&gm_255_over_chord
echo gm_325_over_chord_narrow = $&gm_325_over_chord_narrow
echo gm_395_over_chord = $&gm_395_over_chord
echo gm_200_over_chord = $&gm_200_over_chord
echo gm_325_over_chord_wide = $&gm_325_over_chord_wide
echo gm_450_over_chord = $&gm_450_over_chord
.endc

.end
