out_stage gain-4 loop bench
.param code=32 unity_on=0 tramp=10u
.include pins.spice

* every block but out_stage from its schematic; out_stage comes from its configuration
.include ../netlist/bias.spice
.include ../netlist/rinola_core.spice
.include ../netlist/fb_divider.spice
.include ../netlist/rinola.spice
.include loop.spice

.control
.include loop_start.spice
.include loop_gain4.spice
if $start_live = 1
  echo "pm_gain4_deg = $&pm_gain4"
  echo "fc_gain4_mhz = $&fc_gain4_mhz"
else
  echo "dead: output, vbp or supply current out of its live window, no loop figure"
end
.endc
.end
