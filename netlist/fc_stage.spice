.subckt fc_stage vdd vss inp inn x fa fb vbp vbpc vbnc vbn

* tail
xtail cs vbp vdd vdd sg13_hv_pmos w=608.475u l=2u ng=61 $ 33.40 x the vbp diode for 167 uA, l as the diode

* input pair
xm1 fa inp cs cs sg13_hv_pmos w=852.72u l=1.515u ng=88 $ 83.4 uA at gm/id 14.4, area for offset and flicker, ng a multiple of 4 for the array
xm2 fb inn cs cs sg13_hv_pmos w=852.72u l=1.515u ng=88 $ same as xm1

* folding sinks
xs1 fa vbn vss vss sg13_hv_nmos w=241.15u l=4u ng=26 $ 22.06 x the vbn diode for 110.4 uA (pair, branch and half the dac)
xs2 fb vbn vss vss sg13_hv_nmos w=241.15u l=4u ng=26 $ same as xs1

* nmos cascodes
xc1 x vbnc fa vss sg13_hv_nmos w=14.47u l=0.5u ng=2 $ 19.7 uA, short to keep the fa pole high
xc2 md vbnc fb vss sg13_hv_nmos w=14.47u l=0.5u ng=2 $ same as xc1

* wide-swing pmos mirror
xp1 px md vdd vdd sg13_hv_pmos w=25.64u l=0.905u ng=4 $ small gate area for the md pole
xp2 pd md vdd vdd sg13_hv_pmos w=25.64u l=0.905u ng=4 $ same as xp1
xp3 x vbpc px vdd sg13_hv_pmos w=12.26u l=0.5u ng=2 $ low vsd,sat at the top of the x range
xp4 md vbpc pd vdd sg13_hv_pmos w=12.26u l=0.5u ng=2 $ same as xp3

* wire loads
xw1 cs vss cparasitic c=10f
xw2 fa vss cparasitic c=20f
xw3 fb vss cparasitic c=20f
xw4 x vss cparasitic c=20f
xw5 md vss cparasitic c=10f
xw6 px vss cparasitic c=5f
xw7 pd vss cparasitic c=5f
.ends fc_stage
