* wale_dline delay against its codes, thr_on and vtile, for the loop model
.param tclk=5n len=0 fine=0 thr=0 thr_on=0 supply=1 ramp=1 ramp_end=55n divide=2
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}
* The sense cases ramp vtile down from 5 ns, so the line delay sweeps through
* the sense amplifier's decision. The other cases hold it flat.
vtile vtile 0 pwl(0 {vtile*supply} 5n {vtile*supply} {ramp_end} {vtile*supply*ramp})

* PH0 THROUGH 50 OHM
* In the delay cases the period is longer than the delay, so each line edge is
* matched to the clock edge that launched it. The first edge only sets the
* launch flop.
vclk clksource 0 pulse(0 {vdd} 0.3n 60p 60p {tclk/2-60p} {tclk})
rclk clksource clk 50

* LAUNCH PATTERN
* In the product next comes from the other line's flop. Here it changes half a
* period after a clock edge, every cycle in the delay cases and every second
* cycle in the sense case, as the Johnson counter of the two lines does.
vnext nextsource 0 pulse({vdd} 0 {0.3n+tclk/2} 60p 60p {divide*tclk/2-60p} {divide*tclk})
rnext nextsource next_in 1k
XMPnext next next_in vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, a flop output's drive
XMNnext next next_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* CODES
* Static codes come through 1 kohm, about a small logic cell's output resistance.
vlen0 len0source 0 {bit(len,0)}
vlen1 len1source 0 {bit(len,1)}
vlen2 len2source 0 {bit(len,2)}
vlen3 len3source 0 {bit(len,3)}
rlen0 len0source len0 1k
rlen1 len1source len1 1k
rlen2 len2source len2 1k
rlen3 len3source len3 1k
vfine0 fine0source 0 {bit(fine,0)}
vfine1 fine1source 0 {bit(fine,1)}
vfine2 fine2source 0 {bit(fine,2)}
vfine3 fine3source 0 {bit(fine,3)}
vfine4 fine4source 0 {bit(fine,4)}
vfine5 fine5source 0 {bit(fine,5)}
vfine6 fine6source 0 {bit(fine,6)}
vfine7 fine7source 0 {bit(fine,7)}
rfine0 fine0source fine0 1k
rfine1 fine1source fine1 1k
rfine2 fine2source fine2 1k
rfine3 fine3source fine3 1k
rfine4 fine4source fine4 1k
rfine5 fine5source fine5 1k
rfine6 fine6source fine6 1k
rfine7 fine7source fine7 1k
vthr0 thr0source 0 {bit(thr,0)}
vthr1 thr1source 0 {bit(thr,1)}
vthr2 thr2source 0 {bit(thr,2)}
vthr_on thr_onsource 0 {thr_on*vdd}
rthr0 thr0source thr0 1k
rthr1 thr1source thr1 1k
rthr2 thr2source thr2 1k
rthr_on thr_onsource thr_on 1k
vclear clearsource 0 0
rclear clearsource clear 1k

* DEVICE UNDER TEST AND ITS SENSE AMPLIFIER
* The instances follow the port lists of wale_dline and wale_sapd in the
* netlist of the run.
.include line_instance.spice

* LOADS, each one gate as in wale_top
* state drives the other line's next input, late the picker's first
* synchronizer flop and seen the logic's synchronizer.
XMPstate_load state_load state vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNstate_load state_load state 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPsync sync late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNsync sync late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPseen_sync seen_sync seen vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNseen_sync seen_sync seen 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.options method=trap
.save v(clk) v(launch) v(dl_out) v(late) v(vdda)
.tran 10p {0.3n+3*tclk} 0 25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=12

* CASES
* Every length at fine 0 with the threshold out, then at mid length the bare
* line at 10% and 5% either side of nominal, the full fine code and threshold
* code 7 switched in at 10% either side and at nominal, threshold codes 2 and 4
* at nominal, and code 7 at the full fine code. The loads' supply factors
* between those points are taken as a power of the supply.
* Each case's period is its reach times the slower edge's delay at the length
* before it, or at mid length for the loads, plus 0.3 ns. The reach covers a
* tap step or a load's slowing with margin, and keeps the runs short.
compose lengths values 0    1    2    3    4    5    6    7    8    4    4    4    4    4    4    4    4    4    4    4    4    4
compose fines   values 0    0    0    0    0    0    0    0    0    0    0    0    0    255  255  255  0    0    0    0    0    255
compose thrs    values 0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    7    7    7    2    4    7
compose thr_ons values 0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    1    1    1    1    1    1
compose supplys values 1    1    1    1    1    1    1    1    1    0.90 0.95 1.05 1.10 0.90 1    1.10 0.90 1    1.10 1    1    1
compose reaches values 1.2  1.7  1.7  1.7  1.7  1.7  1.7  1.7  1.7  1.6  1.4  1.3  1.3  2.3  1.8  1.7  2.6  2.3  2.2  1.6  1.6  3.0
set reference_delay = 1.8n
let case = 0
while case < length(lengths)
  let value = reaches[case] * $reference_delay + 0.3n
  alterparam tclk = $&value
  set second_edge = "$&value"
  let value = lengths[case]
  alterparam len = $&value
  let value = fines[case]
  alterparam fine = $&value
  let value = thrs[case]
  alterparam thr = $&value
  let value = thr_ons[case]
  alterparam thr_on = $&value
  let value = supplys[case]
  alterparam supply = $&value
  reset
  run
  wrdata line_waves.txt v(clk) v(launch) v(dl_out)
  let half = v(vdda)[0] / 2
  let third_edge = 0.3n + 2 * $second_edge
  let second_edge = 0.3n + $second_edge
  meas tran rise_delay trig v(clk) val=$&half rise=2 targ v(dl_out) val=$&half td=$&second_edge cross=1
  meas tran fall_delay trig v(clk) val=$&half rise=3 targ v(dl_out) val=$&half td=$&third_edge cross=1
  let case_delay = max(rise_delay, fall_delay)
  if case < 8
    set reference_delay = "$&case_delay"
  end
  if case = 4
    set middle_delay = "$&case_delay"
    let period_value = rise_delay - 90p
    set rise_sense_period = "$&period_value"
    let period_value = fall_delay - 90p
    set fall_sense_period = "$&period_value"
  end
  if case = 8
    set reference_delay = "$middle_delay"
  end
  let case = case + 1
end

* SENSE CASES
* One run for the launch of each edge, each with a period 90 ps short of that
* launch's delay at mid length, and vtile from 2% high to 3% low over 50 ns,
* takes its launches from early to late. The edges can differ by more than the
* ramp's span, hence a run each. The launch toggles every second cycle, as in
* the product. Each period comes through a shell variable, because each run
* starts a new plot without the measured vectors.
alterparam len = 4
alterparam fine = 0
alterparam thr = 0
alterparam thr_on = 0
alterparam supply = 1.02
alterparam ramp = 0.95
alterparam divide = 4
alterparam tclk = $rise_sense_period
reset
tran 10p 60n 0 25p
wrdata sense_waves.txt v(clk) v(launch) v(dl_out) v(late)
alterparam tclk = $fall_sense_period
reset
tran 10p 60n 0 25p
wrdata sense_waves.txt v(clk) v(launch) v(dl_out) v(late)
.endc
.end
