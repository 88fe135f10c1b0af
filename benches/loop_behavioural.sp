empex loop closed on behavioural blocks (design aid, not a sign-off figure)

.param f0=750e6 kvco=300e6 vlock=0.9 ndiv=12 icp=20u
.param rz=17.6k c1=26p c2=1.6p
.param vpreset=0.915
.csparam kvco={kvco} ndiv={ndiv} icp={icp} rz={rz} c1={c1} c2={c2}

* reference, switched to a copy 500 ps later for the phase step
vrefa refa 0 pulse(0 1.8 15.233n 200p 200p 7.8n 16n)
vrefb refb 0 pulse(0 1.8 15.733n 200p 200p 7.8n 16n)
vselect select 0 pulse(0 1 10u 10p 10p 10u 20u)
bref refs 0 v = v(select) > 0.5 ? v(refb) : v(refa)
rref refs ref 50

* pump enable, low holds the pfd in reset
ven en 0 pulse(0 1.8 8n 200p 200p 10u 20u)

* oscillator as excess phase in cycles on 1 F
bvco 0 xphase i = kvco*(v(vctrl) - vlock)
cphase xphase 0 1
bosc osc 0 v = -cos(6.283185307*(f0*time + v(xphase)))

* divider and pfd
aref [ref en] [refd end] adc18
aosc [osc] [oscd] adc0
adiv oscd fbd div12
ahigh high pullup
aupff high refd null reset upd upb dff
adnff high fbd null reset dnd dnb dff
aboth [upd dnd] both and250
aenb end enb inv
areset [both enb] reset or
aout [upd dnd fbd refd] [up dn fb refo] dac

.model adc18 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model adc0 adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model div12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=5p fall_delay=5p)
.model pullup d_pullup(load=0)
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
* with the or gate and the flip-flop reset this gives 250 ps of reset delay
.model and250 d_and(rise_delay=235p fall_delay=5p)
.model inv d_inverter(rise_delay=5p fall_delay=5p)
.model or d_or(rise_delay=5p fall_delay=5p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* pump and filter
bpump 0 vctrl i = icp*(v(up) - v(dn))
rfilt vctrl c1top {rz}
cfilt1 c1top 0 {c1}
cfilt2 vctrl 0 {c2}

* vctrl starts 15 mV above lock, inside the 20 mV that the transistor bench allows
.ic v(vctrl)={vpreset} v(c1top)={vpreset} v(xphase)=0
.option method=trap

.control
set num_threads=1
let ncycles = 136
let window = 300e-12

* the bridges put an edge on the first time point past the threshold, so both runs
* keep 5 ps steps

* first run, pump held off, finds the fb edge
alter @ven[pulse] = [ 0 1.8 10u 200p 200p 10u 20u ]
tran 5p 40n 0 5p uic
meas tran tfb when v(fb)=0.5 rise=1 from=8n
meas tran tedge when v(ref)=0.9 rise=1

* first compared fb edge lags ref by 1 ns
let ta = 15.233n + tfb - 1n - tedge
let tb = ta + 500p
let tswitch = ta + 95*16n + 12n
alter @vrefa[pulse] = [ 0 1.8 $&ta 200p 200p 7.8n 16n ]
alter @vrefb[pulse] = [ 0 1.8 $&tb 200p 200p 7.8n 16n ]
alter @vselect[pulse] = [ 0 1 $&tswitch 10p 10p 10u 20u ]
alter @ven[pulse] = [ 0 1.8 8n 200p 200p 10u 20u ]

* main pass, step after the 96th reference edge
tran 5p 2200n 0 5p uic
rusage time

* pfd-input error per reference cycle, fb minus ref
let error = vector(ncycles)*0
let k = 0
while k < ncycles
  let kk = k + 1
  let tr = -1
  let tf = -1
  meas tran tr when v(refo)=0.5 rise=$&kk
  let tfrom = tr - 8n
  meas tran tf when v(fb)=0.5 rise=1 from=$&tfrom
  let error[k] = tf - tr
  if tr < 0
    let error[k] = 1
  end
  if tf < tfrom
    let error[k] = 1
  end
  let errorps = error[k]*1e12
  echo "cycle $&kk error_ps $&errorps"
  let k = k + 1
end

* lock and settling up to cycle 96
let lockcycle = 1
let settlecycle = 1
let k = 95
while k >= 0
  if abs(error[k]) > window
    if lockcycle = 1
      let lockcycle = k + 2
    end
  end
  if abs(error[k]) > 20e-12
    if settlecycle = 1
      let settlecycle = k + 2
    end
  end
  let k = k - 1
end
let lockedcycles = 97 - lockcycle
let undershoot = -vecmin(error[0,95])*1e12
let static = error[95]*1e12

* response to the 500 ps step
let overshoot = vecmax(error[96,135])*1e12
let stepfinal = error[135]*1e12

* linear loop, continuous and with half a reference period of delay
let f = 1e5*10^(vector(301)/100)
let s = j(2*pi*f)
let cseries = c1*c2/(c1 + c2)
let z = (1 + s*rz*c1)/(s*(c1 + c2)*(1 + s*rz*cseries))
let g = icp*kvco/ndiv*z/s
let gdelay = g*exp(-s*8e-9)
let h = g/(1 + g)
let crossover = 0
let margin = 0
let margindelay = 0
let bandwidth = 0
let k = 0
while k < 300
  if mag(g[k]) >= 1
    if mag(g[k+1]) < 1
      let crossover = f[k]
      let margin = 180 + ph(g[k])*180/pi
      let margindelay = 180 + ph(gdelay[k])*180/pi
    end
  end
  if mag(h[k]) >= 0.7071
    if mag(h[k+1]) < 0.7071
      let bandwidth = f[k]
    end
  end
  let k = k + 1
end
let peaking = 20*log10(vecmax(mag(h)))

echo
echo "lock_cycle = $&lockcycle"
echo "locked_cycles = $&lockedcycles"
echo "settle_20ps_cycle = $&settlecycle"
echo "undershoot_ps = $&undershoot"
echo "error_cycle96_ps = $&static"
echo "step_overshoot_ps = $&overshoot"
echo "error_cycle136_ps = $&stepfinal"
echo "crossover_hz = $&crossover"
echo "phase_margin_deg = $&margin"
echo "phase_margin_sampled_deg = $&margindelay"
echo "bandwidth_3db_hz = $&bandwidth"
echo "peaking_db = $&peaking"
.endc
.end
