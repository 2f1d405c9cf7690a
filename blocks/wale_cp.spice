.subckt wale_cp up upb dn dnb ib vctrl icp0 icp1 icp2 icp3 hold vdda vssa

* CODE AND HOLD INVERTERS
XMINV0P icp0b icp0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, static code input
XMINV0N icp0b icp0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code input
XMINV1P icp1b icp1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, static code input
XMINV1N icp1b icp1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code input
XMINV3P icp3b icp3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, static code input
XMINV3N icp3b icp3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static code input
XMINVHP holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, static hold input
XMINVHN holdb hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold input

* REFERENCE DIODE
* Every leg, the diode included, has the same two series switches per unit, so the switch drops match and the unit ratios hold.
XMDH diodehold vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, always on to match legs
XMDC diodecode vssa diodehold vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, always on to match legs
XMD ib ib diodecode vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 7 units take the 10 uA from wale_bias
XMEH extrahold vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, always on to match legs
XMEC extracode icp2 extrahold vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, off while icp2 is high
XME ib ib extracode vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 6 units, icp2 removes them to scale every leg by 13/7

* UP SOURCE LEGS
XMUHB upholdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=30 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, hold turns the leg off
XMUCB upcodeb vssa upholdb vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=30 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, always on to match legs
XMUB upsource ib upcodeb vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=30 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 30 units, about 41 uA at code 4
XMUH0 uphold0 hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, hold turns the leg off
XMUC0 upcode0 icp0b uphold0 vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, on while icp0 is high
XMU0 upsource ib upcode0 vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 3 units for icp0, a tenth of the base leg
XMUH1 uphold1 hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, hold turns the leg off
XMUC1 upcode1 icp1b uphold1 vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, on while icp1 is high
XMU1 upsource ib upcode1 vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 6 units for icp1
XMUH3 uphold3 hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, hold turns the leg off
XMUC3 upcode3 icp3b uphold3 vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, on while icp3 is high
XMU3 upsource ib upcode3 vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=12 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 12 units for icp3, top code near 70 uA

* UP STEERING
XMUON vctrl upb upsource vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 units against 1 in the replica
XMUOFF dump up upsource vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the on switch, steady source node

* DOWN STEERING
XMDON vctrl dn downsink vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 units against 1 in the replica
XMDOFF dump dnb downsink vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the on switch, steady source node

* DOWN SINK LEGS
XMNB downsink downgate downcodeb vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 30 units, about 41 uA at code 4
XMNCB downcodeb vdda downholdb vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, always on to match legs
XMNHB downholdb holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, hold turns the leg off
XMN0 downsink downgate downcode0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 3 units for icp0, a tenth of the base leg
XMNC0 downcode0 icp0 downhold0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, on while icp0 is high
XMNH0 downhold0 holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, hold turns the leg off
XMN1 downsink downgate downcode1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 6 units for icp1
XMNC1 downcode1 icp1 downhold1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, on while icp1 is high
XMNH1 downhold1 holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, hold turns the leg off
XMN3 downsink downgate downcode3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 12 units for icp3, top code near 70 uA
XMNC3 downcode3 icp3 downhold3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, on while icp3 is high
XMNH3 downhold3 holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, hold turns the leg off

* REPLICA BRANCH
XMRUH replicauphold vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, always on to match legs
XMRUC replicaupcode vssa replicauphold vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, always on to match legs
XMRU replicasource ib replicaupcode vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 6 units, a fifth of the base leg
XMRUS replica vssa replicasource vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on
XMRDS replica vdda replicasink vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on
XMRD replicasink downgate replicadowncode vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 6 units, a fifth of the base leg
XMRDC replicadowncode vdda replicadownhold vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, always on to match legs
XMRDH replicadownhold vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch, always on to match legs

* AMPLIFIER TAIL BIAS
XMTB tailbias ib vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 3 units, about 4 uA
XMTD tailbias tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the nfet tails, long L

