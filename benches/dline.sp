* wale_dline delay against its codes, the tile supply and a reference line
.param tclk=12n len=0 fine=0 thr=0 trim=16 supply=1
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

* SUPPLIES
vdda vdda 0 {vdd}
vtile tilesource 0 {vtile*supply}
rtile tilesource vtile 0.5
ctile vtile 0 20p

* PH0 THROUGH 50 OHM
* The period is longer than any delay, so the k-th output edge belongs to the
* k-th launch.
vclk clksource 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk clksource clk 50

* CODES
vlen0 len0 0 {bit(len,0)}
vlen1 len1 0 {bit(len,1)}
vlen2 len2 0 {bit(len,2)}
vlen3 len3 0 {bit(len,3)}
vfine0 fine0 0 {bit(fine,0)}
vfine1 fine1 0 {bit(fine,1)}
vfine2 fine2 0 {bit(fine,2)}
vfine3 fine3 0 {bit(fine,3)}
vfine4 fine4 0 {bit(fine,4)}
vfine5 fine5 0 {bit(fine,5)}
vfine6 fine6 0 {bit(fine,6)}
vfine7 fine7 0 {bit(fine,7)}
vthr0 thr0 0 {bit(thr,0)}
vthr1 thr1 0 {bit(thr,1)}
vthr2 thr2 0 {bit(thr,2)}
vtrim0 trim0 0 {bit(trim,0)}
vtrim1 trim1 0 {bit(trim,1)}
vtrim2 trim2 0 {bit(trim,2)}
vtrim3 trim3 0 {bit(trim,3)}
vtrim4 trim4 0 {bit(trim,4)}

* LINE PAIR AND SENSE AMPLIFIERS
* Joined as in wale_top. The line under test takes the threshold and trim codes
* of the run, and the reference line sits at threshold 0 and mid trim.
xline clk dl_out launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 trim0 trim1 trim2 trim3 trim4 vtile vdda 0 wale_dline
xref clk ref_out ref_launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ 0 0 0 0 0 0 0 vdda vtile vdda 0 wale_dline
xpd dl_out launch clk late vdda 0 wale_sapd
xref_pd ref_out ref_launch clk ref_late vdda 0 wale_sapd
XMPsync sync late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNsync sync late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPref_sync ref_sync ref_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNref_sync ref_sync ref_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ic v(xline.launch_int)=0 v(xref.launch_int)=0
.options method=trap bypass=1
.save v(clk) v(dl_out) v(ref_out) v(vdda)

.control
set num_threads=1

* SHORTEST AND LONGEST CODES
alterparam len=0
alterparam fine=0
reset
tran 10p 26n 0 20p

* Edges are timed at half of the corner's supply. The level is kept as a
* shell variable, because each run starts a new plot.
let half = v(vdda)[0] / 2
set level = "$&half"
meas tran clk_first when v(clk)=$level rise=1
meas tran clk_second when v(clk)=$level rise=2
meas tran out_first when v(dl_out)=$level cross=1
meas tran out_second when v(dl_out)=$level cross=2
let shortest_ns = 1e9 * max(out_first - clk_first, out_second - clk_second)
echo "shortest_ns = $&shortest_ns"

alterparam len=8
alterparam fine=255
reset
tran 10p 26n 0 20p
meas tran clk_first when v(clk)=$level rise=1
meas tran clk_second when v(clk)=$level rise=2
meas tran out_first when v(dl_out)=$level cross=1
meas tran out_second when v(dl_out)=$level cross=2
let longest_ns = 1e9 * min(out_first - clk_first, out_second - clk_second)
echo "longest_ns = $&longest_ns"

