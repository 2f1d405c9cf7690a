* wale_lpf values and preset ladder, for the loop model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}

* FILTER
* A test current into vctrl, with the preset switch closed, gives the ladder's
* source resistance. An AC current with the switch open gives R, C1 and C2.
.include alone_filter.spice
ialone 0 alonectrl dc 0 ac 1 pulse(0 0 1 1n 1n 1 2)
* 1 Gohm gives the open node a DC path, 0.04% of C1's impedance at 10 kHz.
rdcpath alonectrl 0 1g
.ic v(alonectrl)=0.9 v(xalone.c1top)=0.9
vpresetalone presetalone 0 0
vcode0 alonecode0 0 0
vcode1 alonecode1 0 0
vcode2 alonecode2 0 0
vcode3 alonecode3 0 0

.options method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let level = v(vdda)
set supply = "$&level"

* FILTER IMPEDANCE
ac dec 10 10k 10g
wrdata filter_ac.txt v(alonectrl)

* PRESET TAPS
* Transients from mid rail, because operating points of the closed mux land on
* false solutions for some codes. Eight microseconds is about nine time
* constants of the ladder and C1.
alter vpresetalone dc = $supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11
  let b3 = floor($code / 8)
  let b2 = floor(($code - 8 * b3) / 4)
  let b1 = floor(($code - 8 * b3 - 4 * b2) / 2)
  let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
  let level0 = $supply * b0
  let level1 = $supply * b1
  let level2 = $supply * b2
  let level3 = $supply * b3
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  tran 10n 8u 0 20n uic
  let tap_v = v(alonectrl)[length(v(alonectrl)) - 1]
  echo "tap_{$code} = $&tap_v"
end

* LADDER SOURCE RESISTANCE AT THE MID TAP
* A 10 uA step into vctrl at 8 us, read just before 16 us at vctrl and at C1.
alter vcode0 dc = $supply
alter vcode1 dc = 0
alter vcode2 dc = $supply
alter vcode3 dc = 0
alter @ialone[pulse] = [ 0 10e-6 8e-6 1e-9 1e-9 1 2 ]
tran 10n 16u 0 20n uic
meas tran vctrl_open find v(alonectrl) at=7.99e-6
meas tran c1_open find v(xalone.c1top) at=7.99e-6
meas tran vctrl_end find v(alonectrl) at=15.99e-6
meas tran c1_end find v(xalone.c1top) at=15.99e-6
let vctrl_shift = vctrl_end - vctrl_open
let c1_shift = c1_end - c1_open
echo "preset_vctrl_shift = $&vctrl_shift"
echo "preset_c1_shift = $&c1_shift"
.endc
.end
