wale_bias currents and start-up from a supply ramp
.param ramp_us=1

* RAMPED COPY
* Every node starts at 0 V with the supply, so the start-up circuit alone
* must bring the core to its working point.
vsupply vdda 0 pwl(0 0 {ramp_us*1e-6} {vdd})
vconsumer vddc 0 pwl(0 0 {ramp_us*1e-6} {vdd})
vmeascp vddc cpload 0
XMPCP ib_cp ib_cp cpload cpload sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as the wale_cp diode
vmeasvco vddc vcoload 0
XMPVCO ib_vco ib_vco vcoload vcoload sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the wale_vco input diode
xbias ib_cp ib_vco vdda 0 wale_bias

* OPERATING-POINT COPY
* The same circuit on a steady supply. Its operating point is seeded near the
* working point, so the reference stays the working point even for a core
* that has a second, low-current solution.
vsupplyop vddaop 0 {vdd}
vmeascpop vddaop cploadop 0
XMPCPOP ib_cp_op ib_cp_op cploadop cploadop sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
vmeasvcoop vddaop vcoloadop 0
XMPVCOOP ib_vco_op ib_vco_op vcoloadop vcoloadop sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasop ib_cp_op ib_vco_op vddaop 0 wale_bias
.nodeset v(xbiasop.nbias)=0.8 v(xbiasop.pgate)=0.9 v(xbiasop.start)=0

.options method=trap
.tran {max(2e-9, ramp_us*1e-9)} {ramp_us*1e-6 + 10u}

.control
set num_threads=1
run

* SETTLED CURRENTS
let settle_to = time[length(time) - 1]
let settle_from = settle_to - 1e-6
meas tran ib_cp_avg avg i(vmeascp) from=$&settle_from to=$&settle_to
meas tran ib_vco_avg avg i(vmeasvco) from=$&settle_from to=$&settle_to
meas tran ib_cp_op avg i(vmeascpop) from=$&settle_from to=$&settle_to
meas tran ib_vco_op avg i(vmeasvcoop) from=$&settle_from to=$&settle_to
meas tran supply_avg avg i(vsupply) from=$&settle_from to=$&settle_to
meas tran supply_voltage avg v(vdda) from=$&settle_from to=$&settle_to
let ib_cp_ua = ib_cp_avg * 1e6
let ib_vco_ua = ib_vco_avg * 1e6
let ib_cp_op_ua = ib_cp_op * 1e6
let ib_vco_op_ua = ib_vco_op * 1e6
let bias_core_power_uw = -supply_avg * supply_voltage * 1e6

* RAMP AGAINST OPERATING POINT
let cp_error = abs(ib_cp_avg / ib_cp_op - 1) * 100
let vco_error = abs(ib_vco_avg / ib_vco_op - 1) * 100
let start_error_pct = cp_error
if vco_error > cp_error
  let start_error_pct = vco_error
end

* START-UP TIME
* From the start of the ramp to 90% of the ramped copy's own settled current.
let threshold = 0.9 * ib_cp_avg
meas tran startup_time when i(vmeascp)=threshold rise=1
let startup_us = startup_time * 1e6

echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cp_op_ua = $&ib_cp_op_ua"
echo "ib_vco_op_ua = $&ib_vco_op_ua"
echo "start_error_pct = $&start_error_pct"
echo "bias_core_power_uw = $&bias_core_power_uw"
echo "startup_us = $&startup_us"
.endc
.end
