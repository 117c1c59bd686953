* three fingers of one device, one drawn the other way round, a shorted dummy, two resistors, a mim and two capacitors
.subckt cell vdd d g s
X0 d g s vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
X1 s g d vdd sg13_hv_pmos ad=3p pd=4u as=1p ps=2u w=2u l=1u pre_layout=0
X2 d g s vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=3u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=2u as=0 ps=0 w=2u l=1u pre_layout=0
X4 d g s vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0
C0 d s 1.5e-15
X9 d s vdd rppd l=2u w=1u
X10 s g vdd rhigh l=19.49u w=11.12u
X11 g d cap_cmim l=22.3u w=22.3u
Rfloat0 n1 0 1e15
Cw1 g vdd 2e-15
.ends cell
