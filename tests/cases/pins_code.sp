trim code pins at one code
.param code=32 unity_on=0 vdd=3.3
vsup vdd 0 {vdd}
.include pins.spice
.control
op
print v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
