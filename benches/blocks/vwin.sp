Window comparator bench

.include ../corners/tt.spice
.include ../../build/vwin.spice

vdd vdd 0 {vdd}
vss vss 0 0

* 125 MHz clock with 100 ps edges through 100 Ohm
vclk clksource 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclk clksource clk 100

* vctrl ramps 0.3 V to vdd - 0.3 V and back, 3.2 mV a clock, behind the filter's C2
vramp rampsource 0 pwl(0 0.3 1.5u {vdd-0.3} 3u 0.3)
rramp rampsource vctrl 1k
cfilter vctrl 0 3p

* references from the bias ladder, about 1 kOhm with its 1 pF decoupling
vlosource losource 0 0.35
rlo losource vlo 1k
clo vlo 0 1p
vhisource hisource 0 {vdd-0.35}
rhi hisource vhi 1k
chi vhi 0 1p

xvwin vctrl vlo vhi clk low high vdd vss vwin
cwlow low 0 5f
cwhigh high 0 5f

.control
set num_threads=1
option method=trap
tran 50p 3u
let half = 0.5*v(vdd)[0]

* thresholds on the rising and the falling ramp
meas tran m_lowup when v(low)=$&half fall=1 td=50n
meas tran m_lowdown when v(low)=$&half rise=1 td=1.5u
meas tran m_highup when v(high)=$&half rise=1 td=50n
meas tran m_highdown when v(high)=$&half fall=1 td=1.5u
meas tran low_threshold_up_v find v(vctrl) at=m_lowup
meas tran low_threshold_down_v find v(vctrl) at=m_lowdown
meas tran high_threshold_up_v find v(vctrl) at=m_highup
meas tran high_threshold_down_v find v(vctrl) at=m_highdown
meas tran m_vlo find v(losource) at=1u
meas tran m_vhi find v(hisource) at=1u
meas tran m_supply avg i(vdd) from=0.5u to=3u

echo "vwin results, schematic, this corner"
let low_threshold_v = (low_threshold_up_v + low_threshold_down_v)/2
let high_threshold_v = (high_threshold_up_v + high_threshold_down_v)/2
let low_offset_mv = (low_threshold_v - m_vlo)*1e3
let high_offset_mv = (high_threshold_v - m_vhi)*1e3
let low_hysteresis_mv = (low_threshold_up_v - low_threshold_down_v)*1e3
let high_hysteresis_mv = (high_threshold_up_v - high_threshold_down_v)*1e3
let supply_ua = -m_supply*1e6
echo "low_threshold_v = $&low_threshold_v"
echo "high_threshold_v = $&high_threshold_v"
echo "low_offset_mv = $&low_offset_mv"
echo "high_offset_mv = $&high_offset_mv"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "high_hysteresis_mv = $&high_hysteresis_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
