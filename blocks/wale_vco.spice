.subckt wale_vco vctrl ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 band0 band1 band2 band3 vdda vssa

* V-TO-I CONVERTER
XMPIN ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 uA from wale_bias
XMPFIX nbias ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed half, 1:1
XMNCTL ctrlmirror vctrl degen vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt and wide, so the converter turns on near 0.45 V
XRCTL degen vssa vssa sky130_fd_pr__res_xhigh_po_0p35 l=2.8 $ about 19 kohm sets Kvco near 0.6/V
XMPCTL ctrlmirror ctrlmirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for headroom at vctrl 1.4 V
XMPSUM nbias ctrlmirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies the control current 1:1
XMNSUM nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sum diode, a fifth of the tails
XMNMIR pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 copy into the pfet diode
XMPMIR pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pfet diode, a fifth of the tails

* RING
* Stage k drives tap k and tap k+5 from taps k+4 and k+9 (mod 10), so tap k
* rises k tenths of a period after tap 0 and the wrap needs no crossing.
XMPT0 top0 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x mirror, 2x min L
XMNT0 bottom0 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5x mirror
XMPI0 tap0 tap4 top0 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI0 tap0 tap4 bottom0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMPI5 tap5 tap9 top0 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI5 tap5 tap9 bottom0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMNL0 tap0 tap5 bottom0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMNL5 tap5 tap0 bottom0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMPT1 top1 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x mirror, 2x min L
XMNT1 bottom1 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5x mirror
XMPI1 tap1 tap5 top1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI1 tap1 tap5 bottom1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMPI6 tap6 tap0 top1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI6 tap6 tap0 bottom1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMNL1 tap1 tap6 bottom1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMNL6 tap6 tap1 bottom1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMPT2 top2 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x mirror, 2x min L
XMNT2 bottom2 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5x mirror
XMPI2 tap2 tap6 top2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI2 tap2 tap6 bottom2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMPI7 tap7 tap1 top2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI7 tap7 tap1 bottom2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMNL2 tap2 tap7 bottom2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMNL7 tap7 tap2 bottom2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMPT3 top3 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x mirror, 2x min L
XMNT3 bottom3 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5x mirror
XMPI3 tap3 tap7 top3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI3 tap3 tap7 bottom3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMPI8 tap8 tap2 top3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI8 tap8 tap2 bottom3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMNL3 tap3 tap8 bottom3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMNL8 tap8 tap3 bottom3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMPT4 top4 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x mirror, 2x min L
XMNT4 bottom4 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5x mirror
XMPI4 tap4 tap8 top4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI4 tap4 tap8 bottom4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMPI9 tap9 tap3 top4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ min L for speed, 2x the nfet
XMNI9 tap9 tap3 bottom4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed, half the pfet
XMNL4 tap4 tap9 bottom4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMNL9 tap9 tap4 bottom4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch

