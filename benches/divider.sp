fb_divider ratio bench
* out held 1 V above the reference, the ratio read at the sense node with unity low,
* where the tap reaches sense through the on gate and no current flows
vsup vdd 0 {vdd}
vrefsrc ref 0 {vref}
vout out 0 {vref + 1}
vunity unity 0 0
xdut vdd 0 out ref unity sense fb_divider

.control
op
let ratio = (v(out) - v(ref)) / (v(sense) - v(ref))
echo "ratio = $&ratio"
.endc
.end
