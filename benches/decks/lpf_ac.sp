loop filter: transimpedance from the pump node to vtune with the varactor load, and the hold path
.include @header@
.include @netlist@

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
xlpf vcp vtune vmid hold vdd 0 brusk_lpf

* test current into the pump node, and a dc path far above the filter's impedance
iac 0 vcp dc 0 ac 1
vbias vbias 0 @vtune@
rbias vbias vcp 1g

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
@sweeps@
.endc
.end
