Sub-sampling phase detector bench

.include ../corners/tt.spice
.include sg13g2_stdcell.spice
.include ../../build/pulser.spice
.include ../../build/sampler.spice
.include ../../build/gmcell.spice
.include ../../build/lpf.spice

* supply and bias currents
vdd vdd 0 {vdd}
vss vss 0 0
iibpulser vdd ibpulser 50u
iibgm vdd ibgm 50u

* reference, 250 MHz with 100 ps edges through 100 Ohm
vref refsource refstatic pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
vrefstatic refstatic 0 0
rref refsource ref 100

* tank stand-in with a per-cycle phase in radians
vphase phase 0 pwl(0 0 1n 0)
btankp tankp 0 v = 0.6 + 0.4*sin(2*pi*7.5e9*time + v(phase))
btankn tankn 0 v = 0.6 - 0.4*sin(2*pi*7.5e9*time + v(phase))
vtankac tankp tankpac dc 0 ac 1
rtankp tankpac vp 30
rtankn tankn vn 30

* detector chain into a held vctrl
xpulser ref clks clksb pulse clk125 ibpulser vdd vss pulser
cwclk125 clk125 0 10f
xsampler vp vn clks clksb hp hn vdd vss sampler
xgm hp hn pulse en gm1 gm0 vctrl ibgm vdd vss gmcell
cwvctrl vctrl 0 20f
vctrl vctrl 0 0.6
ven en 0 {vdd}
vgm1 gm1 0 pwl(0 0 1n 0)
vgm0 gm0 0 pwl(0 {vdd} 1n {vdd})

* filter alone
vfilter filter 0 dc 0.65 ac 1
vmid mid 0 0.6
vlo lo 0 0.35
vhi hi 0 0.85
vhold1 hold1 0 0
vhold0 hold0 0 0
xlpf filter mid lo hi hold1 hold0 vdd vss lpf

.control
set num_threads=1
option method=trap
let w = 2*pi*7.5e9
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* filter values and hold switches
echo "pd: filter"
ac lin 1 1e3 1e3
let lpf_c_total = imag(-i(vfilter))/(2*pi*1e3)*1e12
set ctotal = "$&lpf_c_total"
ac lin 1 1e9 1e9
let lpf_r = 1/real(-i(vfilter))
let lpf_c2 = imag(-i(vfilter))/(2*pi*1e9)*1e12
let lpf_c1 = $ctotal - lpf_c2
echo "lpf_r_ohm = $&lpf_r"
echo "lpf_c1_pf = $&lpf_c1"
echo "lpf_c2_pf = $&lpf_c2"
op
let leak = -i(vfilter)*1e12
echo "lpf_leak_released_pa = $&leak"
alter vhold0 dc = $vhigh
op
let ron = -0.05/i(vfilter)
echo "lpf_ron_mid_ohm = $&ron"
alter vhold0 dc = 0
alter vhold1 dc = $vhigh
op
let ron = -0.3/i(vfilter)
echo "lpf_ron_lo_ohm = $&ron"
alter vhold0 dc = $vhigh
op
let ron = 0.2/i(vfilter)
echo "lpf_ron_hi_ohm = $&ron"
alter vhold0 dc = 0
alter vhold1 dc = 0

* gmcell leakage at code 3 with the pulse low
echo "pd: gmcell leakage"
alter @vgm1[pwl] = [ 0 $vhigh 1n $vhigh ]
foreach level 0.3 0.6 0.9
  alter vctrl dc = $level
  op
  let leak = i(vctrl)*1e12
  echo "gm_leak_pa_at_$level = $&leak"
end
alter ven dc = 0
op
let leak = i(vctrl)*1e12
echo "gm_leak_disabled_pa = $&leak"
alter ven dc = $vhigh
alter vctrl dc = 0.6
alter @vgm1[pwl] = [ 0 0 1n 0 ]

* tank load with clks high (main tracks) and low (dummy tracks)
* The coupling caps block dc, so one operating point covers every tank level.
echo "pd: tank load"
ac lin 1 7.5e9 7.5e9
let y = i(vtankac)/v(vp)
let track = v(hp)/v(xsampler.xp)
let track_ghz = 7.5/tan(-ph(track))
echo "track_pole_ghz = $&track_ghz"
let ctrack = imag(y)/w*1e15
let gtrack = real(y)*1e6
echo "load_track_ff = $&ctrack"
echo "load_track_us = $&gtrack"
set ctrack = "$&ctrack"
alter vrefstatic dc = $vhigh
ac lin 1 7.5e9 7.5e9
let y = i(vtankac)/v(vp)
let chold = imag(y)/w*1e15
let ghold = real(y)*1e6
alter vrefstatic dc = 0
let cdiff = $ctrack - chold
echo "load_hold_ff = $&chold"
echo "load_hold_us = $&ghold"
echo "load_difference_ff = $&cdiff"

* timing at gm code 1
echo "pd: timing"
tran 2.6p 8.5n 0 2.6p
meas tran tref when v(ref)=0.6 rise=2
meas tran tclks when v(clks)=0.6 fall=2
meas tran tclksb when v(clksb)=0.6 rise=2
meas tran tclksrise when v(clks)=0.6 rise=2
meas tran tpulserise when v(pulse)=0.6 rise=2
meas tran tpulsefall when v(pulse)=0.6 fall=2
let clks_delay = (tclks - tref)*1e12
let skew = (tclksb - tclks)*1e12
let pulse_ns = (tpulsefall - tpulserise)*1e9
let pulse_start = (tpulserise - tclks)*1e12
let pulse_end = (tpulsefall - tclks)*1e12
let hold_ns = (tclksrise - tclks)*1e9
echo "clks_delay_ps = $&clks_delay"
echo "clksb_skew_ps = $&skew"
echo "pulse_ns = $&pulse_ns"
echo "pulse_start_after_clks_ps = $&pulse_start"
echo "pulse_end_after_clks_ps = $&pulse_end"
echo "hold_ns = $&hold_ns"
let tsample = tclks - 4n
set tsample = "$&tsample"

