.subckt out_stage vdd vss x out vbo pd

* driver and sink
xmp out x vdd vdd sg13_hv_pmos w=850.11u l=0.5u ng=86 $ 500 uA, gm2 5.80 ms for p2
xmn out vbo vss vss sg13_hv_nmos w=175u l=1u ng=35 $ 17.5 x the 20 uA vbo diode, same finger width, 350 uA

* miller compensation
xrz x zc vss rppd w=4u l=6.975u $ 464 ohm, zero at 3 f_u and below p2, sized at ff_hot
xcc1 zc out cap_cmim w=63.685u l=63.685u $ half of 12.30 pf for f_u of 12 mhz at ss_cold, 4056 um2 within mim.g
xcc2 zc out cap_cmim w=63.685u l=63.685u $ same as xcc1

* power-down
xpdn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u $ drives gate load only
xpdp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.5u
xpx x pdb vdd vdd sg13_hv_pmos w=1u l=0.5u $ holds x at vdd against leakage only, about 2 ff on x

.ends out_stage
