* Detector lines A and B with their sense amplifiers, under the DLLs co-simulated from the product's RTL
.param tclk=1.25n stop=300n max_step=25p clock_start=2.5n

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
* The droop of vtile in percent is a level, which the bench sets at each stop,
* plus an integrator that runs at the rate the bench sets, in percent a ph0
* cycle. A step of the level is smoothed over about 10 ps. vtile reaches the
* lines through the grid resistance into the tile's decoupling.
vdda vdda 0 {vdd}
vdroop droop 0 0
vrate rate 0 0
gramp 0 ramp rate 0 {1e-12/tclk}
cramp ramp 0 1p
rramp ramp 0 1e12
bdroop droop_set 0 v = v(droop) + v(ramp)
rdroop droop_set droop_smooth 1k
cdroop droop_smooth 0 10f
btile tile_source 0 v = {vtile} * (1 - 0.01 * v(droop_smooth))
rtile tile_source vtile 0.5
ctile vtile 0 20p

* PH0 THROUGH 50 OHM
* A code change moves no node of a settled line, so ph0 starts two periods
* after the first load.
vclock clock_source 0 pulse(0 {vdd} {clock_start} 60p 60p {tclk/2-60p} {tclk})
rclock clock_source ph0 50

* REFERENCE CLOCK
* Digital sources read the edges that the bench writes for the run: three
* before ph0 starts, to release the reset and load the first codes, then turns
* of ten reference cycles in five ph0 cycles. Each of the five grids starts its
* turns a ph0 cycle after the one before, and the bench selects one. The DLL
* takes nothing analog from the reference, and its edges as a voltage source
* put breakpoints into the lines' flight, which moved their delays by up to
* 5 ps from launch to launch.
vgrid0 grid0 0 {vdd}
vgrid1 grid1 0 0
vgrid2 grid2 0 0
vgrid3 grid3 0 0
vgrid4 grid4 0 0
areference0 [d_edges0] reference_edges0
areference1 [d_edges1] reference_edges1
areference2 [d_edges2] reference_edges2
areference3 [d_edges3] reference_edges3
areference4 [d_edges4] reference_edges4
agrids [grid0 grid1 grid2 grid3 grid4] [d_grid0 d_grid1 d_grid2 d_grid3 d_grid4] bridge_in
aselect0 [d_edges0 d_grid0] d_selected0 grid_select
aselect1 [d_edges1 d_grid1] d_selected1 grid_select
aselect2 [d_edges2 d_grid2] d_selected2 grid_select
aselect3 [d_edges3 d_grid3] d_selected3 grid_select
aselect4 [d_edges4 d_grid4] d_selected4 grid_select
areference [d_selected0 d_selected1 d_selected2 d_selected3 d_selected4] d_reference grid_merge
.model reference_edges0 d_source(input_file="$DETECTOR_WORK/reference0.txt")
.model reference_edges1 d_source(input_file="$DETECTOR_WORK/reference1.txt")
.model reference_edges2 d_source(input_file="$DETECTOR_WORK/reference2.txt")
.model reference_edges3 d_source(input_file="$DETECTOR_WORK/reference3.txt")
.model reference_edges4 d_source(input_file="$DETECTOR_WORK/reference4.txt")
.model grid_select d_and(rise_delay=1p fall_delay=1p)
.model grid_merge d_or(rise_delay=1p fall_delay=1p)

* LINES AND SENSE AMPLIFIERS
* Connected as in wale_top, the two launch flops forming a Johnson counter.
xline_a ph0 state_bar_b dl_out_a launch_a state_a state_bar_a len_a0 len_a1 len_a2 len_a3
+ fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7 thr0 thr1 thr2 thr_on_a vtile vdda 0 wale_dline
xline_b ph0 state_a dl_out_b launch_b state_b state_bar_b len_b0 len_b1 len_b2 len_b3
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 thr0 thr1 thr2 thr_on_b vtile vdda 0 wale_dline
xsense_a dl_out_a launch_a ph0 late_a seen_a clear_a vdda 0 wale_sapd
xsense_b dl_out_b launch_b ph0 late_b seen_b clear_b vdda 0 wale_sapd

* The launch flops' output node floats while ph0 is low, and the operating
* point left it near mid-rail, with every line node after it. Held low for the
* operating point, each line starts settled, and the first output edge of each
* line belongs to its first launch.
.ic v(xline_a.launch_int)=0 v(xline_b.launch_int)=0

