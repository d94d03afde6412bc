detector and pump at a set reference skew, with the divider chain running from a tank-like clock
.include @header@
.include @netlist@

* the ip's own supply, and a bench supply for drivers and levels
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* tank-like clock at the lock frequency
* two sines stand for the tank, with the amplitude and common mode that the oscillator has at this
* corner, each side through 166 ohm, half the tank's parallel resistance at resonance (2 nh, q 11,
* 332 ohm). the running oscillator was not used because its frequency follows the ripple on vtune,
* so the divider would not hold 100 mhz, and its start-up alone costs 45 ns of the run.
vtank_p tank_p 0 sin(@tank_cm@ @tank_half@ 2.4g 0 0 0)
vtank_n tank_n 0 sin(@tank_cm@ @tank_half@ 2.4g 0 0 180)
rtank_p tank_p outp 166
rtank_n tank_n outn 166

* static levels through 1 kohm
vhigh high 0 {vdd}
vlow low 0 0
ren_bias high en_bias 1k
ren_vco high en_vco 1k
rhold low hold 1k

* output buffer and divider chain as in brusk_pll, the divide-by-2 on its switched rail
xbuf outp outn ib_buf en_vco clk_out clk_div vdd 0 brusk_outbuf
xdiv_inv_p en_vco_b en_vco vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv_inv_n en_vco_b en_vco 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiv_head vdd_div2 en_vco_b vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 ad=29 as=29 pd=200.58 ps=200.58
xdiv_clamp vdd_div2 en_vco_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv_dec vdd_div2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdiv2 clk_div div2_out vdd_div2 0 brusk_div2
xdiv3 div2_out div6_out vdd 0 brusk_div3
xdiv4 div6_out div vdd 0 brusk_div4

* reference clock, 50 ps edges through two kit inverters, which stand for the off-chip reference
* behind its own input buffer. its first edge is placed once the divider runs.
vref_src ref_src 0 pulse(0 {vdd} 1 50p 50p 4.95n 10n)
xref1 ref_src ref_mid vbench 0 bench_inverter
xref2 ref_mid ref vbench 0 bench_inverter

* cp_en rises once the divider runs, between two of its edges and ahead of the first reference
* edge, as the sequencer closes the loop
vcp_en_src cp_en_src 0 pulse({vdd} 0 1 50p 50p 1 2)
xcp_en cp_en_src cp_en vbench 0 bench_inverter

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xpfd ref div up upb dn dnb up_mon dn_mon cp_en vdd 0 brusk_pfd
xcp up upb dn dnb vctrl icp cp_en vdd 0 brusk_cp
vmeter vctrl vcp 0
xlpf vcp vtune vmid hold en_bias vdd 0 brusk_lpf

* next stages: the varactors as their measured load on vtune, the adc, the logic
cvaractor vtune 0 @load@
cclk_out clk_out 0 200f
cup_mon up_mon 0 10f
cdiv_load div 0 20f
cdn_mon dn_mon 0 10f

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_inverter

* the filter at the lock point, and the divide-by-3 in a state of its count
* the operating point failed every stepping method at sf_cold with the buffer's duty loop closed
* through the slicer at its trip point. the slicer's output starts low, which opens that loop, and
* the integrator starts near its settled level.
* the filter and the integrator are held at their levels by 1 siemens, released by 5.5 ns, as in the
* loop deck. set by .ic they failed every stepping method at sf_cold for some lock points, and the
* transient operating point that followed took 4 to 12 minutes a run.
bhold_vcp vcp 0 i = (v(vcp) - @vtune@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bhold_vtune vtune 0 i = (v(vtune) - @vtune@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bhold_zero xlpf.zero 0 i = (v(xlpf.zero) - @vtune@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bhold_sbias xbuf.sbias 0 i = (v(xbuf.sbias) - @sbias@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bhold_filt xbuf.filt 0 i = (v(xbuf.filt) - @filt@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bhold_boost xbuf.boost_g 0 i = (v(xbuf.boost_g) - @boost_g@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
.ic v(xdiv3.q1)=0 v(xdiv3.q2)=0 v(xbuf.s1)=0

* the detector disabled and in reset, as a guess for the operating point, which failed at sf_cold
* without it for several sizings of the detector
.nodeset v(xpfd.en_b)=@vdd@ v(xpfd.rst_b)=0 v(xpfd.rst)=@vdd@ v(xpfd.both)=0
.nodeset v(xpfd.ref_b)=0 v(xpfd.ref_i)=@vdd@ v(xpfd.m_ref)=0 v(xpfd.mb_ref)=@vdd@ v(xpfd.mf_ref)=0
.nodeset v(xpfd.s_ref)=@vdd@ v(xpfd.qs_ref)=0 v(xpfd.sf_ref)=@vdd@ v(xpfd.qb_ref)=@vdd@ v(xpfd.q_ref)=0
.nodeset v(xpfd.div_b)=0 v(xpfd.div_i)=@vdd@ v(xpfd.m_div)=0 v(xpfd.mb_div)=@vdd@ v(xpfd.mf_div)=0
.nodeset v(xpfd.s_div)=@vdd@ v(xpfd.qs_div)=0 v(xpfd.sf_div)=@vdd@ v(xpfd.qb_div)=@vdd@ v(xpfd.q_div)=0
.nodeset v(xpfd.up_mid)=@vdd@ v(xpfd.up_pass)=0 v(up)=0 v(upb)=@vdd@
.nodeset v(xpfd.dn_mid)=@vdd@ v(xpfd.dn_pass)=0 v(dn)=0 v(dnb)=@vdd@
.options klu rshunt=1e12
.control
save v(ref) v(div) v(up) v(dn) v(vtune) i(vmeter) v(xbuf.sbias) v(xbuf.filt) v(xbuf.boost_g) @probes@
stop when time > @t_place@
tran 1p @t_stop@ 0 @t_max@

* enable @t_en@ ahead of a divider edge that is still to come, and place the reference's first edge
* on that divider edge, less the skew
meas tran div_last when v(div)=@half@ rise=last
let enable = div_last + 10n - @t_en@
let enable = enable + ceil((@t_place@ + 0.2n - enable) / 10n) * 10n
let delay = enable + @t_en@ - @skew@ - @ref_delay@
echo "reference_delay_s = $&delay"
alter @vcp_en_src[pulse] = [ @vdd@ 0 $&enable 50p 50p 1 2 ]
alter @vref_src[pulse] = [ 0 @vdd@ $&delay 50p 50p 4.95n 10n ]
delete all

* end the run once the last period is whole
let t_end = delay + @t_last@
stop when time > $&t_end
resume

wrdata @dir@/@name@.txt v(ref) v(div) v(up) v(dn) v(vtune) i(vmeter) v(xbuf.sbias) v(xbuf.filt) v(xbuf.boost_g)
@stress@
.endc
.end
