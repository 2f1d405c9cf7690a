wale_bias currents and start-up

* SUPPLY RAMP
vsupply vdda 0 pwl(0 0 1u {vdd})
vconsumer vddc 0 pwl(0 0 1u {vdd})

* CONSUMER DIODES
vmeascp vddc cpload 0
XMPCP ib_cp ib_cp cpload cpload sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as the wale_cp diode
vmeasvco vddc vcoload 0
XMPVCO ib_vco ib_vco vcoload vcoload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xbias ib_cp ib_vco vdda 0 wale_bias

.options method=trap
.tran 2n 4u

.control
set num_threads=1
run
meas tran ib_cp_avg avg i(vmeascp) from=3.5u to=4u
meas tran ib_vco_avg avg i(vmeasvco) from=3.5u to=4u
meas tran supply_avg avg i(vsupply) from=3.5u to=4u
meas tran supply_voltage avg v(vdda) from=3.5u to=4u
let ib_cp_ua = ib_cp_avg * 1e6
let ib_vco_ua = ib_vco_avg * 1e6
let bias_core_power_uw = -supply_avg * supply_voltage * 1e6
let threshold = 0.9 * ib_cp_avg
meas tran startup_time when i(vmeascp)=threshold rise=1
let startup_us = startup_time * 1e6
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "bias_core_power_uw = $&bias_core_power_uw"
echo "startup_us = $&startup_us"
.endc
.end
