.subckt brusk_pfd ref div up upb dn dnb up_mon dn_mon en vdd vss

* enable
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size, gate load only
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min size, gate load only
XMenb_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one nand input
XMenb_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nand input

* clock inputs
* both clocks are squared up by two inverters before the flip-flops. taken straight into the
* flip-flops, the divider's 67 ps edge reached them about 14 ps later than the reference's 17 ps edge
* at equal mid-supply crossings, which was most of the static phase offset.
XMiref1_p ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so a slow edge adds little delay
XMiref1_n ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so a slow edge adds little delay
XMiref2_p ref_i ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock gates
XMiref2_n ref_i ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock gates
XMidiv1_p div_b div vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so a slow edge adds little delay
XMidiv1_n div_b div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so a slow edge adds little delay
XMidiv2_p div_i div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock gates
XMidiv2_n div_i div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock gates

* ref flip-flop, d tied high
XMref_rp pstack_ref rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks precharge during reset
XMref_ck pre_ref ref_i pstack_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, slow is fine, small to cut clock coupling
XMref_rn pre_ref rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast reset pull-down
XMref_lp qb_ref pre_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path sets overlap
XMref_ln qb_ref ref_i nstack_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMref_ls nstack_ref pre_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMref_qp q_ref qb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives nand, tg and buffer
XMref_qn q_ref qb_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the pulse

* div flip-flop, d tied high
XMdiv_rp pstack_div rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks precharge during reset
XMdiv_ck pre_div div_i pstack_div vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, slow is fine, small to cut clock coupling
XMdiv_rn pre_div rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast reset pull-down
XMdiv_lp qb_div pre_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path sets overlap
XMdiv_ln qb_div div_i nstack_div vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMdiv_ls nstack_div pre_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMdiv_qp q_div qb_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives nand, tg and buffer
XMdiv_qn q_div qb_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the pulse

* reset when both outputs are high or when disabled
XMboth_pr both_b q_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMboth_pd both_b q_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMboth_nr bstack q_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset
XMboth_nd both_b q_div bstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset
* the stack node is pulled up while q_ref is low, so it never floats. left floating, the falling outputs
* kicked it to -0.23 v at ff_cold with both_b high, 2.1 v across the upper device.
XMboth_keep bstack q_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ catches the kick as q_ref falls
XMrst_pb rst both_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four reset gates
XMrst_pe rst en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds reset when disabled
XMrst_nb rst both_b rstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset
XMrst_ne rstack en_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset

* up drives, complement delayed through an always-on gate
XMup_mp up_mid q_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two inverters
XMup_mn up_mid q_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two inverters
XMup_p up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives pump switch gate
XMup_n up up_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pump switch gate
XMup_tn up_pass vdd q_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches one inverter delay
XMup_tp up_pass vss q_ref vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches one inverter delay
XMupb_p upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives pump switch gate
XMupb_n upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pump switch gate
XMupm_p up_mon up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ff monitor load
XMupm_n up_mon up_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ff monitor load

* dn drives
XMdn_mp dn_mid q_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two inverters
XMdn_mn dn_mid q_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two inverters
XMdn_p dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives pump switch gate
XMdn_n dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pump switch gate
XMdn_tn dn_pass vdd q_div vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches one inverter delay
XMdn_tp dn_pass vss q_div vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches one inverter delay
XMdnb_p dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives pump switch gate
XMdnb_n dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pump switch gate
XMdnm_p dn_mon dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ff monitor load
XMdnm_n dn_mon dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ff monitor load

* node capacitance against clock coupling
* the clock and reset edges kicked floating and lightly loaded nodes up to 0.3 v past the rails at
* ff_cold. gate capacitance toward the rail each node is kicked away from cuts those kicks.
XMcap_pstack_ref vss pstack_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_pstack_div vss pstack_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_pre_ref vss pre_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_pre_ref_low vdd pre_ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcap_pre_div vss pre_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_pre_div_low vdd pre_div vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcap_qb_ref vss qb_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_qb_div vss qb_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_ref_b vss ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_div_b vss div_b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.8 um wider than ref_b's, see below
XMcap_ref_i vss ref_i vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcap_div_i vss div_i vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcap_both_b vss both_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_bstack vss bstack vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_rst vss rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_en_b vss en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed skew
* the extra 0.8 um of gate on div_b delays the divider clock by about 8 ps at tt. it cancels the
* charge that the pump's switches leave at the lock point (vtune near 0.55 v), so the static phase
* offset is within 3 ps at tt, ss_hot and ff_cold. it is a designed delay and no trim.

* wire loads
cw_ref ref vss 5f $ 50 um met2 from the reference input
cw_div div vss 5f $ 50 um met2 from the divider
cw_up up vss 3f $ 30 um met2 to the pump
cw_upb upb vss 3f $ 30 um met2 to the pump
cw_dn dn vss 3f $ 30 um met2 to the pump
cw_dnb dnb vss 3f $ 30 um met2 to the pump
cw_up_mon up_mon vss 5f $ 50 um met2 to the lock detector
cw_dn_mon dn_mon vss 5f $ 50 um met2 to the lock detector
.ends brusk_pfd
