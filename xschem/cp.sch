v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 920 0 0 {name=p3 lab=upb}
C {ipin.sym} 200 1320 0 0 {name=p4 lab=dn}
C {iopin.sym} 3700 1060 0 0 {name=p5 lab=vctrl}
C {iopin.sym} 1250 1780 2 0 {name=p6 lab=iref}
C {ipin.sym} -920 3400 0 0 {name=p13 lab=trim4}
C {ipin.sym} -920 3020 0 0 {name=p7 lab=trim3}
C {ipin.sym} -920 2640 0 0 {name=p8 lab=trim2}
C {ipin.sym} -920 2260 0 0 {name=p9 lab=trim1}
C {ipin.sym} -920 1880 0 0 {name=p10 lab=trim0}
C {ipin.sym} -300 -220 0 0 {name=p11 lab=cp_en}
C {ipin.sym} -300 -140 0 0 {name=p12 lab=force_up}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 0 160 0 0 {name=N2 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 640 0 0 1 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 300 0 0 0 {name=N4 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 640 220 0 1 {name=N5 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 600 420 0 0 {name=N6 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1000 0 0 0 {name=N7 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1000 160 0 0 {name=N8 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1740 0 0 1 {name=N9 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1400 0 0 0 {name=N10 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1740 220 0 1 {name=N11 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1700 420 0 0 {name=N12 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 2100 0 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 2100 160 0 0 {name=N14 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 600 860 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 820 860 2 1 {name=N16 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1220 860 0 0 {name=N17 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1020 740 0 0 {name=N18 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 600 1260 0 0 {name=N19 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 820 1260 2 1 {name=N20 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1220 1260 0 0 {name=N21 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1020 1140 0 0 {name=N22 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3000 1240 0 0 {name=N43 model=nmos_lvt nfin=8 l=42n}
C {sym/nfet.sym} 3000 1440 0 0 {name=N44 model=nmos_lvt nfin=6 l=21n}
C {sym/nfet.sym} 3400 1240 0 0 {name=N51 model=nmos_lvt nfin=8 l=42n}
C {sym/nfet.sym} 3400 1440 0 0 {name=N52 model=nmos_lvt nfin=6 l=21n}
C {sym/pfet.sym} 2600 700 0 0 {name=N48 model=pmos_lvt nfin=2 l=21n}
C {sym/pfet.sym} 2600 900 0 0 {name=N25 model=pmos_lvt nfin=8 l=42n}
C {sym/pfet.sym} 3400 700 0 0 {name=N49 model=pmos_lvt nfin=6 l=21n}
C {sym/pfet.sym} 3400 900 0 0 {name=N50 model=pmos_lvt nfin=26 l=42n}
C {sym/pfet.sym} 3000 700 0 0 {name=N53 model=pmos_lvt nfin=6 l=21n}
C {sym/pfet.sym} 3000 900 0 0 {name=N26 model=pmos_lvt nfin=26 l=42n}
C {sym/cap.sym} 2700 1050 0 0 {name=C1 value=\{100f*cap_scale\}}
C {sym/cap.sym} 3100 1160 0 0 {name=C2 value=\{100f*cap_scale\}}
C {sym/nfet.sym} 2600 1240 0 0 {name=Nco model=nmos_slvt nfin=32 l=42n}
C {sym/nfet.sym} 1450 1860 0 0 {name=Nd0 model=nmos_lvt nfin=13 l=336n}
C {sym/nfet.sym} 1450 2060 0 0 {name=Nsd0 model=nmos_lvt nfin=13 l=21n}
C {sym/nfet.sym} 1710 1860 0 0 {name=Nd1 model=nmos_lvt nfin=1 l=336n}
C {sym/nfet.sym} 1710 2060 0 0 {name=Nsd1 model=nmos_lvt nfin=1 l=21n}
C {sym/nfet.sym} 1970 1860 0 0 {name=Nd2 model=nmos_lvt nfin=2 l=336n}
C {sym/nfet.sym} 1970 2060 0 0 {name=Nsd2 model=nmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 2230 1860 0 0 {name=Nd3 model=nmos_lvt nfin=4 l=336n}
C {sym/nfet.sym} 2230 2060 0 0 {name=Nsd3 model=nmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 2490 1860 0 0 {name=Nd4 model=nmos_lvt nfin=8 l=336n}
C {sym/nfet.sym} 2490 2060 0 0 {name=Nsd4 model=nmos_lvt nfin=8 l=21n}
C {sym/nfet.sym} 2800 1860 0 0 {name=No0 model=nmos_lvt nfin=12 l=336n}
C {sym/nfet.sym} 2800 2060 0 0 {name=Nso0 model=nmos_lvt nfin=12 l=21n}
C {sym/nfet.sym} 3060 1860 0 0 {name=No1 model=nmos_lvt nfin=1 l=336n}
C {sym/nfet.sym} 3060 2060 0 0 {name=Nso1 model=nmos_lvt nfin=1 l=21n}
C {sym/nfet.sym} 3320 1860 0 0 {name=No2 model=nmos_lvt nfin=2 l=336n}
C {sym/nfet.sym} 3320 2060 0 0 {name=Nso2 model=nmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 3580 1860 0 0 {name=No3 model=nmos_lvt nfin=4 l=336n}
C {sym/nfet.sym} 3580 2060 0 0 {name=Nso3 model=nmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 3840 1860 0 0 {name=No4 model=nmos_lvt nfin=8 l=336n}
C {sym/nfet.sym} 3840 2060 0 0 {name=Nso4 model=nmos_lvt nfin=8 l=21n}
C {sym/nfet.sym} 4100 1860 0 0 {name=No5 model=nmos_lvt nfin=16 l=336n}
C {sym/nfet.sym} 4100 2060 0 0 {name=Nso5 model=nmos_lvt nfin=16 l=21n}
C {sym/pfet.sym} -800 1800 0 0 {name=Ni0p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -800 1960 0 0 {name=Ni0n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -800 2180 0 0 {name=Ni1p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -800 2340 0 0 {name=Ni1n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -800 2560 0 0 {name=Ni2p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -800 2720 0 0 {name=Ni2n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -800 2940 0 0 {name=Ni3p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -800 3100 0 0 {name=Ni3n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -800 3320 0 0 {name=Ni4p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -800 3480 0 0 {name=Ni4n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -60 1700 0 0 {name=Nk0u model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -460 1820 0 0 {name=Nk0n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -260 1820 2 1 {name=Nk0p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 780 1820 0 0 {name=Na0d model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 360 1820 0 0 {name=Na0n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 560 1820 2 1 {name=Na0p model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -60 2080 0 0 {name=Nk1u model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -460 2200 0 0 {name=Nk1n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -260 2200 2 1 {name=Nk1p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 780 2200 0 0 {name=Na1d model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 360 2200 0 0 {name=Na1n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 560 2200 2 1 {name=Na1p model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -60 2460 0 0 {name=Nk2u model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -460 2580 0 0 {name=Nk2n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -260 2580 2 1 {name=Nk2p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 780 2580 0 0 {name=Na2d model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 360 2580 0 0 {name=Na2n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 560 2580 2 1 {name=Na2p model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -60 2840 0 0 {name=Nk3u model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -460 2960 0 0 {name=Nk3n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -260 2960 2 1 {name=Nk3p model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 780 2960 0 0 {name=Na3d model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 360 2960 0 0 {name=Na3n model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 560 2960 2 1 {name=Na3p model=pmos_rvt nfin=2 l=21n}
C {sym/cap.sym} 1140 140 0 0 {name=C3 value=\{wire_cap\}}
C {sym/cap.sym} 860 170 0 0 {name=C4 value=\{wire_cap\}}
C {sym/cap.sym} 700 360 0 0 {name=C5 value=\{wire_cap\}}
C {sym/cap.sym} 2240 140 0 0 {name=C6 value=\{wire_cap\}}
C {sym/cap.sym} 1960 170 0 0 {name=C7 value=\{wire_cap\}}
C {sym/cap.sym} 1800 360 0 0 {name=C8 value=\{wire_cap\}}
C {sym/cap.sym} 180 140 0 0 {name=C9 value=\{wire_cap\}}
C {sym/cap.sym} 1500 860 0 0 {name=C10 value=\{wire_cap\}}
C {sym/cap.sym} 1500 1260 0 0 {name=C11 value=\{wire_cap\}}
C {sym/cap.sym} 3480 840 0 0 {name=C12 value=\{wire_cap\}}
C {sym/cap.sym} 3480 1380 0 0 {name=C13 value=\{wire_cap\}}
C {sym/cap.sym} 2680 840 0 0 {name=C14 value=\{wire_cap\}}
C {sym/cap.sym} 3080 840 0 0 {name=C15 value=\{wire_cap\}}
C {sym/cap.sym} 2840 1050 0 0 {name=C16 value=\{wire_cap\}}
C {sym/cap.sym} 3240 1160 0 0 {name=C17 value=\{wire_cap\}}
C {sym/cap.sym} 3080 1380 0 0 {name=C18 value=\{wire_cap\}}
C {sym/cap.sym} 2700 1680 0 0 {name=C19 value=\{wire_cap\}}
C {sym/cap.sym} 1530 2000 0 0 {name=C20 value=\{wire_cap\}}
C {sym/cap.sym} 1790 2000 0 0 {name=C21 value=\{wire_cap\}}
C {sym/cap.sym} 2050 2000 0 0 {name=C22 value=\{wire_cap\}}
C {sym/cap.sym} 2310 2000 0 0 {name=C23 value=\{wire_cap\}}
C {sym/cap.sym} 2570 2000 0 0 {name=C24 value=\{wire_cap\}}
C {sym/cap.sym} 2880 2000 0 0 {name=C25 value=\{wire_cap\}}
C {sym/cap.sym} 3140 2000 0 0 {name=C26 value=\{wire_cap\}}
C {sym/cap.sym} 3400 2000 0 0 {name=C27 value=\{wire_cap\}}
C {sym/cap.sym} 3660 2000 0 0 {name=C28 value=\{wire_cap\}}
C {sym/cap.sym} 3920 2000 0 0 {name=C29 value=\{wire_cap\}}
C {sym/cap.sym} 4180 2000 0 0 {name=C30 value=\{wire_cap\}}
C {sym/cap.sym} -640 1940 0 0 {name=C31 value=\{wire_cap\}}
C {sym/cap.sym} -640 2320 0 0 {name=C32 value=\{wire_cap\}}
C {sym/cap.sym} -640 2700 0 0 {name=C33 value=\{wire_cap\}}
C {sym/cap.sym} -640 3080 0 0 {name=C34 value=\{wire_cap\}}
C {sym/cap.sym} -640 3460 0 0 {name=C35 value=\{wire_cap\}}
C {sym/cap.sym} 60 1820 0 0 {name=C36 value=\{wire_cap\}}
C {sym/cap.sym} 60 2200 0 0 {name=C37 value=\{wire_cap\}}
C {sym/cap.sym} 60 2580 0 0 {name=C38 value=\{wire_cap\}}
C {sym/cap.sym} 60 2960 0 0 {name=C39 value=\{wire_cap\}}
C {sym/cap.sym} 940 1820 0 0 {name=C40 value=\{wire_cap\}}
C {sym/cap.sym} 940 2200 0 0 {name=C41 value=\{wire_cap\}}
C {sym/cap.sym} 940 2580 0 0 {name=C42 value=\{wire_cap\}}
C {sym/cap.sym} 940 2960 0 0 {name=C43 value=\{wire_cap\}}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 100 80 0 0 {name=l5 lab=fub}
C {lab_pin.sym} 180 170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 680 300 0 0 {name=l14 lab=enb_n}
C {lab_pin.sym} 700 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 160 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1020 190 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 700 110 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 860 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1240 80 0 1 {name=l22 lab=en}
C {lab_pin.sym} 1140 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1720 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1720 220 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1720 420 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1720 450 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 1780 300 0 0 {name=l31 lab=fonb_n}
C {lab_pin.sym} 1800 390 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2120 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2120 160 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2120 190 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 1800 110 0 0 {name=l37 lab=fonb}
C {lab_pin.sym} 1960 200 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2340 80 0 1 {name=l39 lab=fon}
C {lab_pin.sym} 2240 170 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 620 860 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 840 860 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 580 860 0 0 {name=l43 lab=en}
C {lab_pin.sym} 800 860 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1040 740 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1040 710 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1000 740 0 0 {name=l47 lab=cp_en}
C {lab_pin.sym} 1240 860 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1240 890 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1200 860 0 0 {name=l50 lab=fon}
C {lab_pin.sym} 1500 890 0 1 {name=l51 lab=vss}
C {lab_wire.sym} 1700 800 0 0 {name=l52 lab=swu}
C {lab_pin.sym} 620 1260 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 840 1260 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 580 1260 0 0 {name=l55 lab=en}
C {lab_pin.sym} 800 1260 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1040 1140 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 1110 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1000 1140 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1240 1260 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1240 1290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1200 1260 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1500 1290 0 1 {name=l63 lab=vss}
C {lab_wire.sym} 1700 1200 0 0 {name=l64 lab=swd}
C {lab_pin.sym} 2620 700 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2620 670 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2580 700 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2620 900 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2680 870 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 2620 780 0 0 {name=l70 lab=pr1}
C {lab_pin.sym} 2620 1240 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2580 1240 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 3020 700 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3020 670 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3080 870 0 1 {name=l77 lab=vss}
C {lab_wire.sym} 3020 780 0 0 {name=l78 lab=pr2}
C {lab_pin.sym} 3020 1240 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3020 1440 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3020 1470 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2980 1440 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 3080 1410 0 1 {name=l83 lab=vss}
C {lab_wire.sym} 3020 1320 0 0 {name=l84 lab=nr1}
C {lab_pin.sym} 3420 700 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3420 670 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3420 900 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3480 870 0 1 {name=l88 lab=vss}
C {lab_wire.sym} 3420 780 0 0 {name=l89 lab=ps}
C {lab_pin.sym} 3420 1240 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 3420 1440 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3420 1470 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 3480 1410 0 1 {name=l93 lab=vss}
C {lab_wire.sym} 3420 1320 0 0 {name=l94 lab=ns}
C {lab_wire.sym} 2660 990 0 0 {name=l95 lab=pt}
C {lab_pin.sym} 2700 1080 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2840 1080 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 3180 1100 0 0 {name=l98 lab=itrim}
C {lab_pin.sym} 3100 1190 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3240 1190 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2820 1860 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2820 2060 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2820 2090 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2780 2060 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2880 2030 0 1 {name=l105 lab=vss}
C {lab_wire.sym} 2820 1940 0 0 {name=l106 lab=so0}
C {lab_pin.sym} 2780 1860 0 0 {name=l107 lab=iref}
C {lab_pin.sym} 3080 1860 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 3080 2060 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 3080 2090 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3040 2060 0 0 {name=l111 lab=add0}
C {lab_pin.sym} 3140 2030 0 1 {name=l112 lab=vss}
C {lab_wire.sym} 3080 1940 0 0 {name=l113 lab=so1}
C {lab_pin.sym} 3040 1860 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 3340 1860 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3340 2060 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 3340 2090 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 3300 2060 0 0 {name=l118 lab=add1}
C {lab_pin.sym} 3400 2030 0 1 {name=l119 lab=vss}
C {lab_wire.sym} 3340 1940 0 0 {name=l120 lab=so2}
C {lab_pin.sym} 3300 1860 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 3600 1860 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 3600 2060 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3600 2090 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 3560 2060 0 0 {name=l125 lab=add2}
C {lab_pin.sym} 3660 2030 0 1 {name=l126 lab=vss}
C {lab_wire.sym} 3600 1940 0 0 {name=l127 lab=so3}
C {lab_pin.sym} 3560 1860 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 3860 1860 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 3860 2060 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3860 2090 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3820 2060 0 0 {name=l132 lab=add3}
C {lab_pin.sym} 3920 2030 0 1 {name=l133 lab=vss}
C {lab_wire.sym} 3860 1940 0 0 {name=l134 lab=so4}
C {lab_pin.sym} 3820 1860 0 0 {name=l135 lab=iref}
C {lab_pin.sym} 4120 1860 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 4120 2060 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 4120 2090 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 4080 2060 0 0 {name=l139 lab=trim4}
C {lab_pin.sym} 4180 2030 0 1 {name=l140 lab=vss}
C {lab_wire.sym} 4120 1940 0 0 {name=l141 lab=so5}
C {lab_pin.sym} 4080 1860 0 0 {name=l142 lab=iref}
C {lab_wire.sym} 2620 1600 0 0 {name=l143 lab=po}
C {lab_pin.sym} 2700 1710 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1470 1860 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1470 2060 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1470 2090 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1430 2060 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1530 2030 0 1 {name=l149 lab=vss}
C {lab_wire.sym} 1470 1940 0 0 {name=l150 lab=sd0}
C {lab_pin.sym} 1730 1860 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1730 2060 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1730 2090 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1690 2060 0 0 {name=l154 lab=keep0}
C {lab_pin.sym} 1790 2030 0 1 {name=l155 lab=vss}
C {lab_wire.sym} 1730 1940 0 0 {name=l156 lab=sd1}
C {lab_pin.sym} 1990 1860 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1990 2060 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1990 2090 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1950 2060 0 0 {name=l160 lab=keep1}
C {lab_pin.sym} 2050 2030 0 1 {name=l161 lab=vss}
C {lab_wire.sym} 1990 1940 0 0 {name=l162 lab=sd2}
C {lab_pin.sym} 2250 1860 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2250 2060 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2250 2090 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2210 2060 0 0 {name=l166 lab=keep2}
C {lab_pin.sym} 2310 2030 0 1 {name=l167 lab=vss}
C {lab_wire.sym} 2250 1940 0 0 {name=l168 lab=sd3}
C {lab_pin.sym} 2510 1860 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2510 2060 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2510 2090 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2470 2060 0 0 {name=l172 lab=keep3}
C {lab_pin.sym} 2570 2030 0 1 {name=l173 lab=vss}
C {lab_wire.sym} 2510 1940 0 0 {name=l174 lab=sd4}
C {lab_pin.sym} -780 1800 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} -780 1770 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} -780 1960 0 1 {name=l177 lab=vss}
C {lab_pin.sym} -780 1990 0 1 {name=l178 lab=vss}
C {lab_pin.sym} -640 1970 0 1 {name=l179 lab=vss}
C {lab_wire.sym} -720 1880 0 0 {name=l180 lab=trimb0}
C {lab_pin.sym} -440 1820 0 1 {name=l181 lab=vss}
C {lab_pin.sym} -240 1820 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} -480 1820 0 0 {name=l183 lab=trim4}
C {lab_pin.sym} -280 1820 0 0 {name=l184 lab=trimb4}
C {lab_pin.sym} -40 1700 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} -40 1670 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} -80 1700 0 0 {name=l187 lab=trim4}
C {lab_pin.sym} 60 1850 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 140 1760 0 1 {name=l189 lab=keep0}
C {lab_pin.sym} 380 1820 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 580 1820 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 340 1820 0 0 {name=l192 lab=trimb4}
C {lab_pin.sym} 540 1820 0 0 {name=l193 lab=trim4}
C {lab_pin.sym} 300 1880 0 0 {name=l194 lab=trim0}
C {lab_pin.sym} 800 1820 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 800 1850 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 760 1820 0 0 {name=l197 lab=trim4}
C {lab_pin.sym} 940 1850 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1020 1760 0 1 {name=l199 lab=add0}
C {lab_pin.sym} -780 2180 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} -780 2150 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -780 2340 0 1 {name=l202 lab=vss}
C {lab_pin.sym} -780 2370 0 1 {name=l203 lab=vss}
C {lab_pin.sym} -640 2350 0 1 {name=l204 lab=vss}
C {lab_wire.sym} -720 2260 0 0 {name=l205 lab=trimb1}
C {lab_pin.sym} -440 2200 0 1 {name=l206 lab=vss}
C {lab_pin.sym} -240 2200 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} -480 2200 0 0 {name=l208 lab=trim4}
C {lab_pin.sym} -280 2200 0 0 {name=l209 lab=trimb4}
C {lab_pin.sym} -40 2080 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} -40 2050 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} -80 2080 0 0 {name=l212 lab=trim4}
C {lab_pin.sym} 60 2230 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 140 2140 0 1 {name=l214 lab=keep1}
C {lab_pin.sym} 380 2200 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 580 2200 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 340 2200 0 0 {name=l217 lab=trimb4}
C {lab_pin.sym} 540 2200 0 0 {name=l218 lab=trim4}
C {lab_pin.sym} 300 2260 0 0 {name=l219 lab=trim1}
C {lab_pin.sym} 800 2200 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 800 2230 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 760 2200 0 0 {name=l222 lab=trim4}
C {lab_pin.sym} 940 2230 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1020 2140 0 1 {name=l224 lab=add1}
C {lab_pin.sym} -780 2560 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -780 2530 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} -780 2720 0 1 {name=l227 lab=vss}
C {lab_pin.sym} -780 2750 0 1 {name=l228 lab=vss}
C {lab_pin.sym} -640 2730 0 1 {name=l229 lab=vss}
C {lab_wire.sym} -720 2640 0 0 {name=l230 lab=trimb2}
C {lab_pin.sym} -440 2580 0 1 {name=l231 lab=vss}
C {lab_pin.sym} -240 2580 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} -480 2580 0 0 {name=l233 lab=trim4}
C {lab_pin.sym} -280 2580 0 0 {name=l234 lab=trimb4}
C {lab_pin.sym} -40 2460 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} -40 2430 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} -80 2460 0 0 {name=l237 lab=trim4}
C {lab_pin.sym} 60 2610 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 140 2520 0 1 {name=l239 lab=keep2}
C {lab_pin.sym} 380 2580 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 580 2580 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 340 2580 0 0 {name=l242 lab=trimb4}
C {lab_pin.sym} 540 2580 0 0 {name=l243 lab=trim4}
C {lab_pin.sym} 300 2640 0 0 {name=l244 lab=trim2}
C {lab_pin.sym} 800 2580 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 800 2610 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 760 2580 0 0 {name=l247 lab=trim4}
C {lab_pin.sym} 940 2610 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 1020 2520 0 1 {name=l249 lab=add2}
C {lab_pin.sym} -780 2940 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} -780 2910 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} -780 3100 0 1 {name=l252 lab=vss}
C {lab_pin.sym} -780 3130 0 1 {name=l253 lab=vss}
C {lab_pin.sym} -640 3110 0 1 {name=l254 lab=vss}
C {lab_wire.sym} -720 3020 0 0 {name=l255 lab=trimb3}
C {lab_pin.sym} -440 2960 0 1 {name=l256 lab=vss}
C {lab_pin.sym} -240 2960 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} -480 2960 0 0 {name=l258 lab=trim4}
C {lab_pin.sym} -280 2960 0 0 {name=l259 lab=trimb4}
C {lab_pin.sym} -40 2840 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} -40 2810 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} -80 2840 0 0 {name=l262 lab=trim4}
C {lab_pin.sym} 60 2990 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 140 2900 0 1 {name=l264 lab=keep3}
C {lab_pin.sym} 380 2960 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 580 2960 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 340 2960 0 0 {name=l267 lab=trimb4}
C {lab_pin.sym} 540 2960 0 0 {name=l268 lab=trim4}
C {lab_pin.sym} 300 3020 0 0 {name=l269 lab=trim3}
C {lab_pin.sym} 800 2960 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 800 2990 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 760 2960 0 0 {name=l272 lab=trim4}
C {lab_pin.sym} 940 2990 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 1020 2900 0 1 {name=l274 lab=add3}
C {lab_pin.sym} -780 3320 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} -780 3290 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} -780 3480 0 1 {name=l277 lab=vss}
C {lab_pin.sym} -780 3510 0 1 {name=l278 lab=vss}
C {lab_pin.sym} -640 3490 0 1 {name=l279 lab=vss}
C {lab_wire.sym} -720 3400 0 0 {name=l280 lab=trimb4}
N -20 0 -20 80 {lab=force_up}
N -20 80 -20 160 {lab=force_up}
N 20 30 20 80 {lab=fub}
N 20 80 20 130 {lab=fub}
N -20 -140 -20 0 {lab=force_up}
N 20 80 180 80 {lab=fub}
N 180 80 280 80 {lab=fub}
N 180 80 180 110 {lab=fub}
N 320 30 320 60 {lab=enb}
N 320 60 620 60 {lab=enb}
N 620 30 620 60 {lab=enb}
N 620 60 620 110 {lab=enb}
N 620 110 620 190 {lab=enb}
N 620 250 620 300 {lab=enb_n}
N 620 300 620 390 {lab=enb_n}
N 620 300 700 300 {lab=enb_n}
N 700 300 700 330 {lab=enb_n}
N 780 -220 780 0 {lab=cp_en}
N 780 0 780 220 {lab=cp_en}
N 660 0 780 0 {lab=cp_en}
N 660 220 780 220 {lab=cp_en}
N 280 0 280 420 {lab=fub}
N 280 420 580 420 {lab=fub}
N 980 0 980 80 {lab=enb}
N 980 80 980 160 {lab=enb}
N 1020 30 1020 80 {lab=en}
N 1020 80 1020 130 {lab=en}
N 620 110 860 110 {lab=enb}
N 860 110 980 110 {lab=enb}
N 860 110 860 140 {lab=enb}
N 1020 80 1140 80 {lab=en}
N 1140 80 1240 80 {lab=en}
N 1140 80 1140 110 {lab=en}
N 1420 30 1420 60 {lab=fonb}
N 1420 60 1720 60 {lab=fonb}
N 1720 30 1720 60 {lab=fonb}
N 1720 60 1720 110 {lab=fonb}
N 1720 110 1720 190 {lab=fonb}
N 1720 250 1720 300 {lab=fonb_n}
N 1720 300 1720 390 {lab=fonb_n}
N 1720 300 1800 300 {lab=fonb_n}
N 1800 300 1800 330 {lab=fonb_n}
N 1880 -220 1880 0 {lab=cp_en}
N 1880 0 1880 220 {lab=cp_en}
N 1760 0 1880 0 {lab=cp_en}
N 1760 220 1880 220 {lab=cp_en}
N 1380 0 1380 420 {lab=force_up}
N 1380 420 1680 420 {lab=force_up}
N 1380 -140 1380 0 {lab=force_up}
N -300 -140 -20 -140 {lab=force_up}
N -20 -140 1380 -140 {lab=force_up}
N -300 -220 780 -220 {lab=cp_en}
N 780 -220 1880 -220 {lab=cp_en}
N 2080 0 2080 80 {lab=fonb}
N 2080 80 2080 160 {lab=fonb}
N 2120 30 2120 80 {lab=fon}
N 2120 80 2120 130 {lab=fon}
N 1720 110 1960 110 {lab=fonb}
N 1960 110 2080 110 {lab=fonb}
N 1960 110 1960 140 {lab=fonb}
N 2120 80 2240 80 {lab=fon}
N 2240 80 2340 80 {lab=fon}
N 2240 80 2240 110 {lab=fon}
N 620 890 620 920 {lab=upb}
N 620 920 840 920 {lab=upb}
N 840 920 840 890 {lab=upb}
N 620 830 620 800 {lab=swu}
N 620 800 840 800 {lab=swu}
N 840 800 840 830 {lab=swu}
N 200 920 620 920 {lab=upb}
N 1040 770 1040 800 {lab=swu}
N 1240 830 1240 800 {lab=swu}
N 840 800 1040 800 {lab=swu}
N 1040 800 1240 800 {lab=swu}
N 1240 800 1500 800 {lab=swu}
N 1500 800 2200 800 {lab=swu}
N 1500 800 1500 830 {lab=swu}
N 620 1290 620 1320 {lab=dn}
N 620 1320 840 1320 {lab=dn}
N 840 1320 840 1290 {lab=dn}
N 620 1230 620 1200 {lab=swd}
N 620 1200 840 1200 {lab=swd}
N 840 1200 840 1230 {lab=swd}
N 200 1320 620 1320 {lab=dn}
N 1040 1170 1040 1200 {lab=swd}
N 1240 1230 1240 1200 {lab=swd}
N 840 1200 1040 1200 {lab=swd}
N 1040 1200 1240 1200 {lab=swd}
N 1240 1200 1500 1200 {lab=swd}
N 1500 1200 2200 1200 {lab=swd}
N 1500 1200 1500 1230 {lab=swd}
N 2200 800 2200 580 {lab=swu}
N 2200 580 3380 580 {lab=swu}
N 3380 580 3380 700 {lab=swu}
N 2200 1200 2200 1540 {lab=swd}
N 2200 1540 3380 1540 {lab=swd}
N 3380 1540 3380 1440 {lab=swd}
N 2620 730 2620 780 {lab=pr1}
N 2620 780 2620 870 {lab=pr1}
N 2620 780 2680 780 {lab=pr1}
N 2680 780 2680 810 {lab=pr1}
N 2580 900 2580 950 {lab=pt}
N 2580 950 2620 950 {lab=pt}
N 2620 930 2620 950 {lab=pt}
N 2620 950 2620 990 {lab=pt}
N 2620 990 2620 1210 {lab=pt}
N 3020 730 3020 780 {lab=pr2}
N 3020 780 3020 870 {lab=pr2}
N 3020 780 3080 780 {lab=pr2}
N 3080 780 3080 810 {lab=pr2}
N 3020 930 3020 1100 {lab=itrim}
N 3020 1100 3020 1160 {lab=itrim}
N 3020 1160 3020 1210 {lab=itrim}
N 2980 1240 2980 1160 {lab=itrim}
N 2980 1160 3020 1160 {lab=itrim}
N 3020 1270 3020 1320 {lab=nr1}
N 3020 1320 3020 1410 {lab=nr1}
N 3020 1320 3080 1320 {lab=nr1}
N 3080 1320 3080 1350 {lab=nr1}
N 3420 730 3420 780 {lab=ps}
N 3420 780 3420 870 {lab=ps}
N 3420 780 3480 780 {lab=ps}
N 3480 780 3480 810 {lab=ps}
N 3420 1270 3420 1320 {lab=ns}
N 3420 1320 3420 1410 {lab=ns}
N 3420 1320 3480 1320 {lab=ns}
N 3480 1320 3480 1350 {lab=ns}
N 3420 930 3420 1060 {lab=vctrl}
N 3420 1060 3420 1210 {lab=vctrl}
N 3420 1060 3700 1060 {lab=vctrl}
N 2620 990 2940 990 {lab=pt}
N 2940 990 3380 990 {lab=pt}
N 3380 990 3380 900 {lab=pt}
N 2980 900 2940 900 {lab=pt}
N 2940 900 2940 990 {lab=pt}
N 2700 990 2700 1020 {lab=pt}
N 2840 990 2840 1020 {lab=pt}
N 3020 1100 3100 1100 {lab=itrim}
N 3100 1100 3240 1100 {lab=itrim}
N 3240 1100 3380 1100 {lab=itrim}
N 3380 1100 3380 1240 {lab=itrim}
N 3100 1100 3100 1130 {lab=itrim}
N 3240 1100 3240 1130 {lab=itrim}
N 2820 1890 2820 1940 {lab=so0}
N 2820 1940 2820 2030 {lab=so0}
N 2820 1940 2880 1940 {lab=so0}
N 2880 1940 2880 1970 {lab=so0}
N 3080 1890 3080 1940 {lab=so1}
N 3080 1940 3080 2030 {lab=so1}
N 3080 1940 3140 1940 {lab=so1}
N 3140 1940 3140 1970 {lab=so1}
N 3080 1760 3080 1830 {lab=po}
N 3340 1890 3340 1940 {lab=so2}
N 3340 1940 3340 2030 {lab=so2}
N 3340 1940 3400 1940 {lab=so2}
N 3400 1940 3400 1970 {lab=so2}
N 3340 1760 3340 1830 {lab=po}
N 3600 1890 3600 1940 {lab=so3}
N 3600 1940 3600 2030 {lab=so3}
N 3600 1940 3660 1940 {lab=so3}
N 3660 1940 3660 1970 {lab=so3}
N 3600 1760 3600 1830 {lab=po}
N 3860 1890 3860 1940 {lab=so4}
N 3860 1940 3860 2030 {lab=so4}
N 3860 1940 3920 1940 {lab=so4}
N 3920 1940 3920 1970 {lab=so4}
N 3860 1760 3860 1830 {lab=po}
N 4120 1890 4120 1940 {lab=so5}
N 4120 1940 4120 2030 {lab=so5}
N 4120 1940 4180 1940 {lab=so5}
N 4180 1940 4180 1970 {lab=so5}
N 4120 1760 4120 1830 {lab=po}
N 2620 1270 2620 1620 {lab=po}
N 2620 1620 2620 1760 {lab=po}
N 2620 1760 2820 1760 {lab=po}
N 2820 1760 4120 1760 {lab=po}
N 2820 1760 2820 1830 {lab=po}
N 2620 1620 2700 1620 {lab=po}
N 2700 1620 2700 1650 {lab=po}
N 1470 1890 1470 1940 {lab=sd0}
N 1470 1940 1470 2030 {lab=sd0}
N 1470 1940 1530 1940 {lab=sd0}
N 1530 1940 1530 1970 {lab=sd0}
N 1470 1830 1470 1780 {lab=iref}
N 1430 1860 1430 1780 {lab=iref}
N 1730 1890 1730 1940 {lab=sd1}
N 1730 1940 1730 2030 {lab=sd1}
N 1730 1940 1790 1940 {lab=sd1}
N 1790 1940 1790 1970 {lab=sd1}
N 1730 1830 1730 1780 {lab=iref}
N 1690 1860 1690 1780 {lab=iref}
N 1990 1890 1990 1940 {lab=sd2}
N 1990 1940 1990 2030 {lab=sd2}
N 1990 1940 2050 1940 {lab=sd2}
N 2050 1940 2050 1970 {lab=sd2}
N 1990 1830 1990 1780 {lab=iref}
N 1950 1860 1950 1780 {lab=iref}
N 2250 1890 2250 1940 {lab=sd3}
N 2250 1940 2250 2030 {lab=sd3}
N 2250 1940 2310 1940 {lab=sd3}
N 2310 1940 2310 1970 {lab=sd3}
N 2250 1830 2250 1780 {lab=iref}
N 2210 1860 2210 1780 {lab=iref}
N 2510 1890 2510 1940 {lab=sd4}
N 2510 1940 2510 2030 {lab=sd4}
N 2510 1940 2570 1940 {lab=sd4}
N 2570 1940 2570 1970 {lab=sd4}
N 2510 1830 2510 1780 {lab=iref}
N 2470 1860 2470 1780 {lab=iref}
N 1250 1780 2510 1780 {lab=iref}
N -820 1800 -820 1880 {lab=trim0}
N -820 1880 -820 1960 {lab=trim0}
N -780 1830 -780 1880 {lab=trimb0}
N -780 1880 -780 1930 {lab=trimb0}
N -920 1880 -820 1880 {lab=trim0}
N -780 1880 -640 1880 {lab=trimb0}
N -640 1880 -640 1910 {lab=trimb0}
N -440 1850 -440 1880 {lab=trimb0}
N -440 1880 -240 1880 {lab=trimb0}
N -240 1880 -240 1850 {lab=trimb0}
N -440 1790 -440 1760 {lab=keep0}
N -440 1760 -240 1760 {lab=keep0}
N -240 1760 -240 1790 {lab=keep0}
N -640 1880 -440 1880 {lab=trimb0}
N -40 1730 -40 1760 {lab=keep0}
N -240 1760 -40 1760 {lab=keep0}
N -40 1760 60 1760 {lab=keep0}
N 60 1760 140 1760 {lab=keep0}
N 60 1760 60 1790 {lab=keep0}
N 380 1850 380 1880 {lab=trim0}
N 380 1880 580 1880 {lab=trim0}
N 580 1880 580 1850 {lab=trim0}
N 380 1790 380 1760 {lab=add0}
N 380 1760 580 1760 {lab=add0}
N 580 1760 580 1790 {lab=add0}
N 300 1880 380 1880 {lab=trim0}
N 800 1790 800 1760 {lab=add0}
N 580 1760 800 1760 {lab=add0}
N 800 1760 940 1760 {lab=add0}
N 940 1760 1020 1760 {lab=add0}
N 940 1760 940 1790 {lab=add0}
N -820 2180 -820 2260 {lab=trim1}
N -820 2260 -820 2340 {lab=trim1}
N -780 2210 -780 2260 {lab=trimb1}
N -780 2260 -780 2310 {lab=trimb1}
N -920 2260 -820 2260 {lab=trim1}
N -780 2260 -640 2260 {lab=trimb1}
N -640 2260 -640 2290 {lab=trimb1}
N -440 2230 -440 2260 {lab=trimb1}
N -440 2260 -240 2260 {lab=trimb1}
N -240 2260 -240 2230 {lab=trimb1}
N -440 2170 -440 2140 {lab=keep1}
N -440 2140 -240 2140 {lab=keep1}
N -240 2140 -240 2170 {lab=keep1}
N -640 2260 -440 2260 {lab=trimb1}
N -40 2110 -40 2140 {lab=keep1}
N -240 2140 -40 2140 {lab=keep1}
N -40 2140 60 2140 {lab=keep1}
N 60 2140 140 2140 {lab=keep1}
N 60 2140 60 2170 {lab=keep1}
N 380 2230 380 2260 {lab=trim1}
N 380 2260 580 2260 {lab=trim1}
N 580 2260 580 2230 {lab=trim1}
N 380 2170 380 2140 {lab=add1}
N 380 2140 580 2140 {lab=add1}
N 580 2140 580 2170 {lab=add1}
N 300 2260 380 2260 {lab=trim1}
N 800 2170 800 2140 {lab=add1}
N 580 2140 800 2140 {lab=add1}
N 800 2140 940 2140 {lab=add1}
N 940 2140 1020 2140 {lab=add1}
N 940 2140 940 2170 {lab=add1}
N -820 2560 -820 2640 {lab=trim2}
N -820 2640 -820 2720 {lab=trim2}
N -780 2590 -780 2640 {lab=trimb2}
N -780 2640 -780 2690 {lab=trimb2}
N -920 2640 -820 2640 {lab=trim2}
N -780 2640 -640 2640 {lab=trimb2}
N -640 2640 -640 2670 {lab=trimb2}
N -440 2610 -440 2640 {lab=trimb2}
N -440 2640 -240 2640 {lab=trimb2}
N -240 2640 -240 2610 {lab=trimb2}
N -440 2550 -440 2520 {lab=keep2}
N -440 2520 -240 2520 {lab=keep2}
N -240 2520 -240 2550 {lab=keep2}
N -640 2640 -440 2640 {lab=trimb2}
N -40 2490 -40 2520 {lab=keep2}
N -240 2520 -40 2520 {lab=keep2}
N -40 2520 60 2520 {lab=keep2}
N 60 2520 140 2520 {lab=keep2}
N 60 2520 60 2550 {lab=keep2}
N 380 2610 380 2640 {lab=trim2}
N 380 2640 580 2640 {lab=trim2}
N 580 2640 580 2610 {lab=trim2}
N 380 2550 380 2520 {lab=add2}
N 380 2520 580 2520 {lab=add2}
N 580 2520 580 2550 {lab=add2}
N 300 2640 380 2640 {lab=trim2}
N 800 2550 800 2520 {lab=add2}
N 580 2520 800 2520 {lab=add2}
N 800 2520 940 2520 {lab=add2}
N 940 2520 1020 2520 {lab=add2}
N 940 2520 940 2550 {lab=add2}
N -820 2940 -820 3020 {lab=trim3}
N -820 3020 -820 3100 {lab=trim3}
N -780 2970 -780 3020 {lab=trimb3}
N -780 3020 -780 3070 {lab=trimb3}
N -920 3020 -820 3020 {lab=trim3}
N -780 3020 -640 3020 {lab=trimb3}
N -640 3020 -640 3050 {lab=trimb3}
N -440 2990 -440 3020 {lab=trimb3}
N -440 3020 -240 3020 {lab=trimb3}
N -240 3020 -240 2990 {lab=trimb3}
N -440 2930 -440 2900 {lab=keep3}
N -440 2900 -240 2900 {lab=keep3}
N -240 2900 -240 2930 {lab=keep3}
N -640 3020 -440 3020 {lab=trimb3}
N -40 2870 -40 2900 {lab=keep3}
N -240 2900 -40 2900 {lab=keep3}
N -40 2900 60 2900 {lab=keep3}
N 60 2900 140 2900 {lab=keep3}
N 60 2900 60 2930 {lab=keep3}
N 380 2990 380 3020 {lab=trim3}
N 380 3020 580 3020 {lab=trim3}
N 580 3020 580 2990 {lab=trim3}
N 380 2930 380 2900 {lab=add3}
N 380 2900 580 2900 {lab=add3}
N 580 2900 580 2930 {lab=add3}
N 300 3020 380 3020 {lab=trim3}
N 800 2930 800 2900 {lab=add3}
N 580 2900 800 2900 {lab=add3}
N 800 2900 940 2900 {lab=add3}
N 940 2900 1020 2900 {lab=add3}
N 940 2900 940 2930 {lab=add3}
N -820 3320 -820 3400 {lab=trim4}
N -820 3400 -820 3480 {lab=trim4}
N -780 3350 -780 3400 {lab=trimb4}
N -780 3400 -780 3450 {lab=trimb4}
N -920 3400 -820 3400 {lab=trim4}
N -780 3400 -640 3400 {lab=trimb4}
N -640 3400 -640 3430 {lab=trimb4}
T {ENABLE AND FORCE_UP} -100 -400 0 0 0.5 0.5 {}
T {SWITCH DRIVE} 300 620 0 0 0.5 0.5 {}
T {UP pass gate: no gate between
PFD and switch} 560 940 0 0 0.2 0.2 {}
T {cp_en low: UP off} 1160 722 0 0 0.2 0.2 {}
T {force_up: UP on} 1360 842 0 0 0.2 0.2 {}
T {DN pass gate} 560 1340 0 0 0.2 0.2 {}
T {dummy: same load as UP} 1160 1122 0 0 0.2 0.2 {}
T {force_up or cp_en low:
DN off} 1360 1242 0 0 0.2 0.2 {}
T {PUMP} 2500 460 0 0 0.5 0.5 {}
T {replica of the UP switch
at a third of its current} 2740 681 0 0 0.2 0.2 {}
T {UP reference, 42 nm
like the source} 2740 881 0 0 0.2 0.2 {}
T {100 fF holds the UP gate
through switching} 2680 1110 0 0 0.2 0.2 {}
T {cascode from iref keeps the output
side's drains moving with iref,
which rises 40 mV towards code 31} 2640 1285 0 0 0.2 0.2 {}
T {replica of the UP switch} 3140 681 0 0 0.2 0.2 {}
T {26 fins, as the UP source} 3140 881 0 0 0.2 0.2 {}
T {8 fins, 42 nm: 1.9 uA a fin,
saturated at 0.1 V} 3140 1221 0 0 0.2 0.2 {}
T {replica of the DN switch,
always on} 3140 1421 0 0 0.2 0.2 {}
T {100 fF holds the DN gate through switching} 3060 1030 0 0 0.2 0.2 {}
T {UP switch at the source,
6 fins: 10 mV drop} 3540 681 0 0 0.2 0.2 {}
T {26 fins, not 24: the trim mirror
runs 5% short at its lower
drain voltage} 3540 881 0 0 0.2 0.2 {}
T {DN source} 3540 1221 0 0 0.2 0.2 {}
T {DN switch at the source,
6 fins: 10 mV drop} 3540 1421 0 0 0.2 0.2 {}
T {TRIM MIRROR} 1400 1580 0 0 0.5 0.5 {}
T {13 fins always in} 1410 2120 0 0 0.2 0.2 {}
T {1, 2, 4, 8 fins, out for trim4 and the bit} 1670 2120 0 0 0.2 0.2 {}
T {a switch fin for every mirror fin, so the drops match} 1410 2150 0 0 0.2 0.2 {}
T {12 fins always out} 2760 2120 0 0 0.2 0.2 {}
T {1, 2, 4, 8 fins, in for the bit while trim4 is low} 3020 2120 0 0 0.2 0.2 {}
T {16 fins, in for trim4} 4060 2120 0 0 0.2 0.2 {}
T {TRIM DECODE} -1000 1580 0 0 0.5 0.5 {}
T {keep: high while trim4 is low, else trimb} -520 1580 0 0 0.2 0.2 {}
T {transmission gates, not NAND and NOR,
leave no stacked node floating} -520 1610 0 0 0.2 0.2 {}
T {add: low while trim4 is high, else trim} 300 1580 0 0 0.2 0.2 {}
