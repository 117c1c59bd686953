.subckt out_stage vdd vss x out vbo

* driver and sink
xmp out x vdd vdd sg13_hv_pmos w=1286.13u l=0.5u ng=129 $ 527 uA, gm2 6.94 ms for p2
xmn out vbo vss vss sg13_hv_nmos w=188.67u l=1u ng=38 $ 18.87 x the 20 uA vbo diode, same finger width, 377 uA

* miller compensation
xrz x zc vss rppd w=4u l=4.055u $ 275 ohm, zero on p2 where gm2 rz is lowest
xcc zc out cap_cmim w=90.095u l=90.095u $ 12.31 pf for f_u of 12 mhz at ss_cold with the program's error, bottom plate on out

* wire loads
xcwx x vss cparasitic c=20f
xcwz zc vss cparasitic c=10f
xcwo out vss cparasitic c=50f

.ends out_stage
