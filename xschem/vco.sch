v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=band3}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=band2}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=band1}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=band0}
C {opin.sym} -300 -160 0 0 {name=p9 lab=out}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=bias_fast}
C {sym/nfet.sym} 0 200 0 0 {name=Nvi model=nmos_lvt nfin=156 l=42n}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vbpr}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vis}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {lvt V-I branch, 156 fins, takes over toward the top of the window; the converter is 13x the first cut because its current noise, copied into every stage, set the ring's jitter} 40 180 0 0 0.2 0.2 {}
C {sym/res.sym} 260 200 0 0 {name=Rdeg value=\{1.23k*res_scale\}}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=vis}
C {lab_pin.sym} 260 230 0 0 {name=l6 lab=vss}
T {1.23k: each branch adds about 1/(1.23k) of transconductance} 280 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 200 0 0 {name=Nvib model=nmos_slvt nfin=156 l=42n}
C {lab_pin.sym} 540 170 0 0 {name=l7 lab=vbpr}
C {lab_pin.sym} 500 200 0 0 {name=l8 lab=vctrl}
C {lab_pin.sym} 540 230 0 0 {name=l9 lab=visb}
C {lab_pin.sym} 540 200 0 0 {name=l10 lab=vss}
T {slvt V-I branch, 156 fins, carries the gain at the low end} 560 180 0 0 0.2 0.2 {}
C {sym/res.sym} 780 200 0 0 {name=Rdegb value=\{1.23k*res_scale\}}
C {lab_pin.sym} 780 170 0 0 {name=l11 lab=visb}
C {lab_pin.sym} 780 230 0 0 {name=l12 lab=vss}
T {1.23k, as Rdeg} 800 190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 200 0 0 {name=Nfix0 model=nmos_slvt nfin=26 l=42n}
C {lab_pin.sym} 1060 170 0 0 {name=l13 lab=vbpr}
C {lab_pin.sym} 1020 200 0 0 {name=l14 lab=vbnf}
C {lab_pin.sym} 1060 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l16 lab=vss}
T {slvt copies of vbnf, about 0.7 mA in all, rise 16% from -40 to 105 C} 1080 180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 200 0 0 {name=Nfix1 model=nmos_slvt nfin=26 l=42n}
C {lab_pin.sym} 1320 170 0 0 {name=l17 lab=vbpr}
C {lab_pin.sym} 1280 200 0 0 {name=l18 lab=vbnf}
C {lab_pin.sym} 1320 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 1560 200 0 0 {name=Nfix2 model=nmos_slvt nfin=26 l=42n}
C {lab_pin.sym} 1580 170 0 0 {name=l21 lab=vbpr}
C {lab_pin.sym} 1540 200 0 0 {name=l22 lab=vbnf}
C {lab_pin.sym} 1580 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 1820 200 0 0 {name=Nfix3 model=nmos_slvt nfin=26 l=42n}
C {lab_pin.sym} 1840 170 0 0 {name=l25 lab=vbpr}
C {lab_pin.sym} 1800 200 0 0 {name=l26 lab=vbnf}
C {lab_pin.sym} 1840 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 0 420 0 0 {name=Nfix4 model=nmos_slvt nfin=13 l=42n}
C {lab_pin.sym} 20 390 0 0 {name=l29 lab=vbpr}
C {lab_pin.sym} -20 420 0 0 {name=l30 lab=vbnf}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 260 420 0 0 {name=Nsub model=nmos_lvt nfin=104 l=42n}
C {lab_pin.sym} 280 390 0 0 {name=l33 lab=vsub}
C {lab_pin.sym} 240 420 0 0 {name=l34 lab=vbnf}
C {lab_pin.sym} 280 450 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l36 lab=vss}
T {lvt copy of vbnf, about 0.26 mA, rises 68% and is taken back out through Nsubd and Nsubm} 300 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 420 0 0 {name=Nsubd model=pmos_lvt nfin=52 l=42n}
C {lab_pin.sym} 540 390 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 500 420 0 0 {name=l38 lab=vsub}
C {lab_pin.sym} 540 450 0 0 {name=l39 lab=vsub}
C {lab_pin.sym} 540 420 0 0 {name=l40 lab=vdd}
T {52 fins, mirror of the subtracted current} 560 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 420 0 0 {name=Nsubm model=pmos_lvt nfin=52 l=42n}
C {lab_pin.sym} 800 390 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 760 420 0 0 {name=l42 lab=vsub}
C {lab_pin.sym} 800 450 0 0 {name=l43 lab=vbpr}
C {lab_pin.sym} 800 420 0 0 {name=l44 lab=vdd}
T {returns it into vbpr, so the fixed current is nearly flat in temperature} 820 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 420 0 0 {name=Npd model=pmos_lvt nfin=156 l=42n}
C {lab_pin.sym} 1060 390 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 420 0 0 {name=l46 lab=vbpr}
C {lab_pin.sym} 1060 450 0 0 {name=l47 lab=vbpr}
C {lab_pin.sym} 1060 420 0 0 {name=l48 lab=vdd}
T {156 fins against 144 in each starving device: every stage carries 12/13 of the converter current} 1080 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 420 0 0 {name=Npm model=pmos_lvt nfin=156 l=42n}
C {lab_pin.sym} 1320 390 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 420 0 0 {name=l50 lab=vbpr}
C {lab_pin.sym} 1320 450 0 0 {name=l51 lab=vbnr}
C {lab_pin.sym} 1320 420 0 0 {name=l52 lab=vdd}
T {copies vbpr to the n-side diode} 1340 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 420 0 0 {name=Nnd model=nmos_lvt nfin=156 l=42n}
C {lab_pin.sym} 1580 390 0 0 {name=l53 lab=vbnr}
C {lab_pin.sym} 1540 420 0 0 {name=l54 lab=vbnr}
C {lab_pin.sym} 1580 450 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l56 lab=vss}
T {n-side diode, same ratio} 1600 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 420 0 0 {name=Nps1 model=pmos_lvt nfin=144 l=42n}
C {lab_pin.sym} 1840 390 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1800 420 0 0 {name=l58 lab=vbpr}
C {lab_pin.sym} 1840 450 0 0 {name=l59 lab=ps1}
C {lab_pin.sym} 1840 420 0 0 {name=l60 lab=vdd}
T {144 fins: starving device, 12/13 of the diode} 1860 400 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 640 0 0 {name=Npi1 model=pmos_lvt nfin=128 l=42n}
C {lab_pin.sym} 20 610 0 0 {name=l61 lab=ps1}
C {lab_pin.sym} -20 640 0 0 {name=l62 lab=r3}
C {lab_pin.sym} 20 670 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 20 640 0 0 {name=l64 lab=vdd}
T {128 fins at twice minimum length: strong against its load, so the current sets the delay at every temperature; the stages are 2x the first cut for their own noise} 40 620 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 640 0 0 {name=Nni1 model=nmos_lvt nfin=128 l=42n}
C {lab_pin.sym} 280 610 0 0 {name=l65 lab=r1}
C {lab_pin.sym} 240 640 0 0 {name=l66 lab=r3}
C {lab_pin.sym} 280 670 0 0 {name=l67 lab=ns1}
C {lab_pin.sym} 280 640 0 0 {name=l68 lab=vss}
T {128 fins at twice minimum length} 300 620 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 640 0 0 {name=Nns1 model=nmos_lvt nfin=144 l=42n}
C {lab_pin.sym} 540 610 0 0 {name=l69 lab=ns1}
C {lab_pin.sym} 500 640 0 0 {name=l70 lab=vbnr}
C {lab_pin.sym} 540 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l72 lab=vss}
T {144 fins: starving device, 12/13 of the diode} 560 620 0 0 0.2 0.2 {}
C {sym/cap.sym} 780 640 0 0 {name=Cb10 value=\{3.02f*cap_scale\}}
C {lab_pin.sym} 780 610 0 0 {name=l73 lab=r1}
C {lab_pin.sym} 780 670 0 0 {name=l74 lab=x10}
T {graded cells 3.02/5.93/11.97/24.34 fF, 1.9x the first cut while the stages are 2x, because the 0.15 fF wire on each switch node stays the same; this keeps the band steps of the first cut} 800 630 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 640 0 0 {name=Nsw10 model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1060 610 0 0 {name=l75 lab=x10}
C {lab_pin.sym} 1020 640 0 0 {name=l76 lab=band0}
C {lab_pin.sym} 1060 670 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1060 640 0 0 {name=l78 lab=vss}
T {switch fins scale with their cell, Ron*C far below a stage delay} 1080 620 0 0 0.2 0.2 {}
C {sym/cap.sym} 1300 640 0 0 {name=Cb11 value=\{5.93f*cap_scale\}}
C {lab_pin.sym} 1300 610 0 0 {name=l79 lab=r1}
C {lab_pin.sym} 1300 670 0 0 {name=l80 lab=x11}
C {sym/nfet.sym} 1560 640 0 0 {name=Nsw11 model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1580 610 0 0 {name=l81 lab=x11}
C {lab_pin.sym} 1540 640 0 0 {name=l82 lab=band1}
C {lab_pin.sym} 1580 670 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1580 640 0 0 {name=l84 lab=vss}
C {sym/cap.sym} 1820 640 0 0 {name=Cb12 value=\{11.97f*cap_scale\}}
C {lab_pin.sym} 1820 610 0 0 {name=l85 lab=r1}
C {lab_pin.sym} 1820 670 0 0 {name=l86 lab=x12}
C {sym/nfet.sym} 0 860 0 0 {name=Nsw12 model=nmos_lvt nfin=48 l=21n}
C {lab_pin.sym} 20 830 0 0 {name=l87 lab=x12}
C {lab_pin.sym} -20 860 0 0 {name=l88 lab=band2}
C {lab_pin.sym} 20 890 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=l90 lab=vss}
C {sym/cap.sym} 260 860 0 0 {name=Cb13 value=\{24.34f*cap_scale\}}
C {lab_pin.sym} 260 830 0 0 {name=l91 lab=r1}
C {lab_pin.sym} 260 890 0 0 {name=l92 lab=x13}
C {sym/nfet.sym} 520 860 0 0 {name=Nsw13 model=nmos_lvt nfin=96 l=21n}
C {lab_pin.sym} 540 830 0 0 {name=l93 lab=x13}
C {lab_pin.sym} 500 860 0 0 {name=l94 lab=band3}
C {lab_pin.sym} 540 890 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 540 860 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 780 860 0 0 {name=Nbp1 model=pmos_lvt nfin=164 l=21n}
C {lab_pin.sym} 800 830 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 760 860 0 0 {name=l98 lab=r1}
C {lab_pin.sym} 800 890 0 0 {name=l99 lab=b1}
C {lab_pin.sym} 800 860 0 0 {name=l100 lab=vdd}
T {dummy buffer on every stage keeps the loads equal, its gate load sets band 0} 820 840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 860 0 0 {name=Nbn1 model=nmos_lvt nfin=164 l=21n}
C {lab_pin.sym} 1060 830 0 0 {name=l101 lab=b1}
C {lab_pin.sym} 1020 860 0 0 {name=l102 lab=r1}
C {lab_pin.sym} 1060 890 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1060 860 0 0 {name=l104 lab=vss}
C {sym/pfet.sym} 1300 860 0 0 {name=Nps2 model=pmos_lvt nfin=144 l=42n}
C {lab_pin.sym} 1320 830 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1280 860 0 0 {name=l106 lab=vbpr}
C {lab_pin.sym} 1320 890 0 0 {name=l107 lab=ps2}
C {lab_pin.sym} 1320 860 0 0 {name=l108 lab=vdd}
C {sym/pfet.sym} 1560 860 0 0 {name=Npi2 model=pmos_lvt nfin=128 l=42n}
C {lab_pin.sym} 1580 830 0 0 {name=l109 lab=ps2}
C {lab_pin.sym} 1540 860 0 0 {name=l110 lab=r1}
C {lab_pin.sym} 1580 890 0 0 {name=l111 lab=r2}
C {lab_pin.sym} 1580 860 0 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 1820 860 0 0 {name=Nni2 model=nmos_lvt nfin=128 l=42n}
C {lab_pin.sym} 1840 830 0 0 {name=l113 lab=r2}
C {lab_pin.sym} 1800 860 0 0 {name=l114 lab=r1}
C {lab_pin.sym} 1840 890 0 0 {name=l115 lab=ns2}
C {lab_pin.sym} 1840 860 0 0 {name=l116 lab=vss}
C {sym/nfet.sym} 0 1080 0 0 {name=Nns2 model=nmos_lvt nfin=144 l=42n}
C {lab_pin.sym} 20 1050 0 0 {name=l117 lab=ns2}
C {lab_pin.sym} -20 1080 0 0 {name=l118 lab=vbnr}
C {lab_pin.sym} 20 1110 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l120 lab=vss}
C {sym/cap.sym} 260 1080 0 0 {name=Cb20 value=\{3.02f*cap_scale\}}
C {lab_pin.sym} 260 1050 0 0 {name=l121 lab=r2}
C {lab_pin.sym} 260 1110 0 0 {name=l122 lab=x20}
C {sym/nfet.sym} 520 1080 0 0 {name=Nsw20 model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 540 1050 0 0 {name=l123 lab=x20}
C {lab_pin.sym} 500 1080 0 0 {name=l124 lab=band0}
C {lab_pin.sym} 540 1110 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 540 1080 0 0 {name=l126 lab=vss}
C {sym/cap.sym} 780 1080 0 0 {name=Cb21 value=\{5.93f*cap_scale\}}
C {lab_pin.sym} 780 1050 0 0 {name=l127 lab=r2}
C {lab_pin.sym} 780 1110 0 0 {name=l128 lab=x21}
C {sym/nfet.sym} 1040 1080 0 0 {name=Nsw21 model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1060 1050 0 0 {name=l129 lab=x21}
C {lab_pin.sym} 1020 1080 0 0 {name=l130 lab=band1}
C {lab_pin.sym} 1060 1110 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1060 1080 0 0 {name=l132 lab=vss}
C {sym/cap.sym} 1300 1080 0 0 {name=Cb22 value=\{11.97f*cap_scale\}}
C {lab_pin.sym} 1300 1050 0 0 {name=l133 lab=r2}
C {lab_pin.sym} 1300 1110 0 0 {name=l134 lab=x22}
C {sym/nfet.sym} 1560 1080 0 0 {name=Nsw22 model=nmos_lvt nfin=48 l=21n}
C {lab_pin.sym} 1580 1050 0 0 {name=l135 lab=x22}
C {lab_pin.sym} 1540 1080 0 0 {name=l136 lab=band2}
C {lab_pin.sym} 1580 1110 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1580 1080 0 0 {name=l138 lab=vss}
C {sym/cap.sym} 1820 1080 0 0 {name=Cb23 value=\{24.34f*cap_scale\}}
C {lab_pin.sym} 1820 1050 0 0 {name=l139 lab=r2}
C {lab_pin.sym} 1820 1110 0 0 {name=l140 lab=x23}
C {sym/nfet.sym} 0 1300 0 0 {name=Nsw23 model=nmos_lvt nfin=96 l=21n}
C {lab_pin.sym} 20 1270 0 0 {name=l141 lab=x23}
C {lab_pin.sym} -20 1300 0 0 {name=l142 lab=band3}
C {lab_pin.sym} 20 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l144 lab=vss}
C {sym/pfet.sym} 260 1300 0 0 {name=Nbp2 model=pmos_lvt nfin=164 l=21n}
C {lab_pin.sym} 280 1270 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 240 1300 0 0 {name=l146 lab=r2}
C {lab_pin.sym} 280 1330 0 0 {name=l147 lab=b2}
C {lab_pin.sym} 280 1300 0 0 {name=l148 lab=vdd}
C {sym/nfet.sym} 520 1300 0 0 {name=Nbn2 model=nmos_lvt nfin=164 l=21n}
C {lab_pin.sym} 540 1270 0 0 {name=l149 lab=b2}
C {lab_pin.sym} 500 1300 0 0 {name=l150 lab=r2}
C {lab_pin.sym} 540 1330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1300 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 780 1300 0 0 {name=Nps3 model=pmos_lvt nfin=144 l=42n}
C {lab_pin.sym} 800 1270 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 760 1300 0 0 {name=l154 lab=vbpr}
C {lab_pin.sym} 800 1330 0 0 {name=l155 lab=ps3}
C {lab_pin.sym} 800 1300 0 0 {name=l156 lab=vdd}
C {sym/pfet.sym} 1040 1300 0 0 {name=Npi3 model=pmos_lvt nfin=128 l=42n}
C {lab_pin.sym} 1060 1270 0 0 {name=l157 lab=ps3}
C {lab_pin.sym} 1020 1300 0 0 {name=l158 lab=r2}
C {lab_pin.sym} 1060 1330 0 0 {name=l159 lab=r3}
C {lab_pin.sym} 1060 1300 0 0 {name=l160 lab=vdd}
C {sym/nfet.sym} 1300 1300 0 0 {name=Nni3 model=nmos_lvt nfin=128 l=42n}
C {lab_pin.sym} 1320 1270 0 0 {name=l161 lab=r3}
C {lab_pin.sym} 1280 1300 0 0 {name=l162 lab=r2}
C {lab_pin.sym} 1320 1330 0 0 {name=l163 lab=ns3}
C {lab_pin.sym} 1320 1300 0 0 {name=l164 lab=vss}
C {sym/nfet.sym} 1560 1300 0 0 {name=Nns3 model=nmos_lvt nfin=144 l=42n}
C {lab_pin.sym} 1580 1270 0 0 {name=l165 lab=ns3}
C {lab_pin.sym} 1540 1300 0 0 {name=l166 lab=vbnr}
C {lab_pin.sym} 1580 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1580 1300 0 0 {name=l168 lab=vss}
C {sym/cap.sym} 1820 1300 0 0 {name=Cb30 value=\{3.02f*cap_scale\}}
C {lab_pin.sym} 1820 1270 0 0 {name=l169 lab=r3}
C {lab_pin.sym} 1820 1330 0 0 {name=l170 lab=x30}
C {sym/nfet.sym} 0 1520 0 0 {name=Nsw30 model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 20 1490 0 0 {name=l171 lab=x30}
C {lab_pin.sym} -20 1520 0 0 {name=l172 lab=band0}
C {lab_pin.sym} 20 1550 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 20 1520 0 0 {name=l174 lab=vss}
C {sym/cap.sym} 260 1520 0 0 {name=Cb31 value=\{5.93f*cap_scale\}}
C {lab_pin.sym} 260 1490 0 0 {name=l175 lab=r3}
C {lab_pin.sym} 260 1550 0 0 {name=l176 lab=x31}
C {sym/nfet.sym} 520 1520 0 0 {name=Nsw31 model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 540 1490 0 0 {name=l177 lab=x31}
C {lab_pin.sym} 500 1520 0 0 {name=l178 lab=band1}
C {lab_pin.sym} 540 1550 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 540 1520 0 0 {name=l180 lab=vss}
C {sym/cap.sym} 780 1520 0 0 {name=Cb32 value=\{11.97f*cap_scale\}}
C {lab_pin.sym} 780 1490 0 0 {name=l181 lab=r3}
C {lab_pin.sym} 780 1550 0 0 {name=l182 lab=x32}
C {sym/nfet.sym} 1040 1520 0 0 {name=Nsw32 model=nmos_lvt nfin=48 l=21n}
C {lab_pin.sym} 1060 1490 0 0 {name=l183 lab=x32}
C {lab_pin.sym} 1020 1520 0 0 {name=l184 lab=band2}
C {lab_pin.sym} 1060 1550 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1060 1520 0 0 {name=l186 lab=vss}
C {sym/cap.sym} 1300 1520 0 0 {name=Cb33 value=\{24.34f*cap_scale\}}
C {lab_pin.sym} 1300 1490 0 0 {name=l187 lab=r3}
C {lab_pin.sym} 1300 1550 0 0 {name=l188 lab=x33}
C {sym/nfet.sym} 1560 1520 0 0 {name=Nsw33 model=nmos_lvt nfin=96 l=21n}
C {lab_pin.sym} 1580 1490 0 0 {name=l189 lab=x33}
C {lab_pin.sym} 1540 1520 0 0 {name=l190 lab=band3}
C {lab_pin.sym} 1580 1550 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1580 1520 0 0 {name=l192 lab=vss}
C {sym/pfet.sym} 1820 1520 0 0 {name=Nbp3 model=pmos_lvt nfin=164 l=21n}
C {lab_pin.sym} 1840 1490 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1800 1520 0 0 {name=l194 lab=r3}
C {lab_pin.sym} 1840 1550 0 0 {name=l195 lab=b3}
C {lab_pin.sym} 1840 1520 0 0 {name=l196 lab=vdd}
C {sym/nfet.sym} 0 1740 0 0 {name=Nbn3 model=nmos_lvt nfin=164 l=21n}
C {lab_pin.sym} 20 1710 0 0 {name=l197 lab=b3}
C {lab_pin.sym} -20 1740 0 0 {name=l198 lab=r3}
C {lab_pin.sym} 20 1770 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 20 1740 0 0 {name=l200 lab=vss}
C {sym/pfet.sym} 260 1740 0 0 {name=Nop model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 280 1710 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 240 1740 0 0 {name=l202 lab=b1}
C {lab_pin.sym} 280 1770 0 0 {name=l203 lab=out}
C {lab_pin.sym} 280 1740 0 0 {name=l204 lab=vdd}
T {drives the prescaler clock input and the output buffer} 300 1720 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 1740 0 0 {name=Non model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 540 1710 0 0 {name=l205 lab=out}
C {lab_pin.sym} 500 1740 0 0 {name=l206 lab=b1}
C {lab_pin.sym} 540 1770 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 540 1740 0 0 {name=l208 lab=vss}
C {sym/cap.sym} 780 1740 0 0 {name=Cw1 value=\{wire_cap\}}
C {lab_pin.sym} 780 1710 0 0 {name=l209 lab=vbpr}
C {lab_pin.sym} 780 1770 0 0 {name=l210 lab=vss}
C {sym/cap.sym} 1040 1740 0 0 {name=Cw2 value=\{wire_cap\}}
C {lab_pin.sym} 1040 1710 0 0 {name=l211 lab=vbnr}
C {lab_pin.sym} 1040 1770 0 0 {name=l212 lab=vss}
C {sym/cap.sym} 1300 1740 0 0 {name=Cw3 value=\{wire_cap\}}
C {lab_pin.sym} 1300 1710 0 0 {name=l213 lab=vis}
C {lab_pin.sym} 1300 1770 0 0 {name=l214 lab=vss}
C {sym/cap.sym} 1560 1740 0 0 {name=Cw4 value=\{wire_cap\}}
C {lab_pin.sym} 1560 1710 0 0 {name=l215 lab=vsub}
C {lab_pin.sym} 1560 1770 0 0 {name=l216 lab=vss}
C {sym/cap.sym} 1820 1740 0 0 {name=Cw5 value=\{wire_cap\}}
C {lab_pin.sym} 1820 1710 0 0 {name=l217 lab=visb}
C {lab_pin.sym} 1820 1770 0 0 {name=l218 lab=vss}
C {sym/cap.sym} 0 1960 0 0 {name=Cw6 value=\{wire_cap\}}
C {lab_pin.sym} 0 1930 0 0 {name=l219 lab=x10}
C {lab_pin.sym} 0 1990 0 0 {name=l220 lab=vss}
C {sym/cap.sym} 260 1960 0 0 {name=Cw7 value=\{wire_cap\}}
C {lab_pin.sym} 260 1930 0 0 {name=l221 lab=x11}
C {lab_pin.sym} 260 1990 0 0 {name=l222 lab=vss}
C {sym/cap.sym} 520 1960 0 0 {name=Cw8 value=\{wire_cap\}}
C {lab_pin.sym} 520 1930 0 0 {name=l223 lab=x12}
C {lab_pin.sym} 520 1990 0 0 {name=l224 lab=vss}
C {sym/cap.sym} 780 1960 0 0 {name=Cw9 value=\{wire_cap\}}
C {lab_pin.sym} 780 1930 0 0 {name=l225 lab=x13}
C {lab_pin.sym} 780 1990 0 0 {name=l226 lab=vss}
C {sym/cap.sym} 1040 1960 0 0 {name=Cw10 value=\{wire_cap\}}
C {lab_pin.sym} 1040 1930 0 0 {name=l227 lab=r1}
C {lab_pin.sym} 1040 1990 0 0 {name=l228 lab=vss}
C {sym/cap.sym} 1300 1960 0 0 {name=Cw11 value=\{wire_cap\}}
C {lab_pin.sym} 1300 1930 0 0 {name=l229 lab=ps1}
C {lab_pin.sym} 1300 1990 0 0 {name=l230 lab=vss}
C {sym/cap.sym} 1560 1960 0 0 {name=Cw12 value=\{wire_cap\}}
C {lab_pin.sym} 1560 1930 0 0 {name=l231 lab=ns1}
C {lab_pin.sym} 1560 1990 0 0 {name=l232 lab=vss}
C {sym/cap.sym} 1820 1960 0 0 {name=Cw13 value=\{wire_cap\}}
C {lab_pin.sym} 1820 1930 0 0 {name=l233 lab=b1}
C {lab_pin.sym} 1820 1990 0 0 {name=l234 lab=vss}
C {sym/cap.sym} 0 2180 0 0 {name=Cw14 value=\{wire_cap\}}
C {lab_pin.sym} 0 2150 0 0 {name=l235 lab=x20}
C {lab_pin.sym} 0 2210 0 0 {name=l236 lab=vss}
C {sym/cap.sym} 260 2180 0 0 {name=Cw15 value=\{wire_cap\}}
C {lab_pin.sym} 260 2150 0 0 {name=l237 lab=x21}
C {lab_pin.sym} 260 2210 0 0 {name=l238 lab=vss}
C {sym/cap.sym} 520 2180 0 0 {name=Cw16 value=\{wire_cap\}}
C {lab_pin.sym} 520 2150 0 0 {name=l239 lab=x22}
C {lab_pin.sym} 520 2210 0 0 {name=l240 lab=vss}
C {sym/cap.sym} 780 2180 0 0 {name=Cw17 value=\{wire_cap\}}
C {lab_pin.sym} 780 2150 0 0 {name=l241 lab=x23}
C {lab_pin.sym} 780 2210 0 0 {name=l242 lab=vss}
C {sym/cap.sym} 1040 2180 0 0 {name=Cw18 value=\{wire_cap\}}
C {lab_pin.sym} 1040 2150 0 0 {name=l243 lab=r2}
C {lab_pin.sym} 1040 2210 0 0 {name=l244 lab=vss}
C {sym/cap.sym} 1300 2180 0 0 {name=Cw19 value=\{wire_cap\}}
C {lab_pin.sym} 1300 2150 0 0 {name=l245 lab=ps2}
C {lab_pin.sym} 1300 2210 0 0 {name=l246 lab=vss}
C {sym/cap.sym} 1560 2180 0 0 {name=Cw20 value=\{wire_cap\}}
C {lab_pin.sym} 1560 2150 0 0 {name=l247 lab=ns2}
C {lab_pin.sym} 1560 2210 0 0 {name=l248 lab=vss}
C {sym/cap.sym} 1820 2180 0 0 {name=Cw21 value=\{wire_cap\}}
C {lab_pin.sym} 1820 2150 0 0 {name=l249 lab=b2}
C {lab_pin.sym} 1820 2210 0 0 {name=l250 lab=vss}
C {sym/cap.sym} 0 2400 0 0 {name=Cw22 value=\{wire_cap\}}
C {lab_pin.sym} 0 2370 0 0 {name=l251 lab=x30}
C {lab_pin.sym} 0 2430 0 0 {name=l252 lab=vss}
C {sym/cap.sym} 260 2400 0 0 {name=Cw23 value=\{wire_cap\}}
C {lab_pin.sym} 260 2370 0 0 {name=l253 lab=x31}
C {lab_pin.sym} 260 2430 0 0 {name=l254 lab=vss}
C {sym/cap.sym} 520 2400 0 0 {name=Cw24 value=\{wire_cap\}}
C {lab_pin.sym} 520 2370 0 0 {name=l255 lab=x32}
C {lab_pin.sym} 520 2430 0 0 {name=l256 lab=vss}
C {sym/cap.sym} 780 2400 0 0 {name=Cw25 value=\{wire_cap\}}
C {lab_pin.sym} 780 2370 0 0 {name=l257 lab=x33}
C {lab_pin.sym} 780 2430 0 0 {name=l258 lab=vss}
C {sym/cap.sym} 1040 2400 0 0 {name=Cw26 value=\{wire_cap\}}
C {lab_pin.sym} 1040 2370 0 0 {name=l259 lab=r3}
C {lab_pin.sym} 1040 2430 0 0 {name=l260 lab=vss}
C {sym/cap.sym} 1300 2400 0 0 {name=Cw27 value=\{wire_cap\}}
C {lab_pin.sym} 1300 2370 0 0 {name=l261 lab=ps3}
C {lab_pin.sym} 1300 2430 0 0 {name=l262 lab=vss}
C {sym/cap.sym} 1560 2400 0 0 {name=Cw28 value=\{wire_cap\}}
C {lab_pin.sym} 1560 2370 0 0 {name=l263 lab=ns3}
C {lab_pin.sym} 1560 2430 0 0 {name=l264 lab=vss}
C {sym/cap.sym} 1820 2400 0 0 {name=Cw29 value=\{wire_cap\}}
C {lab_pin.sym} 1820 2370 0 0 {name=l265 lab=b3}
C {lab_pin.sym} 1820 2430 0 0 {name=l266 lab=vss}
C {sym/cap.sym} 0 2620 0 0 {name=Cw30 value=\{wire_cap\}}
C {lab_pin.sym} 0 2590 0 0 {name=l267 lab=out}
C {lab_pin.sym} 0 2650 0 0 {name=l268 lab=vss}
C {sym/res.sym} 260 2620 0 0 {name=Rvbn value=\{2.56meg*res_scale\}}
C {lab_pin.sym} 260 2590 0 0 {name=l269 lab=vbn}
C {lab_pin.sym} 260 2650 0 0 {name=l270 lab=vbnf}
T {2.56M with Cvbn: a 31 kHz low-pass on vbn, so the bias cell's noise is cut before the 13x fixed current copies it into every stage. Rvbn is this large because its own noise above the corner falls as 1/(R C^2), and Cvbn must stay small} 280 2610 0 0 0.2 0.2 {}
C {sym/cap.sym} 520 2620 0 0 {name=Cvbn value=\{2p*cap_scale\}}
C {lab_pin.sym} 520 2590 0 0 {name=l271 lab=vbnf}
C {lab_pin.sym} 520 2650 0 0 {name=l272 lab=vss}
T {2 pF: bias_fast charges it through the bias's vbn diode, about 36 ns with the bias's own 1 pF} 540 2670 0 0 0.2 0.2 {}
C {sym/cap.sym} 780 2620 0 0 {name=Cw31 value=\{wire_cap\}}
C {lab_pin.sym} 780 2590 0 0 {name=l273 lab=vbnf}
C {lab_pin.sym} 780 2650 0 0 {name=l274 lab=vss}
C {sym/nfet.sym} 1040 2620 0 0 {name=Nfast model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 1060 2590 0 0 {name=l275 lab=vbn}
C {lab_pin.sym} 1020 2620 0 0 {name=l276 lab=bias_fast}
C {lab_pin.sym} 1060 2650 0 0 {name=l277 lab=vbnf}
C {lab_pin.sym} 1060 2620 0 0 {name=l278 lab=vss}
T {slvt, 16 fins: 0.7 to 0.8k on at ss and 0.665 V, far below the 11k of the bias's vbn diode, and 2.5G or more off} 1080 2600 0 0 0.2 0.2 {}
