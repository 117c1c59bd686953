.subckt fb_divider vdd vss out ref unity sense

* gain of 4 from four matched units
xr1 out f1 vss rhigh w=2u l=13.73u $ 10 kohm unit, w=2u for matching
xr2 f1 f2 vss rhigh w=2u l=13.73u $ same unit
xr3 f2 fb vss rhigh w=2u l=13.73u $ same unit
xr4 fb ref vss rhigh w=2u l=13.73u $ same unit

* sense switch: the pair's input sees the tap, or the output with unity high. each gate carries
* only the pair's gate current, so its on-resistance never enters the gain
xsfn fb unity_b sense vss sg13_hv_nmos w=13.86u l=0.5u ng=3 $ with the pmos, 1 kohm at ss_cold over the input range
xsfp fb unity sense vdd sg13_hv_pmos w=13.86u l=0.5u ng=3 $ same width as the nmos, as in the sweep of the gate
xson out unity sense vss sg13_hv_nmos w=13.86u l=0.5u ng=3 $ same gate as from the tap
xsop out unity_b sense vdd sg13_hv_pmos w=13.86u l=0.5u ng=3 $ same gate as from the tap

* unity complement
xmin unity_b unity vss vss sg13_hv_nmos w=1u l=0.5u $ drives gate load only
xmip unity_b unity vdd vdd sg13_hv_pmos w=2u l=0.5u $ drives gate load only

* wire loads
xcwo out vss cparasitic c=10f
xcwf fb vss cparasitic c=10f
xcws sense vss cparasitic c=10f
xcwu unity_b vss cparasitic c=3f

.ends fb_divider
