Feedback divider chain
.include ../corners/tt.spice
.include ../../build/cmldiv2.spice
.include ../../build/divmux.spice
.include ../../build/tspc15.spice
.include ../../build/tspc8.spice

* supplies, one ammeter per block
vdd vdd 0 {vdd}
vcml vdd vddcml 0
vmux vdd vddmux 0
vt15 vdd vddt15 0
vt8 vdd vddt8 0
vfast vdd vddfast 0
vcount vdd vddcount 0
iibcml vdd ibcml 50u
iibmux vdd ibmux 50u
ven en 0 {vdd}
vsel sel 0 0

* tank drive, 0.9 V peak differential through 30 Ohm per side
vtankp tankp 0 sin(0.6 0.45 7.5g)
vtankn tankn 0 sin(0.6 -0.45 7.5g)
rtankp tankp inp 30
rtankn tankn inn 30

* chain
* rst is held until the divmux coupling has settled, about 5 ns at ss_hot
xcml inp inn ap an en ibcml vddcml 0 cmldiv2
vbp bp 0 0.9
vbn bn 0 0.8
xmux ap an bp bn sel clk ibmux vddmux 0 divmux
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xt15 clk rst fb vddt15 0 tspc15
cpfd fb 0 5f
xt8 fb rst cnt vddt8 0 tspc8
clogic cnt 0 5f

* divide-by-15 alone, clock held low until its run
vclock clocksource 0 pulse(0 {vdd} 1 25p 25p 100p 250p)
rclock clocksource fast 50
vrfast rfast 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xfast fast rfast fbfast vddfast 0 tspc15
cfast fbfast 0 10f

* divide-by-8 alone, reference-like 250 MHz drive held low until its run
vref refsource 0 pulse(0 {vdd} 1 100p 100p 1.9n 4n)
rref refsource slow 100
vrcount rcount 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xcount slow rcount cntalone vddcount 0 tspc8
ccount cntalone 0 5f

* the latches start balanced in simulation, so an initial imbalance breaks the tie
.ic v(ap)=1.1 v(an)=0.9

.control
set num_threads=1
option method=trap

* chain at 7.5 GHz
echo "fbdiv: chain run"
tran 2p 14.6n 0 2p
let th = v(vdd)[0]/2
let n = length(time)
let tnext = time[1,n-1]

* per-cycle counts: cmldiv2, divmux to tspc15
let tankedge = ((v(inp)-v(inn))[1,n-1] gt 0) * ((v(inp)-v(inn))[0,n-2] le 0)
let clkedge = (v(clk)[1,n-1] gt th) * (v(clk)[0,n-2] le th)
let cml_low = 100
let cml_high = 0
let k = 4
while k le 12
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(ap)=v(an) rise=$&k
  let kk = k + 1
  meas tran t1 when v(ap)=v(an) rise=$&kk
  if t1 gt t0
    let c = floor(mean(tankedge * (tnext gt t0) * (tnext le t1)) * length(tnext) + 0.5)
    if c lt cml_low
      let cml_low = c
    end
    if c gt cml_high
      let cml_high = c
    end
  end
  let k = k + 1
end
echo "cmldiv2_cycles_min = $&cml_low"
echo "cmldiv2_cycles_max = $&cml_high"

let div15_low = 100
let div15_high = 0
let div15_periods = 0
let k = 1
while k le 2
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(fb)=$&th rise=$&k from=5.1n
  let kk = k + 1
  meas tran t1 when v(fb)=$&th rise=$&kk from=5.1n
  if t1 gt t0
    let c = floor(mean(clkedge * (tnext gt t0) * (tnext le t1)) * length(tnext) + 0.5)
    let div15_periods = div15_periods + 1
    if c lt div15_low
      let div15_low = c
    end
    if c gt div15_high
      let div15_high = c
    end
  end
  let k = k + 1
end
echo "tspc15_cycles_min = $&div15_low"
echo "tspc15_cycles_max = $&div15_high"
echo "tspc15_periods_counted = $&div15_periods"

