* rinola top level

.subckt rinola vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0
xbias vdd vss vbp vbpc vbnc vbn vbo bias
xcore vdd vss vip vfb x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 rinola_core
xout vdd vss x vout vbo out_stage
xfb vdd vss vout vfb vref unity fb_divider

* wire loads between blocks
xcw_vfb vfb vss cparasitic c=20f
xcw_x x vss cparasitic c=15f
xcw_vout vout vss cparasitic c=40f
xcw_vref vref vss cparasitic c=20f
.ends rinola
