* Receiver environment shared by the whole-receiver testbenches, all but CLK2X

* supply through the package, with optional ripple from t_lo
vsupply supply 0 dc {vdd} sin({vdd} {ripple} {f_ripple} {t_lo})
rsupply supply vdd 0.5

* calibration clock and reset
vclkcal clkcal_source 0 pulse(0 {vdd} 50n 50p 50p {50n-50p} 100n)
rclkcal clkcal_source clkcal 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
rreset reset_source rst_n 50

xdut vdd 0 rfp rfn clk2x clkcal rst_n outip outin outqp outqn cal_done gyrelle_rx

* next stage sampling capacitors
cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p
cload_done cal_done 0 50f
