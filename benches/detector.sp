* wale_dline pair and wale_sapd pair: DLL lock, trim and droop ramps in one transient
.param tclk=2.5n stop=400n droop30=0 setting_low=2 setting_high=4 ramp_rate=0.1 ramp_start=0.5
.csparam tclk={tclk}
.csparam run_stop={stop}
.csparam vtilenominal={vtile}
.csparam vddlevel={vdd}
.csparam droop30={droop30}
.csparam settinglow={setting_low}
.csparam settinghigh={setting_high}
.csparam ramprate={ramp_rate}
.csparam rampstart={ramp_start}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
* vtile comes from its own source through the grid resistance into the tile's
* decoupling, so a step of the source reaches the lines within a few picoseconds.
vdda vdda 0 {vdd}
vtile tilesource 0 {vtile}
rtile tilesource vtile 0.5
ctile vtile 0 20p

* PH0 THROUGH 50 OHM
vclk clksource 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk clksource clk 50

* CODES
* The control section sets every code source. They come through 1 kohm, about
* a small logic cell's output resistance.
vlen0 len0source 0 0
vlen1 len1source 0 0
vlen2 len2source 0 0
vlen3 len3source 0 {vdd}
rlen0 len0source len0 1k
rlen1 len1source len1 1k
rlen2 len2source len2 1k
rlen3 len3source len3 1k
vfine0 fine0source 0 {vdd}
vfine1 fine1source 0 {vdd}
vfine2 fine2source 0 {vdd}
vfine3 fine3source 0 {vdd}
vfine4 fine4source 0 {vdd}
vfine5 fine5source 0 {vdd}
vfine6 fine6source 0 {vdd}
vfine7 fine7source 0 {vdd}
rfine0 fine0source fine0 1k
rfine1 fine1source fine1 1k
rfine2 fine2source fine2 1k
rfine3 fine3source fine3 1k
rfine4 fine4source fine4 1k
rfine5 fine5source fine5 1k
rfine6 fine6source fine6 1k
rfine7 fine7source fine7 1k
vthr0 thr0source 0 0
vthr1 thr1source 0 0
vthr2 thr2source 0 0
rthr0 thr0source thr0 1k
rthr1 thr1source thr1 1k
rthr2 thr2source thr2 1k
vtrim0 trim0source 0 0
vtrim1 trim1source 0 0
vtrim2 trim2source 0 0
vtrim3 trim3source 0 0
vtrim4 trim4source 0 {vdd}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k
rtrim4 trim4source trim4 1k

* LINES AND SENSE AMPLIFIERS
* Connected as in wale_top: the reference line carries the threshold code with
* its trim at mid scale, the detect line has the threshold off and is trimmed.
xref clk ref_out ref_launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 0 0 0 0 vdda vtile vdda 0 wale_dline
xdet clk det_out det_launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ 0 0 0 trim0 trim1 trim2 trim3 trim4 vtile vdda 0 wale_dline
xref_pd ref_out ref_launch clk ref_late vdda 0 wale_sapd
xdet_pd det_out det_launch clk det_late vdda 0 wale_sapd

* SYNCHRONIZER INPUT LOADS
XMPref_sync ref_sync ref_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNref_sync ref_sync ref_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPdet_sync det_sync det_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNdet_sync det_sync det_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire_ref_late ref_late 0 6f
cwire_det_late det_late 0 6f

.ic v(xref.launch_int)=0 v(xdet.launch_int)=0
.options method=trap bypass=1
.save v(clk) v(vtile) v(ref_out) v(det_out) v(ref_launch) v(det_launch) v(ref_late) v(det_late)

.control
set num_threads=1

