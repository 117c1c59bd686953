v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist rinola"
template="name=x1"
spice_sym_def="tcleval(.include [rinola_netlist rinola.spice])"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 0 -200 0 -160 {}
L 4 0 160 0 200 {}
L 4 -140 -80 -100 -80 {}
L 4 -140 -120 -100 -120 {}
L 4 100 -120 140 -120 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 -140 20 -100 20 {}
L 4 -140 40 -100 40 {}
L 4 -140 60 -100 60 {}
L 4 -140 80 -100 80 {}
L 4 -140 100 -100 100 {}
L 4 -140 140 -100 140 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VREF dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VIP dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=VOUT dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=UNITY dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM5 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM4 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=TRIM0 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=PD dir=in}
T {VDD} 0 -155 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 140 0 0 0.2 0.2 {hcenter=true}
T {VREF} -95 -84 0 0 0.2 0.2 {}
T {VIP} -95 -124 0 0 0.2 0.2 {}
T {VOUT} 95 -124 0 1 0.2 0.2 {}
T {UNITY} -95 -44 0 0 0.2 0.2 {}
T {TRIM5} -95 -4 0 0 0.2 0.2 {}
T {TRIM4} -95 16 0 0 0.2 0.2 {}
T {TRIM3} -95 36 0 0 0.2 0.2 {}
T {TRIM2} -95 56 0 0 0.2 0.2 {}
T {TRIM1} -95 76 0 0 0.2 0.2 {}
T {TRIM0} -95 96 0 0 0.2 0.2 {}
T {PD} -95 136 0 0 0.2 0.2 {}
T {rinola} 40 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -185 0 0 0.2 0.2 {}
