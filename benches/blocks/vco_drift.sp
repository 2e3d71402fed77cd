* vco temperature drift

.include ../corners/tt.spice
.include ../../build/vco.spice
.include ../../build/vcobuf.spice
.include ../../build/sampler.spice
.include ../../build/spdiv.spice
.include ../../build/outbuf.spice
.include ../../spice/coils.sp

* supplies and bias
vdd vdd 0 {vdd}
vddbuf vdd_buf 0 {vdd}
vddload vdd_load 0 {vdd}
iib vdd_load ib 50u
iib_buf vdd_load ib_buf 50u
iib_out vdd_load ib_out 50u

* controls, band 8
ven en 0 {vdd}
vctl vctrl 0 0.565
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* oscillator and its coil
xvco tp tn vctrl band3 band2 band1 band0 en ib vdd 0 vco
xl tp tn ctap 0 osc_coil

* oscillator buffer driving the divide-by-2 at its centre tap
xbuf tp tn ct en ib_buf vdd_buf 0 vcobuf
xct ct 0 0 ct_coil
xdivcoil dp dn ct 0 div_coil
xdiv dp dn trim2 trim1 trim0 vlo vhi 0 spdiv
vvlo vlo 0 0.3
vvhi vhi 0 {vdd-0.3}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
xout dp dn outp outn ib_out vdd_load 0 outbuf
cload_outp outp 0 40f
cload_outn outn 0 40f

* sampler and dummy, clocks held
xsampler tp tn clks clksb hp hn vdd_load 0 sampler
vclks clks 0 {vdd}
vclksb clksb 0 0

* cmldiv2 input estimate per side
cload_cmldiv2_p tp 0 15f
cload_cmldiv2_n tn 0 15f

* kick the tank and the divider coil
.ic v(tp)=0.9 v(tn)=0.3 v(dp)=0.05 v(dn)=-0.05

.control
set num_threads=1
option method=trap

let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let supplies = vector(3)
let supplies[0] = 1.14
let supplies[1] = 1.2
let supplies[2] = 1.26
let vlock = 0.565
let target = 7.5

* Count from 6 ns. Windows that start near 3.4 ns read up to 3 MHz away from later ones,
* while the tank common mode and the divide-by-2 still settle, and that is a tenth of the drift.
let tsettle = 6e-9
let ncycles = 11

* control grid, 60 mV steps from the gm cell limit at 0.3 V to vdd - 0.3 V
let npoints = 11
let vgrid = vector(11)*0.06 + 0.3
let fgrid = vector(33)
let fsupply = vector(9)

* sweep temperature, supplies at the lock point, then the grid at 1.2 V
let t = 0
while t < 3
  let tc = temps[t]
  option temp = $&tc
  let run = 0
  while run < 14
    if run < 3
      let vs = supplies[run]
      let vc = vlock
    else
      let vs = 1.2
      let vc = vgrid[run - 3]
    end
    alter vdd dc = vs
    alter vddbuf dc = vs
    alter vddload dc = vs
    alter ven dc = vs
    alter vband3 dc = vs
    alter vtrim1 dc = vs
    alter vtrim0 dc = vs
    alter vclks dc = vs
    alter vctl dc = vc
    echo "running $&tc C, vdd $&vs V, vctrl $&vc V"
    tran 2.5p 7.8n 0 2.5p
    let vd = v(tp) - v(tn)
    meas tran tfirst when vd=0 rise=1 td=$&tsettle
    meas tran tlast when vd=0 rise=$&ncycles td=$&tsettle
    let fghz = (ncycles - 1)/(tlast - tfirst)/1e9
    if run < 3
      let fsupply[3*t + run] = fghz
    else
      let fgrid[npoints*t + run - 3] = fghz
    end
    destroy all
    let run = run + 1
  end
  let t = t + 1
end

* frequency table at vctrl 0.565 V
let t = 0
while t < 3
  let tc = temps[t]
  let s = 0
  while s < 3
    let vs = supplies[s]
    let f = fsupply[3*t + s]
    echo "f_ghz at $&tc C and $&vs V: f_ghz = $&f"
    let s = s + 1
  end
  let t = t + 1
end

* drift over -40 to 125 C at each supply
let s = 0
while s < 3
  let vs = supplies[s]
  let fcold = fsupply[s]
  let fhot = fsupply[6 + s]
  let froom = fsupply[3 + s]
  let drift_mhz = (fhot - fcold)*1000
  let drift_ppm_per_c = (fhot - fcold)/froom/165*1e6
  echo "supply $&vs V"
  echo "drift_mhz = $&drift_mhz"
  echo "drift_ppm_per_c = $&drift_ppm_per_c"
  let s = s + 1
end

* local Kvco around the lock point, 0.48 to 0.66 V
let kvco = vector(3)
let t = 0
while t < 3
  let tc = temps[t]
  let kvco[t] = (fgrid[npoints*t + 6] - fgrid[npoints*t + 3])/0.18*1000
  let k = kvco[t]
  echo "kvco_mhz_per_v at $&tc C: kvco_mhz_per_v = $&k"
  let t = t + 1
end

