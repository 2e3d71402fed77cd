* vco testbench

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

* controls
ven en 0 {vdd}
vctl vctrl 0 0.6
vband3 band3 0 0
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

* sampler and dummy
* The clocks are held with clks = 1 and clksb = 0. The dummy matches the hold branch, so the
* tank sees the same load in either phase and the band sweep needs no reference edge.
xsampler tp tn clks clksb hp hn vdd_load 0 sampler
vclks clks 0 {vdd}
vclksb clksb 0 0

* cmldiv2 input estimate per side
cload_cmldiv2_p tp 0 15f
cload_cmldiv2_n tn 0 15f

* Start the tank from a differential kick near its final swing, so a few ns settle it. The
* divider coil gets a small kick too, because the symmetric pair never starts by itself.
.ic v(tp)=0.9 v(tn)=0.3 v(dp)=0.05 v(dn)=-0.05

.control
set num_threads=1
option method=trap

let vsupply = @vdd[dc]
let vlow = 0.3
let vmid = vsupply/2
let vhigh = vsupply - 0.3
let tsettle = 3.4e-9
let ncycles = 8

let flow = vector(16)
let fmid = vector(16)
let fhigh = vector(16)
let amplitude = vector(16)
let supply = vector(16)
let tankcm = vector(16)
let buffer = vector(16)

* sweep every band at three control voltages
let code = 0
while code < 16
  alter vband3 dc = vsupply*floor(code/8)
  alter vband2 dc = vsupply*(floor(code/4)%2)
  alter vband1 dc = vsupply*(floor(code/2)%2)
  alter vband0 dc = vsupply*(code%2)
  let point = 0
  while point < 3
    if point = 0
      let vc = vlow
    end
    if point = 1
      let vc = vmid
    end
    if point = 2
      let vc = vhigh
    end
    alter vctl dc = vc
    echo "running band $&code at vctrl $&vc V"
    tran 2.5p 5n 0 2.5p
    let vd = v(tp) - v(tn)
    let vcm = (v(tp) + v(tn))/2
    meas tran tfirst when vd=0 rise=1 td=$&tsettle
    meas tran tlast when vd=0 rise=$&ncycles td=$&tsettle
    meas tran vdmax max vd from=$&tsettle to=5n
    meas tran vdmin min vd from=$&tsettle to=5n
    meas tran iddavg avg i(vdd) from=$&tsettle to=5n
    meas tran cmavg avg vcm from=$&tsettle to=5n
    meas tran ibufavg avg i(vddbuf) from=$&tsettle to=5n
    let fghz = (ncycles - 1)/(tlast - tfirst)/1e9
    if point = 0
      let flow[code] = fghz
    end
    if point = 1
      let fmid[code] = fghz
      let amplitude[code] = (vdmax - vdmin)/2
      let supply[code] = -iddavg*1000
      let tankcm[code] = cmavg
      let buffer[code] = -ibufavg*1000
    end
    if point = 2
      let fhigh[code] = fghz
    end
    destroy all
    let point = point + 1
  end
  let code = code + 1
end

* band table
let code = 0
while code < 16
  let fl = flow[code]
  let fm = fmid[code]
  let fh = fhigh[code]
  echo "f_band{$&code}_vlow_ghz = $&fl"
  echo "f_band{$&code}_vmid_ghz = $&fm"
  echo "f_band{$&code}_vhigh_ghz = $&fh"
  let code = code + 1
end

* overlap of adjacent bands and fine range, in band steps
let overlap = 1e3
let finesteps = 1e3
let code = 0
while code < 15
  let step = fmid[code+1] - fmid[code]
  let ov = (fhigh[code] - flow[code+1])/step*100
  let fr = (fhigh[code] - flow[code])/step
  if ov < overlap
    let overlap = ov
  end
  if fr < finesteps
    let finesteps = fr
  end
  let code = code + 1
end
let fl = flow[0]
let fh = fhigh[15]
echo "f_low_ghz = $&fl"
echo "f_high_ghz = $&fh"
echo "overlap_pct = $&overlap"
echo "fine_range_steps_min = $&finesteps"

* band holding 7.5 GHz nearest to its mid control voltage
let target = 7.5
let best = 0
let bestdistance = 1e3
let code = 0
while code < 16
  if flow[code] <= target
    if fhigh[code] >= target
      let distance = abs(fmid[code] - target)
      if distance < bestdistance
        let best = code
        let bestdistance = distance
      end
    end
  end
  let code = code + 1
end
let am = amplitude[best]
let im = supply[best]
let ib = buffer[best]
let cm = tankcm[best]
echo "band_7g5 = $&best"
echo "amplitude_v = $&am"
echo "supply_ma = $&im"
echo "vcobuf_ma = $&ib"
echo "tank_cm_v = $&cm"
let amin = minimum(amplitude)
echo "amplitude_min_v = $&amin"

* Kvco and the 7.5 GHz control voltage in that band
alter vband3 dc = vsupply*floor(best/8)
alter vband2 dc = vsupply*(floor(best/4)%2)
alter vband1 dc = vsupply*(floor(best/2)%2)
alter vband0 dc = vsupply*(best%2)
let vfine = vector(7)*0.1 + 0.3
let ffine = vector(7)
let point = 0
while point < 7
  let vc = vfine[point]
  alter vctl dc = vc
  echo "running band $&best at vctrl $&vc V"
  tran 2.5p 5n 0 2.5p
  let vd = v(tp) - v(tn)
  meas tran tfirst when vd=0 rise=1 td=$&tsettle
  meas tran tlast when vd=0 rise=$&ncycles td=$&tsettle
  let ffine[point] = (ncycles - 1)/(tlast - tfirst)/1e9
  destroy all
  let point = point + 1
end
let kvco = (ffine[4] - ffine[2])/0.2*1000
echo "kvco_mhz_per_v = $&kvco"
let v75 = -1
let point = 0
while point < 6
  if ffine[point] <= target
    if ffine[point+1] > target
      let v75 = vfine[point] + 0.1*(target - ffine[point])/(ffine[point+1] - ffine[point])
    end
  end
  let point = point + 1
end
echo "vctrl_7g5_v = $&v75"

* disabled tail
alter ven dc = 0
alter vctl dc = vmid
echo "running operating point with en low"
op
let ioff = -i(vdd)*1e6
let cmoff = (v(tp) + v(tn))/2
echo "supply_off_ua = $&ioff"
echo "tank_cm_off_v = $&cmoff"
.endc

.end
