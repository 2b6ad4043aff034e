v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -480 0 0 {name=p5 lab=up}
C {opin.sym} -400 -450 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -420 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -390 0 0 {name=p8 lab=dnb}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=fu_clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {static set-reset flop with D high: no dynamic node to leak at 105 C} 40 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 0 0 0 {name=N2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fu_clkb}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=fu_armb}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=rstb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sym/pfet.sym} 1200 0 0 0 {name=N4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=fu_a1}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=fu_clkb}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sym/pfet.sym} 1600 0 0 0 {name=N5 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=fu_a1}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=fu_armb}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=fu_arm}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 2000 0 0 0 {name=N6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=fu_armb}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=fu_a2}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=rstb}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 2400 0 0 0 {name=N7 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=fu_a2}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=fu_clkb}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 2800 0 0 0 {name=N8 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=fu_a2}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=fu_arm}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 0 250 0 0 {name=N9 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=fu_arm}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=fu_armb}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 400 250 0 0 {name=N10 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 220 0 0 {name=l37 lab=fu_arm}
C {lab_pin.sym} 420 280 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l39 lab=fu_armb}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 800 250 0 0 {name=N11 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 820 280 0 0 {name=l42 lab=fu_qb}
C {lab_pin.sym} 780 250 0 0 {name=l43 lab=rstb}
C {lab_pin.sym} 820 250 0 0 {name=l44 lab=vdd}
C {sym/pfet.sym} 1200 250 0 0 {name=N12 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 280 0 0 {name=l46 lab=fu_q1}
C {lab_pin.sym} 1180 250 0 0 {name=l47 lab=qu}
C {lab_pin.sym} 1220 250 0 0 {name=l48 lab=vdd}
C {sym/pfet.sym} 1600 250 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 220 0 0 {name=l49 lab=fu_q1}
C {lab_pin.sym} 1620 280 0 0 {name=l50 lab=fu_qb}
C {lab_pin.sym} 1580 250 0 0 {name=l51 lab=ref}
C {lab_pin.sym} 1620 250 0 0 {name=l52 lab=vdd}
C {sym/pfet.sym} 2000 250 0 0 {name=N14 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 220 0 0 {name=l53 lab=fu_q1}
C {lab_pin.sym} 2020 280 0 0 {name=l54 lab=fu_qb}
C {lab_pin.sym} 1980 250 0 0 {name=l55 lab=fu_arm}
C {lab_pin.sym} 2020 250 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 2400 250 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 220 0 0 {name=l57 lab=fu_qb}
C {lab_pin.sym} 2420 280 0 0 {name=l58 lab=fu_q2}
C {lab_pin.sym} 2380 250 0 0 {name=l59 lab=rstb}
C {lab_pin.sym} 2420 250 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 2800 250 0 0 {name=N16 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 220 0 0 {name=l61 lab=fu_q2}
C {lab_pin.sym} 2820 280 0 0 {name=l62 lab=fu_q3}
C {lab_pin.sym} 2780 250 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 2820 250 0 0 {name=l64 lab=vss}
C {sym/nfet.sym} 0 500 0 0 {name=N17 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=fu_q3}
C {lab_pin.sym} 20 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l67 lab=fu_arm}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
C {sym/nfet.sym} 400 500 0 0 {name=N18 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 470 0 0 {name=l69 lab=fu_q2}
C {lab_pin.sym} 420 530 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l71 lab=qu}
C {lab_pin.sym} 420 500 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 800 500 0 0 {name=N19 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 820 530 0 0 {name=l74 lab=qu}
C {lab_pin.sym} 780 500 0 0 {name=l75 lab=fu_qb}
C {lab_pin.sym} 820 500 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 1200 500 0 0 {name=N20 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 470 0 0 {name=l77 lab=qu}
C {lab_pin.sym} 1220 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l79 lab=fu_qb}
C {lab_pin.sym} 1220 500 0 0 {name=l80 lab=vss}
C {sym/pfet.sym} 1600 500 0 0 {name=N21 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 470 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l82 lab=fd_clkb}
C {lab_pin.sym} 1580 500 0 0 {name=l83 lab=fb}
C {lab_pin.sym} 1620 500 0 0 {name=l84 lab=vdd}
C {sym/nfet.sym} 2000 500 0 0 {name=N22 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 470 0 0 {name=l85 lab=fd_clkb}
C {lab_pin.sym} 2020 530 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l87 lab=fb}
C {lab_pin.sym} 2020 500 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 2400 500 0 0 {name=N23 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2420 530 0 0 {name=l90 lab=fd_armb}
C {lab_pin.sym} 2380 500 0 0 {name=l91 lab=rstb}
C {lab_pin.sym} 2420 500 0 0 {name=l92 lab=vdd}
C {sym/pfet.sym} 2800 500 0 0 {name=N24 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2820 530 0 0 {name=l94 lab=fd_a1}
C {lab_pin.sym} 2780 500 0 0 {name=l95 lab=fd_clkb}
C {lab_pin.sym} 2820 500 0 0 {name=l96 lab=vdd}
C {sym/pfet.sym} 0 750 0 0 {name=N25 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=fd_a1}
C {lab_pin.sym} 20 780 0 0 {name=l98 lab=fd_armb}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=fd_arm}
C {lab_pin.sym} 20 750 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 400 750 0 0 {name=N26 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 720 0 0 {name=l101 lab=fd_armb}
C {lab_pin.sym} 420 780 0 0 {name=l102 lab=fd_a2}
C {lab_pin.sym} 380 750 0 0 {name=l103 lab=rstb}
C {lab_pin.sym} 420 750 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 800 750 0 0 {name=N27 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 720 0 0 {name=l105 lab=fd_a2}
C {lab_pin.sym} 820 780 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 780 750 0 0 {name=l107 lab=fd_clkb}
C {lab_pin.sym} 820 750 0 0 {name=l108 lab=vss}
C {sym/nfet.sym} 1200 750 0 0 {name=N28 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 720 0 0 {name=l109 lab=fd_a2}
C {lab_pin.sym} 1220 780 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1180 750 0 0 {name=l111 lab=fd_arm}
C {lab_pin.sym} 1220 750 0 0 {name=l112 lab=vss}
C {sym/pfet.sym} 1600 750 0 0 {name=N29 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 720 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 780 0 0 {name=l114 lab=fd_arm}
C {lab_pin.sym} 1580 750 0 0 {name=l115 lab=fd_armb}
C {lab_pin.sym} 1620 750 0 0 {name=l116 lab=vdd}
C {sym/nfet.sym} 2000 750 0 0 {name=N30 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 720 0 0 {name=l117 lab=fd_arm}
C {lab_pin.sym} 2020 780 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1980 750 0 0 {name=l119 lab=fd_armb}
C {lab_pin.sym} 2020 750 0 0 {name=l120 lab=vss}
C {sym/pfet.sym} 2400 750 0 0 {name=N31 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 720 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2420 780 0 0 {name=l122 lab=fd_qb}
C {lab_pin.sym} 2380 750 0 0 {name=l123 lab=rstb}
C {lab_pin.sym} 2420 750 0 0 {name=l124 lab=vdd}
C {sym/pfet.sym} 2800 750 0 0 {name=N32 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 720 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2820 780 0 0 {name=l126 lab=fd_q1}
C {lab_pin.sym} 2780 750 0 0 {name=l127 lab=qd}
C {lab_pin.sym} 2820 750 0 0 {name=l128 lab=vdd}
C {sym/pfet.sym} 0 1000 0 0 {name=N33 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=fd_q1}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=fd_qb}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=fb}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vdd}
C {sym/pfet.sym} 400 1000 0 0 {name=N34 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 970 0 0 {name=l133 lab=fd_q1}
C {lab_pin.sym} 420 1030 0 0 {name=l134 lab=fd_qb}
C {lab_pin.sym} 380 1000 0 0 {name=l135 lab=fd_arm}
C {lab_pin.sym} 420 1000 0 0 {name=l136 lab=vdd}
C {sym/nfet.sym} 800 1000 0 0 {name=N35 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 970 0 0 {name=l137 lab=fd_qb}
C {lab_pin.sym} 820 1030 0 0 {name=l138 lab=fd_q2}
C {lab_pin.sym} 780 1000 0 0 {name=l139 lab=rstb}
C {lab_pin.sym} 820 1000 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 1200 1000 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 970 0 0 {name=l141 lab=fd_q2}
C {lab_pin.sym} 1220 1030 0 0 {name=l142 lab=fd_q3}
C {lab_pin.sym} 1180 1000 0 0 {name=l143 lab=fb}
C {lab_pin.sym} 1220 1000 0 0 {name=l144 lab=vss}
C {sym/nfet.sym} 1600 1000 0 0 {name=N37 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 970 0 0 {name=l145 lab=fd_q3}
C {lab_pin.sym} 1620 1030 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l147 lab=fd_arm}
C {lab_pin.sym} 1620 1000 0 0 {name=l148 lab=vss}
C {sym/nfet.sym} 2000 1000 0 0 {name=N38 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 970 0 0 {name=l149 lab=fd_q2}
C {lab_pin.sym} 2020 1030 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l151 lab=qd}
C {lab_pin.sym} 2020 1000 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 2400 1000 0 0 {name=N39 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2420 1030 0 0 {name=l154 lab=qd}
C {lab_pin.sym} 2380 1000 0 0 {name=l155 lab=fd_qb}
C {lab_pin.sym} 2420 1000 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 2800 1000 0 0 {name=N40 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 970 0 0 {name=l157 lab=qd}
C {lab_pin.sym} 2820 1030 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l159 lab=fd_qb}
C {lab_pin.sym} 2820 1000 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 0 1250 0 0 {name=N41 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1220 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l162 lab=r1}
C {lab_pin.sym} -20 1250 0 0 {name=l163 lab=qu}
C {lab_pin.sym} 20 1250 0 0 {name=l164 lab=vdd}
T {reset AND} 40 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1250 0 0 {name=N42 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 1220 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 420 1280 0 0 {name=l166 lab=r1}
C {lab_pin.sym} 380 1250 0 0 {name=l167 lab=qd}
C {lab_pin.sym} 420 1250 0 0 {name=l168 lab=vdd}
C {sym/nfet.sym} 800 1250 0 0 {name=N43 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 1220 0 0 {name=l169 lab=r1}
C {lab_pin.sym} 820 1280 0 0 {name=l170 lab=r1_n}
C {lab_pin.sym} 780 1250 0 0 {name=l171 lab=qu}
C {lab_pin.sym} 820 1250 0 0 {name=l172 lab=vss}
C {sym/nfet.sym} 1200 1250 0 0 {name=N44 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1220 0 0 {name=l173 lab=r1_n}
C {lab_pin.sym} 1220 1280 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=l175 lab=qd}
C {lab_pin.sym} 1220 1250 0 0 {name=l176 lab=vss}
C {sym/pfet.sym} 1600 1250 0 0 {name=N45 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1220 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1620 1280 0 0 {name=l178 lab=r2}
C {lab_pin.sym} 1580 1250 0 0 {name=l179 lab=r1}
C {lab_pin.sym} 1620 1250 0 0 {name=l180 lab=vdd}
T {reset delay: 29 ps (tt) and 38 ps (ss) over the matching path} 1640 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 1250 0 0 {name=N46 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 1220 0 0 {name=l181 lab=r2}
C {lab_pin.sym} 2020 1280 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1980 1250 0 0 {name=l183 lab=r1}
C {lab_pin.sym} 2020 1250 0 0 {name=l184 lab=vss}
C {sym/pfet.sym} 2400 1250 0 0 {name=N47 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 1220 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2420 1280 0 0 {name=l186 lab=r3}
C {lab_pin.sym} 2380 1250 0 0 {name=l187 lab=r2}
C {lab_pin.sym} 2420 1250 0 0 {name=l188 lab=vdd}
T {reset delay} 2440 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 1250 0 0 {name=N48 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 1220 0 0 {name=l189 lab=r3}
C {lab_pin.sym} 2820 1280 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2780 1250 0 0 {name=l191 lab=r2}
C {lab_pin.sym} 2820 1250 0 0 {name=l192 lab=vss}
C {sym/pfet.sym} 0 1500 0 0 {name=N49 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l194 lab=r4}
C {lab_pin.sym} -20 1500 0 0 {name=l195 lab=r3}
C {lab_pin.sym} 20 1500 0 0 {name=l196 lab=vdd}
T {reset delay} 40 1440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1500 0 0 {name=N50 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 1470 0 0 {name=l197 lab=r4}
C {lab_pin.sym} 420 1530 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l199 lab=r3}
C {lab_pin.sym} 420 1500 0 0 {name=l200 lab=vss}
C {sym/pfet.sym} 800 1500 0 0 {name=N51 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 1470 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l202 lab=rstb}
C {lab_pin.sym} 780 1500 0 0 {name=l203 lab=r4}
C {lab_pin.sym} 820 1500 0 0 {name=l204 lab=vdd}
T {reset delay} 840 1440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1500 0 0 {name=N52 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1470 0 0 {name=l205 lab=rstb}
C {lab_pin.sym} 1220 1530 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l207 lab=r4}
C {lab_pin.sym} 1220 1500 0 0 {name=l208 lab=vss}
C {sym/pfet.sym} 1600 1500 0 0 {name=N53 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1620 1470 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1620 1530 0 0 {name=l210 lab=rst}
C {lab_pin.sym} 1580 1500 0 0 {name=l211 lab=rstb}
C {lab_pin.sym} 1620 1500 0 0 {name=l212 lab=vdd}
C {sym/nfet.sym} 2000 1500 0 0 {name=N54 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2020 1470 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 2020 1530 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l215 lab=rstb}
C {lab_pin.sym} 2020 1500 0 0 {name=l216 lab=vss}
C {sym/pfet.sym} 2400 1500 0 0 {name=N55 model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 2420 1470 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2420 1530 0 0 {name=l218 lab=um1}
C {lab_pin.sym} 2380 1500 0 0 {name=l219 lab=qu}
C {lab_pin.sym} 2420 1500 0 0 {name=l220 lab=vdd}
T {42 nm: trims the skew by 3 ps} 2440 1440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 1500 0 0 {name=N56 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 2820 1470 0 0 {name=l221 lab=um1}
C {lab_pin.sym} 2820 1530 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2780 1500 0 0 {name=l223 lab=qu}
C {lab_pin.sym} 2820 1500 0 0 {name=l224 lab=vss}
C {sym/pfet.sym} 0 1750 0 0 {name=N57 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1720 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1780 0 0 {name=l226 lab=um2}
C {lab_pin.sym} -20 1750 0 0 {name=l227 lab=um1}
C {lab_pin.sym} 20 1750 0 0 {name=l228 lab=vdd}
T {matching buffer} 40 1690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1750 0 0 {name=N58 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 1720 0 0 {name=l229 lab=um2}
C {lab_pin.sym} 420 1780 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 380 1750 0 0 {name=l231 lab=um1}
C {lab_pin.sym} 420 1750 0 0 {name=l232 lab=vss}
C {sym/pfet.sym} 800 1750 0 0 {name=N59 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 1720 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 820 1780 0 0 {name=l234 lab=umb}
C {lab_pin.sym} 780 1750 0 0 {name=l235 lab=um2}
C {lab_pin.sym} 820 1750 0 0 {name=l236 lab=vdd}
T {matching buffer} 840 1690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1750 0 0 {name=N60 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1720 0 0 {name=l237 lab=umb}
C {lab_pin.sym} 1220 1780 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1180 1750 0 0 {name=l239 lab=um2}
C {lab_pin.sym} 1220 1750 0 0 {name=l240 lab=vss}
C {sym/pfet.sym} 1600 1750 0 0 {name=N61 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1720 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1620 1780 0 0 {name=l242 lab=um}
C {lab_pin.sym} 1580 1750 0 0 {name=l243 lab=umb}
C {lab_pin.sym} 1620 1750 0 0 {name=l244 lab=vdd}
C {sym/nfet.sym} 2000 1750 0 0 {name=N62 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 1720 0 0 {name=l245 lab=um}
C {lab_pin.sym} 2020 1780 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1980 1750 0 0 {name=l247 lab=umb}
C {lab_pin.sym} 2020 1750 0 0 {name=l248 lab=vss}
C {sym/pfet.sym} 2400 1750 0 0 {name=N63 model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 2420 1720 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2420 1780 0 0 {name=l250 lab=dm1}
C {lab_pin.sym} 2380 1750 0 0 {name=l251 lab=qd}
C {lab_pin.sym} 2420 1750 0 0 {name=l252 lab=vdd}
T {42 nm: trims the skew by 3 ps} 2440 1690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 1750 0 0 {name=N64 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 2820 1720 0 0 {name=l253 lab=dm1}
C {lab_pin.sym} 2820 1780 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 2780 1750 0 0 {name=l255 lab=qd}
C {lab_pin.sym} 2820 1750 0 0 {name=l256 lab=vss}
C {sym/pfet.sym} 0 2000 0 0 {name=N65 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1970 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l258 lab=dm2}
C {lab_pin.sym} -20 2000 0 0 {name=l259 lab=dm1}
C {lab_pin.sym} 20 2000 0 0 {name=l260 lab=vdd}
T {matching buffer} 40 1940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 2000 0 0 {name=N66 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 1970 0 0 {name=l261 lab=dm2}
C {lab_pin.sym} 420 2030 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l263 lab=dm1}
C {lab_pin.sym} 420 2000 0 0 {name=l264 lab=vss}
C {sym/pfet.sym} 800 2000 0 0 {name=N67 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 1970 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 820 2030 0 0 {name=l266 lab=dmb}
C {lab_pin.sym} 780 2000 0 0 {name=l267 lab=dm2}
C {lab_pin.sym} 820 2000 0 0 {name=l268 lab=vdd}
T {matching buffer} 840 1940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 2000 0 0 {name=N68 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1970 0 0 {name=l269 lab=dmb}
C {lab_pin.sym} 1220 2030 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l271 lab=dm2}
C {lab_pin.sym} 1220 2000 0 0 {name=l272 lab=vss}
C {sym/pfet.sym} 1600 2000 0 0 {name=N69 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1970 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1620 2030 0 0 {name=l274 lab=dm}
C {lab_pin.sym} 1580 2000 0 0 {name=l275 lab=dmb}
C {lab_pin.sym} 1620 2000 0 0 {name=l276 lab=vdd}
C {sym/nfet.sym} 2000 2000 0 0 {name=N70 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 1970 0 0 {name=l277 lab=dm}
C {lab_pin.sym} 2020 2030 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1980 2000 0 0 {name=l279 lab=dmb}
C {lab_pin.sym} 2020 2000 0 0 {name=l280 lab=vss}
C {sym/pfet.sym} 2400 2000 0 0 {name=N71 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2420 1970 0 0 {name=l281 lab=xu_p1}
C {lab_pin.sym} 2420 2030 0 0 {name=l282 lab=xu}
C {lab_pin.sym} 2380 2000 0 0 {name=l283 lab=umb}
C {lab_pin.sym} 2420 2000 0 0 {name=l284 lab=vdd}
T {symmetric XOR, 4 fins: shorter pulses than 35 ps (ss) come out compressed} 2440 1940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 2000 0 0 {name=N72 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2820 1970 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 2820 2030 0 0 {name=l286 lab=xu_p1}
C {lab_pin.sym} 2780 2000 0 0 {name=l287 lab=rst}
C {lab_pin.sym} 2820 2000 0 0 {name=l288 lab=vdd}
C {sym/pfet.sym} 0 2250 0 0 {name=N73 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 2220 0 0 {name=l289 lab=xu_p2}
C {lab_pin.sym} 20 2280 0 0 {name=l290 lab=xu}
C {lab_pin.sym} -20 2250 0 0 {name=l291 lab=um}
C {lab_pin.sym} 20 2250 0 0 {name=l292 lab=vdd}
C {sym/pfet.sym} 400 2250 0 0 {name=N74 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 420 2220 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 420 2280 0 0 {name=l294 lab=xu_p2}
C {lab_pin.sym} 380 2250 0 0 {name=l295 lab=rstb}
C {lab_pin.sym} 420 2250 0 0 {name=l296 lab=vdd}
C {sym/nfet.sym} 800 2250 0 0 {name=N75 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 2220 0 0 {name=l297 lab=xu}
C {lab_pin.sym} 820 2280 0 0 {name=l298 lab=xu_n1}
C {lab_pin.sym} 780 2250 0 0 {name=l299 lab=um}
C {lab_pin.sym} 820 2250 0 0 {name=l300 lab=vss}
C {sym/nfet.sym} 1200 2250 0 0 {name=N76 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1220 2220 0 0 {name=l301 lab=xu_n1}
C {lab_pin.sym} 1220 2280 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1180 2250 0 0 {name=l303 lab=rst}
C {lab_pin.sym} 1220 2250 0 0 {name=l304 lab=vss}
C {sym/nfet.sym} 1600 2250 0 0 {name=N77 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1620 2220 0 0 {name=l305 lab=xu}
C {lab_pin.sym} 1620 2280 0 0 {name=l306 lab=xu_n2}
C {lab_pin.sym} 1580 2250 0 0 {name=l307 lab=umb}
C {lab_pin.sym} 1620 2250 0 0 {name=l308 lab=vss}
C {sym/nfet.sym} 2000 2250 0 0 {name=N78 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2020 2220 0 0 {name=l309 lab=xu_n2}
C {lab_pin.sym} 2020 2280 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 1980 2250 0 0 {name=l311 lab=rstb}
C {lab_pin.sym} 2020 2250 0 0 {name=l312 lab=vss}
C {sym/pfet.sym} 2400 2250 0 0 {name=N79 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2420 2220 0 0 {name=l313 lab=xd_p1}
C {lab_pin.sym} 2420 2280 0 0 {name=l314 lab=xd}
C {lab_pin.sym} 2380 2250 0 0 {name=l315 lab=dmb}
C {lab_pin.sym} 2420 2250 0 0 {name=l316 lab=vdd}
C {sym/pfet.sym} 2800 2250 0 0 {name=N80 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2820 2220 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 2820 2280 0 0 {name=l318 lab=xd_p1}
C {lab_pin.sym} 2780 2250 0 0 {name=l319 lab=rst}
C {lab_pin.sym} 2820 2250 0 0 {name=l320 lab=vdd}
C {sym/pfet.sym} 0 2500 0 0 {name=N81 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 2470 0 0 {name=l321 lab=xd_p2}
C {lab_pin.sym} 20 2530 0 0 {name=l322 lab=xd}
C {lab_pin.sym} -20 2500 0 0 {name=l323 lab=dm}
C {lab_pin.sym} 20 2500 0 0 {name=l324 lab=vdd}
C {sym/pfet.sym} 400 2500 0 0 {name=N82 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 420 2470 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 420 2530 0 0 {name=l326 lab=xd_p2}
C {lab_pin.sym} 380 2500 0 0 {name=l327 lab=rstb}
C {lab_pin.sym} 420 2500 0 0 {name=l328 lab=vdd}
C {sym/nfet.sym} 800 2500 0 0 {name=N83 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 2470 0 0 {name=l329 lab=xd}
C {lab_pin.sym} 820 2530 0 0 {name=l330 lab=xd_n1}
C {lab_pin.sym} 780 2500 0 0 {name=l331 lab=dm}
C {lab_pin.sym} 820 2500 0 0 {name=l332 lab=vss}
C {sym/nfet.sym} 1200 2500 0 0 {name=N84 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1220 2470 0 0 {name=l333 lab=xd_n1}
C {lab_pin.sym} 1220 2530 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 1180 2500 0 0 {name=l335 lab=rst}
C {lab_pin.sym} 1220 2500 0 0 {name=l336 lab=vss}
C {sym/nfet.sym} 1600 2500 0 0 {name=N85 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1620 2470 0 0 {name=l337 lab=xd}
C {lab_pin.sym} 1620 2530 0 0 {name=l338 lab=xd_n2}
C {lab_pin.sym} 1580 2500 0 0 {name=l339 lab=dmb}
C {lab_pin.sym} 1620 2500 0 0 {name=l340 lab=vss}
C {sym/nfet.sym} 2000 2500 0 0 {name=N86 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2020 2470 0 0 {name=l341 lab=xd_n2}
C {lab_pin.sym} 2020 2530 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 1980 2500 0 0 {name=l343 lab=rstb}
C {lab_pin.sym} 2020 2500 0 0 {name=l344 lab=vss}
C {sym/pfet.sym} 2400 2500 0 0 {name=N87 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2420 2470 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 2420 2530 0 0 {name=l346 lab=upb}
C {lab_pin.sym} 2380 2500 0 0 {name=l347 lab=xu}
C {lab_pin.sym} 2420 2500 0 0 {name=l348 lab=vdd}
T {UP and DN see equal stages and loads, 4 fins drive the pump} 2440 2440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 2500 0 0 {name=N88 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2820 2470 0 0 {name=l349 lab=upb}
C {lab_pin.sym} 2820 2530 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 2780 2500 0 0 {name=l351 lab=xu}
C {lab_pin.sym} 2820 2500 0 0 {name=l352 lab=vss}
C {sym/pfet.sym} 0 2750 0 0 {name=N89 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 2720 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 20 2780 0 0 {name=l354 lab=dnb}
C {lab_pin.sym} -20 2750 0 0 {name=l355 lab=xd}
C {lab_pin.sym} 20 2750 0 0 {name=l356 lab=vdd}
C {sym/nfet.sym} 400 2750 0 0 {name=N90 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 420 2720 0 0 {name=l357 lab=dnb}
C {lab_pin.sym} 420 2780 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 380 2750 0 0 {name=l359 lab=xd}
C {lab_pin.sym} 420 2750 0 0 {name=l360 lab=vss}
C {sym/pfet.sym} 800 2750 0 0 {name=N91 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 2720 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 820 2780 0 0 {name=l362 lab=up}
C {lab_pin.sym} 780 2750 0 0 {name=l363 lab=upb}
C {lab_pin.sym} 820 2750 0 0 {name=l364 lab=vdd}
C {sym/nfet.sym} 1200 2750 0 0 {name=N92 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1220 2720 0 0 {name=l365 lab=up}
C {lab_pin.sym} 1220 2780 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 1180 2750 0 0 {name=l367 lab=upb}
C {lab_pin.sym} 1220 2750 0 0 {name=l368 lab=vss}
C {sym/pfet.sym} 1600 2750 0 0 {name=N93 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1620 2720 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1620 2780 0 0 {name=l370 lab=dn}
C {lab_pin.sym} 1580 2750 0 0 {name=l371 lab=dnb}
C {lab_pin.sym} 1620 2750 0 0 {name=l372 lab=vdd}
C {sym/nfet.sym} 2000 2750 0 0 {name=N94 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2020 2720 0 0 {name=l373 lab=dn}
C {lab_pin.sym} 2020 2780 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 1980 2750 0 0 {name=l375 lab=dnb}
C {lab_pin.sym} 2020 2750 0 0 {name=l376 lab=vss}
C {sym/cap.sym} 2400 2750 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2720 0 0 {name=l377 lab=dm}
C {lab_pin.sym} 2400 2780 0 0 {name=l378 lab=vss}
C {sym/cap.sym} 2800 2750 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 2800 2720 0 0 {name=l379 lab=dm1}
C {lab_pin.sym} 2800 2780 0 0 {name=l380 lab=vss}
C {sym/cap.sym} 0 3000 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 0 2970 0 0 {name=l381 lab=dm2}
C {lab_pin.sym} 0 3030 0 0 {name=l382 lab=vss}
C {sym/cap.sym} 400 3000 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 400 2970 0 0 {name=l383 lab=dmb}
C {lab_pin.sym} 400 3030 0 0 {name=l384 lab=vss}
C {sym/cap.sym} 800 3000 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 800 2970 0 0 {name=l385 lab=dn}
C {lab_pin.sym} 800 3030 0 0 {name=l386 lab=vss}
C {sym/cap.sym} 1200 3000 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 1200 2970 0 0 {name=l387 lab=dnb}
C {lab_pin.sym} 1200 3030 0 0 {name=l388 lab=vss}
C {sym/cap.sym} 1600 3000 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 1600 2970 0 0 {name=l389 lab=fd_a1}
C {lab_pin.sym} 1600 3030 0 0 {name=l390 lab=vss}
C {sym/cap.sym} 2000 3000 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 2000 2970 0 0 {name=l391 lab=fd_a2}
C {lab_pin.sym} 2000 3030 0 0 {name=l392 lab=vss}
C {sym/cap.sym} 2400 3000 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2970 0 0 {name=l393 lab=fd_arm}
C {lab_pin.sym} 2400 3030 0 0 {name=l394 lab=vss}
C {sym/cap.sym} 2800 3000 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 2800 2970 0 0 {name=l395 lab=fd_armb}
C {lab_pin.sym} 2800 3030 0 0 {name=l396 lab=vss}
C {sym/cap.sym} 0 3250 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 0 3220 0 0 {name=l397 lab=fd_clkb}
C {lab_pin.sym} 0 3280 0 0 {name=l398 lab=vss}
C {sym/cap.sym} 400 3250 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 400 3220 0 0 {name=l399 lab=fd_q1}
C {lab_pin.sym} 400 3280 0 0 {name=l400 lab=vss}
C {sym/cap.sym} 800 3250 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 800 3220 0 0 {name=l401 lab=fd_q2}
C {lab_pin.sym} 800 3280 0 0 {name=l402 lab=vss}
C {sym/cap.sym} 1200 3250 0 0 {name=C14 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3220 0 0 {name=l403 lab=fd_q3}
C {lab_pin.sym} 1200 3280 0 0 {name=l404 lab=vss}
C {sym/cap.sym} 1600 3250 0 0 {name=C15 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3220 0 0 {name=l405 lab=fd_qb}
C {lab_pin.sym} 1600 3280 0 0 {name=l406 lab=vss}
C {sym/cap.sym} 2000 3250 0 0 {name=C16 value=\{wire_cap\}}
C {lab_pin.sym} 2000 3220 0 0 {name=l407 lab=fu_a1}
C {lab_pin.sym} 2000 3280 0 0 {name=l408 lab=vss}
C {sym/cap.sym} 2400 3250 0 0 {name=C17 value=\{wire_cap\}}
C {lab_pin.sym} 2400 3220 0 0 {name=l409 lab=fu_a2}
C {lab_pin.sym} 2400 3280 0 0 {name=l410 lab=vss}
C {sym/cap.sym} 2800 3250 0 0 {name=C18 value=\{wire_cap\}}
C {lab_pin.sym} 2800 3220 0 0 {name=l411 lab=fu_arm}
C {lab_pin.sym} 2800 3280 0 0 {name=l412 lab=vss}
C {sym/cap.sym} 0 3500 0 0 {name=C19 value=\{wire_cap\}}
C {lab_pin.sym} 0 3470 0 0 {name=l413 lab=fu_armb}
C {lab_pin.sym} 0 3530 0 0 {name=l414 lab=vss}
C {sym/cap.sym} 400 3500 0 0 {name=C20 value=\{wire_cap\}}
C {lab_pin.sym} 400 3470 0 0 {name=l415 lab=fu_clkb}
C {lab_pin.sym} 400 3530 0 0 {name=l416 lab=vss}
C {sym/cap.sym} 800 3500 0 0 {name=C21 value=\{wire_cap\}}
C {lab_pin.sym} 800 3470 0 0 {name=l417 lab=fu_q1}
C {lab_pin.sym} 800 3530 0 0 {name=l418 lab=vss}
C {sym/cap.sym} 1200 3500 0 0 {name=C22 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3470 0 0 {name=l419 lab=fu_q2}
C {lab_pin.sym} 1200 3530 0 0 {name=l420 lab=vss}
C {sym/cap.sym} 1600 3500 0 0 {name=C23 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3470 0 0 {name=l421 lab=fu_q3}
C {lab_pin.sym} 1600 3530 0 0 {name=l422 lab=vss}
C {sym/cap.sym} 2000 3500 0 0 {name=C24 value=\{wire_cap\}}
C {lab_pin.sym} 2000 3470 0 0 {name=l423 lab=fu_qb}
C {lab_pin.sym} 2000 3530 0 0 {name=l424 lab=vss}
C {sym/cap.sym} 2400 3500 0 0 {name=C25 value=\{wire_cap\}}
C {lab_pin.sym} 2400 3470 0 0 {name=l425 lab=qd}
C {lab_pin.sym} 2400 3530 0 0 {name=l426 lab=vss}
C {sym/cap.sym} 2800 3500 0 0 {name=C26 value=\{wire_cap\}}
C {lab_pin.sym} 2800 3470 0 0 {name=l427 lab=qu}
C {lab_pin.sym} 2800 3530 0 0 {name=l428 lab=vss}
C {sym/cap.sym} 0 3750 0 0 {name=C27 value=\{wire_cap\}}
C {lab_pin.sym} 0 3720 0 0 {name=l429 lab=r1}
C {lab_pin.sym} 0 3780 0 0 {name=l430 lab=vss}
C {sym/cap.sym} 400 3750 0 0 {name=C28 value=\{wire_cap\}}
C {lab_pin.sym} 400 3720 0 0 {name=l431 lab=r1_n}
C {lab_pin.sym} 400 3780 0 0 {name=l432 lab=vss}
C {sym/cap.sym} 800 3750 0 0 {name=C29 value=\{wire_cap\}}
C {lab_pin.sym} 800 3720 0 0 {name=l433 lab=r2}
C {lab_pin.sym} 800 3780 0 0 {name=l434 lab=vss}
C {sym/cap.sym} 1200 3750 0 0 {name=C30 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3720 0 0 {name=l435 lab=r3}
C {lab_pin.sym} 1200 3780 0 0 {name=l436 lab=vss}
C {sym/cap.sym} 1600 3750 0 0 {name=C31 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3720 0 0 {name=l437 lab=r4}
C {lab_pin.sym} 1600 3780 0 0 {name=l438 lab=vss}
C {sym/cap.sym} 2000 3750 0 0 {name=C32 value=\{wire_cap\}}
C {lab_pin.sym} 2000 3720 0 0 {name=l439 lab=rst}
C {lab_pin.sym} 2000 3780 0 0 {name=l440 lab=vss}
C {sym/cap.sym} 2400 3750 0 0 {name=C33 value=\{wire_cap\}}
C {lab_pin.sym} 2400 3720 0 0 {name=l441 lab=rstb}
C {lab_pin.sym} 2400 3780 0 0 {name=l442 lab=vss}
C {sym/cap.sym} 2800 3750 0 0 {name=C34 value=\{wire_cap\}}
C {lab_pin.sym} 2800 3720 0 0 {name=l443 lab=um}
C {lab_pin.sym} 2800 3780 0 0 {name=l444 lab=vss}
C {sym/cap.sym} 0 4000 0 0 {name=C35 value=\{wire_cap\}}
C {lab_pin.sym} 0 3970 0 0 {name=l445 lab=um1}
C {lab_pin.sym} 0 4030 0 0 {name=l446 lab=vss}
C {sym/cap.sym} 400 4000 0 0 {name=C36 value=\{wire_cap\}}
C {lab_pin.sym} 400 3970 0 0 {name=l447 lab=um2}
C {lab_pin.sym} 400 4030 0 0 {name=l448 lab=vss}
C {sym/cap.sym} 800 4000 0 0 {name=C37 value=\{wire_cap\}}
C {lab_pin.sym} 800 3970 0 0 {name=l449 lab=umb}
C {lab_pin.sym} 800 4030 0 0 {name=l450 lab=vss}
C {sym/cap.sym} 1200 4000 0 0 {name=C38 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3970 0 0 {name=l451 lab=up}
C {lab_pin.sym} 1200 4030 0 0 {name=l452 lab=vss}
C {sym/cap.sym} 1600 4000 0 0 {name=C39 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3970 0 0 {name=l453 lab=upb}
C {lab_pin.sym} 1600 4030 0 0 {name=l454 lab=vss}
C {sym/cap.sym} 2000 4000 0 0 {name=C40 value=\{wire_cap\}}
C {lab_pin.sym} 2000 3970 0 0 {name=l455 lab=xd}
C {lab_pin.sym} 2000 4030 0 0 {name=l456 lab=vss}
C {sym/cap.sym} 2400 4000 0 0 {name=C41 value=\{wire_cap\}}
C {lab_pin.sym} 2400 3970 0 0 {name=l457 lab=xd_n1}
C {lab_pin.sym} 2400 4030 0 0 {name=l458 lab=vss}
C {sym/cap.sym} 2800 4000 0 0 {name=C42 value=\{wire_cap\}}
C {lab_pin.sym} 2800 3970 0 0 {name=l459 lab=xd_n2}
C {lab_pin.sym} 2800 4030 0 0 {name=l460 lab=vss}
C {sym/cap.sym} 0 4250 0 0 {name=C43 value=\{wire_cap\}}
C {lab_pin.sym} 0 4220 0 0 {name=l461 lab=xd_p1}
C {lab_pin.sym} 0 4280 0 0 {name=l462 lab=vss}
C {sym/cap.sym} 400 4250 0 0 {name=C44 value=\{wire_cap\}}
C {lab_pin.sym} 400 4220 0 0 {name=l463 lab=xd_p2}
C {lab_pin.sym} 400 4280 0 0 {name=l464 lab=vss}
C {sym/cap.sym} 800 4250 0 0 {name=C45 value=\{wire_cap\}}
C {lab_pin.sym} 800 4220 0 0 {name=l465 lab=xu}
C {lab_pin.sym} 800 4280 0 0 {name=l466 lab=vss}
C {sym/cap.sym} 1200 4250 0 0 {name=C46 value=\{wire_cap\}}
C {lab_pin.sym} 1200 4220 0 0 {name=l467 lab=xu_n1}
C {lab_pin.sym} 1200 4280 0 0 {name=l468 lab=vss}
C {sym/cap.sym} 1600 4250 0 0 {name=C47 value=\{wire_cap\}}
C {lab_pin.sym} 1600 4220 0 0 {name=l469 lab=xu_n2}
C {lab_pin.sym} 1600 4280 0 0 {name=l470 lab=vss}
C {sym/cap.sym} 2000 4250 0 0 {name=C48 value=\{wire_cap\}}
C {lab_pin.sym} 2000 4220 0 0 {name=l471 lab=xu_p1}
C {lab_pin.sym} 2000 4280 0 0 {name=l472 lab=vss}
C {sym/cap.sym} 2400 4250 0 0 {name=C49 value=\{wire_cap\}}
C {lab_pin.sym} 2400 4220 0 0 {name=l473 lab=xu_p2}
C {lab_pin.sym} 2400 4280 0 0 {name=l474 lab=vss}
