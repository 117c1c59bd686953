.subckt fc_stage vdd vss inp inn x fa fb vbp vbpc vbnc vbn

* tail
xtail cs vbp vdd vdd sg13_hv_pmos w=320u l=2u ng=64 $ 32 x the vbp diode for 160 uA, l=2u keeps gm1 within 0.3 % over the input range

* input pair
xm1 fa inp cs cs sg13_hv_pmos w=800u l=1u ng=40 $ 80 uA at gm/id 16, 800 um2 for offset and flicker
xm2 fb inn cs cs sg13_hv_pmos w=800u l=1u ng=40 $ same as xm1

* folding sinks
xs1 fa vbn vss vss sg13_hv_nmos w=260u l=4u ng=52 $ 26 x the vbn diode for 128 uA, l=4u for gds and matching
xs2 fb vbn vss vss sg13_hv_nmos w=260u l=4u ng=52 $ same as xs1

* nmos cascodes
xc1 x vbnc fa vss sg13_hv_nmos w=40u l=1u ng=4 $ 40 uA at 1 uA/sq, short to keep the fa pole high
xc2 md vbnc fb vss sg13_hv_nmos w=40u l=1u ng=4 $ same as xc1

* wide-swing pmos mirror
xp1 px md vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ 40 uA at 0.5 uA/sq, small gate area for the md pole
xp2 pd md vdd vdd sg13_hv_pmos w=80u l=1u ng=8 $ same as xp1
xp3 x vbpc px vdd sg13_hv_pmos w=80u l=1u ng=8 $ wide for a low vsd,sat at the top of the x range
xp4 md vbpc pd vdd sg13_hv_pmos w=80u l=1u ng=8 $ same as xp3

* wire loads
xw1 cs vss cparasitic c=10f
xw2 fa vss cparasitic c=20f
xw3 fb vss cparasitic c=20f
xw4 x vss cparasitic c=20f
xw5 md vss cparasitic c=10f
xw6 px vss cparasitic c=5f
xw7 pd vss cparasitic c=5f
.ends fc_stage
