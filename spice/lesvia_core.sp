* drawn part of the channel: bias, ota, pseudo-resistors and capacitor array
.subckt lesvia_core in_p in_n vref ibias vo tplate vbn vdd vss
xbias ibias vbpc vbn vbnc vdd vss lesvia_bias
xota xp xn vo ibias vbpc vbn vbnc vdd vss lesvia_ota
xprp xp vref lesvia_pseudores
xprn xn vo lesvia_pseudores
xcaps in_p in_n xp xn vref vo tplate lesvia_caps

* estimated wire loads, to be removed once the core is drawn
* top-plate routing over the array for xp and xn, and the run to the load and follower for vo
cwxp xp vss 20f
cwxn xn vss 20f
cwvo vo vss 30f
.ends lesvia_core
