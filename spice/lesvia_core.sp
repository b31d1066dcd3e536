* drawn part of the channel: bias, ota, pseudo-resistors and capacitor array
.subckt lesvia_core in_p in_n vref ibias vo tplate vbn vdd vss
xbias ibias vbpc vbn vbnc vdd vss lesvia_bias
xota xp xn vo ibias vbpc vbn vbnc vdd vss lesvia_ota
xprp xp vref lesvia_pseudores
xprn xn vo lesvia_pseudores
xcaps in_p in_n xp xn vref vo tplate lesvia_caps

.ends lesvia_core
