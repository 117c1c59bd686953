.subckt fb_divider vdd vss out ref unity sense

* gain of 4 from sixteen equal rhigh bars, twelve in R_F and four in R_G. sigma(G)/G is
* 0.43 of one bar's sigma, so each bar is sized to hold the gain's spread to 0.15 %
xrf1 out f1 vss rhigh w=11.12u l=19.49u $ 2.5 kohm, 217 um2 a bar for the ratio's matching
xrf2 f1 f2 vss rhigh w=11.12u l=19.49u $ same bar
xrf3 f2 f3 vss rhigh w=11.12u l=19.49u $ same bar
xrf4 f3 f4 vss rhigh w=11.12u l=19.49u $ same bar
xrf5 f4 f5 vss rhigh w=11.12u l=19.49u $ same bar
xrf6 f5 f6 vss rhigh w=11.12u l=19.49u $ same bar
xrf7 f6 f7 vss rhigh w=11.12u l=19.49u $ same bar
xrf8 f7 f8 vss rhigh w=11.12u l=19.49u $ same bar
xrf9 f8 f9 vss rhigh w=11.12u l=19.49u $ same bar
xrf10 f9 f10 vss rhigh w=11.12u l=19.49u $ same bar
xrf11 f10 f11 vss rhigh w=11.12u l=19.49u $ same bar
xrf12 f11 fb vss rhigh w=11.12u l=19.49u $ same bar
xrg1 fb g1 vss rhigh w=11.12u l=19.49u $ same bar
xrg2 g1 g2 vss rhigh w=11.12u l=19.49u $ same bar
xrg3 g2 g3 vss rhigh w=11.12u l=19.49u $ same bar
xrg4 g3 ref vss rhigh w=11.12u l=19.49u $ same bar

* C_F: C_F R_F = C_in R_G at ss_cold puts its zero on the pole of the tap's load
xcf out fb cap_cmim w=22.3u l=22.3u $ 754 fF, a third of the 2.49 pF on the tap at ss_cold

* sense switch: the pair's input sees the tap, or the output with unity high. each gate carries
* only the pair's gate current, so its on-resistance never enters the gain
xsfn fb unity_b sense vss sg13_hv_nmos w=13.86u l=0.5u ng=3 $ with the pmos, 1 kohm at ss_cold from 0.5 to 2.5 V
xsfp fb unity sense vdd sg13_hv_pmos w=13.86u l=0.5u ng=3 $ same width as the nmos, as in the sweep of the gate
xson out unity sense vss sg13_hv_nmos w=13.86u l=0.5u ng=3 $ same gate as from the tap
xsop out unity_b sense vdd sg13_hv_pmos w=13.86u l=0.5u ng=3 $ same gate as from the tap

* unity complement
xmin unity_b unity vss vss sg13_hv_nmos w=1u l=0.5u $ drives gate load only
xmip unity_b unity vdd vdd sg13_hv_pmos w=2u l=0.5u $ drives gate load only

.ends fb_divider
