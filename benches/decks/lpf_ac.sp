loop filter: transimpedance from the pump node to vtune with the varactor load, and the hold path
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* bias enabled throughout, hold high for the first two operating points
ren vdd en 1k
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
xlpf vcp vtune vmid hold en vdd 0 brusk_lpf

* test current into the pump node, and a dc feed that holds it at the lock point once hold is low
* and opens above a few hertz, so the off hold gates leak as they do in lock
iac 0 vcp dc 0 ac 1
vbias vbias 0 @vtune@
lbias vbias feed 1e5
rfeed feed vcp 1e12

* varactor load measured with the tank running, and a probe current for the hold resistance
cload vtune 0 @load@
iprobe 0 vtune dc 0

.control
op
let open = v(vtune)
echo "hold_vtune_v = $&open"
alter iprobe dc = 1u
op
let hold_r = (v(vtune) - op1.open) / 1u
echo "hold_resistance_ohm = $&hold_r"
alter iprobe dc = 0
alter vhold dc = 0
alter rfeed = 1
op
let leak = -i(vbias)
echo "filter_leak_a = $&leak"
@sweeps@
.endc
.end
