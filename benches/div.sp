wale_div ratio sweep and ratio change

.param tclk=1.25n
.param tphase=1n
.param treset=5.37n
.param tstop=90n

* RATIO, THEN TWO LATER VALUES
.param ratio=16
.param ratio2=16
.param ratio3=16
.param tchange2=1
.param tchange3=2
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

* SUPPLY
Vdda vdda 0 {vdd}

* STIMULUS
Vph0 ph0source 0 pulse(0 {vdd} {tphase} 50p 50p {tclk/2-50p} {tclk})
Rph0 ph0source ph0 50
Vreset rst_n 0 pwl(0 0 {treset} 0 {treset+100p} {vdd})
Vn0 n0 0 pwl(0 {bit(ratio,0)} {tchange2} {bit(ratio,0)} {tchange2+100p} {bit(ratio2,0)}
+ {tchange3} {bit(ratio2,0)} {tchange3+100p} {bit(ratio3,0)})
Vn1 n1 0 pwl(0 {bit(ratio,1)} {tchange2} {bit(ratio,1)} {tchange2+100p} {bit(ratio2,1)}
+ {tchange3} {bit(ratio2,1)} {tchange3+100p} {bit(ratio3,1)})
Vn2 n2 0 pwl(0 {bit(ratio,2)} {tchange2} {bit(ratio,2)} {tchange2+100p} {bit(ratio2,2)}
+ {tchange3} {bit(ratio2,2)} {tchange3+100p} {bit(ratio3,2)})
Vn3 n3 0 pwl(0 {bit(ratio,3)} {tchange2} {bit(ratio,3)} {tchange2+100p} {bit(ratio2,3)}
+ {tchange3} {bit(ratio2,3)} {tchange3+100p} {bit(ratio3,3)})
Vn4 n4 0 pwl(0 {bit(ratio,4)} {tchange2} {bit(ratio,4)} {tchange2+100p} {bit(ratio2,4)}
+ {tchange3} {bit(ratio2,4)} {tchange3+100p} {bit(ratio3,4)})

* DEVICE UNDER TEST
Xdiv ph0 fb_clk n0 n1 n2 n3 n4 rst_n vdda 0 wale_div

* LOADS
* PFD input and the logic's feedback counter
Cfb fb_clk 0 30f

.options method=trap
.tran {tclk/50} {tstop}

.control
set num_threads=1
let periods = vector(2)
let periods[0] = 1.25n
let periods[1] = 0.9091n
let frequency_index = 0
while frequency_index < 2
  let period = periods[frequency_index]
  let frequency_mhz = floor(1e-6/period + 0.5)
  let ratio_value = 8
  while ratio_value < 17
    let stop = period*(4*ratio_value + 6)
    alterparam tclk = $&period
    alterparam ratio = $&ratio_value
    alterparam tstop = $&stop
    reset
    run
    set tag = "{$&frequency_mhz}mhz_n$&ratio_value"

    * FIRST EDGE AFTER RESET
    * ph0 crosses mid-rail at tphase + 25 ps + k tclk, rst_n at treset + 50 ps
    meas tran tfirst when v(fb_clk)=0.9 rise=1
    let first_edges = floor((tfirst - 1n)/period) - floor((5.42n - 1n)/period)

    * STEADY STATE
    meas tran tfb2 when v(fb_clk)=0.9 rise=2
    meas tran tfb3 when v(fb_clk)=0.9 rise=3
    meas tran high trig v(fb_clk) val=0.9 rise=3 targ v(fb_clk) val=0.9 fall=3
    let count = floor((tfb3 - tfb2)/period + 0.5)
    let delay_ps = 1e12*(tfb3 - 1n - 25p - period*floor((tfb3 - 1n - 25p)/period))
    let high_periods = high/period
    echo "count_$tag = $&count"
    echo "first_edges_$tag = $&first_edges"
    echo "fb_delay_ps_$tag = $&delay_ps"
    echo "fb_high_periods_$tag = $&high_periods"
    if ratio_value eq 16
      meas tran supply avg i(Vdda) from=tfb2 to=tfb3
      meas tran level avg v(vdda) from=tfb2 to=tfb3
      let power_mw = -1e3*supply*level
      echo "power_mw_$tag = $&power_mw"
    end
    let ratio_value = ratio_value + 1
  end
  let frequency_index = frequency_index + 1
