.subckt trim_dac vdd vss fa fb vbp t5 t4 t3 t2 t1 t0
* xsa conducts while its bit is low and xsb while it is high, so a higher code raises vout

* bit 5, 32 units
xi5n t5b t5 vss vss sg13_hv_nmos w=1u l=0.5u $ complement for xsb, drives gate load only
xi5p t5b t5 vdd vdd sg13_hv_pmos w=2u l=0.5u
xu5_0 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u $ 0.23 uA unit from vbp, 63 units span 12 mV at the input
xu5_1 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_2 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_3 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_4 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_5 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_6 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_7 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_8 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_9 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_10 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_11 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_12 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_13 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_14 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_15 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_16 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_17 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_18 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_19 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_20 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_21 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_22 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_23 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_24 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_25 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_26 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_27 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_28 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_29 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_30 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu5_31 s5 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xsa5 fa t5 s5 vdd sg13_hv_pmos w=2u l=0.5u $ in series with the source, only its leakage and capacitance matter
xsb5 fb t5b s5 vdd sg13_hv_pmos w=2u l=0.5u

* bit 4, 16 units
xi4n t4b t4 vss vss sg13_hv_nmos w=1u l=0.5u
xi4p t4b t4 vdd vdd sg13_hv_pmos w=2u l=0.5u
xu4_0 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_1 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_2 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_3 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_4 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_5 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_6 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_7 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_8 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_9 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_10 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_11 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_12 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_13 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_14 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu4_15 s4 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xsa4 fa t4 s4 vdd sg13_hv_pmos w=2u l=0.5u
xsb4 fb t4b s4 vdd sg13_hv_pmos w=2u l=0.5u

* bit 3, 8 units
xi3n t3b t3 vss vss sg13_hv_nmos w=1u l=0.5u
xi3p t3b t3 vdd vdd sg13_hv_pmos w=2u l=0.5u
xu3_0 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_1 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_2 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_3 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_4 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_5 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_6 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu3_7 s3 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xsa3 fa t3 s3 vdd sg13_hv_pmos w=2u l=0.5u
xsb3 fb t3b s3 vdd sg13_hv_pmos w=2u l=0.5u

* bit 2, 4 units
xi2n t2b t2 vss vss sg13_hv_nmos w=1u l=0.5u
xi2p t2b t2 vdd vdd sg13_hv_pmos w=2u l=0.5u
xu2_0 s2 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu2_1 s2 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu2_2 s2 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu2_3 s2 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xsa2 fa t2 s2 vdd sg13_hv_pmos w=2u l=0.5u
xsb2 fb t2b s2 vdd sg13_hv_pmos w=2u l=0.5u

* bit 1, 2 units
xi1n t1b t1 vss vss sg13_hv_nmos w=1u l=0.5u
xi1p t1b t1 vdd vdd sg13_hv_pmos w=2u l=0.5u
xu1_0 s1 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xu1_1 s1 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xsa1 fa t1 s1 vdd sg13_hv_pmos w=2u l=0.5u
xsb1 fb t1b s1 vdd sg13_hv_pmos w=2u l=0.5u

* bit 0, 1 unit
xi0n t0b t0 vss vss sg13_hv_nmos w=1u l=0.5u
xi0p t0b t0 vdd vdd sg13_hv_pmos w=2u l=0.5u
xu0_0 s0 vbp vdd vdd sg13_hv_pmos w=0.815u l=2u
xsa0 fa t0 s0 vdd sg13_hv_pmos w=2u l=0.5u
xsb0 fb t0b s0 vdd sg13_hv_pmos w=2u l=0.5u
.ends trim_dac
