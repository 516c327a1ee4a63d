* power of both rails over one cycle, with the logic as the routed netlist of kit cells

.option klu method=gear reltol=1e-3
.include $ROOT/ip/jamb_tap_core.spice
.include $ROOT/build/flow/jamb_tap_logic_cells.spice

* rails ramp up from zero, so the run starts from power-up and needs no operating point
Vdd vdd_core 0 pwl(0 0 0.2n {vdd})
Vmon vmon_rail 0 pwl(0 0 0.2n {vmon})

* 125 MHz clock from a 50 ohm source, 100 ps edges
Vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 3.9n 8n)
Rclk clk_source clk_in 50

* reset released in the first cycle, static target 60
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Vtarget6 target6 0 0
Vtarget5 target5 0 {vdd}
Vtarget4 target4 0 {vdd}
Vtarget3 target3 0 {vdd}
Vtarget2 target2 0 {vdd}
Vtarget1 target1 0 0
Vtarget0 target0 0 0

* device under test
Xcore clk_in q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48
+ q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72
+ q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96
+ q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114 q115 q116
+ q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 clk_logic vmon_rail vdd_core 0 jamb_tap_core
Xlogic clk_logic rst_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21
+ q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45
+ q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69
+ q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93
+ q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114
+ q115 q116 q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 target0 target1 target2 target3
+ target4 target5 target6 code0 code1 code2 code3 code4 code5 code6 up down vdd_core 0
+ jamb_tap_logic_cells

* the controller's input on each output, estimated as one inv_1
Xout_code0 code0_b code0 vdd_core 0 sg13g2_inv_1
Xout_code1 code1_b code1 vdd_core 0 sg13g2_inv_1
Xout_code2 code2_b code2 vdd_core 0 sg13g2_inv_1
Xout_code3 code3_b code3 vdd_core 0 sg13g2_inv_1
Xout_code4 code4_b code4 vdd_core 0 sg13g2_inv_1
Xout_code5 code5_b code5 vdd_core 0 sg13g2_inv_1
Xout_code6 code6_b code6 vdd_core 0 sg13g2_inv_1
Xout_up up_b up vdd_core 0 sg13g2_inv_1
Xout_down down_b down vdd_core 0 sg13g2_inv_1

.control
save i(Vdd) i(Vmon) v(vmon_rail) v(vdd_core)
* one whole cycle after reset, which includes the first registered code's switching of the logic
tran 20p 17.2n uic
meas tran core_current avg i(Vdd) from=9n to=17n
meas tran rail_current avg i(Vmon) from=9n to=17n
* peak and charge of the cycle on vmon, for sizing the drawn line's rails
meas tran rail_peak_current min i(Vmon) from=9n to=17n
meas tran rail_charge integ i(Vmon) from=9n to=17n
let core_mw = -core_current * v(vdd_core)[length(v(vdd_core)) - 1] * 1e3
let rail_mw = -rail_current * v(vmon_rail)[length(v(vmon_rail)) - 1] * 1e3
let total = core_mw + rail_mw
let peak_ma = -rail_peak_current * 1e3
let charge_pc = -rail_charge * 1e12
echo "core_rail_mw = $&core_mw"
echo "monitored_rail_mw = $&rail_mw"
echo "total_mw = $&total"
echo "monitored_rail_peak_ma = $&peak_ma"
echo "monitored_rail_charge_pc = $&charge_pc"
.endc
.end