* BANDS
XC0_0 tap0 plate0_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, about 2 fF
XMS0_0 plate0_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC0_1 tap0 plate0_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS0_1 plate0_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC0_2 tap0 plate0_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS0_2 plate0_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC0_3 tap0 plate0_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS0_3 plate0_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC1_0 tap1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS1_0 plate1_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC1_1 tap1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS1_1 plate1_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC1_2 tap1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS1_2 plate1_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC1_3 tap1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS1_3 plate1_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC2_0 tap2 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS2_0 plate2_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC2_1 tap2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS2_1 plate2_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC2_2 tap2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS2_2 plate2_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC2_3 tap2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS2_3 plate2_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC3_0 tap3 plate3_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS3_0 plate3_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC3_1 tap3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS3_1 plate3_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC3_2 tap3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS3_2 plate3_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC3_3 tap3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS3_3 plate3_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC4_0 tap4 plate4_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS4_0 plate4_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC4_1 tap4 plate4_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS4_1 plate4_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC4_2 tap4 plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS4_2 plate4_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC4_3 tap4 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS4_3 plate4_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC5_0 tap5 plate5_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS5_0 plate5_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC5_1 tap5 plate5_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS5_1 plate5_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC5_2 tap5 plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS5_2 plate5_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC5_3 tap5 plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS5_3 plate5_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC6_0 tap6 plate6_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS6_0 plate6_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC6_1 tap6 plate6_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS6_1 plate6_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC6_2 tap6 plate6_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS6_2 plate6_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC6_3 tap6 plate6_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS6_3 plate6_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC7_0 tap7 plate7_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS7_0 plate7_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC7_1 tap7 plate7_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS7_1 plate7_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC7_2 tap7 plate7_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS7_2 plate7_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC7_3 tap7 plate7_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS7_3 plate7_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC8_0 tap8 plate8_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS8_0 plate8_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC8_1 tap8 plate8_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS8_1 plate8_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC8_2 tap8 plate8_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS8_2 plate8_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC8_3 tap8 plate8_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS8_3 plate8_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM
XC9_0 tap9 plate9_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, band0 weight
XMS9_0 plate9_0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest switch, scales with its MIM
XC9_1 tap9 plate9_1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ 2x area, band1 weight
XMS9_1 plate9_1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x switch, scales with its MIM
XC9_2 tap9 plate9_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 4x area, band2 weight
XMS9_2 plate9_2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x switch, scales with its MIM
XC9_3 tap9 plate9_3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 8x area, band3 weight
XMS9_3 plate9_3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x switch, scales with its MIM

* PLATE HOLDERS
* A minimum pfet across each MIM, turned off by its band bit, holds an off
* plate at its tap's level, minimum size for the least load on the tap. A
* floating plate was pulled below ground through its switch's drain junction
* every cycle, charged up over microseconds and sped the ring up as it did.
XMH0_0 tap0 band0 plate0_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH0_1 tap0 band1 plate0_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH0_2 tap0 band2 plate0_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH0_3 tap0 band3 plate0_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1_0 tap1 band0 plate1_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1_1 tap1 band1 plate1_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1_2 tap1 band2 plate1_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1_3 tap1 band3 plate1_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2_0 tap2 band0 plate2_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2_1 tap2 band1 plate2_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2_2 tap2 band2 plate2_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2_3 tap2 band3 plate2_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3_0 tap3 band0 plate3_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3_1 tap3 band1 plate3_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3_2 tap3 band2 plate3_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3_3 tap3 band3 plate3_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH4_0 tap4 band0 plate4_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH4_1 tap4 band1 plate4_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH4_2 tap4 band2 plate4_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH4_3 tap4 band3 plate4_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH5_0 tap5 band0 plate5_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH5_1 tap5 band1 plate5_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH5_2 tap5 band2 plate5_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH5_3 tap5 band3 plate5_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH6_0 tap6 band0 plate6_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH6_1 tap6 band1 plate6_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH6_2 tap6 band2 plate6_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH6_3 tap6 band3 plate6_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH7_0 tap7 band0 plate7_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH7_1 tap7 band1 plate7_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH7_2 tap7 band2 plate7_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH7_3 tap7 band3 plate7_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH8_0 tap8 band0 plate8_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH8_1 tap8 band1 plate8_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH8_2 tap8 band2 plate8_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH8_3 tap8 band3 plate8_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH9_0 tap9 band0 plate9_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH9_1 tap9 band1 plate9_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH9_2 tap9 band2 plate9_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH9_3 tap9 band3 plate9_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE BUFFERS
XMPA0 mid0 tap0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA0 mid0 tap0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB0 ph0 mid0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB0 ph0 mid0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA1 mid1 tap1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA1 mid1 tap1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB1 ph1 mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB1 ph1 mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA2 mid2 tap2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA2 mid2 tap2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB2 ph2 mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB2 ph2 mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA3 mid3 tap3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA3 mid3 tap3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB3 ph3 mid3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB3 ph3 mid3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA4 mid4 tap4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA4 mid4 tap4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB4 ph4 mid4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB4 ph4 mid4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA5 mid5 tap5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA5 mid5 tap5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB5 ph5 mid5 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB5 ph5 mid5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA6 mid6 tap6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA6 mid6 tap6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB6 ph6 mid6 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB6 ph6 mid6 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA7 mid7 tap7 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA7 mid7 tap7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB7 ph7 mid7 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB7 ph7 mid7 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA8 mid8 tap8 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA8 mid8 tap8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB8 ph8 mid8 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB8 ph8 mid8 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker
XMPA9 mid9 tap9 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on the tap
XMNA9 mid9 tap9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on the tap
XMPB9 ph9 mid9 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the first, drives the picker
XMNB9 ph9 mid9 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the first, drives the picker

