v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -240 0 0 {name=p12 lab=ref}
C {opin.sym} -200 -240 0 0 {name=p3 lab=iref}
C {opin.sym} -200 -210 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 -180 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=sel2}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=sel1}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=sel0}
C {opin.sym} -200 -60 0 0 {name=p9 lab=vref}
C {opin.sym} -200 -30 0 0 {name=p10 lab=vlo}
C {opin.sym} -200 0 0 0 {name=p11 lab=vhi}
C {sym/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vn}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=vn}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {two of 256 fins at 19 uA: weak inversion, fins for matching} 40 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 200 0 0 {name=N2 model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 420 230 0 0 {name=l6 lab=rs}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=vn}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {four of 256 fins at 2.4 uA: 16 times below N1's density, so 75 mV on R1 and a small share of offset} 440 140 0 0 0.2 0.2 {}
C {sym/res.sym} 800 200 0 0 {name=R1 value=\{31k*res_scale\}}
C {lab_pin.sym} 800 170 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 800 230 0 0 {name=l10 lab=vss}
T {31 kOhm: 2.4 uA in the resistor branch at 25 C} 840 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 200 0 0 {name=N3 model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 1220 170 0 0 {name=l11 lab=s3}
C {lab_pin.sym} 1220 230 0 0 {name=l12 lab=vn}
C {lab_pin.sym} 1180 200 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1220 200 0 0 {name=l14 lab=vdd}
T {four of 256 fins on 20.8 kOhm, 4.8 uA each: 100 mV of degeneration sets the copy error, not the fins' threshold} 1240 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 200 0 0 {name=N4 model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 1620 170 0 0 {name=l15 lab=s4}
C {lab_pin.sym} 1620 230 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 1580 200 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1620 200 0 0 {name=l18 lab=vdd}
C {sym/pfet.sym} 0 500 0 0 {name=N6 model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=s6}
C {lab_pin.sym} 20 530 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=vdd}
T {256 fins on 20.8 kOhm: 5 uA, the same cell as N3} 40 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 500 0 0 {name=N7 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 420 470 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 420 530 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 420 500 0 0 {name=l30 lab=vss}
T {2 fins: vbn diode of the contract} 440 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 500 0 0 {name=N8 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 820 470 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 820 530 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 820 500 0 0 {name=l34 lab=vss}
T {2 fins: 5 uA} 840 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 500 0 0 {name=N9 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1180 500 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1220 500 0 0 {name=l38 lab=vdd}
T {2 fins: vbp diode of the contract} 1240 440 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 500 0 0 {name=R2 value=\{2000k*res_scale\}}
C {lab_pin.sym} 1600 470 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1600 530 0 0 {name=l40 lab=start}
T {2 MOhm: weak pull-up of the start-up node} 1640 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 500 0 0 {name=N10 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 2020 470 0 0 {name=l41 lab=start}
C {lab_pin.sym} 2020 530 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 2020 500 0 0 {name=l44 lab=vss}
T {2 fins: 5 uA pulls start low once running} 2040 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 800 0 0 {name=N11 model=nmos_lvt nfin=2 l=84n}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 20 830 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l47 lab=start}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
T {84 nm: start-up kick with low leakage} 40 740 0 0 0.2 0.2 {}
C {sym/cap.sym} 400 800 0 0 {name=C1 value=\{0.1p*cap_scale\}}
C {lab_pin.sym} 400 770 0 0 {name=l49 lab=vp}
C {lab_pin.sym} 400 830 0 0 {name=l50 lab=vdd}
T {0.1 pF: keeps kick-back off the core loop; with the copies' gates on vp, 0.5 pF held the start past the BIAS wait} 440 740 0 0 0.2 0.2 {}
C {sym/cap.sym} 800 800 0 0 {name=C2 value=\{1p*cap_scale\}}
C {lab_pin.sym} 800 770 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 800 830 0 0 {name=l52 lab=vss}
T {1 pF: bias line decoupling} 840 740 0 0 0.2 0.2 {}
C {sym/cap.sym} 1200 800 0 0 {name=C3 value=\{1p*cap_scale\}}
C {lab_pin.sym} 1200 770 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 1200 830 0 0 {name=l54 lab=vdd}
T {1 pF: bias line decoupling} 1240 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 800 0 0 {name=N12 model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 1620 770 0 0 {name=l55 lab=s12}
C {lab_pin.sym} 1620 830 0 0 {name=l56 lab=vt}
C {lab_pin.sym} 1580 800 0 0 {name=l57 lab=vp}
C {lab_pin.sym} 1620 800 0 0 {name=l58 lab=vdd}
T {256 fins on 20.8 kOhm: 4.8 uA PTAT into vt, the same cell as N3} 1640 740 0 0 0.2 0.2 {}
C {sym/res.sym} 2200 800 0 0 {name=R3b value=\{14.3k*res_scale\}}
C {lab_pin.sym} 2200 770 0 0 {name=l455 lab=vt}
C {lab_pin.sym} 2200 830 0 0 {name=l456 lab=vd}
C {sym/nfet.sym} 0 1100 0 0 {name=N13 model=nmos_slvt nfin=100 l=168n}
C {lab_pin.sym} 20 1070 0 0 {name=l61 lab=vd}
C {lab_pin.sym} 20 1130 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l63 lab=vd}
C {lab_pin.sym} 20 1100 0 0 {name=l64 lab=vss}
T {100 fins, 168 nm: the CTAT term of vt, sized with R3b for 232 mV at 25 C and the first cut's slope} 40 1040 0 0 0.2 0.2 {}
C {sym/cap.sym} 800 1400 0 0 {name=Cac value=\{0.2p*cap_scale\}}
C {lab_pin.sym} 800 1370 0 0 {name=l93 lab=ao1}
C {lab_pin.sym} 800 1430 0 0 {name=l94 lab=vhi}
C {sym/res.sym} 1200 1400 0 0 {name=R4 value=\{64.8k*res_scale\}}
C {lab_pin.sym} 1200 1370 0 0 {name=l95 lab=vhi}
C {lab_pin.sym} 1200 1430 0 0 {name=l96 lab=vfb}
T {ladder, 2 uA: vhi = 1.35 vx and vlo = 0.4 vhi, 8 mV under 0.5 V at tt to centre the spread of R, process and supply} 1240 1340 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 1400 0 0 {name=R5 value=\{85.2k*res_scale\}}
C {lab_pin.sym} 1600 1370 0 0 {name=l97 lab=vfb}
C {lab_pin.sym} 1600 1430 0 0 {name=l98 lab=vlo}
C {sym/res.sym} 2000 1400 0 0 {name=R6 value=\{100k*res_scale\}}
C {lab_pin.sym} 2000 1370 0 0 {name=l99 lab=vlo}
C {lab_pin.sym} 2000 1430 0 0 {name=l100 lab=vss}
C {sym/pfet.sym} 0 1700 0 0 {name=Nb1 model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 20 1670 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1730 0 0 {name=l102 lab=btail}
C {lab_pin.sym} -20 1700 0 0 {name=l103 lab=vbp}
C {lab_pin.sym} 20 1700 0 0 {name=l104 lab=vdd}
T {10 uA tail} 40 1640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1700 0 0 {name=Nb2 model=pmos_lvt nfin=256 l=336n}
C {lab_pin.sym} 420 1670 0 0 {name=l105 lab=btail}
C {lab_pin.sym} 420 1730 0 0 {name=l106 lab=bmir}
C {lab_pin.sym} 380 1700 0 0 {name=l107 lab=fb}
C {lab_pin.sym} 420 1700 0 0 {name=l108 lab=vdd}
T {256 fins, 336 nm: offset, up to 2.5x at vref; the length keeps the gain at 105 C} 440 1640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1700 0 0 {name=Nb3 model=pmos_lvt nfin=256 l=336n}
C {lab_pin.sym} 820 1670 0 0 {name=l109 lab=btail}
C {lab_pin.sym} 820 1730 0 0 {name=l110 lab=bo1}
C {lab_pin.sym} 780 1700 0 0 {name=l111 lab=vlo}
C {lab_pin.sym} 820 1700 0 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 1200 1700 0 0 {name=Nb4 model=nmos_lvt nfin=128 l=1344n}
C {lab_pin.sym} 1220 1670 0 0 {name=l113 lab=bmir}
C {lab_pin.sym} 1220 1730 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1180 1700 0 0 {name=l115 lab=bmir}
C {lab_pin.sym} 1220 1700 0 0 {name=l116 lab=vss}
C {sym/nfet.sym} 1600 1700 0 0 {name=Nb5 model=nmos_lvt nfin=128 l=1344n}
C {lab_pin.sym} 1620 1670 0 0 {name=l117 lab=bo1}
C {lab_pin.sym} 1620 1730 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1580 1700 0 0 {name=l119 lab=bmir}
C {lab_pin.sym} 1620 1700 0 0 {name=l120 lab=vss}
C {sym/nfet.sym} 2000 1700 0 0 {name=Nb6 model=nmos_lvt nfin=96 l=168n}
C {lab_pin.sym} 2020 1670 0 0 {name=l121 lab=vref}
C {lab_pin.sym} 2020 1730 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1980 1700 0 0 {name=l123 lab=bo1}
C {lab_pin.sym} 2020 1700 0 0 {name=l124 lab=vss}
C {sym/pfet.sym} 0 2000 0 0 {name=Nb7 model=pmos_lvt nfin=24 l=84n}
C {lab_pin.sym} 20 1970 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l126 lab=vref}
C {lab_pin.sym} -20 2000 0 0 {name=l127 lab=bpg}
C {lab_pin.sym} 20 2000 0 0 {name=l128 lab=vdd}
T {24 fins, 84 nm: output resistance, so vref holds the 0.5 V tap at 105 C} 40 1940 0 0 0.2 0.2 {}
C {sym/cap.sym} 400 2000 0 0 {name=Cbb value=\{1p*cap_scale\}}
C {lab_pin.sym} 400 1970 0 0 {name=l129 lab=bo1}
C {lab_pin.sym} 400 2030 0 0 {name=l130 lab=bpg}
T {couples o1 onto the pull-up gate: class AB into 11 pF} 440 1940 0 0 0.2 0.2 {}
C {sym/res.sym} 800 2000 0 0 {name=Rbb value=\{1000k*res_scale\}}
C {lab_pin.sym} 800 1970 0 0 {name=l131 lab=vbp}
C {lab_pin.sym} 800 2030 0 0 {name=l132 lab=bpg}
C {sym/cap.sym} 1200 2000 0 0 {name=Cbc value=\{0.5p*cap_scale\}}
C {lab_pin.sym} 1200 1970 0 0 {name=l133 lab=bo1}
C {lab_pin.sym} 1200 2030 0 0 {name=l134 lab=vref}
T {0.5 pF: no peaking with 11 pF or unloaded} 1240 1940 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 2000 0 0 {name=R7 value=\{109.1k*res_scale\}}
C {lab_pin.sym} 1600 1970 0 0 {name=l135 lab=vref}
C {lab_pin.sym} 1600 2030 0 0 {name=l136 lab=f275}
T {feedback divider, fractions 0.2/tap} 1640 1940 0 0 0.2 0.2 {}
C {sym/res.sym} 2000 2000 0 0 {name=R8 value=\{62.34k*res_scale\}}
C {lab_pin.sym} 2000 1970 0 0 {name=l137 lab=f275}
C {lab_pin.sym} 2000 2030 0 0 {name=l138 lab=f350}
C {sym/res.sym} 0 2300 0 0 {name=R9 value=\{40.34k*res_scale\}}
C {lab_pin.sym} 0 2270 0 0 {name=l139 lab=f350}
C {lab_pin.sym} 0 2330 0 0 {name=l140 lab=f425}
C {sym/res.sym} 400 2300 0 0 {name=R10 value=\{28.24k*res_scale\}}
C {lab_pin.sym} 400 2270 0 0 {name=l141 lab=f425}
C {lab_pin.sym} 400 2330 0 0 {name=l142 lab=f500}
C {sym/res.sym} 800 2300 0 0 {name=R11 value=\{160k*res_scale\}}
C {lab_pin.sym} 800 2270 0 0 {name=l143 lab=f500}
C {lab_pin.sym} 800 2330 0 0 {name=l144 lab=vss}
C {sym/pfet.sym} 1200 2300 0 0 {name=Ns0p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2270 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 2330 0 0 {name=l146 lab=sel0b}
C {lab_pin.sym} 1180 2300 0 0 {name=l147 lab=sel0}
C {lab_pin.sym} 1220 2300 0 0 {name=l148 lab=vdd}
C {sym/nfet.sym} 1600 2300 0 0 {name=Ns0n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2270 0 0 {name=l149 lab=sel0b}
C {lab_pin.sym} 1620 2330 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1580 2300 0 0 {name=l151 lab=sel0}
C {lab_pin.sym} 1620 2300 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 2000 2300 0 0 {name=Ns1p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2270 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2020 2330 0 0 {name=l154 lab=sel1b}
C {lab_pin.sym} 1980 2300 0 0 {name=l155 lab=sel1}
C {lab_pin.sym} 2020 2300 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 0 2600 0 0 {name=Ns1n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2570 0 0 {name=l157 lab=sel1b}
C {lab_pin.sym} 20 2630 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l159 lab=sel1}
C {lab_pin.sym} 20 2600 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 400 2600 0 0 {name=Ns2p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 2570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 420 2630 0 0 {name=l162 lab=sel2b}
C {lab_pin.sym} 380 2600 0 0 {name=l163 lab=sel2}
C {lab_pin.sym} 420 2600 0 0 {name=l164 lab=vdd}
C {sym/nfet.sym} 800 2600 0 0 {name=Ns2n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 2570 0 0 {name=l165 lab=sel2b}
C {lab_pin.sym} 820 2630 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 780 2600 0 0 {name=l167 lab=sel2}
C {lab_pin.sym} 820 2600 0 0 {name=l168 lab=vss}
C {sym/nfet.sym} 1200 2600 0 0 {name=Nm1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2570 0 0 {name=l169 lab=vref}
C {lab_pin.sym} 1220 2630 0 0 {name=l170 lab=ma}
C {lab_pin.sym} 1180 2600 0 0 {name=l171 lab=sel0b}
C {lab_pin.sym} 1220 2600 0 0 {name=l172 lab=vss}
C {sym/nfet.sym} 1600 2600 0 0 {name=Nm2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2570 0 0 {name=l173 lab=f275}
C {lab_pin.sym} 1620 2630 0 0 {name=l174 lab=ma}
C {lab_pin.sym} 1580 2600 0 0 {name=l175 lab=sel0}
C {lab_pin.sym} 1620 2600 0 0 {name=l176 lab=vss}
C {sym/nfet.sym} 2000 2600 0 0 {name=Nm3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2570 0 0 {name=l177 lab=f350}
C {lab_pin.sym} 2020 2630 0 0 {name=l178 lab=mb}
C {lab_pin.sym} 1980 2600 0 0 {name=l179 lab=sel0b}
C {lab_pin.sym} 2020 2600 0 0 {name=l180 lab=vss}
C {sym/nfet.sym} 0 2900 0 0 {name=Nm4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2870 0 0 {name=l181 lab=f425}
C {lab_pin.sym} 20 2930 0 0 {name=l182 lab=mb}
C {lab_pin.sym} -20 2900 0 0 {name=l183 lab=sel0}
C {lab_pin.sym} 20 2900 0 0 {name=l184 lab=vss}
C {sym/nfet.sym} 400 2900 0 0 {name=Nm5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 2870 0 0 {name=l185 lab=ma}
C {lab_pin.sym} 420 2930 0 0 {name=l186 lab=mc}
C {lab_pin.sym} 380 2900 0 0 {name=l187 lab=sel1b}
C {lab_pin.sym} 420 2900 0 0 {name=l188 lab=vss}
C {sym/nfet.sym} 800 2900 0 0 {name=Nm6 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 2870 0 0 {name=l189 lab=mb}
C {lab_pin.sym} 820 2930 0 0 {name=l190 lab=mc}
C {lab_pin.sym} 780 2900 0 0 {name=l191 lab=sel1}
C {lab_pin.sym} 820 2900 0 0 {name=l192 lab=vss}
C {sym/pfet.sym} 1200 2900 0 0 {name=Nn1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2870 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1220 2930 0 0 {name=l194 lab=nor}
C {lab_pin.sym} 1180 2900 0 0 {name=l195 lab=sel1}
C {lab_pin.sym} 1220 2900 0 0 {name=l196 lab=vdd}
C {sym/pfet.sym} 1600 2900 0 0 {name=Nn2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2870 0 0 {name=l197 lab=nor}
C {lab_pin.sym} 1620 2930 0 0 {name=l198 lab=pick500}
C {lab_pin.sym} 1580 2900 0 0 {name=l199 lab=sel0}
C {lab_pin.sym} 1620 2900 0 0 {name=l200 lab=vdd}
C {sym/nfet.sym} 2000 2900 0 0 {name=Nn3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2870 0 0 {name=l201 lab=pick500}
C {lab_pin.sym} 2020 2930 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1980 2900 0 0 {name=l203 lab=sel1}
C {lab_pin.sym} 2020 2900 0 0 {name=l204 lab=vss}
C {sym/nfet.sym} 0 3200 0 0 {name=Nn4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 3170 0 0 {name=l205 lab=pick500}
C {lab_pin.sym} 20 3230 0 0 {name=l206 lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l207 lab=sel0}
C {lab_pin.sym} 20 3200 0 0 {name=l208 lab=vss}
C {sym/nfet.sym} 400 3200 0 0 {name=Nm7 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 3170 0 0 {name=l209 lab=f500}
C {lab_pin.sym} 420 3230 0 0 {name=l210 lab=md}
C {lab_pin.sym} 380 3200 0 0 {name=l211 lab=pick500}
C {lab_pin.sym} 420 3200 0 0 {name=l212 lab=vss}
C {sym/nfet.sym} 800 3200 0 0 {name=Nm9 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 3170 0 0 {name=l213 lab=f350}
C {lab_pin.sym} 820 3230 0 0 {name=l214 lab=md}
C {lab_pin.sym} 780 3200 0 0 {name=l215 lab=sel1}
C {lab_pin.sym} 820 3200 0 0 {name=l216 lab=vss}
C {sym/nfet.sym} 1200 3200 0 0 {name=Nm10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 3170 0 0 {name=l217 lab=f350}
C {lab_pin.sym} 1220 3230 0 0 {name=l218 lab=md}
C {lab_pin.sym} 1180 3200 0 0 {name=l219 lab=sel0}
C {lab_pin.sym} 1220 3200 0 0 {name=l220 lab=vss}
C {sym/nfet.sym} 1600 3200 0 0 {name=Nm11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 3170 0 0 {name=l221 lab=mc}
C {lab_pin.sym} 1620 3230 0 0 {name=l222 lab=fb}
C {lab_pin.sym} 1580 3200 0 0 {name=l223 lab=sel2b}
C {lab_pin.sym} 1620 3200 0 0 {name=l224 lab=vss}
C {sym/nfet.sym} 2000 3200 0 0 {name=Nm12 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 3170 0 0 {name=l225 lab=md}
C {lab_pin.sym} 2020 3230 0 0 {name=l226 lab=fb}
C {lab_pin.sym} 1980 3200 0 0 {name=l227 lab=sel2}
C {lab_pin.sym} 2020 3200 0 0 {name=l228 lab=vss}
C {sym/cap.sym} 0 3500 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 0 3470 0 0 {name=l229 lab=vn}
C {lab_pin.sym} 0 3530 0 0 {name=l230 lab=vss}
C {sym/cap.sym} 200 3500 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 200 3470 0 0 {name=l231 lab=vp}
C {lab_pin.sym} 200 3530 0 0 {name=l232 lab=vss}
C {sym/cap.sym} 400 3500 0 0 {name=CW3 value=\{wire_cap\}}
C {lab_pin.sym} 400 3470 0 0 {name=l233 lab=rs}
C {lab_pin.sym} 400 3530 0 0 {name=l234 lab=vss}
C {sym/cap.sym} 600 3500 0 0 {name=CW4 value=\{wire_cap\}}
C {lab_pin.sym} 600 3470 0 0 {name=l235 lab=iref}
C {lab_pin.sym} 600 3530 0 0 {name=l236 lab=vss}
C {sym/cap.sym} 800 3500 0 0 {name=CW5 value=\{wire_cap\}}
C {lab_pin.sym} 800 3470 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 800 3530 0 0 {name=l238 lab=vss}
C {sym/cap.sym} 1000 3500 0 0 {name=CW6 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3470 0 0 {name=l239 lab=vbp}
C {lab_pin.sym} 1000 3530 0 0 {name=l240 lab=vss}
C {sym/cap.sym} 1200 3500 0 0 {name=CW7 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3470 0 0 {name=l241 lab=start}
C {lab_pin.sym} 1200 3530 0 0 {name=l242 lab=vss}
C {sym/cap.sym} 1400 3500 0 0 {name=CW8 value=\{wire_cap\}}
C {lab_pin.sym} 1400 3470 0 0 {name=l243 lab=vx}
C {lab_pin.sym} 1400 3530 0 0 {name=l244 lab=vss}
C {sym/cap.sym} 1600 3500 0 0 {name=CW9 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3470 0 0 {name=l245 lab=vd}
C {lab_pin.sym} 1600 3530 0 0 {name=l246 lab=vss}
C {sym/cap.sym} 1800 3500 0 0 {name=CW10 value=\{wire_cap\}}
C {lab_pin.sym} 1800 3470 0 0 {name=l247 lab=atail}
C {lab_pin.sym} 1800 3530 0 0 {name=l248 lab=vss}
C {sym/cap.sym} 0 3650 0 0 {name=CW11 value=\{wire_cap\}}
C {lab_pin.sym} 0 3620 0 0 {name=l249 lab=amir}
C {lab_pin.sym} 0 3680 0 0 {name=l250 lab=vss}
C {sym/cap.sym} 200 3650 0 0 {name=CW12 value=\{wire_cap\}}
C {lab_pin.sym} 200 3620 0 0 {name=l251 lab=vfb}
C {lab_pin.sym} 200 3680 0 0 {name=l252 lab=vss}
C {sym/cap.sym} 400 3650 0 0 {name=CW13 value=\{wire_cap\}}
C {lab_pin.sym} 400 3620 0 0 {name=l253 lab=ao1}
C {lab_pin.sym} 400 3680 0 0 {name=l254 lab=vss}
C {sym/cap.sym} 600 3650 0 0 {name=CW14 value=\{wire_cap\}}
C {lab_pin.sym} 600 3620 0 0 {name=l255 lab=vhi}
C {lab_pin.sym} 600 3680 0 0 {name=l256 lab=vss}
C {sym/cap.sym} 800 3650 0 0 {name=CW15 value=\{wire_cap\}}
C {lab_pin.sym} 800 3620 0 0 {name=l257 lab=vlo}
C {lab_pin.sym} 800 3680 0 0 {name=l258 lab=vss}
C {sym/cap.sym} 1000 3650 0 0 {name=CW16 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3620 0 0 {name=l259 lab=btail}
C {lab_pin.sym} 1000 3680 0 0 {name=l260 lab=vss}
C {sym/cap.sym} 1200 3650 0 0 {name=CW17 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3620 0 0 {name=l261 lab=bmir}
C {lab_pin.sym} 1200 3680 0 0 {name=l262 lab=vss}
C {sym/cap.sym} 1400 3650 0 0 {name=CW18 value=\{wire_cap\}}
C {lab_pin.sym} 1400 3620 0 0 {name=l263 lab=fb}
C {lab_pin.sym} 1400 3680 0 0 {name=l264 lab=vss}
C {sym/cap.sym} 1600 3650 0 0 {name=CW19 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3620 0 0 {name=l265 lab=bo1}
C {lab_pin.sym} 1600 3680 0 0 {name=l266 lab=vss}
C {sym/cap.sym} 1800 3650 0 0 {name=CW20 value=\{wire_cap\}}
C {lab_pin.sym} 1800 3620 0 0 {name=l267 lab=vref}
C {lab_pin.sym} 1800 3680 0 0 {name=l268 lab=vss}
C {sym/cap.sym} 0 3800 0 0 {name=CW21 value=\{wire_cap\}}
C {lab_pin.sym} 0 3770 0 0 {name=l269 lab=bpg}
C {lab_pin.sym} 0 3830 0 0 {name=l270 lab=vss}
C {sym/cap.sym} 200 3800 0 0 {name=CW22 value=\{wire_cap\}}
C {lab_pin.sym} 200 3770 0 0 {name=l271 lab=f275}
C {lab_pin.sym} 200 3830 0 0 {name=l272 lab=vss}
C {sym/cap.sym} 400 3800 0 0 {name=CW23 value=\{wire_cap\}}
C {lab_pin.sym} 400 3770 0 0 {name=l273 lab=f350}
C {lab_pin.sym} 400 3830 0 0 {name=l274 lab=vss}
C {sym/cap.sym} 600 3800 0 0 {name=CW24 value=\{wire_cap\}}
C {lab_pin.sym} 600 3770 0 0 {name=l275 lab=f425}
C {lab_pin.sym} 600 3830 0 0 {name=l276 lab=vss}
C {sym/cap.sym} 800 3800 0 0 {name=CW25 value=\{wire_cap\}}
C {lab_pin.sym} 800 3770 0 0 {name=l277 lab=f500}
C {lab_pin.sym} 800 3830 0 0 {name=l278 lab=vss}
C {sym/cap.sym} 1000 3800 0 0 {name=CW26 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3770 0 0 {name=l279 lab=sel0b}
C {lab_pin.sym} 1000 3830 0 0 {name=l280 lab=vss}
C {sym/cap.sym} 1200 3800 0 0 {name=CW27 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3770 0 0 {name=l281 lab=sel0}
C {lab_pin.sym} 1200 3830 0 0 {name=l282 lab=vss}
C {sym/cap.sym} 1400 3800 0 0 {name=CW28 value=\{wire_cap\}}
C {lab_pin.sym} 1400 3770 0 0 {name=l283 lab=sel1b}
C {lab_pin.sym} 1400 3830 0 0 {name=l284 lab=vss}
C {sym/cap.sym} 1600 3800 0 0 {name=CW29 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3770 0 0 {name=l285 lab=sel1}
C {lab_pin.sym} 1600 3830 0 0 {name=l286 lab=vss}
C {sym/cap.sym} 1800 3800 0 0 {name=CW30 value=\{wire_cap\}}
C {lab_pin.sym} 1800 3770 0 0 {name=l287 lab=sel2b}
C {lab_pin.sym} 1800 3830 0 0 {name=l288 lab=vss}
C {sym/cap.sym} 0 3950 0 0 {name=CW31 value=\{wire_cap\}}
C {lab_pin.sym} 0 3920 0 0 {name=l289 lab=sel2}
C {lab_pin.sym} 0 3980 0 0 {name=l290 lab=vss}
C {sym/cap.sym} 200 3950 0 0 {name=CW32 value=\{wire_cap\}}
C {lab_pin.sym} 200 3920 0 0 {name=l291 lab=ma}
C {lab_pin.sym} 200 3980 0 0 {name=l292 lab=vss}
C {sym/cap.sym} 400 3950 0 0 {name=CW33 value=\{wire_cap\}}
C {lab_pin.sym} 400 3920 0 0 {name=l293 lab=mb}
C {lab_pin.sym} 400 3980 0 0 {name=l294 lab=vss}
C {sym/cap.sym} 600 3950 0 0 {name=CW34 value=\{wire_cap\}}
C {lab_pin.sym} 600 3920 0 0 {name=l295 lab=mc}
C {lab_pin.sym} 600 3980 0 0 {name=l296 lab=vss}
C {sym/cap.sym} 800 3950 0 0 {name=CW35 value=\{wire_cap\}}
C {lab_pin.sym} 800 3920 0 0 {name=l297 lab=nor}
C {lab_pin.sym} 800 3980 0 0 {name=l298 lab=vss}
C {sym/cap.sym} 1000 3950 0 0 {name=CW36 value=\{wire_cap\}}
C {lab_pin.sym} 1000 3920 0 0 {name=l299 lab=pick500}
C {lab_pin.sym} 1000 3980 0 0 {name=l300 lab=vss}
C {sym/cap.sym} 1200 3950 0 0 {name=CW37 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3920 0 0 {name=l301 lab=md}
C {lab_pin.sym} 1200 3980 0 0 {name=l302 lab=vss}
C {sym/pfet.sym} 0 4400 0 0 {name=Nk1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 4370 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 20 4430 0 0 {name=l304 lab=refb1}
C {lab_pin.sym} -20 4400 0 0 {name=l305 lab=ref}
C {lab_pin.sym} 20 4400 0 0 {name=l306 lab=vdd}
T {reference clock in: one small load on ref} 40 4340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 4400 0 0 {name=Nk2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 4370 0 0 {name=l307 lab=refb1}
C {lab_pin.sym} 420 4430 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 380 4400 0 0 {name=l309 lab=ref}
C {lab_pin.sym} 420 4400 0 0 {name=l310 lab=vss}
C {sym/pfet.sym} 800 4400 0 0 {name=Nk3 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 4370 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 820 4430 0 0 {name=l312 lab=refd1}
C {lab_pin.sym} 780 4400 0 0 {name=l313 lab=refb1}
C {lab_pin.sym} 820 4400 0 0 {name=l314 lab=vdd}
T {1 fin: slow stages for the non-overlap delay} 840 4340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 4400 0 0 {name=Nk4 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 4370 0 0 {name=l315 lab=refd1}
C {lab_pin.sym} 1220 4430 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 1180 4400 0 0 {name=l317 lab=refb1}
C {lab_pin.sym} 1220 4400 0 0 {name=l318 lab=vss}
C {sym/pfet.sym} 1600 4400 0 0 {name=Nk5 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1620 4370 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1620 4430 0 0 {name=l320 lab=refb2}
C {lab_pin.sym} 1580 4400 0 0 {name=l321 lab=refd1}
C {lab_pin.sym} 1620 4400 0 0 {name=l322 lab=vdd}
C {sym/nfet.sym} 2000 4400 0 0 {name=Nk6 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2020 4370 0 0 {name=l323 lab=refb2}
C {lab_pin.sym} 2020 4430 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 1980 4400 0 0 {name=l325 lab=refd1}
C {lab_pin.sym} 2020 4400 0 0 {name=l326 lab=vss}
C {sym/pfet.sym} 0 4700 0 0 {name=Nk7 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 4670 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 20 4730 0 0 {name=l328 lab=refd}
C {lab_pin.sym} -20 4700 0 0 {name=l329 lab=refb2}
C {lab_pin.sym} 20 4700 0 0 {name=l330 lab=vdd}
C {sym/nfet.sym} 400 4700 0 0 {name=Nk8 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 4670 0 0 {name=l331 lab=refd}
C {lab_pin.sym} 420 4730 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 380 4700 0 0 {name=l333 lab=refb2}
C {lab_pin.sym} 420 4700 0 0 {name=l334 lab=vss}
C {sym/pfet.sym} 800 4700 0 0 {name=Nk9 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 4670 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 820 4730 0 0 {name=l336 lab=nandx}
C {lab_pin.sym} 780 4700 0 0 {name=l337 lab=ref}
C {lab_pin.sym} 820 4700 0 0 {name=l338 lab=vdd}
T {phx = ref and refd} 840 4640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 4700 0 0 {name=Nk10 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 4670 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1220 4730 0 0 {name=l340 lab=nandx}
C {lab_pin.sym} 1180 4700 0 0 {name=l341 lab=refd}
C {lab_pin.sym} 1220 4700 0 0 {name=l342 lab=vdd}
C {sym/nfet.sym} 1600 4700 0 0 {name=Nk11 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 4670 0 0 {name=l343 lab=nandx}
C {lab_pin.sym} 1620 4730 0 0 {name=l344 lab=nandm}
C {lab_pin.sym} 1580 4700 0 0 {name=l345 lab=ref}
C {lab_pin.sym} 1620 4700 0 0 {name=l346 lab=vss}
C {sym/nfet.sym} 2000 4700 0 0 {name=Nk12 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 4670 0 0 {name=l347 lab=nandm}
C {lab_pin.sym} 2020 4730 0 0 {name=l348 lab=vss}
C {lab_pin.sym} 1980 4700 0 0 {name=l349 lab=refd}
C {lab_pin.sym} 2020 4700 0 0 {name=l350 lab=vss}
C {sym/pfet.sym} 0 5000 0 0 {name=Nk13 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 4970 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 20 5030 0 0 {name=l352 lab=phx}
C {lab_pin.sym} -20 5000 0 0 {name=l353 lab=nandx}
C {lab_pin.sym} 20 5000 0 0 {name=l354 lab=vdd}
C {sym/nfet.sym} 400 5000 0 0 {name=Nk14 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 4970 0 0 {name=l355 lab=phx}
C {lab_pin.sym} 420 5030 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 380 5000 0 0 {name=l357 lab=nandx}
C {lab_pin.sym} 420 5000 0 0 {name=l358 lab=vss}
C {sym/pfet.sym} 800 5000 0 0 {name=Nk15 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 4970 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 820 5030 0 0 {name=l360 lab=norm}
C {lab_pin.sym} 780 5000 0 0 {name=l361 lab=ref}
C {lab_pin.sym} 820 5000 0 0 {name=l362 lab=vdd}
T {phg = neither ref nor refd} 840 4940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 5000 0 0 {name=Nk16 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 4970 0 0 {name=l363 lab=norm}
C {lab_pin.sym} 1220 5030 0 0 {name=l364 lab=phg}
C {lab_pin.sym} 1180 5000 0 0 {name=l365 lab=refd}
C {lab_pin.sym} 1220 5000 0 0 {name=l366 lab=vdd}
C {sym/nfet.sym} 1600 5000 0 0 {name=Nk17 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 4970 0 0 {name=l367 lab=phg}
C {lab_pin.sym} 1620 5030 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 1580 5000 0 0 {name=l369 lab=ref}
C {lab_pin.sym} 1620 5000 0 0 {name=l370 lab=vss}
C {sym/nfet.sym} 2000 5000 0 0 {name=Nk18 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 4970 0 0 {name=l371 lab=phg}
C {lab_pin.sym} 2020 5030 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 1980 5000 0 0 {name=l373 lab=refd}
C {lab_pin.sym} 2020 5000 0 0 {name=l374 lab=vss}
C {sym/nfet.sym} 0 5300 0 0 {name=Nk19 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 20 5270 0 0 {name=l375 lab=vx2}
C {lab_pin.sym} 20 5330 0 0 {name=l376 lab=sc}
C {lab_pin.sym} -20 5300 0 0 {name=l377 lab=phx}
C {lab_pin.sym} 20 5300 0 0 {name=l378 lab=vss}
T {rvt: low leakage from vx2 at 105 C} 40 5240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 5300 0 0 {name=Nk20 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 420 5270 0 0 {name=l379 lab=sc}
C {lab_pin.sym} 420 5330 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 380 5300 0 0 {name=l381 lab=phg}
C {lab_pin.sym} 420 5300 0 0 {name=l382 lab=vss}
T {8 fins: the capacitor settles fully in each phase} 440 5240 0 0 0.2 0.2 {}
C {sym/cap.sym} 800 5300 0 0 {name=Cs value=\{95f*cap_scale\}}
C {lab_pin.sym} 800 5270 0 0 {name=l383 lab=sc}
C {lab_pin.sym} 800 5330 0 0 {name=l384 lab=vss}
T {95 fF at 250 MHz: 56% of the current, spreads with C} 840 5240 0 0 0.2 0.2 {}
C {sym/res.sym} 1200 5300 0 0 {name=Rv value=\{52k*res_scale\}}
C {lab_pin.sym} 1200 5270 0 0 {name=l385 lab=vx2}
C {lab_pin.sym} 1200 5330 0 0 {name=l386 lab=vss}
T {52 kOhm: 44% of the current, spreads with 1/R} 1240 5240 0 0 0.2 0.2 {}
C {sym/cap.sym} 1600 5300 0 0 {name=Cv value=\{20p*cap_scale\}}
C {lab_pin.sym} 1600 5270 0 0 {name=l387 lab=vx2}
C {lab_pin.sym} 1600 5330 0 0 {name=l388 lab=vss}
T {20 pF: dominant pole, 1 mV dip per switched charge} 1640 5240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 5300 0 0 {name=Nv1 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 2020 5270 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 2020 5330 0 0 {name=l390 lab=vtail}
C {lab_pin.sym} 1980 5300 0 0 {name=l391 lab=vbp}
C {lab_pin.sym} 2020 5300 0 0 {name=l392 lab=vdd}
T {5 uA tail from vbp} 2040 5240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 5600 0 0 {name=Nv2 model=pmos_lvt nfin=16 l=672n}
C {lab_pin.sym} 20 5570 0 0 {name=l393 lab=vtail}
C {lab_pin.sym} 20 5630 0 0 {name=l394 lab=vmir}
C {lab_pin.sym} -20 5600 0 0 {name=l395 lab=vt}
C {lab_pin.sym} 20 5600 0 0 {name=l396 lab=vdd}
T {672 nm: gain holds at 105 C} 40 5540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 5600 0 0 {name=Nv3 model=pmos_lvt nfin=16 l=672n}
C {lab_pin.sym} 420 5570 0 0 {name=l397 lab=vtail}
C {lab_pin.sym} 420 5630 0 0 {name=l398 lab=vo}
C {lab_pin.sym} 380 5600 0 0 {name=l399 lab=vx2}
C {lab_pin.sym} 420 5600 0 0 {name=l400 lab=vdd}
C {sym/nfet.sym} 800 5600 0 0 {name=Nv4 model=nmos_lvt nfin=16 l=672n}
C {lab_pin.sym} 820 5570 0 0 {name=l401 lab=vmir}
C {lab_pin.sym} 820 5630 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 780 5600 0 0 {name=l403 lab=vmir}
C {lab_pin.sym} 820 5600 0 0 {name=l404 lab=vss}
C {sym/nfet.sym} 1200 5600 0 0 {name=Nv5 model=nmos_lvt nfin=16 l=672n}
C {lab_pin.sym} 1220 5570 0 0 {name=l405 lab=vo}
C {lab_pin.sym} 1220 5630 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 1180 5600 0 0 {name=l407 lab=vmir}
C {lab_pin.sym} 1220 5600 0 0 {name=l408 lab=vss}
C {sym/nfet.sym} 1600 5600 0 0 {name=Nv8 model=nmos_lvt nfin=16 l=672n}
C {lab_pin.sym} 1620 5570 0 0 {name=l409 lab=vg}
C {lab_pin.sym} 1620 5630 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 1580 5600 0 0 {name=l411 lab=vo}
C {lab_pin.sym} 1620 5600 0 0 {name=l412 lab=vss}
T {same density as Nv4, so vo sits at vmir and the pair has no systematic offset} 1640 5540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 5600 0 0 {name=Nv9 model=pmos_lvt nfin=3 l=336n}
C {lab_pin.sym} 2020 5570 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 2020 5630 0 0 {name=l414 lab=vg}
C {lab_pin.sym} 1980 5600 0 0 {name=l415 lab=vg}
C {lab_pin.sym} 2020 5600 0 0 {name=l416 lab=vdd}
T {2.5 uA} 2040 5540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 5900 0 0 {name=Nv6 model=pmos_lvt nfin=12 l=336n}
C {lab_pin.sym} 20 5870 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 20 5930 0 0 {name=l418 lab=vx2}
C {lab_pin.sym} -20 5900 0 0 {name=l419 lab=vg}
C {lab_pin.sym} 20 5900 0 0 {name=l420 lab=vdd}
T {10 uA into Rv and Cs} 40 5840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 5900 0 0 {name=Nv7 model=pmos_lvt nfin=6 l=336n}
C {lab_pin.sym} 420 5870 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 420 5930 0 0 {name=l422 lab=iref}
C {lab_pin.sym} 380 5900 0 0 {name=l423 lab=vg}
C {lab_pin.sym} 420 5900 0 0 {name=l424 lab=vdd}
T {5 uA to the pump, flat with temperature} 440 5840 0 0 0.2 0.2 {}
C {sym/res.sym} 2400 5600 0 0 {name=Rz value=\{300k*res_scale\}}
C {lab_pin.sym} 2400 5570 0 0 {name=lz1 lab=vo}
T {300 kOhm: Rz times the amplifier's gm sets the loop's crossover, 5 to 21 MHz over the corners} 2440 5540 0 0 0.2 0.2 {}
N 2400 5630 2400 5670 {lab=vzero}
C {lab_pin.sym} 2400 5650 0 0 {name=lz5 lab=vzero}
C {sym/cap.sym} 2400 5700 0 0 {name=Cz value=\{1p*cap_scale\}}
C {lab_pin.sym} 2400 5730 0 0 {name=lz2 lab=vss}
T {1 pF: the zero sits near 0.5 MHz, far under crossover, for about 67 deg or more} 2440 5680 0 0 0.2 0.2 {}
C {sym/cap.sym} 2400 5900 0 0 {name=CWz value=\{wire_cap\}}
C {lab_pin.sym} 2400 5870 0 0 {name=lz3 lab=vzero}
C {lab_pin.sym} 2400 5930 0 0 {name=lz4 lab=vss}
C {sym/cap.sym} 800 5900 0 0 {name=CW38 value=\{wire_cap\}}
C {lab_pin.sym} 800 5870 0 0 {name=l425 lab=refb1}
C {lab_pin.sym} 800 5930 0 0 {name=l426 lab=vss}
C {sym/cap.sym} 1200 5900 0 0 {name=CW39 value=\{wire_cap\}}
C {lab_pin.sym} 1200 5870 0 0 {name=l427 lab=refd1}
C {lab_pin.sym} 1200 5930 0 0 {name=l428 lab=vss}
C {sym/cap.sym} 1600 5900 0 0 {name=CW40 value=\{wire_cap\}}
C {lab_pin.sym} 1600 5870 0 0 {name=l429 lab=refb2}
C {lab_pin.sym} 1600 5930 0 0 {name=l430 lab=vss}
C {sym/cap.sym} 2000 5900 0 0 {name=CW41 value=\{wire_cap\}}
C {lab_pin.sym} 2000 5870 0 0 {name=l431 lab=refd}
C {lab_pin.sym} 2000 5930 0 0 {name=l432 lab=vss}
C {sym/cap.sym} 0 6200 0 0 {name=CW42 value=\{wire_cap\}}
C {lab_pin.sym} 0 6170 0 0 {name=l433 lab=nandx}
C {lab_pin.sym} 0 6230 0 0 {name=l434 lab=vss}
C {sym/cap.sym} 400 6200 0 0 {name=CW43 value=\{wire_cap\}}
C {lab_pin.sym} 400 6170 0 0 {name=l435 lab=nandm}
C {lab_pin.sym} 400 6230 0 0 {name=l436 lab=vss}
C {sym/cap.sym} 800 6200 0 0 {name=CW44 value=\{wire_cap\}}
C {lab_pin.sym} 800 6170 0 0 {name=l437 lab=phx}
C {lab_pin.sym} 800 6230 0 0 {name=l438 lab=vss}
C {sym/cap.sym} 1200 6200 0 0 {name=CW45 value=\{wire_cap\}}
C {lab_pin.sym} 1200 6170 0 0 {name=l439 lab=norm}
C {lab_pin.sym} 1200 6230 0 0 {name=l440 lab=vss}
C {sym/cap.sym} 1600 6200 0 0 {name=CW46 value=\{wire_cap\}}
C {lab_pin.sym} 1600 6170 0 0 {name=l441 lab=phg}
C {lab_pin.sym} 1600 6230 0 0 {name=l442 lab=vss}
C {sym/cap.sym} 2000 6200 0 0 {name=CW47 value=\{wire_cap\}}
C {lab_pin.sym} 2000 6170 0 0 {name=l443 lab=sc}
C {lab_pin.sym} 2000 6230 0 0 {name=l444 lab=vss}
C {sym/cap.sym} 0 6500 0 0 {name=CW48 value=\{wire_cap\}}
C {lab_pin.sym} 0 6470 0 0 {name=l445 lab=vx2}
C {lab_pin.sym} 0 6530 0 0 {name=l446 lab=vss}
C {sym/cap.sym} 400 6500 0 0 {name=CW49 value=\{wire_cap\}}
C {lab_pin.sym} 400 6470 0 0 {name=l447 lab=vtail}
C {lab_pin.sym} 400 6530 0 0 {name=l448 lab=vss}
C {sym/cap.sym} 800 6500 0 0 {name=CW50 value=\{wire_cap\}}
C {lab_pin.sym} 800 6470 0 0 {name=l449 lab=vmir}
C {lab_pin.sym} 800 6530 0 0 {name=l450 lab=vss}
C {sym/cap.sym} 1200 6500 0 0 {name=CW51 value=\{wire_cap\}}
C {lab_pin.sym} 1200 6470 0 0 {name=l451 lab=vo}
C {lab_pin.sym} 1200 6530 0 0 {name=l452 lab=vss}
C {sym/cap.sym} 1600 6500 0 0 {name=CW52 value=\{wire_cap\}}
C {lab_pin.sym} 1600 6470 0 0 {name=l453 lab=vg}
C {lab_pin.sym} 1600 6530 0 0 {name=l454 lab=vss}
C {sym/cap.sym} 2400 800 0 0 {name=CW53 value=\{wire_cap\}}
C {lab_pin.sym} 2400 770 0 0 {name=l457 lab=vt}
C {lab_pin.sym} 2400 830 0 0 {name=l458 lab=vss}

C {sym/nfet.sym} 0 7100 0 0 {name=N1b model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 20 7070 0 0 {name=l2001 lab=vn}
C {lab_pin.sym} 20 7130 0 0 {name=l2002 lab=vss}
C {lab_pin.sym} -20 7100 0 0 {name=l2003 lab=vn}
C {lab_pin.sym} 20 7100 0 0 {name=l2004 lab=vss}
T {second half of N1} 40 7040 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 7100 0 0 {name=N2b model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 420 7070 0 0 {name=l2005 lab=vp}
C {lab_pin.sym} 420 7130 0 0 {name=l2006 lab=rs}
C {lab_pin.sym} 380 7100 0 0 {name=l2007 lab=vn}
C {lab_pin.sym} 420 7100 0 0 {name=l2008 lab=vss}
T {quarter of N2} 440 7040 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 7100 0 0 {name=N2c model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 820 7070 0 0 {name=l2009 lab=vp}
C {lab_pin.sym} 820 7130 0 0 {name=l2010 lab=rs}
C {lab_pin.sym} 780 7100 0 0 {name=l2011 lab=vn}
C {lab_pin.sym} 820 7100 0 0 {name=l2012 lab=vss}
T {quarter of N2} 840 7040 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 7100 0 0 {name=N2d model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 1220 7070 0 0 {name=l2013 lab=vp}
C {lab_pin.sym} 1220 7130 0 0 {name=l2014 lab=rs}
C {lab_pin.sym} 1180 7100 0 0 {name=l2015 lab=vn}
C {lab_pin.sym} 1220 7100 0 0 {name=l2016 lab=vss}
T {quarter of N2} 1240 7040 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 7100 0 0 {name=Rs3 value=\{20.8k*res_scale\}}
C {lab_pin.sym} 1600 7070 0 0 {name=l2017 lab=vdd}
C {lab_pin.sym} 1600 7130 0 0 {name=l2018 lab=s3}
T {N3's degeneration} 1640 7040 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 7100 0 0 {name=N3b model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 2020 7070 0 0 {name=l2019 lab=s3b}
C {lab_pin.sym} 2020 7130 0 0 {name=l2020 lab=vn}
C {lab_pin.sym} 1980 7100 0 0 {name=l2021 lab=vp}
C {lab_pin.sym} 2020 7100 0 0 {name=l2022 lab=vdd}
T {quarter of N3} 2040 7040 0 0 0.2 0.2 {}
C {sym/res.sym} 2400 7100 0 0 {name=Rs3b value=\{20.8k*res_scale\}}
C {lab_pin.sym} 2400 7070 0 0 {name=l2023 lab=vdd}
C {lab_pin.sym} 2400 7130 0 0 {name=l2024 lab=s3b}
C {sym/pfet.sym} 0 7400 0 0 {name=N3c model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 20 7370 0 0 {name=l2025 lab=s3c}
C {lab_pin.sym} 20 7430 0 0 {name=l2026 lab=vn}
C {lab_pin.sym} -20 7400 0 0 {name=l2027 lab=vp}
C {lab_pin.sym} 20 7400 0 0 {name=l2028 lab=vdd}
T {quarter of N3} 40 7340 0 0 0.2 0.2 {}
C {sym/res.sym} 400 7400 0 0 {name=Rs3c value=\{20.8k*res_scale\}}
C {lab_pin.sym} 400 7370 0 0 {name=l2029 lab=vdd}
C {lab_pin.sym} 400 7430 0 0 {name=l2030 lab=s3c}
C {sym/pfet.sym} 800 7400 0 0 {name=N3d model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 820 7370 0 0 {name=l2031 lab=s3d}
C {lab_pin.sym} 820 7430 0 0 {name=l2032 lab=vn}
C {lab_pin.sym} 780 7400 0 0 {name=l2033 lab=vp}
C {lab_pin.sym} 820 7400 0 0 {name=l2034 lab=vdd}
T {quarter of N3} 840 7340 0 0 0.2 0.2 {}
C {sym/res.sym} 1200 7400 0 0 {name=Rs3d value=\{20.8k*res_scale\}}
C {lab_pin.sym} 1200 7370 0 0 {name=l2035 lab=vdd}
C {lab_pin.sym} 1200 7430 0 0 {name=l2036 lab=s3d}
T {two of 256 fins on 114 kOhm at 1.2 uA each: a quarter of N3's density, so 37 mV more drop on the resistor keeps the ratio} 1640 140 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 7400 0 0 {name=Rs4 value=\{114k*res_scale\}}
C {lab_pin.sym} 1600 7370 0 0 {name=l2037 lab=vdd}
C {lab_pin.sym} 1600 7430 0 0 {name=l2038 lab=s4}
T {N4's degeneration} 1640 7340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 7400 0 0 {name=N4b model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 2020 7370 0 0 {name=l2039 lab=s4b}
C {lab_pin.sym} 2020 7430 0 0 {name=l2040 lab=vp}
C {lab_pin.sym} 1980 7400 0 0 {name=l2041 lab=vp}
C {lab_pin.sym} 2020 7400 0 0 {name=l2042 lab=vdd}
T {second half of N4} 2040 7340 0 0 0.2 0.2 {}
C {sym/res.sym} 2400 7400 0 0 {name=Rs4b value=\{114k*res_scale\}}
C {lab_pin.sym} 2400 7370 0 0 {name=l2043 lab=vdd}
C {lab_pin.sym} 2400 7430 0 0 {name=l2044 lab=s4b}
C {sym/res.sym} 0 7700 0 0 {name=Rs6 value=\{20.8k*res_scale\}}
C {lab_pin.sym} 0 7670 0 0 {name=l2045 lab=vdd}
C {lab_pin.sym} 0 7730 0 0 {name=l2046 lab=s6}
T {N6's degeneration} 40 7640 0 0 0.2 0.2 {}
C {sym/res.sym} 400 7700 0 0 {name=Rs12 value=\{20.8k*res_scale\}}
C {lab_pin.sym} 400 7670 0 0 {name=l2047 lab=vdd}
C {lab_pin.sym} 400 7730 0 0 {name=l2048 lab=s12}
T {N12's degeneration} 440 7640 0 0 0.2 0.2 {}
T {14.3 kOhm: vt slightly CTAT, so the pump reference cancels the pump mirrors' rise with temperature} 2240 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 7700 0 0 {name=N14 model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 820 7670 0 0 {name=l2049 lab=s14}
C {lab_pin.sym} 820 7730 0 0 {name=l2050 lab=vx}
C {lab_pin.sym} 780 7700 0 0 {name=l2051 lab=vp}
C {lab_pin.sym} 820 7700 0 0 {name=l2052 lab=vdd}
T {two of 256 fins on 114 kOhm: 2.4 uA, the same cell as N4} 840 7640 0 0 0.2 0.2 {}
C {sym/res.sym} 1200 7700 0 0 {name=Rs14 value=\{114k*res_scale\}}
C {lab_pin.sym} 1200 7670 0 0 {name=l2053 lab=vdd}
C {lab_pin.sym} 1200 7730 0 0 {name=l2054 lab=s14}
T {N14's degeneration} 1240 7640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 7700 0 0 {name=N14b model=pmos_lvt nfin=256 l=84n}
C {lab_pin.sym} 1620 7670 0 0 {name=l2055 lab=s14b}
C {lab_pin.sym} 1620 7730 0 0 {name=l2056 lab=vx}
C {lab_pin.sym} 1580 7700 0 0 {name=l2057 lab=vp}
C {lab_pin.sym} 1620 7700 0 0 {name=l2058 lab=vdd}
T {second half of N14} 1640 7640 0 0 0.2 0.2 {}
C {sym/res.sym} 2000 7700 0 0 {name=Rs14b value=\{114k*res_scale\}}
C {lab_pin.sym} 2000 7670 0 0 {name=l2059 lab=vdd}
C {lab_pin.sym} 2000 7730 0 0 {name=l2060 lab=s14b}
C {sym/res.sym} 2400 7700 0 0 {name=R3x value=\{91k*res_scale\}}
C {lab_pin.sym} 2400 7670 0 0 {name=l2061 lab=vx}
C {lab_pin.sym} 2400 7730 0 0 {name=l2062 lab=vd2}
T {91 kOhm: PTAT term that makes vx flat with temperature} 2440 7640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 8000 0 0 {name=N15 model=pmos_lvt nfin=256 l=42n}
C {lab_pin.sym} 20 7970 0 0 {name=l2063 lab=vd2}
C {lab_pin.sym} 20 8030 0 0 {name=l2064 lab=vss}
C {lab_pin.sym} -20 8000 0 0 {name=l2065 lab=vss}
C {lab_pin.sym} 20 8000 0 0 {name=l2066 lab=vdd}
T {256 fins, PMOS diode: half the process shift of an NMOS for a larger slope, so vx near 0.36 V needs a gain of only 1.36} 40 7940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 8000 0 0 {name=Na1 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 420 7970 0 0 {name=l2067 lab=atail}
C {lab_pin.sym} 420 8030 0 0 {name=l2068 lab=vss}
C {lab_pin.sym} 380 8000 0 0 {name=l2069 lab=vbn}
C {lab_pin.sym} 420 8000 0 0 {name=l2070 lab=vss}
T {5 uA tail; an NMOS pair, because vx sits too high for a PMOS one} 440 7940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 8000 0 0 {name=Na2 model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 820 7970 0 0 {name=l2071 lab=amir}
C {lab_pin.sym} 820 8030 0 0 {name=l2072 lab=atail}
C {lab_pin.sym} 780 8000 0 0 {name=l2073 lab=vfb}
C {lab_pin.sym} 820 8000 0 0 {name=l2074 lab=vss}
T {256 fins, 168 nm: offset, 1.36 times at vhi} 840 7940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 8000 0 0 {name=Na3 model=nmos_lvt nfin=256 l=168n}
C {lab_pin.sym} 1220 7970 0 0 {name=l2075 lab=ao1}
C {lab_pin.sym} 1220 8030 0 0 {name=l2076 lab=atail}
C {lab_pin.sym} 1180 8000 0 0 {name=l2077 lab=vx}
C {lab_pin.sym} 1220 8000 0 0 {name=l2078 lab=vss}
C {sym/pfet.sym} 1600 8000 0 0 {name=Na4 model=pmos_lvt nfin=64 l=168n}
C {lab_pin.sym} 1620 7970 0 0 {name=l2079 lab=sa4}
C {lab_pin.sym} 1620 8030 0 0 {name=l2080 lab=amir}
C {lab_pin.sym} 1580 8000 0 0 {name=l2081 lab=amir}
C {lab_pin.sym} 1620 8000 0 0 {name=l2082 lab=vdd}
T {64 fins on 16 kOhm: 40 mV of degeneration cuts the load's share of the offset} 1640 7940 0 0 0.2 0.2 {}
C {sym/res.sym} 2000 8000 0 0 {name=Ra4 value=\{16k*res_scale\}}
C {lab_pin.sym} 2000 7970 0 0 {name=l2083 lab=vdd}
C {lab_pin.sym} 2000 8030 0 0 {name=l2084 lab=sa4}
C {sym/pfet.sym} 2400 8000 0 0 {name=Na5 model=pmos_lvt nfin=64 l=168n}
C {lab_pin.sym} 2420 7970 0 0 {name=l2085 lab=sa5}
C {lab_pin.sym} 2420 8030 0 0 {name=l2086 lab=ao1}
C {lab_pin.sym} 2380 8000 0 0 {name=l2087 lab=amir}
C {lab_pin.sym} 2420 8000 0 0 {name=l2088 lab=vdd}
C {sym/res.sym} 0 8300 0 0 {name=Ra5 value=\{16k*res_scale\}}
C {lab_pin.sym} 0 8270 0 0 {name=l2089 lab=vdd}
C {lab_pin.sym} 0 8330 0 0 {name=l2090 lab=sa5}
C {sym/pfet.sym} 400 8300 0 0 {name=Na6 model=pmos_lvt nfin=40 l=168n}
C {lab_pin.sym} 420 8270 0 0 {name=l2091 lab=vdd}
C {lab_pin.sym} 420 8330 0 0 {name=l2092 lab=vhi}
C {lab_pin.sym} 380 8300 0 0 {name=l2093 lab=ao1}
C {lab_pin.sym} 420 8300 0 0 {name=l2094 lab=vdd}
T {40 fins: at 7 uA its gate sits near amir, so the pair has no systematic offset} 440 8240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 8300 0 0 {name=Na7 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 820 8270 0 0 {name=l2095 lab=vhi}
C {lab_pin.sym} 820 8330 0 0 {name=l2096 lab=vss}
C {lab_pin.sym} 780 8300 0 0 {name=l2097 lab=vbn}
C {lab_pin.sym} 820 8300 0 0 {name=l2098 lab=vss}
T {5 uA pull-down} 840 8240 0 0 0.2 0.2 {}
T {128 fins, 1344 nm: the density of Nb6, so bo1 sits at bmir} 1240 1640 0 0 0.2 0.2 {}
C {sym/cap.sym} 1200 8300 0 0 {name=CW54 value=\{wire_cap\}}
C {lab_pin.sym} 1200 8270 0 0 {name=l2099 lab=s3}
C {lab_pin.sym} 1200 8330 0 0 {name=l2100 lab=vss}
C {sym/cap.sym} 1600 8300 0 0 {name=CW55 value=\{wire_cap\}}
C {lab_pin.sym} 1600 8270 0 0 {name=l2101 lab=s3b}
C {lab_pin.sym} 1600 8330 0 0 {name=l2102 lab=vss}
C {sym/cap.sym} 2000 8300 0 0 {name=CW56 value=\{wire_cap\}}
C {lab_pin.sym} 2000 8270 0 0 {name=l2103 lab=s3c}
C {lab_pin.sym} 2000 8330 0 0 {name=l2104 lab=vss}
C {sym/cap.sym} 2400 8300 0 0 {name=CW57 value=\{wire_cap\}}
C {lab_pin.sym} 2400 8270 0 0 {name=l2105 lab=s3d}
C {lab_pin.sym} 2400 8330 0 0 {name=l2106 lab=vss}
C {sym/cap.sym} 0 8600 0 0 {name=CW58 value=\{wire_cap\}}
C {lab_pin.sym} 0 8570 0 0 {name=l2107 lab=s4}
C {lab_pin.sym} 0 8630 0 0 {name=l2108 lab=vss}
C {sym/cap.sym} 400 8600 0 0 {name=CW59 value=\{wire_cap\}}
C {lab_pin.sym} 400 8570 0 0 {name=l2109 lab=s4b}
C {lab_pin.sym} 400 8630 0 0 {name=l2110 lab=vss}
C {sym/cap.sym} 800 8600 0 0 {name=CW60 value=\{wire_cap\}}
C {lab_pin.sym} 800 8570 0 0 {name=l2111 lab=s6}
C {lab_pin.sym} 800 8630 0 0 {name=l2112 lab=vss}
C {sym/cap.sym} 1200 8600 0 0 {name=CW61 value=\{wire_cap\}}
C {lab_pin.sym} 1200 8570 0 0 {name=l2113 lab=s12}
C {lab_pin.sym} 1200 8630 0 0 {name=l2114 lab=vss}
C {sym/cap.sym} 1600 8600 0 0 {name=CW62 value=\{wire_cap\}}
C {lab_pin.sym} 1600 8570 0 0 {name=l2115 lab=s14}
C {lab_pin.sym} 1600 8630 0 0 {name=l2116 lab=vss}
C {sym/cap.sym} 2000 8600 0 0 {name=CW63 value=\{wire_cap\}}
C {lab_pin.sym} 2000 8570 0 0 {name=l2117 lab=s14b}
C {lab_pin.sym} 2000 8630 0 0 {name=l2118 lab=vss}
C {sym/cap.sym} 2400 8600 0 0 {name=CW64 value=\{wire_cap\}}
C {lab_pin.sym} 2400 8570 0 0 {name=l2119 lab=vd2}
C {lab_pin.sym} 2400 8630 0 0 {name=l2120 lab=vss}
C {sym/cap.sym} 0 8900 0 0 {name=CW65 value=\{wire_cap\}}
C {lab_pin.sym} 0 8870 0 0 {name=l2121 lab=sa4}
C {lab_pin.sym} 0 8930 0 0 {name=l2122 lab=vss}
C {sym/cap.sym} 400 8900 0 0 {name=CW66 value=\{wire_cap\}}
C {lab_pin.sym} 400 8870 0 0 {name=l2123 lab=sa5}
C {lab_pin.sym} 400 8930 0 0 {name=l2124 lab=vss}