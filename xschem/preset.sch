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
C {ipin.sym} -200 -120 0 0 {name=p7 lab=vctrl_en}
C {sym/pfet.sym} 0 200 0 0 {name=Ne1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=preset_en}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 200 0 0 {name=Ne2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 420 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=preset_en}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 800 200 0 0 {name=Ne3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l10 lab=venb}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=vctrl_en}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 1200 200 0 0 {name=Ne4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=venb}
C {lab_pin.sym} 1220 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l15 lab=vctrl_en}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 1600 200 0 0 {name=Nb1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l18 lab=nbr}
C {lab_pin.sym} 1580 200 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vdd}
T {buffer powered only while preset_en is high} 1640 140 0 0 0.2 0.2 {}
C {sym/res.sym} 2000 200 0 0 {name=Rb value=\{50k*res_scale\}}
C {lab_pin.sym} 2000 170 0 0 {name=l21 lab=nbr}
C {lab_pin.sym} 2000 230 0 0 {name=l22 lab=nb}
T {about 8 uA from the supply: the buffer must settle within 0.2 us at ss} 2040 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 500 0 0 {name=Nb2 model=nmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 20 530 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=vss}
C {sym/nfet.sym} 400 500 0 0 {name=Nb3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 420 470 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 420 530 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 420 500 0 0 {name=l30 lab=vss}
C {sym/nfet.sym} 800 500 0 0 {name=Nb4 model=nmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 820 470 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 820 530 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 500 0 0 {name=l34 lab=vss}
C {sym/pfet.sym} 1200 500 0 0 {name=Nb5 model=pmos_lvt nfin=2 l=84n}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1180 500 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1220 500 0 0 {name=l38 lab=vdd}
C {sym/nfet.sym} 1600 500 0 0 {name=Nn0 model=nmos_lvt nfin=8 l=84n}
C {lab_pin.sym} 1620 470 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 1620 530 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 1620 500 0 0 {name=l42 lab=vss}
T {5 uA tail} 1640 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 500 0 0 {name=Nn1 model=nmos_slvt nfin=8 l=84n}
C {lab_pin.sym} 2020 470 0 0 {name=l43 lab=an}
C {lab_pin.sym} 2020 530 0 0 {name=l44 lab=tn}
C {lab_pin.sym} 1980 500 0 0 {name=l45 lab=vint}
C {lab_pin.sym} 2020 500 0 0 {name=l46 lab=vss}
T {slvt pairs: the n pair covers the upper taps, the p pair the lower} 2040 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 800 0 0 {name=Nn2 model=nmos_slvt nfin=8 l=84n}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=o1}
C {lab_pin.sym} 20 830 0 0 {name=l48 lab=tn}
C {lab_pin.sym} -20 800 0 0 {name=l49 lab=vref}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vss}
C {sym/pfet.sym} 400 800 0 0 {name=Nn3 model=pmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 420 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l52 lab=an}
C {lab_pin.sym} 380 800 0 0 {name=l53 lab=an}
C {lab_pin.sym} 420 800 0 0 {name=l54 lab=vdd}
C {sym/pfet.sym} 800 800 0 0 {name=Nn4 model=pmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 820 770 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 830 0 0 {name=l56 lab=o1}
C {lab_pin.sym} 780 800 0 0 {name=l57 lab=an}
C {lab_pin.sym} 820 800 0 0 {name=l58 lab=vdd}
C {sym/pfet.sym} 1200 800 0 0 {name=Np0 model=pmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 1220 770 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l60 lab=tp}
C {lab_pin.sym} 1180 800 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 1220 800 0 0 {name=l62 lab=vdd}
T {5 uA tail} 1240 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 800 0 0 {name=Np1 model=pmos_slvt nfin=8 l=84n}
C {lab_pin.sym} 1620 770 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 1620 830 0 0 {name=l64 lab=ap}
C {lab_pin.sym} 1580 800 0 0 {name=l65 lab=vint}
C {lab_pin.sym} 1620 800 0 0 {name=l66 lab=vdd}
C {sym/pfet.sym} 2000 800 0 0 {name=Np2 model=pmos_slvt nfin=8 l=84n}
C {lab_pin.sym} 2020 770 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 2020 830 0 0 {name=l68 lab=o1}
C {lab_pin.sym} 1980 800 0 0 {name=l69 lab=vref}
C {lab_pin.sym} 2020 800 0 0 {name=l70 lab=vdd}
C {sym/nfet.sym} 0 1100 0 0 {name=Np3 model=nmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 20 1070 0 0 {name=l71 lab=ap}
C {lab_pin.sym} 20 1130 0 0 {name=l72 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l73 lab=ap}
C {lab_pin.sym} 20 1100 0 0 {name=l74 lab=vss}
C {sym/nfet.sym} 400 1100 0 0 {name=Np4 model=nmos_lvt nfin=4 l=84n}
C {lab_pin.sym} 420 1070 0 0 {name=l75 lab=o1}
C {lab_pin.sym} 420 1130 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 420 1100 0 0 {name=l78 lab=vss}
C {sym/nfet.sym} 800 1100 0 0 {name=No1 model=nmos_lvt nfin=48 l=42n}
C {lab_pin.sym} 820 1070 0 0 {name=l79 lab=bo}
C {lab_pin.sym} 820 1130 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 780 1100 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 820 1100 0 0 {name=l82 lab=vss}
T {sinks the forced pump current, 30 uA at the top code} 840 1040 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1100 0 0 {name=No2 model=pmos_lvt nfin=96 l=84n}
C {lab_pin.sym} 1220 1070 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 1130 0 0 {name=l84 lab=bo}
C {lab_pin.sym} 1180 1100 0 0 {name=l85 lab=pb}
C {lab_pin.sym} 1220 1100 0 0 {name=l86 lab=vdd}
T {48 times the bias current, so the forced pump current moves vint by under 1 mV} 1240 1040 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1100 0 0 {name=No3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1070 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 1620 1130 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1620 1100 0 0 {name=l90 lab=vss}
T {off state: No1 and No2 both off, so bo floats and nothing leaks into vint} 1640 1040 0 0 0.2 0.2 {}
C {sym/res.sym} 2000 1100 0 0 {name=Rz value=\{1.5k*res_scale\}}
C {lab_pin.sym} 2000 1070 0 0 {name=l91 lab=o1}
C {lab_pin.sym} 2000 1130 0 0 {name=l92 lab=oz}
T {cancels the right-half-plane zero} 2040 1040 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 1400 0 0 {name=Cc value=\{6p*cap_scale\}}
C {lab_pin.sym} 0 1370 0 0 {name=l93 lab=oz}
C {lab_pin.sym} 0 1430 0 0 {name=l94 lab=bo}
C {sym/nfet.sym} 400 1400 0 0 {name=Ns1 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 420 1370 0 0 {name=l95 lab=bo}
C {lab_pin.sym} 420 1430 0 0 {name=l96 lab=vint}
C {lab_pin.sym} 380 1400 0 0 {name=l97 lab=preset_en}
C {lab_pin.sym} 420 1400 0 0 {name=l98 lab=vss}
T {inside the loop: its resistance never reaches vint at DC, but with C1 it sets how far the forced pump lifts vint} 440 1340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1400 0 0 {name=Ns2 model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 820 1370 0 0 {name=l99 lab=vint}
C {lab_pin.sym} 820 1430 0 0 {name=l100 lab=bo}
C {lab_pin.sym} 780 1400 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 820 1400 0 0 {name=l102 lab=vdd}
C {sym/nfet.sym} 1200 1400 0 0 {name=Ns3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1370 0 0 {name=l103 lab=bo}
C {lab_pin.sym} 1220 1430 0 0 {name=l104 lab=vctrl}
C {lab_pin.sym} 1180 1400 0 0 {name=l105 lab=vctrl_en}
C {lab_pin.sym} 1220 1400 0 0 {name=l106 lab=vss}
T {vctrl switch, open during gain calibration} 1240 1340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1400 0 0 {name=Ns4 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1370 0 0 {name=l107 lab=vctrl}
C {lab_pin.sym} 1620 1430 0 0 {name=l108 lab=bo}
C {lab_pin.sym} 1580 1400 0 0 {name=l109 lab=venb}
C {lab_pin.sym} 1620 1400 0 0 {name=l110 lab=vdd}
C {sym/cap.sym} 2000 1400 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 2000 1370 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 2000 1430 0 0 {name=l112 lab=vss}
C {sym/cap.sym} 0 1700 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 0 1670 0 0 {name=l113 lab=venb}
C {lab_pin.sym} 0 1730 0 0 {name=l114 lab=vss}
C {sym/cap.sym} 400 1700 0 0 {name=CW3 value=\{wire_cap\}}
C {lab_pin.sym} 400 1670 0 0 {name=l115 lab=nbr}
C {lab_pin.sym} 400 1730 0 0 {name=l116 lab=vss}
C {sym/cap.sym} 800 1700 0 0 {name=CW4 value=\{wire_cap\}}
C {lab_pin.sym} 800 1670 0 0 {name=l117 lab=nb}
C {lab_pin.sym} 800 1730 0 0 {name=l118 lab=vss}
C {sym/cap.sym} 1200 1700 0 0 {name=CW5 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1670 0 0 {name=l119 lab=pb}
C {lab_pin.sym} 1200 1730 0 0 {name=l120 lab=vss}
C {sym/cap.sym} 1600 1700 0 0 {name=CW6 value=\{wire_cap\}}
C {lab_pin.sym} 1600 1670 0 0 {name=l121 lab=tn}
C {lab_pin.sym} 1600 1730 0 0 {name=l122 lab=vss}
C {sym/cap.sym} 2000 1700 0 0 {name=CW7 value=\{wire_cap\}}
C {lab_pin.sym} 2000 1670 0 0 {name=l123 lab=an}
C {lab_pin.sym} 2000 1730 0 0 {name=l124 lab=vss}
C {sym/cap.sym} 0 2000 0 0 {name=CW8 value=\{wire_cap\}}
C {lab_pin.sym} 0 1970 0 0 {name=l125 lab=tp}
C {lab_pin.sym} 0 2030 0 0 {name=l126 lab=vss}
C {sym/cap.sym} 400 2000 0 0 {name=CW9 value=\{wire_cap\}}
C {lab_pin.sym} 400 1970 0 0 {name=l127 lab=ap}
C {lab_pin.sym} 400 2030 0 0 {name=l128 lab=vss}
C {sym/cap.sym} 800 2000 0 0 {name=CW10 value=\{wire_cap\}}
C {lab_pin.sym} 800 1970 0 0 {name=l129 lab=o1}
C {lab_pin.sym} 800 2030 0 0 {name=l130 lab=vss}
C {sym/cap.sym} 1200 2000 0 0 {name=CW11 value=\{wire_cap\}}
C {lab_pin.sym} 1200 1970 0 0 {name=l131 lab=oz}
C {lab_pin.sym} 1200 2030 0 0 {name=l132 lab=vss}
C {sym/cap.sym} 1600 2000 0 0 {name=CW12 value=\{wire_cap\}}
C {lab_pin.sym} 1600 1970 0 0 {name=l133 lab=bo}
C {lab_pin.sym} 1600 2030 0 0 {name=l134 lab=vss}
