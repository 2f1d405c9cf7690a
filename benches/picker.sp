WALE phase picker and output buffer, 800 MHz with stretch and gate
.param tclk=1.25n
.csparam tclk={tclk}
.csparam vmid={vdd/2}
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options method=trap

* SUPPLIES
Vpicker vdda 0 {vdd}
Vbuffer vbuffer 0 {vdd}
Vdrive vdrive 0 {vdd}

* RING PHASES
* Inverted pulses, each through 50 ohm into a kit inverter standing in for a phase buffer
Vs0 s0 0 pulse({vdd} 0 {0*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs1 s1 0 pulse({vdd} 0 {1*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs2 s2 0 pulse({vdd} 0 {2*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs3 s3 0 pulse({vdd} 0 {3*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs4 s4 0 pulse({vdd} 0 {4*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs5 s5 0 pulse({vdd} 0 {5*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs6 s6 0 pulse({vdd} 0 {6*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs7 s7 0 pulse({vdd} 0 {7*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs8 s8 0 pulse({vdd} 0 {8*tclk/10} 50p 50p {tclk/2-50p} {tclk})
Vs9 s9 0 pulse({vdd} 0 {9*tclk/10} 50p 50p {tclk/2-50p} {tclk})
R0 s0 d0 50
R1 s1 d1 50
R2 s2 d2 50
R3 s3 d3 50
R4 s4 d4 50
R5 s5 d5 50
R6 s6 d6 50
R7 s7 d7 50
R8 s8 d8 50
R9 s9 d9 50
Xdrive0 d0 0 0 vdrive vdrive ph0 sky130_fd_sc_hd__clkinv_2
Xdrive1 d1 0 0 vdrive vdrive ph1 sky130_fd_sc_hd__clkinv_2
Xdrive2 d2 0 0 vdrive vdrive ph2 sky130_fd_sc_hd__clkinv_2
Xdrive3 d3 0 0 vdrive vdrive ph3 sky130_fd_sc_hd__clkinv_2
Xdrive4 d4 0 0 vdrive vdrive ph4 sky130_fd_sc_hd__clkinv_2
Xdrive5 d5 0 0 vdrive vdrive ph5 sky130_fd_sc_hd__clkinv_2
Xdrive6 d6 0 0 vdrive vdrive ph6 sky130_fd_sc_hd__clkinv_2
Xdrive7 d7 0 0 vdrive vdrive ph7 sky130_fd_sc_hd__clkinv_2
Xdrive8 d8 0 0 vdrive vdrive ph8 sky130_fd_sc_hd__clkinv_2
Xdrive9 d9 0 0 vdrive vdrive ph9 sky130_fd_sc_hd__clkinv_2
Cph0 ph0 0 5f
Cph1 ph1 0 5f
Cph2 ph2 0 5f
Cph3 ph3 0 5f
Cph4 ph4 0 5f
Cph5 ph5 0 5f
Cph6 ph6 0 5f
Cph7 ph7 0 5f
Cph8 ph8 0 5f
Cph9 ph9 0 5f

* CONTROLS
* One short request, one held over two turns, one with the gate closing mid-turn,
* one with stretch_en low, and one with reset asserted mid-turn, all on line A.
* Line B reads early throughout.
Vrst rst_src 0 pwl(0 0 6n 0 6.1n {vdd} 183n {vdd} 183.1n 0)
Venable en_src 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0 112n 0 112.1n {vdd}
+ 137n {vdd} 137.1n 0 160n 0 160.1n {vdd})
Vstretch_en sen_src 0 pwl(0 {vdd} 165n {vdd} 165.1n 0 176n 0 176.1n {vdd})
Vrequest req_src 0 pwl(0 0 30.3n 0 30.4n {vdd} 32.3n {vdd} 32.4n 0 55.9n 0 56n {vdd}
+ 75.9n {vdd} 76n 0 130.6n 0 130.7n {vdd} 133.6n {vdd} 133.7n 0 166.4n 0 166.5n {vdd} 172n {vdd} 172.1n 0
+ 177.3n 0 177.4n {vdd} 180n {vdd} 180.1n 0)
Rrst rst_src rst_n 50
Renable en_src clk_en 50
Rstretch_en sen_src stretch_en 50
Rrequest req_src late_a 50
Vlate_b late_b 0 0
Vdetect_a detect_a 0 {vdd}
Vdetect_b detect_b 0 {vdd}

* DEVICES UNDER TEST
Xpicker ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 late_a late_b clk_pick stretch
+ detect_a detect_b stretch_en clk_en rst_n vdda 0 wale_picker
Cpick clk_pick 0 10f
Xoutbuf clk_pick clk_tile vbuffer 0 wale_outbuf

* LOADS
Xtile clk_tile 0 0 vdrive vdrive tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile_wire clk_tile 0 100f
Ctile_out tile_clk 0 50f
Xflag stretch 0 0 vdrive vdrive stretch_b sky130_fd_sc_hd__inv_1

.tran 25p 200n 0 25p

.control
set num_threads=1
run

let tstart = 18n
let vsupply = $&vmid * 2

* NOMINAL PERIOD
let k = 1
let more = 1
let rprev = -1
let nnom = 0
let snom = 0
while more > 0
  let tx = -1
  meas tran tx when v(clk_tile)=$&vmid rise=$&k td=$&tstart > /dev/null
  if tx < 0
    let more = 0
  else
    if rprev > 0
      let p = (tx - rprev) / $&tclk
      if abs(p - 1) < 0.05
        let nnom = nnom + 1
        let snom = snom + p
      end
    end
    let rprev = tx
  end
  let k = k + 1
end
let tnom = snom / nnom * $&tclk

* REQUEST TIMES
let req1 = -1
let req2 = -1
let req3 = -1
let req4 = -1
meas tran req1 when v(late_a)=$&vmid rise=1 > /dev/null
meas tran req2 when v(late_a)=$&vmid rise=2 > /dev/null
meas tran req3 when v(late_a)=$&vmid rise=3 > /dev/null
meas tran req4 when v(late_a)=$&vmid rise=5 > /dev/null

* PERIOD CLASSES
* Rising and falling edges pair up by index because the output is low at tstart.
let k = 1
let more = 1
let rprev = -1
let fprev = -1
let run = 0
let nstr = 0
let sstr = 0
let errmax = 0
let irregular = 0
let gaps = 0
let turns = 0
let minpulse = 10
let latency = 0
while more > 0
  let tr = -1
  let tf = -1
  meas tran tr when v(clk_tile)=$&vmid rise=$&k td=$&tstart > /dev/null
  meas tran tf when v(clk_tile)=$&vmid fall=$&k td=$&tstart > /dev/null
  if tr < 0
    let more = 0
  else
    if tf > tr
      let minpulse = min(minpulse, (tf - tr) / tnom)
    end
    if rprev > 0
      let minpulse = min(minpulse, (tr - fprev) / tnom)
      let p = (tr - rprev) / tnom
      if abs(p - 1) < 0.015
        if run - 10 * floor(run / 10) > 0
          let irregular = irregular + 1
        end
        let turns = turns + floor(run / 10)
        let run = 0
      else
        if abs(p - 1.1) < 0.05
          if run = 0
            let since = req1
            if req2 < rprev
              let since = req2
            end
            if req3 < rprev
              let since = req3
            end
            if req4 < rprev
              let since = req4
            end
            let latency = max(latency, (rprev - since) / tnom)
          end
          let run = run + 1
          let nstr = nstr + 1
          let sstr = sstr + p
          let err = abs((p - 1) * 100 - 10)
          let errmax = max(errmax, err)
          if err > 1.5
            let irregular = irregular + 1
          end
        else
          if p > 1.5
            if run > 0
              if run - 10 * floor(run / 10) < 9
                let irregular = irregular + 1
              end
              let turns = turns + floor(run / 10) + 1
            end
            let run = 0
            let gaps = gaps + 1
          else
            let irregular = irregular + 1
          end
        end
      end
    end
    let rprev = tr
    let fprev = tf
  end
  let k = k + 1
end

* Reset aborts the last turn, and the output must then have stopped.
let tstop = time[length(time) - 1]
let aborted = 0
if run > 0
  if (tstop - rprev) / tnom > 1.5
    let aborted = 1
  else
    let irregular = irregular + 1
  end
end

* POWER OVER EIGHT NOMINAL CYCLES
meas tran ipicker avg i(Vpicker) from=88.75n to=98.75n > /dev/null
meas tran ibuffer avg i(Vbuffer) from=88.75n to=98.75n > /dev/null
let picker_power = -ipicker * vsupply * 1000
let outbuf_power = -ibuffer * vsupply * 1000

* RESET AND GATE
meas tran reset_start max v(clk_tile) from=14n to=20n > /dev/null
meas tran reset_late max v(clk_tile) from=195n to=200n > /dev/null

let nominal_ns = tnom * 1e9
let stretched_ns = sstr / nstr * tnom * 1e9
let stretch_pct = (sstr / nstr - 1) * 100
let min_pulse = minpulse * 100
let reset_clk_v = max(reset_start, reset_late)
echo "nominal_period_ns = $&nominal_ns"
echo "stretched_period_ns = $&stretched_ns"
echo "stretch_pct = $&stretch_pct"
echo "stretch_error_pts = $&errmax"
echo "min_pulse_pct = $&min_pulse"
echo "irregular_periods = $&irregular"
echo "stretched_periods = $&nstr"
echo "turns = $&turns"
echo "gated_gaps = $&gaps"
echo "aborted_turns = $&aborted"
echo "latency_cycles = $&latency"
echo "picker_power_mw = $&picker_power"
echo "outbuf_power_mw = $&outbuf_power"
echo "clk_tile_in_reset_v = $&reset_clk_v"
.endc
.end
