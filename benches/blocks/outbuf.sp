* outbuf testbench

.include ../corners/tt.spice
.include ../../build/outbuf.spice
.include ../../spice/serload.sp

.param amp=0.5
.param freq=3.75g

* supplies and bias
vddbuf vddbuf 0 {vdd}
vddser vddser 0 {vdd}
iib vddbuf ib 50u

* divider tank stand-in
* The sine sits at 0 V like the unpowered divider, and 100 Ohm per side stands for the tank.
vsp sp 0 dc 0 ac 0.5 sin(0 {amp/2} {freq})
vsn sn 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {freq})
rsp sp inp 100
rsn sn inn 100

xbuf inp inn outp outn ib vddbuf 0 outbuf

* serializer and divmux b inputs
xser outp outn vddser 0 serload
cdivp outp 0 10f
cdivn outn 0 10f

.control
set num_threads=1
option method=trap
let period = 1/3.75e9
let omega = 2*3.14159265*3.75e9
let tstart = 4e-9
let tstop = tstart + 8*period

foreach mv 500 1000
  echo "running outbuf at $mv mV peak differential input"
  let ampv = $mv/1000
  alterparam amp = $&ampv
  reset
  tran 2p 6.2n 0 2p

  * swing and common mode at the serializer input
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
  meas tran vdpp pp vd from=$&tstart to=$&tstop
  meas tran vcmavg avg vcm from=$&tstart to=$&tstop

  * duty cycle over four periods
  let high = 0
  let k = 1
  while k <= 4
    meas tran trise when vd=0 rise=$&k td=$&tstart
    meas tran tfall when vd=0 fall=1 td=$&trise
    let high = high + tfall - trise
    let k = k + 1
  end
  meas tran tfirst when vd=0 rise=1 td=$&tstart
  meas tran tlast when vd=0 rise=5 td=$&tstart

  * supply current
  meas tran iddavg avg i(vddbuf) from=$&tstart to=$&tstop

  * input capacitance from the fundamental
  let iin = (v(sp) - v(inp))/100
  let vcos = v(inp)*cos(omega*time)
  let vsin = v(inp)*sin(omega*time)
  let icos = iin*cos(omega*time)
  let isin = iin*sin(omega*time)
  meas tran vc integ vcos from=$&tstart to=$&tstop
  meas tran vs integ vsin from=$&tstart to=$&tstop
  meas tran ic integ icos from=$&tstart to=$&tstop
  meas tran is integ isin from=$&tstart to=$&tstop

  let swing = vdpp*1000
  let duty = high/(tlast - tfirst)*100
  let idd = -iddavg*1000
  let itotal = idd + 0.05
  let cin = (-is*vc + ic*vs)/(vc*vc + vs*vs)/omega*1e15
  let cm = vcmavg
  echo "swing_mvpp_amp$mv = $&swing"
  echo "duty_pct_amp$mv = $&duty"
  echo "idd_ma_amp$mv = $&idd"
  echo "current_total_ma_amp$mv = $&itotal"
  echo "cin_ff_amp$mv = $&cin"
  echo "out_cm_v_amp$mv = $&cm"
end

* small-signal input capacitance at the operating point
echo "running small-signal input capacitance"
ac lin 1 3.75g 3.75g
let cinac = imag((v(sp) - v(inp))/100/v(inp))/omega*1e15
echo "cin_small_signal_ff = $&cinac"
.endc

.end
