Divider block bench
.include ../corners/tt.spice
.include ../../spice/coils.sp
.include ../../build/vcobuf.spice
.include ../../build/spdiv.spice
.include ../../build/outbuf.spice

.param fin=7.5g enable=1 code2=0 code1=1 code0=1

* supplies and bias
vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0
ven en 0 {enable*vdd}
iib vdd ib 50u

* oscillator-like drive, 0.9 V peak differential
vtp tp_src 0 sin(0.6 0.45 {fin} 0 0 0)
vtn tn_src 0 sin(0.6 -0.45 {fin} 0 0 0)
rtp tp_src tp 25
rtn tn_src tn 25

* buffer, coils and divider
xbuf tp tn ct en ib vdd_buf 0 vcobuf
xct ct 0 0 ct_coil lct=0.8n
xcoil dp dn ct 0 div_coil
xdiv dp dn trim2 trim1 trim0 0 spdiv
vtrim2 trim2 0 {code2*vdd}
vtrim1 trim1 0 {code1*vdd}
vtrim0 trim0 0 {code0*vdd}

* output buffer with a serializer and divmux input estimate
iib_out vdd ib_out 50u
xout dp dn outp outn ib_out vdd 0 outbuf
cload_p outp 0 40f
cload_n outn 0 40f

* The pair is symmetric and has no noise here, so it never starts by itself. The operating
* point is solved with dp and dn held apart, which leaves a differential current in the
* divider coil at t = 0.
.ic v(dp)=0.05 v(dn)=-0.05

.options method=trap
.save v(dp) v(dn) v(ct) vbuf#branch

.control
set num_threads=1
set tstop = 16n
set tjudge = 12n

* Each pass of the loop is one transient for a trim code, an input frequency and an
* enable level. Phase 1 tries every code at 7.5 GHz, phase 2 reruns the kept code with
* vcobuf on and off, phases 3 and 4 bisect its locking edges, and phase 5 (only with
* -D all_codes) bisects both edges of every code.
set phase = 1
set code = 0
set fval = 7.5e9
set en_level = 1
set first_ok = -1
set last_ok = -1
set step = 0
set nsteps = 5
set f_good = 7.5e9
set f_bad = 6.8e9
set sweep_code = 0
set edge_low = 0
set done = 0

while $done = 0
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  alterparam code2 = $&b2
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  alterparam fin = $fval
  alterparam enable = $en_level
  reset
  echo "running: phase $phase, code $code, fin $fval Hz, en $en_level"
  tran 2.6p $tstop

  * judge division: nine rising dp-dn crossings must span exactly 16 input cycles
  let vdiff = v(dp) - v(dn)
  let t_first = 0
  let t_ninth = 0
  meas tran t_first when vdiff=0 rise=1 from=$tjudge
  meas tran t_ninth when vdiff=0 rise=9 from=$tjudge
  meas tran vd_hi max vdiff from=$tjudge to=$tstop
  meas tran vd_lo min vdiff from=$tjudge to=$tstop
  meas tran ct_hi max v(ct) from=$tjudge to=$tstop
  meas tran ct_lo min v(ct) from=$tjudge to=$tstop
  meas tran i_buf avg vbuf#branch from=$tjudge to=$tstop
  let span_error = abs(t_ninth - t_first - 16/$fval)
  let amplitude = (vd_hi - vd_lo)/2
  let divides = 0
  if span_error < 3e-12
    if amplitude > 0.05
      let divides = 1
    end
  end
  set ok = "$&divides"
  echo "  divides $ok, dp-dn amplitude $&amplitude V"

  if $phase = 1
    if $ok = 1
      if $first_ok < 0
        set first_ok = $code
      end
      set last_ok = $code
    end
    let next = $code + 1
    set code = "$&next"
    if $code = 8
      * keep the centre of the dividing codes, or the end code when the set reaches a bank end
      if $first_ok < 0
        echo "trim_fail = 1"
        set done = 1
      else
        let pick = floor(($first_ok + $last_ok)/2)
        if $first_ok = 0
          let pick = 0
        end
        if $last_ok = 7
          let pick = 7
        end
        if $first_ok = 0
          if $last_ok = 7
            let pick = floor(($first_ok + $last_ok)/2)
          end
        end
        set chosen = "$&pick"
        set code = $chosen
        set phase = 2
        set en_level = 1
        echo "trim_code = $chosen"
      end
    end
  else
    if $phase = 2
      if $en_level = 1
        * figures of the chosen code at 7.5 GHz, then the same run with vcobuf off
        let ct_peak = (ct_hi - ct_lo)/2
        let ma = i_buf*1000
        echo "divides = $ok"
        echo "vd_peak_v = $&amplitude"
        echo "ct_peak_v = $&ct_peak"
        echo "vcobuf_ma = $&ma"
        set en_level = 0
      else
        let ct_peak = (ct_hi - ct_lo)/2
        let ma = i_buf*1000
        echo "off_divides = $ok"
        echo "off_vd_peak_v = $&amplitude"
        echo "off_ct_peak_v = $&ct_peak"
        echo "off_vcobuf_ma = $&ma"
        set en_level = 1
        set phase = 3
        set step = 0
        set f_good = 7.5e9
        set f_bad = 6.8e9
        let mid = ($f_good + $f_bad)/2
        set fval = "$&mid"
      end
    else
      * bisection step shared by phases 3, 4 and 5
      if $ok = 1
        set f_good = $fval
      else
        set f_bad = $fval
      end
      let next = $step + 1
      set step = "$&next"
      if $step < $nsteps
        let mid = ($f_good + $f_bad)/2
        set fval = "$&mid"
      else
        let edge = $f_good/1e9
        if $phase = 3
          echo "lock_low_ghz = $&edge"
          set phase = 4
          set step = 0
          set f_good = 7.5e9
          set f_bad = 8.3e9
          let mid = ($f_good + $f_bad)/2
          set fval = "$&mid"
        else
          if $phase = 4
            echo "lock_high_ghz = $&edge"
            if $?all_codes
              set phase = 5
              set nsteps = 4
              set sweep_code = 0
              set edge_low = 1
            else
              set done = 1
            end
          else
            if $edge_low = 1
              set edge_low = 0
              set low_edge = "$&edge"
            else
              let centre = ($low_edge + edge)/2
              echo "code_{$sweep_code}_low_ghz = $low_edge"
              echo "code_{$sweep_code}_high_ghz = $&edge"
              echo "code_{$sweep_code}_centre_ghz = $&centre"
              set edge_low = 1
              let next = $sweep_code + 1
              set sweep_code = "$&next"
              if $sweep_code = 8
                set done = 1
              end
            end
          end
          if $phase = 5
            if $done = 0
              * start each code from a frequency it is expected to divide at, 1.5 % a step and
              * above the tank, because the locking range reaches further up than down
              let guess = 7.6e9*(1 + 0.015*($chosen - $sweep_code))
              set code = $sweep_code
              set step = 0
              set f_good = "$&guess"
              if $edge_low = 1
                let far = guess - 0.5e9
              else
                let far = guess + 0.8e9
              end
              set f_bad = "$&far"
              let mid = ($f_good + $f_bad)/2
              set fval = "$&mid"
            end
          end
        end
      end
    end
  end
  destroy all
end
.endc
.end
