* LEPOD behavioural stand-ins

* Each stand-in has the ports of its leaf. The loop bench's settling run uses
* the oscillator and divider stand-ins, with the oscillator's defaults rewritten
* to fit the transistor oscillator at the corner; the others serve only to close
* the loop with leaves swapped in one at a time.

.model sb_switch sw(vt=0.6 vh=0.05 ron=150 roff=1e12)
.model sb_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model sb_adc_cmos adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model sb_toggle d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
.model sb_integrator int(in_offset=0 gain=1e9 out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-6 out_ic=0)

* oscillator: phase integrated against 7.5 GHz, 80 MHz bands, 213 MHz/V, tuned
* through the series R and shunt C that load vctrl
.subckt vco tp tn vctrl band3 band2 band1 band0 en ib vdd vss
+ fbottom=6.9e9 fstep=80e6 kvco=213e6 amplitude=0.9 common=0.6
+ tuning_r=1.1e3 tuning_c=0.7e-12
rtune vctrl vtune {tuning_r}
ctune vtune vss {tuning_c}
bcode code 0 v = 8*(v(band3)>0.6) + 4*(v(band2)>0.6) + 2*(v(band1)>0.6) + (v(band0)>0.6)
bdev dev 0 v = 2*3.14159265*(fbottom + fstep*v(code) + kvco*(v(vtune)-0.6) - 7.5e9)*1e-9
aint dev theta sb_integrator
bp tpi 0 v = common + amplitude/2*sin(2*3.14159265*7.5e9*time + v(theta))
bn tni 0 v = common - amplitude/2*sin(2*3.14159265*7.5e9*time + v(theta))
rp tpi tp 2
rn tni tn 2
rib ib vss 10k
.ends vco

* oscillator buffer: linear transconductor into the centre tap
.subckt vcobuf inp inn ct en ib vdd vss
gout vss ct inp inn 4m
rib ib vss 10k
.ends vcobuf

* self-powered pair: square-law devices with no supply
.subckt spdiv dp dn trim2 trim1 trim0 vlo vhi vss
bp dp vss i = 20m*pow(max(v(dn,vss)-0.35,0),2)*tanh(10*max(v(dp,vss),0))
bn dn vss i = 20m*pow(max(v(dp,vss)-0.35,0),2)*tanh(10*max(v(dn,vss),0))
ctrim dp dn 70f
.ends spdiv

* output buffer: limiting CML stage
.subckt outbuf inp inn outp outn ib vdd vss
bp op 0 v = 1.0 - 0.25*(1 + tanh(8*v(inp,inn)))
bn on 0 v = 1.0 - 0.25*(1 - tanh(8*v(inp,inn)))
rp op outp 50
rn on outn 50
rib ib vss 10k
.ends outbuf

* sampler with its antiphase dummy
.subckt sampler vp vn clks clksb hp hn vdd vss
sp vp hp clks vss sb_switch
sn vn hn clks vss sb_switch
chp hp vss 40f
chn hn vss 40f
sdp vp dp clksb vss sb_switch
sdn vn dn clksb vss sb_switch
cdp dp vss 40f
cdn dn vss 40f
.ends sampler

* gm cell: current into vctrl while pulse and en are high
.subckt gmcell hp hn pulse en gm1 gm0 vctrl ib vdd vss
bout vss vctrl i = 0.07e-3*pow(1.41421356, 2*(v(gm1)>0.6) + (v(gm0)>0.6))
+ * v(hp,hn) * (v(pulse)>0.6) * (v(en)>0.6)
rib ib vss 10k
.ends gmcell

* pulser: its own timing, aligned to the bench's reference delay tdref
.subckt pulser ref clks clksb pulse clk125 ib vdd vss
vclks clks vss pulse(1.2 0 {tdref+60p} 30p 30p {2n-30p} 4n)
vclksb clksb vss pulse(0 1.2 {tdref+60p} 30p 30p {2n-30p} 4n)
vpulse pulse vss pulse(0 1.2 {tdref+0.6n} 30p 30p {0.4n-30p} 4n)
vclk125 clk125 vss pulse(0 1.2 {tdref+0.1n} 30p 30p {4n-30p} 8n)
rib ib vss 10k
.ends pulser

* loop filter, hold switches open
.subckt lpf vctrl vmid vlo vhi hold2 hold1 hold0 vdd vss
rz vctrl zero 2.7k
c1 zero vss 60p
c2 vctrl vss 3p
.ends lpf

* window comparator: outputs held low
.subckt vwin vctrl vwlo vwhi clk low high vdd vss
rlow low vss 10k
rhigh high vss 10k
.ends vwin

* phase-frequency detector: outputs held low
.subckt pfd ref fb up dn en vdd vss
rup up vss 10k
rdn dn vss 10k
.ends pfd

* charge pump: off
.subckt cp up dn en vctrl ib vdd vss
rib ib vss 10k
.ends cp

* CML divide-by-2 as a toggle flip-flop
.subckt cmldiv2 inp inn outp outn en ib vdd vss
bdiff diff 0 v = v(inp,inn)
aclk [diff] [clk] sb_adc
aff qn clk NULL NULL q qn sb_toggle
adac [q qn] [outp outn] sb_dac
rib ib vss 10k
.ends cmldiv2

* selector and CML to CMOS
.subckt divmux ap an bp bn sel out ib vdd vss
bout outi 0 v = 0.6 + 0.6*tanh(20*((v(sel)>0.6) ? v(bp,bn) : v(ap,an)))
rout outi out 50
rib ib vss 10k
.ends divmux

* divide-by-15
.subckt tspc15 in rst out vdd vss
ain [in] [clk] sb_adc_cmos
adiv clk q sb_div15
adac [q] [out] sb_dac
.model sb_div15 d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=5p fall_delay=5p)
.ends tspc15

* divide-by-8
.subckt tspc8 in rst out vdd vss
ain [in] [clk] sb_adc_cmos
adiv clk q sb_div8
adac [q] [out] sb_dac
.model sb_div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=5p fall_delay=5p)
.ends tspc8

* bias: 50 uA into every ib, ideal references
.subckt bias en ib_vco ib_vcobuf ib_outbuf ib_gm ib_pulser ib_cp ib_cmldiv ib_divmux
+ vmid vlo vhi vwlo vwhi vdd vss
i1 vdd ib_vco 50u
i2 vdd ib_vcobuf 50u
i3 vdd ib_outbuf 50u
i4 vdd ib_gm 50u
i5 vdd ib_pulser 50u
i6 vdd ib_cp 50u
i7 vdd ib_cmldiv 50u
i8 vdd ib_divmux 50u
vm vmidi vss 0.6
vl vloi vss 0.3
vh vhii vss 0.9
vwl vwloi vss 0.45
vwh vwhii vss 0.75
rm vmidi vmid 1k
rl vloi vlo 1k
rh vhii vhi 1k
rwl vwloi vwlo 1k
rwh vwhii vwhi 1k
.ends bias
