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
C {ipin.sym} -460 -420 0 0 {name=p13 lab=trim4}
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
C {sym/nfet.sym} 0 1250 0 0 {name=N43 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 20 1220 0 0 {name=l1001 lab=itrim}
C {lab_pin.sym} 20 1280 0 0 {name=l1002 lab=nr1}
C {lab_pin.sym} -20 1250 0 0 {name=l1003 lab=itrim}
C {lab_pin.sym} 20 1250 0 0 {name=l1004 lab=vss}
T {8 fins, 42 nm: 1.9 uA a fin, saturated at 0.1 V} 40 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1250 0 0 {name=N44 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 420 1220 0 0 {name=l1005 lab=nr1}
C {lab_pin.sym} 420 1280 0 0 {name=l1006 lab=vss}
C {lab_pin.sym} 380 1250 0 0 {name=l1007 lab=vdd}
C {lab_pin.sym} 420 1250 0 0 {name=l1008 lab=vss}
T {replica of the DN switch, always on} 440 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1250 0 0 {name=N51 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 820 1220 0 0 {name=l1009 lab=vctrl}
C {lab_pin.sym} 820 1280 0 0 {name=l1010 lab=ns}
C {lab_pin.sym} 780 1250 0 0 {name=l1011 lab=itrim}
C {lab_pin.sym} 820 1250 0 0 {name=l1012 lab=vss}
T {DN source} 840 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1250 0 0 {name=N52 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1220 1220 0 0 {name=l1013 lab=ns}
C {lab_pin.sym} 1220 1280 0 0 {name=l1014 lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=l1015 lab=swd}
C {lab_pin.sym} 1220 1250 0 0 {name=l1016 lab=vss}
T {DN switch at the source, 6 fins: 10 mV drop} 1240 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1250 0 0 {name=N48 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 1220 0 0 {name=l1017 lab=vdd}
C {lab_pin.sym} 1620 1280 0 0 {name=l1018 lab=pr1}
C {lab_pin.sym} 1580 1250 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 1620 1250 0 0 {name=l1020 lab=vdd}
T {replica of the UP switch at a third of its current} 1640 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 1250 0 0 {name=N25 model=pmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 2020 1220 0 0 {name=l1021 lab=pr1}
C {lab_pin.sym} 2020 1280 0 0 {name=l1022 lab=pt}
C {lab_pin.sym} 1980 1250 0 0 {name=l1023 lab=pt}
C {lab_pin.sym} 2020 1250 0 0 {name=l1024 lab=vdd}
T {UP reference, 42 nm like the source} 2040 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1250 0 0 {name=N49 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 2420 1220 0 0 {name=l1025 lab=vdd}
C {lab_pin.sym} 2420 1280 0 0 {name=l1026 lab=ps}
C {lab_pin.sym} 2380 1250 0 0 {name=l1027 lab=swu}
C {lab_pin.sym} 2420 1250 0 0 {name=l1028 lab=vdd}
T {UP switch at the source, 6 fins: 10 mV drop} 2440 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 1250 0 0 {name=N50 model=pmos_lvt nfin=26 l=42n}
C {lab_pin.sym} 2820 1220 0 0 {name=l1029 lab=ps}
C {lab_pin.sym} 2820 1280 0 0 {name=l1030 lab=vctrl}
C {lab_pin.sym} 2780 1250 0 0 {name=l1031 lab=pt}
C {lab_pin.sym} 2820 1250 0 0 {name=l1032 lab=vdd}
T {26 fins, not 24: the trim mirror runs 5% short at its lower drain voltage} 2840 1190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1500 0 0 {name=N53 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 20 1470 0 0 {name=l1033 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l1034 lab=pr2}
C {lab_pin.sym} -20 1500 0 0 {name=l1035 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l1036 lab=vdd}
T {replica of the UP switch} 40 1440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1500 0 0 {name=N26 model=pmos_lvt nfin=26 l=42n}
C {lab_pin.sym} 420 1470 0 0 {name=l1037 lab=pr2}
C {lab_pin.sym} 420 1530 0 0 {name=l1038 lab=itrim}
C {lab_pin.sym} 380 1500 0 0 {name=l1039 lab=pt}
C {lab_pin.sym} 420 1500 0 0 {name=l1040 lab=vdd}
T {26 fins, as the UP source} 440 1440 0 0 0.2 0.2 {}
C {sym/cap.sym} 800 1500 0 0 {name=C1 value=\{100f*cap_scale\}}
C {lab_pin.sym} 800 1470 0 0 {name=l1041 lab=pt}
C {lab_pin.sym} 800 1530 0 0 {name=l1042 lab=vdd}
T {100 fF holds the UP gate through switching} 820 1440 0 0 0.2 0.2 {}
C {sym/cap.sym} 1200 1500 0 0 {name=C2 value=\{100f*cap_scale\}}
C {lab_pin.sym} 1200 1470 0 0 {name=l1043 lab=itrim}
C {lab_pin.sym} 1200 1530 0 0 {name=l1044 lab=vss}
T {100 fF holds the DN gate through switching} 1220 1440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1750 0 0 {name=Nco model=nmos_slvt nfin=32 l=42n}
C {lab_pin.sym} 20 1720 0 0 {name=l1045 lab=pt}
C {lab_pin.sym} 20 1780 0 0 {name=l1046 lab=po}
C {lab_pin.sym} -20 1750 0 0 {name=l1047 lab=iref}
C {lab_pin.sym} 20 1750 0 0 {name=l1048 lab=vss}
T {cascode from iref keeps the output side's drains moving with iref, which rises 40 mV towards code 31} 40 1690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2000 0 0 {name=Nd0 model=nmos_lvt nfin=13 l=336n}
C {lab_pin.sym} 20 1970 0 0 {name=l1049 lab=iref}
C {lab_pin.sym} 20 2030 0 0 {name=l1050 lab=sd0}
C {lab_pin.sym} -20 2000 0 0 {name=l1051 lab=iref}
C {lab_pin.sym} 20 2000 0 0 {name=l1052 lab=vss}
T {13 fins always in} 40 1940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 2000 0 0 {name=Nsd0 model=nmos_lvt nfin=13 l=21n}
C {lab_pin.sym} 420 1970 0 0 {name=l1053 lab=sd0}
C {lab_pin.sym} 420 2030 0 0 {name=l1054 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l1055 lab=vdd}
C {lab_pin.sym} 420 2000 0 0 {name=l1056 lab=vss}
T {a switch fin for every mirror fin, so the drops match} 440 1940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 2000 0 0 {name=Nd1 model=nmos_lvt nfin=1 l=336n}
C {lab_pin.sym} 820 1970 0 0 {name=l1057 lab=iref}
C {lab_pin.sym} 820 2030 0 0 {name=l1058 lab=sd1}
C {lab_pin.sym} 780 2000 0 0 {name=l1059 lab=iref}
C {lab_pin.sym} 820 2000 0 0 {name=l1060 lab=vss}
T {1, 2, 4, 8 fins, out for trim4 and the bit} 840 1940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 2000 0 0 {name=Nsd1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1220 1970 0 0 {name=l1061 lab=sd1}
C {lab_pin.sym} 1220 2030 0 0 {name=l1062 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l1063 lab=keep0}
C {lab_pin.sym} 1220 2000 0 0 {name=l1064 lab=vss}
C {sym/nfet.sym} 1600 2000 0 0 {name=Nd2 model=nmos_lvt nfin=2 l=336n}
C {lab_pin.sym} 1620 1970 0 0 {name=l1065 lab=iref}
C {lab_pin.sym} 1620 2030 0 0 {name=l1066 lab=sd2}
C {lab_pin.sym} 1580 2000 0 0 {name=l1067 lab=iref}
C {lab_pin.sym} 1620 2000 0 0 {name=l1068 lab=vss}
C {sym/nfet.sym} 2000 2000 0 0 {name=Nsd2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 1970 0 0 {name=l1069 lab=sd2}
C {lab_pin.sym} 2020 2030 0 0 {name=l1070 lab=vss}
C {lab_pin.sym} 1980 2000 0 0 {name=l1071 lab=keep1}
C {lab_pin.sym} 2020 2000 0 0 {name=l1072 lab=vss}
C {sym/nfet.sym} 2400 2000 0 0 {name=Nd3 model=nmos_lvt nfin=4 l=336n}
C {lab_pin.sym} 2420 1970 0 0 {name=l1073 lab=iref}
C {lab_pin.sym} 2420 2030 0 0 {name=l1074 lab=sd3}
C {lab_pin.sym} 2380 2000 0 0 {name=l1075 lab=iref}
C {lab_pin.sym} 2420 2000 0 0 {name=l1076 lab=vss}
C {sym/nfet.sym} 2800 2000 0 0 {name=Nsd3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2820 1970 0 0 {name=l1077 lab=sd3}
C {lab_pin.sym} 2820 2030 0 0 {name=l1078 lab=vss}
C {lab_pin.sym} 2780 2000 0 0 {name=l1079 lab=keep2}
C {lab_pin.sym} 2820 2000 0 0 {name=l1080 lab=vss}
C {sym/nfet.sym} 0 2250 0 0 {name=Nd4 model=nmos_lvt nfin=8 l=336n}
C {lab_pin.sym} 20 2220 0 0 {name=l1081 lab=iref}
C {lab_pin.sym} 20 2280 0 0 {name=l1082 lab=sd4}
C {lab_pin.sym} -20 2250 0 0 {name=l1083 lab=iref}
C {lab_pin.sym} 20 2250 0 0 {name=l1084 lab=vss}
C {sym/nfet.sym} 400 2250 0 0 {name=Nsd4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 420 2220 0 0 {name=l1085 lab=sd4}
C {lab_pin.sym} 420 2280 0 0 {name=l1086 lab=vss}
C {lab_pin.sym} 380 2250 0 0 {name=l1087 lab=keep3}
C {lab_pin.sym} 420 2250 0 0 {name=l1088 lab=vss}
C {sym/nfet.sym} 0 2500 0 0 {name=No0 model=nmos_lvt nfin=12 l=336n}
C {lab_pin.sym} 20 2470 0 0 {name=l1089 lab=po}
C {lab_pin.sym} 20 2530 0 0 {name=l1090 lab=so0}
C {lab_pin.sym} -20 2500 0 0 {name=l1091 lab=iref}
C {lab_pin.sym} 20 2500 0 0 {name=l1092 lab=vss}
T {12 fins always out} 40 2440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 2500 0 0 {name=Nso0 model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 420 2470 0 0 {name=l1093 lab=so0}
C {lab_pin.sym} 420 2530 0 0 {name=l1094 lab=vss}
C {lab_pin.sym} 380 2500 0 0 {name=l1095 lab=vdd}
C {lab_pin.sym} 420 2500 0 0 {name=l1096 lab=vss}
C {sym/nfet.sym} 800 2500 0 0 {name=No1 model=nmos_lvt nfin=1 l=336n}
C {lab_pin.sym} 820 2470 0 0 {name=l1097 lab=po}
C {lab_pin.sym} 820 2530 0 0 {name=l1098 lab=so1}
C {lab_pin.sym} 780 2500 0 0 {name=l1099 lab=iref}
C {lab_pin.sym} 820 2500 0 0 {name=l1100 lab=vss}
T {1, 2, 4, 8 fins, in for the bit while trim4 is low} 840 2440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 2500 0 0 {name=Nso1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1220 2470 0 0 {name=l1101 lab=so1}
C {lab_pin.sym} 1220 2530 0 0 {name=l1102 lab=vss}
C {lab_pin.sym} 1180 2500 0 0 {name=l1103 lab=add0}
C {lab_pin.sym} 1220 2500 0 0 {name=l1104 lab=vss}
C {sym/nfet.sym} 1600 2500 0 0 {name=No2 model=nmos_lvt nfin=2 l=336n}
C {lab_pin.sym} 1620 2470 0 0 {name=l1105 lab=po}
C {lab_pin.sym} 1620 2530 0 0 {name=l1106 lab=so2}
C {lab_pin.sym} 1580 2500 0 0 {name=l1107 lab=iref}
C {lab_pin.sym} 1620 2500 0 0 {name=l1108 lab=vss}
C {sym/nfet.sym} 2000 2500 0 0 {name=Nso2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2470 0 0 {name=l1109 lab=so2}
C {lab_pin.sym} 2020 2530 0 0 {name=l1110 lab=vss}
C {lab_pin.sym} 1980 2500 0 0 {name=l1111 lab=add1}
C {lab_pin.sym} 2020 2500 0 0 {name=l1112 lab=vss}
C {sym/nfet.sym} 2400 2500 0 0 {name=No3 model=nmos_lvt nfin=4 l=336n}
C {lab_pin.sym} 2420 2470 0 0 {name=l1113 lab=po}
C {lab_pin.sym} 2420 2530 0 0 {name=l1114 lab=so3}
C {lab_pin.sym} 2380 2500 0 0 {name=l1115 lab=iref}
C {lab_pin.sym} 2420 2500 0 0 {name=l1116 lab=vss}
C {sym/nfet.sym} 2800 2500 0 0 {name=Nso3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2820 2470 0 0 {name=l1117 lab=so3}
C {lab_pin.sym} 2820 2530 0 0 {name=l1118 lab=vss}
C {lab_pin.sym} 2780 2500 0 0 {name=l1119 lab=add2}
C {lab_pin.sym} 2820 2500 0 0 {name=l1120 lab=vss}
C {sym/nfet.sym} 0 2750 0 0 {name=No4 model=nmos_lvt nfin=8 l=336n}
C {lab_pin.sym} 20 2720 0 0 {name=l1121 lab=po}
C {lab_pin.sym} 20 2780 0 0 {name=l1122 lab=so4}
C {lab_pin.sym} -20 2750 0 0 {name=l1123 lab=iref}
C {lab_pin.sym} 20 2750 0 0 {name=l1124 lab=vss}
C {sym/nfet.sym} 400 2750 0 0 {name=Nso4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 420 2720 0 0 {name=l1125 lab=so4}
C {lab_pin.sym} 420 2780 0 0 {name=l1126 lab=vss}
C {lab_pin.sym} 380 2750 0 0 {name=l1127 lab=add3}
C {lab_pin.sym} 420 2750 0 0 {name=l1128 lab=vss}
C {sym/nfet.sym} 800 2750 0 0 {name=No5 model=nmos_lvt nfin=16 l=336n}
C {lab_pin.sym} 820 2720 0 0 {name=l1129 lab=po}
C {lab_pin.sym} 820 2780 0 0 {name=l1130 lab=so5}
C {lab_pin.sym} 780 2750 0 0 {name=l1131 lab=iref}
C {lab_pin.sym} 820 2750 0 0 {name=l1132 lab=vss}
T {16 fins, in for trim4} 840 2690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 2750 0 0 {name=Nso5 model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1220 2720 0 0 {name=l1133 lab=so5}
C {lab_pin.sym} 1220 2780 0 0 {name=l1134 lab=vss}
C {lab_pin.sym} 1180 2750 0 0 {name=l1135 lab=trim4}
C {lab_pin.sym} 1220 2750 0 0 {name=l1136 lab=vss}
C {sym/pfet.sym} 0 3000 0 0 {name=Ni0p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 2970 0 0 {name=l1137 lab=vdd}
C {lab_pin.sym} 20 3030 0 0 {name=l1138 lab=trimb0}
C {lab_pin.sym} -20 3000 0 0 {name=l1139 lab=trim0}
C {lab_pin.sym} 20 3000 0 0 {name=l1140 lab=vdd}
C {sym/nfet.sym} 400 3000 0 0 {name=Ni0n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 2970 0 0 {name=l1141 lab=trimb0}
C {lab_pin.sym} 420 3030 0 0 {name=l1142 lab=vss}
C {lab_pin.sym} 380 3000 0 0 {name=l1143 lab=trim0}
C {lab_pin.sym} 420 3000 0 0 {name=l1144 lab=vss}
C {sym/pfet.sym} 800 3000 0 0 {name=Ni1p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 2970 0 0 {name=l1145 lab=vdd}
C {lab_pin.sym} 820 3030 0 0 {name=l1146 lab=trimb1}
C {lab_pin.sym} 780 3000 0 0 {name=l1147 lab=trim1}
C {lab_pin.sym} 820 3000 0 0 {name=l1148 lab=vdd}
C {sym/nfet.sym} 1200 3000 0 0 {name=Ni1n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 2970 0 0 {name=l1149 lab=trimb1}
C {lab_pin.sym} 1220 3030 0 0 {name=l1150 lab=vss}
C {lab_pin.sym} 1180 3000 0 0 {name=l1151 lab=trim1}
C {lab_pin.sym} 1220 3000 0 0 {name=l1152 lab=vss}
C {sym/pfet.sym} 1600 3000 0 0 {name=Ni2p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 2970 0 0 {name=l1153 lab=vdd}
C {lab_pin.sym} 1620 3030 0 0 {name=l1154 lab=trimb2}
C {lab_pin.sym} 1580 3000 0 0 {name=l1155 lab=trim2}
C {lab_pin.sym} 1620 3000 0 0 {name=l1156 lab=vdd}
C {sym/nfet.sym} 2000 3000 0 0 {name=Ni2n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2970 0 0 {name=l1157 lab=trimb2}
C {lab_pin.sym} 2020 3030 0 0 {name=l1158 lab=vss}
C {lab_pin.sym} 1980 3000 0 0 {name=l1159 lab=trim2}
C {lab_pin.sym} 2020 3000 0 0 {name=l1160 lab=vss}
C {sym/pfet.sym} 2400 3000 0 0 {name=Ni3p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2420 2970 0 0 {name=l1161 lab=vdd}
C {lab_pin.sym} 2420 3030 0 0 {name=l1162 lab=trimb3}
C {lab_pin.sym} 2380 3000 0 0 {name=l1163 lab=trim3}
C {lab_pin.sym} 2420 3000 0 0 {name=l1164 lab=vdd}
C {sym/nfet.sym} 2800 3000 0 0 {name=Ni3n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2820 2970 0 0 {name=l1165 lab=trimb3}
C {lab_pin.sym} 2820 3030 0 0 {name=l1166 lab=vss}
C {lab_pin.sym} 2780 3000 0 0 {name=l1167 lab=trim3}
C {lab_pin.sym} 2820 3000 0 0 {name=l1168 lab=vss}
C {sym/pfet.sym} 0 3250 0 0 {name=Ni4p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 3220 0 0 {name=l1169 lab=vdd}
C {lab_pin.sym} 20 3280 0 0 {name=l1170 lab=trimb4}
C {lab_pin.sym} -20 3250 0 0 {name=l1171 lab=trim4}
C {lab_pin.sym} 20 3250 0 0 {name=l1172 lab=vdd}
C {sym/nfet.sym} 400 3250 0 0 {name=Ni4n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 3220 0 0 {name=l1173 lab=trimb4}
C {lab_pin.sym} 420 3280 0 0 {name=l1174 lab=vss}
C {lab_pin.sym} 380 3250 0 0 {name=l1175 lab=trim4}
C {lab_pin.sym} 420 3250 0 0 {name=l1176 lab=vss}
C {sym/pfet.sym} 0 3500 0 0 {name=Nk0u model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 3470 0 0 {name=l1177 lab=vdd}
C {lab_pin.sym} 20 3530 0 0 {name=l1178 lab=keep0}
C {lab_pin.sym} -20 3500 0 0 {name=l1179 lab=trim4}
C {lab_pin.sym} 20 3500 0 0 {name=l1180 lab=vdd}
T {keep: high while trim4 is low, else trimb} 40 3440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 3500 0 0 {name=Nk0n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 3470 0 0 {name=l1181 lab=keep0}
C {lab_pin.sym} 420 3530 0 0 {name=l1182 lab=trimb0}
C {lab_pin.sym} 380 3500 0 0 {name=l1183 lab=trim4}
C {lab_pin.sym} 420 3500 0 0 {name=l1184 lab=vss}
T {transmission gates, not NAND and NOR, leave no stacked node floating} 440 3440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 3500 0 0 {name=Nk0p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 3470 0 0 {name=l1185 lab=trimb0}
C {lab_pin.sym} 820 3530 0 0 {name=l1186 lab=keep0}
C {lab_pin.sym} 780 3500 0 0 {name=l1187 lab=trimb4}
C {lab_pin.sym} 820 3500 0 0 {name=l1188 lab=vdd}
C {sym/nfet.sym} 1200 3500 0 0 {name=Na0d model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 3470 0 0 {name=l1189 lab=add0}
C {lab_pin.sym} 1220 3530 0 0 {name=l1190 lab=vss}
C {lab_pin.sym} 1180 3500 0 0 {name=l1191 lab=trim4}
C {lab_pin.sym} 1220 3500 0 0 {name=l1192 lab=vss}
T {add: low while trim4 is high, else trim} 1240 3440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 3500 0 0 {name=Na0n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 3470 0 0 {name=l1193 lab=add0}
C {lab_pin.sym} 1620 3530 0 0 {name=l1194 lab=trim0}
C {lab_pin.sym} 1580 3500 0 0 {name=l1195 lab=trimb4}
C {lab_pin.sym} 1620 3500 0 0 {name=l1196 lab=vss}
C {sym/pfet.sym} 2000 3500 0 0 {name=Na0p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 3470 0 0 {name=l1197 lab=trim0}
C {lab_pin.sym} 2020 3530 0 0 {name=l1198 lab=add0}
C {lab_pin.sym} 1980 3500 0 0 {name=l1199 lab=trim4}
C {lab_pin.sym} 2020 3500 0 0 {name=l1200 lab=vdd}
C {sym/pfet.sym} 0 3750 0 0 {name=Nk1u model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 3720 0 0 {name=l1201 lab=vdd}
C {lab_pin.sym} 20 3780 0 0 {name=l1202 lab=keep1}
C {lab_pin.sym} -20 3750 0 0 {name=l1203 lab=trim4}
C {lab_pin.sym} 20 3750 0 0 {name=l1204 lab=vdd}
C {sym/nfet.sym} 400 3750 0 0 {name=Nk1n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 3720 0 0 {name=l1205 lab=keep1}
C {lab_pin.sym} 420 3780 0 0 {name=l1206 lab=trimb1}
C {lab_pin.sym} 380 3750 0 0 {name=l1207 lab=trim4}
C {lab_pin.sym} 420 3750 0 0 {name=l1208 lab=vss}
C {sym/pfet.sym} 800 3750 0 0 {name=Nk1p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 3720 0 0 {name=l1209 lab=trimb1}
C {lab_pin.sym} 820 3780 0 0 {name=l1210 lab=keep1}
C {lab_pin.sym} 780 3750 0 0 {name=l1211 lab=trimb4}
C {lab_pin.sym} 820 3750 0 0 {name=l1212 lab=vdd}
C {sym/nfet.sym} 1200 3750 0 0 {name=Na1d model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 3720 0 0 {name=l1213 lab=add1}
C {lab_pin.sym} 1220 3780 0 0 {name=l1214 lab=vss}
C {lab_pin.sym} 1180 3750 0 0 {name=l1215 lab=trim4}
C {lab_pin.sym} 1220 3750 0 0 {name=l1216 lab=vss}
C {sym/nfet.sym} 1600 3750 0 0 {name=Na1n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 3720 0 0 {name=l1217 lab=add1}
C {lab_pin.sym} 1620 3780 0 0 {name=l1218 lab=trim1}
C {lab_pin.sym} 1580 3750 0 0 {name=l1219 lab=trimb4}
C {lab_pin.sym} 1620 3750 0 0 {name=l1220 lab=vss}
C {sym/pfet.sym} 2000 3750 0 0 {name=Na1p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 3720 0 0 {name=l1221 lab=trim1}
C {lab_pin.sym} 2020 3780 0 0 {name=l1222 lab=add1}
C {lab_pin.sym} 1980 3750 0 0 {name=l1223 lab=trim4}
C {lab_pin.sym} 2020 3750 0 0 {name=l1224 lab=vdd}
C {sym/pfet.sym} 0 4000 0 0 {name=Nk2u model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 3970 0 0 {name=l1225 lab=vdd}
C {lab_pin.sym} 20 4030 0 0 {name=l1226 lab=keep2}
C {lab_pin.sym} -20 4000 0 0 {name=l1227 lab=trim4}
C {lab_pin.sym} 20 4000 0 0 {name=l1228 lab=vdd}
C {sym/nfet.sym} 400 4000 0 0 {name=Nk2n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 3970 0 0 {name=l1229 lab=keep2}
C {lab_pin.sym} 420 4030 0 0 {name=l1230 lab=trimb2}
C {lab_pin.sym} 380 4000 0 0 {name=l1231 lab=trim4}
C {lab_pin.sym} 420 4000 0 0 {name=l1232 lab=vss}
C {sym/pfet.sym} 800 4000 0 0 {name=Nk2p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 3970 0 0 {name=l1233 lab=trimb2}
C {lab_pin.sym} 820 4030 0 0 {name=l1234 lab=keep2}
C {lab_pin.sym} 780 4000 0 0 {name=l1235 lab=trimb4}
C {lab_pin.sym} 820 4000 0 0 {name=l1236 lab=vdd}
C {sym/nfet.sym} 1200 4000 0 0 {name=Na2d model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 3970 0 0 {name=l1237 lab=add2}
C {lab_pin.sym} 1220 4030 0 0 {name=l1238 lab=vss}
C {lab_pin.sym} 1180 4000 0 0 {name=l1239 lab=trim4}
C {lab_pin.sym} 1220 4000 0 0 {name=l1240 lab=vss}
C {sym/nfet.sym} 1600 4000 0 0 {name=Na2n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 3970 0 0 {name=l1241 lab=add2}
C {lab_pin.sym} 1620 4030 0 0 {name=l1242 lab=trim2}
C {lab_pin.sym} 1580 4000 0 0 {name=l1243 lab=trimb4}
C {lab_pin.sym} 1620 4000 0 0 {name=l1244 lab=vss}
C {sym/pfet.sym} 2000 4000 0 0 {name=Na2p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 3970 0 0 {name=l1245 lab=trim2}
C {lab_pin.sym} 2020 4030 0 0 {name=l1246 lab=add2}
C {lab_pin.sym} 1980 4000 0 0 {name=l1247 lab=trim4}
C {lab_pin.sym} 2020 4000 0 0 {name=l1248 lab=vdd}
C {sym/pfet.sym} 0 4250 0 0 {name=Nk3u model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 4220 0 0 {name=l1249 lab=vdd}
C {lab_pin.sym} 20 4280 0 0 {name=l1250 lab=keep3}
C {lab_pin.sym} -20 4250 0 0 {name=l1251 lab=trim4}
C {lab_pin.sym} 20 4250 0 0 {name=l1252 lab=vdd}
C {sym/nfet.sym} 400 4250 0 0 {name=Nk3n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 4220 0 0 {name=l1253 lab=keep3}
C {lab_pin.sym} 420 4280 0 0 {name=l1254 lab=trimb3}
C {lab_pin.sym} 380 4250 0 0 {name=l1255 lab=trim4}
C {lab_pin.sym} 420 4250 0 0 {name=l1256 lab=vss}
C {sym/pfet.sym} 800 4250 0 0 {name=Nk3p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 4220 0 0 {name=l1257 lab=trimb3}
C {lab_pin.sym} 820 4280 0 0 {name=l1258 lab=keep3}
C {lab_pin.sym} 780 4250 0 0 {name=l1259 lab=trimb4}
C {lab_pin.sym} 820 4250 0 0 {name=l1260 lab=vdd}
C {sym/nfet.sym} 1200 4250 0 0 {name=Na3d model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 4220 0 0 {name=l1261 lab=add3}
C {lab_pin.sym} 1220 4280 0 0 {name=l1262 lab=vss}
C {lab_pin.sym} 1180 4250 0 0 {name=l1263 lab=trim4}
C {lab_pin.sym} 1220 4250 0 0 {name=l1264 lab=vss}
C {sym/nfet.sym} 1600 4250 0 0 {name=Na3n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 4220 0 0 {name=l1265 lab=add3}
C {lab_pin.sym} 1620 4280 0 0 {name=l1266 lab=trim3}
C {lab_pin.sym} 1580 4250 0 0 {name=l1267 lab=trimb4}
C {lab_pin.sym} 1620 4250 0 0 {name=l1268 lab=vss}
C {sym/pfet.sym} 2000 4250 0 0 {name=Na3p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 4220 0 0 {name=l1269 lab=trim3}
C {lab_pin.sym} 2020 4280 0 0 {name=l1270 lab=add3}
C {lab_pin.sym} 1980 4250 0 0 {name=l1271 lab=trim4}
C {lab_pin.sym} 2020 4250 0 0 {name=l1272 lab=vdd}
C {sym/cap.sym} 0 4500 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 0 4470 0 0 {name=l1273 lab=en}
C {lab_pin.sym} 0 4530 0 0 {name=l1274 lab=vss}
C {sym/cap.sym} 400 4500 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 400 4470 0 0 {name=l1275 lab=enb}
C {lab_pin.sym} 400 4530 0 0 {name=l1276 lab=vss}
C {sym/cap.sym} 800 4500 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 800 4470 0 0 {name=l1277 lab=enb_n}
C {lab_pin.sym} 800 4530 0 0 {name=l1278 lab=vss}
C {sym/cap.sym} 1200 4500 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 1200 4470 0 0 {name=l1279 lab=fon}
C {lab_pin.sym} 1200 4530 0 0 {name=l1280 lab=vss}
C {sym/cap.sym} 1600 4500 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 1600 4470 0 0 {name=l1281 lab=fonb}
C {lab_pin.sym} 1600 4530 0 0 {name=l1282 lab=vss}
C {sym/cap.sym} 2000 4500 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 2000 4470 0 0 {name=l1283 lab=fonb_n}
C {lab_pin.sym} 2000 4530 0 0 {name=l1284 lab=vss}
C {sym/cap.sym} 2400 4500 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 2400 4470 0 0 {name=l1285 lab=fub}
C {lab_pin.sym} 2400 4530 0 0 {name=l1286 lab=vss}
C {sym/cap.sym} 2800 4500 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 2800 4470 0 0 {name=l1287 lab=swu}
C {lab_pin.sym} 2800 4530 0 0 {name=l1288 lab=vss}
C {sym/cap.sym} 0 4750 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 0 4720 0 0 {name=l1289 lab=swd}
C {lab_pin.sym} 0 4780 0 0 {name=l1290 lab=vss}
C {sym/cap.sym} 400 4750 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 400 4720 0 0 {name=l1291 lab=ps}
C {lab_pin.sym} 400 4780 0 0 {name=l1292 lab=vss}
C {sym/cap.sym} 800 4750 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 800 4720 0 0 {name=l1293 lab=ns}
C {lab_pin.sym} 800 4780 0 0 {name=l1294 lab=vss}
C {sym/cap.sym} 1200 4750 0 0 {name=C14 value=\{wire_cap\}}
C {lab_pin.sym} 1200 4720 0 0 {name=l1295 lab=pr1}
C {lab_pin.sym} 1200 4780 0 0 {name=l1296 lab=vss}
C {sym/cap.sym} 1600 4750 0 0 {name=C15 value=\{wire_cap\}}
C {lab_pin.sym} 1600 4720 0 0 {name=l1297 lab=pr2}
C {lab_pin.sym} 1600 4780 0 0 {name=l1298 lab=vss}
C {sym/cap.sym} 2000 4750 0 0 {name=C16 value=\{wire_cap\}}
C {lab_pin.sym} 2000 4720 0 0 {name=l1299 lab=pt}
C {lab_pin.sym} 2000 4780 0 0 {name=l1300 lab=vss}
C {sym/cap.sym} 2400 4750 0 0 {name=C17 value=\{wire_cap\}}
C {lab_pin.sym} 2400 4720 0 0 {name=l1301 lab=itrim}
C {lab_pin.sym} 2400 4780 0 0 {name=l1302 lab=vss}
C {sym/cap.sym} 2800 4750 0 0 {name=C18 value=\{wire_cap\}}
C {lab_pin.sym} 2800 4720 0 0 {name=l1303 lab=nr1}
C {lab_pin.sym} 2800 4780 0 0 {name=l1304 lab=vss}
C {sym/cap.sym} 0 5000 0 0 {name=C19 value=\{wire_cap\}}
C {lab_pin.sym} 0 4970 0 0 {name=l1305 lab=po}
C {lab_pin.sym} 0 5030 0 0 {name=l1306 lab=vss}
C {sym/cap.sym} 400 5000 0 0 {name=C20 value=\{wire_cap\}}
C {lab_pin.sym} 400 4970 0 0 {name=l1307 lab=sd0}
C {lab_pin.sym} 400 5030 0 0 {name=l1308 lab=vss}
C {sym/cap.sym} 800 5000 0 0 {name=C21 value=\{wire_cap\}}
C {lab_pin.sym} 800 4970 0 0 {name=l1309 lab=sd1}
C {lab_pin.sym} 800 5030 0 0 {name=l1310 lab=vss}
C {sym/cap.sym} 1200 5000 0 0 {name=C22 value=\{wire_cap\}}
C {lab_pin.sym} 1200 4970 0 0 {name=l1311 lab=sd2}
C {lab_pin.sym} 1200 5030 0 0 {name=l1312 lab=vss}
C {sym/cap.sym} 1600 5000 0 0 {name=C23 value=\{wire_cap\}}
C {lab_pin.sym} 1600 4970 0 0 {name=l1313 lab=sd3}
C {lab_pin.sym} 1600 5030 0 0 {name=l1314 lab=vss}
C {sym/cap.sym} 2000 5000 0 0 {name=C24 value=\{wire_cap\}}
C {lab_pin.sym} 2000 4970 0 0 {name=l1315 lab=sd4}
C {lab_pin.sym} 2000 5030 0 0 {name=l1316 lab=vss}
C {sym/cap.sym} 2400 5000 0 0 {name=C25 value=\{wire_cap\}}
C {lab_pin.sym} 2400 4970 0 0 {name=l1317 lab=so0}
C {lab_pin.sym} 2400 5030 0 0 {name=l1318 lab=vss}
C {sym/cap.sym} 2800 5000 0 0 {name=C26 value=\{wire_cap\}}
C {lab_pin.sym} 2800 4970 0 0 {name=l1319 lab=so1}
C {lab_pin.sym} 2800 5030 0 0 {name=l1320 lab=vss}
C {sym/cap.sym} 0 5250 0 0 {name=C27 value=\{wire_cap\}}
C {lab_pin.sym} 0 5220 0 0 {name=l1321 lab=so2}
C {lab_pin.sym} 0 5280 0 0 {name=l1322 lab=vss}
C {sym/cap.sym} 400 5250 0 0 {name=C28 value=\{wire_cap\}}
C {lab_pin.sym} 400 5220 0 0 {name=l1323 lab=so3}
C {lab_pin.sym} 400 5280 0 0 {name=l1324 lab=vss}
C {sym/cap.sym} 800 5250 0 0 {name=C29 value=\{wire_cap\}}
C {lab_pin.sym} 800 5220 0 0 {name=l1325 lab=so4}
C {lab_pin.sym} 800 5280 0 0 {name=l1326 lab=vss}
C {sym/cap.sym} 1200 5250 0 0 {name=C30 value=\{wire_cap\}}
C {lab_pin.sym} 1200 5220 0 0 {name=l1327 lab=so5}
C {lab_pin.sym} 1200 5280 0 0 {name=l1328 lab=vss}
C {sym/cap.sym} 1600 5250 0 0 {name=C31 value=\{wire_cap\}}
C {lab_pin.sym} 1600 5220 0 0 {name=l1329 lab=trimb0}
C {lab_pin.sym} 1600 5280 0 0 {name=l1330 lab=vss}
C {sym/cap.sym} 2000 5250 0 0 {name=C32 value=\{wire_cap\}}
C {lab_pin.sym} 2000 5220 0 0 {name=l1331 lab=trimb1}
C {lab_pin.sym} 2000 5280 0 0 {name=l1332 lab=vss}
C {sym/cap.sym} 2400 5250 0 0 {name=C33 value=\{wire_cap\}}
C {lab_pin.sym} 2400 5220 0 0 {name=l1333 lab=trimb2}
C {lab_pin.sym} 2400 5280 0 0 {name=l1334 lab=vss}
C {sym/cap.sym} 2800 5250 0 0 {name=C34 value=\{wire_cap\}}
C {lab_pin.sym} 2800 5220 0 0 {name=l1335 lab=trimb3}
C {lab_pin.sym} 2800 5280 0 0 {name=l1336 lab=vss}
C {sym/cap.sym} 0 5500 0 0 {name=C35 value=\{wire_cap\}}
C {lab_pin.sym} 0 5470 0 0 {name=l1337 lab=trimb4}
C {lab_pin.sym} 0 5530 0 0 {name=l1338 lab=vss}
C {sym/cap.sym} 400 5500 0 0 {name=C36 value=\{wire_cap\}}
C {lab_pin.sym} 400 5470 0 0 {name=l1339 lab=keep0}
C {lab_pin.sym} 400 5530 0 0 {name=l1340 lab=vss}
C {sym/cap.sym} 800 5500 0 0 {name=C37 value=\{wire_cap\}}
C {lab_pin.sym} 800 5470 0 0 {name=l1341 lab=keep1}
C {lab_pin.sym} 800 5530 0 0 {name=l1342 lab=vss}
C {sym/cap.sym} 1200 5500 0 0 {name=C38 value=\{wire_cap\}}
C {lab_pin.sym} 1200 5470 0 0 {name=l1343 lab=keep2}
C {lab_pin.sym} 1200 5530 0 0 {name=l1344 lab=vss}
C {sym/cap.sym} 1600 5500 0 0 {name=C39 value=\{wire_cap\}}
C {lab_pin.sym} 1600 5470 0 0 {name=l1345 lab=keep3}
C {lab_pin.sym} 1600 5530 0 0 {name=l1346 lab=vss}
C {sym/cap.sym} 2000 5500 0 0 {name=C40 value=\{wire_cap\}}
C {lab_pin.sym} 2000 5470 0 0 {name=l1347 lab=add0}
C {lab_pin.sym} 2000 5530 0 0 {name=l1348 lab=vss}
C {sym/cap.sym} 2400 5500 0 0 {name=C41 value=\{wire_cap\}}
C {lab_pin.sym} 2400 5470 0 0 {name=l1349 lab=add1}
C {lab_pin.sym} 2400 5530 0 0 {name=l1350 lab=vss}
C {sym/cap.sym} 2800 5500 0 0 {name=C42 value=\{wire_cap\}}
C {lab_pin.sym} 2800 5470 0 0 {name=l1351 lab=add2}
C {lab_pin.sym} 2800 5530 0 0 {name=l1352 lab=vss}
C {sym/cap.sym} 0 5750 0 0 {name=C43 value=\{wire_cap\}}
C {lab_pin.sym} 0 5720 0 0 {name=l1353 lab=add3}
C {lab_pin.sym} 0 5780 0 0 {name=l1354 lab=vss}