* PICKER REQUEST GATE INPUTS, as its request NAND
XMPpick_a pick_a late_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNpick_a pick_a late_a pick_mid_a 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNpick_detect_a pick_mid_a vdda 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPpick_b pick_b late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNpick_b pick_b late_b pick_mid_b 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNpick_detect_b pick_mid_b vdda 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SYNCHRONIZER INPUT LOADS, a small flop's data input
XMPsync_a sync_a seen_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNsync_a sync_a seen_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPsync_b sync_b seen_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNsync_b sync_b seen_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BENCH INPUTS TO THE DLL
* Reset, track, load and the codes to load are set at the stops of the run.
vreset reset 0 0
vtrack track 0 0
vload load 0 0
vload_len_a0 load_len_a0 0 0
vload_len_a1 load_len_a1 0 0
vload_len_a2 load_len_a2 0 0
vload_len_a3 load_len_a3 0 0
vload_fine_a0 load_fine_a0 0 0
vload_fine_a1 load_fine_a1 0 0
vload_fine_a2 load_fine_a2 0 0
vload_fine_a3 load_fine_a3 0 0
vload_fine_a4 load_fine_a4 0 0
vload_fine_a5 load_fine_a5 0 0
vload_fine_a6 load_fine_a6 0 0
vload_fine_a7 load_fine_a7 0 0
vload_len_b0 load_len_b0 0 0
vload_len_b1 load_len_b1 0 0
vload_len_b2 load_len_b2 0 0
vload_len_b3 load_len_b3 0 0
vload_fine_b0 load_fine_b0 0 0
vload_fine_b1 load_fine_b1 0 0
vload_fine_b2 load_fine_b2 0 0
vload_fine_b3 load_fine_b3 0 0
vload_fine_b4 load_fine_b4 0 0
vload_fine_b5 load_fine_b5 0 0
vload_fine_b6 load_fine_b6 0 0
vload_fine_b7 load_fine_b7 0 0

* THRESHOLD CODE
* The DROOP register's flops, through a small cell's output resistance.
vthreshold0 threshold0 0 0
vthreshold1 threshold1 0 0
vthreshold2 threshold2 0 0
rthr0 threshold0 thr0 1k
rthr1 threshold1 thr1 1k
rthr2 threshold2 thr2 1k

