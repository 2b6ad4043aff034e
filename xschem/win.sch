v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=vint}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=vlo}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=vhi}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=vbn}
C {opin.sym} -200 -120 0 0 {name=p7 lab=below}
C {opin.sym} -200 -90 0 0 {name=p8 lab=above}
C {sym/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vbpl}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {5 uA from vbn} 40 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 200 0 0 {name=N2 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l6 lab=vbpl}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=vbpl}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vdd}
T {local pmos bias} 440 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 200 0 0 {name=N3 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l10 lab=ltail}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=vbpl}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
T {5 uA tail} 840 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 200 0 0 {name=N4 model=pmos_lvt nfin=64 l=168n}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=ltail}
C {lab_pin.sym} 1220 230 0 0 {name=l14 lab=lmir}
C {lab_pin.sym} 1180 200 0 0 {name=l15 lab=vint}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vdd}
T {64 fins, 168 nm: 5 mV sigma offset, gate-only on vint} 1240 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 200 0 0 {name=N5 model=pmos_lvt nfin=64 l=168n}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=ltail}
C {lab_pin.sym} 1620 230 0 0 {name=l18 lab=lo1}
C {lab_pin.sym} 1580 200 0 0 {name=l19 lab=vlo}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 2000 200 0 0 {name=N6 model=nmos_lvt nfin=32 l=420n}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=lmir}
C {lab_pin.sym} 2020 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l23 lab=lmir}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vss}
T {32 fins, 420 nm: small load offset} 2040 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 500 0 0 {name=N7 model=nmos_lvt nfin=32 l=420n}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=lo1}
C {lab_pin.sym} 20 530 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l27 lab=lmir}
C {lab_pin.sym} 20 500 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 400 500 0 0 {name=N8 model=nmos_lvt nfin=64 l=420n}
C {lab_pin.sym} 420 470 0 0 {name=l29 lab=lo2}
C {lab_pin.sym} 420 530 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l31 lab=lo1}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=vss}
T {twice the load: balanced at 5 uA} 440 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 500 0 0 {name=N9 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 820 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 530 0 0 {name=l34 lab=lo2}
C {lab_pin.sym} 780 500 0 0 {name=l35 lab=vbpl}
C {lab_pin.sym} 820 500 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 1200 500 0 0 {name=N10 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1220 470 0 0 {name=l37 lab=htail}
C {lab_pin.sym} 1220 530 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1220 500 0 0 {name=l40 lab=vss}
T {5 uA tail} 1240 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 500 0 0 {name=N11 model=nmos_lvt nfin=64 l=168n}
C {lab_pin.sym} 1620 470 0 0 {name=l41 lab=hmir}
C {lab_pin.sym} 1620 530 0 0 {name=l42 lab=htail}
C {lab_pin.sym} 1580 500 0 0 {name=l43 lab=vint}
C {lab_pin.sym} 1620 500 0 0 {name=l44 lab=vss}
T {64 fins, 168 nm: 5 mV sigma offset, gate-only on vint} 1640 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 500 0 0 {name=N12 model=nmos_lvt nfin=64 l=168n}
C {lab_pin.sym} 2020 470 0 0 {name=l45 lab=ho1}
C {lab_pin.sym} 2020 530 0 0 {name=l46 lab=htail}
C {lab_pin.sym} 1980 500 0 0 {name=l47 lab=vhi}
C {lab_pin.sym} 2020 500 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 0 800 0 0 {name=N13 model=pmos_lvt nfin=32 l=420n}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l50 lab=hmir}
C {lab_pin.sym} -20 800 0 0 {name=l51 lab=hmir}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd}
T {32 fins, 420 nm: small load offset} 40 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 800 0 0 {name=N14 model=pmos_lvt nfin=32 l=420n}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l54 lab=ho1}
C {lab_pin.sym} 380 800 0 0 {name=l55 lab=hmir}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vdd}
C {sym/pfet.sym} 800 800 0 0 {name=N15 model=pmos_lvt nfin=64 l=420n}
C {lab_pin.sym} 820 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 830 0 0 {name=l58 lab=ho2}
C {lab_pin.sym} 780 800 0 0 {name=l59 lab=ho1}
C {lab_pin.sym} 820 800 0 0 {name=l60 lab=vdd}
T {twice the load: balanced at 5 uA} 840 740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 800 0 0 {name=N16 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=ho2}
C {lab_pin.sym} 1220 830 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 1600 800 0 0 {name=N17p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 830 0 0 {name=l66 lab=lo3}
C {lab_pin.sym} 1580 800 0 0 {name=l67 lab=lo2}
C {lab_pin.sym} 1620 800 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 2000 800 0 0 {name=N17n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 770 0 0 {name=l69 lab=lo3}
C {lab_pin.sym} 2020 830 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l71 lab=lo2}
C {lab_pin.sym} 2020 800 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 0 1100 0 0 {name=N18p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l74 lab=below}
C {lab_pin.sym} -20 1100 0 0 {name=l75 lab=lo3}
C {lab_pin.sym} 20 1100 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 400 1100 0 0 {name=N18n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 1070 0 0 {name=l77 lab=below}
C {lab_pin.sym} 420 1130 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l79 lab=lo3}
C {lab_pin.sym} 420 1100 0 0 {name=l80 lab=vss}
C {sym/pfet.sym} 800 1100 0 0 {name=N19p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 1070 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 1130 0 0 {name=l82 lab=above}
C {lab_pin.sym} 780 1100 0 0 {name=l83 lab=ho2}
C {lab_pin.sym} 820 1100 0 0 {name=l84 lab=vdd}
C {sym/nfet.sym} 1200 1100 0 0 {name=N19n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1070 0 0 {name=l85 lab=above}
C {lab_pin.sym} 1220 1130 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l87 lab=ho2}
C {lab_pin.sym} 1220 1100 0 0 {name=l88 lab=vss}
C {sym/cap.sym} 0 1400 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 0 1370 0 0 {name=l89 lab=vbpl}
C {lab_pin.sym} 0 1430 0 0 {name=l90 lab=vss}
C {sym/cap.sym} 200 1400 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 200 1370 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 200 1430 0 0 {name=l92 lab=vss}
C {sym/cap.sym} 400 1400 0 0 {name=CW3 value=\{wire_cap\}}
C {lab_pin.sym} 400 1370 0 0 {name=l93 lab=ltail}
C {lab_pin.sym} 400 1430 0 0 {name=l94 lab=vss}
C {sym/cap.sym} 600 1400 0 0 {name=CW4 value=\{wire_cap\}}
C {lab_pin.sym} 600 1370 0 0 {name=l95 lab=lmir}
C {lab_pin.sym} 600 1430 0 0 {name=l96 lab=vss}
C {sym/cap.sym} 800 1400 0 0 {name=CW5 value=\{wire_cap\}}
C {lab_pin.sym} 800 1370 0 0 {name=l97 lab=vint}
C {lab_pin.sym} 800 1430 0 0 {name=l98 lab=vss}
C {sym/cap.sym} 1000 1400 0 0 {name=CW6 value=\{wire_cap\}}
C {lab_pin.sym} 1000 1370 0 0 {name=l99 lab=lo1}
C {lab_pin.sym} 1000 1430 0 0 {name=l100 lab=vss}
C {sym/cap.sym} 1200 1400 0 0 {name=CW7 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1370 0 0 {name=l101 lab=vlo}
C {lab_pin.sym} 1200 1430 0 0 {name=l102 lab=vss}
C {sym/cap.sym} 1400 1400 0 0 {name=CW8 value=\{wire_cap\}}
C {lab_pin.sym} 1400 1370 0 0 {name=l103 lab=lo2}
C {lab_pin.sym} 1400 1430 0 0 {name=l104 lab=vss}
C {sym/cap.sym} 1600 1400 0 0 {name=CW9 value=\{wire_cap\}}
C {lab_pin.sym} 1600 1370 0 0 {name=l105 lab=htail}
C {lab_pin.sym} 1600 1430 0 0 {name=l106 lab=vss}
C {sym/cap.sym} 1800 1400 0 0 {name=CW10 value=\{wire_cap\}}
C {lab_pin.sym} 1800 1370 0 0 {name=l107 lab=hmir}
C {lab_pin.sym} 1800 1430 0 0 {name=l108 lab=vss}
C {sym/cap.sym} 0 1550 0 0 {name=CW11 value=\{wire_cap\}}
C {lab_pin.sym} 0 1520 0 0 {name=l109 lab=ho1}
C {lab_pin.sym} 0 1580 0 0 {name=l110 lab=vss}
C {sym/cap.sym} 200 1550 0 0 {name=CW12 value=\{wire_cap\}}
C {lab_pin.sym} 200 1520 0 0 {name=l111 lab=vhi}
C {lab_pin.sym} 200 1580 0 0 {name=l112 lab=vss}
C {sym/cap.sym} 400 1550 0 0 {name=CW13 value=\{wire_cap\}}
C {lab_pin.sym} 400 1520 0 0 {name=l113 lab=ho2}
C {lab_pin.sym} 400 1580 0 0 {name=l114 lab=vss}
C {sym/cap.sym} 600 1550 0 0 {name=CW14 value=\{wire_cap\}}
C {lab_pin.sym} 600 1520 0 0 {name=l115 lab=lo3}
C {lab_pin.sym} 600 1580 0 0 {name=l116 lab=vss}
C {sym/cap.sym} 800 1550 0 0 {name=CW15 value=\{wire_cap\}}
C {lab_pin.sym} 800 1520 0 0 {name=l117 lab=below}
C {lab_pin.sym} 800 1580 0 0 {name=l118 lab=vss}
C {sym/cap.sym} 1000 1550 0 0 {name=CW16 value=\{wire_cap\}}
C {lab_pin.sym} 1000 1520 0 0 {name=l119 lab=above}
C {lab_pin.sym} 1000 1580 0 0 {name=l120 lab=vss}
