v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vint}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {sym/res.sym} 0 -100 0 0 {name=R1 value=\{8.6k*res_scale\}}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=vint}
T {8.6 kOhm: 10 MHz at the measured Kvco/f of 1.25 /V} 20 -110 0 0 0.2 0.2 {}
C {sym/cap.sym} 200 -100 0 0 {name=C1 value=\{11p*cap_scale\}}
C {lab_pin.sym} 200 -130 0 0 {name=l3 lab=vint}
C {lab_pin.sym} 200 -70 0 0 {name=l4 lab=vss}
T {11 pF: zero a decade below crossover} 220 -110 0 0 0.2 0.2 {}
C {sym/cap.sym} 400 -100 0 0 {name=C2 value=\{0.44p*cap_scale\}}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=vss}
T {0.44 pF: ripple pole above crossover} 420 -110 0 0 0.2 0.2 {}
C {sym/cap.sym} 600 -100 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 600 -130 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 600 -70 0 0 {name=l8 lab=vss}
C {sym/cap.sym} 800 -100 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 800 -130 0 0 {name=l9 lab=vint}
C {lab_pin.sym} 800 -70 0 0 {name=l10 lab=vss}
