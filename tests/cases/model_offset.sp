rinola model offset against trim code and temperature, unity mode

vdd vdd 0 3.3
vrefsrc refsrc 0 1.5
rref refsrc vref 10
vin in 0 1.5
rin in vip 1k
vunity unity 0 3.3
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vpd pd 0 0
ndut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola
rload vout 0 10k
cload vout 0 10p
* offset and both drifts away from zero so that every term of vos is seen
.model rinola rinola_va vos0=0.5m vos_tc=10u lsb_tc=1m

.control
pre_set num_threads=1
pre_osdi $rinola_osdi
foreach celsius -20 27 85
  option temp=$celsius
  foreach code 0 32 63
    let bits = 3.3 * (floor($code / 2^vector(6)) - 2 * floor($code / 2^(vector(6) + 1)))
    let bit0 = bits[0]
    let bit1 = bits[1]
    let bit2 = bits[2]
    let bit3 = bits[3]
    let bit4 = bits[4]
    let bit5 = bits[5]
    alter vt0 dc=$&bit0
    alter vt1 dc=$&bit1
    alter vt2 dc=$&bit2
    alter vt3 dc=$&bit3
    alter vt4 dc=$&bit4
    alter vt5 dc=$&bit5
    op
    let offset = v(vout) - v(vip)
    let vos = @ndut[vos]
    echo offset code $code temp $celsius = $&offset vos = $&vos
    destroy
  end
end
.endc

.end
