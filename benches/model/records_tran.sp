lesvia model records: the model driven by a seeded input noise record, read back on a fixed time grid
vref vref 0 0.7
* the record enters as a differential input through a file source, linear between samples
anoise %vd([in_p vref]) record
.model record filesource (file="@record@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
rtin vref test_in 10k
vshort short 0 0
vinject inject 0 0
vsettle settle 0 0
ndut in_p vref vref test_in short inject settle out lesvia
.model lesvia lesvia_channel @parameters@
cconv out 0 1p

.control
set num_threads=1
pre_osdi @osdi@
* interp puts the output on the record's own time grid, with internal steps a fraction of it
option interp
save v(out) v(vref)
tran @step@ @stop@ 0 @max_step@
set filetype=binary
write records_tran.raw v(out) v(vref)
echo "records tran deck done"
.endc
.end
