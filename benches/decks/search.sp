loop filter search voltage after en_bias rises with hold high
.include @header@
.include @netlist@
@temperature@

* supplies, enable and hold, 1 kohm source impedance
vdd vdd 0 {vdd}
vdd_filter vdd_filter 0 {vdd}
ven ven 0 pwl(0 0 @t_en@ 0 @t_en_end@ {vdd})
ren_bias ven en_bias 1k
vhold vhold 0 @hold@
rhold vhold hold 1k

* bias for vmid, and the filter, whose search divider runs from en_bias
xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xlpf vcp vtune vmid hold en_bias vdd_filter 0 brusk_lpf

* next stages
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvaractors vtune 0 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

.ic v(vcp)=@start@ v(vtune)=@start@ v(xlpf.zero)=@start@
.control
tran 1n @t_stop@ 0 1n
wrdata @dir@/@name@.txt v(xlpf.zero) v(vtune) i(vdd_filter) v(xlpf.vsearch)
.endc
.end
