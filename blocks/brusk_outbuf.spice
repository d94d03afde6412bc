.subckt brusk_outbuf inp inn ib en clk_out clk_div vdd vss

* enable input
XMen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum gate load
XMen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced edge
XMen2_n en_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives one switch
XMen2_p en_on en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives one switch

* bias mirror
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low tail vdsat
XMib_off ib en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ collapses every mirror when off

* input coupling and bias
* The tank's common mode falls to 0.66 V at ss and -40 C, too low for the tail's headroom, so the
* pair is ac-coupled and biased at 0.6 vdd of its own. A separate divider is used because the duty
* reference ladder has no tap near 0.6 vdd and 0.75 vdd would take the gates past 1.98 V at ff_cold.
XCin_p inp gin_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, 0.92 of the tank swing at the gate
XCin_n inn gin_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches the other side
XRin_p vin gin_p vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 50 kohm, corner near 15 mhz
XRin_n vin gin_n vss sky130_fd_pr__res_high_po w=0.35 l=53 $ matches the other side
XMvin_on vin_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider off with the buffer
XRvin_1 vin_top vin_a vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit, two above
XRvin_2 vin_a vin vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit
XRvin_3 vin vin_b vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit, three below
XRvin_4 vin_b vin_c vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit
XRvin_5 vin_c vss vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit
XCvin vin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff against the tank's second harmonic

* cml isolation stage
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 6x mirror, 600 uA
XMin_p cml_n gin_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switching under 25 ff
XMin_n cml_p gin_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the other side
XRload_n vdd cml_n vss sky130_fd_pr__res_high_po w=1.41 l=4.65 $ 1.5 kohm, 0.9 v swing
XRload_p vdd cml_p vss sky130_fd_pr__res_high_po w=1.41 l=4.65 $ 1.5 kohm, 0.9 v swing

* ac coupling into the slicer
XCcouple cml_p slice sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, 5x the slicer gate
XRsbias sbias slice vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm, corner 130 mhz

* clock driver chain
XMs1_n s1 slice vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slicer, 20 ff against 100 ff coupling
XMs1_p s1 slice vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ slicer, trip near mid-rail
XMs2_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fanout 3
XMs2_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ fanout 3
XMout_n clk_out s2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fast edges into 200 ff
XMout_p clk_out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ fast edges into 200 ff

* divider clock
XMd1_n d1 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light tap on the chain
XMd1_p d1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light tap on the chain
XMd2_n clk_div d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the tspc input
XMd2_p clk_div d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tspc input

* duty sense
* The lower leg is 4 % long, so the loop holds the mean of clk_out near 49 %. The edges into
* 200 fF leave about 1 % less area under the high phase than the mid-rail crossings show.
* clk_out is parked high while disabled and drew 44 uA through the sense legs, so their foot
* is switched.
XRfilt_out clk_out filt vss sky130_fd_pr__res_high_po w=0.69 l=40 $ 20 kohm, 1 ns with the lower leg
XRfilt_bot filt filt_foot vss sky130_fd_pr__res_high_po w=0.69 l=41.7 $ quarter-scale sense level for the pmos pair
XMfilt_on filt_foot en_on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 30 ohm, small beside the 20 kohm leg
XCfilt filt vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff ripple filter
XMref_on ref_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, drop under 3 mv
XRref_1 ref_top ref_c vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit
XRref_2 ref_c ref_b vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit
XRref_3 ref_b ref vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit
XRref_4 ref vss vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm unit

* duty integrator
XMota_nb pbias ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1/5 mirror, 20 ua
XMota_pb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail reference
XMota_t ota_s pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 ua tail
XMota_f ota_d filt ota_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low offset
XMota_r sbias ref ota_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low offset
XMota_ld ota_d ota_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XMota_lo sbias ota_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XCsbias sbias vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf, loop bandwidth near 5 mhz, damped down to 0.8 v of tank swing at ss_cold
XMsbias_off sbias en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks clk_out high when off

* startup follower
* The gate follows the slicer output through a 20 ns filter. It is at vdd while clk_out is parked,
* so the follower lifts sbias within a few ns of enable, and it sits near vdd/2 once the clock runs.
XRboost s1 boost_g vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm
XCboost boost_g vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff
XMboost ref_top boost_g sbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off once the clock runs

* wire loads
cw_clk_out clk_out vss 15f $ 150 um met3 to the adc clock pin
cw_clk_div clk_div vss 3f $ 30 um met2 to the divide-by-2
.ends brusk_outbuf
