ifk_ll__dlrtp_1 function and delay

.param vdd=1.8
.temp 25
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ifk_ll__dlrtp_1/ifk_ll__dlrtp_1.spice

* supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* stimulus, 100 ps full-rail ramps
vgate gate 0 pwl(
+ 0 {vdd} 20n {vdd} 20.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0
+ 65n 0 65.1n {vdd})
vd d 0 pwl(
+ 0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd}
+ 22.5n {vdd} 22.6n 0 25n 0 25.1n {vdd} 27.5n {vdd} 27.6n 0
+ 37.5n 0 37.6n {vdd} 40n {vdd} 40.1n 0 42.5n 0 42.6n {vdd})
vreset_b reset_b 0 pwl(
+ 0 {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd}
+ 70n {vdd} 70.1n 0 75n 0 75.1n {vdd})

xdut d gate reset_b vgnd vgnd vpwr vpwr q ifk_ll__dlrtp_1
cload q 0 5f

.tran 1p 80n 0 1p

* transparent
.meas tran q_follow1 find v(q) at=9.8n
.meas tran q_follow0 find v(q) at=14.8n

* hold 1 with D toggling
.meas tran q_hold1 find v(q) at=29.8n
.meas tran q_hold1_min min v(q) from=20.5n to=30n

* open on D=0, then hold 0 with D toggling
.meas tran q_open0 find v(q) at=34.8n
.meas tran q_hold0 find v(q) at=44.8n
.meas tran q_hold0_max max v(q) from=35.5n to=45n

* open on D=1, close storing 1
.meas tran q_open1 find v(q) at=49.8n
.meas tran q_store1 find v(q) at=54.8n

* reset while closed, D=1 at the input
.meas tran q_reset_closed find v(q) at=59.8n
.meas tran q_after_reset find v(q) at=64.8n
.meas tran q_after_reset_max max v(q) from=60.5n to=65n

* reset while open with D=1
.meas tran q_reopen1 find v(q) at=69.8n
.meas tran q_reset_open find v(q) at=74.8n
.meas tran q_release find v(q) at=79.8n

* delays, 50% to 50%
.meas tran t_d_q_rise trig v(d) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran t_d_q_fall trig v(d) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran t_gate_q_fall trig v(gate) val={vdd/2} td=29n rise=1 targ v(q) val={vdd/2} td=29n fall=1
.meas tran t_gate_q_rise trig v(gate) val={vdd/2} td=44n rise=1 targ v(q) val={vdd/2} td=44n rise=1
.meas tran t_reset_q_fall trig v(reset_b) val={vdd/2} td=54n fall=1 targ v(q) val={vdd/2} td=54n fall=1
.meas tran t_release_q_rise trig v(reset_b) val={vdd/2} td=74n rise=1 targ v(q) val={vdd/2} td=74n rise=1

.control
* no run here, because batch mode runs the .tran line after this block
set num_threads=1
.endc

.end
