* code and unity pins, each a fixed share of the supply so that they rise with its ramp
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* refuse a code the six pins cannot carry, because floor() would wrap 64 to 0 and -1 to 63
.csparam trim_code={code}
.control
if trim_code < 0 | trim_code > 63
  echo "error: trim code $&trim_code is outside 0 to 63"
  quit 1
end
if trim_code <> floor(trim_code)
  echo "error: trim code $&trim_code is not an integer in 0 to 63"
  quit 1
end
.endc
eunity unity 0 vdd 0 {unity_on}
et5 trim5 0 vdd 0 {b5}
et4 trim4 0 vdd 0 {b4}
et3 trim3 0 vdd 0 {b3}
et2 trim2 0 vdd 0 {b2}
et1 trim1 0 vdd 0 {b1}
et0 trim0 0 vdd 0 {b0}
* power-down pin, low unless a bench raises it from pd_rise to pd_fall
.param pd_rise=1 pd_fall=2
vpdwave pdwave 0 pwl(0 0 {pd_rise} 0 {pd_rise+5n} 1 {pd_fall} 1 {pd_fall+5n} 0)
bpd pd 0 v=v(vdd)*v(pdwave)
