SISAL divider bench
.include ../spice/prescaler.sp
.include ../spice/counter.sp
.include ../spice/ring.sp
.include ../spice/prop.sp
.include ../spice/buffer.sp

.param fclk=3e9 ndiv=12 ringrun=1
.param p={floor(ndiv/2)}
.param b0={ndiv-2*p} b1={p-2*floor(p/2)} b2={floor(p/2)-2*floor(p/4)}
.param b3={floor(p/4)-2*floor(p/8)} b4={floor(p/8)}

* supplies, the divider on its own for power
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0

* ring clock through two inverters
Vck ck0 vss pulse(0 {vdd} 0 {0.2/fclk} {0.2/fclk} {0.3/fclk} {1/fclk})
Nck1p ck1 ck0 vdd vdd pmos_rvt l=20n nfin=4
Nck1n ck1 ck0 vss vss nmos_rvt l=20n nfin=4
Nck2p ck ck1 vdd vdd pmos_rvt l=20n nfin=8
Nck2n ck ck1 vss vss nmos_rvt l=20n nfin=8

* modulus bits from inverters
Vn4 n4b vss {(1-b4)*vdd}
Vn3 n3b vss {(1-b3)*vdd}
Vn2 n2b vss {(1-b2)*vdd}
Vn1 n1b vss {(1-b1)*vdd}
Vn0 n0b vss {(1-b0)*vdd}
Nn4p ndiv4 n4b vdd vdd pmos_rvt l=20n nfin=1
Nn4n ndiv4 n4b vss vss nmos_rvt l=20n nfin=1
Nn3p ndiv3 n3b vdd vdd pmos_rvt l=20n nfin=1
Nn3n ndiv3 n3b vss vss nmos_rvt l=20n nfin=1
Nn2p ndiv2 n2b vdd vdd pmos_rvt l=20n nfin=1
Nn2n ndiv2 n2b vss vss nmos_rvt l=20n nfin=1
Nn1p ndiv1 n1b vdd vdd pmos_rvt l=20n nfin=1
Nn1n ndiv1 n1b vss vss nmos_rvt l=20n nfin=1
Nn0p ndiv0 n0b vdd vdd pmos_rvt l=20n nfin=1
Nn0n ndiv0 n0b vss vss nmos_rvt l=20n nfin=1

.if (ringrun == 1)

* top band at the top of the control window, proportional input at rest with TRIM 32
Ven enb vss pwl(0 {vdd} 200p {vdd} 220p 0)
Nenp en enb vdd vdd pmos_rvt l=20n nfin=2
Nenn en enb vss vss nmos_rvt l=20n nfin=2
Nhip high vss vdd vdd pmos_rvt l=20n nfin=2
Nhin high vss vss vss nmos_rvt l=20n nfin=2
Nlop low vdd vdd vdd pmos_rvt l=20n nfin=2
Nlon low vdd vss vss nmos_rvt l=20n nfin=2
Vctrl vctrl vss 0.45
Vcmr vcmr vss 0.35
Ibprop vss ibprop 10u
Xprop vdd vss vcmr vcmr low high low low low low low ibprop iprop prop
Xring vdd vss en vctrl iprop high high high high high ringout ring
Xbuffer vdd vss ringout clkout buffer
Cclkout clkout vss {50f*cscale}
Xload vdd vss ringout low prescaled prescaler
Cprescaled prescaled vss {cwire}

.else

Xpre vdut vss ck mc pout prescaler
Xcnt vdut vss pout ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 mc divclk track ph1 ph2 counter

* sampler, integrator and logic loads
Ctrack track vss {1f*cscale}
Ntkp trackb track vdd vdd pmos_rvt l=20n nfin=2
Ntkn trackb track vss vss nmos_rvt l=20n nfin=2
Ctrackb trackb vss {0.5f*cscale}
Cph1 ph1 vss {2f*cscale}
Cph2 ph2 vss {2f*cscale}
Cdivclk divclk vss {2f*cscale}

* settled state for each N
.include divider_start.sp

.endif

.option method=gear

.control
set errors = 0
set margin = 0

