* drawn part of the channel: bias, ota, pseudo-resistors, their gate driver and the capacitor array
.subckt lesvia_core in_p in_n vref ibias vo vfb xp xn cs tplate vbn settle settle_b vdd vss
xbias ibias vbpc vbn vbnc vdd vss lesvia_bias
xota xp xn vo ibias vbpc vbn vbnc cs vdd vss lesvia_ota
xprp xp vref g lesvia_pseudores
xprn xn vfb g lesvia_pseudores
xsettle vbn vref settle settle_b g vdd vss lesvia_settle
xcaps in_p in_n xp xn vref vfb tplate lesvia_caps

.ends lesvia_core
