ifk_ll__dlclkrp_1 RESET_B asserted in the middle of GCLK pulses

* clock, 100 ps full-rail ramps, times at the 50% points
.param slew=100p
.param first=2n
.param period=4n
.param high=2n

* RESET_B falls this long after CLK rises, and rises in the middle of the gated pulse
.param early=0.3n
.param middle={high/2}
.param late={high - 0.3n}
.param release={high/2}

* CLK pulse n rises at first + (n - 1) * period
* 1 normal, 2 asserted early, 3 gated, 4 asserted middle, 5 gated,
* 6 asserted late, 7 gated, 8 resumed
.param t2={first + period}
.param t3={first + 2*period}
.param t4={first + 3*period}
.param t5={first + 4*period}
.param t6={first + 5*period}
.param t7={first + 6*period}
.param t8={first + 7*period}
.param t9={first + 8*period}
.csparam stop={t9}

* supplies
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* stimulus
vgate gate 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first - slew/2} {slew} {slew} {high - slew} {period})
vreset_b reset_b 0 pwl(
+ 0 {vdd}
+ {t2 + early - slew/2} {vdd} {t2 + early + slew/2} 0
+ {t3 + release - slew/2} 0 {t3 + release + slew/2} {vdd}
+ {t4 + middle - slew/2} {vdd} {t4 + middle + slew/2} 0
+ {t5 + release - slew/2} 0 {t5 + release + slew/2} {vdd}
+ {t6 + late - slew/2} {vdd} {t6 + late + slew/2} 0
+ {t7 + release - slew/2} 0 {t7 + release + slew/2} {vdd})

xdut clk gate reset_b vgnd vgnd vpwr vpwr gclk ifk_ll__dlclkrp_1
cload gclk 0 5f

* widths of the asserted and resumed pulses, each search starting in the low phase before
.meas tran clk_width_early trig v(clk) val={vdd/2} rise=1 td={t2 - period/4} targ v(clk) val={vdd/2} fall=1 td={t2 - period/4}
.meas tran gclk_width_early trig v(gclk) val={vdd/2} rise=1 td={t2 - period/4} targ v(gclk) val={vdd/2} fall=1 td={t2 - period/4}
.meas tran gclk_delay_early trig v(clk) val={vdd/2} rise=1 td={t2 - period/4} targ v(gclk) val={vdd/2} rise=1 td={t2 - period/4}

.meas tran clk_width_middle trig v(clk) val={vdd/2} rise=1 td={t4 - period/4} targ v(clk) val={vdd/2} fall=1 td={t4 - period/4}
.meas tran gclk_width_middle trig v(gclk) val={vdd/2} rise=1 td={t4 - period/4} targ v(gclk) val={vdd/2} fall=1 td={t4 - period/4}
.meas tran gclk_delay_middle trig v(clk) val={vdd/2} rise=1 td={t4 - period/4} targ v(gclk) val={vdd/2} rise=1 td={t4 - period/4}

.meas tran clk_width_late trig v(clk) val={vdd/2} rise=1 td={t6 - period/4} targ v(clk) val={vdd/2} fall=1 td={t6 - period/4}
.meas tran gclk_width_late trig v(gclk) val={vdd/2} rise=1 td={t6 - period/4} targ v(gclk) val={vdd/2} fall=1 td={t6 - period/4}
.meas tran gclk_delay_late trig v(clk) val={vdd/2} rise=1 td={t6 - period/4} targ v(gclk) val={vdd/2} rise=1 td={t6 - period/4}

.meas tran clk_width_resumed trig v(clk) val={vdd/2} rise=1 td={t8 - period/4} targ v(clk) val={vdd/2} fall=1 td={t8 - period/4}
.meas tran gclk_width_resumed trig v(gclk) val={vdd/2} rise=1 td={t8 - period/4} targ v(gclk) val={vdd/2} fall=1 td={t8 - period/4}
.meas tran gclk_delay_resumed trig v(clk) val={vdd/2} rise=1 td={t8 - period/4} targ v(gclk) val={vdd/2} rise=1 td={t8 - period/4}

* gated cycles, from the low phase before the gated pulse to the low phase after it
.meas tran gated_max_early max v(gclk) from={t3 - period/4} to={t4 - period/4}
.meas tran gated_min_early min v(gclk) from={t3 - period/4} to={t4 - period/4}
.meas tran gated_max_middle max v(gclk) from={t5 - period/4} to={t6 - period/4}
.meas tran gated_min_middle min v(gclk) from={t5 - period/4} to={t6 - period/4}
.meas tran gated_max_late max v(gclk) from={t7 - period/4} to={t8 - period/4}
.meas tran gated_min_late min v(gclk) from={t7 - period/4} to={t8 - period/4}

* the transient runs here, not from a .tran line, because batch mode would run
* a .tran a second time after the control block
.control
set num_threads=1
tran 1p $&stop 0 1p
set wr_singlescale
set wr_vecnames
wrdata reset_mid_pulse_waves.txt v(clk) v(reset_b) v(gclk)
.endc

.end