* REPLICA AMPLIFIER INPUT FILTER
* The amplifier sees vctrl through a 100 ns RC. Without it the amplifier follows the C2 ripple of every pump pulse and modulates the down current.
* The high resistance keeps the branch light on the loop filter (0.2 pF behind 500 kohm against C2 of 0.8 pF).
XRF vctrl vctrlslow vssa sky130_fd_pr__res_xhigh_po w=0.35 l=68 $ about 500 kohm
XCF vctrlslow vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* REPLICA AMPLIFIER
* The NMOS half is mirrored to the output, so the output can sit near 0.75 V while the inputs are at 1.4 V.
XMANT ampntail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the tail diode
XMAN1 ampnplus replica ampntail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for inputs down to 0.65 V
XMAN2 ampnminus vctrlslow ampntail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
XMANL1 ampnplus ampnplus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, long L for matching
XMANL2 ampnminus ampnminus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, long L for matching
XMANO1 downgate ampnplus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of the diode load
XMANO2 ampnfold ampnminus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of the diode load
XMANF1 ampnfold ampnfold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the fold mirror, long L
XMANF2 downgate ampnfold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror to the output
XMAPT ampptail ib vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 3 units, about 4 uA
XMAP1 amppmirror replica ampptail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for inputs up to 1.0 V
XMAP2 downgate vctrlslow ampptail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
XMAPL1 amppmirror amppmirror vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long L for matching
XMAPL2 downgate amppmirror vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of the load diode

* MILLER COMPENSATION
XCC downgate compensation sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF across the replica sink
XRZ compensation replica vssa sky130_fd_pr__res_xhigh_po w=1 l=5 $ about 10 kohm pushes the zero out

* DUMP BUFFER INPUT STAGE
* Same two halves as the replica amplifier, so the input range is 0.4 to 1.4 V. The output drive sits near one nfet threshold.
XMBNT bufntail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 with the tail diode, slew of drive
XMBN1 bufnplus dump bufntail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the replica amplifier
XMBN2 bufnminus vctrl bufntail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
XMBNL1 bufnplus bufnplus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, long L for matching
XMBNL2 bufnminus bufnminus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, long L for matching
XMBNO1 drive bufnplus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of the diode load
XMBNO2 bufnfold bufnminus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of the diode load
XMBNF1 bufnfold bufnfold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the fold mirror, long L
XMBNF2 drive bufnfold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror to the output
XMBPT bufptail ib vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 6 units, about 8.6 uA
XMBP1 bufpmirror dump bufptail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the replica amplifier
XMBP2 drive vctrl bufptail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
XMBPL1 bufpmirror bufpmirror vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long L for matching
XMBPL2 drive bufpmirror vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of the load diode

* DUMP BUFFER CLASS-AB OUTPUT
* The floating pair holds drivep a fixed step above drive, so the output devices idle near 20 uA and either one can carry well over the largest code's current.
XMBON dump drive vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 100 uA below 0.4 V of drive swing
XMBOP dump drivep vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sources 100 uA, 3x the nfet
XMBFN drivep biasn drive vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floating pair, matched to its bias diode
XMBFP drive biasp drivep vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ floating pair, matched to its bias diode
XMBTS drivep ib vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=9 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 9 units, pulls drivep up as fast as drive falls
XMBBS drive tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3:1 with the tail diode, takes the same 9 units

* CLASS-AB BIAS
* Each diode stack copies one output device and its floating device, which sets the idle current of the output pair.
XMBSN biasn ib vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=6 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 6 units set an idle current near 20 uA
XMBDN2 biasn biasn biasnlow vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the floating nfet
XMBDN1 biasnlow biasnlow vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the output nfet
XMBDP1 biasphigh biasphigh vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the output pfet
XMBDP2 biasp biasp biasphigh vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the floating pfet
XMBSP biasp tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3:1 with the tail diode

* DUMP BUFFER COMPENSATION
XCCN dump drive sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF Miller cap to the nfet gate
XCCP dump drivep sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF Miller cap to the pfet gate
XCD dump vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the dump node until the buffer responds

* ESTIMATED WIRE LOADS
* Estimates for local routing, to be replaced by extraction.
CWUPSOURCE upsource vssa 10f
CWDOWNSINK downsink vssa 10f
CWIB ib vssa 10f
CWDOWNGATE downgate vssa 10f
CWREPLICA replica vssa 5f
CWDUMP dump vssa 10f
CWDRIVE drive vssa 3f
CWDRIVEP drivep vssa 3f
.ends
