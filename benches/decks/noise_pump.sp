pump noise with both sources on, as during the pfd reset
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_cp ven cp_en 1k
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* vctrl held at the lock point, its current sensed as a voltage
vctrl vctrl 0 dc @vctrl@ ac 1
hsense sense 0 vctrl 1

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xcp up upb dn dnb vctrl icp cp_en vdd 0 brusk_cp
xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set filetype=ascii
noise v(sense) vctrl dec 10 1e3 1e11
setplot previous
write @dir@/@name@.raw frequency onoise_spectrum
.endc
.end
