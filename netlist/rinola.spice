* rinola top level

* the amplifier with its loop open: sense is the sense switch's common node, inn the pair's
* inverting input
.subckt rinola_open vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd sense inn
xbias vdd vss vbp vbpc vbnc vbn vbo pd bias
xcore vdd vss vip inn x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 rinola_core
xout vdd vss x vout vbo pd out_stage
xfb vdd vss vout vref unity sense fb_divider

* wire loads between blocks
xcw_inn inn vss cparasitic c=20f
xcw_x x vss cparasitic c=15f
xcw_vout vout vss cparasitic c=40f
xcw_vref vref vss cparasitic c=20f
.ends rinola_open

.subckt rinola vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd
xa vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd inn inn rinola_open
.ends rinola
