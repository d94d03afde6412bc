power-down current of brusk_pll with every logic input at its reset value
.include @header@
.include @netlist@
.include @root@/blocks/brusk_vco.spice
.include @root@/blocks/brusk_pll.spice

* the ip's own supply, measured
vdd vdd 0 {vdd}

* reset values of brusk_seq: en_bias, en_vco, kick and cp_en low, hold high, band 16
vhigh high 0 {vdd}
vlow low 0 0
ren_bias low en_bias 1k
ren_vco low en_vco 1k
rkick low kick 1k
rhold high hold 1k
rcp_en low cp_en 1k
rb0 low band0 1k
rb1 low band1 1k
rb2 low band2 1k
rb3 low band3 1k
rb4 high band4 1k

* reference held low
rref low ref_in 1k

xpll ref_in clk_out div_out up_mon dn_mon en_bias en_vco kick band0 band1 band2 band3 band4
+ hold cp_en vdd 0 brusk_pll

* next stages: the adc, the logic
cclk_out clk_out 0 200f
cdiv_out div_out 0 20f
cup_mon up_mon 0 10f
cdn_mon dn_mon 0 10f

* the parked dividers' flip-flops start from a valid state. left free, the operating point once put
* both latches of the divide-by-3 at mid-supply with 59 uA through them, a state that no latch holds
.nodeset v(xpll.xdiv3.q1)=0 v(xpll.xdiv3.q2)=0 v(xpll.xdiv4.q1)=0 v(xpll.xdiv4.q2)=0

.control
op
let supply = i(vdd)
echo "supply_current_a = $&supply"
.endc
.end
