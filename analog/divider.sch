v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=p0}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=p1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=p2}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=p3}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=p4}
C {opin.sym} -400 -40 0 0 {name=p9 lab=out}
C {sym/pfet.sym} 200 200 0 0 {name=N1p model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 200 0 0 {name=N1n model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 800 200 0 0 {name=N2p model=pmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 820 230 0 0 {name=l9 lab=cki}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 1000 200 0 0 {name=N2n model=nmos_lvt l=20n nfin=4 nf=1}
C {lab_pin.sym} 1020 170 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 980 200 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1020 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 1400 200 0 0 {name=N30p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 230 0 0 {name=l17 lab=pb0}
C {lab_pin.sym} 1380 200 0 0 {name=l18 lab=p0}
C {lab_pin.sym} 1420 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 0 360 0 0 {name=N30n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=pb0}
C {lab_pin.sym} -20 360 0 0 {name=l22 lab=p0}
C {lab_pin.sym} 20 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 200 360 0 0 {name=N31p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 220 390 0 0 {name=l25 lab=pb1}
C {lab_pin.sym} 180 360 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 400 360 0 0 {name=N31n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=pb1}
C {lab_pin.sym} 380 360 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 600 360 0 0 {name=N32p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 620 390 0 0 {name=l33 lab=pb2}
C {lab_pin.sym} 580 360 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 360 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 800 360 0 0 {name=N32n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=pb2}
C {lab_pin.sym} 780 360 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 820 390 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 1000 360 0 0 {name=N33p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1020 390 0 0 {name=l41 lab=pb3}
C {lab_pin.sym} 980 360 0 0 {name=l42 lab=p3}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 1200 360 0 0 {name=N33n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=pb3}
C {lab_pin.sym} 1180 360 0 0 {name=l46 lab=p3}
C {lab_pin.sym} 1220 390 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 360 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 1400 360 0 0 {name=N34p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 390 0 0 {name=l49 lab=pb4}
C {lab_pin.sym} 1380 360 0 0 {name=l50 lab=p4}
C {lab_pin.sym} 1420 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 360 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 0 520 0 0 {name=N34n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 490 0 0 {name=l53 lab=pb4}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=p4}
C {lab_pin.sym} 20 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 400 520 0 0 {name=N40p model=pmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 420 550 0 0 {name=l57 lab=cka}
C {lab_pin.sym} 380 520 0 0 {name=l58 lab=r2b}
C {lab_pin.sym} 420 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 600 520 0 0 {name=N40n model=nmos_lvt l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 490 0 0 {name=l61 lab=cka}
C {lab_pin.sym} 580 520 0 0 {name=l62 lab=r2b}
C {lab_pin.sym} 620 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l64 lab=vss}
C {divider_ffk.sym} 800 520 0 0 {name=x10}
C {lab_pin.sym} 740 460 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 740 480 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l67 lab=cka}
C {lab_pin.sym} 740 520 0 0 {name=l68 lab=pb0}
C {lab_pin.sym} 740 540 0 0 {name=l69 lab=pab0}
C {lab_pin.sym} 740 560 0 0 {name=l70 lab=pa0}
C {divider_ffk.sym} 1000 520 0 0 {name=x11}
C {lab_pin.sym} 940 460 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l73 lab=cka}
C {lab_pin.sym} 940 520 0 0 {name=l74 lab=pb1}
C {lab_pin.sym} 940 540 0 0 {name=l75 lab=pab1}
C {lab_pin.sym} 940 560 0 0 {name=l76 lab=pa1}
C {divider_ffk.sym} 1200 520 0 0 {name=x12}
C {lab_pin.sym} 1140 460 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1140 480 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1140 500 0 0 {name=l79 lab=cka}
C {lab_pin.sym} 1140 520 0 0 {name=l80 lab=pb2}
C {lab_pin.sym} 1140 540 0 0 {name=l81 lab=pab2}
C {lab_pin.sym} 1140 560 0 0 {name=l82 lab=pa2}
C {divider_ffk.sym} 1400 520 0 0 {name=x13}
C {lab_pin.sym} 1340 460 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1340 480 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1340 500 0 0 {name=l85 lab=cka}
C {lab_pin.sym} 1340 520 0 0 {name=l86 lab=pb3}
C {lab_pin.sym} 1340 540 0 0 {name=l87 lab=pab3}
C {lab_pin.sym} 1340 560 0 0 {name=l88 lab=pa3}
C {divider_ffk.sym} 0 680 0 0 {name=x14}
C {lab_pin.sym} -60 620 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -60 640 0 0 {name=l90 lab=vss}
C {lab_pin.sym} -60 660 0 0 {name=l91 lab=cka}
C {lab_pin.sym} -60 680 0 0 {name=l92 lab=pb4}
C {lab_pin.sym} -60 700 0 0 {name=l93 lab=pab4}
C {lab_pin.sym} -60 720 0 0 {name=l94 lab=pa4}
C {sym/pfet.sym} 400 680 0 0 {name=N41p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 710 0 0 {name=l95 lab=ckr}
C {lab_pin.sym} 380 680 0 0 {name=l96 lab=r1b}
C {lab_pin.sym} 420 650 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 420 680 0 0 {name=l98 lab=vdd}
C {sym/nfet.sym} 600 680 0 0 {name=N41n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 620 650 0 0 {name=l99 lab=ckr}
C {lab_pin.sym} 580 680 0 0 {name=l100 lab=r1b}
C {lab_pin.sym} 620 710 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 620 680 0 0 {name=l102 lab=vss}
C {divider_ffk.sym} 800 680 0 0 {name=x15}
C {lab_pin.sym} 740 620 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 740 640 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 740 660 0 0 {name=l105 lab=ckr}
C {lab_pin.sym} 740 680 0 0 {name=l106 lab=pa0}
C {lab_pin.sym} 740 700 0 0 {name=l107 lab=pr0}
C {lab_pin.sym} 740 720 0 0 {name=l108 lab=prb0}
C {sym/pfet.sym} 1200 680 0 0 {name=N42pa model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 710 0 0 {name=l109 lab=byp3}
C {lab_pin.sym} 1180 680 0 0 {name=l110 lab=pa3}
C {lab_pin.sym} 1220 650 0 0 {name=l111 lab=m42}
C {lab_pin.sym} 1220 680 0 0 {name=l112 lab=vdd}
C {sym/pfet.sym} 1400 680 0 0 {name=N42pb model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 710 0 0 {name=l113 lab=m42}
C {lab_pin.sym} 1380 680 0 0 {name=l114 lab=pa4}
C {lab_pin.sym} 1420 650 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1420 680 0 0 {name=l116 lab=vdd}
C {sym/nfet.sym} 0 840 0 0 {name=N42na model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 810 0 0 {name=l117 lab=byp3}
C {lab_pin.sym} -20 840 0 0 {name=l118 lab=pa3}
C {lab_pin.sym} 20 870 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l120 lab=vss}
C {sym/nfet.sym} 200 840 0 0 {name=N42nb model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 220 810 0 0 {name=l121 lab=byp3}
C {lab_pin.sym} 180 840 0 0 {name=l122 lab=pa4}
C {lab_pin.sym} 220 870 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 840 0 0 {name=l124 lab=vss}
C {sym/pfet.sym} 400 840 0 0 {name=N43p model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 870 0 0 {name=l125 lab=use3}
C {lab_pin.sym} 380 840 0 0 {name=l126 lab=byp3}
C {lab_pin.sym} 420 810 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 420 840 0 0 {name=l128 lab=vdd}
C {sym/nfet.sym} 600 840 0 0 {name=N43n model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 620 810 0 0 {name=l129 lab=use3}
C {lab_pin.sym} 580 840 0 0 {name=l130 lab=byp3}
C {lab_pin.sym} 620 870 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l132 lab=vss}
C {sym/pfet.sym} 800 840 0 0 {name=N44pa model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 820 870 0 0 {name=l133 lab=mod2}
C {lab_pin.sym} 780 840 0 0 {name=l134 lab=r3b}
C {lab_pin.sym} 820 810 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 820 840 0 0 {name=l136 lab=vdd}
C {sym/pfet.sym} 1000 840 0 0 {name=N44pb model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1020 870 0 0 {name=l137 lab=mod2}
C {lab_pin.sym} 980 840 0 0 {name=l138 lab=use3}
C {lab_pin.sym} 1020 810 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 840 0 0 {name=l140 lab=vdd}
C {sym/nfet.sym} 1200 840 0 0 {name=N44na model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 810 0 0 {name=l141 lab=mod2}
C {lab_pin.sym} 1180 840 0 0 {name=l142 lab=r3b}
C {lab_pin.sym} 1220 870 0 0 {name=l143 lab=m44}
C {lab_pin.sym} 1220 840 0 0 {name=l144 lab=vss}
C {sym/nfet.sym} 1400 840 0 0 {name=N44nb model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 810 0 0 {name=l145 lab=m44}
C {lab_pin.sym} 1380 840 0 0 {name=l146 lab=use3}
C {lab_pin.sym} 1420 870 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1420 840 0 0 {name=l148 lab=vss}
C {sym/pfet.sym} 0 1000 0 0 {name=N45pa model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 20 1030 0 0 {name=l149 lab=mod3}
C {lab_pin.sym} -20 1000 0 0 {name=l150 lab=r4b}
C {lab_pin.sym} 20 970 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l152 lab=vdd}
C {sym/pfet.sym} 200 1000 0 0 {name=N45pb model=pmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 220 1030 0 0 {name=l153 lab=mod3}
C {lab_pin.sym} 180 1000 0 0 {name=l154 lab=pa4}
C {lab_pin.sym} 220 970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 400 1000 0 0 {name=N45na model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 420 970 0 0 {name=l157 lab=mod3}
C {lab_pin.sym} 380 1000 0 0 {name=l158 lab=r4b}
C {lab_pin.sym} 420 1030 0 0 {name=l159 lab=m45}
C {lab_pin.sym} 420 1000 0 0 {name=l160 lab=vss}
C {sym/nfet.sym} 600 1000 0 0 {name=N45nb model=nmos_lvt l=20n nfin=1 nf=1}
C {lab_pin.sym} 620 970 0 0 {name=l161 lab=m45}
C {lab_pin.sym} 580 1000 0 0 {name=l162 lab=pa4}
C {lab_pin.sym} 620 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l164 lab=vss}
C {divider_cell.sym} 1000 1000 0 0 {name=x1}
C {lab_pin.sym} 940 940 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 940 960 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 940 980 0 0 {name=l167 lab=cki}
C {lab_pin.sym} 940 1000 0 0 {name=l168 lab=r2}
C {lab_pin.sym} 940 1020 0 0 {name=l169 lab=pr0}
C {lab_pin.sym} 940 1040 0 0 {name=l170 lab=f1}
C {lab_pin.sym} 940 1060 0 0 {name=l171 lab=r1}
C {lab_pin.sym} 940 1080 0 0 {name=l172 lab=r1b}
C {divider_cell.sym} 1200 1000 0 0 {name=x2}
C {lab_pin.sym} 1140 940 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1140 960 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1140 980 0 0 {name=l175 lab=f1}
C {lab_pin.sym} 1140 1000 0 0 {name=l176 lab=mod2}
C {lab_pin.sym} 1140 1020 0 0 {name=l177 lab=pa1}
C {lab_pin.sym} 1140 1040 0 0 {name=l178 lab=f2}
C {lab_pin.sym} 1140 1060 0 0 {name=l179 lab=r2}
C {lab_pin.sym} 1140 1080 0 0 {name=l180 lab=r2b}
C {divider_cellk.sym} 1400 1000 0 0 {name=x3}
C {lab_pin.sym} 1340 940 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1340 960 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1340 980 0 0 {name=l183 lab=f2}
C {lab_pin.sym} 1340 1000 0 0 {name=l184 lab=mod3}
C {lab_pin.sym} 1340 1020 0 0 {name=l185 lab=pa2}
C {lab_pin.sym} 1340 1040 0 0 {name=l186 lab=byp3}
C {lab_pin.sym} 1340 1060 0 0 {name=l187 lab=f3}
C {lab_pin.sym} 1340 1080 0 0 {name=l188 lab=r3}
C {lab_pin.sym} 1340 1100 0 0 {name=l189 lab=r3b}
C {divider_cellk.sym} 0 1160 0 0 {name=x4}
C {lab_pin.sym} -60 1100 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} -60 1120 0 0 {name=l191 lab=vss}
C {lab_pin.sym} -60 1140 0 0 {name=l192 lab=f3}
C {lab_pin.sym} -60 1160 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -60 1180 0 0 {name=l194 lab=pa3}
C {lab_pin.sym} -60 1200 0 0 {name=l195 lab=pab4}
C {lab_pin.sym} -60 1220 0 0 {name=l196 lab=f4}
C {lab_pin.sym} -60 1240 0 0 {name=l197 lab=r4}
C {lab_pin.sym} -60 1260 0 0 {name=l198 lab=r4b}
C {sym/pfet.sym} 400 1160 0 0 {name=N46p model=pmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 420 1190 0 0 {name=l199 lab=out}
C {lab_pin.sym} 380 1160 0 0 {name=l200 lab=r1b}
C {lab_pin.sym} 420 1130 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 420 1160 0 0 {name=l202 lab=vdd}
C {sym/nfet.sym} 600 1160 0 0 {name=N46n model=nmos_lvt l=20n nfin=3 nf=1}
C {lab_pin.sym} 620 1130 0 0 {name=l203 lab=out}
C {lab_pin.sym} 580 1160 0 0 {name=l204 lab=r1b}
C {lab_pin.sym} 620 1190 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 620 1160 0 0 {name=l206 lab=vss}
T {ck input 2/2 at 20n matches the clock buffer's first stage on the other ring phase} -60 190 0 0 0.2 0.2 {}
T {cki 4/4 drives the clock gates of the first cell} 540 190 0 0 0.2 0.2 {}
T {p bits enter through one 1/1 inverter each} 1140 190 0 0 0.2 0.2 {}
T {P register, loaded as modout of cell 2 rises, 2 or 3 input periods before out rises} 140 510 0 0 0.2 0.2 {}
T {p0 moves once more on out, because the first cell reads it in the last input periods} 140 670 0 0 0.2 0.2 {}
T {range extension, cell 3 is bypassed below 8 and cell 4 below 16} 940 670 0 0 0.2 0.2 {}
T {chain of 2/3 cells} 740 990 0 0 0.2 0.2 {}
T {out 3/3 drives the PFD input (2/2) and a logic input} 140 1150 0 0 0.2 0.2 {}
