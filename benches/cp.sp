wale_cp with wale_bias, static currents and static error charge, then into wale_lpf

* SUPPLIES
vsupply vdda 0 {vdd}
vsupplyfilter vddfilter 0 {vdd}
vconsumer vddc 0 {vdd}

* FORCED-OUTPUT PUMP
xbiasforced ibcpforced ibvcoforced vdda 0 wale_bias
XMVCOFORCED ibvcoforced ibvcoforced vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpforced upforced upbforced dnforced dnbforced ibcpforced forced icp0forced icp1forced icp2forced icp3forced holdforced vdda 0 wale_cp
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
vicp3forced icp3forced 0 0
vholdforced holdforced 0 0

* PUMP INTO LOOP FILTER
xbiasfilter ibcpfilter ibvcofilter vddfilter 0 wale_bias
XMVCOFILTER ibvcofilter ibvcofilter vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vicp2filter icp2filter 0 {vdd}
xcpfilter upfilter upbfilter dnfilter dnbfilter ibcpfilter pumpout 0 0 icp2filter 0 holdfilter vddfilter 0 wale_cp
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

* ONE-SIDED PULSE PUMP AT CODE 15
* A 1 ns pulse each way for reference, then a 20 ns up pulse at 60 ns and a 20 ns dn pulse at 150 ns, each followed by 1 ns pulses of both polarities.
vsupplyside vddside 0 {vdd}
xbiasside ibcpside ibvcoside vddside 0 wale_bias
XMVCOSIDE ibvcoside ibvcoside vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpside upside upbside dnside dnbside ibcpside forceside vddside vddside vddside vddside 0 vddside 0 wale_cp
vforceside forceside 0 0.9
vupside upsidesource 0 pwl(0 0 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0
+ 92n 0 92.05n {vdd} 93n {vdd} 93.05n 0 172n 0 172.05n {vdd} 173n {vdd} 173.05n 0)
rupside upsidesource upside 50
vupbside upbsidesource 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 21n 0 21.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd}
+ 92n {vdd} 92.05n 0 93n 0 93.05n {vdd} 172n {vdd} 172.05n 0 173n 0 173.05n {vdd})
rupbside upbsidesource upbside 50
vdnside dnsidesource 0 pwl(0 0 40n 0 40.05n {vdd} 41n {vdd} 41.05n 0 82n 0 82.05n {vdd} 83n {vdd} 83.05n 0
+ 150n 0 150.05n {vdd} 170n {vdd} 170.05n 0 182n 0 182.05n {vdd} 183n {vdd} 183.05n 0)
rdnside dnsidesource dnside 50
vdnbside dnbsidesource 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 41n 0 41.05n {vdd} 82n {vdd} 82.05n 0 83n 0 83.05n {vdd}
+ 150n {vdd} 150.05n 0 170n 0 170.05n {vdd} 182n {vdd} 182.05n 0 183n 0 183.05n {vdd})
rdnbside dnbsidesource dnbside 50

.options method=trap
.tran 10p 340n 0 10p

.control
set num_threads=1

