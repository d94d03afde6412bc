oscillator at the lock point with a 100 mhz tone on vdd through the package
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice

* the datasheet's package, 1 nh and 0.5 ohm, from a board supply with the tone into the ip's
* own decoupling
vboard board 0 sin({vdd} @ripple@ @f_ripple@ 0 0 0)
rpackage board package 0.5
lpackage package vdd 1n
xdecap vdd 0 brusk_decap

* logic levels from a quiet bench supply, 1 kohm source impedance
vbench bench 0 {vdd}
ren_bias bench en_bias 1k
ren_vco bench en_vco 1k
vkick vkick 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rkick vkick kick 1k
vb0 vb0 0 @b0@
vb1 vb1 0 @b1@
vb2 vb2 0 @b2@
vb3 vb3 0 @b3@
vb4 vb4 0 @b4@
rb0 vb0 b0 1k
rb1 vb1 b1 1k
rb2 vb2 b2 1k
rb3 vb3 b3 1k
rb4 vb4 b4 1k

* pump node held at the lock level as in the oscillator runs, vtune follows through r3
vcp vcp 0 @vcp@
vhold hold_src 0 0
rhold hold_src hold 1k
xlpf vcp vtune vmid hold en_bias vdd 0 brusk_lpf

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xvco outp outn vtune vb kick en_vco b0 b1 b2 b3 b4 vdd 0 brusk_vco

* next stages: the pump's mirror and the output buffer's input pair on its own tail
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_diode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_tail buf_tail ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_p vdd outp buf_tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf_n vdd outn buf_tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ic v(outp)={vdd/2+0.1} v(outn)={vdd/2-0.1} v(xlpf.zero)=@vcp@
.control
save v(outp) v(outn) v(vdd) v(vtune)
tran 4p @t_stop@ 0 4p
wrdata @dir@/@name@.txt v(outp)-v(outn) v(vdd) v(vtune)
.endc
.end
