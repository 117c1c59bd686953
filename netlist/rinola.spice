* rinola top level

* the amplifier with its loop open: fb is the divider's tap, inn the pair's inverting input
.subckt rinola_open vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 fb inn
xbias vdd vss vbp vbpc vbnc vbn vbo bias
xcore vdd vss vip inn x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 rinola_core
xout vdd vss x vout vbo out_stage
xfb vdd vss vout fb vref unity fb_divider

* wire loads between blocks
xcw_vfb fb vss cparasitic c=20f
xcw_x x vss cparasitic c=15f
xcw_vout vout vss cparasitic c=40f
xcw_vref vref vss cparasitic c=20f
.ends rinola_open

.subckt rinola vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0
xa vdd vss vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 vfb vfb rinola_open
.ends rinola