* Kvco at the window edges, 0.30 to 0.42 V and 0.78 to 0.90 V
let kvcolow = vector(3)
let kvcohigh = vector(3)
let t = 0
while t < 3
  let tc = temps[t]
  let kvcolow[t] = (fgrid[npoints*t + 2] - fgrid[npoints*t])/0.12*1000
  let kvcohigh[t] = (fgrid[npoints*t + 10] - fgrid[npoints*t + 8])/0.12*1000
  let kl = kvcolow[t]
  let kh = kvcohigh[t]
  echo "kvco at $&tc C: kvco_0v36_mhz_per_v = $&kl"
  echo "kvco at $&tc C: kvco_0v84_mhz_per_v = $&kh"
  let t = t + 1
end

* vctrl to hold 7.5 GHz, linear estimate from the local Kvco
let drift_mhz = (fsupply[7] - fsupply[1])*1000
let kvco_mean = (kvco[0] + kvco[2])/2
let dvctrl_linear = -drift_mhz/kvco_mean
echo "dvctrl_linear_v = $&dvctrl_linear"

* Interpolate on the grid the vctrl that gives a target frequency at one temperature.
* Cases 0 to 2 hold 7.5 GHz, 3 and 4 hold at 125 C what the band gave at -40 C at the
* window edges, 5 and 6 the reverse. A result of -1 means below 0.3 V, 9 above 0.9 V.
let casetarget = vector(7)
let casetemp = vector(7)
let casetarget[0] = target
let casetarget[1] = target
let casetarget[2] = target
let casetarget[3] = fgrid[1]
let casetarget[4] = fgrid[9]
let casetarget[5] = fgrid[2*npoints + 1]
let casetarget[6] = fgrid[2*npoints + 9]
let casetemp[0] = 0
let casetemp[1] = 1
let casetemp[2] = 2
let casetemp[3] = 2
let casetemp[4] = 2
let casetemp[5] = 0
let casetemp[6] = 0
let casevctrl = vector(7)
let c = 0
while c < 7
  let ft = casetarget[c]
  let base = npoints*casetemp[c]
  let result = -1
  if ft > fgrid[base + npoints - 1]
    let result = 9
  end
  let k = 0
  while k < npoints - 1
    if fgrid[base + k] <= ft
      if fgrid[base + k + 1] > ft
        let result = vgrid[k] + 0.06*(ft - fgrid[base + k])/(fgrid[base + k + 1] - fgrid[base + k])
      end
    end
    let k = k + 1
  end
  let casevctrl[c] = result
  let c = c + 1
end

let v75cold = casevctrl[0]
let v75room = casevctrl[1]
let v75hot = casevctrl[2]
let dvctrl = v75hot - v75cold
echo "vctrl_7g5_m40c_v = $&v75cold"
echo "vctrl_7g5_27c_v = $&v75room"
echo "vctrl_7g5_125c_v = $&v75hot"
echo "dvctrl_v = $&dvctrl"

* compare with the room left past the window and with the window
let room_v = 0.05
let window_v = 0.5
let room_used = abs(dvctrl)/room_v
let window_used = abs(dvctrl)/window_v
echo "room_used_ratio = $&room_used"
echo "window_used_ratio = $&window_used"

* band edges, lock at -40 C just inside the window
let flowcold = fgrid[1]
let flowhot = fgrid[2*npoints + 1]
let fhighcold = fgrid[9]
let fhighhot = fgrid[2*npoints + 9]
let dflow = (flowhot - flowcold)*1000
let dfhigh = (fhighhot - fhighcold)*1000
let vlowhot = casevctrl[3]
let vhighhot = casevctrl[4]
echo "f_0v36_m40c_ghz = $&flowcold"
echo "f_0v36_125c_ghz = $&flowhot"
echo "df_0v36_mhz = $&dflow"
echo "vctrl_hold_0v36_125c_v = $&vlowhot"
echo "f_0v84_m40c_ghz = $&fhighcold"
echo "f_0v84_125c_ghz = $&fhighhot"
echo "df_0v84_mhz = $&dfhigh"
echo "vctrl_hold_0v84_125c_v = $&vhighhot"

* reverse case, lock at 125 C just inside the window
let vlowcold = casevctrl[5]
let vhighcold = casevctrl[6]
echo "vctrl_hold_0v36_m40c_v = $&vlowcold"
echo "vctrl_hold_0v84_m40c_v = $&vhighcold"

* fine range of the band at each temperature
let t = 0
while t < 3
  let tc = temps[t]
  let fmin = fgrid[npoints*t]
  let fmax = fgrid[npoints*t + npoints - 1]
  let fwinlow = fgrid[npoints*t + 1]
  let fwinhigh = fgrid[npoints*t + 9]
  echo "band 8 at $&tc C: fine_0v30_ghz = $&fmin"
  echo "band 8 at $&tc C: fine_0v90_ghz = $&fmax"
  echo "band 8 at $&tc C: window_0v36_ghz = $&fwinlow"
  echo "band 8 at $&tc C: window_0v84_ghz = $&fwinhigh"
  let t = t + 1
end
let hold_7g5_125c = 0
if fgrid[2*npoints] <= target
  if fgrid[3*npoints - 1] >= target
    let hold_7g5_125c = 1
  end
end
echo "fine_range_holds_7g5_125c = $&hold_7g5_125c"

* grid listing
let t = 0
while t < 3
  let tc = temps[t]
  let k = 0
  while k < npoints
    let vc = vgrid[k]
    let f = fgrid[npoints*t + k]
    echo "grid $&tc C $&vc V: f_ghz = $&f"
    let k = k + 1
  end
  let t = t + 1
end
.endc

.end
