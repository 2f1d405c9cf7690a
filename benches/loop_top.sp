* WALE closed loop, whole transistor deck with the lock detector co-simulated
.param ratio=16 band=2 icp=4 len_a=1 fine_a=128 len_b=1 fine_b=128 thr=2 vpreset=0 preset=0 stretch=0
.param ref_delay=25n release=5n held=0
.param first_cycle=3 first_step=0 second_cycle=6 second_step=0 third_cycle=9 third_step=0
.param vctrl_start=0.9 c1_start=0.9 max_step=12.5p stop=100n
.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/blocks/wale_top.spice
.include clkbuf_16.spice

* SUPPLIES
vdda vdda 0 {vdd}
vtile vtile 0 {vtile}
vbuf vbuf 0 {vtile}

* REFERENCE
* Each source gives the pulses up to the next step and the last one the rest,
* so the reference steps in phase at three cycles with real edges throughout.
vref_first ref_first 0 pulse(0 {vdd} {ref_delay} 100p 100p {10n - 100p} 20n {first_cycle})
vref_second ref_second ref_first pulse(0 {vdd} {ref_delay + first_cycle * 20n + first_step} 100p 100p {10n - 100p} 20n
+ {second_cycle - first_cycle})
vref_third ref_third ref_second pulse(0 {vdd} {ref_delay + second_cycle * 20n + first_step + second_step} 100p 100p
+ {10n - 100p} 20n {third_cycle - second_cycle})
vref_rest refsource ref_third pulse(0 {vdd} {ref_delay + third_cycle * 20n + first_step + second_step + third_step}
+ 100p 100p {10n - 100p} 20n)
rref refsource ref 50

* RESET AND PUMP HOLD
* The closed runs keep the pump running from the operating point. Released
* from a hold, its replica amplifier rang for over 40 ns (tt), and the first
* event put some -5 fC on vctrl, which the loop took ten cycles to work off.
* The operating point leaves both PFD outputs high, and they reset within 1 ns.
vrst rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
vhold hold 0 {held * vdd}

* CONTROL CODES
vn0 n0 0 {vdd * bit(ratio, 0)}
vn1 n1 0 {vdd * bit(ratio, 1)}
vn2 n2 0 {vdd * bit(ratio, 2)}
vn3 n3 0 {vdd * bit(ratio, 3)}
vn4 n4 0 {vdd * bit(ratio, 4)}
vband0 band0 0 {vdd * bit(band, 0)}
vband1 band1 0 {vdd * bit(band, 1)}
vband2 band2 0 {vdd * bit(band, 2)}
vband3 band3 0 {vdd * bit(band, 3)}
vicp0 icp0 0 {vdd * bit(icp, 0)}
vicp1 icp1 0 {vdd * bit(icp, 1)}
vicp2 icp2 0 {vdd * bit(icp, 2)}
vicp3 icp3 0 {vdd * bit(icp, 3)}
vpreset preset 0 {vdd * preset}
vvpreset0 vpreset0 0 {vdd * bit(vpreset, 0)}
vvpreset1 vpreset1 0 {vdd * bit(vpreset, 1)}
vvpreset2 vpreset2 0 {vdd * bit(vpreset, 2)}
vvpreset3 vpreset3 0 {vdd * bit(vpreset, 3)}
vstretch_en stretch_en 0 {vdd * stretch}
vclk_en clk_en 0 {vdd}

