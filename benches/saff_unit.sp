* saff unit: decision time, hold through precharge and late input reversal, energy and tap load of single flip-flops

.option method=gear reltol=1e-4

* rails
Vdd vdd 0 {vdd}
Vff vdd_ff 0 {vdd}
Vmon vmon_rail 0 {vmon}

* strobe, two cycles
* the pwl stands for strobe_root and each inverter pair for one strobe leaf driver (sizes estimated)
Vstrobe strobe_src 0 pwl(0 0 4.2n 0 4.3n {vdd} 8.2n {vdd} 8.3n 0 12.2n 0 12.3n {vdd} 16.2n {vdd} 16.3n 0)
Rstrobe strobe_src strobe_in 50
Xroot_n strobe_mid strobe_in 0 0 sg13_lv_nmos w=2u l=0.13u
Xroot_p strobe_mid strobe_in vdd vdd sg13_lv_pmos w=4u l=0.13u
Xleaf_a_n strobe_a strobe_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Xleaf_a_p strobe_a strobe_mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xleaf_b_n strobe_b strobe_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Xleaf_b_p strobe_b strobe_mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xleaf_c_n strobe_c strobe_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Xleaf_c_p strobe_c strobe_mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xleaf_d_n strobe_d strobe_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Xleaf_d_p strobe_d strobe_mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xleaf_e_n strobe_e strobe_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Xleaf_e_p strobe_e strobe_mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xleaf_f_n strobe_f strobe_mid 0 0 sg13_lv_nmos w=1u l=0.13u
Xleaf_f_p strobe_f strobe_mid vdd vdd sg13_lv_pmos w=2u l=0.13u

* tap inputs
* each tap is a pwl at vmon levels behind 2 kohm and 6 fF, an estimate of a line stage's drive and node load
* case a: passed, then not reached
Vtap_a_n src_a_n 0 pwl(0 0 2n 0 2.05n {vmon} 10n {vmon} 10.05n 0)
Vtap_a_i src_a_i 0 pwl(0 {vmon} 2n {vmon} 2.05n 0 10n 0 10.05n {vmon})
* case b: not reached, then passed
Vtap_b_n src_b_n 0 pwl(0 0 10n 0 10.05n {vmon})
Vtap_b_i src_b_i 0 pwl(0 {vmon} 10n {vmon} 10.05n 0)
* case c: boundary, +10 mV then -10 mV
Vtap_c_n src_c_n 0 pwl(0 {vmon/2+0.005} 10n {vmon/2+0.005} 10.05n {vmon/2-0.005})
Vtap_c_i src_c_i 0 pwl(0 {vmon/2-0.005} 10n {vmon/2-0.005} 10.05n {vmon/2+0.005})
* case d: boundary, -10 mV then +10 mV
Vtap_d_n src_d_n 0 pwl(0 {vmon/2-0.005} 10n {vmon/2-0.005} 10.05n {vmon/2+0.005})
Vtap_d_i src_d_i 0 pwl(0 {vmon/2+0.005} 10n {vmon/2+0.005} 10.05n {vmon/2-0.005})
* case e: the taps reverse 1.0 ns after each strobe, as when the clear arrives
Vtap_e_n src_e_n 0 pwl(0 0 2n 0 2.05n {vmon} 5.3n {vmon} 5.35n 0 13.3n 0 13.35n {vmon})
Vtap_e_i src_e_i 0 pwl(0 {vmon} 2n {vmon} 2.05n 0 5.3n 0 5.35n {vmon} 13.3n {vmon} 13.35n 0)
* case f: the taps cross at the strobe in 100 ps ramps, as at the edge of the line; either decision is right
Vtap_f_n src_f_n 0 pwl(0 0 4.28n 0 4.38n {vmon} 12.28n {vmon} 12.38n 0)
Vtap_f_i src_f_i 0 pwl(0 {vmon} 4.28n {vmon} 4.38n 0 12.28n 0 12.38n {vmon})