* top ring frequency, over the rising edges after 1.5 ns
option method=trap
tran 2p 3n 0 2p uic
let half = 0.5*mean(v(vdd))
let m = length(time) - 1
let xa = v(ringout)[0,m-1]
let xb = v(ringout)[1,m]
let ta = time[0,m-1]
let tb = time[1,m]
let rt = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
let rr = (xa lt half) and (xb ge half) and (tb gt 1.5e-9)
let edges = floor(mean(rr)*m + 0.5)
let first = vecmin(rt*rr + 1*(1-rr))
let last = vecmax(rt*rr)
let ftop = 0
if edges ge 4
  let ftop = (edges - 1)/(last - first)
end
if ftop eq 0
  echo "Error: the ring run gave no top frequency"
end
let fmargin = 1.2*ftop
set ftop = "$&ftop"
set fmargin = "$&fmargin"
destroy all
alterparam ringrun = 0
option method=gear
set case = 0

foreach fc 3e9 6e9 $ftop $fmargin
  foreach nd 12 13 23 24
    alterparam fclk = $fc
    alterparam ndiv = $nd
    reset
    let tp = 1/$fc
    let nn = $nd
    let tstart = 1.5*tp
    let tend = (2*nn + 9)*tp
    let tstep = 3p
    if $case eq 7
      let tstep = 2p
    end

    * Each N starts from a settled state four clock periods before a divided edge
    * (divider_start.sp), so three divided edges and their pulses fit in 2N + 9 periods.
    * At ff, steps of 4 ps and more stall Newton at the clock's first inverter. The timing
    * case keeps 2 ps, since 3 ps reads the 6 ps fall of TRACK 0.5 ps long.
    save vdd vdut vdut#branch ck pout divclk track ph1 ph2
    tran $&tstep $&tend 0 $&tstep uic

    * crossings between samples, interpolated
    let half = 0.5*mean(v(vdd))
    let hh = floor(floor(nn/2)/2)
    let m = length(time) - 1
    let ta = time[0,m-1]
    let tb = time[1,m]
    let late = tb gt tstart
    let xa = v(divclk)[0,m-1]
    let xb = v(divclk)[1,m]
    let dt = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
    let dr = (xa lt half) and (xb ge half) and late
    let xa = v(track)[0,m-1]
    let xb = v(track)[1,m]
    let tt = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
    let tr = (xa lt half) and (xb ge half) and late
    let tf = (xa ge half) and (xb lt half) and late
    let xa = v(ph1)[0,m-1]
    let xb = v(ph1)[1,m]
    let p1t = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
    let p1r = (xa lt half) and (xb ge half) and late
    let p1f = (xa ge half) and (xb lt half) and late
    let xa = v(ph2)[0,m-1]
    let xb = v(ph2)[1,m]
    let p2t = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
    let p2r = (xa lt half) and (xb ge half) and late
    let p2f = (xa ge half) and (xb lt half) and late

    * divided edges and their spacing
    let edges = floor(mean(dr)*m + 0.5)
    let count = avg(dr)*(vector(m)+1)
    let wrong = 0
    if edges lt 3
      let wrong = wrong + 3 - edges
    end
    let first = mean(dt*dr*(abs(count-1) lt 0.5))*m
    let last = mean(dt*dr*(abs(count-edges) lt 0.5))*m

    * one pulse of each kind in every count
    let lo = first + tp
    let hi = last + tp
    let wrong = wrong + abs(edges - 1 - floor(mean(tr*(tt gt lo)*(tt lt hi))*m + 0.5))
    let wrong = wrong + abs(edges - 1 - floor(mean(p1r*(p1t gt lo)*(p1t lt hi))*m + 0.5))
    let wrong = wrong + abs(edges - 1 - floor(mean(p2r*(p2t gt lo)*(p2t lt hi))*m + 0.5))

    * each count against the divided edge that opens it
    let k = 1
    while k le edges
      let d = mean(dt*dr*(abs(count-k) lt 0.5))*m
      if k lt edges
        let next = mean(dt*dr*(abs(count-k-1) lt 0.5))*m
        if abs(next - d - nn*tp) gt 0.3*tp
          let wrong = wrong + 1
        end
      end
      let inside = tf*(tt gt d-0.5*tp)*(tt lt d+0.5*tp)
      let fall = mean(tt*inside)*m
      if abs(mean(inside)*m - 1) gt 0.5
        let wrong = wrong + 1
      end
      if d - 2.5*tp gt tstart
        if abs(mean(tr*(tt gt d-2.5*tp)*(tt lt d-tp))*m - 1) gt 0.5
          let wrong = wrong + 1
        end
      end
      if abs(mean(p1r*(p1t gt fall)*(p1t lt d+tp))*m - 1) gt 0.5
        let wrong = wrong + 1
      end
      if d + 2.5*tp lt tend
        if abs(mean(p1f*(p1t gt d+1.5*tp)*(p1t lt d+2.5*tp))*m - 1) gt 0.5
          let wrong = wrong + 1
        end
      end
      if d + (2*hh+2.5)*tp lt tend
        if abs(mean(p2r*(p2t gt d+(2*hh-0.5)*tp)*(p2t lt d+(2*hh+0.5)*tp))*m - 1) gt 0.5
          let wrong = wrong + 1
        end
        if abs(mean(p2f*(p2t gt d+(2*hh+1.5)*tp)*(p2t lt d+(2*hh+2.5)*tp))*m - 1) gt 0.5
          let wrong = wrong + 1
        end
      end
      let k = k + 1
    end
    echo "case f = $fc N = $nd edges = $&edges wrong = $&wrong"

    if $case lt 12
      let total = $errors + wrong
      set errors = "$&total"
    else
      let total = $margin + wrong
      set margin = "$&total"
    end

    * power and TRACK timing at 6 GHz, N = 24
    if $case eq 7
      let pa = -v(vdut)[0,m-1]*i(vdut)[0,m-1]
      let pb = -v(vdut)[1,m]*i(vdut)[1,m]
      let power = mean(0.5*(pa+pb)*(tb-ta)*(ta ge first)*(tb le last))*m/(last-first)
      let power_mw = power*1e3
      let xa = v(pout)[0,m-1]
      let xb = v(pout)[1,m]
      let ot = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
      let orise = (xa lt half) and (xb ge half) and late
      let xa = v(ck)[0,m-1]
      let xb = v(ck)[1,m]
      let ct = ta + (half-xa)/(xb-xa+(xb eq xa))*(tb-ta)
      let crise = (xa lt half) and (xb ge half)
      let fall = mean(tt*tf*(abs(tt-first) lt 0.5*tp))*m
      let launch = vecmax(ot*orise*(ot lt fall))
      let edge = vecmax(ct*crise*(ct lt launch))
      let track_delay_ps = (fall - edge)*1e12
      let prescaler_delay_ps = (launch - edge)*1e12
      let rise1 = mean(p1t*p1r*(p1t gt fall)*(p1t lt fall+tp))*m
      let ph1_gap_ps = (rise1 - fall)*1e12
      let xa = v(track)[0,m-1]
      let xb = v(track)[1,m]
      let upper = (xa ge 0.8*2*half) and (xb lt 0.8*2*half) and (abs(tb-fall) lt 0.5*tp)
      let lower = (xa ge 0.2*2*half) and (xb lt 0.2*2*half) and (abs(tb-fall) lt 0.5*tp)
      let t80 = mean(upper*(ta + (1.6*half-xa)/(xb-xa+(xb eq xa))*(tb-ta)))*m
      let t20 = mean(lower*(ta + (0.4*half-xa)/(xb-xa+(xb eq xa))*(tb-ta)))*m
      let track_fall_ps = (t20 - t80)*1e12
      let ph2_offset_ps = (mean(p2t*p2r*(p2t gt first)*(p2t lt first+nn*tp))*m - first)*1e12
      set power_mw = "$&power_mw"
      set track_delay_ps = "$&track_delay_ps"
      set prescaler_delay_ps = "$&prescaler_delay_ps"
      set ph1_gap_ps = "$&ph1_gap_ps"
      set track_fall_ps = "$&track_fall_ps"
      set ph2_offset_ps = "$&ph2_offset_ps"
    end
    let following = $case + 1
    set case = "$&following"
    destroy all
  end
end

let f_top_ghz = $ftop/1e9
echo "count_errors = $errors"
echo "count_errors_margin = $margin"
echo "f_top_ghz = $&f_top_ghz"
echo "power_mw = $power_mw"
echo "track_delay_ps = $track_delay_ps"
echo "prescaler_delay_ps = $prescaler_delay_ps"
echo "track_fall_ps = $track_fall_ps"
echo "ph1_gap_ps = $ph1_gap_ps"
echo "ph2_offset_ps = $ph2_offset_ps"
.endc

.end
