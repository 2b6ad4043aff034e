v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=mc}
C {opin.sym} -200 -180 0 0 {name=p5 lab=out}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: light load on the ring output} -40 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {6 fins: drives 12 clocked gates} 360 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 0 0 0 {name=N4 model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=x1_p0}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=q2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {q1 = nor(q2, q3)} 760 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=x1_p0}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=x1_p1}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=q3}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=x1_p1}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=ck}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 1400 0 0 0 {name=N8 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=q2}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 0 160 0 0 {name=N9 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 20 190 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l35 lab=q3}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 200 160 0 0 {name=N10 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 220 130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 190 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 180 160 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 220 160 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 400 160 0 0 {name=N11 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 420 130 0 0 {name=l41 lab=y1}
C {lab_pin.sym} 420 190 0 0 {name=l42 lab=y1_n}
C {lab_pin.sym} 380 160 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 420 160 0 0 {name=l44 lab=vss}
T {precharged while ck is low} 360 100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 160 0 0 {name=N12 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 620 130 0 0 {name=l45 lab=y1_n}
C {lab_pin.sym} 620 190 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l47 lab=ck}
C {lab_pin.sym} 620 160 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 800 160 0 0 {name=N13 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 820 190 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 780 160 0 0 {name=l51 lab=y1}
C {lab_pin.sym} 820 160 0 0 {name=l52 lab=vdd}
T {held while ck is low} 760 100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 160 0 0 {name=N14 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 1020 190 0 0 {name=l54 lab=q1_n}
C {lab_pin.sym} 980 160 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 1020 160 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 1200 160 0 0 {name=N15 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1220 130 0 0 {name=l57 lab=q1_n}
C {lab_pin.sym} 1220 190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1180 160 0 0 {name=l59 lab=y1}
C {lab_pin.sym} 1220 160 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 1400 160 0 0 {name=N16 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1420 130 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 190 0 0 {name=l62 lab=x2_p0}
C {lab_pin.sym} 1380 160 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 1420 160 0 0 {name=l64 lab=vdd}
T {q2b = not q1} 1360 100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 320 0 0 {name=N17 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 20 290 0 0 {name=l65 lab=x2_p0}
C {lab_pin.sym} 20 350 0 0 {name=l66 lab=x2}
C {lab_pin.sym} -20 320 0 0 {name=l67 lab=ck}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 200 320 0 0 {name=N18 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 220 290 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 220 350 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 180 320 0 0 {name=l71 lab=q1}
C {lab_pin.sym} 220 320 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 400 320 0 0 {name=N19 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 420 290 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 420 350 0 0 {name=l74 lab=y2}
C {lab_pin.sym} 380 320 0 0 {name=l75 lab=ck}
C {lab_pin.sym} 420 320 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 600 320 0 0 {name=N20 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 620 290 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 620 350 0 0 {name=l78 lab=y2_n}
C {lab_pin.sym} 580 320 0 0 {name=l79 lab=x2}
C {lab_pin.sym} 620 320 0 0 {name=l80 lab=vss}
T {precharged while ck is low} 560 260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 320 0 0 {name=N21 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 290 0 0 {name=l81 lab=y2_n}
C {lab_pin.sym} 820 350 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 320 0 0 {name=l83 lab=ck}
C {lab_pin.sym} 820 320 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 1000 320 0 0 {name=N22 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1020 290 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 350 0 0 {name=l86 lab=q2b}
C {lab_pin.sym} 980 320 0 0 {name=l87 lab=y2}
C {lab_pin.sym} 1020 320 0 0 {name=l88 lab=vdd}
T {held while ck is low} 960 260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 320 0 0 {name=N23 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1220 290 0 0 {name=l89 lab=q2b}
C {lab_pin.sym} 1220 350 0 0 {name=l90 lab=q2b_n}
C {lab_pin.sym} 1180 320 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 1220 320 0 0 {name=l92 lab=vss}
C {sym/nfet.sym} 1400 320 0 0 {name=N24 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1420 290 0 0 {name=l93 lab=q2b_n}
C {lab_pin.sym} 1420 350 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1380 320 0 0 {name=l95 lab=y2}
C {lab_pin.sym} 1420 320 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 0 480 0 0 {name=N25 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 20 450 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l98 lab=x3_p0}
C {lab_pin.sym} -20 480 0 0 {name=l99 lab=q2b}
C {lab_pin.sym} 20 480 0 0 {name=l100 lab=vdd}
T {q3 = q2 and mc} -40 420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 480 0 0 {name=N26 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 220 450 0 0 {name=l101 lab=x3_p0}
C {lab_pin.sym} 220 510 0 0 {name=l102 lab=x3_p1}
C {lab_pin.sym} 180 480 0 0 {name=l103 lab=mcb}
C {lab_pin.sym} 220 480 0 0 {name=l104 lab=vdd}
C {sym/pfet.sym} 400 480 0 0 {name=N27 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 420 450 0 0 {name=l105 lab=x3_p1}
C {lab_pin.sym} 420 510 0 0 {name=l106 lab=x3}
C {lab_pin.sym} 380 480 0 0 {name=l107 lab=ck}
C {lab_pin.sym} 420 480 0 0 {name=l108 lab=vdd}
C {sym/nfet.sym} 600 480 0 0 {name=N28 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 620 450 0 0 {name=l109 lab=x3}
C {lab_pin.sym} 620 510 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 580 480 0 0 {name=l111 lab=q2b}
C {lab_pin.sym} 620 480 0 0 {name=l112 lab=vss}
C {sym/nfet.sym} 800 480 0 0 {name=N29 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 450 0 0 {name=l113 lab=x3}
C {lab_pin.sym} 820 510 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 780 480 0 0 {name=l115 lab=mcb}
C {lab_pin.sym} 820 480 0 0 {name=l116 lab=vss}
C {sym/pfet.sym} 1000 480 0 0 {name=N30 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1020 450 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 510 0 0 {name=l118 lab=y3}
C {lab_pin.sym} 980 480 0 0 {name=l119 lab=ck}
C {lab_pin.sym} 1020 480 0 0 {name=l120 lab=vdd}
C {sym/nfet.sym} 1200 480 0 0 {name=N31 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1220 450 0 0 {name=l121 lab=y3}
C {lab_pin.sym} 1220 510 0 0 {name=l122 lab=y3_n}
C {lab_pin.sym} 1180 480 0 0 {name=l123 lab=x3}
C {lab_pin.sym} 1220 480 0 0 {name=l124 lab=vss}
T {precharged while ck is low} 1160 420 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 480 0 0 {name=N32 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1420 450 0 0 {name=l125 lab=y3_n}
C {lab_pin.sym} 1420 510 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1380 480 0 0 {name=l127 lab=ck}
C {lab_pin.sym} 1420 480 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 0 640 0 0 {name=N33 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 20 610 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l130 lab=q3}
C {lab_pin.sym} -20 640 0 0 {name=l131 lab=y3}
C {lab_pin.sym} 20 640 0 0 {name=l132 lab=vdd}
T {held while ck is low} -40 580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 640 0 0 {name=N34 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 220 610 0 0 {name=l133 lab=q3}
C {lab_pin.sym} 220 670 0 0 {name=l134 lab=q3_n}
C {lab_pin.sym} 180 640 0 0 {name=l135 lab=ck}
C {lab_pin.sym} 220 640 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 400 640 0 0 {name=N35 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 420 610 0 0 {name=l137 lab=q3_n}
C {lab_pin.sym} 420 670 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l139 lab=y3}
C {lab_pin.sym} 420 640 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 600 640 0 0 {name=N36 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 620 610 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 620 670 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 580 640 0 0 {name=l143 lab=q2b}
C {lab_pin.sym} 620 640 0 0 {name=l144 lab=vdd}
T {restores q2 for the nor of q1} 560 580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 640 0 0 {name=N37 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 610 0 0 {name=l145 lab=q2}
C {lab_pin.sym} 820 670 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 780 640 0 0 {name=l147 lab=q2b}
C {lab_pin.sym} 820 640 0 0 {name=l148 lab=vss}
C {sym/pfet.sym} 1000 640 0 0 {name=N38 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1020 610 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1020 670 0 0 {name=l150 lab=mcb}
C {lab_pin.sym} 980 640 0 0 {name=l151 lab=mc}
C {lab_pin.sym} 1020 640 0 0 {name=l152 lab=vdd}
T {mc settles a whole output cycle ahead} 960 580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 640 0 0 {name=N39 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 610 0 0 {name=l153 lab=mcb}
C {lab_pin.sym} 1220 670 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1180 640 0 0 {name=l155 lab=mc}
C {lab_pin.sym} 1220 640 0 0 {name=l156 lab=vss}
C {sym/pfet.sym} 1400 640 0 0 {name=N40 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1420 610 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1420 670 0 0 {name=l158 lab=out}
C {lab_pin.sym} 1380 640 0 0 {name=l159 lab=q2}
C {lab_pin.sym} 1420 640 0 0 {name=l160 lab=vdd}
T {drives the counter clock buffer} 1360 580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 800 0 0 {name=N41 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 20 770 0 0 {name=l161 lab=out}
C {lab_pin.sym} 20 830 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l163 lab=q2}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=vss}
T {Divides by 5 while mc is high, else by 4. Only mc at the rising edge of out decides the next cycle.} 0 -400 0 0 0.3 0.3 {}
T {Flip-flops are TSPC: 2 fins slvt pass about 3 times the ring's top frequency at tt.} 0 -440 0 0 0.3 0.3 {}
C {sym/cap.sym} 0 1060 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 0 1030 0 0 {name=l165 lab=clkb}
C {lab_pin.sym} 0 1090 0 0 {name=l166 lab=vss}
C {sym/cap.sym} 200 1060 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 200 1030 0 0 {name=l167 lab=ck}
C {lab_pin.sym} 200 1090 0 0 {name=l168 lab=vss}
C {sym/cap.sym} 400 1060 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 400 1030 0 0 {name=l169 lab=x1_p0}
C {lab_pin.sym} 400 1090 0 0 {name=l170 lab=vss}
C {sym/cap.sym} 600 1060 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 600 1030 0 0 {name=l171 lab=q2}
C {lab_pin.sym} 600 1090 0 0 {name=l172 lab=vss}
C {sym/cap.sym} 800 1060 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 800 1030 0 0 {name=l173 lab=x1_p1}
C {lab_pin.sym} 800 1090 0 0 {name=l174 lab=vss}
C {sym/cap.sym} 1000 1060 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 1000 1030 0 0 {name=l175 lab=q3}
C {lab_pin.sym} 1000 1090 0 0 {name=l176 lab=vss}
C {sym/cap.sym} 1200 1060 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1030 0 0 {name=l177 lab=x1}
C {lab_pin.sym} 1200 1090 0 0 {name=l178 lab=vss}
C {sym/cap.sym} 1400 1060 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 1400 1030 0 0 {name=l179 lab=y1}
C {lab_pin.sym} 1400 1090 0 0 {name=l180 lab=vss}
C {sym/cap.sym} 0 1180 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 0 1150 0 0 {name=l181 lab=y1_n}
C {lab_pin.sym} 0 1210 0 0 {name=l182 lab=vss}
C {sym/cap.sym} 200 1180 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 200 1150 0 0 {name=l183 lab=q1}
C {lab_pin.sym} 200 1210 0 0 {name=l184 lab=vss}
C {sym/cap.sym} 400 1180 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 400 1150 0 0 {name=l185 lab=q1_n}
C {lab_pin.sym} 400 1210 0 0 {name=l186 lab=vss}
C {sym/cap.sym} 600 1180 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 600 1150 0 0 {name=l187 lab=x2_p0}
C {lab_pin.sym} 600 1210 0 0 {name=l188 lab=vss}
C {sym/cap.sym} 800 1180 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 800 1150 0 0 {name=l189 lab=x2}
C {lab_pin.sym} 800 1210 0 0 {name=l190 lab=vss}
C {sym/cap.sym} 1000 1180 0 0 {name=C14 value=\{wire_cap\}}
C {lab_pin.sym} 1000 1150 0 0 {name=l191 lab=y2}
C {lab_pin.sym} 1000 1210 0 0 {name=l192 lab=vss}
C {sym/cap.sym} 1200 1180 0 0 {name=C15 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1150 0 0 {name=l193 lab=y2_n}
C {lab_pin.sym} 1200 1210 0 0 {name=l194 lab=vss}
C {sym/cap.sym} 1400 1180 0 0 {name=C16 value=\{wire_cap\}}
C {lab_pin.sym} 1400 1150 0 0 {name=l195 lab=q2b}
C {lab_pin.sym} 1400 1210 0 0 {name=l196 lab=vss}
C {sym/cap.sym} 0 1300 0 0 {name=C17 value=\{wire_cap\}}
C {lab_pin.sym} 0 1270 0 0 {name=l197 lab=q2b_n}
C {lab_pin.sym} 0 1330 0 0 {name=l198 lab=vss}
C {sym/cap.sym} 200 1300 0 0 {name=C18 value=\{wire_cap\}}
C {lab_pin.sym} 200 1270 0 0 {name=l199 lab=x3_p0}
C {lab_pin.sym} 200 1330 0 0 {name=l200 lab=vss}
C {sym/cap.sym} 400 1300 0 0 {name=C19 value=\{wire_cap\}}
C {lab_pin.sym} 400 1270 0 0 {name=l201 lab=x3_p1}
C {lab_pin.sym} 400 1330 0 0 {name=l202 lab=vss}
C {sym/cap.sym} 600 1300 0 0 {name=C20 value=\{wire_cap\}}
C {lab_pin.sym} 600 1270 0 0 {name=l203 lab=mcb}
C {lab_pin.sym} 600 1330 0 0 {name=l204 lab=vss}
C {sym/cap.sym} 800 1300 0 0 {name=C21 value=\{wire_cap\}}
C {lab_pin.sym} 800 1270 0 0 {name=l205 lab=x3}
C {lab_pin.sym} 800 1330 0 0 {name=l206 lab=vss}
C {sym/cap.sym} 1000 1300 0 0 {name=C22 value=\{wire_cap\}}
C {lab_pin.sym} 1000 1270 0 0 {name=l207 lab=y3}
C {lab_pin.sym} 1000 1330 0 0 {name=l208 lab=vss}
C {sym/cap.sym} 1200 1300 0 0 {name=C23 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1270 0 0 {name=l209 lab=y3_n}
C {lab_pin.sym} 1200 1330 0 0 {name=l210 lab=vss}
C {sym/cap.sym} 1400 1300 0 0 {name=C24 value=\{wire_cap\}}
C {lab_pin.sym} 1400 1270 0 0 {name=l211 lab=q3_n}
C {lab_pin.sym} 1400 1330 0 0 {name=l212 lab=vss}
C {sym/cap.sym} 0 1420 0 0 {name=C25 value=\{wire_cap\}}
C {lab_pin.sym} 0 1390 0 0 {name=l213 lab=out}
C {lab_pin.sym} 0 1450 0 0 {name=l214 lab=vss}