* STATIC CURRENTS AT EVERY CODE
* Gate levels follow the corner's supply, read from a first operating point.
let supply = 0
let worst_mismatch_pct = 0
op
let supply = v(vdda)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code / 8)
  let bit2 = floor(($code - 8 * bit3) / 4)
  let bit1 = floor(($code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level0 = supply * bit0
  let level1 = supply * bit1
  let level2 = supply * bit2
  let level3 = supply * bit3
  alter vicp0forced dc = $&level0
  alter vicp1forced dc = $&level1
  alter vicp2forced dc = $&level2
  alter vicp3forced dc = $&level3
  foreach level 0.4 0.65 0.9 1.15 1.4
    alter vforce dc = $level
    alter vupforcedlevel dc = $&supply
    alter vupbforcedlevel dc = 0
    op
    let up_ua = i(vforce) * 1e6
    set upvalue = "$&up_ua"
    alter vupforcedlevel dc = 0
    alter vupbforcedlevel dc = $&supply
    alter vdnforcedlevel dc = $&supply
    alter vdnbforcedlevel dc = 0
    op
    let down_ua = -i(vforce) * 1e6
    let up_ua = $upvalue
    alter vdnforcedlevel dc = 0
    alter vdnbforcedlevel dc = $&supply
    let mismatch_pct = 200 * (up_ua - down_ua) / (up_ua + down_ua)
    if abs(mismatch_pct) > abs(worst_mismatch_pct)
      let worst_mismatch_pct = mismatch_pct
    end
    let millivolts = $level * 1000
    set tag = "code{$code}_$&millivolts"
    echo "cp_up_ua_$tag = $&up_ua"
    echo "cp_down_ua_$tag = $&down_ua"
    echo "cp_mismatch_pct_$tag = $&mismatch_pct"
  end
end
echo "cp_mismatch_worst_pct = $&worst_mismatch_pct"
alter vicp0forced dc = 0
alter vicp1forced dc = 0
alter vicp2forced dc = $&supply
alter vicp3forced dc = 0
alter vforce dc = 0.9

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

* ONE-SIDED PULSES
* Each 1 ns pulse after a long one is compared with the same pulse before it, and the dump node is watched from the long pulse to the next pulse.
setplot const
let worst_excursion_mv = 0
let worst_glitch_fc = 0
let reference_fc = 1
foreach level 0.4 0.9 1.4
  alter vforceside dc = $level
  tran 10p 200n 0 50p
  let dump_offset = v(xcpside.dump) - $level
  meas tran reference_up integ i(vforceside) from=19n to=29n
  meas tran reference_dn integ i(vforceside) from=39n to=49n
  meas tran after_up_dn integ i(vforceside) from=81n to=91n
  meas tran after_up_up integ i(vforceside) from=91n to=101n
  meas tran after_dn_up integ i(vforceside) from=171n to=181n
  meas tran after_dn_dn integ i(vforceside) from=181n to=191n
  meas tran dump_high_up max dump_offset from=59n to=82n
  meas tran dump_low_up min dump_offset from=59n to=82n
  meas tran dump_high_dn max dump_offset from=149n to=172n
  meas tran dump_low_dn min dump_offset from=149n to=172n
  let excursions = vector(4)
  let excursions[0] = abs(dump_high_up)
  let excursions[1] = abs(dump_low_up)
  let excursions[2] = abs(dump_high_dn)
  let excursions[3] = abs(dump_low_dn)
  let excursion_up_mv = 1e3 * vecmax(excursions[0,1])
  let excursion_dn_mv = 1e3 * vecmax(excursions[2,3])
  let glitch_up_dn_fc = 1e15 * (after_up_dn - reference_dn)
  let glitch_up_up_fc = 1e15 * (after_up_up - reference_up)
  let glitch_dn_up_fc = 1e15 * (after_dn_up - reference_up)
  let glitch_dn_dn_fc = 1e15 * (after_dn_dn - reference_dn)
  let reference_fc = 1e15 * reference_up
  let millivolts = $level * 1000
  set tag = "$&millivolts"
  echo "cp_side_pulse_fc_$tag = $&reference_fc"
  echo "cp_dump_excursion_mv_up_$tag = $&excursion_up_mv"
  echo "cp_dump_excursion_mv_dn_$tag = $&excursion_dn_mv"
  echo "cp_glitch_fc_dn_after_up_$tag = $&glitch_up_dn_fc"
  echo "cp_glitch_fc_up_after_up_$tag = $&glitch_up_up_fc"
  echo "cp_glitch_fc_up_after_dn_$tag = $&glitch_dn_up_fc"
  echo "cp_glitch_fc_dn_after_dn_$tag = $&glitch_dn_dn_fc"
  let glitches = vector(4)
  let glitches[0] = abs(glitch_up_dn_fc)
  let glitches[1] = abs(glitch_up_up_fc)
  let glitches[2] = abs(glitch_dn_up_fc)
  let glitches[3] = abs(glitch_dn_dn_fc)
  if 1e3 * vecmax(excursions) > worst_excursion_mv
    let worst_excursion_mv = 1e3 * vecmax(excursions)
  end
  if vecmax(glitches) > worst_glitch_fc
    let worst_glitch_fc = vecmax(glitches)
  end
end
let worst_glitch_pct = 100 * worst_glitch_fc / reference_fc
echo "cp_dump_excursion_worst_mv = $&worst_excursion_mv"
echo "cp_glitch_worst_fc = $&worst_glitch_fc"
echo "cp_glitch_worst_pct = $&worst_glitch_pct"
.endc
.end
