ifk_ll__dlrtp_1 minimum RESET_B low pulse width

.param vdd=1.8
.temp 25
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ifk_ll__dlrtp_1/ifk_ll__dlrtp_1.spice

* pulse timing
.param slew=100p
.param pulse_start=5n
.param width=2n
.param settle=5n

* values the control block needs
.csparam half = {vdd/2}
.csparam read_time = {pulse_start + slew/2 + width + settle}

* supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* write 1, then keep the latch closed
vgate gate 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vd d 0 {vdd}

* width is taken between the 50% points. Pulses shorter than the slew
* become triangles that still cross 50%, so the search can start at 1 ps.
* B-source parameters are pasted in as text, braces or not, so they are
* used bare and bracketed by hand.
breset_b reset_b 0 v = vdd * min(1, max(0, 0.5 + (abs(time - (pulse_start + slew/2 + width/2)) - width/2) / slew))

xdut d gate reset_b vgnd vgnd vpwr vpwr q ifk_ll__dlrtp_1
cload q 0 5f

.control
set num_threads=1

* full reset
tran 1p $&read_time 0 1p
meas tran t_reset_q_fall trig v(reset_b) val=$&half fall=1 targ v(q) val=$&half fall=1
let q_full = v(q)[length(v(q)) - 1]
print q_full
set delay = "$&t_reset_q_fall"
destroy all

* bisection on the low pulse width, Q read at the end of each run
set lower = 1e-12
set upper = 2e-9
set q_min_fail = 0
repeat 20
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alterparam width = $middle
  reset
  tran 1p $&read_time 0 1p
  let q_read = v(q)[length(v(q)) - 1]
  let q_low = vecmin(v(q))
  echo "search width $middle q_min $&q_low q_read $&q_read"
  if q_read < half
    set upper = "$middle"
  else
    set lower = "$middle"
    set q_min_fail = "$&q_low"
  end
  destroy all
end

* t_min stays at 2 ns when no width in the range clears the latch
let t_min = $upper
let t_fail = $lower
let q_min_fail = $q_min_fail
print t_min t_fail q_min_fail

* pulse between the reset delay and t_min
let width_between = ($delay + $upper) / 2
print width_between
alterparam width = $&width_between
reset
tran 1p $&read_time 0 1p
let q_min_between = vecmin(v(q))
let q_end_between = v(q)[length(v(q)) - 1]
print q_min_between q_end_between
.endc

.end
