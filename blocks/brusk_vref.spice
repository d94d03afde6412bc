.subckt brusk_vref vref en vdd vss

* enable inverters
XMinv1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMinv1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMinv2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMinv2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* output device
* low threshold, because a regular pmos needs 1.3 v of gate drive at sf_cold and the amplifier's
* output cannot pull pg that far below the 1.71 v supply
XMout vref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 ua, both branches

* core branches
* 24 emitters against one, because the gain of about 13 from the taps to vref multiplies the
* amplifier's offset. with 8 the mismatch spread of vref at tt was 37 mv, with 24 it is 22 mv.
XRa vref ta vss sky130_fd_pr__res_high_po w=1 l=88 $ 29.7 kohm, ptat part of vref above the tap
XRat ta ea vss sky130_fd_pr__res_high_po w=1 l=65 $ 21.9 kohm, holds the amplifier's input above 0.8 v at 125 c
XQa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
XRb vref tb vss sky130_fd_pr__res_high_po w=1 l=88 $ same as ra
XRbt tb bm vss sky130_fd_pr__res_high_po w=1 l=65 $ same as rat
XRptat bm eb vss sky130_fd_pr__res_high_po w=1 l=25 $ 8.4 kohm, delta vbe over it sets 10 ua a branch
XQb1 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb2 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb3 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb4 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb5 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb6 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb7 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb8 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb9 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb10 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb11 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb12 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb13 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb14 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb15 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb16 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb17 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb18 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb19 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb20 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb21 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb22 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb23 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa
XQb24 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24x emitter, a 5 by 5 array around qa

* error amplifier
XMia pg ta tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset
XMib d tb tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset
XMld d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ current density of mout
XMlo pg d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ current density of mout
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua, four times the diode
XMpt nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua copy of mout
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror diode
XCc pg vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pf, 57 to 61 deg margin, to vdd so mout's gate follows the supply

* start-up
* the kick stays on until vref passes an nmos threshold. sensing the tap instead held it on longer
* and gave a larger overshoot after en rises.
XMsup x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 ua once started
XMsdn x vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once vref is up
XMsinj pg x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick strength

* power-down clamps
XMoffp pg eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoffx x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
.ends brusk_vref
