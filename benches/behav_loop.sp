WALE behavioural closed loop
.param vdd=1.8 ref_delay=25n stop=2u max_step=25p
.param icp_up=42u icp_down=42u r1=12k c1=40p c2=0.8p reset_gate_delay=130p lock_window=1n
.param vctrl_preset=0.9 f0=800e6 kvco_rel=0.6 vmid=0.9
.param step_time=2u divider_delay=10p divider_start=8

* REFERENCE
* Corners at mid-edge make the threshold crossing a breakpoint, so the
* adc_bridge sees it within a picosecond rather than a whole step late.
Vref ref_source 0 pwl(0 0 50p {vdd/2} 100p {vdd} 10n {vdd} 10.05n {vdd/2} 10.1n 0 20n 0) r=0 td={ref_delay}
Rref ref_source ref 50
Cref ref 0 10f                                  $ reference buffer input, estimate
Aref [ref] [ref_digital] ref_bridge
.model ref_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* PFD
Aup_flop high ref_digital low reset up up_bar flop
Adn_flop high fb low reset dn dn_bar flop
Areset [up dn] reset reset_gate
Ahigh high tie_high
Alow low tie_low
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model reset_gate d_and(rise_delay={reset_gate_delay} fall_delay=10p)
.model tie_high d_pullup
.model tie_low d_pulldown

* LOCK WINDOW
Aeither [up dn] either either_gate
Awindow either either_late window_delay
Awide [either either_late] wide wide_gate
.model either_gate d_or(rise_delay=10p fall_delay=10p)
.model window_delay d_buffer(rise_delay={lock_window} fall_delay={lock_window})
.model wide_gate d_and(rise_delay=10p fall_delay=10p)

* CHARGE PUMP
Aswitch [up dn wide] [up_level dn_level wide_level] switch_bridge
.model switch_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
Bpump 0 vctrl I = {icp_up}*v(up_level) - {icp_down}*v(dn_level)

* LOOP FILTER
C2 vctrl 0 {c2}
R1 vctrl zero {r1}
C1 zero 0 {c1}
.ic v(vctrl)={vctrl_preset} v(zero)={vctrl_preset}

* OSCILLATOR
Nvco vctrl vco vco_model
.model vco_model wale_vco_behav f0={f0} kvco_rel={kvco_rel} vmid={vmid}
Avco [vco] [vco_digital] vco_bridge
.model vco_bridge adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

* DIVIDER
Vratio ratio_level 0 pwl(0 0 {step_time} 0 {step_time + 10p} 1)
Aratio [ratio_level] [ratio_select] ratio_bridge
.model ratio_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
Adivider [ratio_select] vco_digital low [fb] divider
.model divider d_state(clk_delay={divider_delay} reset_delay=10p state_file="divider.states" reset_state={divider_start})

.options method=trap
.tran 10p {stop} 0 {max_step}
.control
set num_threads=1
pre_osdi $ROOT/build/va/wale_vco_behav.osdi
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waveforms.txt v(vco) v(vctrl) v(up_level) v(dn_level) v(wide_level) v(ref)
quit
.endc
.end
