v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=in}
C {opin.sym} -200 -210 0 0 {name=p4 lab=out}
C {sym/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {first stage: 2 fins load the ring lightly} -40 160 0 0 0.2 0.2 {}
C {sym/cap.sym} 120 0 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l10 lab=vss}
C {sym/pfet.sym} 300 -100 0 0 {name=N3 model=pmos_rvt nfin=6 l=21n}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=a}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=b}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=vdd}
C {sym/nfet.sym} 300 100 0 0 {name=N4 model=nmos_rvt nfin=6 l=21n}
C {lab_pin.sym} 320 70 0 0 {name=l15 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=a}
C {lab_pin.sym} 320 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l18 lab=vss}
T {taper of 3} 260 160 0 0 0.2 0.2 {}
C {sym/cap.sym} 420 0 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 600 -100 0 0 {name=N5 model=pmos_rvt nfin=18 l=21n}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=c}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 600 100 0 0 {name=N6 model=nmos_rvt nfin=18 l=21n}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=c}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vss}
T {taper of 3} 560 160 0 0 0.2 0.2 {}
C {sym/cap.sym} 720 0 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 720 -30 0 0 {name=l29 lab=c}
C {lab_pin.sym} 720 30 0 0 {name=l30 lab=vss}
C {sym/pfet.sym} 900 -100 0 0 {name=N7 model=pmos_rvt nfin=54 l=21n}
C {lab_pin.sym} 920 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l32 lab=c}
C {lab_pin.sym} 920 -70 0 0 {name=l33 lab=out}
C {lab_pin.sym} 920 -100 0 0 {name=l34 lab=vdd}
C {sym/nfet.sym} 900 100 0 0 {name=N8 model=nmos_rvt nfin=54 l=21n}
C {lab_pin.sym} 920 70 0 0 {name=l35 lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l36 lab=c}
C {lab_pin.sym} 920 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l38 lab=vss}
T {54 fins: 27 ps edges into 50 fF} 860 160 0 0 0.2 0.2 {}
C {sym/cap.sym} 1020 0 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1020 30 0 0 {name=l40 lab=vss}