end

* RATIO CHANGES AT 800 MHZ
* 15 to 16 flips every bit and lands next to a load, 16 to 8 lands mid-count
let period = 1.25n
alterparam tclk = $&period
alterparam ratio = 15
alterparam ratio2 = 16
alterparam ratio3 = 8
alterparam tchange2 = 61.3n
alterparam tchange3 = 150.2n
alterparam tstop = 300n
reset
run
let edge = 2
while edge < 16
  meas tran tstart when v(fb_clk)=0.9 rise=$&edge
  let next_edge = edge + 1
  meas tran tend when v(fb_clk)=0.9 rise=$&next_edge
  let count = floor((tend - tstart)/period + 0.5)
  let start_ns = tstart*1e9
  set index = $&edge
  echo "change_period_start_ns_$index = $&start_ns"
  echo "change_count_$index = $&count"
  let edge = edge + 1
end

* RATIO CHANGES ON THE FEEDBACK EDGE AT 800 MHZ
* The logic changes n just after a rising edge of fb_clk. Each change is swept from one period before
* that edge to two after it in quarter periods, and every fb_clk period from the edge before the
* change onwards must count the old or the new ratio, ending on the new one.

* Loop values live in the const plot, because every run starts a plot of its own.
setplot const
let period = 1.25n
let ratio_old = 0
let ratio_new = 0
let edge_time = 0
let step = 0
let bad = 0
let previous = 0
let edge = 0
alterparam tclk = $&period
alterparam tstop = 135n
let changes_from = vector(3)
let changes_to = vector(3)
let changes_from[0] = 12
let changes_to[0] = 16
let changes_from[1] = 16
let changes_to[1] = 11
let changes_from[2] = 15
let changes_to[2] = 16
let third_values = 0
let cases = 0
let change_index = 0
while change_index < 3
  let ratio_old = changes_from[change_index]
  let ratio_new = changes_to[change_index]
  alterparam ratio = $&ratio_old
  alterparam ratio2 = $&ratio_old
  alterparam ratio3 = $&ratio_old
  alterparam tchange2 = 1
  alterparam tchange3 = 2
  reset
  run
  meas tran tedge when v(fb_clk)=0.9 rise=3
  let edge_time = tedge
  let step = -4
  while step < 9
    * the PWL ramp is centred on the swept instant
    let change = edge_time + step*period/4 - 50p
    alterparam ratio2 = $&ratio_new
    alterparam ratio3 = $&ratio_new
    alterparam tchange2 = $&change
    reset
    run
    let previous = 0
    let edge = 2
    let bad = 0
    while edge < 6
      let next_edge = edge + 1
      meas tran tstart when v(fb_clk)=0.9 rise=$&edge
      meas tran tend when v(fb_clk)=0.9 rise=$&next_edge
      let count = floor((tend - tstart)/period + 0.5)
      if count ne ratio_old
        if count ne ratio_new
          let bad = bad + 1
        end
      end
      if previous eq ratio_new
        if count ne ratio_new
          let bad = bad + 1
        end
      end
      let previous = count
      let edge = edge + 1
    end
    if previous ne ratio_new
      let bad = bad + 1
    end
    * names count quarter periods early or late of the edge
    if step < 0
      let quarters = -step
      set tag = "{$&ratio_old}to{$&ratio_new}_early{$&quarters}"
    else
      set tag = "{$&ratio_old}to{$&ratio_new}_late{$&step}"
    end
    echo "edge_change_bad_periods_$tag = $&bad"
    let third_values = third_values + bad
    let cases = cases + 1
    let step = step + 1
  end
  let change_index = change_index + 1
end
echo "edge_change_cases = $&cases"
echo "edge_change_bad_periods = $&third_values"
.endc
.end
