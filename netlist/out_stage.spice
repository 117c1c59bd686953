.subckt out_stage vdd vss x out vbo pd

* driver and sink
xmp out x vdd vdd sg13_hv_pmos w=850.11u l=0.5u ng=86 $ 500 uA, gm2 5.80 ms for p2
xmn out vbo vss vss sg13_hv_nmos w=175u l=1u ng=35 $ 17.5 x the 20 uA vbo diode, same finger width, 350 uA

* miller compensation
xrz x zc vss rppd w=4u l=4.73u $ 319 ohm, zero on p2 where gm2 rz is lowest
xcc zc out cap_cmim w=90.065u l=90.065u $ 12.30 pf for f_u of 12 mhz at ss_cold with the program's error, bottom plate on out

* wire loads
xcwx x vss cparasitic c=20f
xcwz zc vss cparasitic c=10f
xcwo out vss cparasitic c=50f

.ends out_stage
