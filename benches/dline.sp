* wale_dline delay, fine steps and threshold against its codes and the tile supply
.param tclk=12n len=0 fine=0 thr=0 on=0 supply=1 ramp_stop=1 ramp_start=100n ramp_end=200n
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

* SUPPLIES
* vtile holds at supply times nominal and, in the trip cases, falls to
* ramp_stop times nominal between ramp_start and ramp_end.
vdda vdda 0 {vdd}
vtile tilesource 0 pwl(0 {vtile*supply} {ramp_start} {vtile*supply} {ramp_end} {vtile*supply*ramp_stop})
rtile tilesource vtile 0.5
ctile vtile 0 20p

* PH0 THROUGH 50 OHM
* In the delay cases the period is longer than any delay, so the k-th output
* edge belongs to the k-th launch.
vclk clksource 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk clksource clk 50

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
vthr_on thr_onsource 0 {on*vdd}
rthr0 thr0source thr0 1k
rthr1 thr1source thr1 1k
rthr2 thr2source thr2 1k
rthr_on thr_onsource thr_on 1k

* LINE UNDER TEST
* The flop takes its own state_b, so the line launches on every ph0 edge. The
* state port carries what it drives in wale_top, the other line's flop input
* and the route between the lines.
xline clk state_b dl_out launch state state_b len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 thr_on vtile vdda 0 wale_dline
XMPnext next_load state vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ the other line's flop input
XMNnext next_load state 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the other line's flop input
cstate state 0 4f $ route to the other line

* SENSE AMPLIFIER AND SYNCHRONIZER INPUT
* clear is low from ramp_start to ramp_end only, so in the trip cases seen
* starts cleared, is set by the trip and is cleared again while late holds.
xpd dl_out launch clk late seen clear vdda 0 wale_sapd
vclear clear 0 pwl(0 {vdd} {ramp_start} {vdd} {ramp_start+100p} 0 {ramp_end} 0 {ramp_end+100p} {vdd})
XMPsync sync late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ synchronizer input
XMNsync sync late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ synchronizer input

.ic v(xline.launch_int)=0
.options method=trap
.save v(clk) v(dl_out) v(vdda) v(vtile) v(late) v(seen)

.control
set num_threads=1

* DELAY CASES
* Each case gives the delay to a rising dl_out (the first launch, from the
* initial state) and to a falling one (the second launch). Cases: 0 shortest,
* 1 shortest with code 4 in, 2 longest, 3 to 38 the fine codes around each
* carry at len 2 and len 6, 39 to 58 the threshold cases at len 0 and len 4
* (fine 16 and 240, each with no threshold, code 2 in, code 4 in, and droops
* of 2.5% and 5% with no threshold), 59 to 94 the fine codes around each carry
* at len 0 and len 8.
compose lens values 0 0 8 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 0 0 0 0 0 0 0 0 0 0 4 4 4 4 4 4 4 4 4 4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8
compose fines values 0 0 255 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 255 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 255 16 16 16 16 16 240 240 240 240 240 16 16 16 16 16 240 240 240 240 240 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 255 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 255
compose thrs values 0 4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 2 4 0 0 0 2 4 0 0 0 2 4 0 0 0 2 4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose ons values 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose supplys values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0.975 0.95 1 1 1 0.975 0.95 1 1 1 0.975 0.95 1 1 1 0.975 0.95 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let rises = vector(length(lens)) * 0
let falls = vector(length(lens)) * 0
let case = 0
while case lt length(lens)
  let value = lens[case]
  alterparam len = $&value
  let value = fines[case]
  alterparam fine = $&value
  let value = thrs[case]
  alterparam thr = $&value
  let value = ons[case]
  alterparam on = $&value
  let value = supplys[case]
  alterparam supply = $&value
  * Period about 1.4 times the slowest corner's longest delay at that length
  let value = 3n + lens[case] * 1n
  if lens[case] gt 4
    let value = 7n + (lens[case] - 4) * 1n
  end
  alterparam tclk = $&value
  let stop = 1n + 2.1 * value
  reset
  tran 10p $&stop 0 20p
  let half = v(vdda)[0] / 2
  meas tran clk_first when v(clk)=$&half rise=1
  meas tran clk_second when v(clk)=$&half rise=2
  meas tran out_first when v(dl_out)=$&half rise=1
  meas tran out_second when v(dl_out)=$&half fall=1
  let rise_delay = out_first - clk_first
  let fall_delay = out_second - clk_second
  set rise_value = "$&rise_delay"
  set fall_value = "$&fall_delay"
  setplot const
  let rises[case] = $rise_value
  let falls[case] = $fall_value
  destroy all
  let case = case + 1
