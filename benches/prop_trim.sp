SISAL proportional trim steps
.include ../spice/prop.sp

.subckt bench_inverter VDD VSS IN OUT
Np OUT IN VDD VDD pmos_rvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_rvt l=20n nfin=2
.ends bench_inverter

Vdd vdd 0 {vdd}

* trim code through the bench's inverters
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
Vt5 t5b 0 {vdd*(1-t5)}
Vt4 t4b 0 {vdd*(1-t4)}
Vt3 t3b 0 {vdd*(1-t3)}
Vt2 t2b 0 {vdd*(1-t2)}
Vt1 t1b 0 {vdd*(1-t1)}
Vt0 t0b 0 {vdd*(1-t0)}
Xt5 vdd 0 t5b trim5 bench_inverter
Xt4 vdd 0 t4b trim4 bench_inverter
Xt3 vdd 0 t3b trim3 bench_inverter
Xt2 vdd 0 t2b trim2 bench_inverter
Xt1 vdd 0 t1b trim1 bench_inverter
Xt0 vdd 0 t0b trim0 bench_inverter

* the held sample about VCMR, PRESET low
.param dxp=0
Vcmr vcmr 0 0.35
Vxp xp 0 {0.35+dxp}
Vpreset preset 0 0
Ibprop 0 ibprop 10u

* The output mirror stays in saturation over the ring's source node's range: the steps read
* within 0.03% with this node at 20, 100 or 200 mV (tt).
Vring iprop 0 0.05

Xdut vdd 0 xp vcmr preset trim5 trim4 trim3 trim2 trim1 trim0 ibprop iprop prop

.control
let gm = vector(64)
let upper = vector(64)
let lower = vector(64)
let code = 0
while code < 64
  let b5 = floor(code/32) - 2*floor(code/64)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam t5 = $&b5
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  alterparam dxp = 0.005
  reset
  op
  let upper[code] = i(vring)
  alterparam dxp = -0.005
  reset
  op
  let lower[code] = i(vring)
  let gm[code] = (upper[code] - lower[code])/0.01
  let code = code + 1
end

* largest step between neighbouring codes, below and from code 10
let worst_low = 0
let worst_high = 0
let code = 1
while code < 64
  let step = abs(gm[code]/gm[code - 1] - 1)*100
  if code <= 10
    if step > worst_low
      let worst_low = step
    end
  else
    if step > worst_high
      let worst_high = step
    end
  end
  let code = code + 1
end
let gm0 = gm[0]*1e6
let gm63 = gm[63]*1e6
let ratio = gm[63]/gm[0]
echo "gm_code0_us = $&gm0"
echo "gm_code63_us = $&gm63"
echo "prop_trim_ratio_dc = $&ratio"
echo "step_max_below_10_pct = $&worst_low"
echo "step_max_from_10_pct = $&worst_high"
.endc

.end
