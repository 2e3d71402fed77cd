* LEPOD top level

* Analog core of the IP. The logic's register bus is brought out as the
* control pins (codes, enables, hold, sel, rst) and the observed outputs
* (clk125, cnt, low, high). vddbuf feeds vcobuf alone, so that a bench can read
* its current.
.subckt lepod_core vdd vddbuf vss ref outp outn
+ en_bias band3 band2 band1 band0 en_vco en_buf trim2 trim1 trim0
+ gm1 gm0 en_gm hold2 hold1 hold0 en_cp en_pfd en_div rst sel
+ clk125 cnt low high

* bias
xbias en_bias ib_vco ib_vcobuf ib_outbuf ib_gm ib_pulser ib_cp ib_cmldiv ib_divmux
+ vmid vlo vhi vwlo vwhi vdd vss bias

* oscillator and its coil
xvco tp tn vctrl band3 band2 band1 band0 en_vco ib_vco vdd vss vco
xlosc tp tn osc_tap vss osc_coil

* self-powered divide-by-2, driven at the centre tap
xvcobuf tp tn ct en_buf ib_vcobuf vddbuf vss vcobuf
xlct ct vss vss ct_coil
xldiv dp dn ct vss div_coil
xspdiv dp dn trim2 trim1 trim0 vlo vhi vss spdiv
xoutbuf dp dn outp outn ib_outbuf vdd vss outbuf

* sampling loop
xpulser ref clks clksb pulse clk125 ib_pulser vdd vss pulser
xsampler tp tn clks clksb hp hn vdd vss sampler
xgmcell hp hn pulse en_gm gm1 gm0 vctrl ib_gm vdd vss gmcell
xlpf vctrl vmid vlo vhi hold2 hold1 hold0 vdd vss lpf
xvwin vctrl vwlo vwhi clk125 low high vdd vss vwin

* frequency-lock helper and counters
xcmldiv2 tp tn cdp cdn en_div ib_cmldiv vdd vss cmldiv2
xdivmux cdp cdn outp outn sel div2 ib_divmux vdd vss divmux
xtspc15 div2 rst fb vdd vss tspc15
xpfd ref fb pump_up pump_dn en_pfd vdd vss pfd
xcp pump_up pump_dn en_cp vctrl ib_cp vdd vss cp
xtspc8 fb rst cnt vdd vss tspc8
.ends lepod_core
