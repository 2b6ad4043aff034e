v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1160 0 0 {name=p2 lab=vss}
C {ipin.sym} 2080 -420 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 60 -640 0 0 {name=p4 lab=vbn}
C {ipin.sym} 40 -1100 0 0 {name=p5 lab=band3}
C {ipin.sym} 40 -1060 0 0 {name=p6 lab=band2}
C {ipin.sym} 40 -1020 0 0 {name=p7 lab=band1}
C {ipin.sym} 40 -980 0 0 {name=p8 lab=band0}
C {opin.sym} 6980 340 0 0 {name=p9 lab=out}
C {ipin.sym} 60 -560 0 0 {name=p10 lab=bias_fast}
C {sym/nfet.sym} 2200 -580 0 0 {name=Nvi model=nmos_lvt nfin=156 l=42n}
C {sym/res.sym} 2220 -500 0 0 {name=Rdeg value=\{1.23k*res_scale\}}
C {sym/nfet.sym} 2540 -580 0 0 {name=Nvib model=nmos_slvt nfin=156 l=42n}
C {sym/res.sym} 2560 -500 0 0 {name=Rdegb value=\{1.23k*res_scale\}}
C {sym/nfet.sym} 1340 -580 0 0 {name=Nfix0 model=nmos_slvt nfin=26 l=42n}
C {sym/nfet.sym} 1500 -580 0 0 {name=Nfix1 model=nmos_slvt nfin=26 l=42n}
C {sym/nfet.sym} 1660 -580 0 0 {name=Nfix2 model=nmos_slvt nfin=26 l=42n}
C {sym/nfet.sym} 1820 -580 0 0 {name=Nfix3 model=nmos_slvt nfin=26 l=42n}
C {sym/nfet.sym} 1980 -580 0 0 {name=Nfix4 model=nmos_slvt nfin=13 l=42n}
C {sym/nfet.sym} 880 -580 0 0 {name=Nsub model=nmos_lvt nfin=104 l=42n}
C {sym/pfet.sym} 880 -820 0 0 {name=Nsubd model=pmos_lvt nfin=52 l=42n}
C {sym/pfet.sym} 1180 -820 0 0 {name=Nsubm model=pmos_lvt nfin=52 l=42n}
C {sym/pfet.sym} 2940 -820 0 0 {name=Npd model=pmos_lvt nfin=156 l=42n}
C {sym/pfet.sym} 3280 -820 0 0 {name=Npm model=pmos_lvt nfin=156 l=42n}
C {sym/nfet.sym} 3280 -580 0 0 {name=Nnd model=nmos_lvt nfin=156 l=42n}
C {sym/pfet.sym} 700 0 0 0 {name=Nps1 model=pmos_lvt nfin=144 l=42n}
C {sym/pfet.sym} 700 100 0 0 {name=Npi1 model=pmos_lvt nfin=128 l=42n}
C {sym/nfet.sym} 700 200 0 0 {name=Nni1 model=nmos_lvt nfin=128 l=42n}
C {sym/nfet.sym} 700 300 0 0 {name=Nns1 model=nmos_lvt nfin=144 l=42n}
C {sym/cap.sym} 1180 200 0 0 {name=Cb10 value=\{3.02f*cap_scale\}}
C {sym/nfet.sym} 1160 300 0 0 {name=Nsw10 model=nmos_lvt nfin=12 l=21n}
C {sym/cap.sym} 1480 200 0 0 {name=Cb11 value=\{5.93f*cap_scale\}}
C {sym/nfet.sym} 1460 300 0 0 {name=Nsw11 model=nmos_lvt nfin=24 l=21n}
C {sym/cap.sym} 1780 200 0 0 {name=Cb12 value=\{11.97f*cap_scale\}}
C {sym/nfet.sym} 1760 300 0 0 {name=Nsw12 model=nmos_lvt nfin=48 l=21n}
C {sym/cap.sym} 2080 200 0 0 {name=Cb13 value=\{24.34f*cap_scale\}}
C {sym/nfet.sym} 2060 300 0 0 {name=Nsw13 model=nmos_lvt nfin=96 l=21n}
C {sym/pfet.sym} 2360 280 0 0 {name=Nbp1 model=pmos_lvt nfin=164 l=21n}
C {sym/nfet.sym} 2360 400 0 0 {name=Nbn1 model=nmos_lvt nfin=164 l=21n}
C {sym/pfet.sym} 2680 0 0 0 {name=Nps2 model=pmos_lvt nfin=144 l=42n}
C {sym/pfet.sym} 2680 100 0 0 {name=Npi2 model=pmos_lvt nfin=128 l=42n}
C {sym/nfet.sym} 2680 200 0 0 {name=Nni2 model=nmos_lvt nfin=128 l=42n}
C {sym/nfet.sym} 2680 300 0 0 {name=Nns2 model=nmos_lvt nfin=144 l=42n}
C {sym/cap.sym} 3160 200 0 0 {name=Cb20 value=\{3.02f*cap_scale\}}
C {sym/nfet.sym} 3140 300 0 0 {name=Nsw20 model=nmos_lvt nfin=12 l=21n}
C {sym/cap.sym} 3460 200 0 0 {name=Cb21 value=\{5.93f*cap_scale\}}
C {sym/nfet.sym} 3440 300 0 0 {name=Nsw21 model=nmos_lvt nfin=24 l=21n}
C {sym/cap.sym} 3760 200 0 0 {name=Cb22 value=\{11.97f*cap_scale\}}
C {sym/nfet.sym} 3740 300 0 0 {name=Nsw22 model=nmos_lvt nfin=48 l=21n}
C {sym/cap.sym} 4060 200 0 0 {name=Cb23 value=\{24.34f*cap_scale\}}
C {sym/nfet.sym} 4040 300 0 0 {name=Nsw23 model=nmos_lvt nfin=96 l=21n}
C {sym/pfet.sym} 4340 280 0 0 {name=Nbp2 model=pmos_lvt nfin=164 l=21n}
C {sym/nfet.sym} 4340 400 0 0 {name=Nbn2 model=nmos_lvt nfin=164 l=21n}
C {sym/pfet.sym} 4660 0 0 0 {name=Nps3 model=pmos_lvt nfin=144 l=42n}
C {sym/pfet.sym} 4660 100 0 0 {name=Npi3 model=pmos_lvt nfin=128 l=42n}
C {sym/nfet.sym} 4660 200 0 0 {name=Nni3 model=nmos_lvt nfin=128 l=42n}
C {sym/nfet.sym} 4660 300 0 0 {name=Nns3 model=nmos_lvt nfin=144 l=42n}
C {sym/cap.sym} 5140 200 0 0 {name=Cb30 value=\{3.02f*cap_scale\}}
C {sym/nfet.sym} 5120 300 0 0 {name=Nsw30 model=nmos_lvt nfin=12 l=21n}
C {sym/cap.sym} 5440 200 0 0 {name=Cb31 value=\{5.93f*cap_scale\}}
C {sym/nfet.sym} 5420 300 0 0 {name=Nsw31 model=nmos_lvt nfin=24 l=21n}
C {sym/cap.sym} 5740 200 0 0 {name=Cb32 value=\{11.97f*cap_scale\}}
C {sym/nfet.sym} 5720 300 0 0 {name=Nsw32 model=nmos_lvt nfin=48 l=21n}
C {sym/cap.sym} 6040 200 0 0 {name=Cb33 value=\{24.34f*cap_scale\}}
C {sym/nfet.sym} 6020 300 0 0 {name=Nsw33 model=nmos_lvt nfin=96 l=21n}
C {sym/pfet.sym} 6320 280 0 0 {name=Nbp3 model=pmos_lvt nfin=164 l=21n}
C {sym/nfet.sym} 6320 400 0 0 {name=Nbn3 model=nmos_lvt nfin=164 l=21n}
C {sym/pfet.sym} 6740 280 0 0 {name=Nop model=pmos_lvt nfin=8 l=21n}
C {sym/nfet.sym} 6740 400 0 0 {name=Non model=nmos_lvt nfin=8 l=21n}
C {sym/cap.sym} 3040 -650 0 0 {name=Cw1 value=\{wire_cap\}}
C {sym/cap.sym} 3400 -650 0 0 {name=Cw2 value=\{wire_cap\}}
C {sym/cap.sym} 2380 -510 0 0 {name=Cw3 value=\{wire_cap\}}
C {sym/cap.sym} 1000 -660 0 0 {name=Cw4 value=\{wire_cap\}}
C {sym/cap.sym} 2720 -510 0 0 {name=Cw5 value=\{wire_cap\}}
C {sym/cap.sym} 1320 280 0 0 {name=Cw6 value=\{wire_cap\}}
C {sym/cap.sym} 1620 280 0 0 {name=Cw7 value=\{wire_cap\}}
C {sym/cap.sym} 1920 280 0 0 {name=Cw8 value=\{wire_cap\}}
C {sym/cap.sym} 2220 280 0 0 {name=Cw9 value=\{wire_cap\}}
C {sym/cap.sym} 1000 200 0 0 {name=Cw10 value=\{wire_cap\}}
C {sym/cap.sym} 920 80 0 0 {name=Cw11 value=\{wire_cap\}}
C {sym/cap.sym} 920 280 0 0 {name=Cw12 value=\{wire_cap\}}
C {sym/cap.sym} 2620 610 0 0 {name=Cw13 value=\{wire_cap\}}
C {sym/cap.sym} 3300 280 0 0 {name=Cw14 value=\{wire_cap\}}
C {sym/cap.sym} 3600 280 0 0 {name=Cw15 value=\{wire_cap\}}
C {sym/cap.sym} 3900 280 0 0 {name=Cw16 value=\{wire_cap\}}
C {sym/cap.sym} 4200 280 0 0 {name=Cw17 value=\{wire_cap\}}
C {sym/cap.sym} 2980 200 0 0 {name=Cw18 value=\{wire_cap\}}
C {sym/cap.sym} 2900 80 0 0 {name=Cw19 value=\{wire_cap\}}
C {sym/cap.sym} 2900 280 0 0 {name=Cw20 value=\{wire_cap\}}
C {sym/cap.sym} 4500 370 0 0 {name=Cw21 value=\{wire_cap\}}
C {sym/cap.sym} 5280 280 0 0 {name=Cw22 value=\{wire_cap\}}
C {sym/cap.sym} 5580 280 0 0 {name=Cw23 value=\{wire_cap\}}
C {sym/cap.sym} 5880 280 0 0 {name=Cw24 value=\{wire_cap\}}
C {sym/cap.sym} 6180 280 0 0 {name=Cw25 value=\{wire_cap\}}
C {sym/cap.sym} 4960 200 0 0 {name=Cw26 value=\{wire_cap\}}
C {sym/cap.sym} 4880 80 0 0 {name=Cw27 value=\{wire_cap\}}
C {sym/cap.sym} 4880 280 0 0 {name=Cw28 value=\{wire_cap\}}
C {sym/cap.sym} 6480 370 0 0 {name=Cw29 value=\{wire_cap\}}
C {sym/cap.sym} 6900 370 0 0 {name=Cw30 value=\{wire_cap\}}
C {sym/res.sym} 400 -560 0 0 {name=Rvbn value=\{2.56meg*res_scale\}}
C {sym/cap.sym} 520 -450 0 0 {name=Cvbn value=\{2p*cap_scale\}}
C {sym/cap.sym} 680 -450 0 0 {name=Cw31 value=\{wire_cap\}}
C {sym/nfet.sym} 140 -560 0 0 {name=Nfast model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 290 -560 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 520 -420 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 680 -420 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 300 -500 0 0 {name=l4 lab=vbnf}
C {lab_pin.sym} 900 -850 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1030 -820 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 930 -550 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1200 -850 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1330 -820 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1000 -630 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 900 -725 0 1 {name=l11 lab=vsub}
C {lab_pin.sym} 1390 -550 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1550 -550 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1710 -550 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1870 -550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2030 -550 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 2350 -580 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2220 -470 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2380 -480 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 2300 -540 0 0 {name=l20 lab=vis}
C {lab_pin.sym} 2690 -580 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2560 -470 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2720 -480 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 2640 -540 0 0 {name=l24 lab=visb}
C {lab_pin.sym} 2960 -850 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 3090 -820 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 3300 -850 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3430 -820 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 3330 -550 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3040 -620 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 2840 -700 0 0 {name=l31 lab=vbpr}
C {lab_pin.sym} 3400 -620 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 3480 -700 0 1 {name=l33 lab=vbnr}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=vbpr}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 850 0 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 850 100 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 850 200 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l39 lab=vbnr}
C {lab_pin.sym} 750 330 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 920 110 0 1 {name=l41 lab=vss}
C {lab_wire.sym} 800 50 0 0 {name=l42 lab=ps1}
C {lab_pin.sym} 920 310 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 800 250 0 0 {name=l44 lab=ns1}
C {lab_pin.sym} 1000 230 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 880 150 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 1140 300 0 0 {name=l47 lab=band0}
C {lab_pin.sym} 1210 330 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1320 310 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 1250 250 0 0 {name=l50 lab=x10}
C {lab_pin.sym} 1440 300 0 0 {name=l51 lab=band1}
C {lab_pin.sym} 1510 330 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1620 310 0 1 {name=l53 lab=vss}
C {lab_wire.sym} 1550 250 0 0 {name=l54 lab=x11}
C {lab_pin.sym} 1740 300 0 0 {name=l55 lab=band2}
C {lab_pin.sym} 1810 330 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1920 310 0 1 {name=l57 lab=vss}
C {lab_wire.sym} 1850 250 0 0 {name=l58 lab=x12}
C {lab_pin.sym} 2040 300 0 0 {name=l59 lab=band3}
C {lab_pin.sym} 2110 330 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2220 310 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 2150 250 0 0 {name=l62 lab=x13}
C {lab_pin.sym} 2380 250 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2510 280 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2410 430 0 1 {name=l65 lab=vss}
C {lab_wire.sym} 2450 340 0 0 {name=l66 lab=b1}
C {lab_pin.sym} 2660 0 0 0 {name=l67 lab=vbpr}
C {lab_pin.sym} 2700 -30 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2830 0 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2830 100 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2830 200 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2660 300 0 0 {name=l72 lab=vbnr}
C {lab_pin.sym} 2730 330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2900 110 0 1 {name=l74 lab=vss}
C {lab_wire.sym} 2780 50 0 0 {name=l75 lab=ps2}
C {lab_pin.sym} 2900 310 0 1 {name=l76 lab=vss}
C {lab_wire.sym} 2780 250 0 0 {name=l77 lab=ns2}
C {lab_pin.sym} 2980 230 0 1 {name=l78 lab=vss}
C {lab_wire.sym} 2860 150 0 0 {name=l79 lab=r2}
C {lab_pin.sym} 3120 300 0 0 {name=l80 lab=band0}
C {lab_pin.sym} 3190 330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3300 310 0 1 {name=l82 lab=vss}
C {lab_wire.sym} 3230 250 0 0 {name=l83 lab=x20}
C {lab_pin.sym} 3420 300 0 0 {name=l84 lab=band1}
C {lab_pin.sym} 3490 330 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3600 310 0 1 {name=l86 lab=vss}
C {lab_wire.sym} 3530 250 0 0 {name=l87 lab=x21}
C {lab_pin.sym} 3720 300 0 0 {name=l88 lab=band2}
C {lab_pin.sym} 3790 330 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 3900 310 0 1 {name=l90 lab=vss}
C {lab_wire.sym} 3830 250 0 0 {name=l91 lab=x22}
C {lab_pin.sym} 4020 300 0 0 {name=l92 lab=band3}
C {lab_pin.sym} 4090 330 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 4200 310 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 4130 250 0 0 {name=l95 lab=x23}
C {lab_pin.sym} 4360 250 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 4490 280 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4390 430 0 1 {name=l98 lab=vss}
C {lab_wire.sym} 4430 340 0 0 {name=l99 lab=b2}
C {lab_pin.sym} 4500 400 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 4640 0 0 0 {name=l101 lab=vbpr}
C {lab_pin.sym} 4680 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 4810 0 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4810 100 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 4810 200 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 4640 300 0 0 {name=l106 lab=vbnr}
C {lab_pin.sym} 4710 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4880 110 0 1 {name=l108 lab=vss}
C {lab_wire.sym} 4760 50 0 0 {name=l109 lab=ps3}
C {lab_pin.sym} 4880 310 0 1 {name=l110 lab=vss}
C {lab_wire.sym} 4760 250 0 0 {name=l111 lab=ns3}
C {lab_pin.sym} 4960 230 0 1 {name=l112 lab=vss}
C {lab_wire.sym} 4840 150 0 0 {name=l113 lab=r3}
C {lab_pin.sym} 5100 300 0 0 {name=l114 lab=band0}
C {lab_pin.sym} 5170 330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 5280 310 0 1 {name=l116 lab=vss}
C {lab_wire.sym} 5210 250 0 0 {name=l117 lab=x30}
C {lab_pin.sym} 5400 300 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 5470 330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 5580 310 0 1 {name=l120 lab=vss}
C {lab_wire.sym} 5510 250 0 0 {name=l121 lab=x31}
C {lab_pin.sym} 5700 300 0 0 {name=l122 lab=band2}
C {lab_pin.sym} 5770 330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 5880 310 0 1 {name=l124 lab=vss}
C {lab_wire.sym} 5810 250 0 0 {name=l125 lab=x32}
C {lab_pin.sym} 6000 300 0 0 {name=l126 lab=band3}
C {lab_pin.sym} 6070 330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 6180 310 0 1 {name=l128 lab=vss}
C {lab_wire.sym} 6110 250 0 0 {name=l129 lab=x33}
C {lab_pin.sym} 6340 250 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 6470 280 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 6370 430 0 1 {name=l132 lab=vss}
C {lab_wire.sym} 6410 340 0 0 {name=l133 lab=b3}
C {lab_pin.sym} 6480 400 0 1 {name=l134 lab=vss}
C {lab_wire.sym} 900 -140 0 0 {name=l135 lab=r3}
C {lab_wire.sym} 6220 -140 0 0 {name=l136 lab=r3}
C {lab_pin.sym} 6760 250 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 6890 280 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 6790 430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2620 640 0 1 {name=l140 lab=vss}
C {lab_wire.sym} 6540 560 0 0 {name=l141 lab=b1}
C {lab_pin.sym} 6900 400 0 1 {name=l142 lab=vss}
N 160 -560 290 -560 {lab=vss}
N 60 -560 120 -560 {lab=bias_fast}
N 160 -590 160 -640 {lab=vbn}
N 400 -590 400 -640 {lab=vbn}
N 60 -640 160 -640 {lab=vbn}
N 160 -640 400 -640 {lab=vbn}
N 160 -530 160 -500 {lab=vbnf}
N 400 -530 400 -500 {lab=vbnf}
N 520 -500 520 -480 {lab=vbnf}
N 680 -500 680 -480 {lab=vbnf}
N 900 -820 1030 -820 {lab=vdd}
N 900 -580 930 -580 {lab=vss}
N 930 -580 930 -550 {lab=vss}
N 930 -550 900 -550 {lab=vss}
N 900 -790 900 -740 {lab=vsub}
N 900 -740 900 -710 {lab=vsub}
N 900 -710 900 -610 {lab=vsub}
N 860 -820 840 -820 {lab=vsub}
N 840 -820 840 -740 {lab=vsub}
N 840 -740 900 -740 {lab=vsub}
N 860 -580 860 -500 {lab=vbnf}
N 1200 -820 1330 -820 {lab=vdd}
N 900 -710 1000 -710 {lab=vsub}
N 1000 -710 1120 -710 {lab=vsub}
N 1120 -710 1120 -820 {lab=vsub}
N 1120 -820 1160 -820 {lab=vsub}
N 1000 -710 1000 -690 {lab=vsub}
N 1200 -790 1200 -700 {lab=vbpr}
N 1360 -580 1390 -580 {lab=vss}
N 1390 -580 1390 -550 {lab=vss}
N 1390 -550 1360 -550 {lab=vss}
N 1360 -610 1360 -700 {lab=vbpr}
N 1320 -580 1320 -500 {lab=vbnf}
N 1520 -580 1550 -580 {lab=vss}
N 1550 -580 1550 -550 {lab=vss}
N 1550 -550 1520 -550 {lab=vss}
N 1520 -610 1520 -700 {lab=vbpr}
N 1480 -580 1480 -500 {lab=vbnf}
N 1680 -580 1710 -580 {lab=vss}
N 1710 -580 1710 -550 {lab=vss}
N 1710 -550 1680 -550 {lab=vss}
N 1680 -610 1680 -700 {lab=vbpr}
N 1640 -580 1640 -500 {lab=vbnf}
N 1840 -580 1870 -580 {lab=vss}
N 1870 -580 1870 -550 {lab=vss}
N 1870 -550 1840 -550 {lab=vss}
N 1840 -610 1840 -700 {lab=vbpr}
N 1800 -580 1800 -500 {lab=vbnf}
N 2000 -580 2030 -580 {lab=vss}
N 2030 -580 2030 -550 {lab=vss}
N 2030 -550 2000 -550 {lab=vss}
N 2000 -610 2000 -700 {lab=vbpr}
N 1960 -580 1960 -500 {lab=vbnf}
N 160 -500 400 -500 {lab=vbnf}
N 400 -500 520 -500 {lab=vbnf}
N 520 -500 680 -500 {lab=vbnf}
N 680 -500 860 -500 {lab=vbnf}
N 860 -500 1320 -500 {lab=vbnf}
N 1320 -500 1480 -500 {lab=vbnf}
N 1480 -500 1640 -500 {lab=vbnf}
N 1640 -500 1800 -500 {lab=vbnf}
N 1800 -500 1960 -500 {lab=vbnf}
N 2220 -580 2350 -580 {lab=vss}
N 2220 -550 2220 -530 {lab=vis}
N 2220 -540 2380 -540 {lab=vis}
N 2220 -610 2220 -700 {lab=vbpr}
N 2560 -580 2690 -580 {lab=vss}
N 2560 -550 2560 -530 {lab=visb}
N 2560 -540 2720 -540 {lab=visb}
N 2560 -610 2560 -700 {lab=vbpr}
N 2080 -420 2180 -420 {lab=vctrl}
N 2180 -420 2520 -420 {lab=vctrl}
N 2180 -580 2180 -420 {lab=vctrl}
N 2520 -580 2520 -420 {lab=vctrl}
N 2960 -820 3090 -820 {lab=vdd}
N 2960 -790 2960 -700 {lab=vbpr}
N 2920 -820 2900 -820 {lab=vbpr}
N 2900 -820 2900 -760 {lab=vbpr}
N 2900 -760 2960 -760 {lab=vbpr}
N 3300 -820 3430 -820 {lab=vdd}
N 3300 -580 3330 -580 {lab=vss}
N 3330 -580 3330 -550 {lab=vss}
N 3330 -550 3300 -550 {lab=vss}
N 3300 -790 3300 -700 {lab=vbnr}
N 3300 -700 3300 -610 {lab=vbnr}
N 3260 -580 3240 -580 {lab=vbnr}
N 3240 -580 3240 -640 {lab=vbnr}
N 3240 -640 3300 -640 {lab=vbnr}
N 1200 -700 1360 -700 {lab=vbpr}
N 1360 -700 1520 -700 {lab=vbpr}
N 1520 -700 1680 -700 {lab=vbpr}
N 1680 -700 1840 -700 {lab=vbpr}
N 1840 -700 2000 -700 {lab=vbpr}
N 2000 -700 2220 -700 {lab=vbpr}
N 2220 -700 2560 -700 {lab=vbpr}
N 2560 -700 2960 -700 {lab=vbpr}
N 2960 -700 3200 -700 {lab=vbpr}
N 3200 -700 3200 -820 {lab=vbpr}
N 3200 -820 3260 -820 {lab=vbpr}
N 3040 -700 3040 -680 {lab=vbpr}
N 3300 -700 3400 -700 {lab=vbnr}
N 3400 -700 3480 -700 {lab=vbnr}
N 3400 -700 3400 -680 {lab=vbnr}
N 720 0 850 0 {lab=vdd}
N 720 100 850 100 {lab=vdd}
N 720 200 850 200 {lab=vss}
N 720 300 750 300 {lab=vss}
N 750 300 750 330 {lab=vss}
N 750 330 720 330 {lab=vss}
N 720 30 720 50 {lab=ps1}
N 720 50 720 70 {lab=ps1}
N 720 130 720 150 {lab=r1}
N 720 150 720 170 {lab=r1}
N 720 230 720 250 {lab=ns1}
N 720 250 720 270 {lab=ns1}
N 680 100 680 150 {lab=r3}
N 680 150 680 200 {lab=r3}
N 720 50 920 50 {lab=ps1}
N 720 250 920 250 {lab=ns1}
N 1000 150 1000 170 {lab=r1}
N 1180 150 1180 170 {lab=r1}
N 1180 300 1210 300 {lab=vss}
N 1210 300 1210 330 {lab=vss}
N 1210 330 1180 330 {lab=vss}
N 1180 230 1180 250 {lab=x10}
N 1180 250 1180 270 {lab=x10}
N 1180 250 1320 250 {lab=x10}
N 1480 150 1480 170 {lab=r1}
N 1480 300 1510 300 {lab=vss}
N 1510 300 1510 330 {lab=vss}
N 1510 330 1480 330 {lab=vss}
N 1480 230 1480 250 {lab=x11}
N 1480 250 1480 270 {lab=x11}
N 1480 250 1620 250 {lab=x11}
N 1780 150 1780 170 {lab=r1}
N 1780 300 1810 300 {lab=vss}
N 1810 300 1810 330 {lab=vss}
N 1810 330 1780 330 {lab=vss}
N 1780 230 1780 250 {lab=x12}
N 1780 250 1780 270 {lab=x12}
N 1780 250 1920 250 {lab=x12}
N 2080 150 2080 170 {lab=r1}
N 2080 300 2110 300 {lab=vss}
N 2110 300 2110 330 {lab=vss}
N 2110 330 2080 330 {lab=vss}
N 2080 230 2080 250 {lab=x13}
N 2080 250 2080 270 {lab=x13}
N 2080 250 2220 250 {lab=x13}
N 2380 280 2510 280 {lab=vdd}
N 2380 400 2410 400 {lab=vss}
N 2410 400 2410 430 {lab=vss}
N 2410 430 2380 430 {lab=vss}
N 2340 150 2340 280 {lab=r1}
N 2340 280 2340 400 {lab=r1}
N 2380 310 2380 340 {lab=b1}
N 2380 340 2380 370 {lab=b1}
N 2380 340 2520 340 {lab=b1}
N 720 150 1000 150 {lab=r1}
N 1000 150 1180 150 {lab=r1}
N 1180 150 1480 150 {lab=r1}
N 1480 150 1780 150 {lab=r1}
N 1780 150 2080 150 {lab=r1}
N 2080 150 2340 150 {lab=r1}
N 2340 150 2660 150 {lab=r1}
N 2700 0 2830 0 {lab=vdd}
N 2700 100 2830 100 {lab=vdd}
N 2700 200 2830 200 {lab=vss}
N 2700 300 2730 300 {lab=vss}
N 2730 300 2730 330 {lab=vss}
N 2730 330 2700 330 {lab=vss}
N 2700 30 2700 50 {lab=ps2}
N 2700 50 2700 70 {lab=ps2}
N 2700 130 2700 150 {lab=r2}
N 2700 150 2700 170 {lab=r2}
N 2700 230 2700 250 {lab=ns2}
N 2700 250 2700 270 {lab=ns2}
N 2660 100 2660 150 {lab=r1}
N 2660 150 2660 200 {lab=r1}
N 2700 50 2900 50 {lab=ps2}
N 2700 250 2900 250 {lab=ns2}
N 2980 150 2980 170 {lab=r2}
N 3160 150 3160 170 {lab=r2}
N 3160 300 3190 300 {lab=vss}
N 3190 300 3190 330 {lab=vss}
N 3190 330 3160 330 {lab=vss}
N 3160 230 3160 250 {lab=x20}
N 3160 250 3160 270 {lab=x20}
N 3160 250 3300 250 {lab=x20}
N 3460 150 3460 170 {lab=r2}
N 3460 300 3490 300 {lab=vss}
N 3490 300 3490 330 {lab=vss}
N 3490 330 3460 330 {lab=vss}
N 3460 230 3460 250 {lab=x21}
N 3460 250 3460 270 {lab=x21}
N 3460 250 3600 250 {lab=x21}
N 3760 150 3760 170 {lab=r2}
N 3760 300 3790 300 {lab=vss}
N 3790 300 3790 330 {lab=vss}
N 3790 330 3760 330 {lab=vss}
N 3760 230 3760 250 {lab=x22}
N 3760 250 3760 270 {lab=x22}
N 3760 250 3900 250 {lab=x22}
N 4060 150 4060 170 {lab=r2}
N 4060 300 4090 300 {lab=vss}
N 4090 300 4090 330 {lab=vss}
N 4090 330 4060 330 {lab=vss}
N 4060 230 4060 250 {lab=x23}
N 4060 250 4060 270 {lab=x23}
N 4060 250 4200 250 {lab=x23}
N 4360 280 4490 280 {lab=vdd}
N 4360 400 4390 400 {lab=vss}
N 4390 400 4390 430 {lab=vss}
N 4390 430 4360 430 {lab=vss}
N 4320 150 4320 280 {lab=r2}
N 4320 280 4320 400 {lab=r2}
N 4360 310 4360 340 {lab=b2}
N 4360 340 4360 370 {lab=b2}
N 4360 340 4500 340 {lab=b2}
N 2700 150 2980 150 {lab=r2}
N 2980 150 3160 150 {lab=r2}
N 3160 150 3460 150 {lab=r2}
N 3460 150 3760 150 {lab=r2}
N 3760 150 4060 150 {lab=r2}
N 4060 150 4320 150 {lab=r2}
N 4320 150 4640 150 {lab=r2}
N 4680 0 4810 0 {lab=vdd}
N 4680 100 4810 100 {lab=vdd}
N 4680 200 4810 200 {lab=vss}
N 4680 300 4710 300 {lab=vss}
N 4710 300 4710 330 {lab=vss}
N 4710 330 4680 330 {lab=vss}
N 4680 30 4680 50 {lab=ps3}
N 4680 50 4680 70 {lab=ps3}
N 4680 130 4680 150 {lab=r3}
N 4680 150 4680 170 {lab=r3}
N 4680 230 4680 250 {lab=ns3}
N 4680 250 4680 270 {lab=ns3}
N 4640 100 4640 150 {lab=r2}
N 4640 150 4640 200 {lab=r2}
N 4680 50 4880 50 {lab=ps3}
N 4680 250 4880 250 {lab=ns3}
N 4960 150 4960 170 {lab=r3}
N 5140 150 5140 170 {lab=r3}
N 5140 300 5170 300 {lab=vss}
N 5170 300 5170 330 {lab=vss}
N 5170 330 5140 330 {lab=vss}
N 5140 230 5140 250 {lab=x30}
N 5140 250 5140 270 {lab=x30}
N 5140 250 5280 250 {lab=x30}
N 5440 150 5440 170 {lab=r3}
N 5440 300 5470 300 {lab=vss}
N 5470 300 5470 330 {lab=vss}
N 5470 330 5440 330 {lab=vss}
N 5440 230 5440 250 {lab=x31}
N 5440 250 5440 270 {lab=x31}
N 5440 250 5580 250 {lab=x31}
N 5740 150 5740 170 {lab=r3}
N 5740 300 5770 300 {lab=vss}
N 5770 300 5770 330 {lab=vss}
N 5770 330 5740 330 {lab=vss}
N 5740 230 5740 250 {lab=x32}
N 5740 250 5740 270 {lab=x32}
N 5740 250 5880 250 {lab=x32}
N 6040 150 6040 170 {lab=r3}
N 6040 300 6070 300 {lab=vss}
N 6070 300 6070 330 {lab=vss}
N 6070 330 6040 330 {lab=vss}
N 6040 230 6040 250 {lab=x33}
N 6040 250 6040 270 {lab=x33}
N 6040 250 6180 250 {lab=x33}
N 6340 280 6470 280 {lab=vdd}
N 6340 400 6370 400 {lab=vss}
N 6370 400 6370 430 {lab=vss}
N 6370 430 6340 430 {lab=vss}
N 6300 150 6300 280 {lab=r3}
N 6300 280 6300 400 {lab=r3}
N 6340 310 6340 340 {lab=b3}
N 6340 340 6340 370 {lab=b3}
N 6340 340 6480 340 {lab=b3}
N 4680 150 4960 150 {lab=r3}
N 4960 150 5140 150 {lab=r3}
N 5140 150 5440 150 {lab=r3}
N 5440 150 5740 150 {lab=r3}
N 5740 150 6040 150 {lab=r3}
N 6040 150 6300 150 {lab=r3}
N 6300 150 6420 150 {lab=r3}
N 6420 150 6420 -140 {lab=r3}
N 6420 -140 600 -140 {lab=r3}
N 600 -140 600 150 {lab=r3}
N 600 150 680 150 {lab=r3}
N 6760 280 6890 280 {lab=vdd}
N 6760 400 6790 400 {lab=vss}
N 6790 400 6790 430 {lab=vss}
N 6790 430 6760 430 {lab=vss}
N 2520 340 2520 560 {lab=b1}
N 2520 560 2620 560 {lab=b1}
N 2620 560 6680 560 {lab=b1}
N 6680 560 6680 340 {lab=b1}
N 6680 340 6720 340 {lab=b1}
N 2620 560 2620 580 {lab=b1}
N 6720 280 6720 340 {lab=b1}
N 6720 340 6720 400 {lab=b1}
N 6760 310 6760 340 {lab=out}
N 6760 340 6760 370 {lab=out}
N 6760 340 6900 340 {lab=out}
N 6900 340 6980 340 {lab=out}
T {FILTERED BIAS} 20 -960 0 0 0.4 0.4 {}
T {2.56M with Cvbn: a 31 kHz low-pass on vbn, so the bias
cell's noise is cut before the 13x fixed current
copies it into every stage. Rvbn is this large
because its own noise above the corner falls as
1/(R C^2), and Cvbn must stay small} 20 -900 0 0 0.2 0.2 {}
T {slvt, 16 fins: 0.7 to 0.8k on at ss and 0.665 V,
far below the 11k of the bias's vbn diode,
and 2.5G or more off} 20 -470 0 0 0.2 0.2 {}
T {2 pF: bias_fast charges it through the bias's
vbn diode, about 36 ns with the bias's own 1 pF} 480 -395 0 0 0.2 0.2 {}
T {FIXED CURRENT} 840 -960 0 0 0.4 0.4 {}
T {52 fins, mirror of
the subtracted current} 820 -830 0 1 0.2 0.2 {}
T {returns it into vbpr, so the fixed
current is nearly flat in temperature} 1220 -900 0 0 0.2 0.2 {}
T {lvt copy of vbnf, about 0.26 mA, rises 68%
and is taken back out through Nsubd and Nsubm} 840 -480 0 0 0.2 0.2 {}
T {slvt copies of vbnf, about 0.7 mA in all,
rise 16% from -40 to 105 C} 1320 -480 0 0 0.2 0.2 {}
T {V-I CONVERTER} 2140 -960 0 0 0.4 0.4 {}
T {lvt V-I branch, 156 fins, takes over toward the top
of the window. The converter is 13x the first cut
because its current noise, copied into every stage,
set the ring's jitter} 2240 -690 0 0 0.2 0.2 {}
T {1.23k: each branch adds about
1/(1.23k) of transconductance} 2240 -455 0 0 0.2 0.2 {}
T {slvt V-I branch, 156 fins,
carries the gain at the low end} 2580 -690 0 0 0.2 0.2 {}
T {1.23k, as Rdeg} 2580 -455 0 0 0.2 0.2 {}
T {BIAS COPIES} 2880 -960 0 0 0.4 0.4 {}
T {156 fins against 144 in each starving device:
every stage carries 12/13 of the converter current} 2840 -925 0 0 0.2 0.2 {}
T {copies vbpr to the
n-side diode} 3320 -910 0 0 0.2 0.2 {}
T {n-side diode, same ratio} 3320 -535 0 0 0.2 0.2 {}
T {STAGE 1} 680 -80 0 0 0.4 0.4 {}
T {BAND BANK} 1120 80 0 0 0.3 0.3 {}
T {BUFFER} 2300 80 0 0 0.3 0.3 {}
T {STAGE 2} 2660 -80 0 0 0.4 0.4 {}
T {BAND BANK} 3100 80 0 0 0.3 0.3 {}
T {BUFFER} 4280 80 0 0 0.3 0.3 {}
T {STAGE 3} 4640 -80 0 0 0.4 0.4 {}
T {BAND BANK} 5080 80 0 0 0.3 0.3 {}
T {BUFFER} 6260 80 0 0 0.3 0.3 {}
T {144 fins: starving device,
12/13 of the diode} 560 -20 0 1 0.2 0.2 {}
T {128 fins at twice minimum length: strong
against its load, so the current sets the
delay at every temperature. The stages are
2x the first cut for their own noise} 560 60 0 1 0.2 0.2 {}
T {128 fins at twice minimum length} 560 190 0 1 0.2 0.2 {}
T {144 fins: starving device,
12/13 of the diode} 560 290 0 1 0.2 0.2 {}
T {graded cells 3.02/5.93/11.97/24.34 fF, 1.9x the first cut while the stages are 2x, because the
0.15 fF wire on each switch node stays the same. This keeps the band steps of the first cut} 1100 370 0 0 0.2 0.2 {}
T {switch fins scale with their cell, Ron*C far below a stage delay} 1100 415 0 0 0.2 0.2 {}
T {dummy buffer on every stage keeps the loads
equal, its gate load sets band 0} 2320 470 0 1 0.2 0.2 {}
T {OUTPUT STAGE} 6660 120 0 0 0.4 0.4 {}
T {drives the prescaler clock input
and the output buffer} 6660 170 0 0 0.2 0.2 {}
