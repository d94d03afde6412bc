bandgap reference brusk_vref into the regulator's filter
.include @header@
.include @netlist@
@temperature@

* supply, and en through 1 kohm with a 100 ps edge
vdd vdd 0 dc {vdd} ac 1
ven ven 0 dc 0 pwl(0 0 @t_en@ 0 @t_en_end@ {vdd})
ren ven en 1k

xvref vref en vdd 0 brusk_vref

* next stage: the regulator's filter and the gate behind it
xrfilter vref vfilter 0 sky130_fd_pr__res_xhigh_po w=0.35 l=136
xcfilter vfilter 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xgate 0 vfilter 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* en low
op
let off = i(vdd)
echo "off_current_a = $&off"

* en high: level, supply current, line sweep, rejection and noise
alter ven dc = @vdd@
op
let level = v(vref)
let supply = i(vdd)
echo "vref_v = $&level"
echo "supply_current_a = $&supply"
dc vdd @vdd_low@ @vdd_high@ @vdd_step@
wrdata @dir@/@name@_line.txt v(vref)
ac dec 20 1k 100meg
let gain = mag(v(vref))
wrdata @dir@/@name@_ac.txt gain
noise v(vref) vdd dec 20 1k 100meg
setplot previous
wrdata @dir@/@name@_noise.txt onoise_spectrum

* start from en low
alter ven dc = 0
tran 0.1n @t_stop@ 0 0.1n
wrdata @dir@/@name@_settle.txt v(vref) v(en)
.endc
.end
