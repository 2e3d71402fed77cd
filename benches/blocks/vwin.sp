Window comparator bench

.include ../corners/tt.spice
.include ../../build/bias.spice
.include ../../build/vwin.spice

.param ramp=1

vdd vdd 0 {vdd}
vss vss 0 0

* thresholds from the bias block, the current outputs into diodes
xbias vdd ibvco ibvcobuf iboutbuf ibgm ibpulser ibcp ibcmldiv ibdivmux vmid vlo vhi vwlo vwhi
+ vdd vss bias
xdvco ibvco ibvco vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdvcobuf ibvcobuf ibvcobuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdoutbuf iboutbuf iboutbuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdgm ibgm ibgm vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdpulser ibpulser ibpulser vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdcmldiv ibcmldiv ibcmldiv vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xddivmux ibdivmux ibdivmux vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* 125 MHz clock with 100 ps edges through 100 Ohm, one per comparator, the idle one held low
vclk clksource 0 pulse(0 {vdd*ramp} 1n 100p 100p 3.9n 8n)
rclk clksource clk 100
vclkhold holdsource 0 pulse(0 {vdd*(1-ramp)} 1n 100p 100p 3.9n 8n)
rclkhold holdsource clkhold 100

* thresholds: vctrl ramps 0.3 V to vdd - 0.3 V and back, 3 mV a clock, behind the filter's C2
vramp rampsource 0 pwl(0 0.3 1.5u {vdd-0.3} 3u 0.3)
rramp rampsource vctrl 1k
cfilter vctrl 0 3p
xvwin vctrl vwlo vwhi clk low high vdd vss vwin
cwlow low 0 5f
cwhigh high 0 5f

* filter charge: vctrl held by the filter alone, with 1 GOhm to 0.6 V for its DC level
rzero vhold zero 2.7k
cmain zero 0 60p
cripple vhold 0 3p
vlevel level 0 0.6
rlevel level vhold 1g
xhold vhold vwlo vwhi clkhold lowhold highhold vdd vss vwin
cwlowhold lowhold 0 5f
cwhighhold highhold 0 5f
.ic v(vhold)=0.6 v(zero)=0.6

.control
set num_threads=1
option method=trap
set failures = 0
tran 50p 3u
let half = 0.5*v(vdd)[0]

* thresholds on the rising and the falling ramp
let m_lowup = -1
let m_lowdown = -1
let m_highup = -1
let m_highdown = -1
meas tran m_lowup when v(low)=$&half fall=1 td=50n
meas tran m_lowdown when v(low)=$&half rise=1 td=1.5u
meas tran m_highup when v(high)=$&half rise=1 td=50n
meas tran m_highdown when v(high)=$&half fall=1 td=1.5u
if m_lowup le 0 or m_lowdown le 0 or m_highup le 0 or m_highdown le 0
  echo "vwin: FAIL an output does not switch on the ramp"
  quit 1
end
meas tran low_threshold_up_v find v(vctrl) at=m_lowup
meas tran low_threshold_down_v find v(vctrl) at=m_lowdown
meas tran high_threshold_up_v find v(vctrl) at=m_highup
meas tran high_threshold_down_v find v(vctrl) at=m_highdown
meas tran m_vwlo find v(vwlo) at=1u
meas tran m_vwhi find v(vwhi) at=1u

echo "vwin results, schematic, this corner"
let low_threshold_v = (low_threshold_up_v + low_threshold_down_v)/2
let high_threshold_v = (high_threshold_up_v + high_threshold_down_v)/2
let low_offset_mv = (low_threshold_v - m_vwlo)*1e3
let high_offset_mv = (high_threshold_v - m_vwhi)*1e3
let low_hysteresis_mv = (low_threshold_up_v - low_threshold_down_v)*1e3
let high_hysteresis_mv = (high_threshold_up_v - high_threshold_down_v)*1e3
echo "vwlo_v = $&m_vwlo"
echo "vwhi_v = $&m_vwhi"
echo "low_threshold_v = $&low_threshold_v"
echo "high_threshold_v = $&high_threshold_v"
echo "low_offset_mv = $&low_offset_mv"
echo "high_offset_mv = $&high_offset_mv"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "high_hysteresis_mv = $&high_hysteresis_mv"

* filter charge in each reference cycle (4 ns, one clk edge each), averaged over the
* last 1 ns of the cycle, from the fifth cycle on
alterparam ramp=0
reset
tran 10p 57n
let charge = 60p*v(zero) + 3p*v(vhold)
let k = 0
let parity = 0
let even = 0
let odd = 0
let step_max_fc = 0
while k lt 12
  let tend = 5n + 4n*(k+1)
  let tstart = tend - 1n
  meas tran q_a avg charge from=$&tstart to=$&tend
  let tend = tend + 4n
  let tstart = tend - 1n
  meas tran q_b avg charge from=$&tstart to=$&tend
  let step = (q_b - q_a)*1e15
  echo "vwin: reference cycle $&k moves $&step fC"
  let even = even + step*(1 - parity)
  let odd = odd + step*parity
  let step_max_fc = (abs(step) gt step_max_fc) ? abs(step) : step_max_fc
  let parity = 1 - parity
  let k = k + 1
end
let alternate_fc = abs(even - odd)/6
echo "charge_alternate_fc = $&alternate_fc"
echo "charge_step_max_fc = $&step_max_fc"
.endc
.end
