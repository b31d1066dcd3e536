lesvia model bench: the behavioural model with the block parameters, in the transistor bench's setting
vref vref 0 0.7
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac 0.5 180
rsp sp in_p 100
rsn sn in_n 100
rtin vref test_in 10k
vshort short 0 0
vinject inject 0 0
vsettle settle 0 0
ndut in_p in_n vref test_in short inject settle out lesvia
.model lesvia lesvia_channel @parameters@
cconv out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
pre_osdi @osdi@

op
if abs(v(out) - v(vref) - @vout_offset@) > 1e-6
  echo "error: the model's output level is off"
  quit 1
end
ac dec 20 1e-12 1e6
wrdata model_ac.txt v(out)
noise v(out) vsp dec 20 1 1000
setplot previous
wrdata model_noise.txt onoise_spectrum
echo "model deck done"
.endc
.end
