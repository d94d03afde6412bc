.subckt brusk_pfd ref div up upb dn dnb up_mon dn_mon en vdd vss

* enable
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size, gate load only
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min size, gate load only
XMenb_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one nand input
XMenb_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nand input

* ref flip-flop, d tied high
XMref_rp pstack_ref rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks precharge during reset
XMref_ck pre_ref ref pstack_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, slow is fine
* The ref side releases its reset later on purpose. It holds up about 10 ps
* longer than dn at zero phase error, which makes up for the charge the pmos
* steering pair loses against the nmos pair at every switching edge.
XMref_rn pre_ref rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.27 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l, delays the up reset
XMref_lp qb_ref pre_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path sets overlap
XMref_ln qb_ref ref nstack_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMref_ls nstack_ref pre_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMref_qp q_ref qb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives nand, tg and buffer
XMref_qn q_ref qb_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives nand, tg and buffer

* div flip-flop, d tied high
XMdiv_rp pstack_div rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks precharge during reset
XMdiv_ck pre_div div pstack_div vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, slow is fine
XMdiv_rn pre_div rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset pull-down
XMdiv_lp qb_div pre_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset path sets overlap
XMdiv_ln qb_div div nstack_div vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMdiv_ls nstack_div pre_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge, stacked
XMdiv_qp q_div qb_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives nand, tg and buffer
XMdiv_qn q_div qb_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives nand, tg and buffer

* reset when both outputs are high or when disabled
XMboth_pr both_b q_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMboth_pd both_b q_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMboth_nr bstack q_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMboth_nd both_b q_div bstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMrst_pb rst both_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four reset gates
XMrst_pe rst en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds reset when disabled
XMrst_nb rst both_b rstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
XMrst_ne rstack en_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size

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

* wire loads
cw_up up vss 3f $ 30 um met2 to the pump
cw_upb upb vss 3f $ 30 um met2 to the pump
cw_dn dn vss 3f $ 30 um met2 to the pump
cw_dnb dnb vss 3f $ 30 um met2 to the pump
cw_up_mon up_mon vss 5f $ 50 um met2 to the lock detector
cw_dn_mon dn_mon vss 5f $ 50 um met2 to the lock detector
.ends brusk_pfd