end

* SHORTEST AND LONGEST
* The shortest counts the slower launch and the longest the faster one.
let shortest_ns = 1e9 * (rises[0] + falls[0] + abs(rises[0] - falls[0])) / 2
let shortest_thr4_ns = 1e9 * (rises[1] + falls[1] + abs(rises[1] - falls[1])) / 2
let longest_ns = 1e9 * (rises[2] + falls[2] - abs(rises[2] - falls[2])) / 2
echo "shortest_ns = $&shortest_ns"
echo "shortest_thr4_ns = $&shortest_thr4_ns"
echo "longest_ns = $&longest_ns"

* FINE STEPS
* Steps into codes 1, 2, 3, 4, 8, 16, 32, 64, 96 and 128, each as a share of
* the delay below it, and the span from code 0 to 255, for each edge.
compose step_index values 1 2 3 4 6 8 10 12 14 16
foreach length 0 2 6 8
  let first = 3
  if $length eq 6
    let first = 21
  end
  if $length eq 0
    let first = 59
  end
  if $length eq 8
    let first = 77
  end
  let rise_steps = vector(length(step_index))
  let fall_steps = vector(length(step_index))
  let k = 0
  while k lt length(step_index)
    let upper = first + step_index[k]
    let rise_steps[k] = 100 * (rises[upper] / rises[upper - 1] - 1)
    let fall_steps[k] = 100 * (falls[upper] / falls[upper - 1] - 1)
    let k = k + 1
  end
  let rise_max = vecmax(rise_steps)
  let fall_max = vecmax(fall_steps)
  let rise_min = vecmin(rise_steps)
  let fall_min = vecmin(fall_steps)
  let step_max = (rise_max + fall_max + abs(rise_max - fall_max)) / 2
  let step_min = (rise_min + fall_min - abs(rise_min - fall_min)) / 2
  let monotonic = step_min gt 0
  let rise_span = 100 * (rises[first + 17] / rises[first] - 1)
  let fall_span = 100 * (falls[first + 17] / falls[first] - 1)
  let span = (rise_span + fall_span - abs(rise_span - fall_span)) / 2
  echo "step_max_pct_len$length = $&step_max"
  echo "step_min_pct_len$length = $&step_min"
  echo "step_rise_max_pct_len$length = $&rise_max"
  echo "step_rise_min_pct_len$length = $&rise_min"
  echo "step_fall_max_pct_len$length = $&fall_max"
  echo "step_fall_min_pct_len$length = $&fall_min"
  echo "monotonic_len$length = $&monotonic"
  let k = 0
  while k lt length(step_index)
    let code = fines[first + step_index[k]]
    let rise_step = rise_steps[k]
    let fall_step = fall_steps[k]
    echo "step_rise_pct_len{$length}_code$&code = $&rise_step"
    echo "step_fall_pct_len{$length}_code$&code = $&fall_step"
    let k = k + 1
  end
  echo "fine_span_pct_len$length = $&span"
end

