* test decoder in Icarus driving the channel model through its mode inputs

* reference and inputs through the electrodes' impedance
vvref vref 0 0.7
vin_p src_p 0 sin(0.7 0.5m 100)
vin_n src_n 0 sin(0.7 -0.5m 100)
rsrc_p src_p in_p 10k
rsrc_n src_n in_n 10k
vtest test_in 0 sin(0.7 10m 200)

* tester pins, each edge on a zero crossing of both sines
vshort test_short 0 pwl(0 0 60m 0 60.001m 1.8 120m 1.8 120.001m 0)
vinject test_inject 0 pwl(0 0 120m 0 120.001m 1.8 180m 1.8 180.001m 0)
vsettle settle_pin 0 pwl(0 0 180m 0 180.001m 1.8 240m 1.8 240.001m 0)

* decoder
apins [test_short test_inject settle_pin] [d_test_short d_test_inject d_settle_pin] pin_adc
adecoder [d_test_short d_test_inject d_settle_pin] [d_short d_short_b d_inject d_inject_b d_settle d_settle_b] decoder
agates [d_short d_short_b d_inject d_inject_b d_settle d_settle_b] [short short_b inject inject_b settle settle_b] gate_dac
.model pin_adc adc_bridge in_low=0.6 in_high=1.2
.model decoder d_cosim simulation="ivlng" sim_args=["lesvia_testctl_cosim"]
.model gate_dac dac_bridge out_low=0 out_high=1.8

* complements drive only a gate capacitance here
cshort_b short_b 0 10f
cinject_b inject_b 0 10f
csettle_b settle_b 0 10f

* channel model and the converter's input
nchannel in_p in_n vref test_in short inject settle out lesvia_channel_model
.model lesvia_channel_model lesvia_channel
cload out 0 1p

* ngspice starts in the work folder, beside the compiled model and decoder
.control
set num_threads=1
pre_osdi lesvia_channel.osdi
save in_p in_n vref test_in out short short_b inject inject_b settle settle_b
tran 10u 300m 0 10u
let vdiff = v(in_p) - v(in_n)
let vtest = v(test_in) - v(vref)
let vout = v(out) - v(vref)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata logic_cosim.txt vdiff vtest vout short short_b inject inject_b settle settle_b
.endc

.end
