Bias reference bench

.include ../corners/tt.spice
.include ../../build/bias.spice
.include ../../build/lpf.spice

* supply ramps from 0 in 10 us, en follows it and drops at 17 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ven ensource 0 pwl(0 0 10u {vdd} 17u {vdd} 17.1u 0)
ren ensource en 1k

* each output into a diode-connected NMOS, as every block sinks it
xbias en ibvco ibvcobuf iboutbuf ibgm ibpulser ibcp ibcmldiv ibdivmux vmid vlo vhi vwlo vwhi vdd vss
+ bias
vmvco ibvco dvco 0
xdvco dvco dvco vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmvcobuf ibvcobuf dvcobuf 0
xdvcobuf dvcobuf dvcobuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmoutbuf iboutbuf doutbuf 0
xdoutbuf doutbuf doutbuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmgm ibgm dgm 0
xdgm dgm dgm vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmpulser ibpulser dpulser 0
xdpulser dpulser dpulser vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmcp ibcp dcp 0
xdcp dcp dcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmcmldiv ibcmldiv dcmldiv 0
xdcmldiv dcmldiv dcmldiv vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vmdivmux ibdivmux ddivmux 0
xddivmux ddivmux ddivmux vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
cwib ibvco 0 50f

* reference loads: comparator gates on vwlo and vwhi, and the filter through its hold
* switch to vmid at 12 us
cgvwlo vwlo 0 10f
cgvwhi vwhi 0 10f
* then to vlo at 14 us and to vhi at 15.5 us, one hold line high at a time
vhold2 hold2 0 pwl(0 0 12u 0 12.05u {vdd} 14u {vdd} 14.05u 0)
vhold1 hold1 0 pwl(0 0 14.05u 0 14.1u {vdd} 15.5u {vdd} 15.55u 0)
vhold0 hold0 0 pwl(0 0 15.55u 0 15.6u {vdd} 17u {vdd} 17.05u 0)
xlpf vctrl vmid vlo vhi hold2 hold1 hold0 vdd vss lpf

* off leakage into vctrl with every hold line low, one filter copy at each level, its
* source ramped below the supply so that no switch turns on, and settled by 11.9 us
vleak03 leak03 0 pwl(0 0 7u 0.3)
xlpfleak03 leak03 vmid vlo vhi vss vss vss vdd vss lpf
vleak06 leak06 0 pwl(0 0 7u 0.6)
xlpfleak06 leak06 vmid vlo vhi vss vss vss vdd vss lpf
vleak09 leak09 0 pwl(0 0 7u 0.9)
xlpfleak09 leak09 vmid vlo vhi vss vss vss vdd vss lpf

.control
set num_threads=1
option method=trap
tran 5n 18u

* output currents after start-up
meas tran m_vco find i(vmvco) at=11.9u
meas tran m_vcobuf find i(vmvcobuf) at=11.9u
meas tran m_outbuf find i(vmoutbuf) at=11.9u
meas tran m_gm find i(vmgm) at=11.9u
meas tran m_pulser find i(vmpulser) at=11.9u
meas tran m_cp find i(vmcp) at=11.9u
meas tran m_cmldiv find i(vmcmldiv) at=11.9u
meas tran m_divmux find i(vmdivmux) at=11.9u
meas tran m_vmid find v(vmid) at=11.9u
meas tran m_vlo find v(vlo) at=11.9u
meas tran m_vhi find v(vhi) at=11.9u
meas tran m_vwlo find v(vwlo) at=11.9u
meas tran m_vwhi find v(vwhi) at=11.9u
meas tran m_vdd find v(vdd) at=11.9u
meas tran m_supply find i(vdd) at=11.9u
meas tran m_leak03 find i(vleak03) at=11.9u
meas tran m_leak06 find i(vleak06) at=11.9u
meas tran m_leak09 find i(vleak09) at=11.9u

* start-up on the ramp, filter settling and shut-down
if m_vco lt 5u
  echo "bias: FAIL the reference did not start"
  quit 1
end
let startlevel = 0.9*m_vco
let m_start = -1
meas tran m_start when i(vmvco)=$&startlevel rise=1
let target = 0.99*v(vmid)
meas tran m_settle when v(vctrl)=target rise=1 td=12u
meas tran m_vmidload min v(vmid) from=12u to=14u
meas tran m_holdmid find v(vctrl) at=13.99u
meas tran m_holdlo find v(vctrl) at=15.49u
meas tran m_vlohold find v(vlo) at=15.49u
meas tran m_holdhi find v(vctrl) at=16.99u
meas tran m_vhihold find v(vhi) at=16.99u
meas tran m_off find i(vdd) at=18u
meas tran m_offout find i(vmvco) at=18u

echo "bias results, schematic, this corner"
let ib_vco_ua = m_vco*1e6
echo "ib_vco_ua = $&ib_vco_ua"
let ib_vcobuf_ua = m_vcobuf*1e6
echo "ib_vcobuf_ua = $&ib_vcobuf_ua"
let ib_outbuf_ua = m_outbuf*1e6
echo "ib_outbuf_ua = $&ib_outbuf_ua"
let ib_gm_ua = m_gm*1e6
echo "ib_gm_ua = $&ib_gm_ua"
let ib_pulser_ua = m_pulser*1e6
echo "ib_pulser_ua = $&ib_pulser_ua"
let ib_cp_ua = m_cp*1e6
echo "ib_cp_ua = $&ib_cp_ua"
let ib_cmldiv_ua = m_cmldiv*1e6
echo "ib_cmldiv_ua = $&ib_cmldiv_ua"
let ib_divmux_ua = m_divmux*1e6
echo "ib_divmux_ua = $&ib_divmux_ua"
echo "vmid_v = $&m_vmid"
echo "vlo_v = $&m_vlo"
echo "vhi_v = $&m_vhi"
echo "vwlo_v = $&m_vwlo"
echo "vwhi_v = $&m_vwhi"
let vhi_below_vdd_v = m_vdd - m_vhi
let vwhi_below_vdd_v = m_vdd - m_vwhi
echo "vhi_below_vdd_v = $&vhi_below_vdd_v"
echo "vwhi_below_vdd_v = $&vwhi_below_vdd_v"
let supply_ma = -m_supply*1e3
echo "supply_ma = $&supply_ma"
if m_start le 0
  echo "bias: FAIL no start-up time"
  quit 1
end
let startup_us = m_start*1e6
echo "startup_us = $&startup_us"
let filter_settle_us = (m_settle-12e-6)*1e6
echo "filter_settle_us = $&filter_settle_us"
let hold_mid_error_mv = (m_holdmid-m_vmid)*1e3
let hold_lo_error_mv = (m_holdlo-m_vlohold)*1e3
let hold_hi_error_mv = (m_holdhi-m_vhihold)*1e3
echo "hold_mid_error_mv = $&hold_mid_error_mv"
echo "hold_lo_error_mv = $&hold_lo_error_mv"
echo "hold_hi_error_mv = $&hold_hi_error_mv"
let off_na_0v3 = m_leak03*1e9
let off_na_0v6 = m_leak06*1e9
let off_na_0v9 = m_leak09*1e9
echo "off_na_0v3 = $&off_na_0v3"
echo "off_na_0v6 = $&off_na_0v6"
echo "off_na_0v9 = $&off_na_0v9"
let vmid_dip_mv = (m_vmid-m_vmidload)*1e3
echo "vmid_dip_mv = $&vmid_dip_mv"
let off_supply_ua = -m_off*1e6
echo "off_supply_ua = $&off_supply_ua"
let off_output_na = m_offout*1e9
echo "off_output_na = $&off_output_na"
.endc
.end
