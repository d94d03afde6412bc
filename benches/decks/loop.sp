closed loop on transistors, started near lock with a phase error
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice
.include @root@/blocks/brusk_pll.spice

* the ip's own supply, measured for power
vdd vdd 0 {vdd}

* bench supply for drivers and levels
vbench vbench 0 {vdd}

* reference: 100 MHz with 50 ps edges through two kit inverters
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
xref1 ref_src ref_mid vbench 0 bench_inverter
xref2 ref_mid ref_in vbench 0 bench_inverter

* pump enable, raised once the divider runs
vcp_en_src cp_en_src 0 pwl(0 {vdd} @t_close@ {vdd} @t_close_end@ 0)
xcp_en cp_en_src cp_en vbench 0 bench_inverter

* static levels and kick through 1 kohm
vhigh high 0 {vdd}
vlow low 0 0
ren_bias high en_bias 1k
ren_vco high en_vco 1k
rhold low hold 1k
vkick kick_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 9.6n {vdd} 9.7n 0)
rkick kick_src kick 1k
rb0 @b0@ band0 1k
rb1 @b1@ band1 1k
rb2 @b2@ band2 1k
rb3 @b3@ band3 1k
rb4 @b4@ band4 1k

xpll ref_in clk_out div_out up_mon dn_mon en_bias en_vco kick band0 band1 band2 band3 band4
+ hold cp_en vdd 0 brusk_pll

* next stages: the adc, the logic
cclk_out clk_out 0 200f
cdiv_out div_out 0 20f
cup_mon up_mon 0 10f
cdn_mon dn_mon 0 10f

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_inverter

* start from the operating point
* the deck starts from its own operating point with no .ic, kick low, the filter nodes held at
* their presets and the buffer's duty integrator (sbias) held at vss, as when the buffer is parked.
* without these the operating point failed every stepping method at sf_cold or ff_cold, on a tank
* or filter set by .ic, on kick, on the duty loop or on the floating filter, and the transient
* operating point that ngspice falls back to had not reached 20 ns after 600 s. kick rises at
* 0.5 ns while the tank is damped. the holds and the damping, each 1 siemens, are released by
* 5.5 ns and the tank is kicked after that, so the varactors' charge at start-up still lands on
* vtune. the last pwl point is needed because a b-source pwl extends its last segment.
bpre_vcp xpll.vcp 0 i = (v(xpll.vcp) - @vtune@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bpre_vtune xpll.vtune 0 i = (v(xpll.vtune) - @vtune@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bpre_zero xpll.xlpf.zero 0 i = (v(xpll.xlpf.zero) - @zero@) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bpre_sbias xpll.xbuf.sbias 0 i = v(xpll.xbuf.sbias) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
bpre_tank xpll.outp xpll.outn i = v(xpll.outp, xpll.outn) * pwl(time, 0, 1, 5n, 1, 5.5n, 0, 1, 0)
ikick xpll.outn xpll.outp pulse(0 4m 5.6n 20p 20p 100p 1)

* rshunt gives the dividers' dynamic nodes a path to ground at the operating point. at sf_cold
* the stepping methods still fail, and the transient operating point that follows then ends within
* seconds instead of about 9 minutes. 1e12 ohm is a millisecond on those nodes.
.options klu rshunt=1e12
.control
save v(ref_src) v(ref_in) v(div_out) v(xpll.vtune) v(xpll.xlpf.zero) i(vdd)
stop when time > @t_place@
tran 1p @t_stop@ 0 @t_max@

* place the reference ahead of the first divider edge after closing, from the edges so far
meas tran div_last when v(div_out)=@half@ rise=last
meas tran source_edge when v(ref_src)=@half@ rise=2
meas tran pin_edge when v(ref_in)=@half@ rise=2
let first_div = div_last + ceil((@t_first@ - div_last) / @period@) * @period@
let delay = first_div - @lead@ - (pin_edge - source_edge) - 25p
let delay = delay - floor(delay / @period@) * @period@
echo "reference_delay_s = $&delay"
alter @vref_src[pulse] = [ 0 @vdd@ $&delay 50p 50p 4.95n 10n ]
delete all
resume

wrdata @dir@/@name@.txt v(ref_src) v(ref_in) v(div_out) v(xpll.vtune) v(xpll.xlpf.zero) i(vdd)
.endc
.end
