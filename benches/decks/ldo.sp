ldo: level, loop gain, rejection, noise and dropout of the oscillator's regulator
.include @header@
.include @netlist@
.include @probe@

* supply, ac only where asked
vdd vdd 0 dc {vdd} ac 0

* enables, 1 kohm source impedance
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_vco ven en 1k

* bias, reference and regulator, wired as they are meant to sit in brusk_vco
xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xvref vref en vdd 0 brusk_vref
xldo vreg vref vb en vdd 0 brusk_ldo_probe

* bias loads: the pump's reference and the buffer's mirror
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* the core's feed, its top capacitor and its average draw, about 4 ma at top
XRt0 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt1 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt2 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt3 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt4 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt5 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt6 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt7 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt8 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt9 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt10 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XRt11 vreg top 0 sky130_fd_pr__res_high_po w=5.73 l=1.8
XCtop top 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRcore top 0 0 sky130_fd_pr__res_high_po w=@load_w@ l=1.8

* current injection at the loop's break, for the loop gain
iprobe 0 xldo.@brk@ dc 0 ac 0

.control
set numdgt=10
set filetype=ascii
op
let supply = i(vdd)
echo "ldo_vreg_v = $&v(vreg)"
echo "ldo_top_v = $&v(top)"
echo "supply_current_a = $&supply"

* loop gain by voltage and then current injection at the break
alter @v.xldo.vprobe[acmag]=1
ac dec 20 1k 1g
let forward = v(xldo.@brk@_probe)
let back = v(xldo.@brk@)
wrdata @dir@/ldo_voltage.txt real(forward) imag(forward) real(back) imag(back)
alter @v.xldo.vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1k 1g
let into = -i(v.xldo.vprobe)
wrdata @dir@/ldo_current.txt real(into) imag(into)
alter @iprobe[acmag]=0

* supply rejection
alter @vdd[acmag]=1
ac dec 20 1k 1g
let vreg_gain = mag(v(vreg))
let top_gain = mag(v(top))
wrdata @dir@/ldo_rejection.txt vreg_gain top_gain
alter @vdd[acmag]=0

* output noise, every device counted
noise v(vreg) vdd dec 20 1k 100meg 1
setplot previous
write @dir@/ldo_noise_vreg.raw
noise v(top) vdd dec 20 1k 100meg 1
setplot previous
write @dir@/ldo_noise_top.raw

* dropout
dc vdd @dc_low@ @dc_high@ 0.005
wrdata @dir@/ldo_dc.txt v(vreg)
.endc
.end
