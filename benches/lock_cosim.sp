Lock detector co-simulated through d_cosim

* Run by signoff, which puts the project root in for $ROOT, after make cosim.
* Lock should rise with the reference edge at 1.16 us and fall with the one at
* 1.56 us, where lol rises, less than 0.1 ns late in each case.

* REFERENCE AND RESET
Vref ref_source 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
Rref ref_source ref 50
Vreset reset_source 0 PWL(0 0 25n 0 25.1n {vdd})
Rreset reset_source rst_n 50

* FEEDBACK
* In lock the divider output follows the reference by a few hundred ps.
Vfb fb_source 0 PULSE(0 {vdd} 0.3n 100p 100p 9.9n 20n)
Rfb fb_source fb_clk 50

* LOCK WINDOW
* Each wide level stands for one PFD cycle, from 1.5 ns after its reference
* edge to 1.5 ns after the next. Cycles 0 to 9 are wide, 25 breaks the quiet
* run, 70 to 72 are too few to clear lock, and 74 to 77 clear it.
Vwide wide_source 0 PWL(0 {vdd} 201.5n {vdd} 201.6n 0
+ 501.5n 0 501.6n {vdd} 521.5n {vdd} 521.6n 0
+ 1401.5n 0 1401.6n {vdd} 1461.5n {vdd} 1461.6n 0
+ 1481.5n 0 1481.6n {vdd} 1561.5n {vdd} 1561.6n 0)
Rwide wide_source wide 50

* LOGIC
* d_cosim gives the first node of a list the top bit of the wrapper's vector,
* so the inputs are listed as {fb_clk, wide, rst_n, ref_clk} and the outputs as
* {lol, lock}.
Abridge_in [fb_clk wide rst_n ref] [fb_d wide_d rst_n_d ref_d] bridge_in
Adetector [fb_d wide_d rst_n_d ref_d] [lol_d lock_d] detector
Abridge_out [lol_d lock_d] [lol lock] bridge_out

.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model detector d_cosim (simulation="$ROOT/build/cosim/wale_lock_cosim.so" delay=10p)

.csparam half_vdd={vdd/2}
.options method=trap
.tran 0.4n 1.7u 0 0.4n

.control
set num_threads=1
run
meas tran lock_rise when v(lock)=$&half_vdd rise=1
meas tran lock_fall when v(lock)=$&half_vdd fall=1
meas tran lol_rise when v(lol)=$&half_vdd rise=1
let lock_rise_us = lock_rise * 1e6
let lock_fall_us = lock_fall * 1e6
let lol_rise_us = lol_rise * 1e6
echo "lock_rise_us = $&lock_rise_us"
echo "lock_fall_us = $&lock_fall_us"
echo "lol_rise_us = $&lol_rise_us"
.endc
.end
