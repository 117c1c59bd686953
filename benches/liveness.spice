* live window, read by every bench and by the trim tester from nets that survive extraction.
* a dead constant-gm bias leaves vbp at vdd and the output off the reference; the output
* window holds any trim code and any mismatch sample in gain 4
.param live_vout=0.1 live_gap_min=0.5 live_gap_max=1.6 live_idd_min=450u live_idd_max=1.4m
.csparam live_vout={live_vout}
.csparam live_gap_min={live_gap_min}
.csparam live_gap_max={live_gap_max}
.csparam live_idd_min={live_idd_min}
.csparam live_idd_max={live_idd_max}
