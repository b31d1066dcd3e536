lesvia model test: the compiled model with set parameters, in normal, short, inject and settle mode
vref vref 0 0.7
vin in_p vref dc 0 ac 0.5
ein in_n vref in_p vref -1
vtest test_in vref dc 0 ac 0
vshort short 0 0
vinject inject 0 0
vsettle settle 0 0
ndut in_p in_n vref test_in short inject settle out lesvia
.model lesvia lesvia_channel gain=80 test_gain=0.9 f_low=0.01 f_low_settle=200 f_high=3000 vn_white=2e-15 vn_flicker=5e-13 af=0.8 vout_offset=0.3
cout out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
pre_osdi @osdi@
op
let level = v(out) - v(vref)
echo "level_v = $&level"
ac dec 20 1e-4 1e6
wrdata normal_ac.txt v(out)
noise v(out) vin dec 20 1 1000
setplot previous
wrdata normal_noise.txt onoise_spectrum
alter vsettle dc 1.8
ac dec 20 1e-4 1e6
wrdata settle_ac.txt v(out)
alter vsettle dc 0
alter vshort dc 1.8
ac dec 20 1e-4 1e6
wrdata short_ac.txt v(out)
alter vinject dc 1.8
alter @vin[acmag] = 0
alter @vtest[acmag] = 1
ac dec 20 1e-4 1e6
wrdata inject_ac.txt v(out)
echo "model test done"
.endc
.end
