v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -92.5 -137.5 -87.5 {name=inp dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=inn dir=in}
B 5 137.5 7.5 142.5 12.5 {name=outn dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=outp dir=out}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vcm dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=iref dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=code0 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=code1 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=code2 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=code3 dir=in}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {inp} -115 -100 0 0 0.2 0.2 {}
T {inn} -115 -80 0 0 0.2 0.2 {}
T {outp} 115 -20 0 1 0.2 0.2 {}
T {outn} 115 0 0 1 0.2 0.2 {}
T {vcm} -115 -40 0 0 0.2 0.2 {}
T {iref} -115 -20 0 0 0.2 0.2 {}
T {code0} -115 20 0 0 0.2 0.2 {}
T {code1} -115 40 0 0 0.2 0.2 {}
T {code2} -115 60 0 0 0.2 0.2 {}
T {code3} -115 80 0 0 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