* STATE
* The loop stops once a cycle, 0.9 of a period after each ph0 edge, reads both
* sense amplifiers and sets the codes for the next launch. A decision waits one
* cycle for the codes to settle and then reads two launches, one of each edge,
* and counts as late when either is late. The first ramp at each threshold
* starts at half its setting, and the next two start just below the trip that
* the one before found.
let period = tclk
let vnominal = vtilenominal
let level = vddlevel / 2
let cycle = 0
let phase = 0
let settle = 0
let len = 8
let fine = 255
let thr = 0
let trim = 16
let droop = 0
let late_ref = 0
let late_det = 0
let seen_ref = 0
let seen_det = 0
let early_seen = 0
let probe = 0
let bit = 0
let base = 0
let locked = 0
let span = 0
let ramp = 0
let setting = 0
let last_trip = 0
let hopped = 0
let dirty = 1
let finished = 0
let last_vlen0 = 0
let last_vlen1 = 0
let last_vlen2 = 0
let last_vlen3 = vddlevel
let last_vfine0 = vddlevel
let last_vfine1 = vddlevel
let last_vfine2 = vddlevel
let last_vfine3 = vddlevel
let last_vfine4 = vddlevel
let last_vfine5 = vddlevel
let last_vfine6 = vddlevel
let last_vfine7 = vddlevel
let last_vthr0 = 0
let last_vthr1 = 0
let last_vthr2 = 0
let last_vtrim0 = 0
let last_vtrim1 = 0
let last_vtrim2 = 0
let last_vtrim3 = 0
let last_vtrim4 = vddlevel
let last_vtile = vnominal

* Phase numbers: 0 first launch at the longest code, 1 shortest code,
* 2 length search, 3 fine search, 4 trim search, 5 threshold set, 6 relock,
* 7 ramp set-up, 8 ramp, 9 ramp recovery, 10 large droop. The length search
* runs at the top fine code, so the lock lands in the upper part of the fine
* range and leaves room below it for the threshold loads. The shortest code
* counts as the early reading that len 0 needs.
stop when time > 1n
tran 10p $&run_stop 0 25p

* The first launch at the longest code must reach the output before the codes change.
let settle = floor(12n / period) + 2

