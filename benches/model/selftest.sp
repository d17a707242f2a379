* selftest: the model and the self-test logic through one tester sequence
{supplies}
{model_card}

* bench supply: 10 us ramp, then steady
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
NDUT vddio 0 kick sense vccd bcfit

VCC vc 0 {vcore}
RCC vc vccd 10
CSENSE sense 0 20f

* tester: 50 MHz clock with 1 ns edges, reset released at 1 us, TEST and the shift strobe
VCLK ck 0 pulse(0 {vcore} 0 1n 1n 9n 20n)
RCLK ck clk 50
CCLK clk 0 100f
VRST rs 0 pwl(0 0 1u 0 1.001u {vcore})
RRST rs rst 50
RST st start 50
CST start 0 100f
RSH sh shift 50
CSH shift 0 100f
{stimulus}

* logic in, logic out; the kick drives TEST_KICK through 100 Ohm as the kick bench does
ain [clk rst start sense shift] [d_clk d_rst d_start d_sense d_shift] tologic
.model tologic adc_bridge(in_low={0.5*vcore} in_high={0.5*vcore} rise_delay=50p fall_delay=50p)
alogic [d_clk d_rst d_start d_sense d_shift] [d_kick d_busy d_done d_pass d_sdo] selftest
.model selftest d_cosim(simulation="ivlng" sim_args=["{logic}"] delay=100p)
aout [d_kick d_busy d_done d_pass d_sdo] [kq busy done pass sdo] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vcore} t_rise=200p t_fall=200p)
RKQ kq kick 100

.control
pre_osdi {osdi}
set num_threads=1
save v(clk) v(start) v(shift) v(sense) v(kick) v(busy) v(done) v(pass) v(sdo) v(vddio) i(vpin)
tran 1n {t_stop} 0 2n uic
write selftest.raw
.endc
.end
