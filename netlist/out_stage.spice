.subckt out_stage vdd vss x out vbo

* driver and sink
xmp out x vdd vdd sg13_hv_pmos w=985.545u l=0.5u ng=99 $ 414 uA, gm2 5.40 ms for p2
xmn out vbo vss vss sg13_hv_nmos w=131.895u l=1u ng=27 $ 13.19 x the 20 uA vbo diode, same finger width, 264 uA

* miller compensation
xrz x zc vss rppd w=4u l=4.75u $ 320 ohm, zero on p2 where gm2 rz is lowest
xcc zc out cap_cmim w=94.89u l=94.89u $ 13.65 pf for f_u of 12 mhz at ss_cold, bottom plate on out

* wire loads
xcwx x vss cparasitic c=20f
xcwz zc vss cparasitic c=10f
xcwo out vss cparasitic c=50f

.ends out_stage