dowhile finished eq 0
  * Cycles that only wait are run through without a stop.
  let step = 1
  if settle gt 2
    let step = settle - 1
    let settle = 2
  end
  let cycle = cycle + step
  let stop_at = 1n + cycle * period - 0.1 * period
  delete all
  stop when time > $&stop_at
  resume
  let last = length(time) - 1
  let late_ref = v(ref_late)[last] gt level
  let late_det = v(det_late)[last] gt level
  if settle gt 0
    let settle = settle - 1
    if settle lt 2
      let seen_ref = seen_ref + late_ref
      let seen_det = seen_det + late_det
    end
  end
  if settle eq 0
    if phase eq 0
      echo "mark longest $&stop_at"
      let len = 0
      let fine = 0
      let phase = 1
      let settle = 3
    else
      if phase eq 1
        echo "mark shortest $&stop_at"
        let early_seen = 0
        if seen_ref eq 0
          let early_seen = 1
        end
        let fine = 255
        let phase = 2
        let settle = 3
      else
        if phase eq 2
          if seen_ref gt 0
            if early_seen eq 1
              echo "length $&len"
              let phase = 3
              let bit = 128
              let base = 0
              let probe = 128
              let fine = 128
            else
              let len = len + 1
            end
          else
            let early_seen = 1
            let len = len + 1
          end
          if len gt 8
            echo "fail no length reads late after early"
            let finished = 1
          end
          let settle = 3
        else
          if phase eq 3
            if seen_ref eq 0
              let base = probe
            end
            let bit = floor(bit / 2)
            if bit lt 1
              let locked = base + 1
              echo "fine $&locked"
              if locked gt 255
                echo "fail fine code out of range"
                let finished = 1
              end
              let fine = locked
              let phase = 4
              let bit = 16
              let base = 0
              let probe = 16
              let trim = 16
            else
              let probe = base + bit
              let fine = probe
            end
            let settle = 3
          else
            if phase eq 4
              if seen_det eq 0
                let base = probe
              end
              let bit = floor(bit / 2)
              if bit lt 1
                let trim = base + 1
                if trim gt 31
                  let trim = 31
                end
                echo "trim $&trim"
                let phase = 5
              else
                let probe = base + bit
                let trim = probe
              end
              let settle = 3
            else
              if phase eq 5
                if ramp eq 0
                  let setting = settinglow
                else
                  let setting = settinghigh
                end
                let thr = setting
                let hopped = 0
                let base = locked - 64
                if base lt 0
                  let base = 0
                end
                let bit = 32
                let probe = base + 32
                let fine = probe
                let phase = 6
                let settle = 3
              else
                if phase eq 6
                  if seen_ref eq 0
                    let base = probe
                  end
                  let bit = floor(bit / 2)
                  if bit lt 1
                    let locked = base + 1
                    if locked lt 2
                      * The fine code ran out below, so the DLL moves to the
                      * next shorter length and searches the whole fine range.
                      if hopped eq 0
                        if len gt 0
                          let len = len - 1
                          let hopped = 1
                          let base = 0
                          let bit = 128
                          let probe = 128
                          let fine = 128
                          echo "hop thr $&thr length $&len"
                        else
                          echo "fail fine code ran out at len 0"
                          let finished = 1
                        end
                      else
                        echo "fail fine code ran out after a length hop"
                        let finished = 1
                      end
                    else
                      echo "relock thr $&thr fine $&locked"
                      let span = -1
                      let phase = 7
                    end
                  else
                    let probe = base + bit
                    let fine = probe
                  end
                  let settle = 3
                else
                  if phase eq 7
                    let fine = locked + span
                    let droop = setting * 1.25 * rampstart
                    if span gt -1
                      let droop = last_trip - 0.8
                    end
                    if droop lt 0
                      let droop = 0
                    end
                    echo "ramp thr $&thr fine $&fine start $&stop_at droop $&droop"
                    let phase = 8
                    let settle = 2
                  else
                    if phase eq 8
                      if late_det eq 1
                        echo "ramp end $&stop_at"
                        let last_trip = droop
                        let droop = 0
                        let phase = 9
                        let settle = 2
                      else
                        let droop = droop + ramprate
                        if droop gt setting * 1.25 + 3
                          echo "fail no trip by $&droop percent"
                          let finished = 1
                        end
                      end
                    else
                      if phase eq 9
                        let span = span + 1
                        if span lt 2
                          let phase = 7
                        else
                          let ramp = ramp + 1
                          if ramp lt 2
                            let phase = 5
                          else
                            if droop30 eq 1
                              let fine = locked
                              let phase = 10
                              let droop = 30
                              let settle = 3
                              echo "droop30 start $&stop_at"
                            else
                              let finished = 1
                            end
                          end
                        end
                      else
                        if phase eq 10
                          echo "droop30 ref $&seen_ref det $&seen_det"
                          let droop = 0
                          let finished = 1
                        end
                      end
                    end
                  end
                end
              end
            end
          end
        end
      end
    end
    let seen_ref = 0
    let seen_det = 0
    let dirty = 1
  end
  if phase eq 8
    let dirty = 1
  end

  if dirty eq 1
    * Only a source whose value changes is altered, because every alter
    * sets the whole circuit up again.
    let value = vddlevel * (floor(len / 1) - 2 * floor(len / 2))
    if value ne last_vlen0
      alter vlen0 dc = $&value
      let last_vlen0 = value
    end
    let value = vddlevel * (floor(len / 2) - 2 * floor(len / 4))
    if value ne last_vlen1
      alter vlen1 dc = $&value
      let last_vlen1 = value
    end
    let value = vddlevel * (floor(len / 4) - 2 * floor(len / 8))
    if value ne last_vlen2
      alter vlen2 dc = $&value
      let last_vlen2 = value
    end
    let value = vddlevel * (floor(len / 8) - 2 * floor(len / 16))
    if value ne last_vlen3
      alter vlen3 dc = $&value
      let last_vlen3 = value
    end
    let value = vddlevel * (floor(fine / 1) - 2 * floor(fine / 2))
    if value ne last_vfine0
      alter vfine0 dc = $&value
      let last_vfine0 = value
    end
    let value = vddlevel * (floor(fine / 2) - 2 * floor(fine / 4))
    if value ne last_vfine1
      alter vfine1 dc = $&value
      let last_vfine1 = value
    end
    let value = vddlevel * (floor(fine / 4) - 2 * floor(fine / 8))
    if value ne last_vfine2
      alter vfine2 dc = $&value
      let last_vfine2 = value
    end
    let value = vddlevel * (floor(fine / 8) - 2 * floor(fine / 16))
    if value ne last_vfine3
      alter vfine3 dc = $&value
      let last_vfine3 = value
    end
    let value = vddlevel * (floor(fine / 16) - 2 * floor(fine / 32))
    if value ne last_vfine4
      alter vfine4 dc = $&value
      let last_vfine4 = value
    end
    let value = vddlevel * (floor(fine / 32) - 2 * floor(fine / 64))
    if value ne last_vfine5
      alter vfine5 dc = $&value
      let last_vfine5 = value
    end
    let value = vddlevel * (floor(fine / 64) - 2 * floor(fine / 128))
    if value ne last_vfine6
      alter vfine6 dc = $&value
      let last_vfine6 = value
    end
    let value = vddlevel * (floor(fine / 128) - 2 * floor(fine / 256))
    if value ne last_vfine7
      alter vfine7 dc = $&value
      let last_vfine7 = value
    end
    let value = vddlevel * (floor(thr / 1) - 2 * floor(thr / 2))
    if value ne last_vthr0
      alter vthr0 dc = $&value
      let last_vthr0 = value
    end
    let value = vddlevel * (floor(thr / 2) - 2 * floor(thr / 4))
    if value ne last_vthr1
      alter vthr1 dc = $&value
      let last_vthr1 = value
    end
    let value = vddlevel * (floor(thr / 4) - 2 * floor(thr / 8))
    if value ne last_vthr2
      alter vthr2 dc = $&value
      let last_vthr2 = value
    end
    let value = vddlevel * (floor(trim / 1) - 2 * floor(trim / 2))
    if value ne last_vtrim0
      alter vtrim0 dc = $&value
      let last_vtrim0 = value
    end
    let value = vddlevel * (floor(trim / 2) - 2 * floor(trim / 4))
    if value ne last_vtrim1
      alter vtrim1 dc = $&value
      let last_vtrim1 = value
    end
    let value = vddlevel * (floor(trim / 4) - 2 * floor(trim / 8))
    if value ne last_vtrim2
      alter vtrim2 dc = $&value
      let last_vtrim2 = value
    end
    let value = vddlevel * (floor(trim / 8) - 2 * floor(trim / 16))
    if value ne last_vtrim3
      alter vtrim3 dc = $&value
      let last_vtrim3 = value
    end
    let value = vddlevel * (floor(trim / 16) - 2 * floor(trim / 32))
    if value ne last_vtrim4
      alter vtrim4 dc = $&value
      let last_vtrim4 = value
    end
    let value = vnominal * (1 - droop / 100)
    if value ne last_vtile
      alter vtile dc = $&value
      let last_vtile = value
    end
    let dirty = 0
  end
  if cycle * period gt run_stop - 2 * period
    echo "fail out of time"
    let finished = 1
  end
end

echo "finished $&cycle"
set wr_singlescale
set wr_vecnames
wrdata waves.dat v(clk) v(vtile) v(ref_out) v(det_out) v(ref_launch) v(det_launch) v(ref_late) v(det_late)
.endc
.end