* THRESHOLD
* The share of a code is the slowing it gives with thr_on high, and the trip
* estimate is the droop at which the supply slows the line by the same share,
* on the straight line through the 2.5% and 5% droop cases. The spreads are
* the largest change over the fine range, in points, of either edge.
foreach length 0 4
  let base = 39
  if $length eq 4
    let base = 49
  end
  let shares = vector(16)
  let trips = vector(16)
  let k = 0
  while k lt 2
    let first = base + 5 * k
    let slot = 8 * k
    let shares[slot] = 100 * (rises[first + 1] / rises[first] - 1)
    let shares[slot + 1] = 100 * (falls[first + 1] / falls[first] - 1)
    let shares[slot + 2] = 100 * (rises[first + 2] / rises[first] - 1)
    let shares[slot + 3] = 100 * (falls[first + 2] / falls[first] - 1)
    let shares[slot + 4] = 100 * (rises[first + 3] / rises[first] - 1)
    let shares[slot + 5] = 100 * (falls[first + 3] / falls[first] - 1)
    let shares[slot + 6] = 100 * (rises[first + 4] / rises[first] - 1)
    let shares[slot + 7] = 100 * (falls[first + 4] / falls[first] - 1)
    let edge = 0
    while edge lt 2
      let droop2 = shares[slot + 4 + edge]
      let droop5 = shares[slot + 6 + edge]
      let trips[slot + edge] = 2.5 + 2.5 * (shares[slot + edge] - droop2) / (droop5 - droop2)
      let trips[slot + 2 + edge] = 2.5 + 2.5 * (shares[slot + 2 + edge] - droop2) / (droop5 - droop2)
      let edge = edge + 1
    end
    let k = k + 1
  end
  let value = shares[0]
  echo "thr2_share_rise_pct_len{$length}_fine16 = $&value"
  let value = shares[1]
  echo "thr2_share_fall_pct_len{$length}_fine16 = $&value"
  let value = shares[8]
  echo "thr2_share_rise_pct_len{$length}_fine240 = $&value"
  let value = shares[9]
  echo "thr2_share_fall_pct_len{$length}_fine240 = $&value"
  let value = shares[2]
  echo "thr4_share_rise_pct_len{$length}_fine16 = $&value"
  let value = shares[3]
  echo "thr4_share_fall_pct_len{$length}_fine16 = $&value"
  let value = shares[10]
  echo "thr4_share_rise_pct_len{$length}_fine240 = $&value"
  let value = shares[11]
  echo "thr4_share_fall_pct_len{$length}_fine240 = $&value"
  let value = shares[4]
  echo "droop2p5_share_rise_pct_len{$length}_fine16 = $&value"
  let value = shares[5]
  echo "droop2p5_share_fall_pct_len{$length}_fine16 = $&value"
  let value = shares[12]
  echo "droop2p5_share_rise_pct_len{$length}_fine240 = $&value"
  let value = shares[13]
  echo "droop2p5_share_fall_pct_len{$length}_fine240 = $&value"
  let value = trips[0]
  echo "trip2_rise_pct_len{$length}_fine16 = $&value"
  let value = trips[1]
  echo "trip2_fall_pct_len{$length}_fine16 = $&value"
  let value = trips[8]
  echo "trip2_rise_pct_len{$length}_fine240 = $&value"
  let value = trips[9]
  echo "trip2_fall_pct_len{$length}_fine240 = $&value"
  let value = trips[2]
  echo "trip4_rise_pct_len{$length}_fine16 = $&value"
  let value = trips[3]
  echo "trip4_fall_pct_len{$length}_fine16 = $&value"
  let value = trips[10]
  echo "trip4_rise_pct_len{$length}_fine240 = $&value"
  let value = trips[11]
  echo "trip4_fall_pct_len{$length}_fine240 = $&value"
  let spread2 = abs(shares[8] - shares[0])
  let other = abs(shares[9] - shares[1])
  let spread2 = (spread2 + other + abs(spread2 - other)) / 2
  let spread4 = abs(shares[10] - shares[2])
  let other = abs(shares[11] - shares[3])
  let spread4 = (spread4 + other + abs(spread4 - other)) / 2
  let trip_spread2 = abs(trips[8] - trips[0])
  let other = abs(trips[9] - trips[1])
  let trip_spread2 = (trip_spread2 + other + abs(trip_spread2 - other)) / 2
  let trip_spread4 = abs(trips[10] - trips[2])
  let other = abs(trips[11] - trips[3])
  let trip_spread4 = (trip_spread4 + other + abs(trip_spread4 - other)) / 2
  echo "thr2_share_spread_pt_len$length = $&spread2"
  echo "thr4_share_spread_pt_len$length = $&spread4"
  echo "trip2_spread_pt_len$length = $&trip_spread2"
  echo "trip4_spread_pt_len$length = $&trip_spread4"
end

