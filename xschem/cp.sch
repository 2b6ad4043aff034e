v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=upb}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=dn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=iref}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=cp_en}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=force_up}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=fub}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=force_up}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=N2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fub}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=force_up}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=cp_en}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sym/pfet.sym} 1200 0 0 0 {name=N4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=fub}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 1600 0 0 0 {name=N5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=enb_n}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=cp_en}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 2000 0 0 0 {name=N6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=enb_n}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=fub}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 2400 0 0 0 {name=N7 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=en}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 2800 0 0 0 {name=N8 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 0 250 0 0 {name=N9 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=fonb}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=cp_en}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 400 250 0 0 {name=N10 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 420 280 0 0 {name=l38 lab=fonb}
C {lab_pin.sym} 380 250 0 0 {name=l39 lab=force_up}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 800 250 0 0 {name=N11 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 220 0 0 {name=l41 lab=fonb}
C {lab_pin.sym} 820 280 0 0 {name=l42 lab=fonb_n}
C {lab_pin.sym} 780 250 0 0 {name=l43 lab=cp_en}
C {lab_pin.sym} 820 250 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 1200 250 0 0 {name=N12 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 220 0 0 {name=l45 lab=fonb_n}
C {lab_pin.sym} 1220 280 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l47 lab=force_up}
C {lab_pin.sym} 1220 250 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 1600 250 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 220 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 280 0 0 {name=l50 lab=fon}
C {lab_pin.sym} 1580 250 0 0 {name=l51 lab=fonb}
C {lab_pin.sym} 1620 250 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 2000 250 0 0 {name=N14 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 220 0 0 {name=l53 lab=fon}
C {lab_pin.sym} 2020 280 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1980 250 0 0 {name=l55 lab=fonb}
C {lab_pin.sym} 2020 250 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 2400 250 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 220 0 0 {name=l57 lab=swu}
C {lab_pin.sym} 2420 280 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 2380 250 0 0 {name=l59 lab=en}
C {lab_pin.sym} 2420 250 0 0 {name=l60 lab=vss}
T {UP pass gate: no gate between PFD and switch} 2440 190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 250 0 0 {name=N16 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 220 0 0 {name=l61 lab=upb}
C {lab_pin.sym} 2820 280 0 0 {name=l62 lab=swu}
C {lab_pin.sym} 2780 250 0 0 {name=l63 lab=enb}
C {lab_pin.sym} 2820 250 0 0 {name=l64 lab=vdd}
C {sym/nfet.sym} 0 500 0 0 {name=N17 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=swu}
C {lab_pin.sym} 20 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l67 lab=fon}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
T {force_up: UP on} 40 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 500 0 0 {name=N18 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l70 lab=swu}
C {lab_pin.sym} 380 500 0 0 {name=l71 lab=cp_en}
C {lab_pin.sym} 420 500 0 0 {name=l72 lab=vdd}
T {cp_en low: UP off} 440 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 500 0 0 {name=N19 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 470 0 0 {name=l73 lab=swd}
C {lab_pin.sym} 820 530 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 780 500 0 0 {name=l75 lab=en}
C {lab_pin.sym} 820 500 0 0 {name=l76 lab=vss}
T {DN pass gate} 840 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 500 0 0 {name=N20 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 470 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 1220 530 0 0 {name=l78 lab=swd}
C {lab_pin.sym} 1180 500 0 0 {name=l79 lab=enb}
C {lab_pin.sym} 1220 500 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 1600 500 0 0 {name=N21 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 470 0 0 {name=l81 lab=swd}
C {lab_pin.sym} 1620 530 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 1620 500 0 0 {name=l84 lab=vss}
T {force_up or cp_en low: DN off} 1640 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 500 0 0 {name=N22 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2020 530 0 0 {name=l86 lab=swd}
C {lab_pin.sym} 1980 500 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=l88 lab=vdd}
T {dummy: same load as UP} 2040 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 500 0 0 {name=N23 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 2420 470 0 0 {name=l89 lab=iref}
C {lab_pin.sym} 2420 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l91 lab=iref}
C {lab_pin.sym} 2420 500 0 0 {name=l92 lab=vss}
T {iref input, as the bias diode: 5 uA} 2440 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 500 0 0 {name=N24 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 2820 470 0 0 {name=l93 lab=pt}
C {lab_pin.sym} 2820 530 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2780 500 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 2820 500 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 0 750 0 0 {name=N25 model=pmos_lvt nfin=11 l=42n}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l98 lab=pt}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=pt}
C {lab_pin.sym} 20 750 0 0 {name=l100 lab=vdd}
T {11 fins: 0.45 uA a fin, one trim step of 3%} 40 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 750 0 0 {name=N26 model=pmos_lvt nfin=25 l=42n}
C {lab_pin.sym} 420 720 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l102 lab=itrim}
C {lab_pin.sym} 380 750 0 0 {name=l103 lab=pt}
C {lab_pin.sym} 420 750 0 0 {name=l104 lab=vdd}
T {25 units: 11.4 uA at code 0, 15 uA at code 8} 440 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 750 0 0 {name=N27 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 720 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l106 lab=trimb0}
C {lab_pin.sym} 780 750 0 0 {name=l107 lab=trim0}
C {lab_pin.sym} 820 750 0 0 {name=l108 lab=vdd}
C {sym/nfet.sym} 1200 750 0 0 {name=N28 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 720 0 0 {name=l109 lab=trimb0}
C {lab_pin.sym} 1220 780 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1180 750 0 0 {name=l111 lab=trim0}
C {lab_pin.sym} 1220 750 0 0 {name=l112 lab=vss}
C {sym/pfet.sym} 1600 750 0 0 {name=N29 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 720 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 780 0 0 {name=l114 lab=ts0}
C {lab_pin.sym} 1580 750 0 0 {name=l115 lab=trimb0}
C {lab_pin.sym} 1620 750 0 0 {name=l116 lab=vdd}
C {sym/pfet.sym} 2000 750 0 0 {name=N30 model=pmos_lvt nfin=1 l=42n}
C {lab_pin.sym} 2020 720 0 0 {name=l117 lab=ts0}
C {lab_pin.sym} 2020 780 0 0 {name=l118 lab=itrim}
C {lab_pin.sym} 1980 750 0 0 {name=l119 lab=pt}
C {lab_pin.sym} 2020 750 0 0 {name=l120 lab=vdd}
T {trim bit 0: 1 units} 2040 690 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 750 0 0 {name=N31 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 720 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2420 780 0 0 {name=l122 lab=trimb1}
C {lab_pin.sym} 2380 750 0 0 {name=l123 lab=trim1}
C {lab_pin.sym} 2420 750 0 0 {name=l124 lab=vdd}
C {sym/nfet.sym} 2800 750 0 0 {name=N32 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 720 0 0 {name=l125 lab=trimb1}
C {lab_pin.sym} 2820 780 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2780 750 0 0 {name=l127 lab=trim1}
C {lab_pin.sym} 2820 750 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 0 1000 0 0 {name=N33 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=ts1}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=trimb1}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vdd}
C {sym/pfet.sym} 400 1000 0 0 {name=N34 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 420 970 0 0 {name=l133 lab=ts1}
C {lab_pin.sym} 420 1030 0 0 {name=l134 lab=itrim}
C {lab_pin.sym} 380 1000 0 0 {name=l135 lab=pt}
C {lab_pin.sym} 420 1000 0 0 {name=l136 lab=vdd}
T {trim bit 1: 2 units} 440 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1000 0 0 {name=N35 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 820 1030 0 0 {name=l138 lab=trimb2}
C {lab_pin.sym} 780 1000 0 0 {name=l139 lab=trim2}
C {lab_pin.sym} 820 1000 0 0 {name=l140 lab=vdd}
C {sym/nfet.sym} 1200 1000 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 970 0 0 {name=l141 lab=trimb2}
C {lab_pin.sym} 1220 1030 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l143 lab=trim2}
C {lab_pin.sym} 1220 1000 0 0 {name=l144 lab=vss}
C {sym/pfet.sym} 1600 1000 0 0 {name=N37 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 970 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1620 1030 0 0 {name=l146 lab=ts2}
C {lab_pin.sym} 1580 1000 0 0 {name=l147 lab=trimb2}
C {lab_pin.sym} 1620 1000 0 0 {name=l148 lab=vdd}
C {sym/pfet.sym} 2000 1000 0 0 {name=N38 model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 2020 970 0 0 {name=l149 lab=ts2}
C {lab_pin.sym} 2020 1030 0 0 {name=l150 lab=itrim}
C {lab_pin.sym} 1980 1000 0 0 {name=l151 lab=pt}
C {lab_pin.sym} 2020 1000 0 0 {name=l152 lab=vdd}
T {trim bit 2: 4 units} 2040 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1000 0 0 {name=N39 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2420 1030 0 0 {name=l154 lab=trimb3}
C {lab_pin.sym} 2380 1000 0 0 {name=l155 lab=trim3}
C {lab_pin.sym} 2420 1000 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 2800 1000 0 0 {name=N40 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 970 0 0 {name=l157 lab=trimb3}
C {lab_pin.sym} 2820 1030 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l159 lab=trim3}
C {lab_pin.sym} 2820 1000 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 0 1250 0 0 {name=N41 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 1220 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l162 lab=ts3}
C {lab_pin.sym} -20 1250 0 0 {name=l163 lab=trimb3}
C {lab_pin.sym} 20 1250 0 0 {name=l164 lab=vdd}
C {sym/pfet.sym} 400 1250 0 0 {name=N42 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 420 1220 0 0 {name=l165 lab=ts3}
C {lab_pin.sym} 420 1280 0 0 {name=l166 lab=itrim}
C {lab_pin.sym} 380 1250 0 0 {name=l167 lab=pt}
C {lab_pin.sym} 420 1250 0 0 {name=l168 lab=vdd}
T {trim bit 3: 8 units} 440 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1250 0 0 {name=N43 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 820 1220 0 0 {name=l169 lab=itrim}
C {lab_pin.sym} 820 1280 0 0 {name=l170 lab=nr1}
C {lab_pin.sym} 780 1250 0 0 {name=l171 lab=itrim}
C {lab_pin.sym} 820 1250 0 0 {name=l172 lab=vss}
T {8 fins, 42 nm: 1.9 uA a fin, saturated at 0.1 V} 840 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1250 0 0 {name=N44 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1220 1220 0 0 {name=l173 lab=nr1}
C {lab_pin.sym} 1220 1280 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 1250 0 0 {name=l176 lab=vss}
T {replica of the DN switch, always on} 1240 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1250 0 0 {name=N45 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 1620 1220 0 0 {name=l177 lab=pr}
C {lab_pin.sym} 1620 1280 0 0 {name=l178 lab=nr2}
C {lab_pin.sym} 1580 1250 0 0 {name=l179 lab=itrim}
C {lab_pin.sym} 1620 1250 0 0 {name=l180 lab=vss}
C {sym/nfet.sym} 2000 1250 0 0 {name=N46 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2020 1220 0 0 {name=l181 lab=nr2}
C {lab_pin.sym} 2020 1280 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1980 1250 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2020 1250 0 0 {name=l184 lab=vss}
C {sym/pfet.sym} 2400 1250 0 0 {name=N47 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 2420 1220 0 0 {name=l185 lab=pr1}
C {lab_pin.sym} 2420 1280 0 0 {name=l186 lab=pr}
C {lab_pin.sym} 2380 1250 0 0 {name=l187 lab=pr}
C {lab_pin.sym} 2420 1250 0 0 {name=l188 lab=vdd}
T {UP reference, same density as the source} 2440 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 1250 0 0 {name=N48 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2820 1220 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2820 1280 0 0 {name=l190 lab=pr1}
C {lab_pin.sym} 2780 1250 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2820 1250 0 0 {name=l192 lab=vdd}
T {replica of the UP switch} 2840 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1500 0 0 {name=N49 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l194 lab=ps}
C {lab_pin.sym} -20 1500 0 0 {name=l195 lab=swu}
C {lab_pin.sym} 20 1500 0 0 {name=l196 lab=vdd}
T {UP switch at the source, 4 fins: 15 mV drop} 40 1440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1500 0 0 {name=N50 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 420 1470 0 0 {name=l197 lab=ps}
C {lab_pin.sym} 420 1530 0 0 {name=l198 lab=vctrl}
C {lab_pin.sym} 380 1500 0 0 {name=l199 lab=pr}
C {lab_pin.sym} 420 1500 0 0 {name=l200 lab=vdd}
T {UP source} 440 1440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1500 0 0 {name=N51 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 820 1470 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 820 1530 0 0 {name=l202 lab=ns}
C {lab_pin.sym} 780 1500 0 0 {name=l203 lab=itrim}
C {lab_pin.sym} 820 1500 0 0 {name=l204 lab=vss}
T {DN source} 840 1440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1500 0 0 {name=N52 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1220 1470 0 0 {name=l205 lab=ns}
C {lab_pin.sym} 1220 1530 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l207 lab=swd}
C {lab_pin.sym} 1220 1500 0 0 {name=l208 lab=vss}
T {DN switch at the source, 4 fins: 15 mV drop} 1240 1440 0 0 0.2 0.2 {}
C {sym/cap.sym} 1600 1500 0 0 {name=C1 value=\{100f*cap_scale\}}
C {lab_pin.sym} 1600 1470 0 0 {name=l209 lab=pr}
C {lab_pin.sym} 1600 1530 0 0 {name=l210 lab=vdd}
T {100 fF holds the UP gate through switching} 1620 1440 0 0 0.2 0.2 {}
C {sym/cap.sym} 2000 1500 0 0 {name=C2 value=\{100f*cap_scale\}}
C {lab_pin.sym} 2000 1470 0 0 {name=l211 lab=itrim}
C {lab_pin.sym} 2000 1530 0 0 {name=l212 lab=vss}
T {100 fF holds the DN gate through switching} 2020 1440 0 0 0.2 0.2 {}
C {sym/cap.sym} 2400 1500 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 2400 1470 0 0 {name=l213 lab=en}
C {lab_pin.sym} 2400 1530 0 0 {name=l214 lab=vss}
C {sym/cap.sym} 2800 1500 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 2800 1470 0 0 {name=l215 lab=enb}
C {lab_pin.sym} 2800 1530 0 0 {name=l216 lab=vss}
C {sym/cap.sym} 0 1750 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 0 1720 0 0 {name=l217 lab=enb_n}
C {lab_pin.sym} 0 1780 0 0 {name=l218 lab=vss}
C {sym/cap.sym} 400 1750 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 400 1720 0 0 {name=l219 lab=fon}
C {lab_pin.sym} 400 1780 0 0 {name=l220 lab=vss}
C {sym/cap.sym} 800 1750 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 800 1720 0 0 {name=l221 lab=fonb}
C {lab_pin.sym} 800 1780 0 0 {name=l222 lab=vss}
C {sym/cap.sym} 1200 1750 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1720 0 0 {name=l223 lab=fonb_n}
C {lab_pin.sym} 1200 1780 0 0 {name=l224 lab=vss}
C {sym/cap.sym} 1600 1750 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 1600 1720 0 0 {name=l225 lab=fub}
C {lab_pin.sym} 1600 1780 0 0 {name=l226 lab=vss}
C {sym/cap.sym} 2000 1750 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 2000 1720 0 0 {name=l227 lab=itrim}
C {lab_pin.sym} 2000 1780 0 0 {name=l228 lab=vss}
C {sym/cap.sym} 2400 1750 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 2400 1720 0 0 {name=l229 lab=nr1}
C {lab_pin.sym} 2400 1780 0 0 {name=l230 lab=vss}
C {sym/cap.sym} 2800 1750 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 2800 1720 0 0 {name=l231 lab=nr2}
C {lab_pin.sym} 2800 1780 0 0 {name=l232 lab=vss}
C {sym/cap.sym} 0 2000 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 0 1970 0 0 {name=l233 lab=ns}
C {lab_pin.sym} 0 2030 0 0 {name=l234 lab=vss}
C {sym/cap.sym} 400 2000 0 0 {name=C14 value=\{wire_cap\}}
C {lab_pin.sym} 400 1970 0 0 {name=l235 lab=pr}
C {lab_pin.sym} 400 2030 0 0 {name=l236 lab=vss}
C {sym/cap.sym} 800 2000 0 0 {name=C15 value=\{wire_cap\}}
C {lab_pin.sym} 800 1970 0 0 {name=l237 lab=pr1}
C {lab_pin.sym} 800 2030 0 0 {name=l238 lab=vss}
C {sym/cap.sym} 1200 2000 0 0 {name=C16 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1970 0 0 {name=l239 lab=ps}
C {lab_pin.sym} 1200 2030 0 0 {name=l240 lab=vss}
C {sym/cap.sym} 1600 2000 0 0 {name=C17 value=\{wire_cap\}}
C {lab_pin.sym} 1600 1970 0 0 {name=l241 lab=pt}
C {lab_pin.sym} 1600 2030 0 0 {name=l242 lab=vss}
C {sym/cap.sym} 2000 2000 0 0 {name=C18 value=\{wire_cap\}}
C {lab_pin.sym} 2000 1970 0 0 {name=l243 lab=swd}
C {lab_pin.sym} 2000 2030 0 0 {name=l244 lab=vss}
C {sym/cap.sym} 2400 2000 0 0 {name=C19 value=\{wire_cap\}}
C {lab_pin.sym} 2400 1970 0 0 {name=l245 lab=swu}
C {lab_pin.sym} 2400 2030 0 0 {name=l246 lab=vss}
C {sym/cap.sym} 2800 2000 0 0 {name=C20 value=\{wire_cap\}}
C {lab_pin.sym} 2800 1970 0 0 {name=l247 lab=trimb0}
C {lab_pin.sym} 2800 2030 0 0 {name=l248 lab=vss}
C {sym/cap.sym} 0 2250 0 0 {name=C21 value=\{wire_cap\}}
C {lab_pin.sym} 0 2220 0 0 {name=l249 lab=trimb1}
C {lab_pin.sym} 0 2280 0 0 {name=l250 lab=vss}
C {sym/cap.sym} 400 2250 0 0 {name=C22 value=\{wire_cap\}}
C {lab_pin.sym} 400 2220 0 0 {name=l251 lab=trimb2}
C {lab_pin.sym} 400 2280 0 0 {name=l252 lab=vss}
C {sym/cap.sym} 800 2250 0 0 {name=C23 value=\{wire_cap\}}
C {lab_pin.sym} 800 2220 0 0 {name=l253 lab=trimb3}
C {lab_pin.sym} 800 2280 0 0 {name=l254 lab=vss}
C {sym/cap.sym} 1200 2250 0 0 {name=C24 value=\{wire_cap\}}
C {lab_pin.sym} 1200 2220 0 0 {name=l255 lab=ts0}
C {lab_pin.sym} 1200 2280 0 0 {name=l256 lab=vss}
C {sym/cap.sym} 1600 2250 0 0 {name=C25 value=\{wire_cap\}}
C {lab_pin.sym} 1600 2220 0 0 {name=l257 lab=ts1}
C {lab_pin.sym} 1600 2280 0 0 {name=l258 lab=vss}
C {sym/cap.sym} 2000 2250 0 0 {name=C26 value=\{wire_cap\}}
C {lab_pin.sym} 2000 2220 0 0 {name=l259 lab=ts2}
C {lab_pin.sym} 2000 2280 0 0 {name=l260 lab=vss}
C {sym/cap.sym} 2400 2250 0 0 {name=C27 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2220 0 0 {name=l261 lab=ts3}
C {lab_pin.sym} 2400 2280 0 0 {name=l262 lab=vss}
