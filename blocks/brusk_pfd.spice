.subckt brusk_pfd ref div up upb dn dnb up_mon dn_mon en vdd vss

* enable
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one nor input
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nor input

* clock inputs
* the first gate of each is a nor with en_b, so both flip-flops see their clock high while disabled.
* with the clock low, the master's set fought the reset's clear for about 37 ua on each side.
* both clocks are squared up by two inverters before the flip-flops, whose two clock phases they
* also give. taken straight into the flip-flops, the divider's slower edge arrived later than the
* reference's at equal mid-supply crossings, which was most of the static phase offset.
XMiref1_pe ref_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor with en_b, static, so it sits next to vdd
XMiref1_p ref_b ref ref_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising ref_b is the idle edge, so a weak pull-up serves and couples less of the input edge
XMiref1_n ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so a slow edge adds little delay
XMiref1_ne ref_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clock high inside while disabled
XMiref2_p ref_i ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock gates
XMiref2_n ref_i ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock gates
XMidiv1_pe div_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor with en_b, static, so it sits next to vdd
XMidiv1_p div_b div div_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising div_b is the idle edge, so a weak pull-up serves and couples less of the input edge
XMidiv1_n div_b div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so a slow edge adds little delay
XMidiv1_ne div_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the clock high inside while disabled
XMidiv2_p div_i div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock gates
XMidiv2_n div_i div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock gates

* ref flip-flop, d tied high, master open while ref is low
XMref_mt m_ref ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate edge kicks m
XMref_mr m_ref rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the master in reset
XMref_mip mb_ref m_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate
XMref_min mb_ref m_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the slave gate
XMref_mfp mf_ref mb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMref_mfn mf_ref mb_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMref_mhn mf_ref ref_i m_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMref_mhp mf_ref ref_b m_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMref_stn mb_ref ref_i s_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, fast clock edge
XMref_stp mb_ref ref_b s_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, fast clock edge
XMref_sr s_ref rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the slave in reset before rst falls
XMref_srp ss_ref rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, rst next to vdd
XMref_ssp qs_ref s_ref ss_ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, two in series
XMref_ssn qs_ref s_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, fast clock edge
XMref_srn qs_ref rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, fast reset
XMref_sfp sf_ref qs_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMref_sfn sf_ref qs_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMref_shn sf_ref ref_b s_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMref_shp sf_ref ref_i s_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMref_bp qb_ref qs_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives q and the and gate
XMref_bn qb_ref qs_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives q and the and gate
XMref_qp q_ref qb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output stage and the and gate
XMref_qn q_ref qb_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the pulse

* div flip-flop, d tied high, master open while div is low
XMdiv_mt m_div div_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate edge kicks m
XMdiv_mr m_div rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the master in reset
XMdiv_mip mb_div m_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate
XMdiv_min mb_div m_div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the slave gate
XMdiv_mfp mf_div mb_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMdiv_mfn mf_div mb_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMdiv_mhn mf_div div_i m_div vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMdiv_mhp mf_div div_b m_div vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMdiv_stn mb_div div_i s_div vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, fast clock edge
XMdiv_stp mb_div div_b s_div vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, fast clock edge
XMdiv_sr s_div rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the slave in reset before rst falls
XMdiv_srp ss_div rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, rst next to vdd
XMdiv_ssp qs_div s_div ss_div vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, two in series
XMdiv_ssn qs_div s_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, fast clock edge
XMdiv_srn qs_div rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, fast reset
XMdiv_sfp sf_div qs_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMdiv_sfn sf_div qs_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while closed
XMdiv_shn sf_div div_b s_div vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMdiv_shp sf_div div_i s_div vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hold gate
XMdiv_bp qb_div qs_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives q, the same as the ref side
XMdiv_bn qb_div qs_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives q, the same as the ref side
XMdiv_qp q_div qb_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output stage and the and gate
XMdiv_qn q_div qb_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the pulse

* reset when both outputs are high or when disabled
* the and is a transmission gate with a pull-down, so it has no stack node that can float
XMand_tn q_div q_ref both vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes q_div while q_ref is high
XMand_tp q_div qb_ref both vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes q_div while q_ref is high
XMand_pd both qb_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds both low while q_ref is low
XMrst_pe rstack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor, en_b is static so it sits next to vdd
XMrst_pb rst_b both rstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor, two in series
XMrst_nb rst_b both vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset
XMrst_ne rst_b en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds reset when disabled
XMrst_p rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two nor inputs and two reset gates
XMrst_n rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two nor inputs and two reset gates

* up drives, complement delayed through an always-on gate
* each pair of pump switches shares a source node, so the two gates of a pair must cross where both
* switches conduct: low for the pmos pair, high for the nmos pair. crossed at mid-supply, both were
* off for a moment, the shared node moved by about 80 mv, and the next switch passed that charge to
* vctrl by an amount that followed the switch thresholds. that was most of the offset's spread over
* the skewed corners.
XMup_mp up_mid q_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two inverters
XMup_mn up_mid q_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two inverters
XMup_p up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow rise, so up and upb cross low
XMup_n up up_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall, so up and upb cross low
XMup_tn up_pass vdd q_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches one inverter delay
XMup_tp up_pass vss q_ref vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches one inverter delay
XMupb_p upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow rise, so up and upb cross low
XMupb_n upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall, so up and upb cross low
XMupm_p up_mon up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ff monitor load
XMupm_n up_mon up_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ff monitor load

* dn drives
XMdn_mp dn_mid q_div vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two inverters
XMdn_mn dn_mid q_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two inverters
XMdn_p dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise, so dn and dnb cross high
XMdn_n dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall, so dn and dnb cross high
XMdn_tn dn_pass vdd q_div vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches one inverter delay
XMdn_tp dn_pass vss q_div vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches one inverter delay
XMdnb_p dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise, so dn and dnb cross high
XMdnb_n dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall, so dn and dnb cross high
XMdnm_p dn_mon dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ff monitor load
XMdnm_n dn_mon dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ff monitor load

* node capacitance against clock coupling
* the clock and reset edges kicked the latch nodes up to 0.2 v past the rails at ff_cold through the
* gates' overlap, and a fast driver on ref overshoots it by 0.1 v. every such node carries about 5 ff.
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows a sharp edge from outside
XCdiv div vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows a sharp edge from outside
XCm_ref m_ref vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCmb_ref mb_ref vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCmf_ref mf_ref vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs_ref s_ref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCsf_ref sf_ref vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCss_ref ss_ref vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCm_div m_div vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCmb_div mb_div vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCmf_div mf_div vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs_div s_div vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCsf_div sf_div vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCss_div ss_div vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCrst_b rst_b vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XMcap_ref_i vss ref_i vss vss sky130_fd_pr__nfet_01v8 w=4.15 l=0.6 ad=1.204 as=1.204 pd=8.88 ps=8.88 $ 1.15 um over div_i's, see the skew below
XMcap_div_i vss div_i vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcap_en_b vss en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed skew
* the extra gate on ref_b delays the reference clock against the divider's slower edge on div, which
* also drives the logic, and against the flip-flops' unequal loads. the extra gate on ref_i adds a
* delay that grows at sf and shrinks at fs (+15 and -10 ps against tt for 3 um), where the nmos and
* pmos switch pairs part in speed and the pump needs the dn pulse earlier at sf. both are designed
* delays and no trim.
XMcap_ref_b vss ref_b vss vss sky130_fd_pr__nfet_01v8 w=6.1 l=0.6 ad=1.769 as=1.769 pd=12.78 ps=12.78 $ 4.1 um over div_b's, centres the offset at tt
XMcap_div_b vss div_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