* LOCK AND TRIP
* The line is locked as the DLL locks it, with its threshold in: the lowest
* length whose fine code 255 reads late, then the lowest fine code there that
* reads late, where a code reads late when either of two consecutive launches
* does. The threshold then goes out and vtile falls over 120 cycles, from 0.5%
* to 4% low for code 2 and from 2.5% to 6.9% low for code 4. The trip is the
* droop at the first late reading after the ramp starts, since late can
* flicker in the first cycle after power-up. seen_latch is 1 when seen was
* low before the ramp, low again two cycles after clear returned with late
* still high, and seen_lag is the time from late to seen.
let lock_period = 1.25n
alterparam tclk = $&lock_period
alterparam on = 1
alterparam supply = 1
alterparam ramp_stop = 1
let read_stop = 1n + 4 * lock_period
let read_first = 1n + 2.9 * lock_period
let read_second = 1n + 3.9 * lock_period
foreach code 2 4
  alterparam thr = $code
  alterparam on = 1
  alterparam supply = 1
  alterparam ramp_start = 100n
  alterparam ramp_end = 200n
  alterparam ramp_stop = 1
  let lock_length = -1
  let scan_length = 0
  while scan_length lt 9
    alterparam len = $&scan_length
    alterparam fine = 255
    reset
    tran 10p $&read_stop 0 20p
    meas tran late_first find v(late) at=$&read_first
    meas tran late_second find v(late) at=$&read_second
    let reads_late = late_first + late_second gt v(vdda)[0] / 2
    set reads = "$&reads_late"
    setplot const
    destroy all
    if $reads eq 1
      let lock_length = scan_length
      break
    end
    let scan_length = scan_length + 1
  end
  let lock_fine = -1
  let trip = -1
  let seen_lag = -1
  let seen_right = 0
  if lock_length ge 0
    let early_code = -1
    let late_code = 255
    while late_code - early_code gt 1
      let code_value = floor((early_code + late_code) / 2)
      alterparam fine = $&code_value
      reset
      tran 10p $&read_stop 0 20p
      meas tran late_first find v(late) at=$&read_first
      meas tran late_second find v(late) at=$&read_second
      let reads_late = late_first + late_second gt v(vdda)[0] / 2
      set reads = "$&reads_late"
      setplot const
      destroy all
      if $reads eq 1
        let late_code = code_value
      else
        let early_code = code_value
      end
    end
    let lock_fine = late_code
    alterparam fine = $&lock_fine
    alterparam on = 0
    let ramp_begin = 1n + 6 * lock_period
    let ramp_finish = ramp_begin + 120 * lock_period
    let ramp_from = 0.995
    let ramp_drop = 0.965
    if $code eq 4
      let ramp_from = 0.975
      let ramp_drop = 0.955
    end
    alterparam supply = $&ramp_from
    alterparam ramp_start = $&ramp_begin
    alterparam ramp_end = $&ramp_finish
    alterparam ramp_stop = $&ramp_drop
    let trip_stop = ramp_finish + 2 * lock_period
    reset
    tran 10p $&trip_stop 0 20p
    let half = v(vdda)[0] / 2
    meas tran trip_vtile find v(vtile) when v(late)=$&half rise=1 td=$&ramp_begin
    meas tran trip_time when v(late)=$&half rise=1 td=$&ramp_begin
    meas tran seen_time when v(seen)=$&half rise=1
    meas tran seen_cleared find v(seen) at=$&ramp_begin
    meas tran seen_end find v(seen) at=$&trip_stop
    meas tran late_end find v(late) at=$&trip_stop
    let trip_value = 100 * (1 - trip_vtile * ramp_from / v(vtile)[0])
    set trip_text = "$&trip_value"
    let seen_lag = 1e9 * (seen_time - trip_time)
    set seen_lag_text = "$&seen_lag"
    let seen_right = (seen_cleared lt half) * (seen_end lt half) * (late_end gt half)
    set seen_right_text = "$&seen_right"
    setplot const
    destroy all
    let trip = $trip_text
    let seen_lag = $seen_lag_text
    let seen_right = $seen_right_text
  end
  echo "lock_len_thr$code = $&lock_length"
  echo "lock_fine_thr$code = $&lock_fine"
  echo "trip_pct_thr$code = $&trip"
  echo "seen_lag_ns_thr$code = $&seen_lag"
  echo "seen_latch_thr$code = $&seen_right"
end
.endc
.end
