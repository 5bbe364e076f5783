SISAL model bench: sampler, integral path and proportional hold
.include header.spice
.include cells.spice
.include integrator.spice
.include stimulus.spice

.subckt model_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends model_inverter

Vdd vdd 0 {vdd}

* reference behind 50 ohm, its phase in radians from the node phase
Bref refsrc 0 V = 0.35 + 0.3*sin(2*pi*250e6*(time - tmark) + v(phase))
Rref refsrc ref 50

* phases, codes and enable from inverters
Xtrack vdd 0 ntrack track model_inverter nfin=8
Xph1 vdd 0 nph1 ph1 model_inverter
Xph2 vdd 0 nph2 ph2 model_inverter
Xpreset vdd 0 npreset preset model_inverter
Xpsel1 vdd 0 npsel1 psel1 model_inverter
Xpsel0 vdd 0 npsel0 psel0 model_inverter
Xtrim5 vdd 0 ntrim5 trim5 model_inverter
Xtrim4 vdd 0 ntrim4 trim4 model_inverter
Xtrim3 vdd 0 ntrim3 trim3 model_inverter
Xtrim2 vdd 0 ntrim2 trim2 model_inverter
Xtrim1 vdd 0 ntrim1 trim1 model_inverter
Xtrim0 vdd 0 ntrim0 trim0 model_inverter
Xen vdd 0 0 en model_inverter

* blocks
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Xrefbuf vdd 0 ref refclk refbuf
Xsampler vdd 0 ref track ph1 vcmr xi xp sampler
Xintegrator vdd 0 xi vcmr ph1 ph2 preset psel1 psel0 trim5 trim4 trim3 trim2 trim1 trim0
+ vpl vpm vph ibota vctrl integrator
Xprop vdd 0 xp vcmr preset trim5 trim4 trim3 trim2 trim1 trim0 ibprop iprop prop

* next stages: the ring's control leg and virtual ground, the logic's REFCLK input
Nleg ringvg vctrl 0 0 nmos_lvt l=40n nfin=64
Vvg ringvg 0 0.1
Viprop iprop 0 0.1
Crefclk refclk 0 {2f*cscale}

.ic v(vcmr)=0.35 v(xsampler.cm1)=0.35 v(vctrl)={vdd*0.325/0.7} v(xintegrator.out)={vdd*0.325/0.7}
+ v(xintegrator.inn)=0.35 v(xintegrator.left)=0.35 v(xintegrator.top)=0.35 v(xi)=0.35 v(xp)=0.35
+ v(xsampler.hold)=0.35 v(vpl)={vdd*0.22/0.7} v(vpm)={vdd*0.325/0.7} v(vph)={vdd*0.43/0.7}
.option method=trap rshunt=1e12

.save v(ref) v(vcmr) v(track) v(ph1) v(ph2) v(xsampler.hold) v(xp) v(vctrl) v(refclk) v(vpl) v(vpm) v(vph)
.control
set wr_singlescale
set wr_vecnames
run
wrdata paths.dat v(ref) v(vcmr) v(track) v(ph1) v(ph2) v(xsampler.hold) v(xp) v(vctrl) v(refclk) v(vpl) v(vpm) v(vph)
rusage totcputime
.endc
.end
