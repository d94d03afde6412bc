.subckt brusk_ldo vreg vref vb en vdd vss

* start sequence
* with en low the pass device is held off. at the edge of en it is turned fully on,
* so that vreg rises within a few ns, and the amplifier is enabled about 250 ns later,
* once the filter has followed vref. until the window closes about 400 ns after en, a small
* follower drives the reference filter to vref, because vref cannot drive the filter itself
* without ringing.
XMienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XRa en da1 vss sky130_fd_pr__res_high_po w=0.35 l=390 $ about 380 kohm, 250 ns with ca
XCa da1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf
XMa1p ab da1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMa1n ab da1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMa2p aen ab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMa2n aen ab vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XRw en dl vss sky130_fd_pr__res_high_po w=0.35 l=630 $ about 620 kohm, 400 ns with cw
XCw dl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf
* win = en and not dl
XMw1p wx enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
XMw2p win dl wx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
XMw1n win enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
XMw2n win dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
XMw3p winb win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMw3n winb win vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
* pre = en and not aen, the preset's part of the window
XMp1p px enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
XMp2p pre aen px vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor
XMp1n pre enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
XMp2n pre aen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor
XMp3p preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMp3n preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* reference filter
* brusk_vref brings 570 to 890 nv/rthz at 1 mhz, so the pole sits near 800 hz
XRf vref ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=1350 $ about 10 mohm
XCf ref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ about 20 pf

* filter's follower
XMf1 fd vref ftail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pair, 20 um2 for a few mv of offset
XMf2 fo ref ftail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pair
XMfd fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ load
XMfo fo fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ load
XMfoff fd win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the loads off outside the window
XRft ftail ffoot vss sky130_fd_pr__res_high_po w=1 l=8 $ about 2.6 kohm, about 250 ua, slews cf at 12 v/us
XMfw ffoot win vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on within the window only
XMfn ref win fo vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 30 ns with cf
XMfp ref winb fo vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 30 ns with cf
* outside the window fo is held at vref, so that the open switches leak nothing onto the filter.
* left to float, fo rose to vdd and its leakage through 10 mohm took vreg to 1.85 v at fs_hot.
XMcn fo winb vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp
XMcp fo win vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp

* tail bias filter
XRt vb vbt vss sky130_fd_pr__res_xhigh_po w=0.35 l=270 $ about 2 mohm, 16 khz with ct
XCt vbt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pf
XMtb vbt win vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass

* error amplifier
XM1a da fb tail vss sky130_fd_pr__nfet_01v8_lvt w=675 l=0.25 ad=195.75 as=195.75 pd=1350.58 ps=1350.58 $ half of one side. weak inversion at about 400 ua a side, whose gm sets the output noise
XM1b da fb tail vss sky130_fd_pr__nfet_01v8_lvt w=675 l=0.25 ad=195.75 as=195.75 pd=1350.58 ps=1350.58 $ half of one side
XM2a g ref tail vss sky130_fd_pr__nfet_01v8_lvt w=675 l=0.25 ad=195.75 as=195.75 pd=1350.58 ps=1350.58 $ half of the other side
XM2b g ref tail vss sky130_fd_pr__nfet_01v8_lvt w=675 l=0.25 ad=195.75 as=195.75 pd=1350.58 ps=1350.58 $ half of the other side
XMta tail vbt tfoot vss sky130_fd_pr__nfet_01v8 w=560 l=0.25 ad=162.4 as=162.4 pd=1120.58 ps=1120.58 $ with xmtb2 28 copies of vb's device, about 0.8 ma
XMtb2 tail vbt tfoot vss sky130_fd_pr__nfet_01v8 w=560 l=0.25 ad=162.4 as=162.4 pd=1120.58 ps=1120.58 $ second half of the tail
XMten tfoot aen vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ switch, on about 150 ns after en
XMla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=2 ad=130.5 as=130.5 pd=900.58 ps=900.58 $ long for a low gm against the pair's, low threshold to leave the pair 0.17 v at sf_cold
XMlb g da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=2 ad=130.5 as=130.5 pd=900.58 ps=900.58 $ same as xmla
XMdoff da en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the loads off while off
XMoff g en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the pass device off

* gate preset
* the pass device is fully on for the preset's part of the window, so top rises near vdd as it did
* with the resistor feed and the kick's current is met. a replica preset at 6.5 ma let vreg fall to
* 0.87 v under the kick at ss and -40 c, and the tank did not start.
XMgs g pre vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ preset switch

* miller compensation
XRz g gz sky130_fd_pr__res_generic_po w=2 l=1.5 $ about 37 ohm, near 1/gm of the pass device, cancels the right-half-plane zero
XCc1 gz vreg sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf
XCc2 gz vreg sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf
XCc3 gz vreg sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf, 60 pf in all puts the crossover near 12 mhz

* pass device
* low threshold, so the gate sits 0.9 to 1.7 v and the amplifier's pair keeps its headroom
XMpass1 vreg g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58 $ one of five, 5 mm in all, so the loop keeps its gain with 0.1 v across it at 1.71 v. six gave -29.9 mhz/v at fs_hot, where the gate then sits too near vdd for the amplifier
XMpass2 vreg g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58 $ one of six
XMpass3 vreg g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58 $ one of six
XMpass4 vreg g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58 $ one of six
XMpass5 vreg g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58 $ one of six

* feedback divider
* about 75 ohm seen from fb, because its thermal noise reaches vreg as the amplifier's does
XR1 vreg fb sky130_fd_pr__res_generic_po w=2 l=6.2 $ about 153 ohm
XR2 fb dfoot sky130_fd_pr__res_generic_po w=2 l=20.8 $ about 516 ohm, vreg = 1.30 vref, about 1.60 v. at ss and -40 c the tank died with top below about 1.46 v
XMdf dfoot en vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ about 3 ohm

* output capacitor
XMco1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 17 pf
XMco2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 17 pf
XMco3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58 $ 17 pf, holds vreg above the loop's crossover
.ends brusk_ldo
