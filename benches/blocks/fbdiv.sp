Feedback divider chain
.include ../corners/tt.spice
.include ../../build/bias.spice
.include ../../build/cmldiv2.spice
.include ../../build/divmux.spice
.include ../../build/tspc15.spice
.include ../../build/tspc8.spice
.include ../../build/pfd.spice

* part 0 is the chain on the bias block, part 1 tspc15 alone, part 2 tspc8 alone;
* each run holds only the devices of its part
.param part=0 fin=7.5g held=1
.param fast0=0 fast1=0 count0=0 count1=0 count2=0

* tank swing, peak differential: the oscillator's least over its bands at each corner
.param tank_tt=0.913 tank_ss_hot=0.849 tank_ff_cold=0.927 tank_slow_cold=0.732
.param tank_fast_hot_low=0.982
.param tank={tank_tt}

* outbuf's swing on divmux's unselected pair, peak to peak differential, at half the tank frequency
.param outbuf_tt=0.776 outbuf_ss_hot=0.693 outbuf_ff_cold=0.754 outbuf_slow_cold=0.529
.param outbuf_fast_hot_low=0.489
.param outbuf={outbuf_tt}

vdd vdd 0 {vdd}

.if (part == 0)
* supplies, one ammeter per block
vcml vdd vddcml 0
vmux vdd vddmux 0
vt15 vdd vddt15 0
vt8 vdd vddt8 0
ven en 0 {vdd}
vsel sel 0 0

* bias block, the outputs of other blocks into diodes as those blocks take them
xbias en ibvco ibvcobuf iboutbuf ibgm ibpulser ibcp ibcmlbias ibmuxbias vmid vlo vhi vwlo vwhi
+ vdd 0 bias
xdvco ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdvcobuf ibvcobuf ibvcobuf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdoutbuf iboutbuf iboutbuf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdgm ibgm ibgm 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdpulser ibpulser ibpulser 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vibcml ibcmlbias ibcml 0
vibmux ibmuxbias ibmux 0

* tank drive through 118 Ohm a side, half the 236 Ohm of the 0.5 nH, Q 10 tank at resonance
vtankp tankp 0 sin(0.6 {tank/2} {fin})
vtankn tankn 0 sin(0.6 {-tank/2} {fin})
rtankp tankp inp 118
rtankn tankn inn 118

* chain with the loads of the top level: the helper's pfd and tspc8 on fb, the logic on cnt
* rst is held until the divmux couplings have settled
* The pfd is held off, as in lock. Enabled with fb high and ref low it holds no operating
* point at slow-cold.
xcml inp inn ap an en ibcml vddcml 0 cmldiv2
* The unselected pair couples outbuf's swing into mp and mn. Held at DC, it hid a miscount at ss_hot.
vbp bp 0 sin(0.85 {outbuf/4} {fin/2} 0 0 90)
vbn bn 0 sin(0.85 {-outbuf/4} {fin/2} 0 0 90)
xmux ap an bp bn sel clk ibmux vddmux 0 divmux
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xt15 clk rst fb vddt15 0 tspc15
vref ref 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
xpfd ref fb up dn 0 vdd 0 pfd
xt8 fb rst cnt vddt8 0 tspc8
clogic cnt 0 5f

* the latches start balanced in simulation, so an initial imbalance breaks the tie
.ic v(ap)=1.1 v(an)=0.9

.elseif (part == 1)
* divide-by-15 alone, rst released at 1 ns, or held low from the start when held = 0
* with the state set by the bit parameters (the divide-by-3 cycles 10 11 01, the
* divide-by-5 cycles 100 101 111 010 110)
vclock clocksource 0 pulse(0 0 1 25p 25p 100p 250p)
rclock clocksource fast 50
vrfast rfast 0 pwl(0 {vdd*held} 1n {vdd*held} 1.05n 0)
xfast fast rfast fbfast vdd 0 tspc15
cfast fbfast 0 10f
.ic v(xfast.fast0)={fast0*vdd} v(xfast.fast1)={fast1*vdd} v(xfast.count0)={count0*vdd}
.ic v(xfast.count1)={count1*vdd} v(xfast.count2)={count2*vdd}

.else
* divide-by-8 alone, reference-like 250 MHz drive
vref refsource 0 pulse(0 {vdd} 0 100p 100p 1.9n 4n)
rref refsource slow 100
vrcount rcount 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vcount vdd vddcount 0
xcount slow rcount cntalone vddcount 0 tspc8
ccount cntalone 0 5f
.endif

* shunt every node with 10 GOhm, as the whole deck does
.options rshunt=1e10

.control
set num_threads=1
option method=trap
set failures = 0

* bias currents taken by cmldiv2 and divmux
op
let ib_cmldiv2_ua = i(vibcml)*1e6
let ib_divmux_ua = i(vibmux)*1e6
let ib_cmldiv2_pin_v = v(ibcml)
echo "ib_cmldiv2_ua = $&ib_cmldiv2_ua"
echo "ib_divmux_ua = $&ib_divmux_ua"
echo "ib_cmldiv2_pin_v = $&ib_cmldiv2_pin_v"
let level = v(vdd)
set supply = "$&level"

