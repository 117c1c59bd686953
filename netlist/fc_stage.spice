.subckt fc_stage vdd vss inp inn x fa fb vbp vbpc vbnc vbn

* tail
xtail cs vbp vdd vdd sg13_hv_pmos w=607.865u l=2u ng=61 $ 33.36 x the vbp diode for 166.8 uA, l as the diode

* input pair
xm1 fa inp cs cs sg13_hv_pmos w=900.96u l=1.6u ng=96 $ 83.4 uA at gm/id 14.4, area for offset and flicker, ng a multiple of 8 for the array
xm2 fb inn cs cs sg13_hv_pmos w=900.96u l=1.6u ng=96 $ same as xm1

* folding sinks
xs1 fa vbn sa vss sg13_hv_nmos w=271.74u l=4u ng=28 $ 25.98 x the vbn diode for 129.8 uA (pair, branch and half the dac)
xs2 fb vbn sb vss sg13_hv_nmos w=271.74u l=4u ng=28 $ same as xs1
xrs1 sa vss vss rppd w=4u l=23.6u $ 1.54 kohm, 0.2 V at 129.8 uA, cuts the sink's noise current by 1 + gm r = 2.7
xrs2 sb vss vss rppd w=4u l=23.6u $ same as xrs1

* nmos cascodes
xc1 x vbnc fa vss sg13_hv_nmos w=28.78u l=0.5u ng=4 $ 39.3 uA, short to keep the fa pole high against the drawn fa wiring
xc2 md vbnc fb vss sg13_hv_nmos w=28.78u l=0.5u ng=4 $ same as xc1

* wide-swing pmos mirror
xp1 px md ma vdd sg13_hv_pmos w=131.88u l=0.5u ng=14 $ short for the md pole, its flicker left to xrm1
xp2 pd md mb vdd sg13_hv_pmos w=131.88u l=0.5u ng=14 $ same as xp1
xrm1 ma vdd vss rppd w=2u l=19.48u $ 2.55 kohm, 0.1 V at 39.3 uA, 1 + gm r = 2.5
xrm2 mb vdd vss rppd w=2u l=19.48u $ same as xrm1
xp3 x vbpc px vdd sg13_hv_pmos w=126.56u l=0.5u ng=14 $ low vsd,sat at the top of the x range
xp4 md vbpc pd vdd sg13_hv_pmos w=126.56u l=0.5u ng=14 $ same as xp3
.ends fc_stage
