* rinola_core: the drawn core, first stage and trim dac
.include fc_stage.spice
.include trim_dac.spice

.subckt rinola_core vdd vss inp inn x vbp vbpc vbnc vbn t5 t4 t3 t2 t1 t0
xfc vdd vss inp inn x fa fb vbp vbpc vbnc vbn fc_stage
xdac vdd vss fa fb vbp t5 t4 t3 t2 t1 t0 trim_dac
.ends rinola_core
