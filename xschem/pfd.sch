v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 260 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 1900 0 0 {name=p4 lab=fb}
C {opin.sym} 6340 260 0 0 {name=p5 lab=up}
C {opin.sym} 6340 500 0 0 {name=p6 lab=upb}
C {opin.sym} 6340 1900 0 0 {name=p7 lab=dn}
C {opin.sym} 6340 2140 0 0 {name=p8 lab=dnb}
C {sym/pfet.sym} -20 160 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -20 360 0 0 {name=N2 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 720 60 0 0 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 420 60 0 0 {name=N4 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 420 160 0 0 {name=N5 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 420 360 0 0 {name=N6 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 420 460 0 0 {name=N7 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 720 460 0 0 {name=N8 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1080 160 0 0 {name=N9 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1080 360 0 0 {name=N10 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 2240 60 0 0 {name=N11 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1480 60 0 0 {name=N12 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1480 160 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1980 160 0 1 {name=N14 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1480 360 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1480 460 0 0 {name=N16 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1480 560 0 0 {name=N17 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1980 460 0 1 {name=N18 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 2600 160 0 0 {name=N19 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 2600 360 0 0 {name=N20 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} -20 1800 0 0 {name=N21 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} -20 2000 0 0 {name=N22 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 720 1700 0 0 {name=N23 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 420 1700 0 0 {name=N24 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 420 1800 0 0 {name=N25 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 420 2000 0 0 {name=N26 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 420 2100 0 0 {name=N27 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 720 2100 0 0 {name=N28 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1080 1800 0 0 {name=N29 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1080 2000 0 0 {name=N30 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 2240 1700 0 0 {name=N31 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1480 1700 0 0 {name=N32 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1480 1800 0 0 {name=N33 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 1980 1800 0 1 {name=N34 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1480 2000 0 0 {name=N35 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1480 2100 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1480 2200 0 0 {name=N37 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 1980 2100 0 1 {name=N38 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 2600 1800 0 0 {name=N39 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 2600 2000 0 0 {name=N40 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 3000 960 0 0 {name=N41 model=pmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 3300 960 0 0 {name=N42 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3000 1160 0 0 {name=N43 model=nmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3000 1260 0 0 {name=N44 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 3700 1060 0 0 {name=N45 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3700 1260 0 0 {name=N46 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 4060 1060 0 0 {name=N47 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 4060 1260 0 0 {name=N48 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 4420 1060 0 0 {name=N49 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 4420 1260 0 0 {name=N50 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 4780 1060 0 0 {name=N51 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 4780 1260 0 0 {name=N52 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 5140 1060 0 0 {name=N53 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5140 1260 0 0 {name=N54 model=nmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 3060 160 0 0 {name=N55 model=pmos_rvt nfin=2 l=42n}
C {sym/nfet.sym} 3060 360 0 0 {name=N56 model=nmos_rvt nfin=2 l=42n}
C {sym/pfet.sym} 3420 160 0 0 {name=N57 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3420 360 0 0 {name=N58 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 3780 160 0 0 {name=N59 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3780 360 0 0 {name=N60 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 4140 160 0 0 {name=N61 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 4140 360 0 0 {name=N62 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 3060 1800 0 0 {name=N63 model=pmos_rvt nfin=2 l=42n}
C {sym/nfet.sym} 3060 2000 0 0 {name=N64 model=nmos_rvt nfin=2 l=42n}
C {sym/pfet.sym} 3420 1800 0 0 {name=N65 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3420 2000 0 0 {name=N66 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 3780 1800 0 0 {name=N67 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 3780 2000 0 0 {name=N68 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 4140 1800 0 0 {name=N69 model=pmos_rvt nfin=2 l=21n}
C {sym/nfet.sym} 4140 2000 0 0 {name=N70 model=nmos_rvt nfin=2 l=21n}
C {sym/pfet.sym} 4740 160 0 0 {name=N71 model=pmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 4740 60 0 0 {name=N72 model=pmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 5180 160 0 0 {name=N73 model=pmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 5180 60 0 0 {name=N74 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 4740 360 0 0 {name=N75 model=nmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 4740 460 0 0 {name=N76 model=nmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5180 360 0 0 {name=N77 model=nmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5180 460 0 0 {name=N78 model=nmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 4740 1800 0 0 {name=N79 model=pmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 4740 1700 0 0 {name=N80 model=pmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 5180 1800 0 0 {name=N81 model=pmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 5180 1700 0 0 {name=N82 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 4740 2000 0 0 {name=N83 model=nmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 4740 2100 0 0 {name=N84 model=nmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5180 2000 0 0 {name=N85 model=nmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5180 2100 0 0 {name=N86 model=nmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 5620 160 0 0 {name=N87 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5620 360 0 0 {name=N88 model=nmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 5620 1800 0 0 {name=N89 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 5620 2000 0 0 {name=N90 model=nmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 6020 160 0 0 {name=N91 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 6020 360 0 0 {name=N92 model=nmos_rvt nfin=4 l=21n}
C {sym/pfet.sym} 6020 1800 0 0 {name=N93 model=pmos_rvt nfin=4 l=21n}
C {sym/nfet.sym} 6020 2000 0 0 {name=N94 model=nmos_rvt nfin=4 l=21n}
C {sym/cap.sym} 4260 1970 0 0 {name=C1 value=\{wire_cap\}}
C {sym/cap.sym} 3180 1970 0 0 {name=C2 value=\{wire_cap\}}
C {sym/cap.sym} 3540 1970 0 0 {name=C3 value=\{wire_cap\}}
C {sym/cap.sym} 3900 1970 0 0 {name=C4 value=\{wire_cap\}}
C {sym/cap.sym} 6200 1970 0 0 {name=C5 value=\{wire_cap\}}
C {sym/cap.sym} 5880 2210 0 0 {name=C6 value=\{wire_cap\}}
C {sym/cap.sym} 600 1800 0 0 {name=C7 value=\{wire_cap\}}
C {sym/cap.sym} 900 2100 0 0 {name=C8 value=\{wire_cap\}}
C {sym/cap.sym} 1160 2350 0 0 {name=C9 value=\{wire_cap\}}
C {sym/cap.sym} 900 1970 0 0 {name=C10 value=\{wire_cap\}}
C {sym/cap.sym} 200 1970 0 0 {name=C11 value=\{wire_cap\}}
C {sym/cap.sym} 2120 1800 0 0 {name=C12 value=\{wire_cap\}}
C {sym/cap.sym} 1700 2100 0 0 {name=C13 value=\{wire_cap\}}
C {sym/cap.sym} 1830 2200 0 0 {name=C14 value=\{wire_cap\}}
C {sym/cap.sym} 2420 1970 0 0 {name=C15 value=\{wire_cap\}}
C {sym/cap.sym} 600 160 0 0 {name=C16 value=\{wire_cap\}}
C {sym/cap.sym} 900 460 0 0 {name=C17 value=\{wire_cap\}}
C {sym/cap.sym} 1160 710 0 0 {name=C18 value=\{wire_cap\}}
C {sym/cap.sym} 900 330 0 0 {name=C19 value=\{wire_cap\}}
C {sym/cap.sym} 200 330 0 0 {name=C20 value=\{wire_cap\}}
C {sym/cap.sym} 2120 160 0 0 {name=C21 value=\{wire_cap\}}
C {sym/cap.sym} 1700 460 0 0 {name=C22 value=\{wire_cap\}}
C {sym/cap.sym} 1830 560 0 0 {name=C23 value=\{wire_cap\}}
C {sym/cap.sym} 2420 330 0 0 {name=C24 value=\{wire_cap\}}
C {sym/cap.sym} 2890 1970 0 0 {name=C25 value=\{wire_cap\}}
C {sym/cap.sym} 2890 330 0 0 {name=C26 value=\{wire_cap\}}
C {sym/cap.sym} 3480 1230 0 0 {name=C27 value=\{wire_cap\}}
C {sym/cap.sym} 3180 1260 0 0 {name=C28 value=\{wire_cap\}}
C {sym/cap.sym} 3820 1230 0 0 {name=C29 value=\{wire_cap\}}
C {sym/cap.sym} 4180 1230 0 0 {name=C30 value=\{wire_cap\}}
C {sym/cap.sym} 4540 1230 0 0 {name=C31 value=\{wire_cap\}}
C {sym/cap.sym} 5260 1230 0 0 {name=C32 value=\{wire_cap\}}
C {sym/cap.sym} 4900 1230 0 0 {name=C33 value=\{wire_cap\}}
C {sym/cap.sym} 4260 330 0 0 {name=C34 value=\{wire_cap\}}
C {sym/cap.sym} 3180 330 0 0 {name=C35 value=\{wire_cap\}}
C {sym/cap.sym} 3540 330 0 0 {name=C36 value=\{wire_cap\}}
C {sym/cap.sym} 3900 330 0 0 {name=C37 value=\{wire_cap\}}
C {sym/cap.sym} 6200 330 0 0 {name=C38 value=\{wire_cap\}}
C {sym/cap.sym} 5880 570 0 0 {name=C39 value=\{wire_cap\}}
C {sym/cap.sym} 5360 1970 0 0 {name=C40 value=\{wire_cap\}}
C {sym/cap.sym} 4920 2100 0 0 {name=C41 value=\{wire_cap\}}
C {sym/cap.sym} 5360 2100 0 0 {name=C42 value=\{wire_cap\}}
C {sym/cap.sym} 4920 1800 0 0 {name=C43 value=\{wire_cap\}}
C {sym/cap.sym} 5360 1800 0 0 {name=C44 value=\{wire_cap\}}
C {sym/cap.sym} 5360 330 0 0 {name=C45 value=\{wire_cap\}}
C {sym/cap.sym} 4920 460 0 0 {name=C46 value=\{wire_cap\}}
C {sym/cap.sym} 5360 460 0 0 {name=C47 value=\{wire_cap\}}
C {sym/cap.sym} 4920 160 0 0 {name=C48 value=\{wire_cap\}}
C {sym/cap.sym} 5360 160 0 0 {name=C49 value=\{wire_cap\}}
C {lab_pin.sym} 700 60 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} 400 360 0 0 {name=l2 lab=rstb}
C {lab_pin.sym} 200 360 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 180 260 0 0 {name=l4 lab=fu_clkb}
C {lab_pin.sym} 600 190 0 1 {name=l5 lab=vss}
C {lab_wire.sym} 580 110 0 0 {name=l6 lab=fu_a1}
C {lab_pin.sym} 900 490 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 580 410 0 0 {name=l8 lab=fu_a2}
C {lab_pin.sym} 900 360 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 880 260 0 0 {name=l10 lab=fu_armb}
C {lab_wire.sym} 1340 260 0 0 {name=l11 lab=fu_arm}
C {lab_pin.sym} 2220 60 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 1460 360 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 1160 740 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2120 190 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 1660 110 0 0 {name=l16 lab=fu_q1}
C {lab_pin.sym} 1700 490 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 1650 410 0 0 {name=l18 lab=fu_q2}
C {lab_pin.sym} 1830 590 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1650 510 0 0 {name=l20 lab=fu_q3}
C {lab_pin.sym} 2420 360 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 2400 260 0 0 {name=l22 lab=fu_qb}
C {lab_pin.sym} 700 1700 0 0 {name=l23 lab=rstb}
C {lab_pin.sym} 400 2000 0 0 {name=l24 lab=rstb}
C {lab_pin.sym} 200 2000 0 1 {name=l25 lab=vss}
C {lab_wire.sym} 180 1900 0 0 {name=l26 lab=fd_clkb}
C {lab_pin.sym} 600 1830 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 580 1750 0 0 {name=l28 lab=fd_a1}
C {lab_pin.sym} 900 2130 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 580 2050 0 0 {name=l30 lab=fd_a2}
C {lab_pin.sym} 900 2000 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 880 1900 0 0 {name=l32 lab=fd_armb}
C {lab_wire.sym} 1340 1900 0 0 {name=l33 lab=fd_arm}
C {lab_pin.sym} 2220 1700 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 1460 2000 0 0 {name=l35 lab=rstb}
C {lab_pin.sym} 1160 2380 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2120 1830 0 1 {name=l37 lab=vss}
C {lab_wire.sym} 1660 1750 0 0 {name=l38 lab=fd_q1}
C {lab_pin.sym} 1700 2130 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 1650 2050 0 0 {name=l40 lab=fd_q2}
C {lab_pin.sym} 1830 2230 0 1 {name=l41 lab=vss}
C {lab_wire.sym} 1650 2150 0 0 {name=l42 lab=fd_q3}
C {lab_pin.sym} 2420 2000 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 2400 1900 0 0 {name=l44 lab=fd_qb}
C {lab_pin.sym} 3180 1290 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 3160 1210 0 0 {name=l46 lab=r1_n}
C {lab_pin.sym} 3480 1260 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 3460 1060 0 0 {name=l48 lab=r1}
C {lab_pin.sym} 3820 1260 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 3860 1160 0 0 {name=l50 lab=r2}
C {lab_pin.sym} 4180 1260 0 1 {name=l51 lab=vss}
C {lab_wire.sym} 4220 1160 0 0 {name=l52 lab=r3}
C {lab_pin.sym} 4540 1260 0 1 {name=l53 lab=vss}
C {lab_wire.sym} 4580 1160 0 0 {name=l54 lab=r4}
C {lab_pin.sym} 4900 1260 0 1 {name=l55 lab=vss}
C {lab_wire.sym} 4940 1160 0 0 {name=l56 lab=rstb}
C {lab_pin.sym} 5260 1260 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 5400 1160 0 1 {name=l58 lab=rst}
C {lab_pin.sym} 2890 360 0 1 {name=l59 lab=vss}
C {lab_wire.sym} 2880 260 0 0 {name=l60 lab=qu}
C {lab_pin.sym} 3180 360 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 3220 260 0 0 {name=l62 lab=um1}
C {lab_pin.sym} 3540 360 0 1 {name=l63 lab=vss}
C {lab_wire.sym} 3580 260 0 0 {name=l64 lab=um2}
C {lab_pin.sym} 3900 360 0 1 {name=l65 lab=vss}
C {lab_wire.sym} 3940 260 0 0 {name=l66 lab=umb}
C {lab_pin.sym} 4260 360 0 1 {name=l67 lab=vss}
C {lab_wire.sym} 4300 260 0 0 {name=l68 lab=um}
C {lab_pin.sym} 4720 60 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 5160 60 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 4720 460 0 0 {name=l71 lab=rst}
C {lab_pin.sym} 5160 460 0 0 {name=l72 lab=rstb}
C {lab_pin.sym} 4920 190 0 1 {name=l73 lab=vss}
C {lab_wire.sym} 4900 110 0 0 {name=l74 lab=xu_p1}
C {lab_pin.sym} 4920 490 0 1 {name=l75 lab=vss}
C {lab_wire.sym} 4900 410 0 0 {name=l76 lab=xu_n1}
C {lab_pin.sym} 5360 190 0 1 {name=l77 lab=vss}
C {lab_wire.sym} 5340 110 0 0 {name=l78 lab=xu_p2}
C {lab_pin.sym} 5360 490 0 1 {name=l79 lab=vss}
C {lab_wire.sym} 5340 410 0 0 {name=l80 lab=xu_n2}
C {lab_pin.sym} 5360 360 0 1 {name=l81 lab=vss}
C {lab_wire.sym} 5340 260 0 0 {name=l82 lab=xu}
C {lab_pin.sym} 5880 600 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 6200 360 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2890 2000 0 1 {name=l85 lab=vss}
C {lab_wire.sym} 2880 1900 0 0 {name=l86 lab=qd}
C {lab_pin.sym} 3180 2000 0 1 {name=l87 lab=vss}
C {lab_wire.sym} 3220 1900 0 0 {name=l88 lab=dm1}
C {lab_pin.sym} 3540 2000 0 1 {name=l89 lab=vss}
C {lab_wire.sym} 3580 1900 0 0 {name=l90 lab=dm2}
C {lab_pin.sym} 3900 2000 0 1 {name=l91 lab=vss}
C {lab_wire.sym} 3940 1900 0 0 {name=l92 lab=dmb}
C {lab_pin.sym} 4260 2000 0 1 {name=l93 lab=vss}
C {lab_wire.sym} 4300 1900 0 0 {name=l94 lab=dm}
C {lab_pin.sym} 4720 1700 0 0 {name=l95 lab=rst}
C {lab_pin.sym} 5160 1700 0 0 {name=l96 lab=rstb}
C {lab_pin.sym} 4720 2100 0 0 {name=l97 lab=rst}
C {lab_pin.sym} 5160 2100 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 4920 1830 0 1 {name=l99 lab=vss}
C {lab_wire.sym} 4900 1750 0 0 {name=l100 lab=xd_p1}
C {lab_pin.sym} 4920 2130 0 1 {name=l101 lab=vss}
C {lab_wire.sym} 4900 2050 0 0 {name=l102 lab=xd_n1}
C {lab_pin.sym} 5360 1830 0 1 {name=l103 lab=vss}
C {lab_wire.sym} 5340 1750 0 0 {name=l104 lab=xd_p2}
C {lab_pin.sym} 5360 2130 0 1 {name=l105 lab=vss}
C {lab_wire.sym} 5340 2050 0 0 {name=l106 lab=xd_n2}
C {lab_pin.sym} 5360 2000 0 1 {name=l107 lab=vss}
C {lab_wire.sym} 5340 1900 0 0 {name=l108 lab=xd}
C {lab_pin.sym} 5880 2240 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 6200 2000 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 0 130 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 0 160 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 0 390 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 0 360 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 440 30 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 440 60 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 440 160 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 440 360 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 440 490 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 440 460 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 740 30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 740 60 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 740 490 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 740 460 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1100 130 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1100 160 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1100 390 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1100 360 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1500 30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1500 60 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1500 160 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1500 360 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1500 460 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1500 590 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1500 560 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1960 160 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1960 490 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1960 460 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2260 30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2260 60 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 2620 130 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2620 160 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2620 390 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 360 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 0 1770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 0 1800 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 0 2000 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 440 1670 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 440 1700 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 440 1800 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 440 2000 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 440 2130 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 440 2100 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 740 1670 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 740 1700 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 740 2130 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 740 2100 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1100 1770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1100 1800 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1100 2030 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1100 2000 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1500 1670 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1500 1700 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1500 1800 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1500 2000 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1500 2100 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1500 2230 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1500 2200 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1960 1800 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1960 2130 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1960 2100 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 2260 1670 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2260 1700 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2620 1770 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2620 1800 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 2620 2030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 2620 2000 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 3020 930 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3020 960 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 3020 1160 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3020 1290 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 3020 1260 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3320 930 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 3320 960 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3720 1030 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 3720 1060 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 3720 1290 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 3720 1260 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 4080 1030 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 4080 1060 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 4080 1290 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 4080 1260 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 4440 1030 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 4440 1060 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4440 1290 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 4440 1260 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 4800 1030 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 4800 1060 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 4800 1290 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 4800 1260 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 5160 1030 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 5160 1060 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 5160 1290 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 5160 1260 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 3080 130 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 3080 160 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3080 390 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 3080 360 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 3440 130 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 3440 160 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 3440 390 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 3440 360 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 3800 130 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 3800 160 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 3800 390 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 3800 360 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 4160 130 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 4160 160 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 4160 390 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 4160 360 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 4760 30 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 4760 60 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 4760 160 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 5200 30 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 5200 60 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 5200 160 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4760 360 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 4760 490 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 4760 460 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 5200 360 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 5200 490 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 5200 460 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 5640 130 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 5640 160 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 5640 390 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 5640 360 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 6040 130 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 6040 160 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 6040 390 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 6040 360 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 3080 1770 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 3080 1800 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3080 2030 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 3080 2000 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 3440 1770 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 3440 1800 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 3440 2030 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 3440 2000 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 3800 1770 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 3800 1800 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 3800 2030 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 3800 2000 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 4160 1770 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 4160 1800 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 4160 2030 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 4160 2000 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 4760 1670 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 4760 1700 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 4760 1800 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 5200 1670 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 5200 1700 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 5200 1800 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 4760 2000 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 4760 2130 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 4760 2100 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 5200 2000 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 5200 2130 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 5200 2100 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 5640 1770 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 5640 1800 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 5640 2030 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 5640 2000 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 6040 1770 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 6040 1800 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 6040 2030 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 6040 2000 0 1 {name=l277 lab=vss}
N -300 260 -200 260 {lab=ref}
N -200 260 -60 260 {lab=ref}
N -200 260 -200 -120 {lab=ref}
N 0 190 0 260 {lab=fu_clkb}
N 0 260 0 330 {lab=fu_clkb}
N -60 160 -60 260 {lab=ref}
N -60 260 -60 360 {lab=ref}
N -60 160 -40 160 {lab=ref}
N -60 360 -40 360 {lab=ref}
N 0 260 200 260 {lab=fu_clkb}
N 200 260 380 260 {lab=fu_clkb}
N 200 260 200 300 {lab=fu_clkb}
N 380 60 380 260 {lab=fu_clkb}
N 380 260 380 460 {lab=fu_clkb}
N 380 60 400 60 {lab=fu_clkb}
N 380 460 400 460 {lab=fu_clkb}
N 440 90 440 110 {lab=fu_a1}
N 440 110 440 130 {lab=fu_a1}
N 440 110 600 110 {lab=fu_a1}
N 600 110 600 130 {lab=fu_a1}
N 440 190 440 260 {lab=fu_armb}
N 440 260 440 330 {lab=fu_armb}
N 740 90 740 260 {lab=fu_armb}
N 440 260 740 260 {lab=fu_armb}
N 440 390 440 410 {lab=fu_a2}
N 440 410 440 430 {lab=fu_a2}
N 440 410 740 410 {lab=fu_a2}
N 740 410 740 430 {lab=fu_a2}
N 740 410 900 410 {lab=fu_a2}
N 900 410 900 430 {lab=fu_a2}
N 740 260 900 260 {lab=fu_armb}
N 900 260 1040 260 {lab=fu_armb}
N 900 260 900 300 {lab=fu_armb}
N 1100 190 1100 260 {lab=fu_arm}
N 1100 260 1100 330 {lab=fu_arm}
N 1040 160 1040 260 {lab=fu_armb}
N 1040 260 1040 360 {lab=fu_armb}
N 1040 160 1060 160 {lab=fu_armb}
N 1040 360 1060 360 {lab=fu_armb}
N 1100 260 1260 260 {lab=fu_arm}
N 1260 260 1300 260 {lab=fu_arm}
N 1300 260 1400 260 {lab=fu_arm}
N 1260 260 1260 -40 {lab=fu_arm}
N 1260 -40 360 -40 {lab=fu_arm}
N 360 -40 360 160 {lab=fu_arm}
N 360 160 400 160 {lab=fu_arm}
N 1300 260 1300 640 {lab=fu_arm}
N 680 640 1160 640 {lab=fu_arm}
N 1160 640 1260 640 {lab=fu_arm}
N 1260 640 1300 640 {lab=fu_arm}
N 1300 640 1400 640 {lab=fu_arm}
N 1400 640 2040 640 {lab=fu_arm}
N 1160 640 1160 680 {lab=fu_arm}
N 680 640 680 460 {lab=fu_arm}
N 680 460 700 460 {lab=fu_arm}
N 1400 260 1400 560 {lab=fu_arm}
N 1400 560 1400 640 {lab=fu_arm}
N 1400 560 1460 560 {lab=fu_arm}
N 2040 640 2040 160 {lab=fu_arm}
N 2040 160 2000 160 {lab=fu_arm}
N 1500 90 1500 110 {lab=fu_q1}
N 1500 110 1500 130 {lab=fu_q1}
N 1500 110 1960 110 {lab=fu_q1}
N 1960 110 1960 130 {lab=fu_q1}
N 1960 110 2120 110 {lab=fu_q1}
N 2120 110 2120 130 {lab=fu_q1}
N 1500 190 1500 260 {lab=fu_qb}
N 1500 260 1500 330 {lab=fu_qb}
N 1960 190 1960 260 {lab=fu_qb}
N 2260 90 2260 260 {lab=fu_qb}
N 1500 260 1960 260 {lab=fu_qb}
N 1960 260 2260 260 {lab=fu_qb}
N 1500 390 1500 410 {lab=fu_q2}
N 1500 410 1500 430 {lab=fu_q2}
N 1500 410 1700 410 {lab=fu_q2}
N 1700 410 1960 410 {lab=fu_q2}
N 1960 410 1960 430 {lab=fu_q2}
N 1700 410 1700 430 {lab=fu_q2}
N 1500 490 1500 510 {lab=fu_q3}
N 1500 510 1500 530 {lab=fu_q3}
N 1500 510 1830 510 {lab=fu_q3}
N 1830 510 1830 530 {lab=fu_q3}
N -200 -120 1420 -120 {lab=ref}
N 1420 -120 1420 160 {lab=ref}
N 1420 160 1420 460 {lab=ref}
N 1420 160 1460 160 {lab=ref}
N 1420 460 1460 460 {lab=ref}
N 2260 260 2420 260 {lab=fu_qb}
N 2420 260 2560 260 {lab=fu_qb}
N 2420 260 2420 300 {lab=fu_qb}
N 2620 190 2620 260 {lab=qu}
N 2620 260 2620 330 {lab=qu}
N 2560 160 2560 260 {lab=fu_qb}
N 2560 260 2560 360 {lab=fu_qb}
N 2560 160 2580 160 {lab=fu_qb}
N 2560 360 2580 360 {lab=fu_qb}
N 2620 260 2780 260 {lab=qu}
N 2780 260 2780 -80 {lab=qu}
N 2780 -80 1440 -80 {lab=qu}
N 1440 -80 1440 60 {lab=qu}
N 1440 60 1460 60 {lab=qu}
N 2780 260 2820 260 {lab=qu}
N 2820 260 2820 460 {lab=qu}
N 2820 460 2000 460 {lab=qu}
N -300 1900 -200 1900 {lab=fb}
N -200 1900 -60 1900 {lab=fb}
N -200 1900 -200 1520 {lab=fb}
N 0 1830 0 1900 {lab=fd_clkb}
N 0 1900 0 1970 {lab=fd_clkb}
N -60 1800 -60 1900 {lab=fb}
N -60 1900 -60 2000 {lab=fb}
N -60 1800 -40 1800 {lab=fb}
N -60 2000 -40 2000 {lab=fb}
N 0 1900 200 1900 {lab=fd_clkb}
N 200 1900 380 1900 {lab=fd_clkb}
N 200 1900 200 1940 {lab=fd_clkb}
N 380 1700 380 1900 {lab=fd_clkb}
N 380 1900 380 2100 {lab=fd_clkb}
N 380 1700 400 1700 {lab=fd_clkb}
N 380 2100 400 2100 {lab=fd_clkb}
N 440 1730 440 1750 {lab=fd_a1}
N 440 1750 440 1770 {lab=fd_a1}
N 440 1750 600 1750 {lab=fd_a1}
N 600 1750 600 1770 {lab=fd_a1}
N 440 1830 440 1900 {lab=fd_armb}
N 440 1900 440 1970 {lab=fd_armb}
N 740 1730 740 1900 {lab=fd_armb}
N 440 1900 740 1900 {lab=fd_armb}
N 440 2030 440 2050 {lab=fd_a2}
N 440 2050 440 2070 {lab=fd_a2}
N 440 2050 740 2050 {lab=fd_a2}
N 740 2050 740 2070 {lab=fd_a2}
N 740 2050 900 2050 {lab=fd_a2}
N 900 2050 900 2070 {lab=fd_a2}
N 740 1900 900 1900 {lab=fd_armb}
N 900 1900 1040 1900 {lab=fd_armb}
N 900 1900 900 1940 {lab=fd_armb}
N 1100 1830 1100 1900 {lab=fd_arm}
N 1100 1900 1100 1970 {lab=fd_arm}
N 1040 1800 1040 1900 {lab=fd_armb}
N 1040 1900 1040 2000 {lab=fd_armb}
N 1040 1800 1060 1800 {lab=fd_armb}
N 1040 2000 1060 2000 {lab=fd_armb}
N 1100 1900 1260 1900 {lab=fd_arm}
N 1260 1900 1300 1900 {lab=fd_arm}
N 1300 1900 1400 1900 {lab=fd_arm}
N 1260 1900 1260 1600 {lab=fd_arm}
N 1260 1600 360 1600 {lab=fd_arm}
N 360 1600 360 1800 {lab=fd_arm}
N 360 1800 400 1800 {lab=fd_arm}
N 1300 1900 1300 2280 {lab=fd_arm}
N 680 2280 1160 2280 {lab=fd_arm}
N 1160 2280 1260 2280 {lab=fd_arm}
N 1260 2280 1300 2280 {lab=fd_arm}
N 1300 2280 1400 2280 {lab=fd_arm}
N 1400 2280 2040 2280 {lab=fd_arm}
N 1160 2280 1160 2320 {lab=fd_arm}
N 680 2280 680 2100 {lab=fd_arm}
N 680 2100 700 2100 {lab=fd_arm}
N 1400 1900 1400 2200 {lab=fd_arm}
N 1400 2200 1400 2280 {lab=fd_arm}
N 1400 2200 1460 2200 {lab=fd_arm}
N 2040 2280 2040 1800 {lab=fd_arm}
N 2040 1800 2000 1800 {lab=fd_arm}
N 1500 1730 1500 1750 {lab=fd_q1}
N 1500 1750 1500 1770 {lab=fd_q1}
N 1500 1750 1960 1750 {lab=fd_q1}
N 1960 1750 1960 1770 {lab=fd_q1}
N 1960 1750 2120 1750 {lab=fd_q1}
N 2120 1750 2120 1770 {lab=fd_q1}
N 1500 1830 1500 1900 {lab=fd_qb}
N 1500 1900 1500 1970 {lab=fd_qb}
N 1960 1830 1960 1900 {lab=fd_qb}
N 2260 1730 2260 1900 {lab=fd_qb}
N 1500 1900 1960 1900 {lab=fd_qb}
N 1960 1900 2260 1900 {lab=fd_qb}
N 1500 2030 1500 2050 {lab=fd_q2}
N 1500 2050 1500 2070 {lab=fd_q2}
N 1500 2050 1700 2050 {lab=fd_q2}
N 1700 2050 1960 2050 {lab=fd_q2}
N 1960 2050 1960 2070 {lab=fd_q2}
N 1700 2050 1700 2070 {lab=fd_q2}
N 1500 2130 1500 2150 {lab=fd_q3}
N 1500 2150 1500 2170 {lab=fd_q3}
N 1500 2150 1830 2150 {lab=fd_q3}
N 1830 2150 1830 2170 {lab=fd_q3}
N -200 1520 1420 1520 {lab=fb}
N 1420 1520 1420 1800 {lab=fb}
N 1420 1800 1420 2100 {lab=fb}
N 1420 1800 1460 1800 {lab=fb}
N 1420 2100 1460 2100 {lab=fb}
N 2260 1900 2420 1900 {lab=fd_qb}
N 2420 1900 2560 1900 {lab=fd_qb}
N 2420 1900 2420 1940 {lab=fd_qb}
N 2620 1830 2620 1900 {lab=qd}
N 2620 1900 2620 1970 {lab=qd}
N 2560 1800 2560 1900 {lab=fd_qb}
N 2560 1900 2560 2000 {lab=fd_qb}
N 2560 1800 2580 1800 {lab=fd_qb}
N 2560 2000 2580 2000 {lab=fd_qb}
N 2620 1900 2780 1900 {lab=qd}
N 2780 1900 2780 1560 {lab=qd}
N 2780 1560 1440 1560 {lab=qd}
N 1440 1560 1440 1700 {lab=qd}
N 1440 1700 1460 1700 {lab=qd}
N 2780 1900 2820 1900 {lab=qd}
N 2820 1900 2820 2100 {lab=qd}
N 2820 2100 2000 2100 {lab=qd}
N 3020 990 3020 1060 {lab=r1}
N 3020 1060 3020 1130 {lab=r1}
N 3320 990 3320 1060 {lab=r1}
N 3020 1060 3320 1060 {lab=r1}
N 3020 1190 3020 1210 {lab=r1_n}
N 3020 1210 3020 1230 {lab=r1_n}
N 3020 1210 3180 1210 {lab=r1_n}
N 3180 1210 3180 1230 {lab=r1_n}
N 2820 460 2820 910 {lab=qu}
N 2820 910 2960 910 {lab=qu}
N 2960 910 2960 960 {lab=qu}
N 2960 960 2960 1160 {lab=qu}
N 2960 960 2980 960 {lab=qu}
N 2960 1160 2980 1160 {lab=qu}
N 2780 1560 2780 1340 {lab=qd}
N 2780 1340 2940 1340 {lab=qd}
N 2940 1340 3260 1340 {lab=qd}
N 3260 1340 3260 960 {lab=qd}
N 3260 960 3280 960 {lab=qd}
N 2940 1340 2940 1260 {lab=qd}
N 2940 1260 2980 1260 {lab=qd}
N 3320 1060 3480 1060 {lab=r1}
N 3480 1060 3480 1160 {lab=r1}
N 3480 1160 3660 1160 {lab=r1}
N 3480 1160 3480 1200 {lab=r1}
N 3720 1090 3720 1160 {lab=r2}
N 3720 1160 3720 1230 {lab=r2}
N 3660 1060 3660 1160 {lab=r1}
N 3660 1160 3660 1260 {lab=r1}
N 3660 1060 3680 1060 {lab=r1}
N 3660 1260 3680 1260 {lab=r1}
N 3720 1160 3820 1160 {lab=r2}
N 3820 1160 3880 1160 {lab=r2}
N 3820 1160 3820 1200 {lab=r2}
N 4080 1090 4080 1160 {lab=r3}
N 4080 1160 4080 1230 {lab=r3}
N 4020 1060 4020 1160 {lab=r2}
N 4020 1160 4020 1260 {lab=r2}
N 4020 1060 4040 1060 {lab=r2}
N 4020 1260 4040 1260 {lab=r2}
N 4080 1160 4180 1160 {lab=r3}
N 4180 1160 4240 1160 {lab=r3}
N 4180 1160 4180 1200 {lab=r3}
N 4440 1090 4440 1160 {lab=r4}
N 4440 1160 4440 1230 {lab=r4}
N 4380 1060 4380 1160 {lab=r3}
N 4380 1160 4380 1260 {lab=r3}
N 4380 1060 4400 1060 {lab=r3}
N 4380 1260 4400 1260 {lab=r3}
N 4440 1160 4540 1160 {lab=r4}
N 4540 1160 4600 1160 {lab=r4}
N 4540 1160 4540 1200 {lab=r4}
N 4800 1090 4800 1160 {lab=rstb}
N 4800 1160 4800 1230 {lab=rstb}
N 4740 1060 4740 1160 {lab=r4}
N 4740 1160 4740 1260 {lab=r4}
N 4740 1060 4760 1060 {lab=r4}
N 4740 1260 4760 1260 {lab=r4}
N 4800 1160 4900 1160 {lab=rstb}
N 4900 1160 4960 1160 {lab=rstb}
N 4900 1160 4900 1200 {lab=rstb}
N 5160 1090 5160 1160 {lab=rst}
N 5160 1160 5160 1230 {lab=rst}
N 5100 1060 5100 1160 {lab=rstb}
N 5100 1160 5100 1260 {lab=rstb}
N 5100 1060 5120 1060 {lab=rstb}
N 5100 1260 5120 1260 {lab=rstb}
N 5160 1160 5260 1160 {lab=rst}
N 5260 1160 5320 1160 {lab=rst}
N 5260 1160 5260 1200 {lab=rst}
N 3880 1160 4020 1160 {lab=r2}
N 4240 1160 4380 1160 {lab=r3}
N 4600 1160 4740 1160 {lab=r4}
N 4960 1160 5100 1160 {lab=rstb}
N 5320 1160 5400 1160 {lab=rst}
N 2820 260 2890 260 {lab=qu}
N 2890 260 3020 260 {lab=qu}
N 2890 260 2890 300 {lab=qu}
N 3080 190 3080 260 {lab=um1}
N 3080 260 3080 330 {lab=um1}
N 3020 160 3020 260 {lab=qu}
N 3020 260 3020 360 {lab=qu}
N 3020 160 3040 160 {lab=qu}
N 3020 360 3040 360 {lab=qu}
N 3080 260 3180 260 {lab=um1}
N 3180 260 3240 260 {lab=um1}
N 3180 260 3180 300 {lab=um1}
N 3440 190 3440 260 {lab=um2}
N 3440 260 3440 330 {lab=um2}
N 3380 160 3380 260 {lab=um1}
N 3380 260 3380 360 {lab=um1}
N 3380 160 3400 160 {lab=um1}
N 3380 360 3400 360 {lab=um1}
N 3440 260 3540 260 {lab=um2}
N 3540 260 3600 260 {lab=um2}
N 3540 260 3540 300 {lab=um2}
N 3800 190 3800 260 {lab=umb}
N 3800 260 3800 330 {lab=umb}
N 3740 160 3740 260 {lab=um2}
N 3740 260 3740 360 {lab=um2}
N 3740 160 3760 160 {lab=um2}
N 3740 360 3760 360 {lab=um2}
N 3800 260 3900 260 {lab=umb}
N 3900 260 3960 260 {lab=umb}
N 3900 260 3900 300 {lab=umb}
N 4160 190 4160 260 {lab=um}
N 4160 260 4160 330 {lab=um}
N 4100 160 4100 260 {lab=umb}
N 4100 260 4100 360 {lab=umb}
N 4100 160 4120 160 {lab=umb}
N 4100 360 4120 360 {lab=umb}
N 4160 260 4260 260 {lab=um}
N 4260 260 4320 260 {lab=um}
N 4260 260 4260 300 {lab=um}
N 3240 260 3380 260 {lab=um1}
N 3600 260 3740 260 {lab=um2}
N 3960 260 4000 260 {lab=umb}
N 4000 260 4100 260 {lab=umb}
N 4760 90 4760 110 {lab=xu_p1}
N 4760 110 4760 130 {lab=xu_p1}
N 4760 110 4920 110 {lab=xu_p1}
N 4920 110 4920 130 {lab=xu_p1}
N 4760 390 4760 410 {lab=xu_n1}
N 4760 410 4760 430 {lab=xu_n1}
N 4760 410 4920 410 {lab=xu_n1}
N 4920 410 4920 430 {lab=xu_n1}
N 4760 190 4760 230 {lab=xu}
N 4760 230 4760 260 {lab=xu}
N 4760 260 4760 330 {lab=xu}
N 5200 90 5200 110 {lab=xu_p2}
N 5200 110 5200 130 {lab=xu_p2}
N 5200 110 5360 110 {lab=xu_p2}
N 5360 110 5360 130 {lab=xu_p2}
N 5200 390 5200 410 {lab=xu_n2}
N 5200 410 5200 430 {lab=xu_n2}
N 5200 410 5360 410 {lab=xu_n2}
N 5360 410 5360 430 {lab=xu_n2}
N 5200 190 5200 230 {lab=xu}
N 5200 230 5200 260 {lab=xu}
N 5200 260 5200 330 {lab=xu}
N 4760 230 5200 230 {lab=xu}
N 3960 260 3960 -40 {lab=umb}
N 3960 -40 4660 -40 {lab=umb}
N 4660 -40 4660 160 {lab=umb}
N 4660 160 4720 160 {lab=umb}
N 4000 260 4000 640 {lab=umb}
N 4000 640 5100 640 {lab=umb}
N 5100 640 5100 360 {lab=umb}
N 5100 360 5160 360 {lab=umb}
N 4320 260 4700 260 {lab=um}
N 4700 260 4700 360 {lab=um}
N 4700 360 4720 360 {lab=um}
N 4320 260 4320 -80 {lab=um}
N 4320 -80 5070 -80 {lab=um}
N 5070 -80 5070 160 {lab=um}
N 5070 160 5160 160 {lab=um}
N 5200 260 5360 260 {lab=xu}
N 5360 260 5580 260 {lab=xu}
N 5360 260 5360 300 {lab=xu}
N 5640 190 5640 260 {lab=upb}
N 5640 260 5640 330 {lab=upb}
N 5580 160 5580 260 {lab=xu}
N 5580 260 5580 360 {lab=xu}
N 5580 160 5600 160 {lab=xu}
N 5580 360 5600 360 {lab=xu}
N 6040 190 6040 260 {lab=up}
N 6040 260 6040 330 {lab=up}
N 5980 160 5980 260 {lab=upb}
N 5980 260 5980 360 {lab=upb}
N 5980 160 6000 160 {lab=upb}
N 5980 360 6000 360 {lab=upb}
N 5640 260 5800 260 {lab=upb}
N 5800 260 5980 260 {lab=upb}
N 5800 260 5800 500 {lab=upb}
N 5800 500 5880 500 {lab=upb}
N 5880 500 6340 500 {lab=upb}
N 5880 500 5880 540 {lab=upb}
N 6040 260 6200 260 {lab=up}
N 6200 260 6340 260 {lab=up}
N 6200 260 6200 300 {lab=up}
N 2820 1900 2890 1900 {lab=qd}
N 2890 1900 3020 1900 {lab=qd}
N 2890 1900 2890 1940 {lab=qd}
N 3080 1830 3080 1900 {lab=dm1}
N 3080 1900 3080 1970 {lab=dm1}
N 3020 1800 3020 1900 {lab=qd}
N 3020 1900 3020 2000 {lab=qd}
N 3020 1800 3040 1800 {lab=qd}
N 3020 2000 3040 2000 {lab=qd}
N 3080 1900 3180 1900 {lab=dm1}
N 3180 1900 3240 1900 {lab=dm1}
N 3180 1900 3180 1940 {lab=dm1}
N 3440 1830 3440 1900 {lab=dm2}
N 3440 1900 3440 1970 {lab=dm2}
N 3380 1800 3380 1900 {lab=dm1}
N 3380 1900 3380 2000 {lab=dm1}
N 3380 1800 3400 1800 {lab=dm1}
N 3380 2000 3400 2000 {lab=dm1}
N 3440 1900 3540 1900 {lab=dm2}
N 3540 1900 3600 1900 {lab=dm2}
N 3540 1900 3540 1940 {lab=dm2}
N 3800 1830 3800 1900 {lab=dmb}
N 3800 1900 3800 1970 {lab=dmb}
N 3740 1800 3740 1900 {lab=dm2}
N 3740 1900 3740 2000 {lab=dm2}
N 3740 1800 3760 1800 {lab=dm2}
N 3740 2000 3760 2000 {lab=dm2}
N 3800 1900 3900 1900 {lab=dmb}
N 3900 1900 3960 1900 {lab=dmb}
N 3900 1900 3900 1940 {lab=dmb}
N 4160 1830 4160 1900 {lab=dm}
N 4160 1900 4160 1970 {lab=dm}
N 4100 1800 4100 1900 {lab=dmb}
N 4100 1900 4100 2000 {lab=dmb}
N 4100 1800 4120 1800 {lab=dmb}
N 4100 2000 4120 2000 {lab=dmb}
N 4160 1900 4260 1900 {lab=dm}
N 4260 1900 4320 1900 {lab=dm}
N 4260 1900 4260 1940 {lab=dm}
N 3240 1900 3380 1900 {lab=dm1}
N 3600 1900 3740 1900 {lab=dm2}
N 3960 1900 4000 1900 {lab=dmb}
N 4000 1900 4100 1900 {lab=dmb}
N 4760 1730 4760 1750 {lab=xd_p1}
N 4760 1750 4760 1770 {lab=xd_p1}
N 4760 1750 4920 1750 {lab=xd_p1}
N 4920 1750 4920 1770 {lab=xd_p1}
N 4760 2030 4760 2050 {lab=xd_n1}
N 4760 2050 4760 2070 {lab=xd_n1}
N 4760 2050 4920 2050 {lab=xd_n1}
N 4920 2050 4920 2070 {lab=xd_n1}
N 4760 1830 4760 1870 {lab=xd}
N 4760 1870 4760 1900 {lab=xd}
N 4760 1900 4760 1970 {lab=xd}
N 5200 1730 5200 1750 {lab=xd_p2}
N 5200 1750 5200 1770 {lab=xd_p2}
N 5200 1750 5360 1750 {lab=xd_p2}
N 5360 1750 5360 1770 {lab=xd_p2}
N 5200 2030 5200 2050 {lab=xd_n2}
N 5200 2050 5200 2070 {lab=xd_n2}
N 5200 2050 5360 2050 {lab=xd_n2}
N 5360 2050 5360 2070 {lab=xd_n2}
N 5200 1830 5200 1870 {lab=xd}
N 5200 1870 5200 1900 {lab=xd}
N 5200 1900 5200 1970 {lab=xd}
N 4760 1870 5200 1870 {lab=xd}
N 3960 1900 3960 1600 {lab=dmb}
N 3960 1600 4660 1600 {lab=dmb}
N 4660 1600 4660 1800 {lab=dmb}
N 4660 1800 4720 1800 {lab=dmb}
N 4000 1900 4000 2280 {lab=dmb}
N 4000 2280 5100 2280 {lab=dmb}
N 5100 2280 5100 2000 {lab=dmb}
N 5100 2000 5160 2000 {lab=dmb}
N 4320 1900 4700 1900 {lab=dm}
N 4700 1900 4700 2000 {lab=dm}
N 4700 2000 4720 2000 {lab=dm}
N 4320 1900 4320 1560 {lab=dm}
N 4320 1560 5070 1560 {lab=dm}
N 5070 1560 5070 1800 {lab=dm}
N 5070 1800 5160 1800 {lab=dm}
N 5200 1900 5360 1900 {lab=xd}
N 5360 1900 5580 1900 {lab=xd}
N 5360 1900 5360 1940 {lab=xd}
N 5640 1830 5640 1900 {lab=dnb}
N 5640 1900 5640 1970 {lab=dnb}
N 5580 1800 5580 1900 {lab=xd}
N 5580 1900 5580 2000 {lab=xd}
N 5580 1800 5600 1800 {lab=xd}
N 5580 2000 5600 2000 {lab=xd}
N 6040 1830 6040 1900 {lab=dn}
N 6040 1900 6040 1970 {lab=dn}
N 5980 1800 5980 1900 {lab=dnb}
N 5980 1900 5980 2000 {lab=dnb}
N 5980 1800 6000 1800 {lab=dnb}
N 5980 2000 6000 2000 {lab=dnb}
N 5640 1900 5800 1900 {lab=dnb}
N 5800 1900 5980 1900 {lab=dnb}
N 5800 1900 5800 2140 {lab=dnb}
N 5800 2140 5880 2140 {lab=dnb}
N 5880 2140 6340 2140 {lab=dnb}
N 5880 2140 5880 2180 {lab=dnb}
N 6040 1900 6200 1900 {lab=dn}
N 6200 1900 6340 1900 {lab=dn}
N 6200 1900 6200 1940 {lab=dn}
T {UP FLOP} -60 -220 0 0 0.4 0.4 {}
T {DN FLOP} -60 1420 0 0 0.4 0.4 {}
T {static set-reset flop with D high: no dynamic node to leak at 105 C} -60 -180 0 0 0.25 0.25 {}
T {RESET AND} 2960 800 0 0 0.4 0.4 {}
T {RESET DELAY} 3660 800 0 0 0.4 0.4 {}
T {reset delay: 29 ps (tt) and 38 ps (ss) over the matching path} 3660 860 0 0 0.25 0.25 {}
T {MATCHING BUFFER} 3020 -220 0 0 0.4 0.4 {}
T {42 nm: trims the skew by 3 ps} 3060 100 0 0 0.25 0.25 {}
T {RESET CANCEL XOR} 4660 -220 0 0 0.4 0.4 {}
T {symmetric XOR, 4 fins: shorter pulses than 35 ps (ss) come out compressed} 4660 -180 0 0 0.25 0.25 {}
T {OUTPUT} 5580 -220 0 0 0.4 0.4 {}
T {UP and DN see equal stages and loads, 4 fins drive the pump} 5580 -180 0 0 0.25 0.25 {}
T {MATCHING BUFFER} 3020 1420 0 0 0.4 0.4 {}
T {42 nm: trims the skew by 3 ps} 3060 1740 0 0 0.25 0.25 {}
T {RESET CANCEL XOR} 4660 1420 0 0 0.4 0.4 {}
T {symmetric XOR, 4 fins: shorter pulses than 35 ps (ss) come out compressed} 4660 1460 0 0 0.25 0.25 {}
T {OUTPUT} 5580 1420 0 0 0.4 0.4 {}
