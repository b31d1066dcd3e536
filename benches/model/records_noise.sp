lesvia model records: .noise of the model over the record's band, which sizes the seeded noise record
vref vref 0 0.7
vin in_p vref dc 0 ac 1
rtin vref test_in 10k
vshort short 0 0
vinject inject 0 0
vsettle settle 0 0
ndut in_p vref vref test_in short inject settle out lesvia
.model lesvia lesvia_channel @parameters@
cconv out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
pre_osdi @osdi@
noise v(out) vin dec 20 @f_start@ @f_stop@
setplot previous
wrdata records_noise.txt inoise_spectrum onoise_spectrum
echo "records noise deck done"
.endc
.end