Rtap_a_n src_a_n n_a 2k
Rtap_a_i src_a_i i_a 2k
Rtap_b_n src_b_n n_b_line 2k
Rtap_b_i src_b_i i_b 2k
Rtap_c_n src_c_n n_c 2k
Rtap_c_i src_c_i i_c 2k
Rtap_d_n src_d_n n_d 2k
Rtap_d_i src_d_i i_d 2k
Rtap_e_n src_e_n n_e 2k
Rtap_e_i src_e_i i_e 2k
Rtap_f_n src_f_n n_f 2k
Rtap_f_i src_f_i i_f 2k
Cline_a_n n_a 0 6f
Cline_a_i i_a 0 6f
Cline_b_n n_b_line 0 6f
Cline_b_i i_b 0 6f
Cline_c_n n_c 0 6f
Cline_c_i i_c 0 6f
Cline_d_n n_d 0 6f
Cline_d_i i_d 0 6f
Cline_e_n n_e 0 6f
Cline_e_i i_e 0 6f
Cline_f_n n_f 0 6f
Cline_f_i i_f 0 6f

* senses the charge that one flip-flop input draws from its tap
Vsense n_b_line n_b 0

* flip-flops under test
Xff_a n_a i_a strobe_a q_a vdd_ff 0 saff
Xff_b n_b i_b strobe_b q_b vdd_ff 0 saff
Xff_c n_c i_c strobe_c q_c vdd_ff 0 saff
Xff_d n_d i_d strobe_d q_d vdd_ff 0 saff
Xff_e n_e i_e strobe_e q_e vdd_ff 0 saff
Xff_f n_f i_f strobe_f q_f vdd_ff 0 saff

* logic loads, three kit gate inputs per q as an estimate of the majority filters
Xload_a1 load_a1 q_a vdd 0 sg13g2_inv_1
Xload_a2 load_a2 q_a vdd 0 sg13g2_inv_1
Xload_a3 load_a3 q_a vdd 0 sg13g2_inv_1
Xload_b1 load_b1 q_b vdd 0 sg13g2_inv_1
Xload_b2 load_b2 q_b vdd 0 sg13g2_inv_1
Xload_b3 load_b3 q_b vdd 0 sg13g2_inv_1
Xload_c1 load_c1 q_c vdd 0 sg13g2_inv_1
Xload_c2 load_c2 q_c vdd 0 sg13g2_inv_1
Xload_c3 load_c3 q_c vdd 0 sg13g2_inv_1
Xload_d1 load_d1 q_d vdd 0 sg13g2_inv_1
Xload_d2 load_d2 q_d vdd 0 sg13g2_inv_1
Xload_d3 load_d3 q_d vdd 0 sg13g2_inv_1
Xload_e1 load_e1 q_e vdd 0 sg13g2_inv_1
Xload_e2 load_e2 q_e vdd 0 sg13g2_inv_1
Xload_e3 load_e3 q_e vdd 0 sg13g2_inv_1
Xload_f1 load_f1 q_f vdd 0 sg13g2_inv_1
Xload_f2 load_f2 q_f vdd 0 sg13g2_inv_1
Xload_f3 load_f3 q_f vdd 0 sg13g2_inv_1

* analysis
.control
save v(vdd) v(vmon_rail) v(strobe_a) v(strobe_b) v(strobe_c) v(strobe_d) v(strobe_e) v(strobe_f)
+ v(q_a) v(q_b) v(q_c) v(q_d) v(q_e) v(q_f) v(n_c) v(i_c) i(vff) i(vsense)
tran 5p 20n

let rail = v(vdd)[0]
let half = 0.5 * rail
let band = 0.1 * rail
let k = vector(length(time))

* strobe edges at each leaf
foreach case a b c d e f
  meas tran first_$case when v(strobe_$case)=half rise=1
  meas tran second_$case when v(strobe_$case)=half rise=2
  meas tran close_$case when v(strobe_$case)=half fall=2