* PHASE BUFFER CROSS-COUPLING
* Weak inverters between the first stages of complementary phases make each
* phase edge follow the crossing of tap k and tap k+5 rather than the slope of
* one tap, which differs between the two outputs of a stage.
XMXP05 mid5 mid0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a third of the first stage, l=0.3 to stay weak
XMXN05 mid5 mid0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP50 mid0 mid5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN50 mid0 mid5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP16 mid6 mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN16 mid6 mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP61 mid1 mid6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN61 mid1 mid6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP27 mid7 mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN27 mid7 mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP72 mid2 mid7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN72 mid2 mid7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP38 mid8 mid3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN38 mid8 mid3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP83 mid3 mid8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN83 mid3 mid8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP49 mid9 mid4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN49 mid9 mid4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP94 mid4 mid9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN94 mid4 mid9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMMY LOADS
* ph0 also clocks the divider, both delay lines and both sense amplifiers in
* wale_top. ph1 to ph9 each carry one inverter of the same total width, so
* every phase sees the same gates and Miller charge at every corner.
XMDP1 dummy1 ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ 1.26 + 4 x 0.84, the ph0 clock inputs
XMDN1 dummy1 ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1 $ 0.63 + 4 x 0.42, the ph0 clock inputs
XMDP2 dummy2 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN2 dummy2 ph2 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP3 dummy3 ph3 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN3 dummy3 ph3 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP4 dummy4 ph4 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN4 dummy4 ph4 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP5 dummy5 ph5 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN5 dummy5 ph5 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP6 dummy6 ph6 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN6 dummy6 ph6 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP7 dummy7 ph7 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN7 dummy7 ph7 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP8 dummy8 ph8 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN8 dummy8 ph8 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1
XMDP9 dummy9 ph9 vdda vdda sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.3398 as=1.3398 pd=9.82 ps=9.82
XMDN9 dummy9 ph9 vssa vssa sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=6.1 ps=6.1

* ESTIMATED WIRE LOADS
* Estimates for local routing, to be replaced by extraction
CWT0 tap0 vssa 4f
CWT1 tap1 vssa 4f
CWT2 tap2 vssa 4f
CWT3 tap3 vssa 4f
CWT4 tap4 vssa 4f
CWT5 tap5 vssa 4f
CWT6 tap6 vssa 4f
CWT7 tap7 vssa 4f
CWT8 tap8 vssa 4f
CWT9 tap9 vssa 4f
CWP0 ph0 vssa 3f
CWP1 ph1 vssa 3f
CWP2 ph2 vssa 3f
CWP3 ph3 vssa 3f
CWP4 ph4 vssa 3f
CWP5 ph5 vssa 3f
CWP6 ph6 vssa 3f
CWP7 ph7 vssa 3f
CWP8 ph8 vssa 3f
CWP9 ph9 vssa 3f
* Dummy routes on ph1 to ph9, as long as the 100 um ph0 route in wale_top
CWD1 ph1 vssa 20f
CWD2 ph2 vssa 20f
CWD3 ph3 vssa 20f
CWD4 ph4 vssa 20f
CWD5 ph5 vssa 20f
CWD6 ph6 vssa 20f
CWD7 ph7 vssa 20f
CWD8 ph8 vssa 20f
CWD9 ph9 vssa 20f
.ends wale_vco
