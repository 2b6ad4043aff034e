v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -240 0 0 {name=p3 lab=iref}
C {opin.sym} -200 -210 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 -180 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=sel2}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=sel1}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=sel0}
C {opin.sym} -200 -60 0 0 {name=p9 lab=vref}
C {opin.sym} -200 -30 0 0 {name=p10 lab=vlo}
C {opin.sym} -200 0 0 0 {name=p11 lab=vhi}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8 fins: 0.3 uA/fin keeps it in weak inversion} 40 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=64 l=42n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=rs}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vn}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {64 fins: K = 8 puts 62 mV on R1} 440 -60 0 0 0.2 0.2 {}
C {sym/res.sym} 800 0 0 0 {name=R1 value=\{25.5k*res_scale\}}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {25.5k: 2.5 uA core at 25 C} 840 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 0 0 0 {name=N3 model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=vn}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
T {4 fins: 2.5 uA, the density of the 5 uA mirrors} 1240 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 0 0 0 {name=N4 model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
C {sym/pfet.sym} 2000 0 0 0 {name=N5 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdd}
T {8 fins: 5 uA to the pump} 2040 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 300 0 0 {name=N6 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vdd}
T {8 fins: 5 uA} 40 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 300 0 0 {name=N7 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
T {2 fins: vbn diode of the contract} 440 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 300 0 0 {name=N8 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 820 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
T {2 fins: 5 uA} 840 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 300 0 0 {name=N9 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
T {2 fins: vbp diode of the contract} 1240 240 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 300 0 0 {name=R2 value=\{2000k*res_scale\}}
C {lab_pin.sym} 1600 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1600 330 0 0 {name=l40 lab=start}
T {2 MOhm: weak pull-up of the start-up node} 1640 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 300 0 0 {name=N10 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=start}
C {lab_pin.sym} 2020 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vss}
T {2 fins: 5 uA pulls start low once running} 2040 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=N11 model=nmos_lvt nfin=2 l=84n}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 20 630 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=start}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
T {84 nm: start-up kick with low leakage} 40 540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 600 0 0 {name=N12 model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=vx}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=vp}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vdd}
T {2.5 uA PTAT} 440 540 0 0 0.2 0.2 {}
C {sym/res.sym} 800 600 0 0 {name=R3 value=\{30k*res_scale\}}
C {lab_pin.sym} 800 570 0 0 {name=l53 lab=vx}
C {lab_pin.sym} 800 630 0 0 {name=l54 lab=vd}
T {30k: PTAT term sized against N13's fall over the corners} 840 540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 600 0 0 {name=N13 model=nmos_slvt nfin=16 l=42n}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=vd}
C {lab_pin.sym} 1220 630 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=vd}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=vss}
T {16 fins: weak inversion CTAT term} 1240 540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 600 0 0 {name=Na1 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1620 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l60 lab=atail}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1620 600 0 0 {name=l62 lab=vdd}
T {5 uA tail} 1640 540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 600 0 0 {name=Na2 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 2020 570 0 0 {name=l63 lab=atail}
C {lab_pin.sym} 2020 630 0 0 {name=l64 lab=amir}
C {lab_pin.sym} 1980 600 0 0 {name=l65 lab=vfb}
C {lab_pin.sym} 2020 600 0 0 {name=l66 lab=vdd}
C {sym/pfet.sym} 0 900 0 0 {name=Na3 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=atail}
C {lab_pin.sym} 20 930 0 0 {name=l68 lab=ao1}
C {lab_pin.sym} -20 900 0 0 {name=l69 lab=vx}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=vdd}
C {sym/nfet.sym} 400 900 0 0 {name=Na4 model=nmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=amir}
C {lab_pin.sym} 420 930 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=amir}
C {lab_pin.sym} 420 900 0 0 {name=l74 lab=vss}
C {sym/nfet.sym} 800 900 0 0 {name=Na5 model=nmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=ao1}
C {lab_pin.sym} 820 930 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l77 lab=amir}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=vss}
C {sym/nfet.sym} 1200 900 0 0 {name=Na6 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=vhi}
C {lab_pin.sym} 1220 930 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l81 lab=ao1}
C {lab_pin.sym} 1220 900 0 0 {name=l82 lab=vss}
T {balanced with the load mirror} 1240 840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 900 0 0 {name=Na7 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=l84 lab=vhi}
C {lab_pin.sym} 1580 900 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1620 900 0 0 {name=l86 lab=vdd}
C {sym/cap.sym} 2000 900 0 0 {name=Cac value=\{0.2p*cap_scale\}}
C {lab_pin.sym} 2000 870 0 0 {name=l87 lab=ao1}
C {lab_pin.sym} 2000 930 0 0 {name=l88 lab=vhi}
C {sym/res.sym} 0 1200 0 0 {name=R4 value=\{264k*res_scale\}}
C {lab_pin.sym} 0 1170 0 0 {name=l89 lab=vhi}
C {lab_pin.sym} 0 1230 0 0 {name=l90 lab=vfb}
T {ladder, 1 uA} 40 1140 0 0 0.2 0.2 {}
C {sym/res.sym} 400 1200 0 0 {name=R5 value=\{36k*res_scale\}}
C {lab_pin.sym} 400 1170 0 0 {name=l91 lab=vfb}
C {lab_pin.sym} 400 1230 0 0 {name=l92 lab=vlo}
C {sym/res.sym} 800 1200 0 0 {name=R6 value=\{200k*res_scale\}}
C {lab_pin.sym} 800 1170 0 0 {name=l93 lab=vlo}
C {lab_pin.sym} 800 1230 0 0 {name=l94 lab=vss}
C {sym/pfet.sym} 1200 1200 0 0 {name=Nb1 model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 1220 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l96 lab=btail}
C {lab_pin.sym} 1180 1200 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 1220 1200 0 0 {name=l98 lab=vdd}
T {10 uA tail} 1240 1140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1200 0 0 {name=Nb2 model=pmos_lvt nfin=16 l=42n}
C {lab_pin.sym} 1620 1170 0 0 {name=l99 lab=btail}
C {lab_pin.sym} 1620 1230 0 0 {name=l100 lab=bmir}
C {lab_pin.sym} 1580 1200 0 0 {name=l101 lab=fb}
C {lab_pin.sym} 1620 1200 0 0 {name=l102 lab=vdd}
C {sym/pfet.sym} 2000 1200 0 0 {name=Nb3 model=pmos_lvt nfin=16 l=42n}
C {lab_pin.sym} 2020 1170 0 0 {name=l103 lab=btail}
C {lab_pin.sym} 2020 1230 0 0 {name=l104 lab=bo1}
C {lab_pin.sym} 1980 1200 0 0 {name=l105 lab=vlo}
C {lab_pin.sym} 2020 1200 0 0 {name=l106 lab=vdd}
C {sym/nfet.sym} 0 1500 0 0 {name=Nb4 model=nmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 20 1470 0 0 {name=l107 lab=bmir}
C {lab_pin.sym} 20 1530 0 0 {name=l108 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l109 lab=bmir}
C {lab_pin.sym} 20 1500 0 0 {name=l110 lab=vss}
C {sym/nfet.sym} 400 1500 0 0 {name=Nb5 model=nmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 420 1470 0 0 {name=l111 lab=bo1}
C {lab_pin.sym} 420 1530 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l113 lab=bmir}
C {lab_pin.sym} 420 1500 0 0 {name=l114 lab=vss}
C {sym/nfet.sym} 800 1500 0 0 {name=Nb6 model=nmos_lvt nfin=24 l=42n}
C {lab_pin.sym} 820 1470 0 0 {name=l115 lab=vref}
C {lab_pin.sym} 820 1530 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 780 1500 0 0 {name=l117 lab=bo1}
C {lab_pin.sym} 820 1500 0 0 {name=l118 lab=vss}
C {sym/pfet.sym} 1200 1500 0 0 {name=Nb7 model=pmos_lvt nfin=12 l=42n}
C {lab_pin.sym} 1220 1470 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1220 1530 0 0 {name=l120 lab=vref}
C {lab_pin.sym} 1180 1500 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 1220 1500 0 0 {name=l122 lab=vdd}
T {30 uA: charges 11 pF by 0.3 V in 0.1 us} 1240 1440 0 0 0.2 0.2 {}
C {sym/cap.sym} 1600 1500 0 0 {name=Cbc value=\{2p*cap_scale\}}
C {lab_pin.sym} 1600 1470 0 0 {name=l123 lab=bo1}
C {lab_pin.sym} 1600 1530 0 0 {name=l124 lab=vref}
T {sets 5 MHz, below gm/CL of the output} 1640 1440 0 0 0.2 0.2 {}
C {sym/res.sym} 2000 1500 0 0 {name=R7 value=\{109.1k*res_scale\}}
C {lab_pin.sym} 2000 1470 0 0 {name=l125 lab=vref}
C {lab_pin.sym} 2000 1530 0 0 {name=l126 lab=f275}
T {feedback divider, fractions 0.2/tap} 2040 1440 0 0 0.2 0.2 {}
C {sym/res.sym} 0 1800 0 0 {name=R8 value=\{62.34k*res_scale\}}
C {lab_pin.sym} 0 1770 0 0 {name=l127 lab=f275}
C {lab_pin.sym} 0 1830 0 0 {name=l128 lab=f350}
C {sym/res.sym} 400 1800 0 0 {name=R9 value=\{40.34k*res_scale\}}
C {lab_pin.sym} 400 1770 0 0 {name=l129 lab=f350}
C {lab_pin.sym} 400 1830 0 0 {name=l130 lab=f425}
C {sym/res.sym} 800 1800 0 0 {name=R10 value=\{28.24k*res_scale\}}
C {lab_pin.sym} 800 1770 0 0 {name=l131 lab=f425}
C {lab_pin.sym} 800 1830 0 0 {name=l132 lab=f500}
C {sym/res.sym} 1200 1800 0 0 {name=R11 value=\{160k*res_scale\}}
C {lab_pin.sym} 1200 1770 0 0 {name=l133 lab=f500}
C {lab_pin.sym} 1200 1830 0 0 {name=l134 lab=vss}
C {sym/pfet.sym} 1600 1800 0 0 {name=Ns0p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1620 1830 0 0 {name=l136 lab=sel0b}
C {lab_pin.sym} 1580 1800 0 0 {name=l137 lab=sel0}
C {lab_pin.sym} 1620 1800 0 0 {name=l138 lab=vdd}
C {sym/nfet.sym} 2000 1800 0 0 {name=Ns0n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 1770 0 0 {name=l139 lab=sel0b}
C {lab_pin.sym} 2020 1830 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l141 lab=sel0}
C {lab_pin.sym} 2020 1800 0 0 {name=l142 lab=vss}
C {sym/pfet.sym} 0 2100 0 0 {name=Ns1p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2070 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2130 0 0 {name=l144 lab=sel1b}
C {lab_pin.sym} -20 2100 0 0 {name=l145 lab=sel1}
C {lab_pin.sym} 20 2100 0 0 {name=l146 lab=vdd}
C {sym/nfet.sym} 400 2100 0 0 {name=Ns1n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 2070 0 0 {name=l147 lab=sel1b}
C {lab_pin.sym} 420 2130 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 380 2100 0 0 {name=l149 lab=sel1}
C {lab_pin.sym} 420 2100 0 0 {name=l150 lab=vss}
C {sym/pfet.sym} 800 2100 0 0 {name=Ns2p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 2070 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 820 2130 0 0 {name=l152 lab=sel2b}
C {lab_pin.sym} 780 2100 0 0 {name=l153 lab=sel2}
C {lab_pin.sym} 820 2100 0 0 {name=l154 lab=vdd}
C {sym/nfet.sym} 1200 2100 0 0 {name=Ns2n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2070 0 0 {name=l155 lab=sel2b}
C {lab_pin.sym} 1220 2130 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1180 2100 0 0 {name=l157 lab=sel2}
C {lab_pin.sym} 1220 2100 0 0 {name=l158 lab=vss}
C {sym/nfet.sym} 1600 2100 0 0 {name=Nm1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2070 0 0 {name=l159 lab=vref}
C {lab_pin.sym} 1620 2130 0 0 {name=l160 lab=ma}
C {lab_pin.sym} 1580 2100 0 0 {name=l161 lab=sel0b}
C {lab_pin.sym} 1620 2100 0 0 {name=l162 lab=vss}
C {sym/nfet.sym} 2000 2100 0 0 {name=Nm2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2070 0 0 {name=l163 lab=f275}
C {lab_pin.sym} 2020 2130 0 0 {name=l164 lab=ma}
C {lab_pin.sym} 1980 2100 0 0 {name=l165 lab=sel0}
C {lab_pin.sym} 2020 2100 0 0 {name=l166 lab=vss}
C {sym/nfet.sym} 0 2400 0 0 {name=Nm3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2370 0 0 {name=l167 lab=f350}
C {lab_pin.sym} 20 2430 0 0 {name=l168 lab=mb}
C {lab_pin.sym} -20 2400 0 0 {name=l169 lab=sel0b}
C {lab_pin.sym} 20 2400 0 0 {name=l170 lab=vss}
C {sym/nfet.sym} 400 2400 0 0 {name=Nm4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 2370 0 0 {name=l171 lab=f425}
C {lab_pin.sym} 420 2430 0 0 {name=l172 lab=mb}
C {lab_pin.sym} 380 2400 0 0 {name=l173 lab=sel0}
C {lab_pin.sym} 420 2400 0 0 {name=l174 lab=vss}
C {sym/nfet.sym} 800 2400 0 0 {name=Nm5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 2370 0 0 {name=l175 lab=ma}
C {lab_pin.sym} 820 2430 0 0 {name=l176 lab=mc}
C {lab_pin.sym} 780 2400 0 0 {name=l177 lab=sel1b}
C {lab_pin.sym} 820 2400 0 0 {name=l178 lab=vss}
C {sym/nfet.sym} 1200 2400 0 0 {name=Nm6 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2370 0 0 {name=l179 lab=mb}
C {lab_pin.sym} 1220 2430 0 0 {name=l180 lab=mc}
C {lab_pin.sym} 1180 2400 0 0 {name=l181 lab=sel1}
C {lab_pin.sym} 1220 2400 0 0 {name=l182 lab=vss}
C {sym/pfet.sym} 1600 2400 0 0 {name=Nn1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1620 2430 0 0 {name=l184 lab=nor}
C {lab_pin.sym} 1580 2400 0 0 {name=l185 lab=sel1}
C {lab_pin.sym} 1620 2400 0 0 {name=l186 lab=vdd}
C {sym/pfet.sym} 2000 2400 0 0 {name=Nn2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2370 0 0 {name=l187 lab=nor}
C {lab_pin.sym} 2020 2430 0 0 {name=l188 lab=pick500}
C {lab_pin.sym} 1980 2400 0 0 {name=l189 lab=sel0}
C {lab_pin.sym} 2020 2400 0 0 {name=l190 lab=vdd}
C {sym/nfet.sym} 0 2700 0 0 {name=Nn3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2670 0 0 {name=l191 lab=pick500}
C {lab_pin.sym} 20 2730 0 0 {name=l192 lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l193 lab=sel1}
C {lab_pin.sym} 20 2700 0 0 {name=l194 lab=vss}
C {sym/nfet.sym} 400 2700 0 0 {name=Nn4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 2670 0 0 {name=l195 lab=pick500}
C {lab_pin.sym} 420 2730 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 380 2700 0 0 {name=l197 lab=sel0}
C {lab_pin.sym} 420 2700 0 0 {name=l198 lab=vss}
C {sym/nfet.sym} 800 2700 0 0 {name=Nm7 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 2670 0 0 {name=l199 lab=f500}
C {lab_pin.sym} 820 2730 0 0 {name=l200 lab=md}
C {lab_pin.sym} 780 2700 0 0 {name=l201 lab=pick500}
C {lab_pin.sym} 820 2700 0 0 {name=l202 lab=vss}
C {sym/nfet.sym} 1200 2700 0 0 {name=Nm9 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2670 0 0 {name=l203 lab=f350}
C {lab_pin.sym} 1220 2730 0 0 {name=l204 lab=md}
C {lab_pin.sym} 1180 2700 0 0 {name=l205 lab=sel1}
C {lab_pin.sym} 1220 2700 0 0 {name=l206 lab=vss}
C {sym/nfet.sym} 1600 2700 0 0 {name=Nm10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2670 0 0 {name=l207 lab=f350}
C {lab_pin.sym} 1620 2730 0 0 {name=l208 lab=md}
C {lab_pin.sym} 1580 2700 0 0 {name=l209 lab=sel0}
C {lab_pin.sym} 1620 2700 0 0 {name=l210 lab=vss}
C {sym/nfet.sym} 2000 2700 0 0 {name=Nm11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2670 0 0 {name=l211 lab=mc}
C {lab_pin.sym} 2020 2730 0 0 {name=l212 lab=fb}
C {lab_pin.sym} 1980 2700 0 0 {name=l213 lab=sel2b}
C {lab_pin.sym} 2020 2700 0 0 {name=l214 lab=vss}
C {sym/nfet.sym} 0 3000 0 0 {name=Nm12 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2970 0 0 {name=l215 lab=md}
C {lab_pin.sym} 20 3030 0 0 {name=l216 lab=fb}
C {lab_pin.sym} -20 3000 0 0 {name=l217 lab=sel2}
C {lab_pin.sym} 20 3000 0 0 {name=l218 lab=vss}
C {sym/cap.sym} 0 3500 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 0 3470 0 0 {name=l219 lab=vn}
C {lab_pin.sym} 0 3530 0 0 {name=l220 lab=vss}
C {sym/cap.sym} 200 3500 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 200 3470 0 0 {name=l221 lab=vp}
C {lab_pin.sym} 200 3530 0 0 {name=l222 lab=vss}
C {sym/cap.sym} 400 3500 0 0 {name=CW3 value=\{wire_cap\}}
C {lab_pin.sym} 400 3470 0 0 {name=l223 lab=rs}
C {lab_pin.sym} 400 3530 0 0 {name=l224 lab=vss}
C {sym/cap.sym} 600 3500 0 0 {name=CW4 value=\{wire_cap\}}
C {lab_pin.sym} 600 3470 0 0 {name=l225 lab=iref}
C {lab_pin.sym} 600 3530 0 0 {name=l226 lab=vss}
C {sym/cap.sym} 800 3500 0 0 {name=CW5 value=\{wire_cap\}}
C {lab_pin.sym} 800 3470 0 0 {name=l227 lab=vbn}
C {lab_pin.sym} 800 3530 0 0 {name=l228 lab=vss}
C {sym/cap.sym} 1000 3500 0 0 {name=CW6 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3470 0 0 {name=l229 lab=vbp}
C {lab_pin.sym} 1000 3530 0 0 {name=l230 lab=vss}
C {sym/cap.sym} 1200 3500 0 0 {name=CW7 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3470 0 0 {name=l231 lab=start}
C {lab_pin.sym} 1200 3530 0 0 {name=l232 lab=vss}
C {sym/cap.sym} 1400 3500 0 0 {name=CW8 value=\{wire_cap\}}
C {lab_pin.sym} 1400 3470 0 0 {name=l233 lab=vx}
C {lab_pin.sym} 1400 3530 0 0 {name=l234 lab=vss}
C {sym/cap.sym} 1600 3500 0 0 {name=CW9 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3470 0 0 {name=l235 lab=vd}
C {lab_pin.sym} 1600 3530 0 0 {name=l236 lab=vss}
C {sym/cap.sym} 1800 3500 0 0 {name=CW10 value=\{wire_cap\}}
C {lab_pin.sym} 1800 3470 0 0 {name=l237 lab=atail}
C {lab_pin.sym} 1800 3530 0 0 {name=l238 lab=vss}
C {sym/cap.sym} 0 3650 0 0 {name=CW11 value=\{wire_cap\}}
C {lab_pin.sym} 0 3620 0 0 {name=l239 lab=amir}
C {lab_pin.sym} 0 3680 0 0 {name=l240 lab=vss}
C {sym/cap.sym} 200 3650 0 0 {name=CW12 value=\{wire_cap\}}
C {lab_pin.sym} 200 3620 0 0 {name=l241 lab=vfb}
C {lab_pin.sym} 200 3680 0 0 {name=l242 lab=vss}
C {sym/cap.sym} 400 3650 0 0 {name=CW13 value=\{wire_cap\}}
C {lab_pin.sym} 400 3620 0 0 {name=l243 lab=ao1}
C {lab_pin.sym} 400 3680 0 0 {name=l244 lab=vss}
C {sym/cap.sym} 600 3650 0 0 {name=CW14 value=\{wire_cap\}}
C {lab_pin.sym} 600 3620 0 0 {name=l245 lab=vhi}
C {lab_pin.sym} 600 3680 0 0 {name=l246 lab=vss}
C {sym/cap.sym} 800 3650 0 0 {name=CW15 value=\{wire_cap\}}
C {lab_pin.sym} 800 3620 0 0 {name=l247 lab=vlo}
C {lab_pin.sym} 800 3680 0 0 {name=l248 lab=vss}
C {sym/cap.sym} 1000 3650 0 0 {name=CW16 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3620 0 0 {name=l249 lab=btail}
C {lab_pin.sym} 1000 3680 0 0 {name=l250 lab=vss}
C {sym/cap.sym} 1200 3650 0 0 {name=CW17 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3620 0 0 {name=l251 lab=bmir}
C {lab_pin.sym} 1200 3680 0 0 {name=l252 lab=vss}
C {sym/cap.sym} 1400 3650 0 0 {name=CW18 value=\{wire_cap\}}
C {lab_pin.sym} 1400 3620 0 0 {name=l253 lab=fb}
C {lab_pin.sym} 1400 3680 0 0 {name=l254 lab=vss}
C {sym/cap.sym} 1600 3650 0 0 {name=CW19 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3620 0 0 {name=l255 lab=bo1}
C {lab_pin.sym} 1600 3680 0 0 {name=l256 lab=vss}
C {sym/cap.sym} 1800 3650 0 0 {name=CW20 value=\{wire_cap\}}
C {lab_pin.sym} 1800 3620 0 0 {name=l257 lab=vref}
C {lab_pin.sym} 1800 3680 0 0 {name=l258 lab=vss}
C {sym/cap.sym} 0 3800 0 0 {name=CW21 value=\{wire_cap\}}
C {lab_pin.sym} 0 3770 0 0 {name=l259 lab=f275}
C {lab_pin.sym} 0 3830 0 0 {name=l260 lab=vss}
C {sym/cap.sym} 200 3800 0 0 {name=CW22 value=\{wire_cap\}}
C {lab_pin.sym} 200 3770 0 0 {name=l261 lab=f350}
C {lab_pin.sym} 200 3830 0 0 {name=l262 lab=vss}
C {sym/cap.sym} 400 3800 0 0 {name=CW23 value=\{wire_cap\}}
C {lab_pin.sym} 400 3770 0 0 {name=l263 lab=f425}
C {lab_pin.sym} 400 3830 0 0 {name=l264 lab=vss}
C {sym/cap.sym} 600 3800 0 0 {name=CW24 value=\{wire_cap\}}
C {lab_pin.sym} 600 3770 0 0 {name=l265 lab=f500}
C {lab_pin.sym} 600 3830 0 0 {name=l266 lab=vss}
C {sym/cap.sym} 800 3800 0 0 {name=CW25 value=\{wire_cap\}}
C {lab_pin.sym} 800 3770 0 0 {name=l267 lab=sel0b}
C {lab_pin.sym} 800 3830 0 0 {name=l268 lab=vss}
C {sym/cap.sym} 1000 3800 0 0 {name=CW26 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3770 0 0 {name=l269 lab=sel0}
C {lab_pin.sym} 1000 3830 0 0 {name=l270 lab=vss}
C {sym/cap.sym} 1200 3800 0 0 {name=CW27 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3770 0 0 {name=l271 lab=sel1b}
C {lab_pin.sym} 1200 3830 0 0 {name=l272 lab=vss}
C {sym/cap.sym} 1400 3800 0 0 {name=CW28 value=\{wire_cap\}}
C {lab_pin.sym} 1400 3770 0 0 {name=l273 lab=sel1}
C {lab_pin.sym} 1400 3830 0 0 {name=l274 lab=vss}
C {sym/cap.sym} 1600 3800 0 0 {name=CW29 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3770 0 0 {name=l275 lab=sel2b}
C {lab_pin.sym} 1600 3830 0 0 {name=l276 lab=vss}
C {sym/cap.sym} 1800 3800 0 0 {name=CW30 value=\{wire_cap\}}
C {lab_pin.sym} 1800 3770 0 0 {name=l277 lab=sel2}
C {lab_pin.sym} 1800 3830 0 0 {name=l278 lab=vss}
C {sym/cap.sym} 0 3950 0 0 {name=CW31 value=\{wire_cap\}}
C {lab_pin.sym} 0 3920 0 0 {name=l279 lab=ma}
C {lab_pin.sym} 0 3980 0 0 {name=l280 lab=vss}
C {sym/cap.sym} 200 3950 0 0 {name=CW32 value=\{wire_cap\}}
C {lab_pin.sym} 200 3920 0 0 {name=l281 lab=mb}
C {lab_pin.sym} 200 3980 0 0 {name=l282 lab=vss}
C {sym/cap.sym} 400 3950 0 0 {name=CW33 value=\{wire_cap\}}
C {lab_pin.sym} 400 3920 0 0 {name=l283 lab=mc}
C {lab_pin.sym} 400 3980 0 0 {name=l284 lab=vss}
C {sym/cap.sym} 600 3950 0 0 {name=CW34 value=\{wire_cap\}}
C {lab_pin.sym} 600 3920 0 0 {name=l285 lab=nor}
C {lab_pin.sym} 600 3980 0 0 {name=l286 lab=vss}
C {sym/cap.sym} 800 3950 0 0 {name=CW35 value=\{wire_cap\}}
C {lab_pin.sym} 800 3920 0 0 {name=l287 lab=pick500}
C {lab_pin.sym} 800 3980 0 0 {name=l288 lab=vss}
C {sym/cap.sym} 1000 3950 0 0 {name=CW36 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3920 0 0 {name=l289 lab=md}
C {lab_pin.sym} 1000 3980 0 0 {name=l290 lab=vss}
