wale_lpf preset ladder, tap voltages and settling through the preset switch

.param code=5
.param vstart=1.4
.param tclose=10n
.param tstop=8u
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

* SUPPLIES
Vdda vdda 0 {vdd}
Vpump vddpump 0 {vdd}

* CODE AND PRESET DRIVES
Vcode0 code0source 0 {bit(code,0)}
Rcode0 code0source vpreset0 50
Vcode1 code1source 0 {bit(code,1)}
Rcode1 code1source vpreset1 50
Vcode2 code2source 0 {bit(code,2)}
Rcode2 code2source vpreset2 50
Vcode3 code3source 0 {bit(code,3)}
Rcode3 code3source vpreset3 50
Vpreset presetsource 0 pulse(0 {vdd} {tclose} 100p 100p 1 2)
Rpreset presetsource preset 50

* DEVICE UNDER TEST
xlpf vctrl preset vpreset0 vpreset1 vpreset2 vpreset3 vdda 0 wale_lpf

* LOADS
* The pump is held, so only its output switches, replica filter and dump buffer gates see vctrl.
xbias ibcp ibvco vddpump 0 wale_bias
XMVCO ibvco ibvco vddpump vddpump sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp 0 vddpump 0 vddpump ibcp vctrl 0 0 vddpump 0 vddpump vddpump 0 wale_cp
XMLOAD 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ V-to-I input gate

.ic v(vctrl)={vstart} v(xlpf.c1top)={vstart}
* A 1 Tohm shunt on every node keeps the ff_1v89_m40c operating points clear of an overflow in the poly resistor model. It adds at most 2 pA to any node.
.options method=trap rshunt=1e12
.tran 2n {tstop} 0 20n

.control
set num_threads=1
let worst_tap_mv = 0
let worst_vctrl_mv = 0
let worst_settle_us = 0
let code = 0
while code < 16

  * START FROM THE FAR END OF THE RANGE
  let ideal_fraction = (4 + code) / 18
  if code > 10
    let ideal_fraction = 14 / 18
  end
  let start = 1.4
  if code > 4
    let start = 0.4
  end
  alterparam code = $&code
  alterparam vstart = $&start
  reset
  run

  * TAP AND SETTLED VOLTAGES
  * Taps are fractions of vdda, so the error is taken against (4 + k)/18 of the supply.
  let supply = v(vdda)[0]
  let ideal = ideal_fraction * supply
  let tap_v = v(xlpf.tap)[0]
  let tap_error_mv = 1e3 * (tap_v - ideal)
  let ladder_ua = -1e6 * i(vdda)[0]
  meas tran vctrl_final find v(vctrl) at=7.9u
  meas tran c1_final find v(xlpf.c1top) at=7.9u
  let vctrl_error_mv = 1e3 * (vctrl_final - ideal)
  let c1_error_mv = 1e3 * (c1_final - ideal)
  meas tran vctrl_6us find v(vctrl) at=6.01u
  let vctrl_6us_error_mv = 1e3 * (vctrl_6us - ideal)

  * SETTLING TO 1 MV
  if start < tap_v
    let threshold = tap_v - 1m
  else
    let threshold = tap_v + 1m
  end
  meas tran settled when v(vctrl)=$&threshold cross=last
  let settle_us = 1e6 * (settled - 10n)

  echo "lpf_tap_v_code$&code = $&tap_v"
  echo "lpf_tap_error_mv_code$&code = $&tap_error_mv"
  echo "lpf_vctrl_error_mv_code$&code = $&vctrl_error_mv"
  echo "lpf_c1_error_mv_code$&code = $&c1_error_mv"
  echo "lpf_vctrl_6us_error_mv_code$&code = $&vctrl_6us_error_mv"
  echo "lpf_settle_us_code$&code = $&settle_us"
  if abs(tap_error_mv) > abs(worst_tap_mv)
    let worst_tap_mv = tap_error_mv
  end
  if abs(vctrl_6us_error_mv) > abs(worst_vctrl_mv)
    let worst_vctrl_mv = vctrl_6us_error_mv
  end
  if settle_us > worst_settle_us
    let worst_settle_us = settle_us
  end
  let code = code + 1
end

* WORST OVER CODES
echo "lpf_ladder_ua = $&ladder_ua"
echo "lpf_tap_error_worst_mv = $&worst_tap_mv"
echo "lpf_vctrl_6us_error_worst_mv = $&worst_vctrl_mv"
echo "lpf_settle_worst_us = $&worst_settle_us"
.endc
.end