end

* q of each case in the second cycle, the first cycle being the opposite
let target_a = 0
let target_b = rail
let target_c = 0
let target_d = rail
let target_e = 0
let end_f = close_f
meas tran q_end_f find v(q_f) at=$&end_f
let target_f = rail * (q_end_f gt half)

* settling in the second cycle
* each time runs to the last point more than 10% away from the new rail, interpolated to the
* crossing; a q that never settles reads as the whole strobe pulse, so the run never voids
foreach case a b c d e f
  let away = abs(v(q_$case) - target_$case)
  let index = vecmax(k * (time gt second_$case) * (time lt close_$case) * (away gt band))
  let away0 = away[index]
  let away1 = away[index + 1]
  let step = away0 - away1
  let step = step + (step eq 0) * 1e-9
  let settled = away1 le band
  let crossing = time[index] + settled * (away0 - band) / step * (time[index + 1] - time[index])
  let settle_$case = (crossing - second_$case) * (index gt 0)
end
let decide_passed = settle_b * 1e12
let decide_missed = ((settle_a gt settle_e) * settle_a + (settle_a le settle_e) * settle_e) * 1e12
let decide_boundary = ((settle_c gt settle_d) * settle_c + (settle_c le settle_d) * settle_d) * 1e12
let decide_crossing = settle_f * 1e12

* start of the hold check after each strobe
let hold_a = 0.8n
let hold_b = 0.8n
let hold_c = 3n
let hold_d = 3n
let hold_e = 0.8n

* decisions 3.0 ns after each strobe, and hold through each precharge and the reversals of case e
let q_errors = 0
let hold_errors = 0
foreach case a b c d e
  let look1 = first_$case + 3n
  let look2 = second_$case + 3n
  meas tran q1_$case find v(q_$case) at=$&look1
  meas tran q2_$case find v(q_$case) at=$&look2
  let expect1 = target_$case lt half
  let expect2 = target_$case gt half
  let q_errors = q_errors + abs((q1_$case gt half) - expect1) + abs((q2_$case gt half) - expect2)

  let from1 = first_$case + hold_$case
  let from2 = second_$case + hold_$case
  let until1 = second_$case
  let drift1 = abs(v(q_$case) - rail * expect1)
  let drift2 = abs(v(q_$case) - target_$case)
  meas tran drift1_$case max drift1 from=$&from1 to=$&until1
  meas tran drift2_$case max drift2 from=$&from2 to=20n
  let hold_errors = hold_errors + (drift1_$case gt band) + (drift2_$case gt band)
end

* energy of six flip-flops over two whole cycles
meas tran charge integ i(vff) from=4n to=20n
let energy = -charge * rail / 12 * 1e15

* tap load while the flip-flop precharges, and kickback onto a boundary pair
meas tran tap_charge integ i(vsense) from=9.9n to=10.6n
let tap_cap = tap_charge / v(vmon_rail)[0] * 1e15
let pair = v(n_c) - v(i_c)
let kick_from = second_c - 0.1n
let kick_to = second_c + 0.5n
meas tran pair_ref find pair at=$&kick_from
meas tran pair_max max pair from=$&kick_from to=$&kick_to
meas tran pair_min min pair from=$&kick_from to=$&kick_to
let kick_up = pair_max - pair_ref
let kick_down = pair_ref - pair_min
let kickback = ((kick_up gt kick_down) * kick_up + (kick_up le kick_down) * kick_down) * 1e3

echo "decide_passed_ps = $&decide_passed"
echo "decide_missed_ps = $&decide_missed"
echo "decide_boundary_ps = $&decide_boundary"
echo "decide_crossing_ps = $&decide_crossing"
echo "q_errors = $&q_errors"
echo "hold_errors = $&hold_errors"
echo "energy_fj = $&energy"
echo "tap_cap_ff = $&tap_cap"
echo "kickback_mv = $&kickback"
.endc
.end