* DLL
* The first node of each d_cosim vector is its top bit. The codes, threshold
* enables and clears reach the cells through 1 kohm, about a small logic
* cell's output resistance.
ainputs [load_fine_b7 load_fine_b6 load_fine_b5 load_fine_b4 load_fine_b3 load_fine_b2 load_fine_b1
+ load_fine_b0 load_len_b3 load_len_b2 load_len_b1 load_len_b0 load_fine_a7 load_fine_a6 load_fine_a5
+ load_fine_a4 load_fine_a3 load_fine_a2 load_fine_a1 load_fine_a0 load_len_a3 load_len_a2 load_len_a1
+ load_len_a0 load track seen_b seen_a reset]
+ [d_load_fine_b7 d_load_fine_b6 d_load_fine_b5 d_load_fine_b4 d_load_fine_b3 d_load_fine_b2
+ d_load_fine_b1 d_load_fine_b0 d_load_len_b3 d_load_len_b2 d_load_len_b1 d_load_len_b0 d_load_fine_a7
+ d_load_fine_a6 d_load_fine_a5 d_load_fine_a4 d_load_fine_a3 d_load_fine_a2 d_load_fine_a1
+ d_load_fine_a0 d_load_len_a3 d_load_len_a2 d_load_len_a1 d_load_len_a0 d_load d_track d_seen_b
+ d_seen_a d_reset] bridge_in
adetector [d_load_fine_b7 d_load_fine_b6 d_load_fine_b5 d_load_fine_b4 d_load_fine_b3 d_load_fine_b2
+ d_load_fine_b1 d_load_fine_b0 d_load_len_b3 d_load_len_b2 d_load_len_b1 d_load_len_b0 d_load_fine_a7
+ d_load_fine_a6 d_load_fine_a5 d_load_fine_a4 d_load_fine_a3 d_load_fine_a2 d_load_fine_a1
+ d_load_fine_a0 d_load_len_a3 d_load_len_a2 d_load_len_a1 d_load_len_a0 d_load d_track d_seen_b
+ d_seen_a d_reset d_reference]
+ [d_dll_lock d_detect_b d_detect_a d_clear_b d_clear_a d_thr_on_b d_thr_on_a d_fine_b7 d_fine_b6
+ d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_len_b3 d_len_b2 d_len_b1 d_len_b0
+ d_fine_a7 d_fine_a6 d_fine_a5 d_fine_a4 d_fine_a3 d_fine_a2 d_fine_a1 d_fine_a0 d_len_a3 d_len_a2
+ d_len_a1 d_len_a0] detector
aoutputs [d_dll_lock d_detect_b d_detect_a d_clear_b d_clear_a d_thr_on_b d_thr_on_a d_fine_b7 d_fine_b6
+ d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_len_b3 d_len_b2 d_len_b1 d_len_b0
+ d_fine_a7 d_fine_a6 d_fine_a5 d_fine_a4 d_fine_a3 d_fine_a2 d_fine_a1 d_fine_a0 d_len_a3 d_len_a2
+ d_len_a1 d_len_a0]
+ [dll_lock detect_b detect_a clear_drive_b clear_drive_a thr_on_drive_b thr_on_drive_a fine_drive_b7
+ fine_drive_b6 fine_drive_b5 fine_drive_b4 fine_drive_b3 fine_drive_b2 fine_drive_b1 fine_drive_b0
+ len_drive_b3 len_drive_b2 len_drive_b1 len_drive_b0 fine_drive_a7 fine_drive_a6 fine_drive_a5
+ fine_drive_a4 fine_drive_a3 fine_drive_a2 fine_drive_a1 fine_drive_a0 len_drive_a3 len_drive_a2
+ len_drive_a1 len_drive_a0] bridge_out
rclear_a clear_drive_a clear_a 1k
rclear_b clear_drive_b clear_b 1k
rthr_on_a thr_on_drive_a thr_on_a 1k
rthr_on_b thr_on_drive_b thr_on_b 1k
rlen_a0 len_drive_a0 len_a0 1k
rlen_a1 len_drive_a1 len_a1 1k
rlen_a2 len_drive_a2 len_a2 1k
rlen_a3 len_drive_a3 len_a3 1k
rfine_a0 fine_drive_a0 fine_a0 1k
rfine_a1 fine_drive_a1 fine_a1 1k
rfine_a2 fine_drive_a2 fine_a2 1k
rfine_a3 fine_drive_a3 fine_a3 1k
rfine_a4 fine_drive_a4 fine_a4 1k
rfine_a5 fine_drive_a5 fine_a5 1k
rfine_a6 fine_drive_a6 fine_a6 1k
rfine_a7 fine_drive_a7 fine_a7 1k
rlen_b0 len_drive_b0 len_b0 1k
rlen_b1 len_drive_b1 len_b1 1k
rlen_b2 len_drive_b2 len_b2 1k
rlen_b3 len_drive_b3 len_b3 1k
rfine_b0 fine_drive_b0 fine_b0 1k
rfine_b1 fine_drive_b1 fine_b1 1k
rfine_b2 fine_drive_b2 fine_b2 1k
rfine_b3 fine_drive_b3 fine_b3 1k
rfine_b4 fine_drive_b4 fine_b4 1k
rfine_b5 fine_drive_b5 fine_b5 1k
rfine_b6 fine_drive_b6 fine_b6 1k
rfine_b7 fine_drive_b7 fine_b7 1k

.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model detector d_cosim(simulation="$DETECTOR_LIBRARY" delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* ESTIMATED WIRE LOADS
* As in wale_top. The sense amplifiers carry their own wire to the logic.
cwire_ph0 ph0 0 20f               $ 100 um to divider, lines and picker
cwire_late_a late_a 0 6f          $ 30 um to the picker
cwire_late_b late_b 0 6f          $ 30 um to the picker
cwire_state_a state_a 0 4f        $ 20 um line A to line B
cwire_state_b state_bar_b 0 4f    $ 20 um line B to line A

.options method=trap bypass=1 xtrtol=7 klu
.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1
save v(ph0) v(vtile) v(ramp) v(xsense_a.clk_d) v(xsense_b.clk_d) v(dl_out_a) v(dl_out_b) v(launch_a) v(launch_b) v(late_a) v(late_b)
+ v(seen_a) v(seen_b) v(clear_a) v(clear_b) v(thr_on_a) v(thr_on_b) v(dll_lock)
+ v(len_a0) v(len_a1) v(len_a2) v(len_a3) v(fine_a0) v(fine_a1) v(fine_a2) v(fine_a3)
+ v(fine_a4) v(fine_a5) v(fine_a6) v(fine_a7) v(len_b0) v(len_b1) v(len_b2) v(len_b3)
+ v(fine_b0) v(fine_b1) v(fine_b2) v(fine_b3) v(fine_b4) v(fine_b5) v(fine_b6) v(fine_b7)
.endc
.end
