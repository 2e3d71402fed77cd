Phase-frequency detector and charge pump bench

.include ../corners/tt.spice
.include ../../build/bias.spice
.include ../../build/pfd.spice
.include ../../build/cp.spice

.param lagps=0 enlevel={vdd}

* supply, enable, and the bias block with its other outputs into diodes
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {enlevel}
xbias vdd ibvco ibvcobuf iboutbuf ibgm ibpulser ibcpbias ibcmldiv ibdivmux vmid vlo vhi vwlo vwhi
+ vdd vss bias
xdvco ibvco ibvco vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdvcobuf ibvcobuf ibvcobuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdoutbuf iboutbuf iboutbuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdgm ibgm ibgm vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdpulser ibpulser ibpulser vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdcmldiv ibcmldiv ibcmldiv vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xddivmux ibdivmux ibdivmux vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vib ibcpbias ib 0

* ref and fb at 250 MHz with 100 ps edges through 100 Ohm, fb shifted by lagps
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rref refsource ref 100
vfb fbsource 0 pulse(0 {vdd} {2n+lagps*1p} 100p 100p 1.9n 4n)
rfb fbsource fb 100

* detector into the pump, vctrl held at mid-range
xpfd ref fb up dn en vdd vss pfd
cwup up 0 5f
cwdn dn 0 5f
xcp up dn en vctrl ib vdd vss cp
vvctrl vctrl 0 0.6

.control
set num_threads=1
option method=trap
echo "pfd and cp results, schematic, this corner"

* reset pulse with ref and fb equal
alterparam lagps=0
reset
tran 10p 40n
let half = 0.5*v(vdd)[0]
let m_reset = -1
let m_delay = -1
meas tran m_reset trig v(up) val=$&half rise=5 targ v(up) val=$&half fall=5
meas tran m_resetdn trig v(dn) val=$&half rise=5 targ v(dn) val=$&half fall=5
meas tran m_delay trig v(dn) val=$&half rise=5 targ v(xpfd.reset) val=$&half rise=5
meas tran m_bias avg i(vib) from=18n to=38n
meas tran m_equal avg i(vvctrl) from=18n to=38n
if m_reset le 0 or m_delay le 0
  echo "pfdcp: FAIL no reset pulse or no reset edge"
  quit 1
end
let reset_pulse_ps = m_reset*1e12
let reset_pulse_dn_ps = m_resetdn*1e12
let reset_delay_ps = m_delay*1e12
let pump_ua_equal = m_equal*1e6
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "reset_pulse_dn_ps = $&reset_pulse_dn_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "pump_ua_equal = $&pump_ua_equal"
let ib_cp_ua = m_bias*1e6
echo "ib_cp_ua = $&ib_cp_ua"

* average pump current, fb lagging (up) and leading (dn), offset in ps
foreach ps 100 500 1000 2000
  alterparam lagps=$ps
  reset
  tran 10p 40n
  meas tran m_lag avg i(vvctrl) from=18n to=38n
  let pump_ua = m_lag*1e6
  echo "pump_ua_lag_$ps = $&pump_ua"
  alterparam lagps=-$ps
  reset
  tran 10p 40n
  meas tran m_lead avg i(vvctrl) from=18n to=38n
  let pump_ua = m_lead*1e6
  echo "pump_ua_lead_$ps = $&pump_ua"
end

* pump current with en low across the output range
alterparam lagps=0
alterparam enlevel=0
reset
dc vvctrl 0.3 0.9 0.3
let leak_na = i(vvctrl)*1e9
let off_na_0v3 = leak_na[0]
let off_na_0v6 = leak_na[1]
let off_na_0v9 = leak_na[2]
echo "off_na_0v3 = $&off_na_0v3"
echo "off_na_0v6 = $&off_na_0v6"
echo "off_na_0v9 = $&off_na_0v9"
.endc
.end
