v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=d}
C {opin.sym} -400 -120 0 0 {name=p5 lab=q}
C {opin.sym} -400 -100 0 0 {name=p6 lab=qb}
C {sym/pfet.sym} 200 200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
C {sym/pfet.sym} 400 200 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 230 0 0 {name=l5 lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 170 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 600 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=N4 model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1020 230 0 0 {name=l13 lab=y}
C {lab_pin.sym} 980 200 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 1020 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 0 360 0 0 {name=N5 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 20 360 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 200 360 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 180 360 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 220 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 600 360 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 390 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 580 360 0 0 {name=l26 lab=y}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 360 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 800 360 0 0 {name=N8 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 780 360 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 820 390 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 820 360 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 1000 360 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1020 330 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 980 360 0 0 {name=l34 lab=y}
C {lab_pin.sym} 1020 390 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 200 520 0 0 {name=N10p model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 550 0 0 {name=l37 lab=q}
C {lab_pin.sym} 180 520 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 220 490 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 400 520 0 0 {name=N10n model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 490 0 0 {name=l41 lab=q}
C {lab_pin.sym} 380 520 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 420 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 800 520 0 0 {name=N12 model=pmos_lvt l=100n nfin=1 nf=1}
C {lab_pin.sym} 820 550 0 0 {name=l45 lab=y}
C {lab_pin.sym} 780 520 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 820 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l48 lab=vdd}
C {sym/pfet.sym} 1000 520 0 0 {name=N13 model=pmos_lvt l=100n nfin=1 nf=1}
C {lab_pin.sym} 1020 550 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 980 520 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1020 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 0 680 0 0 {name=N14 model=nmos_lvt l=100n nfin=1 nf=1}
C {lab_pin.sym} 20 650 0 0 {name=l53 lab=qb}
C {lab_pin.sym} -20 680 0 0 {name=l54 lab=q}
C {lab_pin.sym} 20 710 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l56 lab=vss}
T {stage 1, open while ck is low, 2-fin pMOS pair matches the 1-fin nMOS} -60 190 0 0 0.2 0.2 {}
T {stage 2, precharged while ck is low, 2-fin stack pulls y down early} 740 190 0 0 0.2 0.2 {}
T {stage 3, qb = not d after the rising edge} 340 350 0 0 0.2 0.2 {}
T {output inverter, 2 fins for the gate loads in the cell} -60 510 0 0 0.2 0.2 {}
T {keepers, one fin at 100n, about a quarter of the stage that overrides them, hold y and qb while ck stops} 540 510 0 0 0.2 0.2 {}