* chain at the ends and the middle of the band range
foreach ghz 6.9 7.5 8.1
  echo "fbdiv: chain at $ghz GHz"
  let fhz = $ghz*1e9
  alterparam fin=$&fhz
  reset

  * rst falls at 5.05 ns; run on for two and a quarter cnt periods
  let stop = 5.1e-9 + 2.25*240/fhz
  tran 2p $&stop 0 2p
  let th = v(vdd)[0]/2
  let fhz = $ghz*1e9
  let n = length(time)
  let stop = time[n-1]
  let tnext = time[1,n-1]
  let tankrise = ((v(inp)-v(inn))[1,n-1] gt 0) * ((v(inp)-v(inn))[0,n-2] le 0)
  let tankfall = ((v(inp)-v(inn))[1,n-1] lt 0) * ((v(inp)-v(inn))[0,n-2] ge 0)

  * tank cycles in every fb period after rst, counted on the tank crossings farther from the
  * edge that starts it, so that an edge beside a crossing does not count one cycle twice
  set fb_counts = ""
  let fb_low = 1000
  let fb_high = 0
  let fb_periods = 0
  let k = 1
  let more = 1
  while more eq 1
    let t0 = -1
    let t1 = -1
    meas tran t0 when v(fb)=$&th rise=$&k from=5.1n
    let kk = k + 1
    meas tran t1 when v(fb)=$&th rise=$&kk from=5.1n
    if t1 gt t0 and t0 gt 0
      let ta = t0 + 5e-12
      meas tran va find v(inp) at=$&t0
      meas tran vb find v(inp) at=$&ta
      let rising = vb gt va
      let farther = rising*tankfall + (1 - rising)*tankrise
      let c = floor(mean(farther * (tnext gt t0) * (tnext le t1)) * length(tnext) + 0.5)
      set fb_counts = "$fb_counts $&c"
      let fb_periods = fb_periods + 1
      let fb_low = (c lt fb_low) ? c : fb_low
      let fb_high = (c gt fb_high) ? c : fb_high
      let k = k + 1
    else
      let more = 0
    end
  end

  * tank cycles in every cnt period from the first fb edge after rst on; releasing rst while
  * fb is high flips tspc8 once without a clock edge
  let fb_first = 1
  meas tran fb_first when v(fb)=$&th rise=1 from=5.1n
  set cnt_counts = ""
  let cnt_low = 1000
  let cnt_high = 0
  let cnt_periods = 0
  let k = 1
  let more = 1
  while more eq 1
    let t0 = -1
    let t1 = -1
    meas tran t0 when v(cnt)=$&th rise=$&k from=$&fb_first
    let kk = k + 1
    meas tran t1 when v(cnt)=$&th rise=$&kk from=$&fb_first
    if t1 gt t0 and t0 gt 0
      let ta = t0 + 5e-12
      meas tran va find v(inp) at=$&t0
      meas tran vb find v(inp) at=$&ta
      let rising = vb gt va
      let farther = rising*tankfall + (1 - rising)*tankrise
      let c = floor(mean(farther * (tnext gt t0) * (tnext le t1)) * length(tnext) + 0.5)
      set cnt_counts = "$cnt_counts $&c"
      let cnt_periods = cnt_periods + 1
      let cnt_low = (c lt cnt_low) ? c : cnt_low
      let cnt_high = (c gt cnt_high) ? c : cnt_high
      let k = k + 1
    else
      let more = 0
    end
  end
  echo "fbdiv: tank cycles per fb period:$fb_counts"
  echo "fbdiv: tank cycles per cnt period:$cnt_counts"

  * every whole fb period that fits after rst, less one for the phase of the first edge
  let fb_least = floor((stop - 5.1e-9)*fhz/30) - 1
  if fb_periods ge fb_least and fb_low eq 30 and fb_high eq 30 and cnt_periods ge 1 and cnt_low eq 240 and cnt_high eq 240
    echo "fbdiv: chain divides at $ghz GHz"
  else
    echo "fbdiv: FAIL chain at $ghz GHz: $&fb_periods fb periods of $&fb_low to $&fb_high, $&cnt_periods cnt periods of $&cnt_low to $&cnt_high"
    let count = $failures + 1
    set failures = "$&count"
  end

  * clock swing and block currents at the middle of the range
  if $ghz eq 7.5
    meas tran clk_high max v(clk) from=6n to=$&stop
    meas tran clk_low min v(clk) from=6n to=$&stop
    meas tran i_cmldiv2 avg i(vcml) from=6n to=$&stop
    meas tran i_divmux avg i(vmux) from=6n to=$&stop
    meas tran i_tspc15 avg i(vt15) from=6n to=$&stop
    let i_cmldiv2_ma = i_cmldiv2*1e3
    let i_divmux_ma = i_divmux*1e3
    let i_tspc15_ma = i_tspc15*1e3
    let p_divmux_tspc15_mw = (i_divmux + i_tspc15)*v(vdd)[0]*1e3
    echo "fb_periods = $&fb_periods"
    echo "fb_cycles_min = $&fb_low"
    echo "fb_cycles_max = $&fb_high"
    echo "cnt_periods = $&cnt_periods"
    echo "cnt_cycles_min = $&cnt_low"
    echo "cnt_cycles_max = $&cnt_high"
    echo "clk_high_v = $&clk_high"
    echo "clk_low_v = $&clk_low"
    echo "i_cmldiv2_ma = $&i_cmldiv2_ma"
    echo "i_divmux_ma = $&i_divmux_ma"
    echo "i_tspc15_ma = $&i_tspc15_ma"
    echo "p_divmux_tspc15_mw = $&p_divmux_tspc15_mw"
  end