* LINES
* Both lines sit near their lock with the threshold out and the picker's
* detection on. clear stays low, so seen_a and seen_b latch any late reading.
vdetect_a detect_a 0 {vdd}
vdetect_b detect_b 0 {vdd}
vclear_a clear_a 0 0
vclear_b clear_b 0 0
vlen_a0 len_a0 0 {vdd * bit(len_a, 0)}
vlen_a1 len_a1 0 {vdd * bit(len_a, 1)}
vlen_a2 len_a2 0 {vdd * bit(len_a, 2)}
vlen_a3 len_a3 0 {vdd * bit(len_a, 3)}
vlen_b0 len_b0 0 {vdd * bit(len_b, 0)}
vlen_b1 len_b1 0 {vdd * bit(len_b, 1)}
vlen_b2 len_b2 0 {vdd * bit(len_b, 2)}
vlen_b3 len_b3 0 {vdd * bit(len_b, 3)}
vfine_a0 fine_a0 0 {vdd * bit(fine_a, 0)}
vfine_a1 fine_a1 0 {vdd * bit(fine_a, 1)}
vfine_a2 fine_a2 0 {vdd * bit(fine_a, 2)}
vfine_a3 fine_a3 0 {vdd * bit(fine_a, 3)}
vfine_a4 fine_a4 0 {vdd * bit(fine_a, 4)}
vfine_a5 fine_a5 0 {vdd * bit(fine_a, 5)}
vfine_a6 fine_a6 0 {vdd * bit(fine_a, 6)}
vfine_a7 fine_a7 0 {vdd * bit(fine_a, 7)}
vfine_b0 fine_b0 0 {vdd * bit(fine_b, 0)}
vfine_b1 fine_b1 0 {vdd * bit(fine_b, 1)}
vfine_b2 fine_b2 0 {vdd * bit(fine_b, 2)}
vfine_b3 fine_b3 0 {vdd * bit(fine_b, 3)}
vfine_b4 fine_b4 0 {vdd * bit(fine_b, 4)}
vfine_b5 fine_b5 0 {vdd * bit(fine_b, 5)}
vfine_b6 fine_b6 0 {vdd * bit(fine_b, 6)}
vfine_b7 fine_b7 0 {vdd * bit(fine_b, 7)}
vthr0 thr0 0 {vdd * bit(thr, 0)}
vthr1 thr1 0 {vdd * bit(thr, 1)}
vthr2 thr2 0 {vdd * bit(thr, 2)}
vthr_on_a thr_on_a 0 0
vthr_on_b thr_on_b 0 0

* DEVICE
xtop ref clk_tile ref_clk fb_clk wide seen_a seen_b stretch
+ n0 n1 n2 n3 n4 band0 band1 band2 band3 icp0 icp1 icp2 icp3 hold preset vpreset0 vpreset1 vpreset2 vpreset3
+ rst_n stretch_en clk_en detect_a detect_b clear_a clear_b
+ len_a0 len_a1 len_a2 len_a3 fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7
+ len_b0 len_b1 len_b2 len_b3 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7
+ thr0 thr1 thr2 thr_on_a thr_on_b vdda 0 vtile wale_top

* TILE LOAD
xload clk_tile 0 0 vbuf vbuf tile_clock sky130_fd_sc_hd__clkbuf_16
cwire clk_tile 0 100f
ctree tile_clock 0 50f

* LOCK AND LOSS OF LOCK
* The first node of a d_cosim vector is the wrapper's top bit.
aadc [fb_clk wide rst_n ref_clk] [d_fb d_wide d_rst_n d_ref] bridge_in
acosim [d_fb d_wide d_rst_n d_ref] [d_lol d_lock] lock_detector
adac [d_lol d_lock] [lol lock] bridge_out
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model lock_detector d_cosim(simulation="$COSIM_LIBRARY" delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)

* START
* The ring starts from a split pair of taps near its trip point, as in the vco
* bench, because a start far from it leaves uneven phase steps for many cycles.
.ic v(xtop.vctrl)={vctrl_start} v(xtop.xlpf.c1top)={c1_start}
.ic v(xtop.xvco.tap0)={vdd / 2 - 0.1} v(xtop.xvco.tap5)={vdd / 2 + 0.1}

* Each line's launch node is dynamic while ph0 is low, so the operating point
* leaves it loosely defined. At ff_1v89_m40c both gmin steppings failed
* and source stepping took over three CPU minutes, against under one with the
* node set low.
.ic v(xtop.xline_a.launch_int)=0 v(xtop.xline_b.launch_int)=0

* The closed runs seed their operating point with the open-loop run's, which
* spares them the long gmin stepping of this deck.
.include operating_point.spice

* The XSPICE bridges pull trtol down to 1 unless xtrtol says otherwise, which
* doubles the time points for no gain in the analog accuracy.
.options method=trap klu xtrtol=7 vntol=1e-4 abstol=1e-10
.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1
save v(ref_clk) v(fb_clk) v(xtop.ph0) v(clk_tile) v(xtop.vctrl) v(xtop.xlpf.c1top) v(lock) v(lol) v(wide) i(vdda) i(vtile)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat v(ref_clk) v(fb_clk) v(xtop.ph0) v(clk_tile) v(xtop.vctrl) v(xtop.xlpf.c1top) v(lock) v(lol) v(wide) i(vdda) i(vtile)
.endc
.end
