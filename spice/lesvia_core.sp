* drawn part of the channel: bias, ota, pseudo-resistors, their gate driver and the capacitor array
.subckt lesvia_core in_p in_n vref ibias vo vfb xp xn tplate vbn settle settle_b vdd vss
xbias ibias vbpc vbn vbnc vdd vss lesvia_bias
xota xp xn vo ibias vbpc vbn vbnc vdd vss lesvia_ota
xprp xp vref g lesvia_pseudores
xprn xn vfb g lesvia_pseudores
xsettle vbn vref settle settle_b g vdd vss lesvia_settle
xcaps in_p in_n xp xn vref vfb tplate lesvia_caps

* estimated wire loads, to be removed once the core is drawn
* top-plate routing over the array for xp and xn, and the run to the load and follower for vo
cwxp xp vss 20f
cwxn xn vss 20f
cwvo vo vss 30f
.ends lesvia_core
