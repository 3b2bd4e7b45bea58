Haclin phase generator timing and supply
.param fclk=545e3
.param period={1/fclk}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 50n 5n 5n {period/2-5n} {period})
rclk clk_source clk 50

xphase clk vss phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss phase_gen

* Estimated switch gate and wiring loads
cphi1 phi1 0 3p
cphi2 phi2 0 3p
cphi1b phi1b 0 2p
cphi2b phi2b 0 2p
cphi1d phi1d 0 2p
cphi1db phi1db 0 2p
cphi2d phi2d 0 2p
cphi2db phi2db 0 2p

.control
save clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd i(vdd)
let clock_pulse = @vclk[pulse]
let per = clock_pulse[6]
let run_stop = 4.2e-6*545e3*per
tran 0.1n $&run_stop 0 0.5n

* Second period, from just before its rising clock edge
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let start = per
let stop = 2 * per + 50e-9

* Non-overlap gaps
meas tran gap_12 trig v(phi1d) val=$&half fall=1 td=$&start targ v(phi2) val=$&half rise=1 td=$&start
meas tran gap_21 trig v(phi2d) val=$&half fall=1 td=$&start targ v(phi1) val=$&half rise=1 td=$&start

* Delayed phase after the early one
meas tran delay_1 trig v(phi1) val=$&half fall=1 td=$&start targ v(phi1d) val=$&half fall=1 td=$&start
meas tran delay_2 trig v(phi2) val=$&half fall=1 td=$&start targ v(phi2d) val=$&half fall=1 td=$&start
meas tran lead_1 trig v(phi1) val=$&half rise=1 td=$&start targ v(phi1d) val=$&half rise=1 td=$&start
meas tran lead_2 trig v(phi2) val=$&half rise=1 td=$&start targ v(phi2d) val=$&half rise=1 td=$&start

* Complement skew
meas tran t_phi1_r when v(phi1)=$&half rise=1 td=$&start
meas tran t_phi1b_f when v(phi1b)=$&half fall=1 td=$&start
meas tran t_phi1_f when v(phi1)=$&half fall=1 td=$&start
meas tran t_phi1b_r when v(phi1b)=$&half rise=1 td=$&start
meas tran t_phi1d_r when v(phi1d)=$&half rise=1 td=$&start
meas tran t_phi1db_f when v(phi1db)=$&half fall=1 td=$&start
meas tran t_phi1d_f when v(phi1d)=$&half fall=1 td=$&start
meas tran t_phi1db_r when v(phi1db)=$&half rise=1 td=$&start
meas tran t_phi2_r when v(phi2)=$&half rise=1 td=$&start
meas tran t_phi2b_f when v(phi2b)=$&half fall=1 td=$&start
meas tran t_phi2_f when v(phi2)=$&half fall=1 td=$&start
meas tran t_phi2b_r when v(phi2b)=$&half rise=1 td=$&start
meas tran t_phi2d_r when v(phi2d)=$&half rise=1 td=$&start
meas tran t_phi2db_f when v(phi2db)=$&half fall=1 td=$&start
meas tran t_phi2d_f when v(phi2d)=$&half fall=1 td=$&start
meas tran t_phi2_f2 when v(phi2)=$&half fall=2 td=$&start
meas tran t_phi2db_r when v(phi2db)=$&half rise=1 td=$&start

* Edges, 10 to 90 percent
foreach node phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
  meas tran r_$node trig v($node) val=$&low rise=1 td=$&start targ v($node) val=$&high rise=1 td=$&start
  meas tran f_$node trig v($node) val=$&high fall=1 td=$&start targ v($node) val=$&low fall=1 td=$&start
end

* Supply over one full period
meas tran supply_avg avg i(vdd) from=$&start to=$&stop

compose gaps values $&gap_12 $&gap_21
compose delays values $&delay_1 $&delay_2
compose leads values $&lead_1 $&lead_2
compose true_edges values $&t_phi1_r $&t_phi1_f $&t_phi1d_r $&t_phi1d_f $&t_phi2_r $&t_phi2_f $&t_phi2d_r $&t_phi2d_f
compose complement_edges values $&t_phi1b_f $&t_phi1b_r $&t_phi1db_f $&t_phi1db_r $&t_phi2b_f $&t_phi2b_r $&t_phi2db_f $&t_phi2db_r
let skews = complement_edges - true_edges
compose rises values $&r_phi1 $&r_phi1b $&r_phi1d $&r_phi1db $&r_phi2 $&r_phi2b $&r_phi2d $&r_phi2db
compose falls values $&f_phi1 $&f_phi1b $&f_phi1d $&f_phi1db $&f_phi2 $&f_phi2b $&f_phi2d $&f_phi2db
let gap_min_ns = vecmin(gaps) * 1e9
let gap_max_ns = vecmax(gaps) * 1e9
let delay_min_ns = vecmin(delays) * 1e9
let delay_max_ns = vecmax(delays) * 1e9
let lead_min_ns = vecmin(leads) * 1e9
let skew_max_ns = vecmax(abs(skews)) * 1e9
let rise_max_ns = vecmax(rises) * 1e9
let fall_max_ns = vecmax(falls) * 1e9
let supply_ua = -supply_avg * 1e6
print gap_min_ns gap_max_ns delay_min_ns delay_max_ns lead_min_ns skew_max_ns rise_max_ns fall_max_ns supply_ua

* Phase lengths, each early phase from its rise to its fall
let phi1_ns = (t_phi1_f - t_phi1_r) * 1e9
let phi2_ns = (t_phi2_f2 - t_phi2_r) * 1e9
let phase_min_ns = phi1_ns
if phi2_ns < phase_min_ns
  let phase_min_ns = phi2_ns
end
print phi1_ns phi2_ns phase_min_ns
.endc
.end
