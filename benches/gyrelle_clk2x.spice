* CLK2X from t_lo through 50 ohm, after calibration, since the receiver gates it
* while the LO is held. Its edges take 40 ps from 10 to 90%, as a 50 ps ramp does,
* but have no corners: ngspice cuts the step after each corner of a pulse source,
* and those steps cost a fifth of the running LO's iterations. The first edge
* crosses mid-rail at t_lo + 25 ps. At xtrtol 14 the running LO takes each edge
* in one or two steps, as it takes the circuit's own edges. With the LO held, the
* steps grow past a clock period and skip these edges, so lo_hold drives a pulse.
bclk2x clk2x_source 0 v = time < {t_lo - 0.25/(2*f_lo)} ? 0 :
+ {vdd/2} * (1 + tanh({2*atanh(0.8)/(2*pi*2*f_lo*40p)} * sin(2*pi*{2*f_lo}*(time - {t_lo} - 25p))))
rclk2x clk2x_source clk2x 50
