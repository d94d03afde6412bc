.subckt brusk_vco_core outp outn vtune vb kick en vdd vss

* logic inputs
XMienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMikp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMikn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* tank
XCt outp outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ sets band 16 near 2.4 ghz at the search voltage with the drawn bank
cw_outp outp vss 5f $ about 150 um of tank wiring
cw_outn outn vss 5f $ about 150 um of tank wiring

* cross-coupled pair
XMp1 outp outn top top sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ wide, keeps the crest near top at ss_hot
XMp2 outn outp top top sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ wide, keeps the crest near top at ss_hot
XMn1 outp outn src1 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ wide so the tail alone shapes the pulse
XMn2 outn outp src2 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ wide so the tail alone shapes the pulse

* class-c tails
* each tail gate follows the far tank node, so it conducts together with its own pair device
XMt1 src1 tg1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58 $ peak current at the top of the gate swing
XMt2 src2 tg2 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58 $ peak current at the top of the gate swing
XCf1 outn tg1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about four times the tail gate load
XCf2 outp tg2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about four times the tail gate load
XRg1 tbias tg1 vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ far above the gate node reactance
XRg2 tbias tg2 vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ far above the gate node reactance
XCs1 src1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds src1 near vss while its tail is off
XCs2 src2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds src2 near vss while its tail is off

* supply feed
* the drop across these resistors grows with the pulse current, which limits the swing
* without pushing the tails back toward class ab
XRt0 vdd top vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ sets the amplitude
XRt1 vdd top vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ sets the amplitude
XRt2 vdd top vss sky130_fd_pr__res_high_po w=5.73 l=1.8 $ sets the amplitude
XCtop top vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ holds top through the 2f pulses

* tail bias
* vb is the gate voltage of a replica of the tails at low current density, so the tails
* idle just above their own threshold. The pass device opens during kick to keep the kick
* current out of vb.
XMpass vbin kickb vb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little overdrive near vb
XRb vbin tbias vss sky130_fd_pr__res_high_po w=0.35 l=1 $ isolates vb from the tail gate swing
XMk kick1 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, rk sets the kick
XRk kick1 tbias vss sky130_fd_pr__res_high_po w=1.41 l=5 $ raises the tail bias well above threshold
XMoff tbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the kick path

* varactors
* gates on the tank and source and drain on vtune, so the tuning path has no bias network and
* no time constant of its own. inversion needs the gate crest above vtune plus a threshold that
* rises with vtune, so tuning fades out near 1.1 v and the gate never sees more than the tank
* crest, up to about 1.73 v to the bulk at ff_cold.
XMvp vtune outp vtune vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ about 200 mhz of fine range at tt, one step plus the temperature drift at ss_hot
XMvn vtune outn vtune vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ about 200 mhz of fine range at tt, one step plus the temperature drift at ss_hot
.ends brusk_vco_core
