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
C {sym/nfet.sym} 0 2600 0 0 {name=Nt0 model=nmos_lvt nfin=15 l=336n}
C {lab_pin.sym} 20 2570 0 0 {name=l255 lab=iref}
C {lab_pin.sym} 20 2630 0 0 {name=l256 lab=sb0}
C {lab_pin.sym} -20 2600 0 0 {name=l257 lab=iref}
C {lab_pin.sym} 20 2600 0 0 {name=l258 lab=vss}
T {15 fins always on: 46 fins in at code 0, 15 at code 31} 40 2540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 2600 0 0 {name=Nw0 model=nmos_lvt nfin=15 l=21n}
C {lab_pin.sym} 420 2570 0 0 {name=l259 lab=sb0}
C {lab_pin.sym} 420 2630 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 380 2600 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 420 2600 0 0 {name=l262 lab=vss}
T {one switch fin per mirror fin in every group, so the drops match} 440 2540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 2600 0 0 {name=Nt1 model=nmos_lvt nfin=1 l=336n}
C {lab_pin.sym} 820 2570 0 0 {name=l263 lab=iref}
C {lab_pin.sym} 820 2630 0 0 {name=l264 lab=sb1}
C {lab_pin.sym} 780 2600 0 0 {name=l265 lab=iref}
C {lab_pin.sym} 820 2600 0 0 {name=l266 lab=vss}
T {trim0 high takes 1 fin off the input side} 840 2540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 2600 0 0 {name=Nw1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1220 2570 0 0 {name=l267 lab=sb1}
C {lab_pin.sym} 1220 2630 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1180 2600 0 0 {name=l269 lab=trimb0}
C {lab_pin.sym} 1220 2600 0 0 {name=l270 lab=vss}
C {sym/nfet.sym} 1600 2600 0 0 {name=Nt2 model=nmos_lvt nfin=2 l=336n}
C {lab_pin.sym} 1620 2570 0 0 {name=l271 lab=iref}
C {lab_pin.sym} 1620 2630 0 0 {name=l272 lab=sb2}
C {lab_pin.sym} 1580 2600 0 0 {name=l273 lab=iref}
C {lab_pin.sym} 1620 2600 0 0 {name=l274 lab=vss}
C {sym/nfet.sym} 2000 2600 0 0 {name=Nw2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2020 2570 0 0 {name=l275 lab=sb2}
C {lab_pin.sym} 2020 2630 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 1980 2600 0 0 {name=l277 lab=trimb1}
C {lab_pin.sym} 2020 2600 0 0 {name=l278 lab=vss}
C {sym/nfet.sym} 0 2900 0 0 {name=Nt3 model=nmos_lvt nfin=4 l=336n}
C {lab_pin.sym} 20 2870 0 0 {name=l279 lab=iref}
C {lab_pin.sym} 20 2930 0 0 {name=l280 lab=sb3}
C {lab_pin.sym} -20 2900 0 0 {name=l281 lab=iref}
C {lab_pin.sym} 20 2900 0 0 {name=l282 lab=vss}
C {sym/nfet.sym} 400 2900 0 0 {name=Nw3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 420 2870 0 0 {name=l283 lab=sb3}
C {lab_pin.sym} 420 2930 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 380 2900 0 0 {name=l285 lab=trimb2}
C {lab_pin.sym} 420 2900 0 0 {name=l286 lab=vss}
C {sym/nfet.sym} 800 2900 0 0 {name=Nt4 model=nmos_lvt nfin=8 l=336n}
C {lab_pin.sym} 820 2870 0 0 {name=l287 lab=iref}
C {lab_pin.sym} 820 2930 0 0 {name=l288 lab=sb4}
C {lab_pin.sym} 780 2900 0 0 {name=l289 lab=iref}
C {lab_pin.sym} 820 2900 0 0 {name=l290 lab=vss}
C {sym/nfet.sym} 1200 2900 0 0 {name=Nw4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1220 2870 0 0 {name=l291 lab=sb4}
C {lab_pin.sym} 1220 2930 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 1180 2900 0 0 {name=l293 lab=trimb3}
C {lab_pin.sym} 1220 2900 0 0 {name=l294 lab=vss}
C {sym/nfet.sym} 1600 2900 0 0 {name=Nt5 model=nmos_lvt nfin=16 l=336n}
C {lab_pin.sym} 1620 2870 0 0 {name=l295 lab=iref}
C {lab_pin.sym} 1620 2930 0 0 {name=l296 lab=sb5}
C {lab_pin.sym} 1580 2900 0 0 {name=l297 lab=iref}
C {lab_pin.sym} 1620 2900 0 0 {name=l298 lab=vss}
C {sym/nfet.sym} 2000 2900 0 0 {name=Nw5 model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2020 2870 0 0 {name=l299 lab=sb5}
C {lab_pin.sym} 2020 2930 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 1980 2900 0 0 {name=l301 lab=trimb4}
C {lab_pin.sym} 2020 2900 0 0 {name=l302 lab=vss}
C {sym/nfet.sym} 0 3200 0 0 {name=Nt6 model=nmos_lvt nfin=30 l=336n}
C {lab_pin.sym} 20 3170 0 0 {name=l303 lab=pt}
C {lab_pin.sym} 20 3230 0 0 {name=l304 lab=so}
C {lab_pin.sym} -20 3200 0 0 {name=l305 lab=iref}
C {lab_pin.sym} 20 3200 0 0 {name=l306 lab=vss}
T {30 fins: 5 uA out at code 16, 46 - code fins in} 40 3140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 3200 0 0 {name=Nw6 model=nmos_lvt nfin=30 l=21n}
C {lab_pin.sym} 420 3170 0 0 {name=l307 lab=so}
C {lab_pin.sym} 420 3230 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 380 3200 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 420 3200 0 0 {name=l310 lab=vss}
C {sym/pfet.sym} 800 3200 0 0 {name=N25 model=pmos_lvt nfin=5 l=168n}
C {lab_pin.sym} 820 3170 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 820 3230 0 0 {name=l312 lab=pt}
C {lab_pin.sym} 780 3200 0 0 {name=l313 lab=pt}
C {lab_pin.sym} 820 3200 0 0 {name=l314 lab=vdd}
C {sym/pfet.sym} 1200 3200 0 0 {name=N26 model=pmos_lvt nfin=15 l=168n}
C {lab_pin.sym} 1220 3170 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1220 3230 0 0 {name=l316 lab=itrim}
C {lab_pin.sym} 1180 3200 0 0 {name=l317 lab=pt}
C {lab_pin.sym} 1220 3200 0 0 {name=l318 lab=vdd}
T {15 fins: 15 uA at code 16} 1240 3140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 3200 0 0 {name=N27 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 3170 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1620 3230 0 0 {name=l320 lab=trimb0}
C {lab_pin.sym} 1580 3200 0 0 {name=l321 lab=trim0}
C {lab_pin.sym} 1620 3200 0 0 {name=l322 lab=vdd}
C {sym/nfet.sym} 2000 3200 0 0 {name=N28 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 3170 0 0 {name=l323 lab=trimb0}
C {lab_pin.sym} 2020 3230 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 1980 3200 0 0 {name=l325 lab=trim0}
C {lab_pin.sym} 2020 3200 0 0 {name=l326 lab=vss}
C {sym/pfet.sym} 0 3500 0 0 {name=N31 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 3470 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 20 3530 0 0 {name=l328 lab=trimb1}
C {lab_pin.sym} -20 3500 0 0 {name=l329 lab=trim1}
C {lab_pin.sym} 20 3500 0 0 {name=l330 lab=vdd}
C {sym/nfet.sym} 400 3500 0 0 {name=N32 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 3470 0 0 {name=l331 lab=trimb1}
C {lab_pin.sym} 420 3530 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 380 3500 0 0 {name=l333 lab=trim1}
C {lab_pin.sym} 420 3500 0 0 {name=l334 lab=vss}
C {sym/pfet.sym} 800 3500 0 0 {name=N35 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 3470 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 820 3530 0 0 {name=l336 lab=trimb2}
C {lab_pin.sym} 780 3500 0 0 {name=l337 lab=trim2}
C {lab_pin.sym} 820 3500 0 0 {name=l338 lab=vdd}
C {sym/nfet.sym} 1200 3500 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 3470 0 0 {name=l339 lab=trimb2}
C {lab_pin.sym} 1220 3530 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1180 3500 0 0 {name=l341 lab=trim2}
C {lab_pin.sym} 1220 3500 0 0 {name=l342 lab=vss}
C {sym/pfet.sym} 1600 3500 0 0 {name=N39 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1620 3470 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1620 3530 0 0 {name=l344 lab=trimb3}
C {lab_pin.sym} 1580 3500 0 0 {name=l345 lab=trim3}
C {lab_pin.sym} 1620 3500 0 0 {name=l346 lab=vdd}
C {sym/nfet.sym} 2000 3500 0 0 {name=N40 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2020 3470 0 0 {name=l347 lab=trimb3}
C {lab_pin.sym} 2020 3530 0 0 {name=l348 lab=vss}
C {lab_pin.sym} 1980 3500 0 0 {name=l349 lab=trim3}
C {lab_pin.sym} 2020 3500 0 0 {name=l350 lab=vss}
C {sym/pfet.sym} 0 3800 0 0 {name=N29 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 3770 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 20 3830 0 0 {name=l352 lab=trimb4}
C {lab_pin.sym} -20 3800 0 0 {name=l353 lab=trim4}
C {lab_pin.sym} 20 3800 0 0 {name=l354 lab=vdd}
C {sym/nfet.sym} 400 3800 0 0 {name=N30 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 3770 0 0 {name=l355 lab=trimb4}
C {lab_pin.sym} 420 3830 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 380 3800 0 0 {name=l357 lab=trim4}
C {lab_pin.sym} 420 3800 0 0 {name=l358 lab=vss}
C {sym/cap.sym} 800 3800 0 0 {name=C24 value=\{wire_cap\}}
C {lab_pin.sym} 800 3770 0 0 {name=l359 lab=sb0}
C {lab_pin.sym} 800 3830 0 0 {name=l360 lab=vss}
C {sym/cap.sym} 1200 3800 0 0 {name=C25 value=\{wire_cap\}}
C {lab_pin.sym} 1200 3770 0 0 {name=l361 lab=sb1}
C {lab_pin.sym} 1200 3830 0 0 {name=l362 lab=vss}
C {sym/cap.sym} 1600 3800 0 0 {name=C26 value=\{wire_cap\}}
C {lab_pin.sym} 1600 3770 0 0 {name=l363 lab=sb2}
C {lab_pin.sym} 1600 3830 0 0 {name=l364 lab=vss}
C {sym/cap.sym} 2000 3800 0 0 {name=C27 value=\{wire_cap\}}
C {lab_pin.sym} 2000 3770 0 0 {name=l365 lab=sb3}
C {lab_pin.sym} 2000 3830 0 0 {name=l366 lab=vss}
C {sym/cap.sym} 0 4100 0 0 {name=C28 value=\{wire_cap\}}
C {lab_pin.sym} 0 4070 0 0 {name=l367 lab=sb4}
C {lab_pin.sym} 0 4130 0 0 {name=l368 lab=vss}
C {sym/cap.sym} 400 4100 0 0 {name=C29 value=\{wire_cap\}}
C {lab_pin.sym} 400 4070 0 0 {name=l369 lab=sb5}
C {lab_pin.sym} 400 4130 0 0 {name=l370 lab=vss}
C {sym/cap.sym} 800 4100 0 0 {name=C30 value=\{wire_cap\}}
C {lab_pin.sym} 800 4070 0 0 {name=l371 lab=so}
C {lab_pin.sym} 800 4130 0 0 {name=l372 lab=vss}
C {sym/cap.sym} 1200 4100 0 0 {name=C31 value=\{wire_cap\}}
C {lab_pin.sym} 1200 4070 0 0 {name=l373 lab=trimb4}
C {lab_pin.sym} 1200 4130 0 0 {name=l374 lab=vss}
