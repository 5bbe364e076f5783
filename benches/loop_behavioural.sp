SISAL loop closed on behavioural blocks, 10 degree reference phase step at N = 24

.param pi=3.141592653589793
.param vdd=0.7 f_ref=250meg n=24 ref_cm=0.35 ampl=0.3
.param f_center=6g kvco=2.4g vc0=0.325
.param t_ref={1/f_ref} gain={2*pi*ampl*kvco/n*t_ref}
.param gp={0.185/gain} gi={0.0072/gain}
.param t_step={8.5*t_ref} phase_step={pi/18} t_stop={t_step+300n}

* The oscillator starts 1.1 ps behind the first REF crossing, the lag of REF behind
* its source and of the hold, so the loop starts at its lock point.
.param start_phase={0.75-1.1p*f_ref}

* The supply goes to .control as supply_voltage, since the node vdd would shadow a vector of its own name.
.csparam supply_voltage={vdd}
.csparam f_ref={f_ref}
.csparam n={n}
.csparam ref_cm={ref_cm}
.csparam t_step={t_step}

* Sampler and update switches
.model ideal_switch sw(vt=0 vh=0.1 ron=1 roff=1e12)

vdd vdd 0 {vdd}

* Reference with its phase step, behind 50 ohm
* The step ramps over 100 ps at a peak of REF, so the source has no jump for the solver to chase.
vstep ref_phase 0 pwl(0 0 {t_step} 0 {t_step+100p} {phase_step})
bref ref_source 0 v={ref_cm}-{ampl}*cos(2*pi*{f_ref}*time+v(ref_phase))
rref ref_source ref 50
cref ref 0 20f

* Oscillator as divided phase in cycles
bvco 0 div_phase i=1n*({f_center}+{kvco}*(v(vctrl)-{vc0}+{gp}*(v(xp)-{ref_cm})))/{n}
cphase div_phase 0 1n

* Counter phases, TRACK falling at each whole divided cycle
* The controls are scaled by 1000 because a switch lets its control overshoot the threshold
* by 50 mV in one step, and the sampling instant must not move with the time step.
bgate gate 0 v={vdd/2}*(1+tanh((cos(2*pi*(v(div_phase)-0.9))-cos(2*pi*0.1))/0.002))
btrack track 0 v=1000*(v(gate)-{vdd/2})
bph1 ph1 0 v=1000*(cos(2*pi*(v(div_phase)-0.125))-cos(2*pi*0.025))
bph2 ph2 0 v=1000*(cos(2*pi*(v(div_phase)-0.55))-cos(2*pi*0.05))
bph3 ph3 0 v=1000*(cos(2*pi*(v(div_phase)-0.8))-cos(2*pi*0.1))

* Sampler, buffered on both sides
bsense ref_copy 0 v=v(ref)
strack ref_copy hold track 0 ideal_switch
chold hold 0 0.1p
bheld held 0 v=v(hold)

* Proportional and integral holds at PH1
sprop held xp ph1 0 ideal_switch
cprop xp 0 1p
sint held xi ph1 0 ideal_switch
cint xi 0 1p

* Integral update at PH2, copied to memory at PH3
bsum sum 0 v=v(memory)+{gi}*(v(xi)-{ref_cm})
supdate sum vctrl ph2 0 ideal_switch
cvctrl vctrl 0 1p
bcopy copy 0 v=v(vctrl)
skeep copy memory ph3 0 ideal_switch
cmemory memory 0 1p

* Output driver into 50 fF, the only load on VDD
bup vdd clkout i=2.5m*(1+tanh(sin(2*pi*{n}*v(div_phase))/0.2))*(v(vdd)-v(clkout))
bdown clkout 0 i=2.5m*(1-tanh(sin(2*pi*{n}*v(div_phase))/0.2))*v(clkout)
cload clkout 0 50f

.ic v(div_phase)={start_phase} v(hold)={ref_cm} v(xp)={ref_cm} v(xi)={ref_cm}
+ v(vctrl)={vc0} v(memory)={vc0} v(clkout)={vdd/2}

.options method=trap reltol=1e-4
.tran 0.5p {t_stop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(gate) v(clkout) i(vdd)
echo "vdd $&supply_voltage" > loop.params
echo "f_ref $&f_ref" >> loop.params
echo "n $&n" >> loop.params
echo "ref_cm $&ref_cm" >> loop.params
echo "t_step $&t_step" >> loop.params
.endc

.end
