wale_cp with wale_bias, static currents and static error charge, then into wale_lpf

* SUPPLIES
vsupply vdda 0 {vdd}
vsupplyfilter vddfilter 0 {vdd}
vconsumer vddc 0 {vdd}

* FORCED-OUTPUT PUMP
xbiasforced ibcpforced ibvcoforced vdda 0 wale_bias
XMVCOFORCED ibvcoforced ibvcoforced vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpforced upforced upbforced dnforced dnbforced ibcpforced forced icp0forced icp1forced icp2forced holdforced vdda 0 wale_cp
vforce forced 0 0.9

* FORCED-PUMP DRIVES
* Each drive is a DC level in series with a pulse, so the op points below can hold a switch on.
vupforcedlevel upforcedlevel 0 0
vupforced upforcedsource upforcedlevel pulse(0 {vdd} 10n 50p 50p 100p 20n)
rupforced upforcedsource upforced 50
vupbforcedlevel upbforcedlevel 0 {vdd}
vupbforced upbforcedsource upbforcedlevel pulse(0 {-vdd} 10n 50p 50p 100p 20n)
rupbforced upbforcedsource upbforced 50
vdnforcedlevel dnforcedlevel 0 0
vdnforced dnforcedsource dnforcedlevel pulse(0 {vdd} 10n 50p 50p 100p 20n)
rdnforced dnforcedsource dnforced 50
vdnbforcedlevel dnbforcedlevel 0 {vdd}
vdnbforced dnbforcedsource dnbforcedlevel pulse(0 {-vdd} 10n 50p 50p 100p 20n)
rdnbforced dnbforcedsource dnbforced 50
vicp0forced icp0forced 0 0
vicp1forced icp1forced 0 0
vicp2forced icp2forced 0 {vdd}
vholdforced holdforced 0 0

* PUMP INTO LOOP FILTER
xbiasfilter ibcpfilter ibvcofilter vddfilter 0 wale_bias
XMVCOFILTER ibvcofilter ibvcofilter vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vicp2filter icp2filter 0 {vdd}
xcpfilter upfilter upbfilter dnfilter dnbfilter ibcpfilter pumpout 0 0 icp2filter holdfilter vddfilter 0 wale_cp
vpumpout pumpout vctrl 0
xlpf vctrl preset 0 vddfilter vddfilter 0 vddfilter 0 wale_lpf
* preset to the 1.0 V tap (code 6) through the first 2 ns
vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
XMLOAD 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ V-to-I input gate

* LOOP-FILTER PUMP DRIVES
vupfilter upfiltersource 0 pulse(0 {vdd} 20n 50p 50p 950p 20n)
rupfilter upfiltersource upfilter 50
vupbfilter upbfiltersource 0 pulse({vdd} 0 20n 50p 50p 950p 20n)
rupbfilter upbfiltersource upbfilter 50
vdnfilter dnfiltersource 0 0
rdnfilter dnfiltersource dnfilter 50
vdnbfilter dnbfiltersource 0 {vdd}
rdnbfilter dnbfiltersource dnbfilter 50
vholdfilter holdfilter 0 pwl(0 0 230n 0 230.1n {vdd})

.options method=trap
.tran 10p 340n 0 10p

.control
set num_threads=1

* STATIC CURRENTS AT CODE 4
foreach level 0.4 0.9 1.4
  alter vforce dc = $level
  alter vupforcedlevel dc = 1.8
  alter vupbforcedlevel dc = 0
  op
  let up_ua = i(vforce) * 1e6
  set upvalue = "$&up_ua"
  alter vupforcedlevel dc = 0
  alter vupbforcedlevel dc = 1.8
  alter vdnforcedlevel dc = 1.8
  alter vdnbforcedlevel dc = 0
  op
  let down_ua = -i(vforce) * 1e6
  let up_ua = $upvalue
  alter vdnforcedlevel dc = 0
  alter vdnbforcedlevel dc = 1.8
  let mismatch_pct = 200 * (up_ua - down_ua) / (up_ua + down_ua)
  let millivolts = $level * 1000
  set tag = "$&millivolts"
  echo "cp_up_ua_$tag = $&up_ua"
  echo "cp_down_ua_$tag = $&down_ua"
  echo "cp_mismatch_pct_$tag = $&mismatch_pct"
end

* CURRENT CODE TABLE AT 0.9 V
alter vforce dc = 0.9
foreach code 0 1 2 3 4 5 6 7
  let msb = floor($code / 4)
  let middle = floor(($code - 4 * msb) / 2)
  let lsb = $code - 4 * msb - 2 * middle
  let level0 = 1.8 * lsb
  let level1 = 1.8 * middle
  let level2 = 1.8 * msb
  alter vicp0forced dc = $&level0
  alter vicp1forced dc = $&level1
  alter vicp2forced dc = $&level2
  alter vupforcedlevel dc = 1.8
  alter vupbforcedlevel dc = 0
  op
  let up_ua = i(vforce) * 1e6
  set upvalue = "$&up_ua"
  alter vupforcedlevel dc = 0
  alter vupbforcedlevel dc = 1.8
  alter vdnforcedlevel dc = 1.8
  alter vdnbforcedlevel dc = 0
  op
  let down_ua = -i(vforce) * 1e6
  let up_ua = $upvalue
  alter vdnforcedlevel dc = 0
  alter vdnbforcedlevel dc = 1.8
  echo "cp_up_ua_code$code = $&up_ua"
  echo "cp_down_ua_code$code = $&down_ua"
end
alter vicp0forced dc = 0
alter vicp1forced dc = 0
alter vicp2forced dc = 1.8

* TRANSIENT
run

* power of bias and pump while switching as in lock
meas tran supply_current avg i(vsupply) from=145n to=205n
let bias_cp_power_uw = -supply_current * v(vdda)[0] * 1e6
echo "bias_cp_power_uw = $&bias_cp_power_uw"

* step response to 1 ns up pulses every 20 ns
meas tran pulse_charge integ i(vpumpout) from=19n to=39n
let up_pulse_fc = pulse_charge * 1e15
echo "cp_up_pulse_fc = $&up_pulse_fc"
meas tran vctrl_start find v(vctrl) at=19.9n
meas tran vctrl_peak max v(vctrl) from=19n to=39n
meas tran vctrl_settled find v(vctrl) at=339n
let ripple_mv = (vctrl_peak - vctrl_start) * 1e3
echo "vctrl_pulse_peak_mv = $&ripple_mv"

* eleven pulses from 20 to 220 ns, then hold lets C2 and C1 settle to one voltage
let step_mv = (vctrl_settled - vctrl_start) / 11 * 1e3
echo "vctrl_step_per_pulse_mv = $&step_mv"

* hold keeps vctrl while up keeps pulsing
meas tran hold_charge integ i(vpumpout) from=239n to=339n
let hold_pulse_fc = hold_charge / 5 * 1e15
echo "cp_hold_pulse_fc = $&hold_pulse_fc"

* static error charge, 150 ps up and dn together, three cycles at each level
foreach level 0.4 0.9 1.4
  alter vforce dc = $level
  tran 5p 100n 0 5p
  meas tran error_charge integ i(vforce) from=40n to=100n
  let error_fc = error_charge / 3 * 1e15
  let millivolts = $level * 1000
  set tag = "$&millivolts"
  echo "cp_static_error_fc_$tag = $&error_fc"
end
.endc
.end
