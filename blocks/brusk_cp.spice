.subckt brusk_cp up upb dn dnb vctrl icp en vdd vss

* enable
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMenb_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMenb_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* output switches held on the idle side while disabled
* the mirrors, the idle buffer and the matching amplifier stay biased, so the pump is ready within
* a few ns of en. powering them down cost about 120 ns while the amplifier slewed the up source gate.
XMhold_upb upb en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the detector drives the same level
XMhold_up up en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the detector drives the same level
XMhold_dn dn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the detector drives the same level
XMhold_dnb dnb en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the detector drives the same level

* nmos mirror
XMref icp icp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low vdsat for vctrl 0.3 v
XMsink sink_n icp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1:1 dn source
XMrep_n rep_n icp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter-scale replica
XMtail_b tail_b icp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter current for the buffer
XMtail_a tail_a icp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slow amplifier
XMout_n idle icp vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ sinks a held-on up current

* up source and replica, gate set by the matching amplifier
XMsrc src_n src_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ lvt for headroom at vctrl 1.5 v
XMrep_p rep_p src_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ quarter-scale replica

* steering switches
XMsw_up vctrl upb src_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for overdrive, small to keep the pfd edges sharp
XMsw_upi idle up src_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the output switch
XMsw_dn vctrl dn sink_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drop at vctrl 0.3 v
XMsw_dni idle dnb sink_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the output switch

* replica switches, always on
XMrsw_p rep vss rep_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter-scale switch
XMrsw_n rep vdd rep_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter-scale switch
XRsense rep idle vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm carries the replica error

* idle buffer, holds idle at vctrl
XMb_p b_dio idle tail_b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt reaches vctrl 0.5 v
XMb_m drive vctrl tail_b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt reaches vctrl 0.5 v
XMbl_d b_dio b_dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps the pair out of triode
XMbl_o drive b_dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps the pair out of triode
XMout_p idle drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ same density as the load
XCmiller drive idle sky130_fd_pr__cap_mim_m3_1 w=16 l=32 $ 1 pf miller compensation
XCidle idle vss sky130_fd_pr__cap_mim_m3_1 w=16 l=32 $ 1 pf holds idle against switch kicks

* matching amplifier, senses the replica error across the resistor
XMa_p a_dio rep tail_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ offset is harmless here
XMa_m src_p idle tail_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ offset is harmless here
XMal_d a_dio a_dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMal_o src_p a_dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load

* wire loads
cw_vctrl vctrl vss 2f $ 20 um met2 to the filter
.ends brusk_cp