* clock swing and block currents over the counted window
meas tran clk_high max v(clk) from=6n to=14.6n
meas tran clk_low min v(clk) from=6n to=14.6n
meas tran i_cmldiv2 avg i(vcml) from=6n to=14.6n
meas tran i_divmux avg i(vmux) from=6n to=14.6n
meas tran i_tspc15 avg i(vt15) from=6n to=14.6n
meas tran i_tspc8 avg i(vt8) from=6n to=14.6n
let i_cmldiv2_ma = i_cmldiv2*1e3
let i_divmux_ma = i_divmux*1e3
let i_tspc15_ma = i_tspc15*1e3
let i_tspc8_ma = i_tspc8*1e3
print i_cmldiv2_ma i_divmux_ma i_tspc15_ma i_tspc8_ma

* cmldiv2 input capacitance from the fundamental at inp over 12 tank cycles
let w = 2*pi*7.5e9
let iin = (v(tankp)-v(inp))/30
let vin = v(inp)-0.6
let icos = iin*cos(w*time)
let isin = iin*sin(w*time)
let vcos = vin*cos(w*time)
let vsin = vin*sin(w*time)
meas tran ic integ icos from=6n to=7.6n
meas tran is integ isin from=6n to=7.6n
meas tran vc integ vcos from=6n to=7.6n
meas tran vs integ vsin from=6n to=7.6n
let cin_ff = (ic*vs - is*vc)/(vc*vc + vs*vs)/w*1e15
print cin_ff

* divide-by-15 alone: clock frequencies in rising order
echo "fbdiv: tspc15 alone"
alter @vtankp[sin] = [ 0.6 0 7.5g ]
alter @vtankn[sin] = [ 0.6 0 7.5g ]
let supply = th*2
set fmax = 0
set failed = 0
foreach f 4.5 5 5.5 6 6.5 7
  if $failed eq 0
    let period = 1/($f*1e9)
    let high = period/2 - 25e-12
    let tstop = 1.1e-9 + 36*period
    alter @vclock[pulse] = [ 0 $&supply 0 25p 25p $&high $&period ]
    tran 2p $&tstop 0 2p
    let th = v(vdd)[0]/2
    let supply = th*2
    let m = length(time)
    let tlater = time[1,m-1]
    let fastedge = (v(fast)[1,m-1] gt th) * (v(fast)[0,m-2] le th)
    let good = 0
    let k = 1
    while k le 2
      let t0 = -1
      let t1 = -1
      meas tran t0 when v(fbfast)=$&th rise=$&k from=1.1n
      let kk = k + 1
      meas tran t1 when v(fbfast)=$&th rise=$&kk from=1.1n
      if t1 gt t0
        let c = floor(mean(fastedge * (tlater gt t0) * (tlater le t1)) * length(tlater) + 0.5)
        if c eq 15
          let good = good + 1
        end
      end
      let k = k + 1
    end
    if good eq 2
      set fmax = $f
    else
      set failed = 1
    end
    echo "fbdiv: $f GHz, periods of 15 = $&good"
  end
end
echo "tspc15_fmax_ghz = $fmax"

* divide-by-8 alone from a 250 MHz drive
echo "fbdiv: tspc8 alone"
alter @vclock[pulse] = [ 0 0 1 25p 25p 100p 250p ]
let supply = th*2
alter @vref[pulse] = [ 0 $&supply 0 100p 100p 1.9n 4n ]
tran 10p 75n
let th = v(vdd)[0]/2
let p = length(time)
let tlate = time[1,p-1]
let slowedge = (v(slow)[1,p-1] gt th) * (v(slow)[0,p-2] le th)
let div8_low = 100
let div8_high = 0
let k = 1
while k le 1
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(cntalone)=$&th rise=$&k from=5.1n
  let kk = k + 1
  meas tran t1 when v(cntalone)=$&th rise=$&kk from=5.1n
  if t1 gt t0
    let c = floor(mean(slowedge * (tlate gt t0) * (tlate le t1)) * length(tlate) + 0.5)
    if c lt div8_low
      let div8_low = c
    end
    if c gt div8_high
      let div8_high = c
    end
  end
  let k = k + 1
end
echo "tspc8_cycles_min = $&div8_low"
echo "tspc8_cycles_max = $&div8_high"
meas tran i_tspc8_alone avg i(vcount) from=10n to=74n
.endc
.end
