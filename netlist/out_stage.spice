.subckt out_stage vdd vss x out vbo

* driver and sink
xmp out x vdd vdd sg13_hv_pmos w=600u l=0.5u ng=60 $ 470 uA at gm/id 10.6, 5 mS for p2, vsd,sat 0.15 V at 615 uA ss_cold
xmn out vbo vss vss sg13_hv_nmos w=150u l=1u ng=30 $ 15x the 20 uA vbo diode (w=10u l=1u ng=2), same 5u fingers, vds,sat 0.2 V

* miller compensation
xrz x zc vss rppd w=4u l=6.5u $ 440 ohm, zero on p2 at ff_hot where gm*rz is lowest
xcc zc out cap_cmim w=93u l=93u $ 13 pF for f_u near 16 MHz with gm1 1.3 mS, bottom plate on out

* wire loads
xcwx x vss cparasitic c=20f
xcwz zc vss cparasitic c=10f
xcwo out vss cparasitic c=50f

.ends out_stage
