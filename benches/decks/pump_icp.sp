pump up and down currents over the control voltage, levels in mV
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
ven ven 0 {vdd}
ren_bias ven en_bias 1k
ren_cp ven cp_en 1k
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vctrl vctrl 0 0.9

xbias en_bias vdd 0 icp ib_buf vb vmid brusk_bias
xcp up upb dn dnb vctrl icp cp_en vdd 0 brusk_cp
xib_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
foreach level @levels@
  let volts = $level / 1000
  alter vctrl dc = $&volts
  alter vup dc = @vdd@
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = @vdd@
  op
  let source_up = i(vctrl)
  echo "up_$level = $&source_up"
  alter vup dc = 0
  alter vupb dc = @vdd@
  alter vdn dc = @vdd@
  alter vdnb dc = 0
  op
  let sink_dn = -i(vctrl)
  echo "dn_$level = $&sink_dn"
end
.endc
.end