end
alterparam part=1
reset

* divide-by-15 alone: clock frequencies in rising order
echo "fbdiv: tspc15 alone"
set fmax = 0
set failed = 0
foreach f 4.5 5 5.5 6
  if $failed eq 0
    let period = 1/($f*1e9)
    let high = period/2 - 25e-12
    let tstop = 1.1e-9 + 52*period
    alter @vclock[pulse] = [ 0 $supply 0 25p 25p $&high $&period ]
    tran 2p $&tstop 0 2p
    let th = v(vdd)[0]/2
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
if $fmax eq 0
  echo "fbdiv: FAIL tspc15 does not divide at 4.5 GHz"
  let count = $failures + 1
  set failures = "$&count"
else
  echo "tspc15_fmax_ghz = $fmax"
end

* divide-by-15 from every wrong state at 4.5 GHz: from one output cycle after the
* start (16 clock cycles) on, two whole periods of exactly 15 clock cycles
echo "fbdiv: tspc15 from every wrong state"
set first_worst = 0
set recovered = 0
* states as fast0 fast1 count0 count1 count2, fast0 the highest bit
foreach code 0 1 2 3 4 5 6 7 8 9 11 16 17 19 24 25 27
  let bits = floor($code/2^vector(5)) - 2*floor($code/2^(vector(5)+1))
  let bit = bits[4]
  alterparam fast0=$&bit
  let bit = bits[3]
  alterparam fast1=$&bit
  let bit = bits[2]
  alterparam count0=$&bit
  let bit = bits[1]
  alterparam count1=$&bit
  let bit = bits[0]
  alterparam count2=$&bit
  alterparam held=0
  reset
  alter @vclock[pulse] = [ 0 $supply 0 25p 25p 86.1p 222.2p ]
  tran 5p 14.22n 0 5p
  let th = v(vdd)[0]/2
  let m = length(time)
  let tlater = time[1,m-1]
  let wrongedge = (v(fast)[1,m-1] gt th) * (v(fast)[0,m-2] le th)
  let t0 = -1
  meas tran t0 when v(fbfast)=$&th rise=1 from=3.556n
  let first = 100
  if t0 gt 0
    let first = floor(mean(wrongedge * (tlater le t0)) * length(tlater) + 0.5)
  end
  let good = 0
  let k = 1
  while k le 2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(fbfast)=$&th rise=$&k from=3.556n
    let kk = k + 1
    meas tran t2 when v(fbfast)=$&th rise=$&kk from=3.556n
    if t2 gt t1 and t1 gt 0
      let c = floor(mean(wrongedge * (tlater gt t1) * (tlater le t2)) * length(tlater) + 0.5)
      if c eq 15
        let good = good + 1
      end
    end
    let k = k + 1
  end
  if first le 31 and good eq 2
    let count = $recovered + 1
    set recovered = "$&count"
    echo "fbdiv: state $code, first edge after cycle 16 at cycle $&first, then 2 periods of 15"
  else
    echo "fbdiv: FAIL state $code, first edge after cycle 16 at cycle $&first, $&good periods of 15 in 2"
  end
  if first gt $first_worst
    set first_worst = "$&first"
  end
end
if $recovered eq 17
  echo "tspc15_wrong_states_recovered = $recovered"
  echo "tspc15_first_late_edge_cycles_max = $first_worst"
else
  echo "fbdiv: FAIL $recovered of 17 wrong states recovered"
  let count = $failures + 1
  set failures = "$&count"
end

* divide-by-8 alone from a 250 MHz drive
echo "fbdiv: tspc8 alone"
alterparam part=2
reset
tran 10p 75n
let th = v(vdd)[0]/2
let p = length(time)
let tlate = time[1,p-1]
let slowedge = (v(slow)[1,p-1] gt th) * (v(slow)[0,p-2] le th)
let t0 = -1
let t1 = -1
meas tran t0 when v(cntalone)=$&th rise=1 from=5.1n
meas tran t1 when v(cntalone)=$&th rise=2 from=5.1n
let div8 = 0
if t1 gt t0
  let div8 = floor(mean(slowedge * (tlate gt t0) * (tlate le t1)) * length(tlate) + 0.5)
end
if div8 eq 8
  echo "tspc8_cycles = $&div8"
else
  echo "fbdiv: FAIL tspc8 counts $&div8 cycles, not 8"
  let count = $failures + 1
  set failures = "$&count"
end

if $failures eq 0
  echo "fbdiv: pass"
else
  echo "fbdiv: FAIL"
  quit 1
end
.endc
.end
