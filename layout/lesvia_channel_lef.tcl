# abstract of lesvia_channel: every port a pin, the whole block obstructed from li1 through met5
# run as: magic -dnull -noconsole -rcfile <kit magicrc> layout/lesvia_channel_lef.tcl
gds read build/layout/lesvia_channel.gds
load lesvia_channel
select top cell
port makeall
port vdd use power
port vss use ground

# A wire of the chip over the block would couple into xp, so every layer is blocked, not only those drawn.
units internal
box values {*}[property FIXED_BBOX]
tech unlock *
paint obsli,obsm1,obsm2,obsm3,obsm4,obsm5
lef write build/layout/lesvia_channel.lef -hide
quit -noprompt
