wale_pfd phase error sweep

.param perr=0
.param tstart=5n

* SUPPLIES
* the PFD has its own source so that its power can be read alone
Vdda vdda 0 {vdd}
Vpfd vpfd 0 {vdd}

* STIMULUS
* two cycles in phase, two with the phase error, one in phase again
Vref refsource 0 pulse(0 {vdd} {tstart} 100p 100p 9.9n 20n)
Vfb fbsource 0 pwl(0 0
+ {tstart} 0 {tstart+100p} {vdd} {tstart+1.25n} {vdd} {tstart+1.35n} 0
+ {tstart+20n} 0 {tstart+20.1n} {vdd} {tstart+21.25n} {vdd} {tstart+21.35n} 0
+ {tstart+40n+perr} 0 {tstart+40.1n+perr} {vdd} {tstart+41.25n+perr} {vdd} {tstart+41.35n+perr} 0
+ {tstart+60n+perr} 0 {tstart+60.1n+perr} {vdd} {tstart+61.25n+perr} {vdd} {tstart+61.35n+perr} 0
+ {tstart+80n} 0 {tstart+80.1n} {vdd} {tstart+81.25n} {vdd} {tstart+81.35n} 0)
Rref refsource ref 50
Rfb fbsource fb 50

* INPUT BUFFERS
Xrefbuf ref ref_clk vdda 0 wale_refbuf
Xfbbuf fb fb_clk vdda 0 wale_refbuf
Cref ref_clk 0 30f
Cfb fb_clk 0 30f

* DEVICE UNDER TEST
Xpfd ref_clk fb_clk up upb dn dnb wide vpfd 0 wale_pfd

* LOADS
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cwide wide 0 5f

.options method=trap
.tran 10p 110n

.control
set num_threads=1
let errors = vector(9)
let errors[0] = -3n
let errors[1] = -1.2n
let errors[2] = -0.8n
let errors[3] = -0.1n
let errors[4] = 0
let errors[5] = 0.1n
let errors[6] = 0.8n
let errors[7] = 1.2n
let errors[8] = 3n
let index = 0
while index < 9
  let value = errors[index]
  alterparam perr = $&value
  reset
  run
  set case = $&index
  let error_ns = value*1e9
  echo "phase_error_ns_$case = $&error_ns"

  * PULSE WIDTHS IN THE FOURTH CYCLE
  * the operating point may leave a flop set, so edges are counted from 60 ns
  meas tran upw trig v(up) val=0.9 rise=1 td=60n targ v(up) val=0.9 fall=1 td=60n
  meas tran dnw trig v(dn) val=0.9 rise=1 td=60n targ v(dn) val=0.9 fall=1 td=60n
  meas tran rstw trig v(xpfd.rst) val=0.9 rise=1 td=60n targ v(xpfd.rst) val=0.9 fall=1 td=60n
  meas tran tupflop when v(xpfd.qup)=0.9 rise=1 td=60n
  meas tran tdnflop when v(xpfd.qdn)=0.9 rise=1 td=60n
  meas tran trst when v(xpfd.rst)=0.9 rise=1 td=60n
  let upw_ps = upw*1e12
  let dnw_ps = dnw*1e12
  let rstw_ps = rstw*1e12
  let reset_delay_ps = 1e12*(trst - max(tupflop, tdnflop))
  echo "up_width_ps_$case = $&upw_ps"
  echo "dn_width_ps_$case = $&dnw_ps"
  echo "reset_width_ps_$case = $&rstw_ps"
  echo "reset_delay_ps_$case = $&reset_delay_ps"

  * WINDOW FLAG, SAMPLED ON THE FALLING EDGE OF REF_CLK
  meas tran widev find v(wide) at=75n
  let wide_flag = widev gt 0.9
  echo "wide_$case = $&wide_flag"
  meas tran supply avg i(Vpfd) from=45n to=85n
  let power_uw = -1e6*supply*v(vpfd)[0]
  echo "power_uw_$case = $&power_uw"
  if wide_flag
    meas tran tref when v(ref_clk)=0.9 rise=3
    meas tran tfb when v(fb_clk)=0.9 rise=3
    meas tran tset when v(wide)=0.9 rise=1 td=40n
    meas tran tclear when v(wide)=0.9 fall=1 td=84n
    let settle_ns = 1e9*(tset - min(tref, tfb))
    let clear_ns = 1e9*(tclear - 85n)
    echo "wide_settle_ns_$case = $&settle_ns"
    echo "wide_clear_ns_$case = $&clear_ns"
  end
  let index = index + 1
end
.endc
.end
