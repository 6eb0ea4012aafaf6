v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=modin}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=p}
C {opin.sym} -400 -100 0 0 {name=p6 lab=fout}
C {opin.sym} -400 -80 0 0 {name=p7 lab=modout}
C {opin.sym} -400 -60 0 0 {name=p8 lab=modoutb}
C {sym/pfet.sym} 200 200 0 0 {name=N20pa model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=modin}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
C {sym/pfet.sym} 400 200 0 0 {name=N20pb model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 230 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=p}
C {lab_pin.sym} 420 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 600 200 0 0 {name=N20na model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=sb}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=modin}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=m20}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 800 200 0 0 {name=N20nb model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=m20}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=p}
C {lab_pin.sym} 820 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=N21p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1020 230 0 0 {name=l17 lab=s}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 1020 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 1200 200 0 0 {name=N21n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=s}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 0 360 0 0 {name=N24na1 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=d1}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=q2}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=mn24}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 200 360 0 0 {name=N24na2 model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 330 0 0 {name=l29 lab=mn24}
C {lab_pin.sym} 180 360 0 0 {name=l30 lab=s}
C {lab_pin.sym} 220 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 400 360 0 0 {name=N24nb model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 380 360 0 0 {name=l34 lab=q1}
C {lab_pin.sym} 420 390 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 600 360 0 0 {name=N24pa1 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 390 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 580 360 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=mp24}
C {lab_pin.sym} 620 360 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 800 360 0 0 {name=N24pa2 model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 820 390 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 780 360 0 0 {name=l42 lab=s}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=mp24}
C {lab_pin.sym} 820 360 0 0 {name=l44 lab=vdd}
C {sym/pfet.sym} 1000 360 0 0 {name=N24pb model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1020 390 0 0 {name=l45 lab=mp24}
C {lab_pin.sym} 980 360 0 0 {name=l46 lab=q1}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l48 lab=vdd}
C {sym/pfet.sym} 1400 360 0 0 {name=N25pa model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 1420 390 0 0 {name=l49 lab=drb}
C {lab_pin.sym} 1380 360 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 1420 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 360 0 0 {name=l52 lab=vdd}
C {sym/pfet.sym} 0 520 0 0 {name=N25pb model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 550 0 0 {name=l53 lab=drb}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=modin}
C {lab_pin.sym} 20 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 200 520 0 0 {name=N25na model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 490 0 0 {name=l57 lab=drb}
C {lab_pin.sym} 180 520 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 220 550 0 0 {name=l59 lab=m25}
C {lab_pin.sym} 220 520 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 400 520 0 0 {name=N25nb model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 490 0 0 {name=l61 lab=m25}
C {lab_pin.sym} 380 520 0 0 {name=l62 lab=modin}
C {lab_pin.sym} 420 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l64 lab=vss}
C {divider_ff.sym} 600 520 0 0 {name=x1}
C {lab_pin.sym} 540 460 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 540 500 0 0 {name=l67 lab=ck}
C {lab_pin.sym} 540 520 0 0 {name=l68 lab=d1}
C {lab_pin.sym} 540 540 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 540 560 0 0 {name=l70 lab=q1b}
C {divider_ff.sym} 800 520 0 0 {name=x2}
C {lab_pin.sym} 740 460 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 740 480 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 740 520 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 740 540 0 0 {name=l75 lab=q2}
C {lab_pin.sym} 740 560 0 0 {name=l76 lab=q2b}
C {divider_ff.sym} 1000 520 0 0 {name=x3}
C {lab_pin.sym} 940 460 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 940 520 0 0 {name=l80 lab=drb}
C {lab_pin.sym} 940 540 0 0 {name=l81 lab=modoutb}
C {lab_pin.sym} 940 560 0 0 {name=l82 lab=modout}
C {sym/pfet.sym} 1400 520 0 0 {name=N26p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 550 0 0 {name=l83 lab=fa}
C {lab_pin.sym} 1380 520 0 0 {name=l84 lab=q1}
C {lab_pin.sym} 1420 490 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 520 0 0 {name=l86 lab=vdd}
C {sym/nfet.sym} 0 680 0 0 {name=N26n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 650 0 0 {name=l87 lab=fa}
C {lab_pin.sym} -20 680 0 0 {name=l88 lab=q1}
C {lab_pin.sym} 20 710 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l90 lab=vss}
C {sym/pfet.sym} 200 680 0 0 {name=N27p model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 220 710 0 0 {name=l91 lab=fout}
C {lab_pin.sym} 180 680 0 0 {name=l92 lab=fa}
C {lab_pin.sym} 220 650 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 220 680 0 0 {name=l94 lab=vdd}
C {sym/nfet.sym} 400 680 0 0 {name=N27n model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 420 650 0 0 {name=l95 lab=fout}
C {lab_pin.sym} 380 680 0 0 {name=l96 lab=fa}
C {lab_pin.sym} 420 710 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 420 680 0 0 {name=l98 lab=vss}
T {swallow enable s = modin and p, 1-fin gates, two input periods to settle} -60 190 0 0 0.2 0.2 {}
T {d1 = not(q1 or q2 and s), 2 fins, inside the one-period loop of the first cell} 1340 190 0 0 0.2 0.2 {}
T {modout rises as the cell enters state A after its end cycle} 1140 350 0 0 0.2 0.2 {}
T {fout buffer 3/3 drives the twelve clock gates of the next cell} 1140 510 0 0 0.2 0.2 {}