* STEPS AT LENGTH 4 AROUND MID SCALE
* Cases: 1 fine 127, 2 fine 128, 3 thr 2, 4 thr 4, 5 droop 2.5%, 6 droop 5%, 7 trim 31.
foreach case 1 2 3 4 5 6 7
  alterparam len=4
  alterparam fine=128
  alterparam thr=0
  alterparam trim=16
  alterparam supply=1
  if $case eq 1
    alterparam fine=127
  end
  if $case eq 3
    alterparam thr=2
  end
  if $case eq 4
    alterparam thr=4
  end
  if $case eq 5
    alterparam supply=0.975
  end
  if $case eq 6
    alterparam supply=0.95
  end
  if $case eq 7
    alterparam trim=31
  end
  reset
  tran 10p 26n 0 20p
  meas tran clk_first when v(clk)=$level rise=1
  meas tran clk_second when v(clk)=$level rise=2
  meas tran out_first when v(dl_out)=$level cross=1
  meas tran out_second when v(dl_out)=$level cross=2
  let delay = (out_first - clk_first + out_second - clk_second) / 2
  set delay$case = $&delay
end

* TRIM AGAINST THE REFERENCE LINE
* Fine 128 at lengths 0 to 4 and 6, trim 0, 15, 16 and 31. Each line counts its
* slower launch, as the DLL does. The balance code is where the line under test
* meets the reference, on the straight line through codes 0 and 31, and the
* carry is the step from 15 to 16 in trim steps.
alterparam fine=128
alterparam thr=0
alterparam supply=1
foreach length 0 1 2 3 4 6
  alterparam len=$length
  alterparam tclk=5n
  set stop = 10.5n
  if $length eq 6
    alterparam tclk=8n
    set stop = 16.5n
  end
  foreach code 0 15 16 31
    alterparam trim=$code
    reset
    tran 10p $stop 0 20p
    meas tran clk_first when v(clk)=$level rise=1
    meas tran clk_second when v(clk)=$level rise=2
    meas tran out_first when v(dl_out)=$level cross=1
    meas tran out_second when v(dl_out)=$level cross=2
    meas tran ref_first when v(ref_out)=$level cross=1
    meas tran ref_second when v(ref_out)=$level cross=2
    let reference = max(ref_first - clk_first, ref_second - clk_second)
    let offset = max(out_first - clk_first, out_second - clk_second) - reference
    set offset$code = $&offset
    set reference$code = $&reference
  end
  let lsb = ($offset31 - $offset0) / 31
  let balance = -$offset0 / lsb
  let carry = ($offset16 - $offset15) / lsb
  let lsb_pct = 100 * lsb / $reference16
  let offset_ps = 1e12 * $offset16
  echo "balance_len$length = $&balance"
  echo "trim_lsb_pct_len$length = $&lsb_pct"
  echo "carry_lsb_len$length = $&carry"
  echo "offset16_ps_len$length = $&offset_ps"
end

* RESULTS
* The delays are kept as control variables, because each run starts a new plot.
* Shares are in percent of the delay at length 4 and fine 128, and the supply
* sensitivity is the slowing over the droop, both in percent.
let fine_step_pct = 100 * ($delay2 / $delay1 - 1)
let thr2_share_pct = 100 * ($delay3 / $delay2 - 1)
let thr4_share_pct = 100 * ($delay4 / $delay2 - 1)
let sensitivity_2p5 = 100 * ($delay5 / $delay2 - 1) / 2.5
let sensitivity_5 = 100 * ($delay6 / $delay2 - 1) / 5
let trim_lsb_pct = 100 * ($delay7 / $delay2 - 1) / 15
let mid_ns = 1e9 * $delay2
echo "mid_ns = $&mid_ns"
echo "fine_step_pct = $&fine_step_pct"
echo "thr2_share_pct = $&thr2_share_pct"
echo "thr4_share_pct = $&thr4_share_pct"
echo "sensitivity_2p5 = $&sensitivity_2p5"
echo "sensitivity_5 = $&sensitivity_5"
echo "trim_lsb_pct = $&trim_lsb_pct"
.endc
.end