* phase sweep at gm code 1, one offset per reference cycle after a warm-up cycle
* The phase steps 1.5 ns before each sampling edge, inside the track phase. Every run starts at
* phase 0, so the operating point sees the tank at its mean and the coupling caps start settled.
echo "pd: phase sweep"
let offsets = vector(5)
let offsets[0] = -20e-12
let offsets[1] = -5e-12
let offsets[2] = 0
let offsets[3] = 5e-12
let offsets[4] = 20e-12
let phases = w*(offsets - $tsample)
let p0 = phases[0]
let p1 = phases[1]
let p2 = phases[2]
let p3 = phases[3]
let p4 = phases[4]
alter @vphase[pwl] = [ 0 0 0.1n 0 0.11n $&p0 7.49n $&p0 7.5n $&p1 11.49n $&p1 11.5n $&p2 15.49n $&p2 15.5n $&p3 19.49n $&p3 19.5n $&p4 ]
tran 2.6p 24.5n 0 2.6p
meas tran tdivide1 when v(clk125)=0.6 rise=2
meas tran tdivide2 when v(clk125)=0.6 rise=3
let clk125_period = (tdivide2 - tdivide1)*1e9
echo "clk125_period_ns = $&clk125_period"
let offsets = vector(5)
let offsets[0] = -20e-12
let offsets[1] = -5e-12
let offsets[2] = 0
let offsets[3] = 5e-12
let offsets[4] = 20e-12
let charges = vector(5)
let k = 0
while k < 5
  let start = 4n*(k + 1) + 0.5n - 1n
  let stop = start + 4n
  set from = "$&start"
  set to = "$&stop"
  meas tran charge integ i(vctrl) from=$from to=$to
  let charges[k] = charge*1e15
  let value = charges[k]
  let offset = offsets[k]*1e12
  echo "charge_fc_at_offset_ps_$&offset = $&value"
  let k = k + 1
end

* offset of the charge zero, interpolated between the bracketing points
let zero = 1
let k = 0
while k < 4
  let low = charges[k]
  let high = charges[k+1]
  if low le 0
    if high gt 0
      let zero = offsets[k] - low*(offsets[k+1] - offsets[k])/(high - low)
    end
  end
  let k = k + 1
end
let zero_ps = zero*1e12
echo "charge_zero_coarse_ps = $&zero_ps"
set zero = "$&zero"

* refine the zero at gm code 1 from two points 2 ps either side
* The coarse points sit mostly in saturation, so the pair is moved by 4 ps until it brackets the zero.
echo "pd: zero refinement"
set found = 0
repeat 4
  if $found eq 0
    let pminus = w*($zero - 2e-12 - $tsample)
    let pplus = w*($zero + 2e-12 - $tsample)
    alter @vphase[pwl] = [ 0 0 0.1n 0 0.11n $&pminus 7.49n $&pminus 7.5n $&pplus ]
    tran 2.6p 12.5n 0 2.6p
    meas tran qminus integ i(vctrl) from=3.5n to=7.5n
    meas tran qplus integ i(vctrl) from=7.5n to=11.5n
    let zero = $zero
    if qminus gt 0
      let zero = zero - 4e-12
    else
      if qplus lt 0
        let zero = zero + 4e-12
      else
        let zero = zero - 2e-12 - qminus*4e-12/(qplus - qminus)
        set found = 1
      end
    end
    set zero = "$&zero"
  end
end
let zero_ps = $zero*1e12
echo "charge_zero_offset_ps = $&zero_ps"

* Kpd per gm code at the charge zero plus and minus 2 ps
* The held input leaves the linear range of the gmcell about 3 ps from the zero.
echo "pd: gain per code"
let pminus = w*($zero - 2e-12 - $tsample)
let pplus = w*($zero + 2e-12 - $tsample)
alter @vphase[pwl] = [ 0 0 0.1n 0 0.11n $&pminus 3.49n $&pminus 3.5n $&pminus 7.49n $&pminus 7.5n $&pplus 11.49n $&pplus 11.5n $&pminus 15.49n $&pminus 15.5n $&pplus 19.49n $&pplus 19.5n $&pminus 23.49n $&pminus 23.5n $&pplus 27.49n $&pplus 27.5n $&pminus 31.49n $&pminus 31.5n $&pplus ]
alter @vgm1[pwl] = [ 0 0 11.49n 0 11.5n 0 19.49n 0 19.5n $vhigh ]
alter @vgm0[pwl] = [ 0 0 11.49n 0 11.5n $vhigh 19.49n $vhigh 19.5n 0 27.49n 0 27.5n $vhigh ]
tran 2.6p 36.5n 0 2.6p
let code = 0
while code < 4
  let start = 4n*(2*code + 1) + 0.5n - 1n
  let stop = start + 4n
  set from = "$&start"
  set to = "$&stop"
  meas tran qminus integ i(vctrl) from=$from to=$to
  let start = start + 4n
  let stop = stop + 4n
  set from = "$&start"
  set to = "$&stop"
  meas tran qplus integ i(vctrl) from=$from to=$to
  let kpd = (qplus - qminus)/4n/(w*4e-12)*1e6
  echo "kpd_ua_per_rad_code$&code = $&kpd"
  let code = code + 1
end
.endc

.end
