* brusk_vco_core: complementary lc core, class-c tails, mos varactors
.subckt brusk_vco_core outp outn vtune vb kick en vdd vss

* logic inputs
XMienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMikp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMikn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* fixed tank capacitance
XCt outp outn sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ centres band 16 at 2.4 ghz

* cross-coupled pair
XMp1 outp outn top top sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ wide, lifts the common mode toward 0.8 v
XMp2 outn outp top top sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ wide, lifts the common mode toward 0.8 v
XMn1 outp outn src1 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ narrow against the pmos for the common mode
XMn2 outn outp src2 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ narrow against the pmos for the common mode

* class-c tails
* each tail gate follows the far tank node, so it conducts together with its own pair device
XMt1 src1 tg1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ peak current for the amplitude
XMt2 src2 tg2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ peak current for the amplitude
XCf1 outn tg1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about four times the tail gate load
XCf2 outp tg2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about four times the tail gate load
XRg1 tbias tg1 vss sky130_fd_pr__res_high_po w=0.35 l=5 $ far above the gate node reactance
XRg2 tbias tg2 vss sky130_fd_pr__res_high_po w=0.35 l=5 $ far above the gate node reactance

* supply feed of the pmos pair
XRt0 vdd top vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ dc drop limits the swing
XRt1 vdd top vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ dc drop limits the swing
XCtop top vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ holds top through the 2f pulses

* tail bias near threshold
* the pass device opens during kick so the kick current stays out of vb
XMpass vbin kickb vb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little overdrive near vb
XRb vbin tbias vss sky130_fd_pr__res_high_po w=0.35 l=5 $ isolates vb from the tail gate swing
XMk kick1 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, rk sets the kick
XRk kick1 tbias vss sky130_fd_pr__res_high_po w=1.41 l=5 $ raises the tail bias well above threshold
XMoff tbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the kick path

* varactors
* two groups on staggered gate bias to stretch the tuning curve
XClop outp vglop sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ coupling, limits the gate swing
XRlop taplo vglop vss sky130_fd_pr__res_high_po w=0.35 l=30 $ gate feed
XMvlop vtune vglop vtune vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ varactor
XClon outn vglon sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ coupling, limits the gate swing
XRlon taplo vglon vss sky130_fd_pr__res_high_po w=0.35 l=30 $ gate feed
XMvlon vtune vglon vtune vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ varactor
XChip outp vghip sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ coupling, limits the gate swing
XRhip taphi vghip vss sky130_fd_pr__res_high_po w=0.35 l=30 $ gate feed
XMvhip vtune vghip vtune vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ varactor
XChin outn vghin sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ coupling, limits the gate swing
XRhin taphi vghin vss sky130_fd_pr__res_high_po w=0.35 l=30 $ gate feed
XMvhin vtune vghin vtune vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ varactor
XRdt vdd taphi vss sky130_fd_pr__res_high_po w=0.35 l=80 $ gate bias divider
XRdm taphi taplo vss sky130_fd_pr__res_high_po w=0.35 l=80 $ gate bias divider
XRdb taplo vss vss sky130_fd_pr__res_high_po w=0.35 l=240 $ gate bias divider
.ends brusk_vco_core
