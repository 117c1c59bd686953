.subckt bias vdd vss vbp vbpc vbnc vbn vbo pd

* constant-gm core
xp1 vbp vbp vdd vdd sg13_hv_pmos w=18.22u l=2u ng=2 $ vbp diode at gm/id 9, 5 uA (i_ref)
xp2 nb vbp rs rs sg13_hv_pmos w=72.88u l=2u ng=8 $ k = 4, own well at rs so gm tracks 1/r_s
xr1 vdd r1 vss rppd w=2u l=48.465u $ r_s = 4 x 6.30 kohm sets i_ref = 5 uA at tt
xr2 r1 r2 vss rppd w=2u l=48.465u
xr3 r2 r3 vss rppd w=2u l=48.465u
xr4 r3 rs vss rppd w=2u l=48.465u
xn1 nb nb vss vss sg13_hv_nmos w=10.46u l=4u ng=2 $ same density as the vbn diode
xn2 vbp nb vss vss sg13_hv_nmos w=10.46u l=4u ng=2

* start-up
xsuc su0 pd vdd vdd sg13_hv_pmos w=1u l=0.5u $ cuts the pull-up in power-down, small beside the chain
xsu1 su1 vss su0 vdd sg13_hv_pmos w=0.5u l=35u $ four in series, 0.33 uA pull-up that stays on while pd is low
xsu4 su2 vss su1 vdd sg13_hv_pmos w=0.5u l=35u
xsu5 su3 vss su2 vdd sg13_hv_pmos w=0.5u l=35u
xsu6 st vss su3 vdd sg13_hv_pmos w=0.5u l=35u
xsu2 st nb vss vss sg13_hv_nmos w=4u l=1u $ sinks several times the pull-up once nb is up
xsu3 vbp st vss vss sg13_hv_nmos w=4u l=1u $ pulls vbp down while the core is dead
xsuh st pd vss vss sg13_hv_nmos w=1u l=0.5u $ holds st low in power-down

* vbn
xp3 vbn vbp vdd vdd sg13_hv_pmos w=18.22u l=2u ng=2
xn3 vbn vbn sn3 vss sg13_hv_nmos w=10.46u l=4u ng=2 $ vbn diode, the sinks are 25.98 x this
xrn3 sn3 vss vss rppd w=1u l=154.27u $ 40 kohm, the sinks' 0.2 V drop, so they keep their ratio to this diode

* vbo
xp4 vbo vbp vdd vdd sg13_hv_pmos w=72.88u l=2u ng=8 $ 4 x the vbp diode for 20 uA
xn4 vbo vbo vss vss sg13_hv_nmos w=10u l=1u ng=2 $ vbo diode carrying 20 uA, mirrored by the out_stage sink

* vbnc
xp5 vbnc vbp vdd vdd sg13_hv_pmos w=9.11u l=2u $ 2.5 uA
xn5 vbnc vbnc nm vss sg13_hv_nmos w=1.83u l=0.5u $ replica of the nmos cascode at its current density
xn6 nm vbnc vss vss sg13_hv_nmos w=1u l=12.87u $ triode, holds nm near 0.80 V, the fold voltage

* vbpc
xn7 vbpc vbn sn7 vss sg13_hv_nmos w=5.23u l=4u $ 2.5 uA
xrn7 sn7 vss vss rppd w=1u l=308.735u $ 80 kohm, same drop as xrn3 at 2.5 uA
xp6 vbpc vbpc pm vdd sg13_hv_pmos w=8.06u l=0.5u $ replica of the pmos cascode at its current density
xp7 pm vbpc vdd vdd sg13_hv_pmos w=2.2u l=4u $ triode, holds the mirror vsd and its resistor's drop near 0.40 V

* vbp decoupling
xcp vdd vbp vdd vdd sg13_hv_pmos w=200u l=10u ng=20 $ about 10 pf of gate, holds vbp against the tail's kick from cs after a step

* power-down, every line to its off rail
xpdn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u $ drives gate load only
xpdp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.5u
xop1 vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u $ each switch only holds its line against leakage
xop2 vbpc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
xon1 nb pd vss vss sg13_hv_nmos w=1u l=0.5u
xon2 vbn pd vss vss sg13_hv_nmos w=1u l=0.5u
xon3 vbnc pd vss vss sg13_hv_nmos w=1u l=0.5u
xon4 vbo pd vss vss sg13_hv_nmos w=1u l=0.5u

.ends bias
