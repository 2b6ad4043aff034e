v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vint}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=vref}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=preset_en}
C {sym/pfet.sym} 0 200 0 0 {name=N1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=preset_en}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 200 0 0 {name=N2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 420 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=preset_en}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 800 200 0 0 {name=N3 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=vint}
C {lab_pin.sym} 820 230 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=preset_en}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {8 fins: 1 kOhm pair at 0.35 V} 840 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 200 0 0 {name=N4 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1220 230 0 0 {name=l14 lab=vint}
C {lab_pin.sym} 1180 200 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 1600 200 0 0 {name=N5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 1620 230 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1580 200 0 0 {name=l19 lab=preset_en}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vss}
T {2 fins: C2 only} 1640 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 200 0 0 {name=N6 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 2020 230 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1980 200 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vdd}
C {sym/cap.sym} 0 500 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=vss}
C {sym/cap.sym} 200 500 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 200 470 0 0 {name=l27 lab=preset_en}
C {lab_pin.sym} 200 530 0 0 {name=l28 lab=vss}
